import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCHES = ("sparam", "sweep", "quiescent")
ROWS = (
    ("gain", "small-signal gain at 2.45 GHz", "dB"),
    ("p1db", "output 1 dB compression", "dBm"),
    ("am_pm", "AM-PM up to compression", "deg"),
    ("drain_efficiency", "drain efficiency at compression", "%"),
    ("quiescent_power", "quiescent supply power", "mW"),
)


def simulate(config, bench):
    # The mismatch rows belong to ss_cold, so their samples are left out rather than judged at tt.
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"scripts/typical.py: '{' '.join(command)}' failed")
    return bench


def values(config, bench):
    name = Path(config).stem
    path = Path("build/signoff") / f"{name}.sim.{bench}" / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"scripts/typical.py: {path} was not written")
    with path.open(newline="") as handle:
        return {row["row"]: row for row in csv.DictReader(handle)}


def main(config):
    with ThreadPoolExecutor(max_workers=len(BENCHES)) as pool:
        list(pool.map(lambda bench: simulate(config, bench), BENCHES))
    found = {}
    for bench in BENCHES:
        found.update(values(config, bench))
    print("TITRA at tt (1.8 V, 3.3 V, 27 C), schematic transistors")
    print(f"{'figure':34s} {'value':>10s}  unit")
    missing = []
    for row, label, unit in ROWS:
        entry = found.get(row) or found.get(f"{row}/schematic")
        if entry is None or entry["value"] == "":
            missing.append(row)
            print(f"{label:34s} {'missing':>10s}  {unit}")
            continue
        print(f"{label:34s} {float(entry['value']):10.2f}  {unit}")
    if missing:
        raise SystemExit(f"scripts/typical.py: no value for {', '.join(missing)}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 scripts/typical.py CONFIG")
    main(sys.argv[1])
