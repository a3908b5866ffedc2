import os

import pytest

import link
import prbs7
import synthetic
from waveform import WaveError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD, VL = 1.8, 0.35
RAMP = 50e-12


def square(bits, first_edge, shift):
    """Points of a 0/1 waveform in volts holding bits[j] from edge j + shift to edge j + shift + 1."""
    points = [(0.0, bits[0] * VDD)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            change = first_edge + (index + shift) * prbs7.PERIOD
            points += [(change, bits[index - 1] * VDD), (change + RAMP, bits[index] * VDD)]
    return points


def table(latency=1.0, flip=(), ivdd=-1e-3, ivl=-2e-3):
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
