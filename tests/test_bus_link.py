import bisect
import os
import re
import shutil

import pytest

import bus_link
import delays
import link
import prbs7
import synthetic
from test_delays import levels
from waveform import WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")
VDD, VL = 1.8, 0.35
RAMP = 50e-12
PHASE = prbs7.PERIOD / 2 + 0.01e-9
TAIL = 0.25e-9
LINE_NS, DOUT_NS = 1.2, 1.25
FIRST = len(prbs7.PREAMBLE)
BITS = len(prbs7.pattern())
EDGES = BITS + 3
LANES = range(prbs7.LANES)


def clock(delay, shifts=None, missing=(), inverted=False):
    """Pulses whose leading edge crosses 50% delay + shifts[edge] after clk_tx edge number edge;
    inverted gives a tail gate, which falls on that edge."""
    low, high = (VDD, 0.0) if inverted else (0.0, VDD)
    shifts = shifts or {}
    points = [(0.0, low)]
    for edge in range(EDGES):
        if edge in missing:
            continue
        start = prbs7.BUS_FIRST_EDGE + edge * prbs7.PERIOD + delay
        lead = start + shifts.get(edge, 0.0) - RAMP / 2
        trail = start + prbs7.PERIOD / 2 - RAMP / 2
        points += [(lead, low), (lead + RAMP, high), (trail, high), (trail + RAMP, low)]
    return points


def tabulate(waves, end, constants):
    """synthetic.tabulate, with each wave looked up by bisection so that thirty waves of 135 bits
    build in a fraction of a second."""
    time = sorted({0.0, end} | {t for points in waves.values() for t, _ in points})
    columns = {"time": time}
    for name, points in waves.items():
        corners = [t for t, _ in points]
        values = []
        for instant in time:
            index = bisect.bisect_right(corners, instant) - 1
            if index + 1 == len(points):
                values.append(points[-1][1])
                continue
            (t0, v0), (t1, v1) = points[index], points[index + 1]
            values.append(v0 + (v1 - v0) * (instant - t0) / (t1 - t0))
        columns[name] = values
    for name, value in constants.items():
        columns[name] = [value] * len(time)
    return columns


def sample(bit):
    return prbs7.BUS_FIRST_EDGE + bit * prbs7.PERIOD + PHASE


def step(start, height, width):
    """Offset points that rise to height at start and are back width later."""
    return [(start - RAMP, 0.0), (start, height), (start + width, height), (start + width + RAMP, 0.0)]


def table(sent=None, received=None, registered=None, line_ns=None, dout_ns=None, coupled=None,
          tail=None, missing_tail=None, missing_sample=(), vref_offset=0.0, vref=(), ivdd=-1e-3, ivl=-2e-3):
    """A bus run in which lane k carries prbs7.lane_pattern(k) and each lane is timed as in
    tests/test_delays.py. Each keyword maps a lane to what differs on it: the bits on din, dout
    and q_load (q_load follows dout), the line and dout delays in ns by bit, volts added to the
    line end around a bit's sample ({bit: volts}), a move of the tail gate's fall by edge, and
    edges at which the tail gate stays high. vref sits vref_offset from VL/2 from 1 us on, and
    vref is a list of offset points added to that."""
    sent, received, registered = sent or {}, received or {}, registered or {}
    line_ns, dout_ns, coupled = line_ns or {}, dout_ns or {}, coupled or {}
    tail, missing_tail = tail or {}, missing_tail or {}
    waves = {
        "v(clk_tx)": clock(0.0),
        "v(clk_rx)": clock(PHASE, missing=missing_sample),
        "v(xrx.xcore.vref)": [(0.0, VL / 2), (1e-6 - RAMP, VL / 2)]
        + [(t, VL / 2 + vref_offset + offset) for t, offset in sorted([(1e-6, 0.0)] + list(vref))],
    }
    for lane in LANES:
        bits = prbs7.lane_pattern(lane)
        on_dout = received.get(lane, bits)
        line = levels(bits, VL, prbs7.BUS_FIRST_EDGE, line_ns.get(lane, [LINE_NS] * BITS))
        for bit, volts in coupled.get(lane, {}).items():
            base = bits[bit] * VL
            line += [(t, base + offset) for t, offset in step(sample(bit) - 0.5e-9, volts, 1e-9)]
        waves[f"v(din_{lane})"] = levels(sent.get(lane, bits), VDD, prbs7.BUS_FIRST_EDGE - prbs7.PERIOD / 2,
                                         [0.0] * BITS)
        waves[f"v(line_rx_{lane})"] = sorted(line)
        waves[f"v(dout_{lane})"] = levels(on_dout, VDD, prbs7.BUS_FIRST_EDGE + PHASE,
                                          dout_ns.get(lane, [DOUT_NS] * BITS))
        waves[f"v(q_load_{lane})"] = levels(registered.get(lane, on_dout), VDD,
                                            prbs7.BUS_FIRST_EDGE + 0.2e-9 + prbs7.PERIOD, [0.0] * BITS)
        waves[f"v(xrx.xcore.xlane{lane}.xsa_clkb)"] = clock(PHASE + TAIL, tail.get(lane), missing_tail.get(lane, ()),
                                                            inverted=True)
    end = prbs7.BUS_FIRST_EDGE + (EDGES + 1) * prbs7.PERIOD
    return tabulate(waves, end, {"v(vdd)": VDD, "v(vl)": VL, "i(vvdd)": ivdd, "i(vvl)": ivl})


