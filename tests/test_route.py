import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import route_caps  # noqa: E402

RULES_TABLE = """Metal 4 OVER 0
DIST count 3 width 0.3
0.3 0.0001 1e-05 8e-05
0.6 8e-05 1.2e-05 8e-05
3.6 0 4.6e-05 8e-05
END DIST
"""


def test_row_at_minimum_space(tmp_path):
    rules = tmp_path / "rules.calibre"
    rules.write_text("Extraction Rules for OpenRCX\n\n" + RULES_TABLE)
    assert route_caps.over_substrate_row(rules) == (1e-4, 1e-5)


def test_missing_table_fails(tmp_path):
    rules = tmp_path / "rules.calibre"
    rules.write_text(RULES_TABLE.replace("Metal 4", "Metal 5"))
    with pytest.raises(route_caps.RulesError, match="no table"):
        route_caps.over_substrate_row(rules)


def test_missing_row_fails(tmp_path):
    rules = tmp_path / "rules.calibre"
    rules.write_text(RULES_TABLE.replace("0.3 0.0001", "0.45 0.0001"))
    with pytest.raises(route_caps.RulesError, match="no row"):
        route_caps.over_substrate_row(rules)


def test_kit_totals():
    figures = route_caps.per_um(os.environ["PDK_ROOT"])
    totals = {corner: figures[corner][2] * route_caps.LENGTH for corner in figures}
    assert totals == pytest.approx({"min": 0.967, "nom": 1.150, "max": 1.157}, abs=2e-3)


def test_committed_route_is_generated():
    made = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "route_caps.py"), "--spice"],
                          capture_output=True, text=True, check=True).stdout
    with open(os.path.join(ROOT, "spice", "ellsi_route.spice")) as handle:
        assert handle.read() == made
