import os
import shutil
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import check_extracted  # noqa: E402

LEAVES = ["ellsi_ref", "ellsi_sa", "ellsi_srlatch"]


def runs(folder, *netlists):
    """One run folder per netlist case, as signoff lays them out."""
    for index, case in enumerate(netlists):
        run = folder / "spec" / "link" / f"run_{index}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text("* run\n")
        if case is not None:
            shutil.copy(os.path.join(CASES, case), run / "cells.spice")
    return str(folder / "spec")


def test_extracted_runs_pass(tmp_path):
    folder = runs(tmp_path, "cells_extracted.spice", "cells_extracted.spice", "cells_no_core.spice")
    assert check_extracted.check(folder, "ellsi_rx_core", LEAVES) == 2


@pytest.mark.parametrize("order", [("cells_extracted.spice", "cells_schematic.spice"),
                                   ("cells_schematic.spice", "cells_extracted.spice")])
def test_one_schematic_run_fails(tmp_path, order):
    folder = runs(tmp_path, *order)
    with pytest.raises(check_extracted.CheckError, match="not once as extracted"):
        check_extracted.check(folder, "ellsi_rx_core", LEAVES)


def test_leaf_schematic_left_in_fails(tmp_path):
    folder = runs(tmp_path, "cells_leaf_left.spice")
    with pytest.raises(check_extracted.CheckError, match="schematic of ellsi_sa"):
        check_extracted.check(folder, "ellsi_rx_core", LEAVES)


def test_missing_netlist_fails(tmp_path):
    folder = runs(tmp_path, "cells_extracted.spice", None)
    with pytest.raises(check_extracted.CheckError, match="no cells.spice"):
        check_extracted.check(folder, "ellsi_rx_core", LEAVES)


def test_no_runs_fails(tmp_path):
    with pytest.raises(check_extracted.CheckError, match="no run folders"):
        check_extracted.check(str(tmp_path), "ellsi_rx_core", LEAVES)


def test_runs_without_the_cell_fail(tmp_path):
    folder = runs(tmp_path, "cells_no_core.spice")
    with pytest.raises(check_extracted.CheckError, match="no run .* holds ellsi_rx_core"):
        check_extracted.check(folder, "ellsi_rx_core", LEAVES)


def test_command_runs_are_read(tmp_path):
    folder = runs(tmp_path, "cells_extracted.spice")
    command = tmp_path / "spec" / "model" / "tt"
    command.mkdir(parents=True)
    (command / "command.log").write_text("model\n")
    shutil.copy(os.path.join(CASES, "cells_schematic.spice"), command / "cells.spice")
    with pytest.raises(check_extracted.CheckError, match="not once as extracted"):
        check_extracted.check(folder, "ellsi_rx_core", LEAVES)
    shutil.copy(os.path.join(CASES, "cells_extracted.spice"), command / "cells.spice")
    assert check_extracted.check(folder, "ellsi_rx_core", LEAVES) == 2
