"""Power sweep figures: P1dB, AM-PM, drain efficiency, Psat and gain.

The bench drives the amplifier from a 50 ohm source in N equal steps of
rising amplitude, the first starting at t = 0, and the last part of each step
is measured. The raw file must hold ``v(src)`` (the source's open-circuit
voltage), ``v(load)`` (the voltage across the load, 50 ohm unless
``--load-ohms`` says otherwise) and ``i(vpa)`` (the current of the
output-stage supply source, negative when it delivers). It must end within
half a step of the last step, so that a file with more steps than ``--steps``
is refused.

Usage::

    python3 -m titra.sweep RAW --steps N --step-ns T --window-ns W --vpa V
        [--freq-ghz F] [--min NAME=EXPR ...] [--max NAME=EXPR ...]
        [--source EXPR] [--load EXPR] [--load-ohms R] [--supply-current EXPR]

``--min`` and ``--max`` print the extreme of a vector expression over the
measuring window of the step nearest to P1dB. ``--split EXPR`` names a node
between two stages, such as the driver's differential drain voltage, and
prints each stage's own AM-PM over the AM-PM window (``ampm_driver_deg`` from
the source to that node, ``ampm_stage_deg`` from it to the load) and the
first stage's own gain drop from the reference steps to P1dB
(``driver_drop_db``, positive when its gain falls). ``--source``, ``--load`` and
``--supply-current`` name other vectors, or sums and differences of vectors,
in place of the three above. A differential load is given as its voltage
difference with its whole resistance, for example ``--load v(outp)-v(outn)
--load-ohms 100``.
"""

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

from titra import ArgumentParser, InputError, harmonic, rawfile, run_main

SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
CARRIER_HZ = 2.45e9
REFERENCE_BACKOFF_DB = 20.0
COMPRESSION_DB = 1.0
AMPM_SPAN_DB = 10.0


class SweepError(InputError):
    pass


@dataclass
class Steps:
    pav_dbm: np.ndarray
    pout_dbm: np.ndarray
    phase_deg: np.ndarray
    psupply_mw: np.ndarray
    windows: list
    split: np.ndarray = None  # split node over source, complex, one a step

    @property
    def gain_db(self):
        return self.pout_dbm - self.pav_dbm


def dbm(watts):
    return 10.0 * np.log10(np.asarray(watts) * 1e3)


def step_windows(steps, step_ns, window_ns):
    """Start and stop time in s of the measuring window of each step."""
    if steps < 2:
        raise SweepError(f"a sweep needs at least 2 steps, got {steps}")
    if not 0 < window_ns <= step_ns:
        raise SweepError(f"window of {window_ns} ns does not fit in a step of {step_ns} ns")
    return [(((k + 1) * step_ns - window_ns) * 1e-9, (k + 1) * step_ns * 1e-9) for k in range(steps)]


def require_length(t, steps, step_ns):
    end_ns = float(np.max(t)) * 1e9
    if end_ns > (steps + 0.5) * step_ns:
        raise SweepError(
            f"waveforms run to {end_ns:.6g} ns, past the end of {steps} steps of {step_ns:g} ns at "
            f"{steps * step_ns:.6g} ns; the file holds more steps than given"
        )


