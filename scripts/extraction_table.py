import argparse
import csv
import sys
from pathlib import Path

MARKER = "<!-- extraction{}: written by scripts/extraction_table.py from two signoff runs; do not edit by hand -->"
END = "<!-- end extraction{} -->"
# rows and what the extracted run holds, by configuration
BLOCKS = {
    "titra": (
        (("gain", "gain", "dB"), ("p1db", "P1dB", "dBm"), ("am_pm", "AM-PM", "deg"),
         ("drain_efficiency", "drain efficiency", "%")),
        "The extracted netlists are the output stage and the driver as drawn, each with its wiring "
        "capacitance, inside the whole amplifier.",
    ),
    "titra_driver": (
        (("driver_gain", "driver gain", "dB"), ("driver_peak", "driver gain peak", "GHz")),
        "The schematic run takes the driver and its output-stage load from their schematics, and the "
        "extracted run takes both as drawn, with their wiring capacitance.",
    ),
}
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


class TableError(Exception):
    pass


def read_values(path, rows):
    """Figure of each row at each plain corner, from a signoff values.csv.

    signoff labels a figure schematic while any block of the run is a schematic, so the two
    runs are told apart by the caller, never by that label.
    """
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            entries = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise TableError(f"{path}: file not found") from None
    if not entries or not {"row", "where", "value"} <= set(entries[0]):
        raise TableError(f"{path}: no row, where and value columns")
    values = {}
    for entry in entries:
        if entry["where"] not in CORNERS:
            continue
        key = (entry["row"], entry["where"])
        if key in values:
            raise TableError(f"{path}: row {entry['row']} at {entry['where']} appears twice")
        values[key] = float(entry["value"])
    for row, _, _ in rows:
        for corner in CORNERS:
            if (row, corner) not in values:
                raise TableError(f"{path}: no value of {row} at {corner}")
    return values


def table(schematic, extracted, schematic_run, extracted_run, block="titra"):
    rows, what = BLOCKS[block]
    lines = [
        f"Schematic figures from {schematic_run}, extracted figures from {extracted_run}. {what}",
        "",
        "| figure | corner | schematic | extracted | change | unit |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for row, name, unit in rows:
        for corner in CORNERS:
            before, after = schematic[(row, corner)], extracted[(row, corner)]
            lines.append(f"| {name} | {corner} | {before:.2f} | {after:.2f} | {after - before:+.2f} | {unit} |")
    return lines


def write(readme, lines, block="titra"):
    suffix = "" if block == "titra" else f" {block}"
    begin, end = MARKER.format(suffix), END.format(suffix)
    text = Path(readme).read_text(encoding="utf-8")
    if begin not in text or end not in text:
        raise TableError(f"{readme}: no extraction markers for {block}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    Path(readme).write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail, encoding="utf-8")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 scripts/extraction_table.py")
    parser.add_argument("--schematic", required=True, help="values.csv of a run with --schematic")
    parser.add_argument("--extracted", required=True, help="values.csv of a run on the drawn stage")
    parser.add_argument("--schematic-run", required=True, help="the command and commit of the schematic run")
    parser.add_argument("--extracted-run", required=True, help="the command and commit of the extracted run")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--block", choices=sorted(BLOCKS), default="titra")
    args = parser.parse_args(argv)
    try:
        rows = BLOCKS[args.block][0]
        lines = table(read_values(args.schematic, rows), read_values(args.extracted, rows),
                      args.schematic_run, args.extracted_run, args.block)
        write(args.readme, lines, args.block)
    except (TableError, ValueError) as error:
        print(f"scripts/extraction_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
