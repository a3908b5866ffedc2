import os
import sys

import pytest

import prbs7
from test_delays import DOUT_NS, FIRST, LINE_NS, changing_bits, moved, table

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "equivalence"))
import equivalence  # noqa: E402
from model import BenchError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_step_comes_from_the_link_deck():
    max_step, bypass = equivalence.deck_step(os.path.join(ROOT, "benches", "link.sp"))
    assert max_step and bypass in ("0", "1")


def test_step_set_twice_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param max_step = 1n\n.param max_step = 2n\n.param bypass = 1\n.end\n")
    with pytest.raises(BenchError, match="max_step 2 times"):
        equivalence.deck_step(str(deck))


def test_step_missing_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param max_step = 1n\n.end\n")
    with pytest.raises(BenchError, match="bypass 0 times"):
        equivalence.deck_step(str(deck))


def test_step_goes_last_before_end():
    lines = ["* title", ".param max_step = 20n", ".tran 200p 1u 0 {max_step}", ".end"]
    assert equivalence.with_step(lines, "50p", "0")[-3:] == [".param max_step=50p", ".param bypass=0", ".end"]


def test_deck_without_end_fails():
    with pytest.raises(BenchError, match="no .end"):
        equivalence.with_step(["* title", ".tran 200p 1u"], "50p", "0")


def test_figures_known_answer():
    shifted = table(line_ns=moved(LINE_NS, {changing_bits()[2]: 0.004}),
                    dout_ns=moved(DOUT_NS, {changing_bits()[30]: 0.018}))
    found = equivalence.figures({"link": table(), "energy": shifted})
    assert found["link_errors"] == found["energy_errors"] == found["error_difference"] == 0
    assert found["line_delay_difference_ps"] == pytest.approx(4.0, abs=0.5)
    assert found["dout_delay_difference_ps"] == pytest.approx(18.0, abs=0.5)
    assert found["delay_difference_ps"] == pytest.approx(18.0, abs=0.5)


@pytest.mark.parametrize("wrong", ["link", "energy"])
def test_error_difference_either_order(wrong):
    # the system register takes bit FIRST + 2 wrong while dout carries it right
    registered = list(prbs7.pattern())
    registered[FIRST + 2] ^= 1
    tables = {"link": table(), "energy": table()}
    tables[wrong] = table(registered=registered)
    found = equivalence.figures(tables)
    assert found[f"{wrong}_errors"] == 1
    assert found["error_difference"] == 1


def test_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VL"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        equivalence.main()


def test_garbled_vl_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VL", "low")
    with pytest.raises(SystemExit, match="not a number"):
        equivalence.main()


def test_missing_header_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VL", "0.35")
    with pytest.raises(SystemExit, match="cannot read"):
        equivalence.main()
