import subprocess
import sys
from pathlib import Path

import pytest

from titra import InputError, detector, harmonic, kick, model, ofdm, rawfile, readout, run_main, sparam, stress, sweep

ROOT = Path(__file__).resolve().parent.parent


def raising(error):
    def run(argv):
        raise error
    return run


@pytest.mark.parametrize("error", [
    rawfile.RawFileError("x.raw: raw file not found"),
    harmonic.MeasurementError("x.raw: raw file not found"),
    sweep.SweepError("x.raw: raw file not found"),
    sparam.SParameterError("x.raw: raw file not found"),
    detector.DetectorError("x.raw: raw file not found"),
    kick.KickError("x.raw: raw file not found"),
    readout.ReadoutError("x.raw: raw file not found"),
    stress.NetlistError("x.raw: raw file not found"),
    model.ModelError("x.raw: raw file not found"),
    ofdm.ConstellationError("x.raw: raw file not found"),
    ofdm.EvmError("x.raw: raw file not found"),
])
def test_bad_input_is_one_line(capsys, error):
    assert isinstance(error, InputError)
    assert run_main("titra.case", raising(error), []) == 1
    output = capsys.readouterr()
    assert output.out == "" and output.err == "titra.case: x.raw: raw file not found\n"


@pytest.mark.parametrize("error", [ZeroDivisionError("division by zero"), ValueError("a fault of the code"),
                                   KeyError("v(load)"), OSError("disk full")])
def test_a_crash_propagates(capsys, error):
    with pytest.raises(type(error)):
        run_main("titra.case", raising(error), [])
    assert capsys.readouterr().err == ""


def test_a_crash_keeps_its_traceback():
    code = "from titra import run_main\nimport sys\nsys.exit(run_main('titra.case', lambda argv: 1 / 0, []))\n"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and result.stdout == ""
    assert "Traceback (most recent call last)" in result.stderr
    assert result.stderr.strip().endswith("ZeroDivisionError: division by zero")
