import os

import pytest

import delays
import link
import prbs7
import synthetic
from waveform import WaveError

VDD, VL = 1.8, 0.35
RAMP = 50e-12
PHASE = prbs7.PERIOD / 2 + 0.01e-9
LINE_NS, DOUT_NS = 1.2, 1.25
FIRST = len(prbs7.PREAMBLE)


def clock(edges, delay):
    points = [(0.0, 0.0)]
    for edge in range(edges):
        rise = prbs7.FIRST_EDGE + edge * prbs7.PERIOD + delay - RAMP / 2
        fall = rise + prbs7.PERIOD / 2
        points += [(rise, 0.0), (rise + RAMP, VDD), (fall, VDD), (fall + RAMP, 0.0)]
    return points


def levels(bits, high, start, delays_ns):
    """A waveform that takes bits[j] with its 50% point delays_ns[j] after edge j past start."""
    points = [(0.0, bits[0] * high)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            middle = start + index * prbs7.PERIOD + delays_ns[index] * 1e-9
            points += [(middle - RAMP / 2, bits[index - 1] * high), (middle + RAMP / 2, bits[index] * high)]
    return points


def table(line_ns=None, dout_ns=None, received=None, registered=None):
    """A link run with bit j launched on clk_tx edge j, on the line after line_ns[j], on dout
    dout_ns[j] after the following clk_rx edge and in the system register one edge later."""
    bits = prbs7.pattern()
    received = received or bits
    registered = registered or received
    edges = len(bits) + 3
    line_ns = line_ns or [LINE_NS] * len(bits)
    dout_ns = dout_ns or [DOUT_NS] * len(bits)
    end = prbs7.FIRST_EDGE + (edges + 1) * prbs7.PERIOD
    waves = {
        "v(clk_tx)": clock(edges, 0.0),
        "v(clk_rx)": clock(edges, PHASE),
        "v(din)": levels(bits, VDD, prbs7.FIRST_EDGE - prbs7.PERIOD / 2, [0.0] * len(bits)),
        "v(line_rx)": levels(bits, VL, prbs7.FIRST_EDGE, line_ns),
        "v(dout)": levels(received, VDD, prbs7.FIRST_EDGE + PHASE, dout_ns),
        "v(q_load)": levels(registered, VDD, prbs7.FIRST_EDGE + 0.2e-9 + prbs7.PERIOD, [0.0] * len(bits)),
    }
    return synthetic.tabulate(waves, end, {"v(vdd)": VDD, "v(vl)": VL, "i(vvdd)": 0.0, "i(vvl)": 0.0})


def moved(nanoseconds, shifts):
    values = [nanoseconds] * len(prbs7.pattern())
    for bit, shift in shifts.items():
        values[bit] += shift
    return values


def changing_bits():
    bits = prbs7.pattern()
    return [bit for bit in range(FIRST, FIRST + prbs7.COUNT) if bits[bit] != bits[bit - 1]]


def test_delays_known_answer():
    line, dout = delays.bit_delays(table())
    assert len(line) == len(dout) == prbs7.COUNT
    moving = [value for value in line if value is not None]
    assert len(moving) == len(changing_bits()) == 64
    assert all(value == pytest.approx(LINE_NS * 1e-9, abs=1e-12) for value in moving)
    assert all(value == pytest.approx(DOUT_NS * 1e-9, abs=1e-12) for value in dout if value is not None)
    assert [value is None for value in line] == [value is None for value in dout]


def test_dout_delay_runs_from_the_rising_clk_rx_edge():
    columns = table()
    columns["v(clk_rx)"] = [VDD - value for value in columns["v(clk_rx)"]]
    _, dout = delays.bit_delays(columns)
    expected = DOUT_NS * 1e-9 + prbs7.PERIOD / 2
    assert all(value == pytest.approx(expected, abs=1e-12) for value in dout if value is not None)


def test_difference_known_answer():
    first, second = changing_bits()[3], changing_bits()[40]
    shifted = table(line_ns=moved(LINE_NS, {first: 0.015}), dout_ns=moved(DOUT_NS, {second: -0.007}))
    difference = delays.compare(table(), shifted)
    assert difference["line"] == pytest.approx(15e-12, abs=0.5e-12)
    assert difference["dout"] == pytest.approx(7e-12, abs=0.5e-12)


@pytest.mark.parametrize("order", [(0.003, 0.015), (0.015, 0.003)])
def test_largest_difference_either_order(order):
    first, second = changing_bits()[5], changing_bits()[50]
    shifted = table(line_ns=moved(LINE_NS, {first: order[0], second: order[1]}))
    for pair in ((table(), shifted), (shifted, table())):
        assert delays.compare(*pair)["line"] == pytest.approx(15e-12, abs=0.5e-12)


def test_bit_that_moves_in_one_run_only_fails():
    bits = prbs7.pattern()
    wrong = list(bits)
    flipped = FIRST + 20
    wrong[flipped] ^= 1
    with pytest.raises(WaveError, match="one run"):
        delays.compare(table(), table(received=wrong))


def test_glitch_fails():
    bit = changing_bits()[10]
    columns = table()
    start = prbs7.FIRST_EDGE + bit * prbs7.PERIOD + 5e-9
    settled = prbs7.pattern()[bit] * VL
    waves = {name: list(zip(columns["time"], values)) for name, values in columns.items() if name != "time"}
    waves["v(line_rx)"] = sorted(waves["v(line_rx)"]
                                 + [(start, settled), (start + RAMP, VL - settled), (start + 2 * RAMP, settled)])
    with pytest.raises(WaveError, match="times in one bit"):
        delays.bit_delays(synthetic.tabulate(waves, columns["time"][-1], {}))


def test_short_record_fails():
    columns = table()
    keep = [index for index, t in enumerate(columns["time"]) if t < 3e-6]
    short = {name: [values[i] for i in keep] for name, values in columns.items()}
    with pytest.raises(WaveError):
        delays.bit_delays(short)


def test_missing_run_fails(tmp_path):
    synthetic.write(table(), sorted(set(delays.COLUMNS + link.COLUMNS)), tmp_path / "link.txt")
    with pytest.raises(WaveError, match="cannot read"):
        delays.main(str(tmp_path), str(tmp_path / "absent"))


def test_missing_column_fails(tmp_path):
    synthetic.write(table(), link.COLUMNS, tmp_path / "link.txt")
    with pytest.raises(WaveError, match="no column"):
        delays.main(str(tmp_path), str(tmp_path))


def test_main_prints_figures(tmp_path, capsys):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    names = sorted(set(delays.COLUMNS + link.COLUMNS))
    synthetic.write(table(), names, first / "link.txt")
    synthetic.write(table(dout_ns=moved(DOUT_NS, {changing_bits()[7]: 0.012})), names, second / "link.txt")
    delays.main(str(first), str(second))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["first_errors"] == printed["second_errors"] == "0"
    assert float(printed["line_delay_difference_ps"]) == pytest.approx(0.0, abs=0.5)
    assert float(printed["dout_delay_difference_ps"]) == pytest.approx(12.0, abs=0.5)
