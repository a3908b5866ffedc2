import os
import re
import shutil

import pytest

import bus_decide
import synthetic
from test_decide import DELAY, FIRST, PERIOD, RISE, table as lane_run
from waveform import WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")
VL = 0.35
COUNTED = 10
LANES = range(4)


def signs(preamble):
    return [preamble] + [(index + preamble) % 2 for index in range(1, COUNTED + 1)]


def table(lanes=None, preambles=(0, 1, 0, 1), vref=()):
    """A bus decide run: lane k as tests/test_decide.py builds one lane, from the preamble
    preambles[k], with the keywords lanes[k] (slow, flip, bumps ...). vref is a list of offset
    points added to VL/2, each back at zero."""
    lanes = lanes or {}
    runs = [lane_run(vl=VL, counted=COUNTED, signs=signs(preambles[lane]), **lanes.get(lane, {}))
            for lane in LANES]
    time = sorted({instant for run in runs for instant in run["time"]} | {t for t, _ in vref})
    columns = {"time": time}

    def resample(run, name):
        return [synthetic.sample(list(zip(run["time"], run[name])), instant) for instant in time]

    for name in ("v(clk_rx)", "v(vl)", "v(vdd)"):
        columns[name] = resample(runs[0], name)
    for lane, run in zip(LANES, runs):
        columns[f"v(line_{lane})"] = resample(run, "v(line)")
        columns[f"v(dout_{lane})"] = resample(run, "v(dout)")
    points = [(0.0, 0.0)] + sorted(vref) + [(time[-1], 0.0)]
    columns["v(xrx.vref)"] = [VL / 2 + synthetic.sample(points, instant) for instant in time]
    return columns


def step(edge, delay, height):
    """vref offset points that reach height delay after a clk_rx edge and are back 0.4 ns later."""
    instant = FIRST + edge * PERIOD + delay
    return [(instant - 0.2e-9, 0.0), (instant, height), (instant + 0.2e-9, 0.0)]


def run_main(tmp_path, capsys, columns):
    synthetic.write(columns, bus_decide.COLUMNS, tmp_path / "decide.txt")
    bus_decide.main(str(tmp_path))
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def lane_figures(printed, name):
    return [printed[f"{name}_lane{lane}"] for lane in LANES]


@pytest.fixture(scope="module")
def clean():
    return table()


def test_clean_bus(tmp_path, capsys, clean):
    printed = run_main(tmp_path, capsys, clean)
    assert lane_figures(printed, "wrong") == ["0"] * 4
    assert lane_figures(printed, "delay_ns") == [f"{DELAY * 1e9:.3f}"] * 4
    assert printed["kick_mv"] == "0.00"
    assert printed["vref_kick_mv"] == "0.00"


def test_lane_table_takes_the_lanes_own_columns(clean):
    view = bus_decide.lane_table(clean, 2)
    assert view["v(line)"] is clean["v(line_2)"]
    assert view["v(dout)"] is clean["v(dout_2)"]
    assert view["v(clk_rx)"] is clean["v(clk_rx)"]


@pytest.mark.parametrize("lane", LANES)
def test_wrong_decision_counts_on_its_lane_only(tmp_path, capsys, lane):
    printed = run_main(tmp_path, capsys, table({lane: {"flip": {4}}}))
    assert lane_figures(printed, "wrong") == ["1" if other == lane else "0" for other in LANES]
    assert printed[f"delay_ns_lane{lane}"] == f"{PERIOD / 2 * 1e9:.3f}"


def test_each_lane_keeps_its_own_count(tmp_path, capsys):
    printed = run_main(tmp_path, capsys, table({1: {"flip": {3}}, 2: {"flip": {3, 6}}, 3: {"flip": {2, 5, 8}}}))
    assert lane_figures(printed, "wrong") == ["0", "1", "2", "3"]


@pytest.mark.parametrize("lane", LANES)
def test_slowest_decision_sets_its_lanes_delay(tmp_path, capsys, lane):
    printed = run_main(tmp_path, capsys, table({lane: {"slow": {5: 3e-9}}}))
    expected = [3e-9 + 0.9 * RISE if other == lane else DELAY for other in LANES]
    assert lane_figures(printed, "delay_ns") == [f"{delay * 1e9:.3f}" for delay in expected]


@pytest.mark.parametrize("lane", LANES)
def test_lane_with_its_neighbours_preamble_fails(tmp_path, lane):
    preambles = [index % 2 for index in LANES]
    preambles[lane] ^= 1
    synthetic.write(table(preambles=preambles), bus_decide.COLUMNS, tmp_path / "decide.txt")
    with pytest.raises(WaveError, match="preamble"):
        bus_decide.main(str(tmp_path))


def test_dout_that_moves_before_the_clock_fails(tmp_path):
    early = {index: -3e-9 for index in range(COUNTED + 1)}
    synthetic.write(table({2: {"slow": early}}), bus_decide.COLUMNS, tmp_path / "decide.txt")
    with pytest.raises(WaveError, match="no decision moved lane 2's dout"):
        bus_decide.main(str(tmp_path))


@pytest.mark.parametrize("first, second", [(0.012, 0.005), (0.005, 0.012)])
def test_larger_line_kick_of_any_lane_in_either_order(tmp_path, capsys, first, second):
    columns = table({1: {"bumps": {3: (1e-9, first)}}, 3: {"bumps": {6: (1e-9, second)}}})
    assert run_main(tmp_path, capsys, columns)["kick_mv"] == "12.00"


def test_flat_vref_has_no_kick(clean):
    assert bus_decide.vref_kick(clean) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second, expected", [
    (0.003, -0.005, -0.005), (-0.005, 0.003, -0.005),
    (-0.003, 0.005, 0.005), (0.005, -0.003, 0.005),
])
def test_vref_kick_keeps_its_sign_and_the_larger_in_either_order(first, second, expected):
    columns = table(vref=step(2, 1e-9, first) + step(6, 1e-9, second))
    assert bus_decide.vref_kick(columns) == pytest.approx(expected, abs=1e-9)


def test_vref_move_after_the_window_is_no_kick():
    columns = table(vref=step(4, 4e-9, 0.02))
    assert bus_decide.vref_kick(columns) == pytest.approx(0.0, abs=1e-12)


def test_main_prints_vref_kick_in_millivolts(tmp_path, capsys):
    printed = run_main(tmp_path, capsys, table(vref=step(5, 1.5e-9, -0.0042)))
    assert printed["vref_kick_mv"] == "-4.20"


def test_vref_kick_without_clock_edge_fails(clean):
    flat = dict(clean, **{"v(clk_rx)": [0.0] * len(clean["time"])})
    with pytest.raises(WaveError, match="no rising clk_rx edge"):
        bus_decide.vref_kick(flat)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        bus_decide.main(str(tmp_path))


@pytest.mark.parametrize("case, message", [
    ("bus_decide_garbled.txt", "not a number"),
    ("bus_decide_short_row.txt", "fields"),
    ("bus_decide_no_column.txt", r"no column v\(dout_3\)"),
])
def test_garbled_file_fails(tmp_path, case, message):
    shutil.copy(os.path.join(CASES, case), tmp_path / "decide.txt")
    with pytest.raises(WaveError, match=message):
        bus_decide.main(str(tmp_path))


def test_columns_are_what_the_deck_writes():
    with open(os.path.join(ROOT, "benches", "bus_decide_common.inc")) as handle:
        text = handle.read()
    written = re.search(r"^wrdata decide\.txt (.*?)\n(?!\+)", text, re.M | re.S).group(1)
    assert sorted(written.replace("+", " ").split()) == sorted(bus_decide.COLUMNS)