def measure_steps(t, vsrc, vload, ipa, vpa, steps, step_ns, window_ns, freq_hz=CARRIER_HZ, load_ohms=LOAD_OHMS,
                  vsplit=None):
    if not vpa > 0:
        raise SweepError(f"supply voltage {vpa} V is not positive")
    if not load_ohms > 0:
        raise SweepError(f"load resistance {load_ohms} ohm is not positive")
    windows = step_windows(steps, step_ns, window_ns)
    require_length(t, steps, step_ns)
    source = np.empty(steps, dtype=complex)
    load = np.empty(steps, dtype=complex)
    supply = np.empty(steps)
    split = None if vsplit is None else np.empty(steps, dtype=complex)
    for k, (start, stop) in enumerate(windows):
        try:
            source[k] = harmonic.phasor(t, vsrc, freq_hz, start, stop)
            load[k] = harmonic.phasor(t, vload, freq_hz, start, stop)
            if split is not None:
                split[k] = harmonic.phasor(t, vsplit, freq_hz, start, stop)
            supply[k] = vpa * -harmonic.average(t, ipa, freq_hz, start, stop) * 1e3
        except harmonic.MeasurementError as error:
            raise SweepError(f"step {k + 1}: {error}") from None
    if np.any(np.abs(source) == 0) or np.any(np.abs(load) == 0):
        raise SweepError("a step has no source or load signal at the carrier")
    if split is not None and np.any(np.abs(split) == 0):
        raise SweepError("a step has no signal at the carrier on the split node")
    pav = dbm(np.abs(source) ** 2 / (8.0 * SOURCE_OHMS))
    pout = dbm(np.abs(load) ** 2 / (2.0 * load_ohms))
    phase = np.degrees(np.unwrap(np.angle(load) - np.angle(source)))
    if split is not None:
        split = split / source
    return Steps(pav, pout, phase, supply, windows, split)


def _at(values, position):
    low = int(np.floor(position))
    high = min(low + 1, len(values) - 1)
    fraction = position - low
    return float(values[low] + fraction * (values[high] - values[low]))


def compression_point(pout_dbm, gain_db):
    """P1dB position, output power and reference gain."""
    position, p1db, reference, _ = _compression(pout_dbm, gain_db)
    return position, p1db, reference


def _compression(pout_dbm, gain_db):
    """P1dB position, output power, reference gain and the number of reference steps.

    The reference gain is the mean gain of the lowest steps whose output lies
    at least 20 dB below P1dB, which depends on P1dB itself, so the two are
    solved together by iterating until the set of reference steps settles.
    """
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    last = len(gain_db) - 1
    count = 1
    for _ in range(len(gain_db) + 1):
        reference = float(np.mean(gain_db[:count]))
        position = None
        for k in range(1, last + 1):
            if gain_db[k] <= reference - COMPRESSION_DB:
                position = k - 1 + (gain_db[k - 1] - (reference - COMPRESSION_DB)) / (
                    gain_db[k - 1] - gain_db[k]
                )
                break
        if position is None:
            raise SweepError(
                f"gain never falls {COMPRESSION_DB:g} dB below the reference gain of "
                f"{reference:.3f} dB; extend the sweep to higher power"
            )
        p1db = _at(pout_dbm, position)
        below = pout_dbm <= p1db - REFERENCE_BACKOFF_DB
        if not below[0]:
            raise SweepError(
                f"no step lies {REFERENCE_BACKOFF_DB:g} dB or more below P1dB of {p1db:.3f} dBm "
                f"(lowest step {pout_dbm[0]:.3f} dBm); start the sweep lower"
            )
        settled = int(np.argmin(below)) if not below.all() else len(below)
        if settled == count:
            return position, p1db, reference, count
        count = settled
    raise SweepError("reference gain and P1dB do not settle")


def _rise_position(values, level, stop):
    """Fractional position of the last rise of values through level before stop."""
    points = [(float(k), float(values[k])) for k in range(int(np.floor(stop)) + 1)]
    if stop > points[-1][0]:
        points.append((stop, _at(values, stop)))
    for (x0, y0), (x1, y1) in reversed(list(zip(points, points[1:]))):
        if y0 <= level < y1:
            return x0 + (level - y0) / (y1 - y0) * (x1 - x0)
    return None


def _span(values, start, stop):
    """Peak-to-peak of values between two fractional step positions, both ends included."""
    points = [_at(values, start), _at(values, stop)]
    points += [float(values[k]) for k in range(len(values)) if start < k < stop]
    return max(points) - min(points)


