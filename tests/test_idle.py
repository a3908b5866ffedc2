import os
import re
import shutil

import pytest

import idle
import synthetic
from waveform import WaveError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")
VDD, VL = 1.8, 0.6
RAMP = 100e-9
EDGES = (200e-9, 2.6e-6)
END = 3.4e-6
BUS_EDGES = (200e-9, 8.6e-6)
BUS_END = 9.4e-6
LANES = 4


def suffixes(lanes):
    return [f"_{lane}" for lane in range(lanes)] if lanes else [""]


def columns_of(lanes):
    return idle.SUPPLIES + [f"v({net}{suffix})" for suffix in suffixes(lanes) for net in idle.HELD]


def table(vl_current=(1.3e-6, 1.3e-6), vdd_current=(0.2e-6, 0.2e-6), edges=EDGES, end=END, line=(1, 0),
          lanes=0, stuck=None):
    """A bench record with the line held at line[0] after the first clk_tx edge and at line[1] after the second.

    Currents are drawn (positive), and are written as ngspice does, negative out of the source.
    With lanes, every lane's din, line and dout are held alike, except that stuck = (lane, level)
    holds that lane's dout at level throughout.
    """
    time = sorted({0.0, RAMP, end} | {edge + shift for edge in edges for shift in (-30e-9, -1e-9, 0.0, 5e-9, 6e-9, 100e-9)})
    columns = {name: [] for name in ["time"] + columns_of(lanes)}
    for t in time:
        state = 0 if t < edges[0] else 1 if len(edges) < 2 or t < edges[1] else 2
        held = {0: 1, 1: line[0], 2: line[1]}[state]
        up = min(t / RAMP, 1.0)
        columns["time"].append(t)
        columns["v(clk_tx)"].append(VDD if any(edge <= t < edge + 5e-9 for edge in edges) else 0.0)
        for lane, suffix in enumerate(suffixes(lanes)):
            dout = stuck[1] if stuck and stuck[0] == lane else held
            columns[f"v(din{suffix})"].append(VDD * held * up)
            columns[f"v(line_rx{suffix})"].append(VL * held * up)
            columns[f"v(dout{suffix})"].append(VDD * dout * up)
        columns["v(vdd)"].append(VDD * up)
        columns["v(vl)"].append(VL * up)
        index = 0 if state < 2 else 1
        columns["i(vvl)"].append(-vl_current[index])
        columns["i(vvdd)"].append(-vdd_current[index])
    return columns


def test_known_answer():
    vl_current, vdd_current = idle.idle_currents(table(vl_current=(1.35e-6, 1.35e-6), vdd_current=(0.25e-6, 0.25e-6)))
    assert vl_current == pytest.approx(1.35e-6, rel=1e-9)
    assert vdd_current == pytest.approx(0.25e-6, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.2e-6, 1.5e-6), (1.5e-6, 1.2e-6)])
def test_worse_state_is_taken_in_either_order(first, second):
    vl_current, vdd_current = idle.idle_currents(table(vl_current=(first, second), vdd_current=(second / 10, first / 10)))
    assert vl_current == pytest.approx(1.5e-6, rel=1e-9)
    assert vdd_current == pytest.approx(0.15e-6, rel=1e-9)


def test_current_drawn_is_positive():
    vl_current, _ = idle.idle_currents(table(vl_current=(1e-6, 1e-6)))
    assert vl_current > 0


def test_windows_end_before_the_next_edge():
    (state_one, start_one, stop_one), (state_zero, start_zero, stop_zero) = idle.windows(table())
    assert (state_one, state_zero) == (1, 0)
    assert stop_one == pytest.approx(EDGES[1] - idle.GUARD, abs=1e-9)
    assert stop_zero == pytest.approx(END - idle.GUARD)
    assert stop_one - start_one == pytest.approx(idle.SPAN)


@pytest.mark.parametrize("edges", [(200e-9,), (200e-9, 1.3e-6, 2.6e-6)])
def test_wrong_edge_count_fails(edges):
    with pytest.raises(WaveError, match="clk_tx rose"):
        idle.idle_currents(table(edges=edges))


def test_reference_not_settled_fails():
    with pytest.raises(WaveError, match="2 us after VL"):
        idle.idle_currents(table(edges=(200e-9, 1.5e-6)))


def test_short_wait_after_second_edge_fails():
    with pytest.raises(WaveError, match="after its clock edge"):
        idle.idle_currents(table(end=2.9e-6))


