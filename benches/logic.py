import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

# signoff starts bench scripts by path, so the repository root is put on the import path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from titra import InputError, bench

GENERATOR = "scripts/decoder_spice.py"
TESTBENCH = "benches/titra_test_decoder_tb.sv"
TOP = "titra_test_decoder_tb"
KIT_VERILOG = ("primitives.v", "sky130_fd_sc_hd.v")
KIT_VERILOG_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
NETLIST_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1", "NETLIST")
TESTS = ("codes", "enable", "reset")
# A run that stops early prints fewer checks, so each test must report all of its own. The code
# test enters every code from each of the seven others, with pa_en high and low, and checks six
# en, six en_b, four replica and four replica_b bits and the four power and pulse outputs; the
# enable test checks those 24 bits at four steps of pa_en and its delayed copy under two codes;
# the reset test checks them and the select and enable lines.
CHECKS = {"codes": 2 * 8 * 7 * 24, "enable": 2 * 4 * 24, "reset": 24 + 2}
# a hang guard only; the whole bench takes a few seconds
TOOL_SECONDS = 300
RESULT = re.compile(rf"^{TOP} (\w+) checks = (\d+) failures = (\d+)$")


environment = bench.reader("benches/logic.py")


def load_generator(root):
    path = Path(root) / GENERATOR
    if not path.is_file():
        raise InputError(f"netlist generator not found: {path}")
    spec = importlib.util.spec_from_file_location("decoder_spice", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def synthesis_script(root, generator, netlist):
    """The generator's Yosys script, read from root, writing its netlist to another path."""
    script = Path(root) / generator.SYNTH_SCRIPT.relative_to(generator.ROOT)
    if not script.is_file():
        raise InputError(f"synthesis script not found: {script}")
    text = os.path.expandvars(script.read_text())
    if "$" in text:
        raise InputError(f"{script} names an unset environment variable")
    target = str(generator.NETLIST.relative_to(generator.ROOT))
    writes = [line for line in text.splitlines() if line.split()[:1] == ["write_verilog"]]
    if len(writes) != 1 or not writes[0].endswith(" " + target):
        raise InputError(f"{script} does not end one write_verilog line with {target}")
    return text.replace(writes[0], writes[0][: -len(target)] + str(netlist))


def run_tool(command, cwd, log, env=None):
    try:
        result = subprocess.run(
            command, cwd=cwd, env=env, capture_output=True, text=True, timeout=TOOL_SECONDS,
        )
    except FileNotFoundError:
        raise InputError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise InputError(f"{command[0]} did not finish within {TOOL_SECONDS} s (log {log})") from None
    Path(log).write_text(result.stdout + result.stderr)
    return result


def first_error(result):
    lines = (result.stdout + result.stderr).strip().splitlines()
    errors = [line for line in lines if re.search(r"\berror\b", line, re.IGNORECASE)]
    return (errors or lines or ["no output"])[0].strip()


def synthesize(root, folder, generator):
    netlist = Path(folder) / "titra_test_decoder.v"
    script = Path(folder) / "decoder_synth.ys"
    script.write_text(synthesis_script(root, generator, netlist))
    netlist.unlink(missing_ok=True)
    # Force TMPDIR to /tmp because abc hangs with a long one.
    env = dict(os.environ, TMPDIR="/tmp")
    log = Path(folder) / "yosys.log"
    result = run_tool(["yosys", "-s", str(script)], root, log, env)
    if result.returncode != 0 or not netlist.is_file():
        raise InputError(f"yosys failed: {first_error(result)} (log {log})")
    return netlist


def kit_verilog():
    if not os.environ.get("PDK_ROOT"):
        raise InputError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / KIT_VERILOG_DIR
    paths = [folder / name for name in KIT_VERILOG]
    for path in paths:
        if not path.is_file():
            raise InputError(f"kit Verilog model not found: {path}")
    return paths


def compile_bench(root, folder, design, sources, defines=()):
    image = Path(folder) / f"{design}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [str(Path(root) / TESTBENCH), *map(str, sources)]
    log = Path(folder) / f"{design}_compile.log"
    result = run_tool(command, root, log)
    if result.returncode != 0 or not image.is_file():
        raise InputError(f"iverilog failed on the {design}: {first_error(result)} (log {log})")
    return image


def read_result(text, test):
    """Failure count of one test run from its simulation log."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise InputError(f"simulator error: {line!r}")
        if not line.startswith(TOP + " "):
            continue
        match = RESULT.match(line)
        if not match:
            raise InputError(f"garbled result line: {line!r}")
        found.append(match)
    if not found:
        raise InputError(f"no result line; the {test} test did not reach its end")
    if len(found) > 1:
        raise InputError(f"{len(found)} result lines where one is expected")
    name, checks, failures = found[0].group(1), int(found[0].group(2)), int(found[0].group(3))
    if name != test:
        raise InputError(f"result line of the {name} test where the {test} test is expected")
    if checks != CHECKS[test]:
        raise InputError(f"the {test} test made {checks} checks, not {CHECKS[test]}")
    if failures > checks:
        raise InputError(f"the {test} test counts {failures} failures in {checks} checks")
    return failures


def simulate(folder, design, image, test):
    log = Path(folder) / f"{design}_{test}.log"
    result = run_tool(["vvp", "-n", str(image), f"+test={test}"], folder, log)
    if result.returncode != 0:
        raise InputError(f"vvp stopped with code {result.returncode} in the {test} test of the {design} (log {log})")
    try:
        failures = read_result(result.stdout + result.stderr, test)
    except InputError as error:
        raise InputError(f"{design}, {error} (log {log})") from None
    if failures:
        reports = [line for line in result.stdout.splitlines() if not line.startswith(TOP + " ") and "$finish" not in line]
        for line in reports[:8]:
            print(f"{design} {test}: {line}", file=sys.stderr)
    return failures


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    root = Path.cwd()
    figures = {}
    try:
        kit = kit_verilog()
        generator = load_generator(root)
        netlist = synthesize(root, folder, generator)
        designs = (
            ("rtl", [root / generator.SOURCE], ()),
            ("netlist", [*kit, netlist], NETLIST_DEFINES),
        )
        for design, sources, defines in designs:
            image = compile_bench(root, folder, design, sources, defines)
            for test in TESTS:
                figures[f"{design}_{test}_failures"] = simulate(folder, design, image, test)
    except InputError as error:
        sys.exit(f"benches/logic.py: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"failures = {sum(figures.values())}")


if __name__ == "__main__":
    main()
