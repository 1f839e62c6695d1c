import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "rtl/titra_test_decoder.sv"
SYNTH_SCRIPT = ROOT / "scripts" / "decoder_synth.ys"
NETLIST = ROOT / "build" / "decoder" / "titra_test_decoder.v"
OUTPUT = ROOT / "cells" / "titra_test_decoder.spice"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CELL = "titra_test_decoder"
PORTS = (
    ["sel0", "sel1", "sel2", "pa_en", "on_delayed"]
    + [f"en{k}" for k in range(6)]
    + [f"en_b{k}" for k in range(6)]
    + [f"replica{k}" for k in range(4)]
    + [f"replica_b{k}" for k in range(4)]
    + ["power_on", "power_off", "boost", "boost_b"]
    + ["vdd", "vss"]
)
PULLED_DOWN = ("sel0", "sel1", "sel2", "pa_en")
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
# l=20 fails to converge at ss and -40 C near zero drain voltage, so the pull-down stops at l=18.
PULL_DOWN = "w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
# A stack node between an off transistor and one that pa_en turns off is left floating, and the
# gate's overlap kicks it past the rail, so pa_en and power_off go on the interchangeable input
# whose transistor sits next to the output. Each entry lists those inputs from the output inward.
EDGE_NETS = ("pa_en", "power_off")
OUTPUT_PINS = ("X", "Y")
STACK_ORDER = {
    "sky130_fd_sc_hd__clkinv_1": ("A",),
    "sky130_fd_sc_hd__buf_2": ("A",),
    "sky130_fd_sc_hd__nand2_1": ("A", "B"),
    "sky130_fd_sc_hd__nand3_1": ("A", "B", "C"),
    "sky130_fd_sc_hd__nand4_1": ("A", "B", "C", "D"),
    "sky130_fd_sc_hd__and2_1": ("A", "B"),
    "sky130_fd_sc_hd__and3_1": ("A", "B", "C"),
    "sky130_fd_sc_hd__nor2_1": ("B", "A"),
    "sky130_fd_sc_hd__nor3_1": ("C", "B", "A"),
    "sky130_fd_sc_hd__nor4_1": ("D", "C", "B", "A"),
}


class GeneratorError(Exception):
    pass


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GeneratorError("PDK_ROOT is not set")
    return Path(root) / KIT_SPICE