def figures(steps):
    """Figures of merit, and the fractional step position of P1dB."""
    position, p1db, reference, count = _compression(steps.pout_dbm, steps.gain_db)
    start = _rise_position(steps.pout_dbm, p1db - AMPM_SPAN_DB, position)
    if start is None:
        raise SweepError(f"no step lies {AMPM_SPAN_DB:g} dB below P1dB; AM-PM cannot be measured")
    supply_mw = _at(steps.psupply_mw, position)
    if not supply_mw > 0:
        raise SweepError(f"supply power at P1dB is {supply_mw:.4g} mW; check the sign of i(vpa)")
    results = {
        "p1db_dbm": p1db,
        "ampm_deg": _span(steps.phase_deg, start, position),
        "drain_eff_pct": 100.0 * 10.0 ** (p1db / 10.0) / supply_mw,
        "psat_dbm": float(np.max(steps.pout_dbm)),
        "gain_db": reference,
    }
    if steps.split is not None:
        driver_phase = np.degrees(np.unwrap(np.angle(steps.split)))
        stage_phase = steps.phase_deg - driver_phase
        driver_gain = 20.0 * np.log10(np.abs(steps.split))
        results["ampm_driver_deg"] = _span(driver_phase, start, position)
        results["ampm_stage_deg"] = _span(stage_phase, start, position)
        results["driver_drop_db"] = float(np.mean(driver_gain[:count])) - _at(driver_gain, position)
    return results, position


def nearest_step(steps, position):
    low = int(np.floor(position))
    high = min(low + 1, len(steps.pout_dbm) - 1)
    target = _at(steps.pout_dbm, position)
    if abs(steps.pout_dbm[high] - target) < abs(steps.pout_dbm[low] - target):
        return high
    return low


def window_extreme(plot, expression, window, kind):
    values = rawfile.evaluate(plot, expression)
    _, inside = harmonic.window_samples(plot.scale, values, *window)
    return float(np.min(inside) if kind == "min" else np.max(inside))


def _extreme_term(text):
    match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S.*)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"expected NAME=EXPR, got '{text}'")
    return match.group(1), match.group(2)


def run(argv):
    parser = ArgumentParser(prog="python3 -m titra.sweep", description=__doc__.split("\n")[0])
    parser.add_argument("raw")
    parser.add_argument("--steps", type=int, required=True)
    parser.add_argument("--step-ns", type=float, required=True)
    parser.add_argument("--window-ns", type=float, required=True)
    parser.add_argument("--vpa", type=float, required=True)
    parser.add_argument("--freq-ghz", type=float, default=CARRIER_HZ / 1e9)
    parser.add_argument("--source", default="v(src)", metavar="EXPR")
    parser.add_argument("--load", default="v(load)", metavar="EXPR")
    parser.add_argument("--load-ohms", type=float, default=LOAD_OHMS, metavar="R")
    parser.add_argument("--supply-current", default="i(vpa)", metavar="EXPR")
    parser.add_argument("--split", metavar="EXPR")
    parser.add_argument("--min", type=_extreme_term, action="append", default=[], dest="minimum")
    parser.add_argument("--max", type=_extreme_term, action="append", default=[], dest="maximum")
    args = parser.parse_args(argv)

    plot = rawfile.read(args.raw)
    time = plot.scale
    steps = measure_steps(
        time, rawfile.evaluate(plot, args.source), rawfile.evaluate(plot, args.load),
        rawfile.evaluate(plot, args.supply_current), args.vpa,
        args.steps, args.step_ns, args.window_ns, args.freq_ghz * 1e9, args.load_ohms,
        None if args.split is None else rawfile.evaluate(plot, args.split),
    )
    results, position = figures(steps)
    extra = [name for name, _ in args.minimum + args.maximum]
    repeated = sorted({name for name in extra if extra.count(name) > 1 or name in results})
    if repeated:
        raise SweepError(f"figure names given twice: {', '.join(repeated)}")
    lines = [f"{name} = {value:.6g}" for name, value in results.items()]
    window = steps.windows[nearest_step(steps, position)]
    for kind, terms in (("min", args.minimum), ("max", args.maximum)):
        for name, expression in terms:
            lines.append(f"{name} = {window_extreme(plot, expression, window, kind):.6g}")
    return lines


def main(argv=None):
    return run_main("titra.sweep", run, argv)


if __name__ == "__main__":
    sys.exit(main())
