"""Pieces shared by the command benches, which signoff starts with the corner in the environment."""

import os
import subprocess
import sys
from functools import partial

COMMAND_BENCH = "this script runs as a signoff command bench"


def environment(name, script, role=COMMAND_BENCH):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{script}: {name} is not set; {role}")
    return value


def reader(script, role=COMMAND_BENCH):
    return partial(environment, script=script, role=role)


def level_source(levels_dbm, step_ns):
    """A source whose voltage holds each available power in dBm for one step."""
    points = []
    for index, level in enumerate(levels_dbm):
        start = index * step_ns
        points.append(f"{start + (0.01 if index else 0):g}n {level:g}")
        points.append(f"{start + step_ns:g}n {level:g}")
    return "vlevel level 0 pwl(" + " ".join(points) + ")"


def driven_amplifier(title, script, levels_dbm, step_ns):
    """Opening lines of a deck that drives the whole amplifier in power steps from 50 ohm."""
    read = reader(script)
    return [
        title,
        f".include {read('SIGNOFF_HEADER')}",
        f".include {read('SIGNOFF_NETLIST')}",
        f".include {os.path.join(os.getcwd(), 'benches', 'amplifier.inc')}",
        level_source(levels_dbm, step_ns),
        "bsource s0 0 v = sqrt(0.4*pow(10, v(level)/10)) * sin(2*pi*2.45e9*time)",
        "rsource s0 src 50",
        "rload load 0 50",
        "vsel0 sel0_drive 0 0",
        "vsel1 sel1_drive 0 0",
        "vsel2 sel2_drive 0 0",
        "vpa_en pa_en_drive 0 {vdd}",
    ]


def run_ngspice(folder, path, script):
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "ngspice.log"), "w", encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"{script}: ngspice failed with code {result.returncode}, see ngspice.log")
