import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/titra.toml"
BENCH = "readout_dc"
CURRENTS = ("main", "aux", "drv")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class YieldError(RuntimeError):
    pass


def read_figures(path):
    """Figures that the readout measurement printed in one draw's post log."""
    if not path.is_file():
        raise YieldError(f"{path}: no post log")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise YieldError(f"{path}: '{line.strip()}' is not a number") from None
    needed = ["errors"] + [f"current_ma_{name}" for name in CURRENTS] + [f"current_sim_ma_{name}" for name in CURRENTS]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise YieldError(f"{path}: no {', '.join(missing)}")
    return figures


def worst_current(figures):
    """The current read furthest from its simulated value, and that signed error in percent."""
    errors = {
        name: 100.0 * (figures[f"current_ma_{name}"] - figures[f"current_sim_ma_{name}"])
        / figures[f"current_sim_ma_{name}"]
        for name in CURRENTS
    }
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def summarize(draws):
    if not draws:
        raise YieldError("no draws to summarize")
    failing = [(label, figures) for label, figures in draws if figures["errors"] > 0]
    lines = [f"draws = {len(draws)}", f"passing = {len(draws) - len(failing)}"]
    for name in CURRENTS:
        errors = [100.0 * (f[f"current_ma_{name}"] - f[f"current_sim_ma_{name}"]) / f[f"current_sim_ma_{name}"]
                  for _, f in draws]
        mean = sum(errors) / len(errors)
        sigma = (sum((e - mean) ** 2 for e in errors) / max(len(errors) - 1, 1)) ** 0.5
        lines.append(f"{name}: mean {mean:+.2f}%, sigma {sigma:.2f}%, worst {max(errors, key=abs):+.2f}%")
    for label, figures in failing:
        name, error = worst_current(figures)
        lines.append(f"failing {label}: {int(figures['errors'])} errors, worst {name} {error:+.2f}%")
    return lines


def main():
    parser = argparse.ArgumentParser(description="readout yield over many mismatch draws")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", args.corner,
               "--samples", str(args.samples), "--seed", str(args.seed)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if "mismatch:" not in result.stdout:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"scripts/readout_yield.py: '{' '.join(command)}' printed no mismatch run")
    folder = ROOT / "build" / "signoff" / f"titra.sim.{BENCH}" / "spec" / BENCH
    runs = sorted(folder.glob(f"{args.corner}_sample_*"))
    if len(runs) != args.samples:
        raise SystemExit(f"scripts/readout_yield.py: {len(runs)} draw folders in {folder}, not {args.samples}")
    try:
        draws = [(run.name, read_figures(run / "post.log")) for run in runs]
        lines = summarize(draws)
    except YieldError as error:
        raise SystemExit(f"scripts/readout_yield.py: {error}")
    print(f"{' '.join(command)}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
