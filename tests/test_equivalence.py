import os
import sys

import pytest

import prbs7
from test_delays import DOUT_NS, FIRST, LINE_NS, changing_bits, moved, table

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "equivalence"))
import equivalence  # noqa: E402
from model import BenchError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_setting_is_the_benchs_own():
    assert equivalence.setting({}) == equivalence.SETTING


def test_run_overrides_one_value():
    step = equivalence.setting({"SIGNOFF_MAX_STEP": "50p", "SIGNOFF_BYPASS": "0"})
    assert step == dict(equivalence.SETTING, max_step="50p", bypass="0")


def test_step_goes_last_before_end():
    lines = ["* title", ".param max_step = 20n", ".tran 200p 1u 0 {max_step}", ".end"]
    step = {"max_step": "50p", "bypass": "0", "reltol": "1e-3", "coarse_wait": "0"}
    assert equivalence.with_step(lines, step)[-5:] == [
        ".param max_step=50p", ".param bypass=0", ".param coarse_wait=0", ".options reltol=1e-3",
        ".end"]


def test_both_decks_wait_at_the_benchs_step():
    assert equivalence.SETTING["coarse_wait"] == "0"


def test_deck_without_end_fails():
    with pytest.raises(BenchError, match="no .end"):
        equivalence.with_step(["* title", ".tran 200p 1u"], equivalence.SETTING)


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


def test_stuck_mission_line_gives_errors_and_no_delay():
    # the mission deck's dout holds low, as it does when its launch flop sees no data
    stuck = [0] * len(prbs7.pattern())
    found = equivalence.figures({"link": table(received=stuck, registered=stuck), "energy": table()})
    counted = prbs7.pattern()[FIRST:FIRST + prbs7.COUNT]
    assert found["link_errors"] == found["error_difference"] == sum(counted) == 64
    assert found["energy_errors"] == 0
    assert "delay_difference_ps" not in found
    assert "holds in the other" in found["delay_problem"]
