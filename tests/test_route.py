import os
import re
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


# bus route

BUS_ROWS = {"min": 0.8, "nom": 1.0, "max": 1.1}


def bus_rules(pdk_root, drop_row=None):
    """Rules at three corners whose rows at 0.3, 0.6 and 0.9 um all differ, scaled apart by corner."""
    folder = pdk_root / os.path.dirname(route_caps.RULES)
    folder.mkdir(parents=True)
    for corner, scale in BUS_ROWS.items():
        rows = {0.3: (1e-4, 1e-5), 0.6: (8e-5, 1.2e-5), 0.9: (3e-5, 1.4e-5), 3.6: (0, 4.6e-5)}
        lines = ["Metal 4 OVER 0", f"DIST count {len(rows)} width 0.3"]
        lines += [f"{space} {coupling * scale:g} {fringe * scale:g} 8e-05"
                  for space, (coupling, fringe) in rows.items() if space != drop_row]
        lines.append("END DIST")
        (pdk_root / route_caps.RULES.format(corner=corner)).write_text("\n".join(lines) + "\n")
    return pdk_root


def test_bus_figures_from_rows(tmp_path):
    figures = route_caps.bus_per_um(bus_rules(tmp_path))
    for corner, scale in BUS_ROWS.items():
        fringe, shield, ground, lane = figures[corner]
        assert fringe == pytest.approx(1e-5 * scale, rel=1e-9)
        assert shield == pytest.approx(1e-4 * scale, rel=1e-9)
        assert ground == pytest.approx(2.1e-4 * scale, rel=1e-9)
        assert lane == pytest.approx(3e-5 * scale, rel=1e-9)


def test_bus_missing_lane_row_fails(tmp_path):
    with pytest.raises(route_caps.RulesError, match="no row at 0.9"):
        route_caps.bus_per_um(bus_rules(tmp_path, drop_row=0.9))


def test_bus_missing_shield_row_fails(tmp_path):
    with pytest.raises(route_caps.RulesError, match="no row at 0.3"):
        route_caps.bus_per_um(bus_rules(tmp_path, drop_row=0.3))


def parse_subckt(text):
    """Ports, parameters and elements (name, nodes, value) of the one subcircuit in text."""
    ports, parameters, elements = None, {}, []
    for line in text.split("\n"):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0] == ".param":
            name, expression = line[len(".param"):].split("=", 1)
            parameters[name.strip()] = expression.strip()
        elif words[0][0] in "rc":
            elements.append((words[0], words[1:3], " ".join(words[3:])))
    return ports, parameters, elements


def evaluate(expression, parameters, wire_corner):
    """Value of a brace expression as the generator writes them: a three-way choice by wire_corner, or arithmetic."""
    body = expression.strip("{}").strip()
    choice = re.fullmatch(r"wire_corner < 0 \? (\S+) : wire_corner > 0 \? (\S+) : (\S+)", body)
    if choice:
        low, high, nominal = map(float, choice.groups())
        return low if wire_corner < 0 else high if wire_corner > 0 else nominal
    values = {name: evaluate(value, parameters, wire_corner) for name, value in parameters.items() if name in body}
    return eval(body, {"__builtins__": {}}, values)


def bus_netlist(tmp_path):
    figures = route_caps.bus_per_um(bus_rules(tmp_path))
    return figures, parse_subckt(route_caps.bus_spice(figures))


def test_bus_ports_in_order(tmp_path):
    _, (ports, _, _) = bus_netlist(tmp_path)
    assert ports == ["a_0", "a_1", "a_2", "a_3", "b_0", "b_1", "b_2", "b_3"]


def chains(elements, prefix):
    """{line: [(from, to)] in section order} for the resistors named prefix + LINE_SECTION."""
    found = {}
    for name, nodes, model in elements:
        match = re.fullmatch(prefix + r"(\d+)_(\d+)", name)
        if match:
            assert model == "sky130_fd_pr__res_generic_m3 w=0.30 l=250 dtemp=-3"
            found.setdefault(int(match[1]), {})[int(match[2])] = nodes
    return {line: [sections[index] for index in sorted(sections)] for line, sections in found.items()}


def test_bus_lanes_are_chains_of_twenty(tmp_path):
    _, (_, _, elements) = bus_netlist(tmp_path)
    lanes = chains(elements, "rlane")
    assert sorted(lanes) == [0, 1, 2, 3]
    for lane, sections in lanes.items():
        assert len(sections) == 20
        assert sections[0][0] == f"a_{lane}" and sections[-1][1] == f"b_{lane}"
        assert all(sections[index][1] == sections[index + 1][0] for index in range(19))


