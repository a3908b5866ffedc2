"""A Yosys JSON netlist of kit cells as one SPICE subcircuit, for the transistor benches."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TIE = "sky130_fd_sc_hd__conb_1"
TIE_PINS = ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]


class NetlistError(Exception):
    pass


def kit_ports(spice_text):
    """Port order of every .subckt in the kit's SPICE file."""
    ports = {}
    lines = spice_text.splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        # continuation lines carry the rest of a long port list
        following = index + 1
        while following < len(lines) and lines[following].startswith("+"):
            words += lines[following][1:].split()
            following += 1
        ports[words[1]] = words[2:]
    return ports


def bit_names(module):
    """One SPICE node name for each net bit, port names first."""
    names = {}
    for name, port in module["ports"].items():
        for position, bit in enumerate(port["bits"]):
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to constant {bit}")
            names[bit] = f"{name}_{position}" if len(port["bits"]) > 1 else name
    for bit in sorted({b for net in module["netnames"].values() for b in net["bits"]
                       if not isinstance(b, str)}):
        names.setdefault(bit, f"n{bit}")
    return names


def port_nodes(module, names):
    nodes = []
    for port in module["ports"].values():
        nodes += [names[bit] for bit in port["bits"]]
    return nodes


def node_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def cell_line(instance, cell, ports, names, outputs):
    pins = ports.get(cell["type"])
    if pins is None:
        raise NetlistError(f"{instance}: {cell['type']} is not a cell of the kit")
    nodes = []
    for pin in pins:
        if pin in POWER:
            nodes.append(POWER[pin])
            continue
        bits = cell["connections"].get(pin)
        if bits is None and pin in outputs:
            # an unused output, such as the spare side of a tie cell
            nodes.append(f"{node_name(instance)}_{pin}")
            continue
        if bits is None:
            raise NetlistError(f"{instance}: pin {pin} of {cell['type']} is not connected")
        if len(bits) != 1 or isinstance(bits[0], str):
            raise NetlistError(f"{instance}: pin {pin} is tied to {bits}, expected one net")
        nodes.append(names[bits[0]])
    extra = set(cell["connections"]) - set(pins)
    if extra:
        raise NetlistError(f"{instance}: {cell['type']} has no pin {sorted(extra)[0]}")
    return f"x{node_name(instance)} {' '.join(nodes)} {cell['type']}"


def cell_outputs(design, cell):
    library = design["modules"].get(cell["type"], {"ports": {}})
    outputs = {pin for pin, port in library["ports"].items() if port["direction"] == "output"}
    return outputs | {pin for pin, direction in cell.get("port_directions", {}).items() if direction == "output"}


def subcircuit(design, top, ports, keep=None, levels=None):
    """The module as one .subckt; with keep, only the cells named and a tie cell on each net in
    levels."""
    module = design["modules"].get(top)
    if module is None:
        raise NetlistError(f"no module {top} in the netlist")
    names = bit_names(module)
    lines = [f".subckt {top} {' '.join(port_nodes(module, names))} vdd vss"]
    for instance, cell in sorted(module["cells"].items()):
        if keep is None or instance in keep:
            lines.append(cell_line(instance, cell, ports, names, cell_outputs(design, cell)))
    if len(lines) == 1:
        raise NetlistError(f"{top} holds no cell")
    if levels and ports.get(TIE) != TIE_PINS:
        raise NetlistError(f"the kit's {TIE} has pins {ports.get(TIE)}, expected {' '.join(TIE_PINS)}")
    for bit, level in sorted((levels or {}).items()):
        node = names[bit]
        high, low = (node, f"tie_{node}_LO") if level else (f"tie_{node}_HI", node)
        lines.append(f"xtie_{node} vss vss vdd vdd {high} {low} {TIE}")
    lines.append(f".ends {top}")
    return lines


# mission netlist

