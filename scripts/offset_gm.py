import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from project_copy import copy_project
from titra import rawfile, sweep

CONFIG = "signoff/titra.toml"
CORNERS = ("tt", "ff_hot")
OUTPUT_STAGE = Path("cells/titra_output_stage.spice")
WORK = Path("build/offset_gm")
RUN_OUT = "build/sweep"
STEP_NS = 50.0
WINDOW_NS = 20.0
DROOP_BACKOFF_DB = 10.0
# figures that the bench's own post script also prints, compared to catch a drift between the two readings
AGREEMENT = ("p1db_dbm", "ampm_deg")
AGREEMENT_TOLERANCE = 1e-3


class OffsetGmError(RuntimeError):
    pass




def instance_fields(line):
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x"):
        return fields, None
    for index, field in enumerate(fields):
        if field.lower().startswith("sky130_fd_pr__"):
            return fields, index
    return fields, None


def hold_auxiliary_off(path):
    """Tie the auxiliary pair's gates to vss, keeping its level shift and gate feeds."""
    lines = path.read_text().splitlines(keepends=True)
    auxiliary_gates = set()
    for line in lines:
        fields, model = instance_fields(line)
        if model is None or "res_" not in fields[model].lower():
            continue
        ends = [net.lower() for net in fields[1:3]]
        if "vb_aux" in ends:
            auxiliary_gates.add(ends[1 - ends.index("vb_aux")])
    if len(auxiliary_gates) < 2:
        raise OffsetGmError(f"{path}: found {len(auxiliary_gates)} gate feeds from vb_aux, expected one a side")

    tied = set()
    for number, line in enumerate(lines):
        fields, model = instance_fields(line)
        if model is None or "fet" not in fields[model].lower() or model < 5:
            continue
        gate = fields[2].lower()
        if gate in auxiliary_gates:
            fields[2] = "vss"
            lines[number] = " ".join(fields) + "\n"
            tied.add(gate)
    untied = sorted(auxiliary_gates - tied)
    if untied:
        raise OffsetGmError(f"{path}: no transistor is gated from {', '.join(untied)}")
    path.write_text("".join(lines))
    return sorted(auxiliary_gates)


def simulate(folder, log):
    # both cases run on the schematic, since the copy holds the auxiliary pair off there
    command = ["signoff", "sim", CONFIG, "sweep", "--corner", ",".join(CORNERS), "--schematic",
               "--samples", "0", "-j", "2", "--out", RUN_OUT]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    # a missed row or a failed post script also exits non-zero, so each run's raw file is what counts
    for corner in CORNERS:
        raw = folder / RUN_OUT / "spec" / "sweep" / corner / "sweep.raw"
        if not raw.exists():
            raise OffsetGmError(f"'{' '.join(command)}' in {folder} wrote no {raw.name} at {corner} "
                                f"(exit {result.returncode}); see {log}")


