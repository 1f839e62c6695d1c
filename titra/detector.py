"""Two-point calibration of the envelope detector and its power error.

The source-follower detector gives a voltage close to linear in the output
amplitude A = sqrt(10^(P/10)), with P the output power in dBm. The tester
reads V_det at 7 and 15 dBm at the calibration condition, fits
V_det = a + b A through those two points and inverts that line for every
later reading. The error at a test condition (another corner, temperature
or supply) is |P_est - P_true| in dB, judged as the largest value between
5 and 16 dBm on a fine grid interpolated linearly between test points.

A reading that maps to an amplitude of zero or less has no power estimate
and counts as an error of 99 dB.

The bench steps the drive through equal levels, the first starting at t = 0,
and ``levels`` reads each level's load power and mean V_det over a window at
its end from the raw file. The file must end within half a level of the last
one, so that a file with more levels than the bench states is refused.

The command line reads two text files, the calibration sweep and the test
sweep, each holding one point a line as two columns, the true output power
in dBm and V_det in volts, separated by blanks or a comma. Lines starting
with ``#`` are comments. It prints ``error_db`` and the test condition's
V_det at 5, 7, 15 and 16 dBm as ``vdet_5_mv`` and so on::

    python3 -m titra.detector CALIBRATION.txt TEST.txt
"""

import sys
from dataclasses import dataclass

import numpy as np

from titra import ArgumentParser, InputError, harmonic, rawfile, run_main

CARRIER_HZ = 2.45e9
LOAD_OHMS = 50.0
LOAD_VECTOR = "v(load)"
READING_VECTOR = "v(xdut.det_out)-v(xdut.det_ref)"
CALIBRATION_DBM = (7.0, 15.0)
JUDGED_DBM = (5.0, 16.0)
REPORTED_DBM = (5.0, 7.0, 15.0, 16.0)
GRID_STEP_DB = 0.01
NO_ESTIMATE_DB = 99.0


class DetectorError(InputError):
    pass


@dataclass
class Calibration:
    offset_v: float
    slope_v: float

    def power_dbm(self, vdet):
        """Estimated power for each reading; NaN where the amplitude is not positive."""
        amplitude = (np.asarray(vdet, dtype=float) - self.offset_v) / self.slope_v
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(amplitude > 0, 20.0 * np.log10(np.where(amplitude > 0, amplitude, 1.0)), np.nan)


def amplitude(power_dbm):
    return np.sqrt(10.0 ** (np.asarray(power_dbm, dtype=float) / 10.0))


def sorted_curve(power_dbm, vdet, what):
    power = np.asarray(power_dbm, dtype=float)
    voltage = np.asarray(vdet, dtype=float)
    if power.ndim != 1 or power.shape != voltage.shape:
        raise DetectorError(f"{what}: power and V_det differ in shape ({power.shape} and {voltage.shape})")
    if power.size < 2:
        raise DetectorError(f"{what}: {power.size} points; at least 2 are needed")
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(voltage))):
        raise DetectorError(f"{what}: holds non-finite values")
    order = np.argsort(power, kind="stable")
    power, voltage = power[order], voltage[order]
    if np.any(np.diff(power) == 0):
        raise DetectorError(f"{what}: a power level appears twice")
    return power, voltage


def require_span(power, low, high, what):
    if power[0] > low or power[-1] < high:
        raise DetectorError(
            f"{what}: points span {power[0]:g} to {power[-1]:g} dBm and do not cover {low:g} to {high:g} dBm"
        )


def calibrate(power_dbm, vdet):
    power, voltage = sorted_curve(power_dbm, vdet, "calibration")
    require_span(power, *CALIBRATION_DBM, "calibration")
    # interpolate in amplitude, where the detector is close to a straight line
    v_low, v_high = np.interp(amplitude(CALIBRATION_DBM), amplitude(power), voltage)
    a_low, a_high = amplitude(CALIBRATION_DBM)
    slope = (v_high - v_low) / (a_high - a_low)
    if not slope > 0:
        raise DetectorError(
            f"calibration slope {slope:.4g} V per unit amplitude is not positive "
            f"(V_det {v_low:.4g} V at 7 dBm, {v_high:.4g} V at 15 dBm)"
        )
    return Calibration(float(v_low - slope * a_low), float(slope))


