import os
import shutil

import pytest

import offset
import synthetic
from waveform import WaveError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
PERIOD = 20e-9
FIRST = 20e-9
RAMP = 50e-12
LATENCY = 1e-9


def table(up_mv, down_mv, vl=0.35, step_mv=1, span_mv=50, hold=3):
    """A ramp in step_mv steps of line per decision, with dout tripping at the first level at or
    past VL/2 + up_mv going up and at or below VL/2 + down_mv coming down."""
    count = round(2 * span_mv / step_mv)
    offsets = [-span_mv] * hold + [-span_mv + k * step_mv for k in range(count + 1)] + [span_mv] * hold
    offsets += [span_mv - k * step_mv for k in range(1, count + 1)] + [-span_mv] * hold
    edges = [FIRST + k * PERIOD for k in range(len(offsets))]
    end = edges[-1] + PERIOD

    top = offsets.index(span_mv)
    state, decided = 0, []
    for index, level in enumerate(offsets):
        if index <= top and level >= up_mv - step_mv / 2:
            state = 1
        if index > top and level <= down_mv + step_mv / 2:
            state = 0
        decided.append(state)

    clock = [(0.0, 0.0)]
    line = [(0.0, vl / 2 + offsets[0] * 1e-3)]
    dout = [(0.0, 0.0)]
    for edge, level, state, before in zip(edges, offsets, decided, [0] + decided):
        clock += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, VDD),
                  (edge + PERIOD / 2 - RAMP / 2, VDD), (edge + PERIOD / 2 + RAMP / 2, 0.0)]
        line.append((edge, vl / 2 + level * 1e-3))
        dout += [(edge + LATENCY, before * VDD), (edge + LATENCY + RAMP, state * VDD)]
    waves = {"v(clk_rx)": clock, "v(line)": line, "v(dout)": dout}
    return synthetic.tabulate(waves, end, {"v(vl)": vl, "v(vdd)": VDD})


def write(columns, path):
    synthetic.write(columns, offset.COLUMNS, path)


def test_known_offset():
    assert offset.offset(table(7, 3)) == pytest.approx(5e-3, abs=1e-5)


def test_negative_offset_keeps_its_sign():
    assert offset.offset(table(-4, -10)) == pytest.approx(-7e-3, abs=1e-5)


@pytest.mark.parametrize("up, down", [(9, 1), (1, 9)])
def test_both_trip_points_count_equally(up, down):
    assert offset.offset(table(up, down)) == pytest.approx(5e-3, abs=1e-5)


@pytest.mark.parametrize("up, down", [(9, 1), (1, 9), (-4, -10)])
def test_trip_points_keep_their_order_and_sign(up, down):
    rising, falling = offset.trip_points(table(up, down))
    assert rising == pytest.approx(up * 1e-3, abs=1e-5)
    assert falling == pytest.approx(down * 1e-3, abs=1e-5)


def test_trip_points_are_taken_from_half_of_vl():
    assert offset.trip_points(table(7, 3, vl=0.6)) == pytest.approx((7e-3, 3e-3), abs=1e-5)


def test_reference_is_half_of_vl():
    assert offset.offset(table(7, 3, vl=0.6)) == pytest.approx(5e-3, abs=1e-5)


def test_finer_ramp():
    assert offset.offset(table(7, 3, step_mv=0.5)) == pytest.approx(5e-3, abs=1e-5)


@pytest.mark.parametrize("up, down, message", [
    (60, 3, "never changed on the ramp up"),
    (7, -60, "never changed on the ramp down"),
    (-60, 3, "starts with dout at 1"),
])
def test_ramp_that_misses_the_trip_fails(up, down, message):
    with pytest.raises(WaveError, match=message):
        offset.offset(table(up, down))


def test_coarse_ramp_fails():
    with pytest.raises(WaveError, match="moved 2.00 mV"):
        offset.offset(table(7, 3, step_mv=2))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        offset.main(str(tmp_path))


@pytest.mark.parametrize("case, message", [
    ("offset_garbled.txt", "not a number"),
    ("offset_short_row.txt", "fields"),
    ("offset_no_column.txt", "no column"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(WaveError, match=message):
        read_table(os.path.join(CASES, case), offset.COLUMNS)


def test_main_prints_offset_and_trip_points(tmp_path, capsys):
    write(table(-4, -10), tmp_path / "offset.txt")
    offset.main(str(tmp_path))
    assert capsys.readouterr().out == ("offset_mv = -7.000\n"
                                       "trip_up_mv = -4.000\n"
                                       "trip_down_mv = -10.000\n")


def test_main_fails_on_a_garbled_file(tmp_path, capsys):
    shutil.copy(os.path.join(CASES, "offset_garbled.txt"), tmp_path / "offset.txt")
    with pytest.raises(WaveError, match="not a number"):
        offset.main(str(tmp_path))
    assert capsys.readouterr().out == ""