def supply_volts(run_folder):
    deck = (run_folder / "run.sp").read_text()
    match = re.search(r"^\.param\s+vdd_pa\s*=\s*(\S+)", deck, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise OffsetGmError(f"{run_folder / 'run.sp'}: no vdd_pa parameter")
    return float(match.group(1))


def sweep_figures(steps):
    """P1dB, AM-PM and reference gain by the bench's rule, or from the lowest step where that rule cannot apply.

    The bench takes its reference gain from steps at least 20 dB below P1dB. With the auxiliary pair
    held off, P1dB can fall so low that the lowest step lies closer than that, and the reference is
    then the lowest step's gain alone.
    """
    pout, gain = steps.pout_dbm, steps.gain_db
    reference = float(gain[0])
    below = np.nonzero(gain <= reference - sweep.COMPRESSION_DB)[0]
    if below.size == 0 or below[0] == 0:
        raise OffsetGmError(f"gain never falls {sweep.COMPRESSION_DB:g} dB below the lowest step's")
    k = int(below[0])
    position = k - 1 + (gain[k - 1] - (reference - sweep.COMPRESSION_DB)) / (gain[k - 1] - gain[k])
    p1db = sweep._at(pout, position)
    backoff = p1db - float(pout[0])
    if backoff >= sweep.REFERENCE_BACKOFF_DB:
        results, position = sweep.figures(steps)
        results["lowest_step_below_db"] = results["p1db_dbm"] - float(pout[0])
        results["reference"] = "bench rule"
        return results, position

    start = sweep._rise_position(pout, p1db - sweep.AMPM_SPAN_DB, position)
    if start is None:
        raise OffsetGmError(f"no step lies {sweep.AMPM_SPAN_DB:g} dB below P1dB")
    phases = [sweep._at(steps.phase_deg, start), sweep._at(steps.phase_deg, position)]
    phases += [float(steps.phase_deg[k]) for k in range(len(steps.phase_deg)) if start < k < position]
    return {"p1db_dbm": p1db, "ampm_deg": max(phases) - min(phases), "gain_db": reference,
            "lowest_step_below_db": backoff, "reference": "lowest step"}, position


def measure(run_folder):
    plot = rawfile.read(run_folder / "sweep.raw")
    time = plot.scale
    count = int(round(time[-1] / (STEP_NS * 1e-9)))
    if count < 2 or abs(time[-1] - count * STEP_NS * 1e-9) > 0.01 * STEP_NS * 1e-9:
        raise OffsetGmError(f"{run_folder}: sweep of {time[-1] * 1e9:.3f} ns is not a whole number of {STEP_NS:g} ns steps")
    steps = sweep.measure_steps(time, rawfile.evaluate(plot, "v(s0)"), rawfile.evaluate(plot, "v(load)"),
                                rawfile.evaluate(plot, "i(vpa)"), supply_volts(run_folder),
                                count, STEP_NS, WINDOW_NS)
    results, position = sweep_figures(steps)

    # droop at 10 dB below P1dB, read on the rising part of the sweep below compression
    last = int(np.floor(position)) + 1
    pout = steps.pout_dbm[:last]
    gain = steps.gain_db[:last]
    level = results["p1db_dbm"] - DROOP_BACKOFF_DB
    if np.any(np.diff(pout) <= 0):
        raise OffsetGmError(f"{run_folder}: output power does not rise step by step below P1dB")
    if not pout[0] <= level <= pout[-1]:
        raise OffsetGmError(f"{run_folder}: no step lies {DROOP_BACKOFF_DB:g} dB below P1dB")
    results["droop_db"] = results["gain_db"] - float(np.interp(level, pout, gain))
    return results


def check_agreement(results, run_folder, corner, label):
    printed = {}
    post = run_folder / "post.log"
    if post.exists():
        for line in post.read_text().splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match:
                printed[match.group(1)] = float(match.group(2))
    # the bench's own reading fails where no step lies 20 dB below P1dB, and then has nothing to compare
    for figure in AGREEMENT:
        if figure not in printed:
            if results["reference"] == "bench rule":
                raise OffsetGmError(f"{corner}, auxiliary {label}: {post} holds no {figure}")
            continue
        if abs(printed[figure] - results[figure]) > AGREEMENT_TOLERANCE:
            raise OffsetGmError(f"{corner}, auxiliary {label}: {figure} reads {results[figure]:.4f} here "
                                f"and {printed[figure]:.4f} in {post}")


def main():
    work = ROOT / WORK
    work.mkdir(parents=True, exist_ok=True)

    # both copies are taken together, so that they differ only in the auxiliary pair
    cases = {"on": work / "on", "off": work / "off"}
    for folder in cases.values():
        copy_project(folder, built=False)
    gates = hold_auxiliary_off(cases["off"] / OUTPUT_STAGE)
    print(f"auxiliary off: gates on {', '.join(gates)} tied to vss in {WORK / 'off' / OUTPUT_STAGE}")

    table = []
    for label, folder in cases.items():
        print(f"sweep at {', '.join(CORNERS)} with the auxiliary pair {label}", flush=True)
        simulate(folder, work / f"{label}.log")
        for corner in CORNERS:
            run_folder = folder / RUN_OUT / "spec" / "sweep" / corner
            results = measure(run_folder)
            check_agreement(results, run_folder, corner, label)
            table.append((corner, label, results))

    lines = ["| corner | auxiliary | P1dB dBm | AM-PM deg | gain dB | droop dB | reference gain from |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for corner in CORNERS:
        for corner_name, label, results in table:
            if corner_name != corner:
                continue
            if results["reference"] == "bench rule":
                source = "steps 20 dB or more below P1dB"
            else:
                source = f"the lowest step, {results['lowest_step_below_db']:.1f} dB below P1dB"
            lines.append(f"| {corner} | {label} | {results['p1db_dbm']:.2f} | {results['ampm_deg']:.2f} "
                         f"| {results['gain_db']:.2f} | {results['droop_db']:.3f} | {source} |")
    lines.append("")
    lines.append(f"Gain is the sweep's reference gain, and droop is that gain less the gain where the output "
                 f"lies {DROOP_BACKOFF_DB:g} dB below P1dB.")
    text = "\n".join(lines)
    (work / "table.md").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (OffsetGmError, ValueError, OSError) as error:
        sys.exit(f"scripts/offset_gm.py: {error}")