def mission_cells(module, mission_ports):
    """Names of the cells with a pin on one of the mission ports."""
    present = [name for name in mission_ports if name in module["ports"]]
    if not present:
        raise NetlistError(f"the module has none of the ports {', '.join(mission_ports)}")
    bits = {bit for name in present for bit in module["ports"][name]["bits"]}
    kept = {instance for instance, cell in module["cells"].items()
            if any(bit in bits for net in cell["connections"].values() for bit in net)}
    if not kept:
        raise NetlistError(f"no cell has a pin on {', '.join(present)}")
    return kept


def cut_nets(design, module, kept):
    """Nets that a kept cell reads, or an output port carries, and no kept cell drives."""
    driven, read = set(), set()
    for instance in kept:
        cell = module["cells"][instance]
        outputs = cell_outputs(design, cell)
        for pin, bits in cell["connections"].items():
            (driven if pin in outputs else read).update(bits)
    inputs = {bit for port in module["ports"].values() if port["direction"] == "input"
              for bit in port["bits"]}
    outputs = {bit for port in module["ports"].values() if port["direction"] != "input"
               for bit in port["bits"]}
    return sorted((read | outputs) - driven - inputs)


def verilog_module(design, top, names):
    """The whole module in structural Verilog on the kit's cell models, nets named as in SPICE."""
    module = design["modules"][top]
    lines = [f"module {top} ("]
    declarations = []
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            direction = "input" if port["direction"] == "input" else "output"
            declarations.append(f"    {direction} wire {names[bit]}")
    lines.append(",\n".join(declarations))
    lines.append(");")
    port_bits = {bit for port in module["ports"].values() for bit in port["bits"]}
    lines += [f"    wire {names[bit]};" for bit in sorted(names) if bit not in port_bits]
    for instance, cell in sorted(module["cells"].items()):
        pins = ", ".join(f".{pin}({names[bits[0]]})" for pin, bits in sorted(cell["connections"].items()))
        lines.append(f"    {cell['type']} x{node_name(instance)} ({pins});")
    lines.append("endmodule")
    return lines


def level_testbench(design, top, names, hold, nets):
    """A testbench that holds the named ports, walks every other input through all its values
    twice and prints each net after every step of the second pass."""
    module = design["modules"][top]
    inputs = [names[bit] for port in module["ports"].values() if port["direction"] == "input"
              for bit in port["bits"]]
    unknown = sorted(set(hold) - set(inputs))
    if unknown:
        raise NetlistError(f"{top} has no input {unknown[0]} to hold")
    free = [name for name in inputs if name not in hold]
    if len(free) > 8:
        raise NetlistError(f"{len(free)} free inputs are too many to walk through every value")
    steps = 2 ** len(free)
    lines = ["`timescale 1ns / 1ps", "module level_tb;"]
    lines += [f"    reg {name} = 1'b{hold.get(name, 0)};" for name in inputs]
    outputs = [names[bit] for port in module["ports"].values() if port["direction"] != "input"
               for bit in port["bits"]]
    lines += [f"    wire {name};" for name in outputs]
    connections = ", ".join(f".{name}({name})" for name in inputs + outputs)
    lines += [f"    {top} dut ({connections});", "    integer step;", "    initial begin",
              f"        for (step = 0; step < {2 * steps}; step = step + 1) begin"]
    lines += [f"            {name} = step[{index}];" for index, name in enumerate(free)]
    lines.append("            #100;")
    for bit in nets:
        node = names[bit]
        reference = node if node in inputs + outputs else f"dut.{node}"
        lines.append(f'            if (step >= {steps}) $display("level %0d {node} %b", step, {reference});')
    lines += ["        end", "        $finish;", "    end", "endmodule"]
    return lines


def read_levels(text, nets, names, steps):
    """{bit: 0 or 1} from the testbench's output; a net that is unknown or moves fails."""
    seen = {names[bit]: set() for bit in nets}
    counts = {names[bit]: 0 for bit in nets}
    for line in text.splitlines():
        match = re.fullmatch(r"level (\d+) (\S+) (\S+)", line.strip())
        if match and match.group(2) in seen:
            seen[match.group(2)].add(match.group(3))
            counts[match.group(2)] += 1
    levels = {}
    for bit in nets:
        node = names[bit]
        if counts[node] != steps:
            raise NetlistError(f"the level run printed {node} {counts[node]} times, not {steps}")
        if len(seen[node]) != 1 or not seen[node] <= {"0", "1"}:
            raise NetlistError(f"{node} takes {', '.join(sorted(seen[node]))} in the mission state, "
                               f"so no tie cell can stand for it")
        levels[bit] = int(seen[node].pop())
    return levels