def flipped(lane, bits):
    pattern = list(prbs7.lane_pattern(lane))
    for bit in bits:
        pattern[bit] ^= 1
    return pattern


def quiet_bits(lane, held=3, neighbour_switches=True, switches_next=True):
    """Counted bits at which the lane has held its level for held bits (three or more where held
    is 3), a neighbour switches or not, and the lane itself switches on the next bit unless
    switches_next is false."""
    own = prbs7.lane_pattern(lane)
    neighbours = [prbs7.lane_pattern(other) for other in (lane - 1, lane + 1) if other in LANES]
    found = []
    for bit in range(FIRST, BITS - 1):
        run = 1
        while run < 3 and own[bit - run] == own[bit]:
            run += 1
        switching = any(pattern[bit] != pattern[bit - 1] for pattern in neighbours)
        held_enough = run >= 3 if held == 3 else run == held
        if held_enough and switching == neighbour_switches and (own[bit + 1] != own[bit] or not switches_next):
            found.append(bit)
    return found


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


@pytest.fixture(scope="module")
def clean():
    return table()


# bit errors

def test_clean_bus_has_no_error(clean):
    assert [bus_link.lane_errors(clean, lane) for lane in LANES] == [0, 0, 0, 0]


@pytest.mark.parametrize("lane", LANES)
def test_wrong_bit_counts_on_its_lane_only(lane):
    columns = table(received={lane: flipped(lane, [FIRST + 30])})
    expected = [1 if other == lane else 0 for other in LANES]
    assert [bus_link.lane_errors(columns, other) for other in LANES] == expected


def test_each_lane_keeps_its_own_count():
    wrong = {lane: flipped(lane, range(FIRST + 5, FIRST + 5 + 3 * lane, 3)) for lane in LANES}
    columns = table(registered=wrong)
    assert [bus_link.lane_errors(columns, lane) for lane in LANES] == [0, 1, 2, 3]


def test_preamble_is_not_counted():
    columns = table(registered={2: flipped(2, [1, 6])})
    assert bus_link.lane_errors(columns, 2) == 0


@pytest.mark.parametrize("neighbour", [1, 3])
def test_lane_with_a_neighbours_shift_counts_errors(neighbour):
    # two shifts of one PRBS7 period differ in exactly 64 of its 127 bits
    columns = table(received={2: prbs7.lane_pattern(neighbour)})
    assert [bus_link.lane_errors(columns, lane) for lane in LANES] == [0, 0, 64, 0]


@pytest.mark.parametrize("neighbour", [1, 3])
def test_din_with_a_neighbours_shift_fails(neighbour):
    columns = table(sent={2: prbs7.lane_pattern(neighbour)})
    with pytest.raises(WaveError, match=r"v\(din_2\) carries"):
        bus_link.lane_errors(columns, 2)


# sampling edges

def test_sample_edges_known_answer(clean):
    edges = bus_link.sample_edges(clean)
    assert len(edges) == BITS
    assert all(edge == pytest.approx(sample(bit), abs=1e-15) for bit, edge in enumerate(edges))


