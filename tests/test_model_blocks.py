import os
import sys

import pytest

import synthetic
from waveform import WaveError, read_table

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "model"))
import blocks  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD, VL = 1.8, 0.4
RAMP = 50e-12
WIDTH = 1e-9

# known answers, all different so that a swap shows
RISE = (1.0e-9, 2.0e-9)
FALL = (1.5e-9, 3.5e-9)
LINE_F = 1.2e-12
RISE_J, FALL_J, CLOCK_J = 70e-15, 55e-15, 20e-15
OUTPUT = {"rise": (1.2e-9, 5e-15, 25e-15), "fall": (0.8e-9, 7e-15, 30e-15)}
STATIC_VDD, STATIC_VL = 0.01e-6, 0.9e-6


def pulses(starts, level, width):
    points = [(0.0, 0.0)]
    for start in sorted(starts):
        points += [(start - RAMP / 2, 0.0), (start + RAMP / 2, level),
                   (start + width - RAMP / 2, level), (start + width + RAMP / 2, 0.0)]
    return points


def current(events, static):
    """ngspice's sign: a drawn current is negative. events are (start, charge)."""
    points = [(0.0, -static)]
    for start, charge in sorted(events):
        amplitude = charge / WIDTH
        points += [(start, -static), (start + RAMP, -static - amplitude),
                   (start + WIDTH, -static - amplitude), (start + WIDTH + RAMP, -static)]
    return points


