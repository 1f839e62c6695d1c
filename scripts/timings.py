import os
import re
import resource
import subprocess
import sys
from pathlib import Path

BENCHES = (
    ("signoff/titra.toml", "sparam"), ("signoff/titra.toml", "kick"), ("signoff/titra.toml", "sweep"),
    ("signoff/titra.toml", "stress"), ("signoff/titra.toml", "quiescent"), ("signoff/titra.toml", "detector"),
    ("signoff/titra.toml", "readout"), ("signoff/titra.toml", "readout_dc"), ("signoff/titra.toml", "model"),
    ("signoff/titra.toml", "logic"), ("signoff/titra.toml", "flow"), ("signoff/titra.toml", "pushing"),
    ("signoff/titra.toml", "loop"), ("signoff/titra.toml", "load_scan"), ("signoff/titra.toml", "enable"), ("signoff/titra_output_stage.toml", "stage"),
    ("signoff/titra_driver.toml", "driver"), ("signoff/titra_crossing.toml", "stress"),
    ("signoff/titra_crossing.toml", "readout"),
)
OWN_CORNER = {("signoff/titra.toml", "quiescent"): "ss_cold", ("signoff/titra.toml", "readout_dc"): "ss_cold",
              ("signoff/titra.toml", "load_scan"): "ff_hot"}
# CPU seconds a run that the plan budgets; the stage is a quarter of the drawn block's 7 minutes,
# and the driver's AC run is budgeted like sparam. The plan calls the pushing, DC readout and
# loop benches short and gives them no figure.
PLANNED = {"sparam": 20, "kick": 30, "sweep": 240, "stress": 40, "quiescent": 20, "detector": 60, "readout": 200,
           "model": 300, "logic": 20, "flow": 300, "stage": 105, "driver": 20}
BEGIN = {
    "bench": "<!-- bench times: written by scripts/timings.py bench; do not edit by hand -->",
    "ci": "<!-- ci time: written by scripts/timings.py ci; do not edit by hand -->",
}
END = {"bench": "<!-- end bench times -->", "ci": "<!-- end ci time -->"}


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "an uncommitted tree"


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def judged(output):
    """True where signoff sim ran the bench and only judged a row missed, as a pending row is."""
    rows = [line for line in output.splitlines() if line.startswith("row ")]
    return bool(rows) and all(re.match(r"row \S+, (met|missed)\b", line) for line in rows)


def bench_rows():
    rows = []
    for config, bench in BENCHES:
        before = child_cpu()
        # a configuration without a tt corner runs at its own corners, and a bench whose rows sit
        # at one other corner runs there, since at tt signoff judges those rows against limits
        # that are set for that corner
        if "crossing" in config:
            corner = []
        elif (config, bench) in OWN_CORNER:
            corner = ["--corner", OWN_CORNER[(config, bench)]]
        else:
            corner = ["--corner", "tt"]
        result = subprocess.run(["signoff", "sim", config, bench, *corner], capture_output=True, text=True)
        if result.returncode != 0 and not judged(result.stdout):
            raise SystemExit(f"scripts/timings.py: signoff sim {bench} failed:\n{result.stdout}{result.stderr}")
        cpu = child_cpu() - before
        folder = Path("build/signoff") / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
        runs = len([entry for entry in folder.iterdir() if entry.is_dir()])
        if runs == 0:
            raise SystemExit(f"scripts/timings.py: no runs found in {folder}")
        planned = PLANNED.get(bench, "none")
        rows.append(f"| {Path(config).stem} | {bench} | {runs} | {cpu:.0f} | {cpu / runs:.0f} | {planned} |")
    return [
        f"CPU time of `signoff sim CONFIG BENCH --corner tt` on commit {commit()}, "
        f"one bench at a time. The runs are every tt run of the bench's "
        "rows, mismatch samples included, for quiescent and readout_dc every ss_cold run, where their "
        "mismatch rows sit, for load_scan every ff_hot run, and for titra_crossing the runs at its corners.",
        "",
        "| configuration | bench | runs | CPU s | CPU s a run | planned CPU s a run |",
        "| --- | --- | --- | --- | --- | --- |",
        *rows,
    ]


def ci_rows(log):
    text = Path(log).read_text().strip().splitlines()
    match = re.fullmatch(r"wall ([0-9.]+)(?: user ([0-9.]+) sys ([0-9.]+))?", text[-1].strip()) if text else None
    if not match:
        raise SystemExit(f"scripts/timings.py: {log} does not end in 'wall SECONDS' or 'wall S user S sys S'")
    minutes = float(match.group(1)) / 60
    line = (f"A whole `bash .ci/run` in a fresh clone of commit {commit()} with an empty HOME took "
            f"{minutes:.1f} minutes of wall time on {os.cpu_count()} cores")
    if match.group(2) is None:
        return [line + ", timed with `/usr/bin/time -f 'wall %e'`."]
    cpu = (float(match.group(2)) + float(match.group(3))) / 60
    return [line + f" and {cpu:.0f} CPU minutes, user and system, timed with "
            "`/usr/bin/time -f 'wall %e user %U sys %S'`."]


def write(readme, part, lines):
    text = Path(readme).read_text()
    if BEGIN[part] not in text or END[part] not in text:
        raise SystemExit(f"scripts/timings.py: {readme} has no {part} markers")
    head, rest = text.split(BEGIN[part], 1)
    _, tail = rest.split(END[part], 1)
    Path(readme).write_text(head + BEGIN[part] + "\n" + "\n".join(lines) + "\n" + END[part] + tail)


def main(argv):
    if len(argv) == 1 and argv[0] == "bench":
        write("README.md", "bench", bench_rows())
    elif len(argv) == 2 and argv[0] == "ci":
        write("README.md", "ci", ci_rows(argv[1]))
    else:
        raise SystemExit("usage: python3 scripts/timings.py bench | ci LOG")


if __name__ == "__main__":
    main(sys.argv[1:])
