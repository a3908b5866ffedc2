"""Energy per bit of each part of the macro, from the energy split bench."""

import os
import sys

import link
import prbs7
from waveform import WaveError, integral, read_table

# part: (supply node, source)
PARTS = {
    "core": ("v(vdd_core)", "i(vcore)"),
    "tx": ("v(vdd_tx)", "i(vtx)"),
    "line": ("v(vl_line)", "i(vline)"),
    "reference": ("v(vl_ref)", "i(vref)"),
    "tx_logic": ("v(vdd_tx_logic)", "i(vtxlogic)"),
    "rx_logic": ("v(vdd_rx_logic)", "i(vrxlogic)"),
}
COLUMNS = ["v(clk_tx)", "v(din)", "v(q_load)"] + [name for pair in PARTS.values() for name in pair]


def split(table):
    """{part: joules per bit} over the 127 counted bits; ngspice counts a drawn current negative."""
    edges = link.launch_edges(table)
    start = edges[len(prbs7.PREAMBLE)]
    stop = edges[len(prbs7.PREAMBLE) + prbs7.COUNT]
    energies = {}
    for part, (supply, source) in PARTS.items():
        power = [-volts * amperes for volts, amperes in zip(table[supply], table[source])]
        energies[part] = integral(table["time"], power, start, stop) / prbs7.COUNT
    return energies


def main(folder):
    table = read_table(os.path.join(folder, "energy_split.txt"), COLUMNS)
    # the error count reads VDD from the receiver core's supply
    table["v(vdd)"] = table["v(vdd_core)"]
    energies = split(table)
    for part, energy in energies.items():
        print(f"{part}_fj = {energy * 1e15:.2f}")
    print(f"total_fj = {sum(energies.values()) * 1e15:.2f}")
    print(f"errors = {link.count_errors(table)}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except WaveError as error:
        sys.exit(f"energy split: {error}")
