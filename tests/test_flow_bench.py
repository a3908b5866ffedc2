import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

from flow_bench import (FlowError, count_drc_items, count_route_markers,  # noqa: E402
                        count_violations, design_paths, read_checks, worst_slack)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_checks_known_answer():
    counts, slacks = read_checks(case("flow_checks.txt"))
    assert counts == {"routed": 1, "antenna_nets": 1, "setup_warnings": 0,
                      "slew_violations": 4, "capacitance_violations": 2}
    assert slacks[("setup_slack", "slow_cold")] == pytest.approx(5.2162)
    assert slacks[("hold_slack", "fast_cold")] == pytest.approx(0.2054)
    assert worst_slack(slacks) == (pytest.approx(0.2054), ("hold_slack", "fast_cold"))


@pytest.mark.parametrize("name", ["flow_checks_no_corner.txt", "flow_checks_garbled.txt"])
def test_checks_incomplete_or_garbled_fail(name):
    with pytest.raises(FlowError):
        read_checks(case(name))


def test_checks_given_twice_fail():
    with pytest.raises(FlowError):
        read_checks(case("flow_checks.txt") + "routed 1\n")


@pytest.mark.parametrize("first, second", [(-0.125, 0.25), (0.25, -0.125)])
def test_worst_slack_in_either_order(first, second):
    slacks = {("setup_slack", "slow_hot"): first, ("hold_slack", "fast_cold"): second,
              ("setup_slack", "fast_cold"): 3.0}
    value, _ = worst_slack(slacks)
    assert value == -0.125


def test_negative_slack_is_kept_negative():
    text = case("flow_checks.txt").replace("hold_slack fast_hot 0.2195", "hold_slack fast_hot -0.0310")
    _, slacks = read_checks(text)
    assert worst_slack(slacks) == (pytest.approx(-0.031), ("hold_slack", "fast_hot"))


def test_route_markers_known_answer():
    assert count_route_markers(case("flow_route_drc.rpt")) == 3
    assert count_route_markers("") == 0


def test_route_report_garbled_fails():
    with pytest.raises(FlowError):
        count_route_markers(case("flow_route_drc_garbled.rpt"))


def test_drc_items_known_answer():
    assert count_drc_items(case("flow_drc.lyrdb")) == 2
    assert count_drc_items(case("flow_drc_clean.lyrdb")) == 0


def test_drc_report_truncated_fails():
    with pytest.raises(FlowError):
        count_drc_items(case("flow_drc_truncated.lyrdb"))


def test_violations_add_up():
    counts, _ = read_checks(case("flow_checks.txt"))
    assert count_violations(counts, route_markers=3, drc_items=2) == 3 + 2 + 1 + 4 + 2
    counts["routed"] = 0
    assert count_violations(counts, route_markers=0, drc_items=0) == 1 + 1 + 4 + 2


def test_single_link_keeps_its_paths(tmp_path):
    top, config, sdc, work = design_paths("single", tmp_path)
    assert top == "ellsi_test_logic"
    assert (config.name, sdc.name) == ("config.mk", "ellsi_test_logic.sdc")
    assert work == tmp_path.resolve()


def test_bus_has_its_own_paths(tmp_path):
    top, config, sdc, work = design_paths("bus", tmp_path)
    assert top == "ellsi_bus_test_logic"
    assert (config.name, sdc.name) == ("bus_config.mk", "ellsi_bus_test_logic.sdc")
    assert work == (tmp_path / "bus").resolve()
    assert config.is_file() and sdc.is_file()


def test_unknown_design_fails(tmp_path):
    with pytest.raises(FlowError):
        design_paths("absent", tmp_path)