def test_bus_shields_grounded_at_both_ends(tmp_path):
    _, (_, _, elements) = bus_netlist(tmp_path)
    shields = chains(elements, "rshield")
    assert sorted(shields) == [0, 1, 2, 3, 4]
    for sections in shields.values():
        assert len(sections) == 20
        assert sections[0][0] == "0" and sections[-1][1] == "0"
        assert all(sections[index][1] == sections[index + 1][0] for index in range(19))
        assert "0" not in [node for pair in sections[1:-1] for node in pair]


def test_bus_node_names_cannot_collide(tmp_path):
    _, (ports, _, elements) = bus_netlist(tmp_path)
    nodes = {node for _, pair, _ in elements for node in pair} - set(ports) - {"0"}
    owners = {}
    for node in nodes:
        match = re.fullmatch(r"(lane|shield)(\d+)_(\d+)", node)
        assert match, node
        kind, line, position = match[1], int(match[2]), int(match[3])
        assert line < (4 if kind == "lane" else 5) and 1 <= position <= 19, node
        owners[(kind, line, position)] = node
    assert len(owners) == len(nodes) == 4 * 19 + 5 * 19
    assert not nodes & {"gnd", "vdd", "vss", "vl"}


def lane_of(node):
    match = re.fullmatch(r"(?:[ab]_|lane)(\d)(?:_\d+)?", node)
    return int(match[1]) if match else None


def test_bus_capacitance_by_lane(tmp_path):
    figures, (_, parameters, elements) = bus_netlist(tmp_path)
    for corner, wire_corner in route_caps.CORNERS.items():
        to_ground = [0.0] * 4
        to_lane = {}
        for name, nodes, value in elements:
            if name[0] != "c":
                continue
            farads = evaluate(value, parameters, wire_corner)
            lanes = [lane_of(node) for node in nodes]
            if None not in lanes:
                to_lane[tuple(sorted(lanes))] = to_lane.get(tuple(sorted(lanes)), 0) + farads
            elif lanes[0] is not None:
                to_ground[lanes[0]] += farads
        scale = BUS_ROWS[corner]
        assert to_ground == pytest.approx([2.1e-16 * scale * 5000] * 4, rel=1e-6)
        assert to_lane == pytest.approx({(0, 1): 3e-17 * scale * 5000, (1, 2): 3e-17 * scale * 5000,
                                         (2, 3): 3e-17 * scale * 5000}, rel=1e-6)
        assert figures[corner].lane * 1e-12 == pytest.approx(3e-17 * scale, rel=1e-9)


def test_bus_kit_figures():
    figures = route_caps.bus_per_um(os.environ["PDK_ROOT"])
    single = route_caps.per_um(os.environ["PDK_ROOT"])
    for corner in figures:
        assert figures[corner].ground == single[corner][2]
    lanes = {corner: figures[corner].lane * route_caps.LENGTH for corner in figures}
    assert lanes == pytest.approx({"min": 0.2789, "nom": 0.3311, "max": 0.3223}, abs=2e-4)


def test_committed_bus_route_is_generated():
    made = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "route_caps.py"), "--bus-spice"],
                          capture_output=True, text=True, check=True).stdout
    with open(os.path.join(ROOT, "spice", "ellsi_bus_route.spice")) as handle:
        assert handle.read() == made


# corners and resistance

def test_project_corners():
    corners = route_caps.read_corners()
    assert [(corner.name, corner.temp, corner.res, corner.wire) for corner in corners] == [
        ("tt", 27, None, 0), ("ss_cold", -40, "high", 1), ("ss_hot", 85, "high", 1), ("ff_hot", 85, "low", -1)]


@pytest.mark.parametrize("entry, message", [
    ('name = "tt"\nprocess = "tt"\ntemp = 27\n', "wire_corner None"),
    ('name = "tt"\nprocess = "tt"\ntemp = 27\nparams = {wire_corner = 2}\n', "wire_corner 2"),
    ('name = "ss"\nprocess = "ss"\ntemp = 85\nres = "high"\nparams = {wire_corner = 1}\n', "without the other"),
    ('name = "tt"\nprocess = "tt"\nparams = {wire_corner = 0}\n', "no temp"),
])
def test_bad_corner_fails(tmp_path, entry, message):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]]\n" + entry)
    with pytest.raises(route_caps.CornerError, match=message):
        route_caps.read_corners(limits)


