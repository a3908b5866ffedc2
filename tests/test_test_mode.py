import os

import pytest

import prbs7
import synthetic
import test_mode
from waveform import WaveError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD, VL = 1.8, 0.35
RAMP = 50e-12
FIRST_EDGE = 2.12e-6
RELEASE = FIRST_EDGE + 1.5 * prbs7.PERIOD


def table(err=0, done=1, passed=1, cycles=152, releases=(RELEASE,), flag_level=None):
    """A tester run: flags settle ten cycles before the end, currents step up at release."""
    edges = 2 + cycles
    end = FIRST_EDGE + edges * prbs7.PERIOD
    clock = [(0.0, 0.0)]
    for edge in range(edges):
        rise = FIRST_EDGE + edge * prbs7.PERIOD - RAMP / 2
        fall = rise + prbs7.PERIOD / 2
        clock += [(rise, 0.0), (rise + RAMP, VDD), (fall, VDD), (fall + RAMP, 0.0)]
    reset = [(0.0, 0.0)]
    for number, instant in enumerate(releases):
        high = number % 2 == 0
        reset += [(instant, 0.0 if high else VDD), (instant + RAMP, VDD if high else 0.0)]
    settle = end - 10 * prbs7.PERIOD

    def flag(value):
        final = VDD * value if flag_level is None else flag_level
        return [(0.0, 0.0), (settle, 0.0), (settle + RAMP, final)]

    waves = {"v(clk_tx)": clock, "v(test_rst_n)": reset, "v(done)": flag(done), "v(pass)": flag(passed)}
    for bit in range(8):
        waves[f"v(err_{bit})"] = flag(err >> bit & 1)
    # 1 mA from VDD and 2 mA from VL after release, a tenth of that before
    waves["i(vvdd)"] = [(0.0, -1e-4), (RELEASE, -1e-4), (RELEASE + RAMP, -1e-3)]
    waves["i(vvl)"] = [(0.0, -2e-4), (RELEASE, -2e-4), (RELEASE + RAMP, -2e-3)]
    return synthetic.tabulate(waves, end, {"v(vdd)": VDD, "v(vl)": VL})


def test_flags_of_a_passing_part():
    assert test_mode.flags(table()) == (0, 1, 1)


def test_error_count_bit_order():
    # 37 read with its bits reversed would be 164
    assert test_mode.flags(table(err=37, passed=0)) == (37, 1, 0)
    assert test_mode.flags(table(err=200, passed=0)) == (200, 1, 0)


def test_energy_from_release_on():
    expected = (VDD * 1e-3 + VL * 2e-3) * prbs7.PERIOD
    assert test_mode.energy_per_bit(table()) == pytest.approx(expected, rel=1e-3)


def test_released_twice_fails():
    with pytest.raises(WaveError, match="rose 2 times"):
        test_mode.flags(table(releases=(RELEASE, RELEASE + 40e-9, RELEASE + 80e-9)))


def test_short_run_fails():
    with pytest.raises(WaveError, match="checker needs"):
        test_mode.flags(table(cycles=100))


def test_flag_between_rails_fails():
    with pytest.raises(WaveError, match="between the rails"):
        test_mode.flags(table(flag_level=VDD / 2))


@pytest.mark.parametrize("name, match", [("test_mode_no_column.txt", "no column"),
                                         ("test_mode_garbled.txt", "not a number")])
def test_bad_table_fails(name, match):
    with pytest.raises(WaveError, match=match):
        read_table(os.path.join(CASES, name), test_mode.COLUMNS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        test_mode.main(str(tmp_path))
