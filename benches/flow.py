import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# signoff starts bench scripts by path, so the repository root is put on the import path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from titra import InputError, bench

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "scripts" / "decoder_flow.sh"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "titra_test_decoder.sdc"
TIMING_SCRIPT = ROOT / "flow" / "corner_timing.tcl"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "unrouted_nets")
# OpenSTA gives 1e30 where nothing is constrained, so a larger slack is no measurement
SLACK_LIMIT_NS = 1000.0

DRC_TYPE = re.compile(r"violation type: \S.*")
DRC_SOURCES = re.compile(r"srcs:( .*)?")
DRC_BOX = re.compile(r"bbox = \( \S+, \S+ \) - \( \S+, \S+ \) on Layer \S+")
ROUTE_VIOLATIONS = ("DRT-0199", re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\."))
ANTENNA_NETS = ("ANT-0002", re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\."))
FIGURE = re.compile(r"figure (\w+) (\S+)")


environment = bench.reader("benches/flow.py")


def require_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{what} not found: {path}")
    return path


def read_text(path, what):
    return require_file(path, what).read_text(errors="replace")


def make_variables(text, names):
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise InputError(f"the flow's make printed no value for {', '.join(missing)}")
    return values


def tagged_counts(log, tag, pattern, what):
    counts = []
    for number, line in enumerate(log.splitlines(), 1):
        if tag not in line:
            continue
        match = pattern.search(line)
        if not match:
            raise InputError(f"garbled {tag} line in the {what}: {line.strip()!r}")
        counts.append((number, int(match.group(1))))
    return counts


def drc_violations(report, log):
    records = boxes = 0
    for line in report.splitlines():
        text = line.strip()
        if not text:
            continue
        if DRC_TYPE.fullmatch(text):
            records += 1
        elif DRC_BOX.fullmatch(text):
            boxes += 1
        elif not DRC_SOURCES.fullmatch(text):
            raise InputError(f"unparsed line in the routing DRC report: {text!r}")
    if boxes != records:
        raise InputError(f"the routing DRC report has {records} violation types but {boxes} boxes")
    counts = tagged_counts(log, *ROUTE_VIOLATIONS, "detailed route log")
    if not counts:
        raise InputError("the detailed route log has no violation count (DRT-0199)")
    if counts[-1][1] != records:
        raise InputError(
            f"the routing DRC report lists {records} violations "
            f"but the detailed route log ends with {counts[-1][1]}"
        )
    return records


def antenna_violations(log):
    checks = tagged_counts(log, *ANTENNA_NETS, "detailed route log")
    if not checks:
        raise InputError("the detailed route log has no antenna check (ANT-0002)")
    routes = tagged_counts(log, *ROUTE_VIOLATIONS, "detailed route log")
    # the antenna repair routes again, and only a check after the last route counts
    if routes and routes[-1][0] > checks[-1][0]:
        raise InputError("the detailed route log has no antenna check after its last routing pass")
    return checks[-1][1]


def corner_figures(text):
    figures = {}
    for line in text.splitlines():
        if not line.startswith("figure"):
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match or match.group(1) not in TIMING_FIGURES:
            raise InputError(f"unparsed figure line in the timing log: {line.strip()!r}")
        name, value = match.groups()
        if name in figures:
            raise InputError(f"the timing log gives {name} twice")
        try:
            number = float(value)
        except ValueError:
            raise InputError(f"{name} is not a number in the timing log: {value!r}") from None
        if name == "unrouted_nets":
            if number < 0 or number != int(number):
                raise InputError(f"unrouted_nets is not a count in the timing log: {value!r}")
            number = int(number)
        elif not math.isfinite(number) or abs(number) >= SLACK_LIMIT_NS:
            raise InputError(f"{name} of {value} ns in the timing log; are the ports constrained?")
        figures[name] = number
    missing = [name for name in TIMING_FIGURES if name not in figures]
    if missing:
        raise InputError(f"the timing log has no {', '.join(missing)}")
    return figures


def worst_slack(figures):
    return min(figures["setup_slack_ns"], figures["hold_slack_ns"])


def run_logged(what, command, folder, log_name, env=None):
    with open(os.path.join(folder, log_name), "w", encoding="utf-8") as log:
        result = subprocess.run(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise InputError(f"{what} failed with code {result.returncode}, see {log_name}")
    return read_text(os.path.join(folder, log_name), log_name)


def flow_variables(folder, flow_home):
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS] + list(FLOW_FOLDERS)
    command = ["make", "-s", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    command += [f"WORK_HOME={folder}"] + [f"print-{name}" for name in names]
    text = run_logged("make of the flow's variables", command, folder, "variables.log")
    return make_variables(text, names)


def time_corner(folder, corner, liberty, results):
    libraries = liberty.split()
    if len(libraries) != 1:
        raise InputError(f"the {corner} corner has {len(libraries)} Liberty files where the timing reads one")
    env = dict(
        os.environ,
        TIMING_LIBERTY=libraries[0],
        TIMING_ODB=os.path.join(results, "6_final.odb"),
        TIMING_SPEF=os.path.join(results, "6_final.spef"),
        TIMING_SDC=str(SDC),
    )
    for name in ("TIMING_ODB", "TIMING_SPEF"):
        require_file(env[name], "final layout result")
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)]
    text = run_logged(f"openroad at the {corner} corner", command, folder, f"timing_{corner}.log", env)
    return corner_figures(text)


def measure(folder, flow_home):
    run_logged("the flow", ["bash", str(FLOW_SCRIPT), folder], folder, "flow.log")
    variables = flow_variables(folder, flow_home)
    reports, logs = variables["REPORTS_DIR"], variables["LOG_DIR"]
    route_log = read_text(os.path.join(logs, "5_2_route.log"), "detailed route log")
    drc_report = read_text(os.path.join(reports, "5_route_drc.rpt"), "routing DRC report")
    lines = []
    unrouted = set()
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"]
        figures = time_corner(folder, corner, liberty, variables["RESULTS_DIR"])
        unrouted.add(figures["unrouted_nets"])
        lines.append(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
        lines.append(f"slack_{corner}_ns = {worst_slack(figures):.4f}")
    if len(unrouted) != 1:
        raise InputError(f"the corners count different unrouted nets: {sorted(unrouted)}")
    counts = {
        "drc_violations": drc_violations(drc_report, route_log),
        "antenna_violations": antenna_violations(route_log),
        "unrouted_nets": unrouted.pop(),
    }
    lines += [f"{name} = {value}" for name, value in counts.items()]
    lines.append(f"violations = {sum(counts.values())}")
    return lines


def main():
    folder = environment("SIGNOFF_DIR")
    flow_home = environment("FLOW_HOME")
    environment("PDK_ROOT")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            sys.exit(f"benches/flow.py: {tool} is not on PATH")
    try:
        lines = measure(os.path.abspath(folder), flow_home)
    except InputError as error:
        sys.exit(f"benches/flow.py: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
