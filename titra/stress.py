"""Terminal-voltage stress of every rated device in a flattened netlist.

The top deck and the subcircuit files are flattened the way ngspice does it,
so a node ``net`` inside instance ``x1`` of instance ``xdut`` is
``xdut.x1.net``, ground is ``0`` (``gnd`` is the same node) and nodes named
in ``.global`` keep their names. ``.include`` in any file is followed
relative to that file. ``.lib`` cards are model libraries and are not
followed, so standard cells are read from the kit's SPICE given as one of the
subcircuit files, and their transistors are rated like any other.

Each rated device is judged by the largest |V_a - V_b| over time and over its
rated terminal pairs, divided by the rating of that pair.

| device | pairs | rating |
| --- | --- | --- |
| sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and their lvt and hvt flavours | every pair of d, g, s, b | 1.98 V |
| sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5 | g-s, g-d, s-b, g-b | 5.5 V |
| sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5 | d-s, d-b | 10.5 V |
| sky130_fd_pr__cap_mim_m3_1, sky130_fd_pr__cap_mim_m3_2 | c0-c1 | 5.0 V unless given |

The poly resistors sky130_fd_pr__res_high_po and sky130_fd_pr__res_generic_po
carry no rating and are counted. Any other ``sky130_fd_pr__`` device, and any
instance of a subcircuit that none of the files define, is an error, so no
device leaves the figure unseen.

The command line prints ``rating_ratio`` (the worst device) and then, as
comment lines starting with ``#``, the five worst devices and the count of
unrated resistors. With ``--nodes`` it prints instead the node voltages the
raw file must hold, one a line, for a deck's save list::

    python3 -m titra.stress TOP [--cells PATH ...] [--mim-rating V] (--raw RAW | --nodes)

A PATH is a subcircuit file or a folder whose ``*.spice`` files are read.
"""

import itertools
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field

import numpy as np

from titra import ArgumentParser, InputError, rawfile, run_main

LOW_VOLTAGE_V = 1.98
GATE_5V_V = 5.5
DRAIN_10V_V = 10.5
MIM_DEFAULT_V = 5.0
WORST_SHOWN = 5
GROUND = "0"
MAX_DEPTH = 64

FET_TERMINALS = ("d", "g", "s", "b")
LOW_VOLTAGE_FETS = (
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt",
)
HIGH_VOLTAGE_FETS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
MIM_CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
UNRATED_RESISTORS = ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_generic_po")
KIT_PREFIX = "sky130_fd_pr__"


class NetlistError(InputError):
    pass


def rated_pairs(model, mim_rating=MIM_DEFAULT_V):
    """Terminal names, and (terminal, terminal, rating) for each rated pair of a model."""
    if model in LOW_VOLTAGE_FETS:
        pairs = [(a, b, LOW_VOLTAGE_V) for a, b in itertools.combinations(FET_TERMINALS, 2)]
        return FET_TERMINALS, pairs
    if model in HIGH_VOLTAGE_FETS:
        return FET_TERMINALS, [
            ("g", "s", GATE_5V_V), ("g", "d", GATE_5V_V), ("d", "s", DRAIN_10V_V),
            ("d", "b", DRAIN_10V_V), ("s", "b", GATE_5V_V), ("g", "b", GATE_5V_V),
        ]
    if model in MIM_CAPACITORS:
        return ("c0", "c1"), [("c0", "c1", mim_rating)]
    return None


@dataclass
class Card:
    path: str
    line: int
    tokens: list

    def where(self):
        return f"{self.path}:{self.line}"


@dataclass
class Subcircuit:
    name: str
    ports: list
    cards: list
    origin: str


@dataclass
class Device:
    name: str
    model: str
    nodes: dict


@dataclass
class Netlist:
    devices: list = field(default_factory=list)
    unrated: Counter = field(default_factory=Counter)


