#----------------------------------------------------------------------
# wake_netlist.py  The flow's twr_wake netlist as a SPICE subcircuit
#----------------------------------------------------------------------
"""Write the routed twr_wake of the OpenROAD flow as one ngspice subcircuit.

Run from the project root after flow/run.sh:

    python3 -m towerwordram.wake_netlist --out build/spice/twr_wake.sp
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

TOP      = "twr_wake"
PORTS    = ("CLK", "SLEEP", "READY", "HOLD")
SUPPLIES = ("VDD", "VSS")
NETLIST  = Path("build/flow/results/ihp-sg13g2/twr_wake/base/6_final.v")

STDCELL  = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
LIBERTY  = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS    = STDCELL / "spice/sg13g2_stdcell.spice"

CLOCK_PORT      = "CLK"
CLOCK_GATE      = "clock_gate"
CLOCK_GATE_TYPE = "sg13g2_nand2_1"
CLOCK_GATE_PIN  = "A"

# Cells with supply pins alone are left out, each family with its reason.
PHYSICAL_ONLY = (
    (re.compile(r"sg13g2_fill_\d+$"),  "fill, no devices"),
    (re.compile(r"sg13g2_decap_\d+$"), "decap, MOS capacitors across the supply"),
)

RULE = "*" + "-" * 70


class NetlistError(Exception):
    """A netlist that can't be made or can't be trusted."""


# ----------------------------------------------------------------------
# Kit data
# ----------------------------------------------------------------------

def pdk_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise NetlistError(f"kit file not found: {path}")
    return path


def read_cell_ports(path):
    """Map each .subckt name in a SPICE library to its port list."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"cell library not found: {path}")

    # join continuation lines first
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


# ----------------------------------------------------------------------
# Flow netlist
# ----------------------------------------------------------------------

def read_verilog(verilog, liberty, workdir):
    """Read the flow's gate-level Verilog with Yosys and return it as JSON."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise NetlistError("yosys not found on PATH")
    verilog = Path(verilog)
    if not verilog.is_file():
        raise NetlistError(f"flow netlist not found: {verilog}")

    # The cell library stays in the JSON, which gives the pin directions.
    workdir = Path(workdir)
    json_path = workdir / f"{TOP}.json"
    script = workdir / f"{TOP}.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {liberty}",
        f"read_verilog {verilog}",
        f"hierarchy -check -top {TOP}",
        "check -assert",
        f"write_json {json_path}",
        "",
    ]))

    result = subprocess.run([yosys, "-q", "-l", str(workdir / "yosys.log"), str(script)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-20:]
        raise NetlistError("yosys failed:\n" + "\n".join(tail))
    return read_json(json_path)


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not JSON: {error}") from None


# ----------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------

def spice_name(name):
    """A SPICE node name. One that starts with a digit gets a prefix, since
    the flow's nets _0_ and _2_ would otherwise become 0, which is ground."""
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"
    return "n_" + name if name[0].isdigit() else name


# The supplies and ngspice's names for ground are never given to a net.
RESERVED = {"vdd", "vss", "0", "gnd"}


def suffixed(name, taken):
    """NAME, or NAME with the first free suffix where TAKEN (lower case) holds it."""
    unique, index = name, 1
    while unique.lower() in taken:
        unique = f"{name}_{index}"
        index += 1
    return unique


def fresh_name(names, name):
    """NAME, or NAME with a suffix where a net already holds it."""
    return suffixed(name, RESERVED | {value.lower() for value in names.values()})


def net_names(module):
    """Name every bit of the module, ports first, then public wires."""
    names = {}

    def claim(bit, name):
        if bit in names or isinstance(bit, str):
            return
        names[bit] = fresh_name(names, spice_name(name))

    for port in PORTS:
        bit = module["ports"][port]["bits"][0]
        if isinstance(bit, str):
            raise NetlistError(f"port {port} is tied to the constant {bit!r}")
        if bit in names:
            raise NetlistError(f"port {port} is shorted to port {names[bit]}")
        claim(bit, port)

    for name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name", 0):
            continue
        bits = net["bits"]
        if len(bits) == 1:
            claim(bits[0], name)
            continue
        offset = net.get("offset", 0)
        for index, bit in enumerate(bits):
            claim(bit, f"{name}_{offset + index}")

    return names


def node(bit, names):
    if bit == "0":
        return "VSS"
    if bit == "1":
        return "VDD"
    if isinstance(bit, str):
        raise NetlistError(f"undefined constant {bit!r} in the netlist")
    if bit not in names:
        names[bit] = fresh_name(names, f"n{bit}")
    return names[bit]


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def top_module(netlist):
    modules = netlist.get("modules", {})
    if TOP not in modules:
        raise NetlistError(f"module {TOP} not in the netlist")
    module = modules[TOP]

    ports = module.get("ports", {})
    if set(ports) != set(PORTS):
        raise NetlistError(f"{TOP} ports are {sorted(ports)}, expected {list(PORTS)}")
    for port in PORTS:
        if len(ports[port]["bits"]) != 1:
            raise NetlistError(f"port {port} is not one bit wide")
    return module


