import csv
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: written by scripts/results_table.py from a signoff report; do not edit by hand -->"
END = "<!-- end results -->"
KIND = {"schematic": "schematic", "configured": "extracted", "c": "extracted", "rc": "extracted", "layout": "extracted"}
WORDS = {"pass": "met", "fail": "missed", "error": "could not be judged"}
FAULT_WORDS = {"pass": "caught", "fail": "not caught", "error": "could not be run"}
STRETCH_NOTE = re.compile(r"stretch row (\S+), ([^:]+): ")


class ReportError(Exception):
    pass


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


# the decoder's figures come from its own logic runs, which signoff labels as configured
LOGIC_SOURCES = {"logic.": "RTL and mapped netlist", "flow.": "routed decoder"}


def source_of(row, values):
    if row["figure"].startswith("model."):
        return "model"
    for prefix, source in LOGIC_SOURCES.items():
        if row["figure"].startswith(prefix):
            return source
    kinds = sorted({KIND.get(entry["netlist"], entry["netlist"]) for entry in values})
    return ", ".join(kinds)


def commit(root):
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        return "an uncommitted tree"
    state = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    return f"commit {result.stdout.strip()}" + (" with uncommitted changes" if state.stdout.strip() else "")


def spec_check(report):
    check = report.get("checks", {}).get("spec")
    if not isinstance(check, dict) or "items" not in check:
        raise ReportError("the report has no spec check; run the whole signoff configuration")
    items = {item["name"]: item for item in check["items"]}
    stretch = {}
    for note in check.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match.group(1)] = match.group(2)
    return items, stretch


def status_of(row, items, stretch, values):
    """The row's status in signoff's words, with the item's open reason turned into 'pending'."""
    name = row["name"]
    if row.get("stretch"):
        if name not in stretch:
            raise ReportError(f"the report's spec check has no note on the stretch row {name}")
        return f"{stretch[name]} (stretch)"
    if name not in items:
        raise ReportError(f"the report's spec check has no item {name}")
    item = items[name]
    if "pending" in item:
        return "pending"
    if item["status"] not in WORDS:
        raise ReportError(f"item {name} has the unknown status '{item['status']}'")
    if not values:
        return "not measured"
    word = WORDS[item["status"]]
    if item["status"] != "error" and any(entry["netlist"] == "schematic" for entry in values):
        word += " on the schematic"
    return word


def worst_of(row, report, values):
    """signoff's worst value of the row and the condition where the run gave it."""
    name = row["name"]
    figures = report.get("figures", {})
    key = next((key for key in (f"spec.{name}", f"spec.{name}.schematic") if key in figures), None)
    if key is None:
        raise ReportError(f"the report has values for {name} and no figure spec.{name}")
    value = float(figures[key])
    where = [entry["where"] for entry in values if math.isclose(float(entry["value"]), value, rel_tol=1e-9)]
    if not where:
        raise ReportError(f"no value of {name} in values.csv equals its figure {value:g}")
    return value, where[0]


def fault_lines(report):
    """signoff's finding on each planted fault, cut at its first semicolon."""
    check = report.get("checks", {}).get("faults")
    if not isinstance(check, dict) or not check.get("items"):
        return []
    lines = [
        "",
        "Each planted fault, as signoff ran it on a patched copy of the project, with its finding up to the first "
        "semicolon.",
        "",
        "| fault | status | finding |",
        "| --- | --- | --- |",
    ]
    for item in check["items"]:
        if item.get("status") not in FAULT_WORDS:
            raise ReportError(f"fault {item.get('name')} has the unknown status '{item.get('status')}'")
        finding = item.get("text", "").split("; ")[0].replace("|", "/")
        lines.append(f"| {item['name']} | {FAULT_WORDS[item['status']]} | {finding} |")
    return lines


# figures that the benches print beside the rows, given by corner under a configuration's table
PRINTED = {
    "titra": [
        ("sweep", "driver_drop_db", "driver gain drop at the whole amplifier's P1dB", "dB"),
        ("pushing", "sideband_11mhz_dbc", "supply pushing sideband, 11 MHz tone", "dBc"),
        ("pushing", "sideband_20mhz_dbc", "supply pushing sideband, 20 MHz tone", "dBc"),
        ("pushing", "sideband_42p5mhz_dbc", "supply pushing sideband, 42.5 MHz tone", "dBc"),
        ("pushing", "sideband_82mhz_dbc", "supply pushing sideband, 82 MHz tone (aim -42, no row)", "dBc"),
    ],
}
PRINTED_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
PRINTED_LINE = re.compile(r"^(\w+) = (\S+)$")