_TOKEN = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{'"])+""")


def _strip_comment(text):
    for marker in (";", "$"):
        cut = re.search(r"(^|\s)" + re.escape(marker), text)
        if cut:
            text = text[: cut.start()]
    return text


def logical_lines(path, has_title):
    """Lines of a file with continuations joined and comments removed, as (line number, text)."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            raw = handle.read().splitlines()
    except FileNotFoundError:
        raise NetlistError(f"{path}: netlist not found") from None
    except IsADirectoryError:
        raise NetlistError(f"{path}: is a folder, not a netlist") from None
    lines = []
    for number, text in enumerate(raw, 1):
        if has_title and number == 1:
            continue
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = _strip_comment(stripped).strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        elif stripped:
            lines.append((number, stripped))
    return lines


def read_cards(path, has_title=False, chain=()):
    """Cards of a file with .include expanded and .control blocks dropped; stops at .end."""
    path = os.path.abspath(path)
    if path in chain:
        raise NetlistError(f"{path}: includes itself")
    cards = []
    in_control = False
    for number, text in logical_lines(path, has_title):
        written = _TOKEN.findall(re.sub(r"\s*=\s*", "=", text))
        tokens = [token.lower() for token in written]
        keyword = tokens[0]
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
        elif keyword == ".end":
            break
        elif keyword in (".include", ".inc"):
            if len(tokens) != 2:
                raise NetlistError(f"{path}:{number}: .include needs one file name")
            target = written[1].strip("'\"")
            target = os.path.join(os.path.dirname(path), os.path.expanduser(target))
            cards.extend(read_cards(target, False, chain + (path,)))
        else:
            cards.append(Card(path, number, tokens))
    return cards


def collect(cards, subcircuits, globals_):
    """Move subcircuit definitions into subcircuits and return the remaining top-level cards."""
    top = []
    current = None
    for card in cards:
        keyword = card.tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{card.where()}: .subckt inside .subckt {current.name} is not supported")
            if len(card.tokens) < 2:
                raise NetlistError(f"{card.where()}: .subckt without a name")
            ports = []
            for token in card.tokens[2:]:
                if token == "params:" or "=" in token:
                    break
                ports.append(token)
            current = Subcircuit(card.tokens[1], ports, [], card.where())
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{card.where()}: .ends without .subckt")
            known = subcircuits.get(current.name)
            if known is not None and (known.ports, [c.tokens for c in known.cards]) != (
                current.ports, [c.tokens for c in current.cards]
            ):
                raise NetlistError(
                    f"{current.origin}: subcircuit {current.name} differs from its definition at {known.origin}"
                )
            subcircuits.setdefault(current.name, current)
            current = None
        elif keyword == ".global":
            globals_.update(card.tokens[1:])
        elif current is not None:
            current.cards.append(card)
        else:
            top.append(card)
    if current is not None:
        raise NetlistError(f"{current.origin}: .subckt {current.name} has no .ends")
    return top


def cell_files(paths):
    files = []
    for path in paths:
        if os.path.isdir(path):
            found = sorted(os.path.join(path, name) for name in os.listdir(path) if name.endswith(".spice"))
            if not found:
                raise NetlistError(f"{path}: folder holds no .spice files")
            files.extend(found)
        elif os.path.isfile(path):
            files.append(path)
        else:
            raise NetlistError(f"{path}: subcircuit file or folder not found")
    return files


def flatten(top_path, cell_paths=()):
    subcircuits, globals_ = {}, set()
    top = collect(read_cards(top_path, has_title=True), subcircuits, globals_)
    for path in cell_files(cell_paths):
        leftover = collect(read_cards(path), subcircuits, globals_)
        for card in leftover:
            if card.tokens[0][0] in "xm":
                raise NetlistError(f"{card.where()}: instance outside any .subckt in a subcircuit file")
    netlist = Netlist()

    def node_name(node, prefix, ports):
        if node in ports:
            return ports[node]
        if node in (GROUND, "gnd"):
            return GROUND
        if node in globals_:
            return node
        return f"{prefix}.{node}" if prefix else node

    def visit(cards, prefix, ports, depth):
        if depth > MAX_DEPTH:
            raise NetlistError(f"subcircuits nest deeper than {MAX_DEPTH} levels at {prefix}")
        for card in cards:
            name = card.tokens[0]
            if name[0] == "x":
                fields = [token for token in card.tokens[1:] if "=" not in token]
                if "params:" in fields:
                    fields = fields[: fields.index("params:")]
                if not fields:
                    raise NetlistError(f"{card.where()}: instance {name} names no subcircuit")
                model, nodes = fields[-1], fields[:-1]
            elif name[0] == "m":
                if len(card.tokens) < 6:
                    raise NetlistError(f"{card.where()}: transistor {name} needs four nodes and a model")
                model, nodes = card.tokens[5], card.tokens[1:5]
            elif name[0] != ".":
                kit = [index for index, token in enumerate(card.tokens) if token.startswith(KIT_PREFIX)]
                if not kit:
                    continue
                model, nodes = card.tokens[kit[0]], card.tokens[1 : kit[0]]
            else:
                continue
            path = f"{prefix}.{name}" if prefix else name
            actual = [node_name(node, prefix, ports) for node in nodes]
            rating = rated_pairs(model)
            if rating is not None:
                terminals = rating[0]
                if len(actual) != len(terminals):
                    raise NetlistError(
                        f"{card.where()}: {model} {name} has {len(actual)} nodes, expected {len(terminals)}"
                    )
                netlist.devices.append(Device(path, model, dict(zip(terminals, actual))))
            elif model in UNRATED_RESISTORS:
                netlist.unrated[model] += 1
            elif model.startswith(KIT_PREFIX):
                raise NetlistError(
                    f"{card.where()}: {path} is a {model}, a kit device with no voltage rating in titra.stress"
                )
            elif name[0] == "x":
                definition = subcircuits.get(model)
                if definition is None:
                    raise NetlistError(
                        f"{card.where()}: {path} instantiates {model}, which none of the given files define"
                    )
                if len(actual) != len(definition.ports):
                    raise NetlistError(
                        f"{card.where()}: {name} connects {len(actual)} nodes to {model}, "
                        f"which has {len(definition.ports)} ports"
                    )
                visit(definition.cards, path, dict(zip(definition.ports, actual)), depth + 1)
            else:
                raise NetlistError(
                    f"{card.where()}: transistor {path} has model {model}, which titra.stress does not rate"
                )

    visit(top, "", {}, 0)
    if not netlist.devices:
        raise NetlistError(f"{top_path}: no rated devices found in the flattened netlist")
    return netlist


def nodes_needed(top_path, cell_paths=()):
    """Node names whose voltages the raw file must hold, ground excluded."""
    netlist = flatten(top_path, cell_paths)
    return sorted({node for device in netlist.devices for node in device.nodes.values()} - {GROUND})


@dataclass
class Stress:
    device: Device
    pair: tuple
    volts: float
    rating: float
    time: float

    @property
    def ratio(self):
        return self.volts / self.rating


def device_stress(plot, netlist, mim_rating=MIM_DEFAULT_V):
    """Worst pair of each device, worst device first."""
    needed = sorted({node for device in netlist.devices for node in device.nodes.values()} - {GROUND})
    missing = [node for node in needed if f"v({node})" not in plot]
    if missing:
        shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise NetlistError(f"{plot.path}: {len(missing)} needed node voltages are missing: {shown}")
    time = plot.scale
    voltages = {node: plot[f"v({node})"] for node in needed}
    voltages[GROUND] = np.zeros_like(time)
    results = []
    for device in netlist.devices:
        worst = None
        for a, b, rating in rated_pairs(device.model, mim_rating)[1]:
            difference = np.abs(voltages[device.nodes[a]] - voltages[device.nodes[b]])
            index = int(np.argmax(difference))
            candidate = Stress(device, (a, b), float(difference[index]), rating, float(time[index]))
            if worst is None or candidate.ratio > worst.ratio:
                worst = candidate
        results.append(worst)
    results.sort(key=lambda stress: stress.ratio, reverse=True)
    return results


def run(argv):
    parser = ArgumentParser(prog="python3 -m titra.stress", description=__doc__.split("\n")[0])
    parser.add_argument("top")
    parser.add_argument("--cells", nargs="+", default=[], metavar="PATH")
    parser.add_argument("--mim-rating", type=float, default=MIM_DEFAULT_V)
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--raw")
    mode.add_argument("--nodes", action="store_true")
    args = parser.parse_args(argv)
    if not args.mim_rating > 0:
        raise NetlistError(f"MIM rating {args.mim_rating} V is not positive")
    if args.nodes:
        return [f"v({node})" for node in nodes_needed(args.top, args.cells)]
    return report(rawfile.read(args.raw), flatten(args.top, args.cells), args.mim_rating)


def report(plot, netlist, mim_rating=MIM_DEFAULT_V):
    """The worst ratio as a figure, then the worst devices and the unrated count as comments."""
    results = device_stress(plot, netlist, mim_rating)
    lines = [f"rating_ratio = {results[0].ratio:.6g}"]
    for stress in results[:WORST_SHOWN]:
        a, b = stress.pair
        lines.append(
            f"# {stress.ratio:.4f} {stress.device.name} {stress.device.model} {a}-{b} "
            f"{stress.volts:.4g} V of {stress.rating:g} V at {stress.time * 1e9:.4g} ns"
        )
    for model, count in sorted(netlist.unrated.items()):
        lines.append(f"# unrated {model} x {count}")
    return lines


def main(argv=None):
    return run_main("titra.stress", run, argv)


if __name__ == "__main__":
    sys.exit(main())
