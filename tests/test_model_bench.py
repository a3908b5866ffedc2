import math
import os
import sys

import pytest

import prbs7

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "model"))
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
NETLIST = os.path.join(CASES, "model_netlist.spice")
HEADER = os.path.join(CASES, "model_header.spice")

# a fast line, so that only the figure under test decides
IDEAL = {"VL": 0.4, "VDD": 1.8, "OFFSET_MV": 0.0,
         "RISE_DELAY_NS": 1.0, "RISE_SETTLE_NS": 2.0, "FALL_DELAY_NS": 1.0, "FALL_SETTLE_NS": 2.0,
         "OUTPUT_RISE_NS": 1.0, "OUTPUT_FALL_NS": 1.0,
         "LINE_PF": 1.0, "RISE_FJ": 50.0, "FALL_FJ": 30.0, "OUTPUT_RISE_FJ": 20.0, "OUTPUT_FALL_FJ": 10.0,
         "CLOCK_TX_FJ": 100.0, "CLOCK_RX_FJ": 300.0, "REFERENCE_KOHM": 400.0, "LEAKAGE_UA": 0.5}

# a window that holds one more rise than fall, and more ones than zeros
BITS = [0] * 8 + [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 1] + [1, 1, 1]
PREAMBLE, COUNT = 8, 16


def counted_events(bits=BITS):
    window = bits[PREAMBLE - 1:PREAMBLE + COUNT]
    rises = sum(1 for a, b in zip(window, window[1:]) if b > a)
    falls = sum(1 for a, b in zip(window, window[1:]) if b < a)
    return rises, falls


def run(tmp_path, offsets=(0.0,), **changes):
    parameters = dict(IDEAL, **changes)
    return model.run_model(str(tmp_path), parameters, list(offsets), BITS, preamble=PREAMBLE, count=COUNT)


# deck building

def test_deck_takes_the_netlist_cells(tmp_path):
    lines = model.build_deck(os.path.join(CASES, "model_deck.sp"), "new title", HEADER, NETLIST, root=CASES)
    assert lines[:3] == ["* new title", f".include {HEADER}", f".include {NETLIST}"]
    text = "\n".join(lines)
    assert ".subckt cell_kept" in text
    assert ".subckt cell_given" not in text
    assert "r1 a y 1k" not in text
    assert ".include stimulus.inc" in text
    assert "deck of the deck-builder tests" not in text
    assert sum(1 for line in lines if line.strip() == ".end") == 1


def test_deck_with_an_undefined_cell_fails():
    with pytest.raises(model.BenchError, match="cell_nowhere"):
        model.build_deck(os.path.join(CASES, "model_deck_unknown.sp"), "title", HEADER, NETLIST, root=CASES)


def test_missing_include_fails(tmp_path):
    with pytest.raises(model.BenchError, match="cannot include"):
        model.build_deck(os.path.join(CASES, "model_deck.sp"), "title", HEADER, NETLIST, root=str(tmp_path))


def test_instance_types_join_continuations():
    assert model.instance_types(["xa n1", "+ n2 kind_a w=1", "* x comment", ".control", "x3 a b c", ".endc",
                                 "xb n3 n4 kind_b"]) == {"kind_a", "kind_b"}


def test_header_gets_the_vl(tmp_path):
    destination = tmp_path / "header.spice"
    assert model.corner_header(HEADER, 0.4, str(destination)) == pytest.approx(1.8)
    text = destination.read_text()
    assert ".param vl=0.4\n" in text
    assert "0.35" not in text


@pytest.mark.parametrize("text", [".param vdd=1.8\n", ".param vdd=1.8\n.param vl=0.3\n.param vl=0.4\n",
                                  ".param vl=0.3\n"])
def test_header_without_one_vl_and_vdd_fails(tmp_path, text):
    source = tmp_path / "source.spice"
    source.write_text(text)
    with pytest.raises(model.BenchError):
        model.corner_header(str(source), 0.4, str(tmp_path / "header.spice"))


# figures

def test_energy_error_known_answer():
    assert model.energy_error_pct(550e-15, 500e-15) == pytest.approx(10.0)
    assert model.energy_error_pct(450e-15, 500e-15) == pytest.approx(10.0)


@pytest.mark.parametrize("energies", [(500e-15, 0.0), (0.0, 500e-15), (math.nan, 500e-15), (500e-15, -1e-15)])
def test_energy_error_without_two_energies_fails(energies):
    with pytest.raises(model.BenchError):
        model.energy_error_pct(*energies)


def test_model_output_parses():
    text = "energy_fj = 538.62\npart 1 offset_mv 3.5 errors 2 margin_mv -4.25\npart 0 offset_mv -8 errors 0 margin_mv 190\n"
    joules, parts = model.parse_model(text, 2)
    assert joules == pytest.approx(538.62e-15)
    assert parts == [(-8.0, 0, 190.0), (3.5, 2, -4.25)]