def test_no_corners_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "models"\n')
    with pytest.raises(route_caps.CornerError, match="no \\[\\[corner\\]\\]"):
        route_caps.read_corners(limits)
    with pytest.raises(route_caps.CornerError, match="cannot read"):
        route_caps.read_corners(tmp_path / "missing.toml")


PRINTED = "Doing analysis at TEMP = 27.000000\nlane0 = 8.277667e+02\nlane1 = 8.3e+02\nlane2 = 8.4e+02\nlane3 = 8.5e+02\n"


def test_read_resistances():
    assert route_caps.read_resistances(PRINTED) == [827.7667, 830, 840, 850]


@pytest.mark.parametrize("printed, message", [
    (PRINTED.replace("lane3 = 8.5e+02\n", ""), "no resistance printed for lane 3"),
    (PRINTED.replace("8.4e+02", "nan"), "lane 2 reads nan"),
    (PRINTED.replace("8.4e+02", "-8.4e+02"), "lane 2 reads -840"),
    (PRINTED.replace("8.4e+02", "8.4e+0x"), "lane 2 has no number"),
    (PRINTED + "lane1 = 8.3e+02\n", "lane 1 is printed twice"),
    (PRINTED + "lane4 = 8.3e+02\n", "expected 0 to 3"),
    ("", "no resistance printed for lane 0"),
])
def test_bad_resistances_fail(printed, message):
    with pytest.raises(route_caps.SimulationError, match=message):
        route_caps.read_resistances(printed)


# The kit's res_generic_m3: sheet resistance and the corner's own width change (sw_m3_dw) by res corner,
# the fixed width change m3_dw, and the temperature coefficients about 30 C.
SHEET = {None: 0.046, "high": 0.053, "low": 0.039}
CORNER_DW = {None: 0.0, "high": -0.065, "low": 0.065}


def expected_resistance(corner):
    narrowing = -CORNER_DW[corner.res] / 2 + 0.025 / 2
    rise = corner.temp - 30
    return SHEET[corner.res] * 5000 / (0.30 - 2 * narrowing) * (1 + 3.424e-3 * rise - 7.739e-7 * rise ** 2)


def test_kit_resistance_at_every_corner():
    pdk_root = os.environ["PDK_ROOT"]
    subckt = route_caps.bus_spice(route_caps.bus_per_um(pdk_root))
    for corner in route_caps.read_corners():
        expected = expected_resistance(corner)
        assert route_caps.lane_resistances(pdk_root, corner, subckt) == pytest.approx([expected] * 4, rel=2e-3)


def test_resistance_run_that_fails():
    pdk_root = os.environ["PDK_ROOT"]
    corner = route_caps.read_corners()[0]
    with pytest.raises(route_caps.SimulationError, match="at tt"):
        route_caps.lane_resistances(pdk_root, corner, ".subckt ellsi_bus_route a_0 b_0\n.ends\n")
    with pytest.raises(route_caps.SimulationError, match="no section nokit"):
        route_caps.lane_resistances(pdk_root, corner._replace(process="nokit"), "")


def test_resistance_needs_ngspice(monkeypatch):
    monkeypatch.setattr(route_caps.shutil, "which", lambda name: None)
    corner = route_caps.read_corners()[0]
    with pytest.raises(route_caps.SimulationError, match="ngspice is not installed"):
        route_caps.lane_resistances(os.environ["PDK_ROOT"], corner, "")


def test_bus_table_rows(tmp_path):
    figures = route_caps.bus_per_um(bus_rules(tmp_path))
    corners = [route_caps.Corner("slow", "ss", -40.0, "high", "high", 1),
               route_caps.Corner("fast", "ff", 85.0, "low", "low", -1)]
    resistances = {"slow": [955.0, 956.0, 957.0, 958.0], "fast": [680.0, 681.0, 682.0, 683.0]}
    rows = route_caps.bus_table(figures, corners, resistances).strip().split("\n")
    assert len(rows) == 2 + 8
    cells = [[cell.strip() for cell in row.strip("|").split("|")] for row in rows[2:]]
    assert cells[0] == ["slow", "-40 C", "high", "max", "0", "955 Ohm", "1.155 pF", "none", "165.0 fF"]
    assert cells[2] == ["slow", "-40 C", "high", "max", "2", "957 Ohm", "1.155 pF", "165.0 fF", "165.0 fF"]
    assert cells[7] == ["fast", "85 C", "low", "min", "3", "683 Ohm", "0.840 pF", "120.0 fF", "none"]
