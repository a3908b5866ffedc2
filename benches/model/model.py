"""Model bench: block simulations give ellsi_link its parameters, then the model and the transistor
link run the link bench's pattern and their energy per bit is compared."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
sys.path.insert(0, HERE)

import blocks  # noqa: E402
import link  # noqa: E402
import offset  # noqa: E402
import prbs7  # noqa: E402
from waveform import WaveError, read_table  # noqa: E402

MODEL = os.path.join(ROOT, "model", "ellsi_link.sv")
TESTBENCH = os.path.join(HERE, "ellsi_link_tb.sv")

# in the order of the model's parameter list
PARAMETERS = ["VL", "VDD", "OFFSET_MV",
              "RISE_DELAY_NS", "RISE_SETTLE_NS", "FALL_DELAY_NS", "FALL_SETTLE_NS",
              "OUTPUT_RISE_NS", "OUTPUT_FALL_NS",
              "LINE_PF", "RISE_FJ", "FALL_FJ", "OUTPUT_RISE_FJ", "OUTPUT_FALL_FJ",
              "CLOCK_TX_FJ", "CLOCK_RX_FJ",
              "REFERENCE_KOHM", "LEAKAGE_UA"]

# ngspice goes on after some failures, so its log is read as well as its exit status
FAILURE = re.compile(r"error|aborted|timestep too small|singular matrix", re.IGNORECASE)


class BenchError(Exception):
    pass


# decks

def subckt_names(text):
    return {match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def expand(lines, root, depth=0):
    """Lines with $ROOT resolved and every absolute .include inlined, less the included files' .end."""
    if depth > 8:
        raise BenchError("includes nest deeper than 8 files")
    found = []
    for line in lines:
        line = line.replace("$ROOT", root)
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if match and os.path.isabs(match.group(1).strip("\"'")):
            path = match.group(1).strip("\"'")
            try:
                with open(path) as handle:
                    included = handle.read().splitlines()
            except OSError as error:
                raise BenchError(f"cannot include {path}: {error.strerror}") from None
            included = [text for text in included if not re.match(r"\s*\.end\s*$", text, re.I)]
            found += expand(included, root, depth + 1)
        else:
            found.append(line)
    return found


def drop_subckts(lines, names):
    """The lines without the .subckt blocks named, which the signoff netlist supplies."""
    kept, skipping = [], None
    for line in lines:
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if skipping is None and match and match.group(1).lower() in names:
            skipping = match.group(1).lower()
            continue
        if skipping is not None:
            if re.match(r"\s*\.ends\b", line, re.I):
                skipping = None
            continue
        kept.append(line)
    if skipping is not None:
        raise BenchError(f".subckt {skipping} has no .ends")
    return kept


def instance_types(lines):
    """Subcircuit names of the X instances outside .control, continuation lines joined."""
    joined, control = [], False
    for line in lines:
        if re.match(r"\s*\.control\b", line, re.I):
            control = True
        elif re.match(r"\s*\.endc\b", line, re.I):
            control = False
        elif not control and line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif not control:
            joined.append(line)
    types = set()
    for line in joined:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            types.add(words[-1].lower())
    return types


def build_deck(deck, title, header, netlist, root=ROOT):
    """The deck's own lines under a new title, with the corner's header and the signoff cells.

    Every subcircuit that the deck instantiates must be defined in it or in the netlist, so a
    cell missing from the bench's cell list is named here rather than in an ngspice log.
    """
    try:
        with open(deck) as handle:
            lines = handle.read().splitlines()
        with open(netlist) as handle:
            names = subckt_names(handle.read())
    except OSError as error:
        raise BenchError(f"cannot read {error.filename}: {error.strerror}") from None
    if not lines or not names:
        raise BenchError(f"{deck} or {netlist} is empty")
    body = drop_subckts(expand(lines[1:], root), names)
    missing = instance_types(body) - names - subckt_names("\n".join(body))
    missing = sorted(name for name in missing if not name.startswith("sky130_fd_pr__"))
    if missing:
        raise BenchError(f"{deck} uses {', '.join(missing)}, which the signoff netlist does not hold")
    return [f"* {title}", f".include {header}", f".include {netlist}"] + body