@pytest.mark.parametrize("name", ["model_output_garbled.txt"])
def test_garbled_model_output_fails(name):
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read()
    with pytest.raises(model.BenchError):
        model.parse_model(text, 1)


def test_missing_part_fails():
    with pytest.raises(model.BenchError):
        model.parse_model("energy_fj = 500\npart 0 offset_mv 0 errors 0 margin_mv 100\n", 2)


# the model itself, in Icarus

def test_model_energy_known_answer(tmp_path):
    joules, _ = run(tmp_path)
    rises, falls = counted_events()
    vl = IDEAL["VL"]
    per_window = (COUNT * (IDEAL["CLOCK_TX_FJ"] + IDEAL["CLOCK_RX_FJ"])
                  + rises * (IDEAL["LINE_PF"] * vl * vl * 1e3 + IDEAL["RISE_FJ"] + IDEAL["OUTPUT_RISE_FJ"])
                  + falls * (IDEAL["FALL_FJ"] + IDEAL["OUTPUT_FALL_FJ"])) * 1e-15
    static = (vl * vl / (IDEAL["REFERENCE_KOHM"] * 1e3) + IDEAL["VDD"] * IDEAL["LEAKAGE_UA"] * 1e-6) * COUNT * prbs7.PERIOD
    assert rises != falls
    assert joules == pytest.approx((per_window + static) / COUNT, rel=1e-6)


def test_model_energy_follows_vl(tmp_path):
    low, _ = run(tmp_path / "low", VL=0.3)
    high, _ = run(tmp_path / "high", VL=0.6)
    rises, _ = counted_events()
    line = rises * IDEAL["LINE_PF"] * 1e-12 * (0.6 ** 2 - 0.3 ** 2)
    reference = (0.6 ** 2 - 0.3 ** 2) / (IDEAL["REFERENCE_KOHM"] * 1e3) * COUNT * prbs7.PERIOD
    assert (high - low) * COUNT == pytest.approx(line + reference, rel=1e-6)


def test_model_passes_the_pattern(tmp_path):
    _, parts = run(tmp_path, offsets=(0.0, 30.0, -30.0))
    assert [errors for _, errors, _ in parts] == [0, 0, 0]
    assert parts[0][2] == pytest.approx(200.0, abs=0.01)
    assert parts[1][2] == pytest.approx(170.0, abs=0.01)
    assert parts[2][2] == pytest.approx(170.0, abs=0.01)


def test_offset_sign(tmp_path):
    ones = sum(BITS[PREAMBLE:PREAMBLE + COUNT])
    _, parts = run(tmp_path, offsets=(250.0, -250.0))
    assert ones != COUNT - ones
    assert parts[0][1] == ones
    assert parts[1][1] == COUNT - ones
    assert parts[0][2] == pytest.approx(-50.0, abs=0.01)


def test_late_rise_misses_each_first_one(tmp_path):
    rises, falls = counted_events()
    _, parts = run(tmp_path, RISE_DELAY_NS=12.0, RISE_SETTLE_NS=13.0)
    assert parts[0][1] == rises
    _, parts = run(tmp_path, FALL_DELAY_NS=12.0, FALL_SETTLE_NS=13.0)
    assert parts[0][1] == falls


def test_late_output_misses_the_system_edge(tmp_path):
    rises, falls = counted_events()
    _, parts = run(tmp_path, OUTPUT_RISE_NS=10.5)
    assert parts[0][1] == rises
    _, parts = run(tmp_path, OUTPUT_FALL_NS=10.5)
    assert parts[0][1] == falls


def test_short_pattern_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.run_model(str(tmp_path), IDEAL, [0.0], BITS[:10], preamble=PREAMBLE, count=COUNT)


# parameter file

def test_parameters_read_back(tmp_path):
    path = str(tmp_path / "parameters.txt")
    model.write_parameters(path, IDEAL)
    assert model.read_parameters(path) == pytest.approx(IDEAL, rel=1e-5)


@pytest.mark.parametrize("name", ["model_parameters_garbled.txt", "model_missing.txt", "model_header.spice"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(model.BenchError):
        model.read_parameters(os.path.join(CASES, name))


def test_parameter_file_without_every_parameter_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("VL = 0.4\nVDD = 1.8\n")
    with pytest.raises(model.BenchError, match="OFFSET_MV"):
        model.read_parameters(str(path))


def test_settling_before_the_delay_fails(tmp_path):
    with pytest.raises(model.BenchError, match="vvp"):
        run(tmp_path, RISE_SETTLE_NS=0.5)
