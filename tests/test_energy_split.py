import pytest

import energy_split
import prbs7
import synthetic
from test_link import VDD, VL, table
from waveform import WaveError

# a distinct current for each part, in milliamperes drawn
CURRENTS = {"core": 1.0, "tx": 0.2, "line": 0.5, "reference": 0.01, "tx_logic": 0.05, "rx_logic": 0.08}


def split_table(currents=CURRENTS):
    columns = table()
    size = len(columns["time"])
    for part, (supply, source) in energy_split.PARTS.items():
        volts = VL if supply.startswith("v(vl") else VDD
        columns[supply] = [volts] * size
        columns[source] = [-currents[part] * 1e-3] * size
    return columns


def expected(part, currents=CURRENTS):
    volts = VL if energy_split.PARTS[part][0].startswith("v(vl") else VDD
    return volts * currents[part] * 1e-3 * prbs7.PERIOD


def test_each_part_known_answer():
    energies = energy_split.split(split_table())
    for part in CURRENTS:
        assert energies[part] == pytest.approx(expected(part), rel=1e-3)


def test_parts_are_not_swapped():
    swapped = dict(CURRENTS, core=CURRENTS["tx"], tx=CURRENTS["core"])
    energies = energy_split.split(split_table(swapped))
    assert energies["core"] == pytest.approx(expected("tx"), rel=1e-3)
    assert energies["tx"] == pytest.approx(expected("core"), rel=1e-3)


def test_main_prints_every_part_and_the_total(tmp_path, capsys):
    synthetic.write(split_table(), energy_split.COLUMNS, tmp_path / "energy_split.txt")
    energy_split.main(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    total = sum(expected(part) for part in CURRENTS) * 1e15
    assert float(printed["core_fj"]) == pytest.approx(expected("core") * 1e15, rel=1e-3)
    assert float(printed["reference_fj"]) == pytest.approx(expected("reference") * 1e15, rel=1e-2)
    assert float(printed["total_fj"]) == pytest.approx(total, rel=1e-3)
    assert printed["errors"] == "0"


def test_missing_part_fails(tmp_path):
    columns = split_table()
    names = [name for name in energy_split.COLUMNS if name != "i(vref)"]
    synthetic.write(columns, names, tmp_path / "energy_split.txt")
    with pytest.raises(WaveError, match="no column"):
        energy_split.main(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        energy_split.main(str(tmp_path))