def point_errors(calibration, power_dbm, vdet):
    estimate = calibration.power_dbm(vdet)
    return np.where(np.isnan(estimate), NO_ESTIMATE_DB, np.abs(estimate - np.asarray(power_dbm, dtype=float)))


def error_db(calibration, power_dbm, vdet):
    power, voltage = sorted_curve(power_dbm, vdet, "test")
    require_span(power, *JUDGED_DBM, "test")
    count = int(round((JUDGED_DBM[1] - JUDGED_DBM[0]) / GRID_STEP_DB)) + 1
    grid = np.linspace(*JUDGED_DBM, count)
    return float(np.max(np.interp(grid, power, point_errors(calibration, power, voltage))))


def evaluate(calibration_dbm, calibration_vdet, test_dbm, test_vdet):
    calibration = calibrate(calibration_dbm, calibration_vdet)
    results = {"error_db": error_db(calibration, test_dbm, test_vdet)}
    power, voltage = sorted_curve(test_dbm, test_vdet, "test")
    for level in REPORTED_DBM:
        results[f"vdet_{level:g}_mv"] = float(np.interp(level, power, voltage)) * 1e3
    return results


def level_windows(count, level_ns, window_ns):
    """Start and stop time in s of the window at the end of each level."""
    if count < 2:
        raise DetectorError(f"a level sweep needs at least 2 levels, got {count}")
    if not 0 < window_ns <= level_ns:
        raise DetectorError(f"window of {window_ns:g} ns does not fit in a level of {level_ns:g} ns")
    return [(((k + 1) * level_ns - window_ns) * 1e-9, (k + 1) * level_ns * 1e-9) for k in range(count)]


def levels(path, count, level_ns, window_ns, load=LOAD_VECTOR, reading=READING_VECTOR):
    """Load power in dBm and mean V_det in volts of each level of a transient raw file."""
    windows = level_windows(count, level_ns, window_ns)
    plot = rawfile.read(path)
    time = plot.scale
    end_ns = float(np.max(time)) * 1e9
    if end_ns > (count + 0.5) * level_ns:
        raise DetectorError(
            f"{path}: waveforms run to {end_ns:.6g} ns, past the end of {count} levels of {level_ns:g} ns "
            f"at {count * level_ns:.6g} ns; the file holds more levels than given"
        )
    load_voltage = rawfile.evaluate(plot, load)
    vdet = rawfile.evaluate(plot, reading)
    power, mean = [], []
    for index, (start, stop) in enumerate(windows):
        try:
            carrier = harmonic.phasor(time, load_voltage, CARRIER_HZ, start, stop)
            mean.append(harmonic.window_mean(time, vdet, start, stop))
        except harmonic.MeasurementError as error:
            raise DetectorError(f"{path}: level {index + 1}: {error}") from None
        if carrier == 0:
            raise DetectorError(f"{path}: level {index + 1}: no carrier on {load}")
        power.append(10.0 * np.log10(abs(carrier) ** 2 / (2.0 * LOAD_OHMS) * 1e3))
    return np.array(power), np.array(mean)


def read_table(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise DetectorError(f"{path}: file not found") from None
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].replace(",", " ").strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise DetectorError(f"{path}:{number}: expected two columns, power in dBm and V_det in volts")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise DetectorError(f"{path}:{number}: non-numeric value in '{line.strip()}'") from None
    if not rows:
        raise DetectorError(f"{path}: no data rows")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def run(argv):
    parser = ArgumentParser(prog="python3 -m titra.detector", description=__doc__.split("\n")[0])
    parser.add_argument("calibration")
    parser.add_argument("test")
    args = parser.parse_args(argv)
    results = evaluate(*read_table(args.calibration), *read_table(args.test))
    return [f"{name} = {value:.6g}" for name, value in results.items()]


def main(argv=None):
    return run_main("titra.detector", run, argv)


if __name__ == "__main__":
    sys.exit(main())
