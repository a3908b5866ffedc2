import os

import pytest

import link
import prbs7
import synthetic
from waveform import WaveError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD, VL = 1.8, 0.35
RAMP = 50e-12
FIRST = len(prbs7.PREAMBLE)


def square(bits, first_edge, shift):
    """Points of a 0/1 waveform in volts holding bits[j] from edge j + shift to edge j + shift + 1."""
    points = [(0.0, bits[0] * VDD)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            change = first_edge + (index + shift) * prbs7.PERIOD
            points += [(change, bits[index - 1] * VDD), (change + RAMP, bits[index] * VDD)]
    return points


def table(latency=1.0, flip=(), ivdd=-1e-3, ivl=-2e-3, lanes=None):
    """A link run; lanes maps a column suffix to (bits on din, bits on q_load) of one more lane."""
    edges = len(prbs7.PREAMBLE) + prbs7.COUNT + 3
    end = prbs7.FIRST_EDGE + (edges + 1) * prbs7.PERIOD
    bits = prbs7.pattern()
    received = [bit ^ (index in flip) for index, bit in enumerate(bits)]
    clock = []
    for edge in range(edges):
        rise = prbs7.FIRST_EDGE + edge * prbs7.PERIOD - RAMP / 2
        fall = rise + prbs7.PERIOD / 2
        clock += [(rise, 0.0), (rise + RAMP, VDD), (fall, VDD), (fall + RAMP, 0.0)]
    waves = {
        "v(clk_tx)": [(0.0, 0.0)] + clock,
        "v(din)": square(bits, prbs7.FIRST_EDGE, -0.5),
        "v(q_load)": square(received, prbs7.FIRST_EDGE + 0.2e-9, latency),
    }
    for suffix, (sent, registered) in (lanes or {}).items():
        waves[f"v(din{suffix})"] = square(sent, prbs7.FIRST_EDGE, -0.5)
        waves[f"v(q_load{suffix})"] = square(registered, prbs7.FIRST_EDGE + 0.2e-9, latency)
    return synthetic.tabulate(waves, end, {"v(vdd)": VDD, "v(vl)": VL, "i(vvdd)": ivdd, "i(vvl)": ivl})


def test_pattern_is_prbs7():
    bits = prbs7.prbs7(254)
    assert sum(bits[:127]) == 64
    assert bits[:127] == bits[127:]
    assert len(set(tuple(bits[i:i + 7]) for i in range(127))) == 127


def test_clean_link_has_no_error():
    assert link.count_errors(table()) == 0


def test_flipped_bits_are_counted():
    first = len(prbs7.PREAMBLE)
    assert link.count_errors(table(flip={first, first + 40, first + 126})) == 3


def test_flipped_preamble_is_not_counted():
    assert link.count_errors(table(flip={0, 5})) == 0


@pytest.mark.parametrize("latency", [0.0, 2.0])
def test_wrong_latency_fails(latency):
    assert link.count_errors(table(latency=latency)) > 40


def test_energy_known_answer():
    energy = link.energy_per_bit(table(ivdd=-1e-3, ivl=-2e-3))
    assert energy == pytest.approx((VDD * 1e-3 + VL * 2e-3) * prbs7.PERIOD, rel=1e-3)


def test_energy_counts_each_supply():
    only_vdd = link.energy_per_bit(table(ivdd=-1e-3, ivl=0.0))
    only_vl = link.energy_per_bit(table(ivdd=0.0, ivl=-1e-3))
    assert only_vdd == pytest.approx(VDD * 1e-3 * prbs7.PERIOD, rel=1e-3)
    assert only_vl == pytest.approx(VL * 1e-3 * prbs7.PERIOD, rel=1e-3)


def test_energy_sign_follows_ngspice():
    assert link.energy_per_bit(table(ivdd=1e-3, ivl=0.0)) < 0


def test_wrong_stimulus_fails():
    columns = table()
    columns["v(din)"] = [VDD - value for value in columns["v(din)"]]
    with pytest.raises(WaveError, match="din"):
        link.count_errors(columns)


def test_short_record_fails():
    columns = table()
    keep = [index for index, t in enumerate(columns["time"]) if t < 3e-6]
    short = {name: [values[i] for i in keep] for name, values in columns.items()}
    with pytest.raises(WaveError, match="clk_tx rose"):
        link.count_errors(short)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_table(tmp_path / "link.txt", link.COLUMNS)


@pytest.mark.parametrize("case, message", [
    ("link_garbled.txt", "not a number"),
    ("link_short_row.txt", "fields"),
    ("link_no_column.txt", "no column"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(WaveError, match=message):
        read_table(os.path.join(CASES, case), link.COLUMNS)


def test_main_prints_errors_alone(tmp_path, capsys):
    synthetic.write(table(), link.COLUMNS, tmp_path / "link.txt")
    link.main(str(tmp_path))
    assert capsys.readouterr().out == "errors = 0\n"


def test_main_prints_figures(tmp_path, capsys):
    synthetic.write(table(), link.COLUMNS, tmp_path / "link.txt")
    link.main(str(tmp_path), energy=True)
    printed = capsys.readouterr().out.split("\n")
    assert printed[0] == "errors = 0"
    assert float(printed[1].split("=")[1]) == pytest.approx(((VDD * 1e-3 + VL * 2e-3) * prbs7.PERIOD) * 1e15, rel=1e-3)


# a bus lane through count_errors

def flipped(bits, flip):
    return [bit ^ (index in flip) for index, bit in enumerate(bits)]


def test_lane_is_counted_on_its_own_columns():
    lane = prbs7.lane_pattern(1)
    columns = table(flip={FIRST + 9}, lanes={"_1": (lane, flipped(lane, {FIRST + 3, FIRST + 50}))})
    assert link.count_errors(columns, lane, "v(din_1)", "v(q_load_1)") == 2
    assert link.count_errors(columns) == 1


@pytest.mark.parametrize("other", [0, 2])
def test_lane_received_with_another_shift_counts_errors(other):
    # two shifts of one PRBS7 period differ in exactly 64 of its 127 bits
    lane = prbs7.lane_pattern(1)
    columns = table(lanes={"_1": (lane, prbs7.lane_pattern(other))})
    assert link.count_errors(columns, lane, "v(din_1)", "v(q_load_1)") == 64


@pytest.mark.parametrize("other", [0, 2])
def test_lane_sent_with_another_shift_fails(other):
    columns = table(lanes={"_1": (prbs7.lane_pattern(1), prbs7.lane_pattern(1))})
    with pytest.raises(WaveError, match=r"v\(din_1\) carries"):
        link.count_errors(columns, prbs7.lane_pattern(other), "v(din_1)", "v(q_load_1)")


# the bus's lanes and sources

def test_lane_zero_is_the_single_links_pattern():
    assert prbs7.lane_pattern(0) == prbs7.pattern()


def test_lanes_take_every_second_state_bit():
    state, taps = 0x7F, {lane: [] for lane in range(prbs7.LANES)}
    for _ in range(prbs7.COUNT):
        state = (state << 1 | (state >> 6 ^ state >> 5) & 1) & 0x7F
        for lane in taps:
            taps[lane].append(state >> 2 * lane & 1)
    for lane in range(prbs7.LANES):
        assert prbs7.lane_pattern(lane) == prbs7.PREAMBLE + taps[lane]


@pytest.mark.parametrize("lane", [1, 2, 3])
def test_neighbours_are_two_bits_apart(lane):
    later, earlier = prbs7.lane_pattern(lane), prbs7.lane_pattern(lane - 1)
    assert later[:FIRST] == earlier[:FIRST] == prbs7.PREAMBLE
    assert later[FIRST + 2:] == earlier[FIRST:-2]
    assert later[FIRST + 1:] != earlier[FIRST:-1]


@pytest.mark.parametrize("lane", [1, 2])
def test_inner_lane_sees_every_pattern_of_its_neighbours(lane):
    counted = [prbs7.lane_pattern(other)[FIRST:] for other in (lane - 1, lane, lane + 1)]
    seen = {tuple(bits[(bit - back) % prbs7.COUNT] for bits in counted for back in (0, 1))
            for bit in range(prbs7.COUNT)}
    assert len(seen) == 64


def source_bits(line, first_edge, count):
    """The level of a generated PWL source at the middle of each bit, bit j centred on clk_tx edge j."""
    fields = line.split("pwl(")[1].rstrip(")").split()
    points = [(float(time), int(level.strip("{}").split("*")[0])) for time, level in zip(fields[::2], fields[1::2])]
    bits = []
    for bit in range(count):
        middle = first_edge + bit * prbs7.PERIOD
        bits.append([level for time, level in points if time <= middle][-1])
    return bits


def test_bus_sources_carry_each_lanes_pattern():
    lines = prbs7.bus_lines()
    sources = [line for line in lines if line.startswith("vdata")]
    assert [line.split()[:3] for line in sources] == [[f"vdata_{lane}", f"data_source_{lane}", "0"]
                                                      for lane in range(prbs7.LANES)]
    for lane, line in enumerate(sources):
        bits = source_bits(line, prbs7.BUS_FIRST_EDGE, len(prbs7.pattern()))
        assert bits == prbs7.lane_pattern(lane)


def test_bus_sources_have_one_header():
    lines = prbs7.bus_lines()
    assert lines[0].startswith("* Generated by benches/measure/prbs7.py --bus;")
    parameters = [line for line in lines if line.startswith(".param")]
    count = len(prbs7.pattern())
    assert parameters == [f".param tbit={prbs7.PERIOD:g} tedge0={prbs7.BUS_FIRST_EDGE:g} "
                          f"tfinal={prbs7.BUS_FIRST_EDGE + (count + 3) * prbs7.PERIOD:g}"]
    assert len(lines) == 2 + prbs7.LANES


def test_single_link_source_is_unchanged_by_the_bus():
    lines = prbs7.source_lines()
    assert lines[0].startswith("* Generated by benches/measure/prbs7.py;")
    assert lines[2].startswith("vdata data_source 0 pwl(")
    assert source_bits(lines[2], prbs7.FIRST_EDGE, len(prbs7.pattern())) == prbs7.pattern()


def test_bus_first_edge_waits_six_time_constants_of_vref():
    # vref: the divider's 110 kOhm midpoint on the bus's 12 pF, from the end of the 100 ns supply ramp
    assert prbs7.BUS_FIRST_EDGE - 100e-9 >= 6 * 110e3 * 12e-12
    assert prbs7.FIRST_EDGE < 6 * 110e3 * 12e-12
