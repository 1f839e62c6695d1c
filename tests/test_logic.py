import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from titra import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FAULT = ROOT / "tests" / "faults" / "decoder_codes_swapped.patch"
PROJECT_FILES = (
    "rtl/titra_test_decoder.sv",
    "scripts/decoder_spice.py",
    "scripts/decoder_synth.ys",
    "benches/logic.py",
    "benches/titra_test_decoder_tb.sv",
    "titra/__init__.py",
    "titra/bench.py",
)

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


def test_counts_mismatches():
    # codes 001 and 010 exchanged, four bits wrong at each of 2 codes entered from 7 others with pa_en high
    assert logic.read_result(case("logic_failures.log"), "codes") == 56


def test_counts_floating_outputs():
    # without pull-downs the select lines and pa_en float and all 24 netlist outputs are unknown at power-up
    assert logic.read_result(case("logic_floating.log"), "reset") == 26


@pytest.mark.parametrize("name, test, message", [
    ("logic_no_result.log", "codes", "no result line; the codes test did not reach its end"),
    ("logic_garbled.log", "codes", "garbled result line: 'titra_test_decoder_tb codes checks = 1344 failu'"),
    ("logic_short.log", "codes", "the codes test made 1344 checks, not 2688"),
    ("logic_simulator_error.log", "codes", "simulator error: '%load/v error"),
    ("logic_failures.log", "reset", "result line of the codes test where the reset test is expected"),
    ("logic_floating.log", "codes", "result line of the reset test where the codes test is expected"),
])
def test_bad_logs_fail(name, test, message):
    with pytest.raises(InputError) as error:
        logic.read_result(case(name), test)
    assert message in str(error.value)


def test_two_result_lines_fail():
    text = case("logic_floating.log") + case("logic_floating.log")
    with pytest.raises(InputError, match="2 result lines where one is expected"):
        logic.read_result(text, "reset")


def test_synthesis_writes_to_its_own_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    generator = logic.load_generator(ROOT)
    text = logic.synthesis_script(ROOT, generator, tmp_path / "decoder.v")
    assert f"write_verilog -noattr -noexpr {tmp_path / 'decoder.v'}\n" in text
    assert "read_slang rtl/titra_test_decoder.sv" in text
    assert "read_liberty -lib /kit/sky130A/" in text
    assert "build/decoder" not in text and "$" not in text


def test_synthesis_script_with_another_output_fails(tmp_path):
    generator = SimpleNamespace(
        ROOT=ROOT,
        SYNTH_SCRIPT=CASES / "logic_synth_other_output.ys",
        NETLIST=ROOT / "build" / "decoder" / "titra_test_decoder.v",
    )
    with pytest.raises(InputError, match="does not end one write_verilog line with build/decoder/titra_test_decoder.v"):
        logic.synthesis_script(ROOT, generator, tmp_path / "decoder.v")


def project_copy(tmp_path):
    copy = tmp_path / "project"
    for name in PROJECT_FILES:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    return copy


def run_bench(project, folder, **changes):
    folder.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.update(changes)
    return subprocess.run(
        [sys.executable, "benches/logic.py"], cwd=project, env=env, capture_output=True, text=True,
    )


def figures(output):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in output.splitlines()}


def test_bench_passes_the_decoder(tmp_path):
    result = run_bench(project_copy(tmp_path), tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "rtl_codes_failures": 0, "rtl_enable_failures": 0, "rtl_reset_failures": 0,
        "netlist_codes_failures": 0, "netlist_enable_failures": 0, "netlist_reset_failures": 0, "failures": 0,
    }


def test_bench_catches_swapped_codes(tmp_path):
    project = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=project, check=True, capture_output=True)
    result = run_bench(project, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["rtl_codes_failures"] == 56 and values["netlist_codes_failures"] == 56
    assert values["rtl_enable_failures"] == 8 and values["netlist_enable_failures"] == 8
    assert values["failures"] == 128
    assert "rtl codes: code 001 after 000, pa_en 1: en[0] is 0, expected 1" in result.stderr


def test_bench_fails_on_a_compile_error(tmp_path):
    project = project_copy(tmp_path)
    shutil.copy(CASES / "logic_renamed_port.sv", project / "rtl" / "titra_test_decoder.sv")
    result = run_bench(project, tmp_path / "run")
    assert result.returncode != 0 and result.stdout == ""
    assert "benches/logic.py: iverilog failed on the rtl" in result.stderr
    assert "port ``sel'' is not a port of dut" in result.stderr


@pytest.mark.parametrize("changes, message", [
    ({"PATH": "/nowhere"}, "yosys is not on PATH"),
    ({"SIGNOFF_DIR": ""}, "SIGNOFF_DIR is not set"),
    ({"PDK_ROOT": ""}, "PDK_ROOT is not set"),
])
def test_bench_fails_without_its_tools(tmp_path, changes, message):
    result = run_bench(project_copy(tmp_path), tmp_path / "run", **changes)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr
