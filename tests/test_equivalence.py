import os
import sys

import pytest

import prbs7
import test_bus_link
from test_delays import DOUT_NS, FIRST, LINE_NS, changing_bits, moved, table

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "equivalence"))
import equivalence  # noqa: E402
from model import BenchError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_setting_is_the_benchs_own():
    assert equivalence.setting({}) == equivalence.SETTING


def test_run_overrides_one_value():
    step = equivalence.setting({"SIGNOFF_MAX_STEP": "50p", "SIGNOFF_BYPASS": "0"})
    assert step == dict(equivalence.SETTING, max_step="50p", bypass="0")


def test_step_goes_last_before_end():
    lines = ["* title", ".param max_step = 20n", ".tran 200p 1u 0 {max_step}", ".end"]
    step = {"max_step": "50p", "bypass": "0", "reltol": "1e-3", "coarse_wait": "0"}
    assert equivalence.with_step(lines, step)[-5:] == [
        ".param max_step=50p", ".param bypass=0", ".param coarse_wait=0", ".options reltol=1e-3",
        ".end"]


def test_both_decks_wait_at_the_benchs_step():
    assert equivalence.SETTING["coarse_wait"] == "0"


def test_deck_without_end_fails():
    with pytest.raises(BenchError, match="no .end"):
        equivalence.with_step(["* title", ".tran 200p 1u"], equivalence.SETTING)


def test_figures_known_answer():
    shifted = table(line_ns=moved(LINE_NS, {changing_bits()[2]: 0.004}),
                    dout_ns=moved(DOUT_NS, {changing_bits()[30]: 0.018}))
    found = equivalence.figures({"link": table(), "energy": shifted})
    assert found["link_errors"] == found["energy_errors"] == found["error_difference"] == 0
    assert found["line_delay_difference_ps"] == pytest.approx(4.0, abs=0.5)
    assert found["dout_delay_difference_ps"] == pytest.approx(18.0, abs=0.5)
    assert found["delay_difference_ps"] == pytest.approx(18.0, abs=0.5)


@pytest.mark.parametrize("wrong", ["link", "energy"])
def test_error_difference_either_order(wrong):
    # the system register takes bit FIRST + 2 wrong while dout carries it right
    registered = list(prbs7.pattern())
    registered[FIRST + 2] ^= 1
    tables = {"link": table(), "energy": table()}
    tables[wrong] = table(registered=registered)
    found = equivalence.figures(tables)
    assert found[f"{wrong}_errors"] == 1
    assert found["error_difference"] == 1


def test_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VL"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        equivalence.main()


def test_garbled_vl_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VL", "low")
    with pytest.raises(SystemExit, match="not a number"):
        equivalence.main()


def test_missing_header_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VL", "0.35")
    with pytest.raises(SystemExit, match="cannot read"):
        equivalence.main()


def test_stuck_mission_line_gives_errors_and_no_delay():
    # the mission deck's dout holds low, as it does when its launch flop sees no data
    stuck = [0] * len(prbs7.pattern())
    found = equivalence.figures({"link": table(received=stuck, registered=stuck), "energy": table()})
    counted = prbs7.pattern()[FIRST:FIRST + prbs7.COUNT]
    assert found["link_errors"] == found["error_difference"] == sum(counted) == 64
    assert found["energy_errors"] == 0
    assert "delay_difference_ps" not in found
    assert "holds in the other" in found["delay_problem"]


# bus

def lane_changes(lane):
    bits = prbs7.lane_pattern(lane)
    return [bit for bit in range(FIRST, FIRST + prbs7.COUNT) if bits[bit] != bits[bit - 1]]


def lane_moved(lane, nanoseconds, shifts):
    return moved(nanoseconds, {lane_changes(lane)[index]: shift for index, shift in shifts.items()})


@pytest.fixture(scope="module")
def bus_clean():
    return test_bus_link.table()


def test_bus_figures_known_answer(bus_clean):
    shifted = test_bus_link.table(line_ns={2: lane_moved(2, test_bus_link.LINE_NS, {4: 0.004})},
                                  dout_ns={1: lane_moved(1, test_bus_link.DOUT_NS, {25: 0.018})})
    found = equivalence.figures({"link": bus_clean, "energy": shifted}, bus=True)
    assert found["link_errors"] == found["energy_errors"] == found["error_difference"] == 0
    assert found["line_delay_difference_ps"] == pytest.approx(4.0, abs=0.5)
    assert found["dout_delay_difference_ps"] == pytest.approx(18.0, abs=0.5)
    assert found["delay_difference_ps"] == pytest.approx(18.0, abs=0.5)


@pytest.mark.parametrize("first, second", [(0.007, 0.018), (0.018, 0.007)])
def test_bus_largest_difference_over_lanes_in_either_order(bus_clean, first, second):
    shifted = test_bus_link.table(dout_ns={0: lane_moved(0, test_bus_link.DOUT_NS, {10: first}),
                                           3: lane_moved(3, test_bus_link.DOUT_NS, {40: second})})
    found = equivalence.figures({"link": bus_clean, "energy": shifted}, bus=True)
    assert found["dout_delay_difference_ps"] == pytest.approx(18.0, abs=0.5)
    assert found["line_delay_difference_ps"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("wrong", ["link", "energy"])
def test_bus_errors_are_summed_over_lanes(bus_clean, wrong):
    # the system registers take three bits wrong, on two lanes, while dout carries them right
    registered = {1: test_bus_link.flipped(1, [FIRST + 12]), 3: test_bus_link.flipped(3, [FIRST + 30, FIRST + 90])}
    tables = {"link": bus_clean, "energy": bus_clean}
    tables[wrong] = test_bus_link.table(registered=registered)
    found = equivalence.figures(tables, bus=True)
    assert found[f"{wrong}_errors"] == 3
    assert found["error_difference"] == 3
    assert found["delay_difference_ps"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("lane", [1, 3])
def test_bus_stuck_lane_is_named(bus_clean, lane):
    stuck = [0] * len(prbs7.pattern())
    mission = test_bus_link.table(received={lane: stuck})
    found = equivalence.figures({"link": mission, "energy": bus_clean}, bus=True)
    counted = prbs7.lane_pattern(lane)[FIRST:FIRST + prbs7.COUNT]
    assert found["link_errors"] == found["error_difference"] == sum(counted) == 64
    assert "delay_difference_ps" not in found
    assert found["delay_problem"].startswith(f"lane {lane}: ")
    assert "holds in the other" in found["delay_problem"]
