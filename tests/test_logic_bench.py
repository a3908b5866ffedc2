import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))

from logic_bench import BenchError, read_failures, simulate_gates, summary  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_count():
    assert read_failures(case("logic_bench_output.txt")) == 3


def test_zero_is_read_as_zero():
    assert read_failures("good link  expected err 0  seen err 0  ok\nfailures = 0\n") == 0


@pytest.mark.parametrize("name", ["logic_no_count.txt", "logic_garbled_count.txt",
                                  "logic_two_counts.txt"])
def test_unreadable_output_fails(name):
    with pytest.raises(BenchError):
        read_failures(case(name))


def test_empty_output_fails():
    with pytest.raises(BenchError):
        read_failures("")


def test_bus_count_known():
    assert read_failures(case("logic_bus_output.txt")) == 16


@pytest.mark.parametrize("single, bus", [(3, 5), (5, 3), (0, 4), (4, 0)])
def test_summary_counts_bus_alone_and_every_case(single, bus):
    lines = summary(single, bus)
    assert lines == [f"bus_failures = {bus}", f"failures = {single + bus}"]
    assert read_failures("\n".join(lines)) == single + bus


def test_bus_line_alone_is_no_total():
    with pytest.raises(BenchError):
        read_failures("bus_failures = 0\n")


def test_missing_gate_netlists_fail(tmp_path, capsys):
    failures = simulate_gates("bus bench, gates", "bus_gates", "ellsi_bus_tb", [], tmp_path,
                              ("ellsi_bus_tx_logic", "ellsi_bus_rx_logic"), [], tmp_path)
    assert failures == 2
    assert capsys.readouterr().out.count("is missing, so the check fails") == 2