def mission_levels(design, top, hold, nets, models):
    """The level of each cut net in the mission state, from a logic simulation of the whole
    netlist on the kit's Verilog models in Icarus.

    The held ports keep their levels and every other input goes through all its values twice,
    so a level that depends on a clock or on data, or stays unknown, is caught rather than
    guessed.
    """
    if not nets:
        return {}
    module = design["modules"][top]
    names = bit_names(module)
    free = sum(len(port["bits"]) for name, port in module["ports"].items()
               if port["direction"] == "input" and name not in hold)
    with tempfile.TemporaryDirectory() as folder:
        source = os.path.join(folder, "levels.v")
        with open(source, "w") as handle:
            handle.write("\n".join(verilog_module(design, top, names)
                                   + level_testbench(design, top, names, hold, nets)) + "\n")
        binary = os.path.join(folder, "levels.vvp")
        compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "level_tb",
                                   "-o", binary, source] + list(models), capture_output=True, text=True)
        if compiled.returncode != 0:
            raise NetlistError(f"iverilog failed on the level run: {compiled.stderr.strip()[:400]}")
        run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
        if run.returncode != 0:
            raise NetlistError(f"vvp exited {run.returncode} on the level run")
    return read_levels(run.stdout, nets, names, 2 ** free)


def mission_subcircuit(design, top, ports, mission_ports, hold, models):
    module = design["modules"].get(top)
    if module is None:
        raise NetlistError(f"no module {top} in the netlist")
    kept = mission_cells(module, mission_ports)
    levels = mission_levels(design, top, hold, cut_nets(design, module, kept), models)
    return subcircuit(design, top, ports, keep=kept, levels=levels), kept, levels


def parse_hold(text):
    hold = {}
    for item in filter(None, text.split(",")):
        name, equals, value = item.partition("=")
        if not equals or value not in ("0", "1"):
            raise NetlistError(f"cannot read the held port '{item}', expected NAME=0 or NAME=1")
        hold[name] = int(value)
    return hold


def main(netlist, top, kit_spice, output, mission=None, hold="", models=()):
    with open(netlist) as handle:
        design = json.load(handle)
    with open(kit_spice) as handle:
        ports = kit_ports(handle.read())
    if mission is None:
        lines = [f"* Generated by scripts/netlist_spice.py from {netlist}; edit the RTL, not this file"]
        lines += subcircuit(design, top, ports)
    else:
        mission_ports = [name for name in mission.split(",") if name]
        held = parse_hold(hold)
        body, kept, levels = mission_subcircuit(design, top, ports, mission_ports, held, models)
        names = bit_names(design["modules"][top])
        lines = [f"* Mission netlist generated by scripts/netlist_spice.py from {netlist}: the cells "
                 f"with a pin on {', '.join(mission_ports)}; edit the RTL, not this file",
                 f"* {len(kept)} of {len(design['modules'][top]['cells'])} cells kept; tied in the state "
                 + " ".join(f"{name}={value}" for name, value in held.items()) + ": "
                 + (", ".join(f"{names[bit]}={level}" for bit, level in sorted(levels.items())) or "none")]
        lines += body
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("top")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--mission", help="comma-separated ports; keep only the cells with a pin on them")
    parser.add_argument("--hold", default="", help="NAME=0 or NAME=1, comma-separated: the mission state")
    parser.add_argument("--models", nargs="*", default=[], help="the kit's Verilog cell models")
    options = parser.parse_args()
    if options.mission is not None and not options.models:
        parser.error("--mission needs --models to find the tie levels")
    try:
        main(options.netlist, options.top, options.kit_spice, options.output,
             options.mission, options.hold, options.models)
    except (NetlistError, KeyError, ValueError, OSError) as error:
        sys.exit(f"netlist_spice: {error}")
