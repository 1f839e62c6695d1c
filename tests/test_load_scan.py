import cmath
import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches/load_scan.sp"
PHASES = [0, 45, 90, 135, 180, 225, 270, 315]


def load_lines():
    lines = DECK.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".param load_phase="))
    end = next(index for index, line in enumerate(lines) if line.startswith("cload "))
    return [line for line in lines[start : end + 1] if line and not line.startswith("*")]


def impedance(tmp_path, phase, frequency=2.45e9):
    body = "\n".join(load_lines())
    deck = tmp_path / f"load_{phase}.sp"
    deck.write_text(
        f"load of the load scan at {phase} degrees\n{body}\n.param load_phase={phase}\n"
        f"iprobe 0 load dc 0 ac 1\n.control\nac lin 1 {frequency} {frequency}\n"
        "print real(v(load)) imag(v(load))\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"(?m)^(real|imag)\(v\(load\)\)\s*=\s*(\S+)", result.stdout))
    assert set(found) == {"real", "imag"}, result.stdout[-2000:] + result.stderr[-2000:]
    return complex(float(found["real"]), float(found["imag"]))


def test_row_sweeps_the_eight_phases_of_the_deck():
    configuration = tomllib.loads((ROOT / "signoff/titra.toml").read_text())
    rows = [row for row in configuration["spec"] if row["figure"] == "load_scan.rating_ratio"]
    assert len(rows) == 1
    assert rows[0]["at"]["load_phase"] == PHASES
    assert rows[0]["max"] == 1.0


@pytest.mark.parametrize("phase", PHASES)
def test_load_reflects_half_at_its_phase(tmp_path, phase):
    load = impedance(tmp_path, phase)
    reflection = (load - 50) / (load + 50)
    assert abs(reflection) == pytest.approx(0.5, abs=1e-3)
    error = math.degrees(cmath.phase(reflection * cmath.exp(-1j * math.radians(phase))))
    assert abs(error) < 0.1


def test_known_loads_in_ohms(tmp_path):
    assert impedance(tmp_path, 0) == pytest.approx(150, abs=0.05)
    assert impedance(tmp_path, 180) == pytest.approx(50 / 3, abs=0.05)
    assert impedance(tmp_path, 90) == pytest.approx(30 + 40j, abs=0.05)
    assert impedance(tmp_path, 270) == pytest.approx(30 - 40j, abs=0.05)


def test_reactance_holds_only_at_the_carrier(tmp_path):
    # the series inductor of the 90 degree load doubles its reactance at the second harmonic
    assert impedance(tmp_path, 90, 4.9e9).imag == pytest.approx(80, abs=0.1)
