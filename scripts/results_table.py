import csv
import datetime
import json
import subprocess
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: written by scripts/results_table.py from a signoff report; do not edit by hand -->"
END = "<!-- end results -->"
KIND = {"schematic": "schematic", "c": "extracted", "rc": "extracted", "layout": "extracted"}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def worst(row, values):
    numbers = [(float(entry["value"]), entry["where"]) for entry in values]
    if "min" in row:
        return min(numbers)
    return max(numbers)


def source_of(row, values):
    if row["figure"].startswith("model."):
        return "model"
    kinds = sorted({KIND.get(entry["netlist"], entry["netlist"]) for entry in values})
    return ", ".join(kinds)


def commit(root):
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        return "an uncommitted tree"
    state = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    return f"commit {result.stdout.strip()}" + (" with uncommitted changes" if state.stdout.strip() else "")


def table(limits, report_path, values_path, pending_path):
    report = json.loads(report_path.read_text())
    with values_path.open(newline="") as handle:
        found = {}
        for entry in csv.DictReader(handle):
            found.setdefault(entry["row"], []).append(entry)
    pending = {}
    for line in pending_path.read_text().splitlines():
        if line.startswith("titra:spec:"):
            key, _, reason = line.partition(" ")
            pending[key.split(":")[2]] = reason.strip()
    when = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    lines = [
        f"Figures from `signoff run signoff/titra.toml` on {commit(report_path.parents[3])}, finished {when:%Y-%m-%d %H:%M} UTC, "
        f"verdict {report['verdict']}. Each worst value is taken over every corner, condition and sample "
        "that the row names.",
        "",
        "| row | limit | worst | unit | where | from | status |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row in limits["spec"]:
        name = row["name"]
        values = found.get(name, [])
        kind = "stretch" if row.get("stretch") else ""
        if values:
            value, where = worst(row, values)
            met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
            status = "met" if met else "missed"
            cells = [f"{value:.4g}", row.get("unit", ""), where, source_of(row, values)]
        else:
            status = "pending" if name in pending else "not measured"
            cells = ["", row.get("unit", ""), "", ""]
        if kind:
            status = f"{status} (stretch)"
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    return lines


def main(readme, limits_path, build):
    limits = tomllib.loads(Path(limits_path).read_text())
    folder = Path(build)
    for needed in (folder / "report.json", folder / "spec" / "values.csv"):
        if not needed.exists():
            raise SystemExit(f"scripts/results_table.py: {needed} is missing; run signoff first")
    lines = table(limits, folder / "report.json", folder / "spec" / "values.csv", Path("signoff/pending"))
    text = Path(readme).read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"scripts/results_table.py: {readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    Path(readme).write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 scripts/results_table.py README LIMITS BUILD_FOLDER")
    main(*sys.argv[1:])