def read_kit_pins(path):
    path = Path(path)
    if not path.is_file():
        raise GeneratorError(f"kit standard-cell SPICE not found: {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not pins:
        raise GeneratorError(f"no .subckt found in {path}")
    return pins


TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|\S")


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return [t[1:] if t.startswith("\\") else t for t in TOKEN.findall(text)]


def parse_netlist(text, top=CELL):
    tokens = tokenize(text)
    try:
        start = next(i for i, t in enumerate(tokens) if t == "module" and tokens[i + 1] == top)
    except StopIteration:
        raise GeneratorError(f"module {top} not found in the netlist")
    end = tokens.index("endmodule", start)
    body = tokens[start + 2:end]
    statements = []
    current = []
    for token in body:
        if token == ";":
            statements.append(current)
            current = []
        else:
            current.append(token)
    ports = [t for t in statements[0] if t not in "(),"]
    directions = {}
    aliases = []
    instances = []
    for statement in statements[1:]:
        if not statement:
            continue
        head = statement[0]
        if head in ("input", "output", "inout", "wire"):
            if "[" in statement:
                raise GeneratorError(f"vector declaration left in the netlist: {' '.join(statement)}")
            if head != "wire":
                for name in statement[1:]:
                    if name != ",":
                        directions[name] = head
        elif head == "assign":
            if len(statement) != 4 or statement[2] != "=":
                raise GeneratorError(f"unsupported assign: {' '.join(statement)}")
            if "'" in statement[3]:
                raise GeneratorError(f"constant {statement[3]} on {statement[1]} needs a tie cell")
            aliases.append((statement[1], statement[3]))
        else:
            instances.append(parse_instance(statement))
    for port in ports:
        if port not in directions:
            raise GeneratorError(f"port {port} has no direction")
    return ports, aliases, instances


def parse_instance(statement):
    if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
        raise GeneratorError(f"cannot read statement: {' '.join(statement)}")
    cell, name = statement[0], statement[1]
    connections = {}
    tokens = statement[3:-1]
    i = 0
    while i < len(tokens):
        if tokens[i] == ",":
            i += 1
            continue
        if tokens[i] != "." or tokens[i + 2] != "(":
            raise GeneratorError(f"instance {name} of {cell} uses positional or malformed connections")
        pin = tokens[i + 1]
        close = tokens.index(")", i + 3)
        net = tokens[i + 3:close]
        if len(net) > 1:
            raise GeneratorError(f"instance {name} pin {pin} connects to an expression: {' '.join(net)}")
        if net and "'" in net[0]:
            raise GeneratorError(f"instance {name} pin {pin} is tied to constant {net[0]}")
        if pin in connections:
            raise GeneratorError(f"instance {name} connects pin {pin} twice")
        connections[pin] = net[0] if net else None
        i = close + 1
    return cell, name, connections


def edge_net_outward(cell, name, connections, edge_nets):
    """The connections with an edge net moved onto the input next to the output."""
    edges = [pin for pin, net in connections.items()
             if pin not in OUTPUT_PINS and net is not None and port_node(net) in edge_nets]
    if not edges:
        return connections
    order = STACK_ORDER.get(cell)
    if order is None or not set(edges) <= set(order):
        raise GeneratorError(f"instance {name} of {cell} takes {connections[edges[0]]}, and no stack order is known for that cell")
    if len(edges) > 1:
        raise GeneratorError(f"instance {name} of {cell} takes more than one of {', '.join(edge_nets)}")
    moved = dict(connections)
    outermost = order[0]
    moved[outermost], moved[edges[0]] = connections[edges[0]], connections[outermost]
    return moved


def port_node(name):
    match = re.fullmatch(r"(sel|en|en_b|replica|replica_b)\[(\d+)\]", name)
    if match:
        return f"{match.group(1)}{match.group(2)}"
    return name


def resolve_nets(ports, aliases):
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for a, b in aliases:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra in ports and rb in ports:
            raise GeneratorError(f"ports {a} and {b} are shorted by an assign")
        if ra in ports:
            parent[rb] = ra
        else:
            parent[ra] = rb
    return find


def build_subcircuit(text, kit_pins, top=CELL, signals=PORTS[:-2], edge_nets=EDGE_NETS):
    ports, aliases, instances = parse_netlist(text, top)
    expected = set(signals)
    nodes = {port: port_node(port) for port in ports}
    if set(nodes.values()) != expected:
        raise GeneratorError(f"netlist ports {sorted(nodes.values())} do not match {sorted(expected)}")
    find = resolve_nets(set(ports), aliases)
    internal = {}

    def node(net):
        root = find(net)
        if root in nodes:
            return nodes[root]
        if root not in internal:
            internal[root] = "net" + re.sub(r"[^A-Za-z0-9]+", "_", root).strip("_")
        return internal[root]

    for cell, name, _ in instances:
        if cell not in kit_pins:
            raise GeneratorError(f"cell {cell} (instance {name}) has no .subckt in the kit SPICE")
    uses = {}
    lines = []
    for index, (cell, name, connections) in enumerate(instances):
        order = kit_pins[cell]
        connections = edge_net_outward(cell, name, connections, edge_nets)
        extra = set(connections) - set(order)
        if extra:
            raise GeneratorError(f"instance {name} of {cell} names pins {sorted(extra)} that the kit cell lacks")
        terminals = []
        for pin in order:
            if pin in SUPPLIES:
                terminals.append(SUPPLIES[pin])
                continue
            net = connections.get(pin)
            if net is None:
                raise GeneratorError(f"pin {pin} of instance {name} ({cell}) is unconnected")
            terminal = node(net)
            terminals.append(terminal)
            uses[terminal] = uses.get(terminal, 0) + 1
        lines.append(f"x{index} {' '.join(terminals)} {cell}")
    for terminal in sorted(set(nodes.values()) | set(internal.values())):
        count = uses.get(terminal, 0)
        if count == 0 and terminal in expected:
            raise GeneratorError(f"port {terminal} connects to no cell")
        if count == 1 and terminal not in expected:
            raise GeneratorError(f"net {terminal} reaches only one cell pin")
    return lines, [cell for cell, _, _ in instances]


def render(lines):
    out = [
        f"* Generated by scripts/decoder_spice.py from {SOURCE}. Do not edit by hand.",
        f".subckt {CELL} {' '.join(PORTS)}",
    ]
    out += lines
    out.append("* weak pull-downs so that a floating test bus reads code 000 and a floating pa_en powers down")
    for k, pin in enumerate(PULLED_DOWN):
        out.append(f"xpull{k} {pin} vdd vss vss sky130_fd_pr__nfet_01v8 {PULL_DOWN} $ 3 uA at 1.8 V, as l=20 fails to converge at ss -40 C")
    out.append(f".ends {CELL}")
    return "\n".join(out) + "\n"


def run_synthesis():
    if not os.environ.get("PDK_ROOT"):
        raise GeneratorError("PDK_ROOT is not set")
    NETLIST.parent.mkdir(parents=True, exist_ok=True)
    script = NETLIST.parent / "decoder_synth.ys"
    script.write_text(os.path.expandvars(SYNTH_SCRIPT.read_text()))
    if NETLIST.exists():
        NETLIST.unlink()
    # Force TMPDIR to /tmp because abc can hang otherwise.
    env = dict(os.environ, TMPDIR="/tmp")
    log = NETLIST.parent / "yosys.log"
    try:
        result = subprocess.run(
            ["yosys", "-q", "-l", str(log), "-s", str(script)],
            cwd=ROOT, env=env, capture_output=True, text=True, timeout=600,
        )
    except FileNotFoundError:
        raise GeneratorError("yosys is not on PATH")
    except subprocess.TimeoutExpired:
        raise GeneratorError("yosys did not finish within 600 s")
    if result.returncode != 0 or not NETLIST.is_file():
        message = (result.stderr or result.stdout).strip().splitlines()
        raise GeneratorError(f"yosys failed: {message[-1] if message else 'no output'} (log {log})")
    return NETLIST


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the test-mode decoder subcircuit from its mapped netlist.")
    parser.add_argument("--netlist", type=Path, help="read this mapped netlist instead of running yosys")
    parser.add_argument("--kit-spice", type=Path, help="kit standard-cell SPICE (default under $PDK_ROOT)")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        kit = args.kit_spice or kit_spice_path()
        kit_pins = read_kit_pins(kit)
        netlist = args.netlist or run_synthesis()
        if not netlist.is_file():
            raise GeneratorError(f"netlist not found: {netlist}")
        lines, cells = build_subcircuit(netlist.read_text(), kit_pins)
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(render(lines))
    except GeneratorError as error:
        print(f"decoder_spice: {error}", file=sys.stderr)
        return 1
    counts = {}
    for cell in cells:
        counts[cell] = counts.get(cell, 0) + 1
    print(f"wrote {args.output} with {len(cells)} cells")
    for cell in sorted(counts):
        print(f"{cell} {counts[cell]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