def line_points(bits, edges, rise=RISE, fall=FALL, high=VL):
    """Straight pieces through 50% and 90% of each step at the given delays after its edge."""
    points = [(0.0, high * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        before, after = high * bits[index - 1], high * bits[index]
        middle, settled = rise if bits[index] else fall
        edge = edges[index]
        step = after - before
        points += [(edge + 0.2e-9, before), (edge + middle, before + 0.5 * step),
                   (edge + settled, before + 0.9 * step), (edge + settled + 2e-9, after)]
    return points


def transmit_table(bits=blocks.BITS, rise=RISE, fall=FALL, line_f=LINE_F, high=VL):
    edges = blocks.edge_times(bits)
    vdd_events = [(edge + 0.3e-9, CLOCK_J / VDD) for edge in edges]
    vl_events = []
    for index in range(1, len(bits)):
        if bits[index] > bits[index - 1]:
            vdd_events.append((edges[index] + 2e-9, RISE_J / VDD))
            vl_events.append((edges[index] + 1e-9, line_f * VL))
        elif bits[index] < bits[index - 1]:
            vdd_events.append((edges[index] + 2e-9, FALL_J / VDD))
    waves = {
        "v(clk_tx)": pulses(edges, VDD, blocks.PERIOD / 2),
        "v(line_rx)": line_points(bits, edges, rise, fall, high),
        "i(vvdd)": current(vdd_events, STATIC_VDD),
        "i(vvl)": current(vl_events, STATIC_VL),
    }
    return synthetic.tabulate(waves, blocks.final_time(bits), {"v(vdd)": VDD, "v(vl)": VL})


def receive_table(bits=blocks.BITS, output=OUTPUT):
    edges = blocks.edge_times(bits)
    samples = [edge + blocks.CLK_RX_PHASE for edge in edges]
    vdd_events = [(sample + 0.2e-9, CLOCK_J / VDD) for sample in samples]
    dout = [(0.0, VDD * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        delay, line_part, flip_part = output["rise" if bits[index] else "fall"]
        vdd_events += [(edges[index] + 0.5e-9, line_part / VDD), (samples[index] + 2e-9, flip_part / VDD)]
        level = VDD * bits[index]
        dout += [(samples[index] + delay - RAMP, VDD - level), (samples[index] + delay + RAMP, level)]
    waves = {
        "v(clk_rx)": pulses(samples, VDD, blocks.PERIOD / 2),
        "v(line)": line_points(bits, edges),
        "v(dout)": dout,
        "i(vvdd)": current(vdd_events, STATIC_VDD),
        "i(vvl)": current([], STATIC_VL),
    }
    return synthetic.tabulate(waves, blocks.final_time(bits), {"v(vdd)": VDD, "v(vl)": VL})


def test_line_steps_known_answer():
    steps = blocks.line_steps(transmit_table())
    assert steps["rise"] == [pytest.approx(RISE, rel=1e-6)] * 2
    assert steps["fall"] == [pytest.approx(FALL, rel=1e-6)] * 2


def test_line_steps_follow_the_edge_direction():
    steps = blocks.line_steps(transmit_table(rise=FALL, fall=RISE))
    assert steps["rise"][0] == pytest.approx(FALL, rel=1e-6)
    assert steps["fall"][0] == pytest.approx(RISE, rel=1e-6)


def test_step_is_taken_from_the_settled_levels():
    # a faulty driver that lifts the line to 1.2 V keeps the same timing
    steps = blocks.line_steps(transmit_table(high=1.2))
    assert steps["rise"][0] == pytest.approx(RISE, rel=1e-6)


def test_transmit_parameters_known_answer():
    found = blocks.transmit_parameters(transmit_table())
    assert found["RISE_DELAY_NS"] == pytest.approx(1.0, rel=1e-6)
    assert found["RISE_SETTLE_NS"] == pytest.approx(2.0, rel=1e-6)
    assert found["FALL_DELAY_NS"] == pytest.approx(1.5, rel=1e-6)
    assert found["FALL_SETTLE_NS"] == pytest.approx(3.5, rel=1e-6)
    assert found["LINE_PF"] == pytest.approx(1.2, rel=1e-4)
    assert found["RISE_FJ"] == pytest.approx(70, rel=1e-4)
    assert found["FALL_FJ"] == pytest.approx(55, rel=1e-4)
    assert found["CLOCK_TX_FJ"] == pytest.approx(20, rel=1e-4)
    assert found["vl_ua"] == pytest.approx(0.9, rel=1e-6)
    assert found["vdd_ua"] == pytest.approx(0.01, rel=1e-6)


def test_line_charge_scales_with_the_line():
    found = blocks.transmit_parameters(transmit_table(line_f=2 * LINE_F))
    assert found["LINE_PF"] == pytest.approx(2.4, rel=1e-4)
    assert found["RISE_FJ"] == pytest.approx(70, rel=1e-4)


def test_receive_parameters_known_answer():
    found = blocks.receive_parameters(receive_table())
    assert found["OUTPUT_RISE_NS"] == pytest.approx(1.2, rel=1e-4)
    assert found["OUTPUT_FALL_NS"] == pytest.approx(0.8, rel=1e-4)
    assert found["OUTPUT_RISE_FJ"] == pytest.approx(30, rel=1e-4)
    assert found["OUTPUT_FALL_FJ"] == pytest.approx(37, rel=1e-4)
    assert found["CLOCK_RX_FJ"] == pytest.approx(20, rel=1e-4)
    assert found["vl_ua"] == pytest.approx(0.9, rel=1e-6)
    assert found["vdd_ua"] == pytest.approx(0.01, rel=1e-6)


def test_receive_directions_are_not_swapped():
    swapped = {"rise": OUTPUT["fall"], "fall": OUTPUT["rise"]}
    found = blocks.receive_parameters(receive_table(output=swapped))
    assert found["OUTPUT_RISE_NS"] == pytest.approx(0.8, rel=1e-4)
    assert found["OUTPUT_FALL_FJ"] == pytest.approx(30, rel=1e-4)


def test_stuck_line_fails():
    table = transmit_table()
    table["v(line_rx)"] = [0.0] * len(table["time"])
    with pytest.raises(WaveError, match="less than half"):
        blocks.line_steps(table)


def test_missing_clock_edge_fails():
    table = transmit_table()
    last = blocks.edge_times()[-1]
    table["v(clk_tx)"] = [0.0 if t > last - 1e-9 else v for t, v in zip(table["time"], table["v(clk_tx)"])]
    with pytest.raises(WaveError, match="rose 20 times"):
        blocks.transmit_parameters(table)


def test_output_that_never_flips_fails():
    table = receive_table()
    table["v(dout)"] = [0.0] * len(table["time"])
    with pytest.raises(WaveError):
        blocks.receive_parameters(table)


def test_idle_state_is_checked():
    table = receive_table()
    table["v(dout)"] = [VDD] * len(table["time"])
    with pytest.raises(WaveError):
        blocks.receive_parameters(table)


def test_stimulus_matches_the_pattern():
    lines = blocks.transmit_stimulus()
    assert lines[1] == f".param tfinal={blocks.final_time():.6e}"
    data = next(line for line in lines if line.startswith("vdata"))
    # one change for each transition of the pattern, two points each, after the first point
    changes = sum(1 for a, b in zip(blocks.BITS, blocks.BITS[1:]) if a != b)
    assert len(data.split("pwl(")[1].split()) == 2 * (1 + 2 * changes)
    clock = next(line for line in lines if line.startswith("vclk "))
    assert len(clock.split("pwl(")[1].split()) == 2 * (1 + 4 * len(blocks.BITS))


@pytest.mark.parametrize("name", ["model_transmit_garbled.txt", "model_transmit_no_column.txt",
                                  "model_transmit_short_row.txt", "model_missing.txt"])
def test_bad_transmit_record_fails(name):
    with pytest.raises(WaveError):
        blocks.read_transmit(os.path.join(CASES, name))


def test_bad_receive_record_fails():
    with pytest.raises(WaveError):
        blocks.read_receive(os.path.join(CASES, "model_transmit_garbled.txt"))


def test_written_record_reads_back(tmp_path):
    path = tmp_path / "transmit.txt"
    synthetic.write(transmit_table(), blocks.TRANSMIT_COLUMNS, path)
    found = blocks.transmit_parameters(read_table(str(path), blocks.TRANSMIT_COLUMNS))
    assert found["RISE_FJ"] == pytest.approx(70, rel=1e-3)