def test_missing_sample_fails():
    with pytest.raises(WaveError, match="between clk_tx edges 40 and 41"):
        bus_link.sample_edges(table(missing_sample={40}))


# vref kick and error

def test_flat_vref_has_no_kick_or_error(clean):
    edges = bus_link.sample_edges(clean)
    assert bus_link.vref_kick(clean, edges) == pytest.approx(0.0, abs=1e-12)
    assert bus_link.vref_error(clean, edges) == pytest.approx(0.0, abs=1e-12)


def test_settled_offset_is_an_error_and_no_kick():
    columns = table(vref_offset=0.003)
    edges = bus_link.sample_edges(columns)
    assert bus_link.vref_kick(columns, edges) == pytest.approx(0.0, abs=1e-12)
    assert bus_link.vref_error(columns, edges) == pytest.approx(0.003, abs=1e-9)


@pytest.mark.parametrize("first, second, expected", [
    (0.004, -0.007, -0.007), (-0.007, 0.004, -0.007),
    (-0.004, 0.007, 0.007), (0.007, -0.004, 0.007),
])
def test_kick_keeps_its_sign_and_the_larger_in_either_order(first, second, expected):
    vref = step(sample(FIRST + 10) + 1e-9, first, 0.5e-9) + step(sample(FIRST + 60) + 1e-9, second, 0.5e-9)
    columns = table(vref=vref)
    assert bus_link.vref_kick(columns, bus_link.sample_edges(columns)) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("bit, delay", [(FIRST + 10, 3.5e-9), (3, 1e-9)])
def test_move_after_the_window_or_in_the_preamble_is_no_kick(bit, delay):
    columns = table(vref=step(sample(bit) + delay, 0.02, 0.5e-9))
    assert bus_link.vref_kick(columns, bus_link.sample_edges(columns)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second, expected", [
    (0.004, -0.006, -0.006), (-0.006, 0.004, -0.006),
    (-0.004, 0.006, 0.006), (0.006, -0.004, 0.006),
])
def test_error_keeps_its_sign_and_the_larger_in_either_order(first, second, expected):
    vref = step(sample(FIRST + 20) - 2e-9, first, 4e-9) + step(sample(FIRST + 90) - 2e-9, second, 4e-9)
    columns = table(vref=vref)
    assert bus_link.vref_error(columns, bus_link.sample_edges(columns)) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("start", [sample(FIRST + 20) + 8e-9, sample(2) - 2e-9])
def test_error_between_samples_or_in_the_preamble_is_not_taken(start):
    columns = table(vref=step(start, 0.02, 4e-9))
    assert bus_link.vref_error(columns, bus_link.sample_edges(columns)) == pytest.approx(0.0, abs=1e-12)


# coupled disturbance

def test_clean_bus_has_no_coupled_disturbance(clean):
    disturbance, _ = bus_link.coupled_disturbance(clean, bus_link.sample_edges(clean))
    assert disturbance == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("lane", LANES)
@pytest.mark.parametrize("volts", [0.006, -0.006])
def test_coupled_disturbance_known_answer(lane, volts):
    columns = table(coupled={lane: {quiet_bits(lane)[2]: volts}})
    disturbance, found = bus_link.coupled_disturbance(columns, bus_link.sample_edges(columns))
    assert disturbance == pytest.approx(volts, abs=1e-9)
    assert found == lane


@pytest.mark.parametrize("first, second, expected", [
    (0.004, -0.009, (-0.009, 3)), (-0.009, 0.004, (-0.009, 1)),
    (-0.004, 0.009, (0.009, 3)), (0.009, -0.004, (0.009, 1)),
])
def test_coupled_disturbance_larger_in_either_order(first, second, expected):
    columns = table(coupled={1: {quiet_bits(1)[1]: first}, 3: {quiet_bits(3)[4]: second}})
    disturbance, lane = bus_link.coupled_disturbance(columns, bus_link.sample_edges(columns))
    assert (disturbance, lane) == (pytest.approx(expected[0], abs=1e-9), expected[1])


