from pathlib import Path

import numpy as np
import pytest

from titra import driver, rawfile

FREQUENCY = np.linspace(2.0e9, 3.0e9, 101)


def write_ac(path, gain_db, frequency=FREQUENCY, names=("v(inp)", "v(inn)", "v(drvp)", "v(drvn)")):
    # the input pins swing 0.3 V apart with some common mode; the drains carry the gain
    source = 0.15 * np.exp(0.4j) * np.ones(frequency.size)
    common = 0.05 + 0.02j
    output = 10 ** (gain_db / 20) * (2 * source) * np.exp(-1j * frequency / 1e9)
    arrays = [common + source, common - source, 1.8 + output / 2, 1.8 - output / 2]
    rawfile.write(path, "AC Analysis", ["frequency", *names], [frequency.astype(complex), *arrays])


def parse(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_gain_at_the_carrier_and_its_peak(tmp_path, capsys):
    # a parabola in dB peaking at 2.437 GHz, 3 dB down 300 MHz away, on a 10 MHz grid
    gain = 12.0 - 3.0 * ((FREQUENCY - 2.437e9) / 0.3e9) ** 2
    path = tmp_path / "driver.raw"
    write_ac(path, gain)
    assert driver.main([str(path)]) == 0
    values = parse(capsys.readouterr().out)
    assert values["peak_ghz"] == pytest.approx(2.437, abs=1e-6)
    assert values["gain_db"] == pytest.approx(12.0 - 3.0 * (0.013 / 0.3) ** 2, abs=1e-3)


def test_common_mode_does_not_count(tmp_path):
    path = tmp_path / "driver.raw"
    write_ac(path, np.full(FREQUENCY.size, 6.0) - ((FREQUENCY - 2.5e9) / 1e9) ** 2)
    frequency, gain = driver.voltage_gain_db(rawfile.read(path))
    assert gain[50] == pytest.approx(6.0)


def test_other_vector_names(tmp_path, capsys):
    path = tmp_path / "driver.raw"
    write_ac(path, 10.0 - ((FREQUENCY - 2.6e9) / 1e8) ** 2, names=("v(a)", "v(b)", "v(c)", "v(d)"))
    assert driver.main([str(path), "--inputs", "v(a),v(b)", "--drains", "v(c),v(d)"]) == 0
    assert parse(capsys.readouterr().out)["peak_ghz"] == pytest.approx(2.6, abs=1e-6)


def test_bad_input_fails(tmp_path, capsys):
    rising = tmp_path / "rising.raw"
    write_ac(rising, np.linspace(0.0, 10.0, FREQUENCY.size))
    narrow = tmp_path / "narrow.raw"
    write_ac(narrow, -((FREQUENCY - 2.5e9) / 1e9) ** 2)
    dead = tmp_path / "dead.raw"
    write_ac(dead, np.full(FREQUENCY.size, -np.inf))
    transient = Path(__file__).parent / "cases" / "rc_transient.raw"
    for argv, message in (
        ([str(rising)], "the gain peaks at the edge of the sweep (3 GHz); widen the sweep"),
        ([str(narrow), "--freq-ghz", "3.5"], "3.5 GHz lies outside the sweep (2 to 3 GHz)"),
        ([str(dead)], "a differential voltage is exactly zero"),
        ([str(rising), "--drains", "v(outp),v(outn)"], "vector 'v(outp)' is not in plot"),
        ([str(rising), "--inputs", "v(inp)"], "--inputs: takes two vector names"),
        ([str(tmp_path / "absent.raw")], "absent.raw: raw file not found"),
        ([str(transient)], "is not swept in frequency"),
    ):
        assert driver.main(argv) == 1, argv
        output = capsys.readouterr()
        assert output.out == "" and len(output.err.strip().splitlines()) == 1
        assert output.err.startswith("titra.driver: ") and message in output.err, (argv, output.err)
