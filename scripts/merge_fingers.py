import argparse
import re
import sys
from collections import OrderedDict

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


class NetlistError(Exception):
    pass


def parameters(fields, line_number):
    values = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"line {line_number}: '{field}' is not NAME=VALUE")
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {line_number}: '{field}' is not a number") from None
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in values:
            raise NetlistError(f"line {line_number}: transistor without {name}")
    return values


def schematic_devices(lines):
    """Name and drain of each schematic transistor, by model, gate and its two diffusion nets."""
    devices = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and MOSFET.match(fields[5]):
            name, drain, gate, source, _, model = fields[:6]
            key = (model, gate, tuple(sorted((drain, source))))
            if key in devices:
                raise NetlistError(f"schematic: {name} and {devices[key][0]} join the same nets")
            devices[key] = (name, drain)
    return devices


def merge(lines, schematic):
    """Parallel fingers of one transistor merged into one device with nf fingers.

    Fingers are parallel when they share model, gate, body, length and finger width and join
    the same two diffusion nets in either order. Each diffusion net keeps the sum of its
    fingers' junction areas and perimeters, so the merged device has the extracted junctions.
    The merged device takes the schematic device's name and its choice of drain, because the
    benches probe devices by name and the voltage ratings differ between drain and source.
    """
    groups = OrderedDict()
    head, tail = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and MOSFET.match(fields[5]) and "=" not in fields[5]:
            name, drain, gate, source, body, model = fields[:6]
            values = parameters(fields[6:], number)
            unknown = set(values) - {"w", "l", "ad", "as", "pd", "ps", "nf", "m"}
            if unknown or values.get("nf", 1) != 1 or values.get("m", 1) != 1:
                raise NetlistError(f"line {number}: {name} is not a plain single finger")
            key = (model, gate, body, values["l"], values["w"], tuple(sorted((drain, source))))
            group = groups.setdefault(key, {"count": 0, "area": {}, "perimeter": {}})
            group["count"] += 1
            for net, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
                group["area"][net] = group["area"].get(net, 0.0) + area
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + perimeter
        elif groups:
            tail.append(line)
        else:
            head.append(line)
    if not groups:
        raise NetlistError("no transistor found")
    merged = []
    for (model, gate, body, length, width, nets), group in groups.items():
        if (model, gate, nets) not in schematic:
            raise NetlistError(f"no schematic {model} with gate {gate} joins {nets[0]} and {nets[1]}")
        name, drain = schematic[(model, gate, nets)]
        source = nets[1] if drain == nets[0] else nets[0]
        count = group["count"]
        # a finger with both diffusions on one net holds both sides' sums under that net
        share = 0.5 if drain == source else 1.0
        merged.append(
            f"{name} {drain} {gate} {source} {body} {model} w={width * count:g} l={length:g} nf={count} "
            f"ad={share * group['area'][drain]:.6g} as={share * group['area'][source]:.6g} "
            f"pd={share * group['perimeter'][drain]:.6g} ps={share * group['perimeter'][source]:.6g}"
        )
    return head + merged + tail


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 scripts/merge_fingers.py")
    parser.add_argument("schematic", help="the cell's schematic")
    parser.add_argument("input", help="flat netlist extracted by Magic")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.schematic, encoding="utf-8") as handle:
            schematic = schematic_devices(handle.read().splitlines())
        with open(args.input, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
        text = "\n".join(merge(lines, schematic)) + "\n"
    except (OSError, NetlistError) as error:
        print(f"scripts/merge_fingers.py: {args.input}: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