@pytest.mark.parametrize("lane", LANES)
@pytest.mark.parametrize("held, neighbour_switches", [(2, True), (3, False)])
def test_disturbance_that_is_not_coupled_is_left_out(lane, held, neighbour_switches):
    # A lane held for only two bits may still be settling from its own edge, and a lane whose
    # neighbours hold has nothing coupled into it. A small true case beside each sets the answer.
    left_out = quiet_bits(lane, held, neighbour_switches)[0]
    columns = table(coupled={lane: {left_out: 0.03, quiet_bits(lane)[3]: 0.002}})
    disturbance, found = bus_link.coupled_disturbance(columns, bus_link.sample_edges(columns))
    assert (disturbance, found) == (pytest.approx(0.002, abs=1e-9), lane)


@pytest.mark.parametrize("lane", LANES)
def test_disturbance_held_since_the_previous_sample_is_no_change(lane):
    counted = quiet_bits(lane, switches_next=False)
    bit = next(bit for bit in quiet_bits(lane) if bit - 1 not in counted)
    columns = table(coupled={lane: {bit - 1: 0.01, bit: 0.01}})
    disturbance, _ = bus_link.coupled_disturbance(columns, bus_link.sample_edges(columns))
    assert disturbance == pytest.approx(0.0, abs=1e-12)


# clock skew

def test_equal_tails_have_no_skew(clean):
    assert bus_link.clock_skew(clean, bus_link.sample_edges(clean)) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("lane", LANES)
@pytest.mark.parametrize("shift", [40e-12, -40e-12])
def test_one_late_or_early_tail_known_answer(lane, shift):
    columns = table(tail={lane: {FIRST + 20: shift}})
    assert bus_link.clock_skew(columns, bus_link.sample_edges(columns)) == pytest.approx(40e-12, abs=1e-14)


def test_skew_is_the_spread_of_the_lanes():
    offsets = [0.0, 12e-12, -7e-12, 3e-12]
    columns = table(tail={lane: {edge: offsets[lane] for edge in range(EDGES)} for lane in LANES})
    assert bus_link.clock_skew(columns, bus_link.sample_edges(columns)) == pytest.approx(19e-12, abs=1e-14)


@pytest.mark.parametrize("first, second", [(30e-12, 55e-12), (55e-12, 30e-12)])
def test_larger_skew_in_either_order(first, second):
    columns = table(tail={1: {FIRST + 10: first}, 2: {FIRST + 70: second}})
    assert bus_link.clock_skew(columns, bus_link.sample_edges(columns)) == pytest.approx(55e-12, abs=1e-14)


def test_skew_in_the_preamble_is_left_out():
    columns = table(tail={1: {2: 300e-12}})
    assert bus_link.clock_skew(columns, bus_link.sample_edges(columns)) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("lane", LANES)
def test_missing_tail_edge_fails(lane):
    columns = table(missing_tail={lane: {FIRST + 50}})
    with pytest.raises(WaveError, match=f"lane {lane}'s tail gate did not fall"):
        bus_link.clock_skew(columns, bus_link.sample_edges(columns))


def test_tail_edge_after_the_window_fails():
    columns = table(tail={3: {FIRST + 50: 2.5e-9}})
    with pytest.raises(WaveError, match="lane 3's tail gate did not fall"):
        bus_link.clock_skew(columns, bus_link.sample_edges(columns))


# main

def test_main_prints_figures(tmp_path, capsys):
    columns = table(received={1: flipped(1, [FIRST + 7, FIRST + 77])}, vref_offset=0.002,
                    vref=step(sample(FIRST + 40) + 1e-9, 0.005, 0.5e-9),
                    coupled={2: {quiet_bits(2)[1]: -0.004}}, tail={0: {FIRST + 33: 25e-12}})
    synthetic.write(columns, bus_link.COLUMNS, tmp_path / "bus.txt")
    bus_link.main(str(tmp_path))
    output = capsys.readouterr()
    assert printed(output.out) == {
        "errors_lane0": "0", "errors_lane1": "2", "errors_lane2": "0", "errors_lane3": "0",
        "vref_kick_mv": "5.00", "vref_error_mv": "2.00", "coupled_mv": "-4.00", "skew_ps": "25.00",
    }
    assert "on lane 2" in output.err


