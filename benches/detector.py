import os
import sys
from pathlib import Path

# signoff starts bench scripts by path, so the repository root is put on the import path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from titra import InputError, bench, detector

# Each level settles for 20 ns, four time constants of the detector filter and twice those of the
# bias networks, and is read over its last 4 ns. The residue of settling is nearly the same in the
# calibration and the condition, so at tt the error lies 0.016 to 0.022 dB above that of 40 ns
# levels at a 10 ps step. The 20 ps step alone moves the error by under 0.001 dB, and 40 ps would
# move it by 0.08 dB.
LEVEL_NS = 24.0
WINDOW_NS = 4.0
STEP_PS = 20
# available source power of each level in dBm, 3 dB apart, so that the load sees 5 to 16 dBm
# over a small-signal gain of 17 to 27 dB
# The top level reaches 16 dBm at ff, 85 C and low supplies, where the gain is lowest and the
# amplifier is already 1 dB into compression there.
LEVELS_DBM = (-25.0, -22.0, -19.0, -16.0, -13.0, -10.0, -7.0, -4.0, -1.0, 2.0)
NOMINAL = {"vdd": 1.8, "vdd_pa": 3.3, "temp": 27.0}


environment = bench.reader("benches/detector.py")


def condition():
    vdd = float(environment("SIGNOFF_VDD"))
    vdd_pa = float(environment("SIGNOFF_VDD_PA"))
    # the output-stage supply follows the 1.8 V supply to the same end of its range
    if vdd < NOMINAL["vdd"] - 1e-6:
        vdd_pa = 3.0
    elif vdd > NOMINAL["vdd"] + 1e-6:
        vdd_pa = 3.6
    return {"vdd": vdd, "vdd_pa": vdd_pa, "temp": float(environment("SIGNOFF_TEMP"))}


def run_lines(name, settings):
    stop = LEVEL_NS * len(LEVELS_DBM)
    return [
        f"alterparam vdd={settings['vdd']:g}",
        f"alterparam vdd_pa={settings['vdd_pa']:g}",
        "reset",
        f"option temp={settings['temp']:g}",
        f"tran {STEP_PS}p {stop:g}n 0 {STEP_PS}p",
        "linearize v(s0) v(load) v(xdut.det_out) v(xdut.det_ref)",
        f"write {name}.raw v(s0) v(load) v(xdut.det_out) v(xdut.det_ref)",
    ]


def deck(folder, settings):
    lines = [
        *bench.driven_amplifier("TITRA detector calibration and condition", "benches/detector.py",
                                LEVELS_DBM, LEVEL_NS),
        ".save v(s0) v(load) v(xdut.det_out) v(xdut.det_ref)",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        # calibration first, at 27 C and nominal supply of the same process and sample
        *run_lines("calibration", NOMINAL),
        *run_lines("condition", settings),
        ".endc",
        ".end",
    ]
    path = os.path.join(folder, "detector.sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main():
    folder = environment("SIGNOFF_DIR")
    settings = condition()
    path = deck(folder, settings)
    bench.run_ngspice(folder, path, "benches/detector.py")
    try:
        plan = (len(LEVELS_DBM), LEVEL_NS, WINDOW_NS)
        cal_power, cal_vdet = detector.levels(os.path.join(folder, "calibration.raw"), *plan)
        test_power, test_vdet = detector.levels(os.path.join(folder, "condition.raw"), *plan)
        figures = detector.evaluate(cal_power, cal_vdet, test_power, test_vdet)
    except InputError as error:
        sys.exit(f"benches/detector.py: {error}")
    print(f"vdd_pa_volts = {settings['vdd_pa']:g}")
    print(f"pout_low_dbm = {test_power.min():.4g}")
    print(f"pout_high_dbm = {test_power.max():.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