def check_clock_gate(module):
    """CLK must reach one pin of one cell, input A of the kit NAND2 clock_gate."""
    clock = module["ports"][CLOCK_PORT]["bits"][0]
    loads = [(name, cell["type"], pin)
             for name, cell in module["cells"].items()
             for pin, bits in cell["connections"].items()
             if clock in bits]
    if len(loads) != 1:
        raise NetlistError(f"{CLOCK_PORT} reaches {len(loads)} cell pins, expected one")
    name, cell_type, pin = loads[0]
    if (name, cell_type, pin) != (CLOCK_GATE, CLOCK_GATE_TYPE, CLOCK_GATE_PIN):
        raise NetlistError(f"{CLOCK_PORT} reaches {cell_type} pin {pin} ({name}),"
                           f" expected {CLOCK_GATE_TYPE} pin {CLOCK_GATE_PIN} ({CLOCK_GATE})")


def physical_only(cell_type, pins):
    """Reason to leave a cell out, or None for a cell that stays."""
    if any(pin not in SUPPLIES for pin in pins):
        return None
    for pattern, reason in PHYSICAL_ONLY:
        if pattern.match(cell_type):
            return reason
    raise NetlistError(f"{cell_type} has supply pins alone and no known reason to leave it out")


def output_pin(netlist, cell_type, pin):
    """True where the netlist's own copy of the cell library calls the pin an output."""
    library = netlist.get("modules", {}).get(cell_type, {})
    return library.get("ports", {}).get(pin, {}).get("direction") == "output"


# ----------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------

def to_spice(netlist, cells, title):
    module = top_module(netlist)
    names = net_names(module)

    instances = []
    left_out = {}
    taken = set()
    serial = 0
    for cell_name, cell in module["cells"].items():
        cell_type = cell["type"]
        if cell_type not in cells:
            raise NetlistError(f"unknown cell {cell_type} ({cell_name})")

        connections = cell["connections"]
        pins = cells[cell_type]
        extra = sorted(set(connections) - set(pins))
        if extra:
            raise NetlistError(f"{cell_type} has no port {', '.join(extra)} ({cell_name})")

        reason = physical_only(cell_type, pins)
        if reason:
            left_out[(cell_type, reason)] = left_out.get((cell_type, reason), 0) + 1
            continue

        if cell.get("hide_name", 0):
            serial += 1
            instance = f"XU{serial}"
        else:
            instance = "X" + spice_name(cell_name)
        instance = suffixed(instance, taken)
        taken.add(instance.lower())

        # An output that the flow left open (a clock tree's dummy load)
        # gets a node of its own.
        nodes = []
        for pin in pins:
            if pin in SUPPLIES and pin not in connections:
                nodes.append(pin)
                continue
            bits = connections.get(pin)
            if bits is None and output_pin(netlist, cell_type, pin):
                open_node = fresh_name(names, f"{instance[1:]}_{pin}_open")
                names[(cell_name, pin)] = open_node
                nodes.append(open_node)
                continue
            if bits is None or len(bits) != 1:
                raise NetlistError(f"can't map port {pin} of {cell_type} ({cell_name})")
            nodes.append(node(bits[0], names))

        instances.append((instance, nodes, cell_type))

    width = max((len(instance) for instance, _, _ in instances), default=0)
    lines = [
        RULE,
        f"* {title}",
        RULE,
        "",
    ]
    if left_out:
        lines.append("* Physical-only cells left out:")
        lines += [f"*   {count:4d} {cell_type} ({reason})"
                  for (cell_type, reason), count in sorted(left_out.items())]
    else:
        lines.append("* The netlist holds no physical-only cells.")
    lines += [
        "",
        f".subckt {TOP} {' '.join(PORTS + SUPPLIES)}",
    ]
    lines += [f"{instance:<{width}} {' '.join(nodes)} {cell_type}"
              for instance, nodes, cell_type in instances]
    lines += [".ends", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def display_path(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m towerwordram.wake_netlist",
                                     description="Netlist the flow's twr_wake for ngspice.")
    parser.add_argument("--out", required=True, type=Path, help="SPICE file to write")
    parser.add_argument("--verilog", type=Path, default=ROOT / NETLIST,
                        help="final Verilog netlist of the flow")
    parser.add_argument("--json", type=Path, help="convert this Yosys JSON instead")
    parser.add_argument("--cells", type=Path, help="SPICE library of the cells")
    args = parser.parse_args(argv)

    try:
        cells = read_cell_ports(args.cells or pdk_path(CELLS))
        if args.json:
            netlist = read_json(args.json)
            source = args.json.name
        else:
            with tempfile.TemporaryDirectory() as workdir:
                netlist = read_verilog(args.verilog, pdk_path(LIBERTY), workdir)
            source = display_path(args.verilog)

        check_clock_gate(top_module(netlist))
        title = f"{args.out.name}  Generated by towerwordram.wake_netlist from {source}"
        text = to_spice(netlist, cells, title)
    except NetlistError as error:
        print(f"wake_netlist: error: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
