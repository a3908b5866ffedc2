import math
import os

import pytest

import driver
import synthetic
from waveform import WaveError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.62
VL = 0.35
STEP = 10e-12
DELAY = 0.3e-9


def table(edges, end, vl=VL, rise=1e-9, fall=1e-9, ramp=20e-12, inverted=False, bumps=()):
    """d steps at each (time, rising) edge, crossing VDD/2 at that time over ramp. After DELAY
    the line end moves exponentially toward VL (rising) or ground, with time constant rise or
    fall; inverted sends it the other way. bumps adds triangles (centre, height, half width)."""
    count = int(round(end / STEP)) + 1
    time = [index * STEP for index in range(count)]
    d_points = [(0.0, 0.0)]
    level = 0.0
    for edge, rising in edges:
        new = VDD if rising else 0.0
        d_points += [(edge - ramp / 2, level), (edge + ramp / 2, new)]
        level = new
    d = [synthetic.sample(d_points, t) for t in time]

    segments = []
    value, target, tau, since = 0.0, 0.0, rise, 0.0
    for edge, rising in edges:
        begin = edge + DELAY
        value = target + (value - target) * math.exp(-(begin - since) / tau)
        target = vl if rising != inverted else 0.0
        tau = rise if rising else fall
        since = begin
        segments.append((begin, value, target, tau))

    line = []
    for t in time:
        value = 0.0
        for begin, start, target, tau in segments:
            if t >= begin:
                value = target + (start - target) * math.exp(-(t - begin) / tau)
        for centre, height, half in bumps:
            if abs(t - centre) < half:
                value += height * (1 - abs(t - centre) / half)
        line.append(value)
    return {"time": time, "v(d)": d, "v(line_rx)": line, "v(vl)": [vl] * count, "v(vdd)": [VDD] * count}


def settled(tau):
    return DELAY + tau * math.log(10)


def residue(tau, vl=VL):
    return vl * math.exp(-(9e-9 - DELAY) / tau)


TWO_EDGES = [(20e-9, True), (60e-9, False)]


def test_exponential_gives_its_settle_time_and_residue():
    results = driver.measure(table(TWO_EDGES, 100e-9, rise=2e-9, fall=2e-9))
    assert [rising for _, rising, _, _ in results] == [True, False]
    for edge, _, took, left in results:
        assert took == pytest.approx(settled(2e-9), abs=2e-12)
        assert left == pytest.approx(residue(2e-9), rel=1e-3)


def test_twice_the_time_constant_is_told_apart():
    slow = driver.worst(driver.measure(table(TWO_EDGES, 100e-9, rise=2e-9, fall=2e-9)))[0][2]
    fast = driver.worst(driver.measure(table(TWO_EDGES, 100e-9, rise=1e-9, fall=1e-9)))[0][2]
    assert fast == pytest.approx(settled(1e-9), abs=2e-12)
    assert slow - fast == pytest.approx(1e-9 * math.log(10), abs=4e-12)


@pytest.mark.parametrize("rise, fall, worst_rising", [(1.2e-9, 2e-9, False), (2e-9, 1.2e-9, True)])
def test_worst_edge_is_taken_in_either_order(rise, fall, worst_rising):
    edges = [(20e-9, True), (60e-9, False), (100e-9, True), (120e-9, False)]
    slowest, largest = driver.worst(driver.measure(table(edges, 160e-9, rise=rise, fall=fall)))
    assert slowest[1] == worst_rising
    assert slowest[2] == pytest.approx(settled(2e-9), abs=2e-12)
    assert largest[1] == worst_rising
    assert largest[3] == pytest.approx(residue(2e-9), rel=1e-3)


def test_time_runs_from_d_at_half_vdd():
    results = driver.measure(table(TWO_EDGES, 100e-9, ramp=1e-9))
    for _, _, took, _ in results:
        assert took == pytest.approx(settled(1e-9), abs=2e-12)


def test_line_that_goes_the_wrong_way_never_settles():
    slowest, largest = driver.worst(driver.measure(table(TWO_EDGES, 100e-9, inverted=True)))
    assert slowest[2] == pytest.approx(40e-9, abs=1e-12)
    assert largest[3] == pytest.approx(VL, rel=1e-3)


def test_line_must_stay_in_the_band():
    # a 50 mV bump 7 ns after the rising edge leaves the 35 mV band until 60 ps past its peak
    bump = (20e-9 + 7e-9, 0.05, 0.2e-9)
    slowest, _ = driver.worst(driver.measure(table(TWO_EDGES, 100e-9, rise=0.5e-9, fall=0.5e-9, bumps=[bump])))
    assert slowest[1] is True
    assert slowest[2] == pytest.approx(7.06e-9, abs=2e-12)


def test_unsettled_bit_sets_the_settle_time():
    # a single 10 ns bit does not settle before the next edge
    edges = [(20e-9, True), (60e-9, False), (70e-9, True)]
    results = driver.measure(table(edges, 110e-9, rise=1e-9, fall=5e-9))
    assert results[1][2] == pytest.approx(10e-9, abs=1e-12)


def test_final_edge_needs_the_sampling_instant():
    with pytest.raises(WaveError, match="less than 9 ns"):
        driver.measure(table(TWO_EDGES, 65e-9))


@pytest.mark.parametrize("edges, missing", [([(20e-9, True)], "falling"), ([(20e-9, False)], "rising")])
def test_both_edges_are_needed(edges, missing):
    with pytest.raises(WaveError, match=f"no {missing} edge"):
        driver.measure(table(edges, 60e-9))


def test_missing_vl_fails():
    with pytest.raises(WaveError, match="VL is 0.000"):
        driver.measure(table(TWO_EDGES, 100e-9, vl=0.0))


def write(columns, path):
    synthetic.write(columns, driver.COLUMNS, path)


@pytest.mark.parametrize("rise, fall, edge", [(2e-9, 1e-9, "rising d edge at 20.00"),
                                              (1e-9, 2e-9, "falling d edge at 60.00")])
def test_main_prints_the_worst(tmp_path, capsys, rise, fall, edge):
    write(table(TWO_EDGES, 100e-9, rise=rise, fall=fall), tmp_path / driver.FILE)
    driver.main(str(tmp_path))
    printed = capsys.readouterr()
    assert printed.out == (f"settle_ns = {settled(2e-9) * 1e9:.3f}\n"
                           f"residue_mv = {residue(2e-9) * 1e3:.2f}\n")
    assert f"worst settle after the {edge} ns" in printed.err


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        driver.main(str(tmp_path))


@pytest.mark.parametrize("case, message", [
    ("driver_garbled.txt", "not a number"),
    ("driver_short_row.txt", "fields"),
    ("driver_no_column.txt", "no column"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(WaveError, match=message):
        read_table(os.path.join(CASES, case), driver.COLUMNS)