def printed(folder, bench, name, corner):
    """A figure as the bench's script printed it in the run folder of one corner."""
    path = folder / "spec" / bench / corner / "post.log"
    if not path.exists():
        raise ReportError(f"{path} is missing")
    found = []
    for line in path.read_text().splitlines():
        match = PRINTED_LINE.match(line.strip())
        if match and match.group(1) == name:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ReportError(f"{path}: {name} reads '{match.group(2)}', not a number")
            found.append(value)
    if len(found) != 1:
        raise ReportError(f"{path}: {name} is printed {len(found)} times, not once")
    return found[0]


def printed_lines(folder, config):
    figures = PRINTED.get(Path(config).stem, [])
    if not figures:
        return []
    lines = [
        "",
        "Figures that the benches of the same run print beside the rows, at each corner.",
        "",
        "| figure | unit | " + " | ".join(PRINTED_CORNERS) + " |",
        "| --- | --- | " + " | ".join("---" for _ in PRINTED_CORNERS) + " |",
    ]
    for bench, name, words, unit in figures:
        values = [f"{printed(folder, bench, name, corner):.2f}" for corner in PRINTED_CORNERS]
        lines.append(f"| {words} | {unit} | " + " | ".join(values) + " |")
    return lines


# rows whose figure at each corner the README gives beside the worst
BY_CORNER = {
    "titra": [
        ("off_current", "off-state current, reference off", "uA"),
        ("turn_on_switched_reference", "turn-on, reference switched with pa_en", "ns"),
        ("turn_on_reference_left_on", "turn-on, reference left on", "ns"),
        ("turn_off", "turn-off to 30 dB of isolation", "ns"),
        ("power_down_isolation", "isolation at saturation drive", "dB"),
    ],
}


def by_corner_lines(found, config):
    rows = BY_CORNER.get(Path(config).stem, [])
    if not rows:
        return []
    lines = [
        "",
        "Power-down figures of the same run at each corner.",
        "",
        "| figure | unit | " + " | ".join(PRINTED_CORNERS) + " |",
        "| --- | --- | " + " | ".join("---" for _ in PRINTED_CORNERS) + " |",
    ]
    for name, words, unit in rows:
        values = []
        for corner in PRINTED_CORNERS:
            entries = [entry for entry in found.get(name, []) if entry["where"].split()[0] == corner]
            if len(entries) != 1:
                raise ReportError(f"row {name} has {len(entries)} values at {corner}, not one")
            values.append(f"{float(entries[0]['value']):.4g}")
        lines.append(f"| {words} | {unit} | " + " | ".join(values) + " |")
    return lines


def markers(config):
    """The README markers of a configuration's table; signoff/titra.toml keeps the plain ones."""
    name = Path(config).stem
    if name == "titra":
        return BEGIN, END
    return BEGIN.replace("<!-- results:", f"<!-- results {name}:"), END.replace("end results", f"end results {name}")


def table(limits, report_path, values_path, config="signoff/titra.toml"):
    report = json.loads(report_path.read_text())
    items, stretch = spec_check(report)
    with values_path.open(newline="") as handle:
        found = {}
        for entry in csv.DictReader(handle):
            found.setdefault(entry["row"], []).append(entry)
    when = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    lines = [
        f"Figures from `signoff run{' --release' if report.get('release') else ''} {config}` on {commit(report_path.parents[3])}, finished {when:%Y-%m-%d %H:%M} UTC, "
        f"verdict {report['verdict']}. Each worst value is signoff's, taken over every corner, condition and sample "
        "that the row names, and each status is the one that signoff's report gives the row.",
        "",
        "| row | limit | worst | unit | where | from | status |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row in limits["spec"]:
        values = found.get(row["name"], [])
        if values:
            value, where = worst_of(row, report, values)
            cells = [f"{value:.4g}", row.get("unit", ""), where, source_of(row, values)]
        else:
            cells = ["", row.get("unit", ""), "", ""]
        status = status_of(row, items, stretch, values)
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    return lines + printed_lines(report_path.parent, config) + by_corner_lines(found, config) + fault_lines(report)


def main(readme, limits_path, build, config="signoff/titra.toml"):
    # several files, with commas between them, give the locked rows and then the project's own
    rows = []
    for path in str(limits_path).split(","):
        names = {row["name"] for row in rows}
        rows += [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row["name"] not in names]
    limits = {"spec": rows}
    folder = Path(build)
    for needed in (folder / "report.json", folder / "spec" / "values.csv"):
        if not needed.exists():
            raise SystemExit(f"scripts/results_table.py: {needed} is missing; run signoff first")
    try:
        lines = table(limits, folder / "report.json", folder / "spec" / "values.csv", config)
    except ReportError as error:
        raise SystemExit(f"scripts/results_table.py: {folder / 'report.json'}: {error}") from None
    begin, end = markers(config)
    text = Path(readme).read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"scripts/results_table.py: {readme} has no results markers for {config}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    Path(readme).write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: python3 scripts/results_table.py README LIMITS[,LIMITS] BUILD_FOLDER [CONFIG]")
    main(*sys.argv[1:])