@pytest.mark.parametrize("line, name", [((0, 0), "v\\(din\\)"), ((1, 1), "v\\(din\\)")])
def test_wrong_state_fails(line, name):
    with pytest.raises(WaveError, match=name):
        idle.idle_currents(table(line=line))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_table(tmp_path / "idle.txt", idle.COLUMNS)


@pytest.mark.parametrize("case, message", [
    ("idle_garbled.txt", "not a number"),
    ("idle_short_row.txt", "fields"),
    ("idle_no_column.txt", "no column"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(WaveError, match=message):
        read_table(os.path.join(CASES, case), idle.COLUMNS)


def test_main_prints_microamperes(tmp_path, capsys):
    columns = table(vl_current=(1.25e-6, 1.5e-6), vdd_current=(0.3e-6, 0.1e-6))
    synthetic.write(columns, idle.COLUMNS, tmp_path / "idle.txt")
    idle.main(str(tmp_path))
    printed = capsys.readouterr().out.split("\n")
    assert printed[0] == "vl_ua = 1.5000"
    assert printed[1] == "vdd_ua = 0.3000"


# bus

def bus_table(**changes):
    return table(**dict({"edges": BUS_EDGES, "end": BUS_END, "lanes": LANES}, **changes))


def test_bus_known_answer():
    columns = bus_table(vl_current=(1.4e-6, 1.4e-6), vdd_current=(0.6e-6, 0.6e-6))
    vl_current, vdd_current = idle.idle_currents(columns, suffixes(LANES), idle.BUS_REFERENCE_SETTLING)
    assert vl_current == pytest.approx(1.4e-6, rel=1e-9)
    assert vdd_current == pytest.approx(0.6e-6, rel=1e-9)


@pytest.mark.parametrize("lane", range(LANES))
@pytest.mark.parametrize("level", [0, 1])
def test_bus_lane_whose_dout_does_not_hold_fails(tmp_path, lane, level):
    synthetic.write(bus_table(stuck=(lane, level)), columns_of(LANES), tmp_path / "idle.txt")
    with pytest.raises(WaveError, match=f"v\\(dout_{lane}\\) is .* not at {1 - level}"):
        idle.main(str(tmp_path), lanes=LANES)


def test_bus_waits_for_its_reference(tmp_path):
    # the single link's 2 us wait leaves the bus's vref short of its settled level
    synthetic.write(bus_table(edges=EDGES, end=END), columns_of(LANES), tmp_path / "idle.txt")
    with pytest.raises(WaveError, match="8 us after VL"):
        idle.main(str(tmp_path), lanes=LANES)


def test_bus_prints_current_per_lane(tmp_path, capsys):
    columns = bus_table(vl_current=(1.25e-6, 1.5e-6), vdd_current=(0.8e-6, 0.3e-6))
    synthetic.write(columns, columns_of(LANES), tmp_path / "idle.txt")
    idle.main(str(tmp_path), lanes=LANES)
    assert capsys.readouterr().out == "vl_ua = 1.5000\nvdd_ua = 0.8000\nvdd_ua_per_lane = 0.2000\n"


def test_single_link_prints_no_current_per_lane(tmp_path, capsys):
    synthetic.write(table(), idle.COLUMNS, tmp_path / "idle.txt")
    idle.main(str(tmp_path))
    assert "per_lane" not in capsys.readouterr().out


def test_bus_record_without_a_lane_fails(tmp_path):
    synthetic.write(bus_table(), columns_of(3), tmp_path / "idle.txt")
    with pytest.raises(WaveError, match="no column"):
        idle.main(str(tmp_path), lanes=LANES)


def test_bus_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        idle.main(str(tmp_path), lanes=LANES)


@pytest.mark.parametrize("case, message", [
    ("bus_idle_garbled.txt", "not a number"),
    ("bus_idle_short_row.txt", "fields"),
    ("bus_idle_no_column.txt", r"no column v\(line_rx_2\)"),
])
def test_bus_garbled_file_fails(tmp_path, case, message):
    shutil.copy(os.path.join(CASES, case), tmp_path / "idle.txt")
    with pytest.raises(WaveError, match=message):
        idle.main(str(tmp_path), lanes=LANES)


def test_bus_columns_are_what_the_deck_writes():
    with open(os.path.join(ROOT, "benches", "bus_idle.sp")) as handle:
        text = handle.read()
    written = re.search(r"^wrdata idle\.txt (.*?)\n(?!\+)", text, re.M | re.S).group(1)
    assert sorted(written.replace("+", " ").split()) == sorted(columns_of(LANES))
