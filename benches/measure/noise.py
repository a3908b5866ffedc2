"""Input-referred noise of the StrongARM, from the noise bench's .noise run and its integration time."""

import math
import os
import sys

from waveform import WaveError, crossings, read_table

SPECTRUM = ["onoise_spectrum", "inoise_spectrum"]
DECISION = ["v(clk_rx)", "v(xdecide.clkb)", "v(outp)", "v(outn)", "v(vdd)"]

# Noise slower than one PRBS7 pattern (127 bits of 20 ns) shifts the trip point for the whole
# pattern, as an offset does, so the integral starts there.
LOWEST_HZ = 1 / (127 * 20e-9)

# The latch NMOS turns on near this output level, where regeneration takes over from integration.
REGENERATION_V = 0.4


def read_spectrum(path):
    """(frequency, onoise, inoise) in Hz and V/sqrt(Hz) from wrdata of the noise1 plot."""
    columns = read_table(path, SPECTRUM, scale="frequency")
    for number, row in enumerate(zip(*columns.values()), start=1):
        if not all(value > 0 for value in row):
            raise WaveError(f"{path} point {number}: not a positive figure")
    return columns["frequency"], columns["onoise_spectrum"], columns["inoise_spectrum"]


def integration_time(table):
    """Seconds from the tail switching on (clkb falling) to the first output reaching REGENERATION_V."""
    time, vdd = table["time"], table["v(vdd)"][-1]
    starts = crossings(time, table["v(xdecide.clkb)"], vdd / 2, rising=False)
    if not starts:
        raise WaveError("clkb never falls, so the StrongARM never evaluates")
    ends = [instant for output in ("v(outp)", "v(outn)")
            for instant in crossings(time, table[output], REGENERATION_V, rising=True) if instant > starts[0]]
    if not ends:
        raise WaveError(f"neither output reaches {REGENERATION_V} V after clkb falls")
    return min(ends) - starts[0]


def input_noise(frequency, onoise, inoise, duration, lowest=LOWEST_HZ):
    """Input-referred rms voltage from `lowest` up to the noise bandwidth of the integration window.

    The decision averages the input over `duration`, whose noise bandwidth is 1/(2 duration). Above
    it the held outputs of the bench pass capacitive currents that the real latch's output nodes
    would filter, so the density is not integrated beyond it. The output noise is referred to the
    input by the gain at the lowest frequency swept, because the line has settled by the time the
    latch samples it, whereas the route's roll-off would inflate a referral frequency by frequency.
    """
    bandwidth = 1 / (2 * duration)
    if frequency[0] > lowest:
        raise WaveError(f"the sweep starts at {frequency[0]:g} Hz, above {lowest:g} Hz")
    if frequency[-1] < bandwidth:
        raise WaveError(f"the sweep stops at {frequency[-1]:g} Hz, below the noise bandwidth {bandwidth:g} Hz")
    gain = onoise[0] / inoise[0]
    density = [(noise / gain) ** 2 for noise in onoise]

    def at(instant):
        index = next(k for k, f in enumerate(frequency) if f >= instant)
        if index == 0:
            return density[0]
        share = math.log(instant / frequency[index - 1]) / math.log(frequency[index] / frequency[index - 1])
        return density[index - 1] + share * (density[index] - density[index - 1])

    inside = [(f, d) for f, d in zip(frequency, density) if lowest < f < bandwidth]
    points = [(lowest, at(lowest))] + inside + [(bandwidth, at(bandwidth))]
    power = sum((f1 - f0) * (d0 + d1) / 2 for (f0, d0), (f1, d1) in zip(points, points[1:]))
    return math.sqrt(power)


def main(folder):
    frequency, onoise, inoise = read_spectrum(os.path.join(folder, "noise.txt"))
    duration = integration_time(read_table(os.path.join(folder, "decision.txt"), DECISION))
    noise = input_noise(frequency, onoise, inoise, duration)
    print(f"integration_ps = {duration * 1e12:.1f}")
    print(f"bandwidth_ghz = {1 / (2 * duration) / 1e9:.3f}")
    print(f"noise_mv = {noise * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except WaveError as error:
        sys.exit(f"noise: {error}")
