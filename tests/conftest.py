import subprocess
from pathlib import Path

CASES = Path(__file__).parent / "cases"
# raw files that the tests read, each made by the deck of the same name
DECKS = ("detector_levels", "rc_transient", "readout_mux", "sparam_four_port", "sparam_two_port", "stress_top")


def pytest_sessionstart(session):
    # waveforms are never committed, so the small case decks are simulated before the tests run
    for name in DECKS:
        raw = CASES / f"{name}.raw"
        raw.unlink(missing_ok=True)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=CASES, capture_output=True, text=True)
        if result.returncode != 0 or not raw.exists():
            raise RuntimeError(f"tests/cases/{name}.sp did not write {raw.name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