def test_main_prints_energy_per_lane(tmp_path, capsys):
    columns = table(registered={1: flipped(1, [FIRST + 9]), 3: flipped(3, [FIRST + 19, FIRST + 99])},
                    ivdd=-1e-3, ivl=-2e-3)
    synthetic.write(columns, bus_link.COLUMNS, tmp_path / "bus.txt")
    bus_link.main(str(tmp_path), energy=True)
    figures = printed(capsys.readouterr().out)
    assert figures["errors"] == "3"
    whole = (VDD * 1e-3 + VL * 2e-3) * prbs7.PERIOD
    assert float(figures["energy_fj_per_lane"]) == pytest.approx(whole / 4 * 1e15, abs=0.01)
    assert float(figures["energy_fj_per_lane"]) == pytest.approx(link.energy_per_bit(columns) / 4 * 1e15, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        bus_link.main(str(tmp_path))


@pytest.mark.parametrize("case, message", [
    ("bus_link_garbled.txt", "not a number"),
    ("bus_link_short_row.txt", "fields"),
    ("bus_link_no_column.txt", r"no column v\(xrx.xcore.xlane3.xsa_clkb\)"),
])
def test_garbled_file_fails(tmp_path, case, message):
    shutil.copy(os.path.join(CASES, case), tmp_path / "bus.txt")
    with pytest.raises(WaveError, match=message):
        bus_link.main(str(tmp_path))


def test_columns_are_what_the_deck_writes():
    with open(os.path.join(ROOT, "benches", "bus_link_common.inc")) as handle:
        text = handle.read()
    written = re.search(r"^wrdata bus\.txt (.*?)\n(?!\+)", text, re.M | re.S).group(1)
    assert sorted(written.replace("+", " ").split()) == sorted(bus_link.COLUMNS)


# two bus runs compared lane by lane (benches/measure/delays.py --bus)

def lane_bit(lane, index):
    """The index-th counted bit at which the lane's line moves."""
    bits = prbs7.lane_pattern(lane)
    return [bit for bit in range(FIRST, FIRST + prbs7.COUNT) if bits[bit] != bits[bit - 1]][index]


def moved_on(lane, index, nanoseconds, shift):
    values = [nanoseconds] * BITS
    values[lane_bit(lane, index)] += shift
    return values


@pytest.mark.parametrize("order", [0, 1])
def test_bus_delays_known_answer_on_its_own_lane(tmp_path, capsys, order):
    shifted = table(line_ns={2: moved_on(2, 5, LINE_NS, 0.015)}, dout_ns={3: moved_on(3, 30, DOUT_NS, -0.007)})
    folders = [tmp_path / "first", tmp_path / "second"]
    for folder, columns in zip(folders, [table(), shifted][::1 if order == 0 else -1]):
        folder.mkdir()
        synthetic.write(columns, bus_link.COLUMNS, folder / "bus.txt")
    delays.main_bus(str(folders[0]), str(folders[1]))
    figures = printed(capsys.readouterr().out)
    for lane in LANES:
        assert figures[f"lane{lane}_first_errors"] == figures[f"lane{lane}_second_errors"] == "0"
        line = float(figures[f"lane{lane}_line_delay_difference_ps"])
        dout = float(figures[f"lane{lane}_dout_delay_difference_ps"])
        assert line == pytest.approx(15.0 if lane == 2 else 0.0, abs=0.5)
        assert dout == pytest.approx(7.0 if lane == 3 else 0.0, abs=0.5)


def test_bus_delays_missing_run_fails(tmp_path):
    (tmp_path / "first").mkdir()
    synthetic.write(table(), bus_link.COLUMNS, tmp_path / "first" / "bus.txt")
    with pytest.raises(WaveError, match="cannot read"):
        delays.main_bus(str(tmp_path / "first"), str(tmp_path / "second"))


def test_lane_view_takes_the_lanes_own_columns(clean):
    view = bus_link.lane_view(clean, 3)
    assert set(delays.COLUMNS + link.COLUMNS) - {"i(vvdd)", "i(vvl)"} <= set(view)
    for net in ("din", "q_load", "line_rx", "dout"):
        assert view[f"v({net})"] is clean[f"v({net}_3)"]
    assert view["v(clk_rx)"] is clean["v(clk_rx)"]
