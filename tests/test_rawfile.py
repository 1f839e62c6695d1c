import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from titra import rawfile

CASES = Path(__file__).parent / "cases"
TRANSIENT = CASES / "rc_transient.raw"
TWO_PORT = CASES / "sparam_two_port.raw"
BINARY = CASES / "rc_transient_binary.raw"


def edited(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


def test_transient_from_ngspice():
    plot = rawfile.read(TRANSIENT)
    assert plot.plotname == "Transient Analysis (linearized)"
    assert plot.names == ["time", "v(src)", "v(load)", "i(vpa)", "v(xdut.mid)"]
    assert not plot.is_complex
    t = plot.scale
    assert t[0] == 0.0 and t[-1] == pytest.approx(600e-9)
    assert np.allclose(plot["v(src)"], np.sin(2 * np.pi * 1e7 * t), atol=5e-3)
    # the 3.3 V source delivers 3.3 mA into 1 kohm, so ngspice reports it negative
    assert np.allclose(plot["i(vpa)"], -3.3e-3)


def test_binary_transient_matches_ascii():
    ascii_plot = rawfile.read(TRANSIENT)
    binary_plot = rawfile.read(BINARY)
    assert binary_plot.names == ascii_plot.names
    for name in ascii_plot.names:
        assert binary_plot[name] == pytest.approx(ascii_plot[name], rel=1e-12, abs=1e-18)


def test_binary_truncated_or_garbled(tmp_path):
    data = BINARY.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-100])
    with pytest.raises(rawfile.RawFileError, match="binary Values block is truncated: 298 complete points of 301"):
        rawfile.read(cut)
    longer = tmp_path / "longer.raw"
    longer.write_bytes(data.replace(b"No. Points: 301", b"No. Points: 300"))
    with pytest.raises(rawfile.RawFileError, match="start no plot"):
        rawfile.read(longer)
    header_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    nan = tmp_path / "nan.raw"
    nan.write_bytes(data[:header_end + 8] + np.array([np.nan]).tobytes() + data[header_end + 16:])
    with pytest.raises(rawfile.RawFileError, match="point 0, vector v\\(src\\): value is not finite"):
        rawfile.read(nan)


def test_lookup_ignores_case_and_accepts_bare_names():
    plot = rawfile.read(TRANSIENT)
    assert plot["V(XDUT.MID)"] is plot["v(xdut.mid)"]
    assert plot["load"] is plot["v(load)"]
    assert plot["vpa#branch"] is plot["i(vpa)"]
    assert "v(xdut.mid)" in plot and "v(xdut.other)" not in plot


def test_complex_sp_plot():
    plot = rawfile.read(TWO_PORT)
    assert plot.plotname == "SP Analysis" and plot.is_complex
    assert np.allclose(plot.scale, [1e8, 1e9, 1e10])
    assert plot.scale.dtype == float
    assert np.allclose(plot["s_1_1"], 0.5)
    assert np.allclose(plot["s_2_1"], -3.75)
    assert np.allclose(plot["s_1_2"], 0.0)


def test_evaluate_sums_and_differences():
    plot = rawfile.read(TRANSIENT)
    difference = rawfile.evaluate(plot, "v(src)-v(load)")
    assert np.allclose(difference, plot["v(src)"] - plot["v(load)"])
    total = rawfile.evaluate(plot, " v(src) + v(load) - v(xdut.mid)")
    assert np.allclose(total, plot["v(src)"] + plot["v(load)"] - plot["v(xdut.mid)"])
    assert np.allclose(rawfile.evaluate(plot, "-i(vpa)"), 3.3e-3)
    for bad, message in (
        ("", "empty vector expression"),
        ("v(src) v(load)", "missing '\\+' or '-' in vector expression"),
        ("v(src)-", "cannot parse vector expression 'v\\(src\\)-'"),
        ("2*v(src)", "cannot parse vector expression '2\\*v\\(src\\)'"),
    ):
        with pytest.raises(rawfile.RawFileError, match=message):
            rawfile.evaluate(plot, bad)
    with pytest.raises(rawfile.RawFileError, match="v\\(nowhere\\)"):
        rawfile.evaluate(plot, "v(src)-v(nowhere)")


