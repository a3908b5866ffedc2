import math
import os

import pytest

import noise
import synthetic
from waveform import WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
GAIN = 50.0


def spectrum(density, gain=lambda f: GAIN, start=1e3, stop=1e12, per_decade=100):
    """(frequency, onoise, inoise) for an input density in V/sqrt(Hz) and a gain, both against f."""
    count = round(math.log10(stop / start) * per_decade)
    frequency = [start * 10 ** (k / per_decade) for k in range(count + 1)]
    onoise = [density(f) * GAIN for f in frequency]
    return frequency, onoise, [out / gain(f) for f, out in zip(frequency, onoise)]


def write_spectrum(columns, path):
    with open(path, "w") as handle:
        handle.write("frequency onoise_spectrum inoise_spectrum\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def decision(start, p_cross, n_cross, level=noise.REGENERATION_V):
    """clkb falls through VDD/2 at `start`; each output ramps through `level` at its crossing time."""
    ramp = 20e-12
    end = max(p_cross, n_cross) + 1e-9
    waves = {
        "v(clk_rx)": [(0.0, 0.0), (start - 0.2e-9, 0.0), (start - 0.15e-9, VDD)],
        "v(xdecide.clkb)": [(0.0, VDD), (start - ramp / 2, VDD), (start + ramp / 2, 0.0)],
        "v(outp)": [(0.0, 0.0), (p_cross - ramp / 2, level - 0.1), (p_cross + ramp / 2, level + 0.1)],
        "v(outn)": [(0.0, 0.0), (n_cross - ramp / 2, level - 0.1), (n_cross + ramp / 2, level + 0.1)],
    }
    return synthetic.tabulate(waves, end, {"v(vdd)": VDD})


# integration time

@pytest.mark.parametrize("p_cross, n_cross", [(20.5e-9, 20.7e-9), (20.7e-9, 20.5e-9)])
def test_integration_ends_at_the_first_output(p_cross, n_cross):
    assert noise.integration_time(decision(20.2e-9, p_cross, n_cross)) == pytest.approx(300e-12, abs=1e-13)


def test_output_that_never_rises_fails():
    table = decision(20.2e-9, 20.5e-9, 20.7e-9, level=0.2)
    with pytest.raises(WaveError, match="neither output"):
        noise.integration_time(table)


# input-referred noise

def test_white_noise_over_the_noise_bandwidth():
    duration = 200e-12
    frequency, onoise, inoise = spectrum(lambda f: 4e-9)
    expected = 4e-9 * math.sqrt(1 / (2 * duration) - noise.LOWEST_HZ)
    assert noise.input_noise(frequency, onoise, inoise, duration) == pytest.approx(expected, rel=1e-6)


def test_longer_window_lowers_the_noise():
    frequency, onoise, inoise = spectrum(lambda f: 4e-9)
    short = noise.input_noise(frequency, onoise, inoise, 100e-12)
    long = noise.input_noise(frequency, onoise, inoise, 400e-12)
    assert short / long == pytest.approx(2.0, rel=1e-3)


def test_noise_above_the_bandwidth_is_left_out():
    duration = 200e-12
    flat = spectrum(lambda f: 4e-9)
    rising = spectrum(lambda f: 4e-9 if f <= 3e9 else 4e-9 * f / 3e9)
    assert noise.input_noise(*rising, duration) == pytest.approx(noise.input_noise(*flat, duration), rel=1e-9)


def test_referred_by_the_settled_gain():
    """A gain that falls at high frequency, like the route's, must not inflate the result."""
    duration = 200e-12
    falling = spectrum(lambda f: 4e-9, gain=lambda f: GAIN / math.sqrt(1 + (f / 1e8) ** 2))
    flat = spectrum(lambda f: 4e-9)
    assert noise.input_noise(*falling, duration) == pytest.approx(noise.input_noise(*flat, duration), rel=1e-9)


def test_flicker_counts_from_the_lowest_frequency():
    """K/f integrates to K ln(corner / lowest) from the lowest frequency up."""
    corner = 1e6
    frequency, onoise, inoise = spectrum(lambda f: 4e-9 * math.sqrt(corner / f) if f < corner else 1e-15)
    expected = 4e-9 * math.sqrt(corner * math.log(corner / noise.LOWEST_HZ))
    assert noise.input_noise(frequency, onoise, inoise, 200e-12) == pytest.approx(expected, rel=0.01)


def test_sweep_starting_too_high_fails():
    frequency, onoise, inoise = spectrum(lambda f: 4e-9, start=1e6)
    with pytest.raises(WaveError, match="sweep starts"):
        noise.input_noise(frequency, onoise, inoise, 200e-12)


def test_sweep_stopping_below_the_bandwidth_fails():
    frequency, onoise, inoise = spectrum(lambda f: 4e-9, stop=1e9)
    with pytest.raises(WaveError, match="below the noise bandwidth"):
        noise.input_noise(frequency, onoise, inoise, 200e-12)


# files

def test_main_prints_figures(tmp_path, capsys):
    write_spectrum(spectrum(lambda f: 4e-9), tmp_path / "noise.txt")
    synthetic.write(decision(20.2e-9, 20.5e-9, 20.7e-9), noise.DECISION, tmp_path / "decision.txt")
    noise.main(str(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "integration_ps = 300.0"
    assert lines[1] == "bandwidth_ghz = 1.667"
    assert lines[2] == f"noise_mv = {4e-9 * math.sqrt(1 / 600e-12 - noise.LOWEST_HZ) * 1e3:.4f}"


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        noise.main(str(tmp_path))


@pytest.mark.parametrize("case, message", [
    ("noise_garbled.txt", "not a number"),
    ("noise_no_column.txt", "no column inoise_spectrum"),
    ("noise_short_row.txt", "fields"),
])
def test_garbled_spectrum_fails(case, message):
    with pytest.raises(WaveError, match=message):
        noise.read_spectrum(os.path.join(CASES, case))


def test_falling_frequency_fails(tmp_path):
    frequency, onoise, inoise = spectrum(lambda f: 4e-9)
    write_spectrum((frequency[::-1], onoise, inoise), tmp_path / "noise.txt")
    with pytest.raises(WaveError, match="frequency runs backwards"):
        noise.read_spectrum(str(tmp_path / "noise.txt"))


def test_negative_density_fails(tmp_path):
    frequency, onoise, inoise = spectrum(lambda f: 4e-9)
    onoise[3] = -onoise[3]
    write_spectrum((frequency, onoise, inoise), tmp_path / "noise.txt")
    with pytest.raises(WaveError, match="not a positive figure"):
        noise.read_spectrum(str(tmp_path / "noise.txt"))
