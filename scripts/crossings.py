import argparse
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from project_copy import copy_project

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/titra_crossings.toml"
OUT = "build/crossings"

AMPLIFIER_CROSSINGS = ("ss_cold", "ff_hot_low_supply", "ss_cold_passives_low", "ff_hot_passives_high")
MIRROR_CROSSINGS = ("sf", "fs")
# shortest benches of each block: driver and output stage, bias and mux, detector, common-mode stability
BENCHES = {
    "sparam": AMPLIFIER_CROSSINGS,
    "sweep": AMPLIFIER_CROSSINGS,
    "stress": AMPLIFIER_CROSSINGS,
    "quiescent": AMPLIFIER_CROSSINGS + MIRROR_CROSSINGS,
    "readout": AMPLIFIER_CROSSINGS + MIRROR_CROSSINGS,
    "detector": AMPLIFIER_CROSSINGS,
    "kick": AMPLIFIER_CROSSINGS,
}


class CrossingError(RuntimeError):
    pass


def load(path, base):
    with open(base / path, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    specs, corners = [], []
    for name in [included] if isinstance(included, str) else included:
        more_specs, more_corners = load(name, base)
        specs += more_specs
        corners += more_corners
    return specs + data.get("spec", []), corners + data.get("corner", [])


def describe(corner):
    parts = [corner["process"], f"{corner['vdd']:g} V"]
    if "vdd_pa" in corner.get("params", {}):
        parts.append(f"vdd_pa {corner['params']['vdd_pa']:g} V")
    parts.append(f"{corner['temp']:g} C")
    if "res" in corner:
        parts.append(f"res {corner['res']}, cap {corner['cap']}")
    else:
        parts.append("res and cap nominal")
    return ", ".join(parts)


ROW_LINE = re.compile(r"row (\S+), ([^:]+): (.*)$")


def simulate(crossing, benches, out, jobs):
    """signoff's own line for every row that the benches feed at one crossing."""
    folder = f"build/{crossing}"
    command = ["signoff", "sim", CONFIG, *benches, "--corner", crossing,
               "--samples", "0", "-j", str(jobs), "--out", folder]
    print(" ".join(command), flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT / out / "project", capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / out / f"{crossing}.log").write_text(result.stdout + result.stderr)
    rows = []
    for line in result.stdout.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            rows.append(match.groups())
    if not rows:
        raise CrossingError(f"signoff sim printed no row at {crossing}; see {out}/{crossing}.log")
    return rows, result.returncode, seconds


def markdown(header, lines):
    text = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/crossings.py")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    # every bench runs in one copy taken now, so that edits made meanwhile reach none of them
    (ROOT / args.out).mkdir(parents=True, exist_ok=True)
    copy_project(ROOT / args.out / "project")
    print(f"crossings run in {args.out}/project", flush=True)

    specs, corners = load(CONFIG, ROOT / args.out / "project")
    typical_only = {spec["name"] for spec in specs if spec.get("corners") == ["tt"]}
    by_name = {corner["name"]: corner for corner in corners}
    unknown = sorted({name for crossings in BENCHES.values() for name in crossings} - set(by_name))
    if unknown:
        raise CrossingError(f"{CONFIG} defines no corner {', '.join(unknown)}")

    crossings = list(AMPLIFIER_CROSSINGS + MIRROR_CROSSINGS)
    table, timing, missed = [], [], []
    start = time.monotonic()
    for crossing in crossings:
        benches = [bench for bench, names in BENCHES.items() if crossing in names]
        rows, code, seconds = simulate(crossing, benches, args.out, args.jobs)
        for name, status, text in rows:
            table.append((crossing, name, status, text))
            # rows set at tt only are run here for information, so their misses are not misses here
            if status.startswith("missed") and name not in typical_only:
                missed.append(f"{crossing} {name}")
        if code != 0 and not any(status.startswith("missed") for _, status, _ in rows):
            raise CrossingError(f"signoff sim exited {code} at {crossing} with no row missed; see {args.out}/{crossing}.log")
        timing.append((crossing, ", ".join(benches), f"{seconds:.0f}"))
    total = time.monotonic() - start

    report = [
        "Crossings",
        "",
        markdown(("crossing", "process, supplies, temperature, passives"),
                 [(name, describe(by_name[name])) for name in crossings]),
        "",
        "Rows as signoff sim judged them at each crossing, on the drawn output stage, no mismatch samples",
        "",
        markdown(("crossing", "row", "signoff's status", "signoff's figure"), table),
        "",
        f"Wall time, {args.jobs} simulations at a time",
        "",
        markdown(("crossing", "benches", "wall s"), timing + [("all", "", f"{total:.0f}")]),
    ]
    if missed:
        report += ["", "Missed: " + "; ".join(missed) + "."]
    text = "\n".join(report)
    (ROOT / args.out / "table.md").write_text(text + "\n")
    print(text)
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError, ValueError, KeyError) as error:
        sys.exit(f"scripts/crossings.py: {error}")