def test_write_round_trip(tmp_path):
    t = np.linspace(0.0, 1e-9, 7)
    s = np.array([0.1 + 0.2j, -0.3j, 1.0, 0.5, 0.25 - 0.25j, 0.0, 2.0])
    path = tmp_path / "trip.raw"
    rawfile.write(path, "SP Analysis", ["frequency", "s_1_1"], [t, s])
    plot = rawfile.read(path)
    assert np.allclose(plot.scale, t) and np.allclose(plot["S_1_1"], s)


def test_missing_file_and_variable(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="not found"):
        rawfile.read(tmp_path / "absent.raw")
    with pytest.raises(rawfile.RawFileError, match="i\\(vdd\\)"):
        rawfile.read(TRANSIENT)["i(vdd)"]
    empty = tmp_path / "empty.raw"
    empty.write_text("\n\n")
    with pytest.raises(rawfile.RawFileError, match="empty"):
        rawfile.read(empty)


def test_truncated_values(tmp_path):
    lines = TRANSIENT.read_text().splitlines()
    path = tmp_path / "cut.raw"
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_wrong_point_count(tmp_path):
    more = edited(tmp_path, TRANSIENT, "No. Points: 301", "No. Points: 302")
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(more)
    fewer = edited(tmp_path, TRANSIENT, "No. Points: 301", "No. Points: 300")
    with pytest.raises(rawfile.RawFileError, match="more than the 300"):
        rawfile.read(fewer)


def test_non_numeric_value(tmp_path):
    text = TRANSIENT.read_text()
    target = text.splitlines()[40]
    path = edited(tmp_path, TRANSIENT, target + "\n", target.replace("e", "x") + "\n")
    with pytest.raises(rawfile.RawFileError, match="non-numeric"):
        rawfile.read(path)
    complex_path = edited(tmp_path, TWO_PORT, "-3.750000000000000e+00,", "-3.75;")
    with pytest.raises(rawfile.RawFileError, match="non-numeric"):
        rawfile.read(complex_path)


def test_garbled_structure(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="point index"):
        rawfile.read(edited(tmp_path, TRANSIENT, "\n 7\t", "\n 8\t"))
    with pytest.raises(rawfile.RawFileError, match="variable line"):
        rawfile.read(edited(tmp_path, TRANSIENT, "\t2\tv(load)\tvoltage", "\t2"))
    with pytest.raises(rawfile.RawFileError, match="binary"):
        rawfile.read(edited(tmp_path, TRANSIENT, "Values:", "Binary:"))
    point = next(line for line in TRANSIENT.read_text().splitlines() if line.startswith(" 7\t"))
    with pytest.raises(rawfile.RawFileError, match="point 7, vector time: value is not finite"):
        rawfile.read(edited(tmp_path, TRANSIENT, point + "\n", " 7\tnan\n"))
    with pytest.raises(rawfile.RawFileError, match="No. Points|no. points"):
        rawfile.read(edited(tmp_path, TRANSIENT, "No. Points: 301\n", ""))


def test_cli_modules_fail_on_truncated_raw(tmp_path):
    lines = TRANSIENT.read_text().splitlines()
    path = tmp_path / "cut.raw"
    path.write_text("\n".join(lines[:100]) + "\n")
    result = subprocess.run(
        [sys.executable, "-m", "titra.kick", str(path), "load=v(load)@100"],
        capture_output=True, text=True, cwd=Path(__file__).parent.parent,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1 and "truncated" in result.stderr


def test_device_currents_sum_by_name(tmp_path):
    path = tmp_path / "device.raw"
    t = np.array([0.0, 1e-9])
    names = ["time", "i(@m.x1.m1[id])", "i(@m.x1.m2[id])"]
    rawfile.write(path, "Transient Analysis", names, [t, np.array([1e-3, 2e-3]), np.array([3e-3, 5e-3])])
    total = rawfile.evaluate(rawfile.read(path), "i(@m.x1.m1[id])+i(@m.x1.m2[id])")
    assert total == pytest.approx([4e-3, 7e-3])