def corner_header(source, vl, destination):
    """A copy of the signoff header with VL set; returns the corner's VDD."""
    try:
        with open(source) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {source}: {error.strerror}") from None
    text, count = re.subn(r"^\.param\s+vl\s*=.*$", f".param vl={vl:g}", text, flags=re.I | re.M)
    if count != 1:
        raise BenchError(f"{source} sets vl {count} times, not once")
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", text, re.I | re.M)
    if vdd is None:
        raise BenchError(f"{source} sets no numeric vdd")
    with open(destination, "w") as handle:
        handle.write(text)
    return float(vdd.group(1))


def simulate(folder, name, lines):
    """Run one deck with ngspice in its own folder; any failure raises."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines + [""]))
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        failures = [line.strip() for line in handle if FAILURE.search(line)]
    if status != 0 or failures:
        raise BenchError(f"ngspice {name} in {folder}: exit {status}"
                         + (f", {failures[0]}" if failures else ""))


def write_lines(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# block simulations

def block_figures(folder, header_source, netlist, vl, names=("transmit", "receive", "offset")):
    """(VDD, {block: figures}) from the named block decks at one corner and VL."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    vdd = corner_header(header_source, vl, header)
    write_lines(os.path.join(folder, "transmit_stimulus.inc"), blocks.transmit_stimulus())
    write_lines(os.path.join(folder, "receive_stimulus.inc"), blocks.receive_stimulus())

    decks = {
        "transmit": (os.path.join(HERE, "transmit.sp"), "Ellsi model block: driver and route",
                     lambda path: blocks.transmit_parameters(blocks.read_transmit(path))),
        "receive": (os.path.join(HERE, "receive.sp"), "Ellsi model block: receiver",
                    lambda path: blocks.receive_parameters(blocks.read_receive(path))),
        "offset": (os.path.join(ROOT, "benches", "offset.sp"), "Ellsi model block: receiver offset without mismatch",
                   lambda path: {"OFFSET_MV": offset.offset(read_table(path, offset.COLUMNS)) * 1e3}),
    }
    figures = {}
    for name in names:
        deck, title, extract = decks[name]
        simulate(folder, name, build_deck(deck, title, header, netlist))
        figures[name] = extract(os.path.join(folder, f"{name}.txt"))
    return vdd, figures


def block_parameters(folder, header_source, netlist, vl):
    """The model's parameters from the transmit, receive and offset decks at one corner and VL."""
    vdd, figures = block_figures(folder, header_source, netlist, vl)
    transmit, receive = dict(figures["transmit"]), dict(figures["receive"])
    reference = transmit.pop("vl_ua") + receive.pop("vl_ua")
    leakage = transmit.pop("vdd_ua") + receive.pop("vdd_ua")
    if reference <= 0:
        raise BenchError(f"the reference draws {reference:.4g} uA from VL")
    parameters = {"VL": vl, "VDD": vdd, **figures["offset"], **transmit, **receive,
                  "REFERENCE_KOHM": vl / reference * 1e3, "LEAKAGE_UA": leakage}
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)}")
    return {name: parameters[name] for name in PARAMETERS}


def write_parameters(path, parameters):
    write_lines(path, [f"{name} = {parameters[name]:.6g}" for name in PARAMETERS])


def read_parameters(path):
    """The parameters as write_parameters left them; every one must be there, once."""
    found = {}
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals or name not in PARAMETERS or name in found:
            raise BenchError(f"{path}: cannot read '{line}'")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{path}: '{value}' is not a number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{path}: {name} is not finite")
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)}")
    return found


# model in Icarus

def model_include(parameters, offsets, bits, preamble, count):
    lines = [
        "// Generated by benches/model/model.py for benches/model/ellsi_link_tb.sv",
        f"localparam integer PARTS = {len(offsets)};",
        f"localparam integer PREAMBLE = {preamble};",
        f"localparam integer COUNT = {count};",
        f"localparam integer BITS = {len(bits)};",
        f"localparam real PERIOD_NS = {prbs7.PERIOD * 1e9:.6e};",
        f"localparam real FIRST_EDGE_NS = {prbs7.FIRST_EDGE * 1e9:.6e};",
        f"localparam real CLK_RX_PHASE_NS = {blocks.CLK_RX_PHASE * 1e9:.6e};",
    ]
    lines += [f"localparam real {name} = {parameters[name]:.6e};" for name in PARAMETERS if name != "OFFSET_MV"]
    lines += ["function automatic real part_offset_mv(input integer part);", "    case (part)"]
    lines += [f"        {index}: part_offset_mv = {value:.6e};" for index, value in enumerate(offsets)]
    lines += ["        default: part_offset_mv = 0.0;", "    endcase", "endfunction"]
    return lines


def parse_model(text, parts):
    """(energy per bit in joules, [(offset_mv, errors, margin_mv)] per part) from the bench's output."""
    energy = re.findall(r"^energy_fj = (\S+)$", text, re.M)
    found = {}
    for match in re.finditer(r"^part (\d+) offset_mv (\S+) errors (\d+) margin_mv (\S+)$", text, re.M):
        found[int(match.group(1))] = match.groups()[1:]
    if len(energy) != 1 or sorted(found) != list(range(parts)):
        raise BenchError(f"the model bench printed {len(energy)} energy lines and "
                         f"{len(found)} of {parts} parts")
    try:
        result = [(float(found[part][0]), int(found[part][1]), float(found[part][2])) for part in range(parts)]
        joules = float(energy[0]) * 1e-15
    except ValueError:
        raise BenchError("the model bench printed a figure that is not a number") from None
    if not all(math.isfinite(value) for row in result for value in row) or not math.isfinite(joules):
        raise BenchError("the model bench printed a figure that is not finite")
    return joules, result


def run_model(folder, parameters, offsets, bits, preamble=len(prbs7.PREAMBLE), count=prbs7.COUNT):
    """(energy per bit over the counted bits, [(offset_mv, errors, margin_mv)] per instance)."""
    if len(bits) < preamble + count or not offsets:
        raise BenchError(f"{len(bits)} bits and {len(offsets)} instances cannot hold "
                         f"{preamble} + {count} bits")
    os.makedirs(folder, exist_ok=True)
    write_lines(os.path.join(folder, "link_parameters.svh"), model_include(parameters, offsets, bits, preamble, count))
    write_lines(os.path.join(folder, "pattern.txt"), [str(bit) for bit in bits])
    compiled = os.path.join(folder, "model.vvp")
    steps = [["iverilog", "-g2012", "-I", folder, "-o", compiled, TESTBENCH, MODEL],
             ["vvp", "-n", compiled]]
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "model.log"), "a") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited {result.returncode}: {(result.stderr or result.stdout).strip()[:300]}")
    return parse_model(result.stdout, len(offsets))


def energy_error_pct(model, transistors):
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0 or model <= 0:
        raise BenchError(f"energies of {model:.4g} J (model) and {transistors:.4g} J (transistors) "
                         f"cannot be compared")
    return abs(model - transistors) / transistors * 100


def transistor_link(folder, header_source, netlist, vl):
    """(energy per bit in J, bit errors) of the whole macro, benches/energy.sp, at one corner and VL."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    corner_header(header_source, vl, header)
    simulate(folder, "link", build_deck(os.path.join(ROOT, "benches", "energy.sp"),
                                        "Ellsi link for the model bench", header, netlist))
    table = read_table(os.path.join(folder, "link.txt"), link.COLUMNS)
    return link.energy_per_bit(table), link.count_errors(table)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vl", type=float, default=0.40, help="VL of every run, in volts")
    options = parser.parse_args()
    try:
        header_source = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        sys.exit(f"model: {error.args[0]} is not set; run the bench through signoff")

    try:
        # the transistor link is the longest run and needs nothing from the blocks, so it runs
        # beside them, each ngspice on one thread
        with ThreadPoolExecutor(max_workers=1) as pool:
            link_run = pool.submit(transistor_link, os.path.join(folder, "link"), header_source,
                                   netlist, options.vl)
            parameters = block_parameters(os.path.join(folder, "blocks"), header_source, netlist, options.vl)
            write_parameters(os.path.join(folder, "parameters.txt"), parameters)
            model_joules, parts = run_model(os.path.join(folder, "model"), parameters,
                                            [parameters["OFFSET_MV"]], prbs7.pattern())
            link_joules, link_errors = link_run.result()
        error = energy_error_pct(model_joules, link_joules)
    except (BenchError, WaveError, OSError) as problem:
        sys.exit(f"model: {problem}")

    for name, value in parameters.items():
        if name not in ("VL", "VDD"):
            print(f"{name.lower()} = {value:.5g}")
    print(f"model_errors = {parts[0][1]}")
    print(f"link_errors = {link_errors}")
    print(f"model_energy_fj = {model_joules * 1e15:.2f}")
    print(f"link_energy_fj = {link_joules * 1e15:.2f}")
    print(f"energy_error_pct = {error:.3f}")


if __name__ == "__main__":
    main()
