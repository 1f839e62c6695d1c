import json
import os
import sys
from pathlib import Path

# signoff starts bench scripts by path, so the repository root is put on the import path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# the frames are millions of samples long, and a threaded BLAS would take every core of the machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from titra import InputError, bench, model, ofdm, rawfile, sweep

STEP_NS = 50.0
WINDOW_NS = 20.0
# available source power of each step in dBm
# The steps run from more than 20 dB below P1dB at every corner, 1 dB apart through compression,
# past the saturation drive of 5.3 dBm to 9 dBm.
# The top three steps are there because the peaks of a frame at -25 dB EVM reach about 8 dBm at
# ff_hot, where the gain is lowest, and the model must not be evaluated above its top step.
LEVELS_DBM = (-34.0, -24.0, -17.0, -12.0, -8.0, -5.5, -3.5, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0,
              5.3, 6.5, 7.75, 9.0)
# A 10 ps step halves the run against the sweep bench's 5 ps. On the same netlists at tt and
# ff_hot it moved P1dB by 0.03 to 0.04 dB and the output power at -25 dB EVM by 0.03 dB.
STEP_PS = 10
TARGETS_DB = (-25.0, -28.0)
SEED = 1
VECTORS = "v(s0) v(load) i(vpa)"


environment = bench.reader("benches/model.py")


def deck(folder):
    stop = STEP_NS * len(LEVELS_DBM)
    lines = [
        *bench.driven_amplifier("TITRA power sweep for the AM-AM and AM-PM model", "benches/model.py",
                                LEVELS_DBM, STEP_NS),
        f".save {VECTORS}",
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS}p {stop:g}n 0 {STEP_PS}p",
        f"linearize {VECTORS}",
        "set filetype=ascii",
        f"write model.raw {VECTORS}",
        ".endc",
        ".end",
    ]
    path = os.path.join(folder, "model.sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def simulate(folder):
    path = deck(folder)
    bench.run_ngspice(folder, path, "benches/model.py")
    plot = rawfile.read(os.path.join(folder, "model.raw"))
    return sweep.measure_steps(
        plot.scale, rawfile.evaluate(plot, "v(s0)"), rawfile.evaluate(plot, "v(load)"),
        rawfile.evaluate(plot, "i(vpa)"), float(environment("SIGNOFF_VDD_PA")),
        len(LEVELS_DBM), STEP_NS, WINDOW_NS,
    )


def main():
    folder = environment("SIGNOFF_DIR")
    steps = simulate(folder)
    try:
        transistor, _ = sweep.figures(steps)
        fitted = model.fit(steps.pav_dbm, steps.pout_dbm, steps.phase_deg)
        error, model_p1db, transistor_p1db = model.compression_error(fitted, steps.pav_dbm, steps.pout_dbm)
        frame = ofdm.generate(SEED)
        # the datasheet's EVM curve is the search's own scan, which both targets share
        scanned = ofdm.scan(fitted, frame, fitted.top)
        points = {target: ofdm.drive_at_evm(fitted, frame, target, fitted.top, scanned=scanned)
                  for target in TARGETS_DB}
    except InputError as error:
        sys.exit(f"benches/model.py: {error}")
    record = {
        "pav_dbm": steps.pav_dbm.tolist(),
        "pout_dbm": steps.pout_dbm.tolist(),
        "phase_deg": steps.phase_deg.tolist(),
        "psupply_mw": steps.psupply_mw.tolist(),
        "model": fitted.parameters(),
        "p1db_transistor_dbm": transistor_p1db,
        "p1db_model_dbm": model_p1db,
        "evm": {str(target): point._asdict() for target, point in points.items()},
        "evm_curve": [drive._asdict() for drive in scanned],
    }
    with open(os.path.join(folder, "model.json"), "w", encoding="utf-8") as handle:
        json.dump(record, handle, indent=1)
    psat = transistor["psat_dbm"]
    print(f"pout_evm25_dbm = {points[-25.0].output_dbm:.6g}")
    print(f"pout_evm28_dbm = {points[-28.0].output_dbm:.6g}")
    print(f"p1db_error_db = {abs(error):.6g}")
    print(f"psat_dbm = {psat:.6g}")
    print(f"backoff_evm25_db = {psat - points[-25.0].output_dbm:.6g}")
    print(f"p1db_transistor_dbm = {transistor_p1db:.6g}")
    print(f"p1db_model_dbm = {model_p1db:.6g}")


if __name__ == "__main__":
    main()
