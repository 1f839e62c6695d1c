"""Power-down and turn-on through pa_en.

The enable bench drives the amplifier with a fixed carrier while pa_en
switches it between power-down and on. The carrier is taken one whole cycle
at a time: a one-cycle DFT of the output at the load and of the source gives
each cycle's gain and phase, and of the output alone each cycle's output
power. Times count from pa_en's 50% crossing, halfway between its lowest and
highest level in the record.

| figure | run | meaning |
| --- | --- | --- |
| ``off_current_ua`` | rising | mean supply current over the power-down window, positive when drawn, less the reference current when one is named |
| ``reference_off_ua`` | rising | mean reference pin current over the same window |
| ``turn_on_ns`` | rising | from the rising edge to the end of the last cycle whose gain or phase lies outside its band about the settled values |
| ``settled_gain_db`` | rising | mean cycle gain over the settled window, output amplitude over source amplitude |
| ``gain_step_db`` | rising | settled gain less the mean gain over the power-down window |
| ``isolation_db`` | falling | on-state output power less the power-down output power |
| ``turn_off_ns`` | falling | from the falling edge to the end of the last cycle whose output lies less than the isolation limit below the on state |
| ``rating_ratio`` | falling | worst terminal voltage over its rating across the record, with ``--stress`` |

Usage::

    python3 -m titra.enable rising RAW --power-down-ns START STOP --settled-ns START STOP
        [--supply EXPR ...] [--reference EXPR] [--gain-band-db 0.2] [--phase-band-deg 1]
    python3 -m titra.enable falling RAW --on-ns START STOP --power-down-ns START STOP
        [--isolation-db 30] [--stress TOP --cells PATH ...]

A rising run must step the gain up by at least ``--least-step-db``, so that a
pa_en which leaves the amplifier on gives no turn-on time at all, and its
settled window must itself stay inside the band, so that a record which
never settles gives none either. A falling run's output must reach the
isolation limit inside the power-down window.
"""

import math
import sys

import numpy as np

from titra import ArgumentParser, InputError, harmonic, rawfile, run_main, stress

CARRIER_HZ = 2.45e9
GAIN_BAND_DB = 0.2
PHASE_BAND_DEG = 1.0
ISOLATION_DB = 30.0
LEAST_STEP_DB = 10.0
MIN_SWING_V = 0.1
MIN_SOURCE_V = 1e-3
SUPPLIES = ("i(vvdd)", "i(vpabias)", "i(vpa)")


class EnableError(InputError):
    pass


def edge(t, enable, rising):
    """Time of the first 50% crossing of enable in the given direction."""
    t, enable = _clean(t, enable, "pa_en")
    low, high = float(np.min(enable)), float(np.max(enable))
    if high - low < MIN_SWING_V:
        raise EnableError(
            f"pa_en stays between {low:.4g} and {high:.4g} V; it never switches, so there is no edge"
        )
    middle = 0.5 * (low + high)
    above = enable > middle
    steps = np.nonzero(above[1:] != above[:-1])[0]
    wanted = [index for index in steps if above[index + 1] == rising]
    if not wanted:
        raise EnableError(f"pa_en has no {'rising' if rising else 'falling'} edge through {middle:.4g} V")
    index = wanted[0]
    fraction = (middle - enable[index]) / (enable[index + 1] - enable[index])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def _clean(t, x, what):
    try:
        return harmonic.clean_samples(t, x)
    except harmonic.MeasurementError as error:
        raise EnableError(f"{what}: {error}") from None


def cycles(t, x, start, stop, f_carrier=CARRIER_HZ, what="output"):
    """Centre time and complex carrier amplitude of each whole cycle in the window, ending at stop."""
    try:
        t, x = harmonic.clean_samples(t, x)
        harmonic.require_cover(t, start, stop, f"{what} window")
        grid, values = harmonic.uniform_cycles(t, x, f_carrier, start, stop)
    except harmonic.MeasurementError as error:
        raise EnableError(f"{what}: {error}") from None
    count = math.floor((stop - start) * f_carrier + 1e-9)
    grid = grid.reshape(count, -1)
    values = values.reshape(count, -1)
    phasors = 2.0 * np.mean(values * np.exp(-2j * np.pi * f_carrier * grid), axis=1)
    return grid[:, 0] + 0.5 / f_carrier, phasors


def _inside(times, start, stop):
    return (times >= start) & (times <= stop)


def _require_window(start, stop, begin, end, what):
    if not stop > start:
        raise EnableError(f"{what} window [{start * 1e9:.6g}, {stop * 1e9:.6g}] ns is empty")
    tolerance = 1e-9 * max(abs(begin), abs(end))
    if start < begin - tolerance or stop > end + tolerance:
        raise EnableError(
            f"{what} window [{start * 1e9:.6g}, {stop * 1e9:.6g}] ns lies outside "
            f"[{begin * 1e9:.6g}, {end * 1e9:.6g}] ns, where it must fall"
        )


def gain_and_phase(t, load, source, start, stop, f_carrier=CARRIER_HZ):
    """Centre time, gain in dB and phase in degrees of each cycle, load over source."""
    times, out = cycles(t, load, start, stop, f_carrier, "output")
    _, into = cycles(t, source, start, stop, f_carrier, "source")
    weak = np.nonzero(np.abs(into) < MIN_SOURCE_V)[0]
    if weak.size:
        raise EnableError(
            f"source carries {abs(into[weak[0]]) * 1e3:.3g} mV at {times[weak[0]] * 1e9:.6g} ns, below "
            f"{MIN_SOURCE_V * 1e3:g} mV, so the gain there is undefined"
        )
    ratio = out / into
    return times, 20 * np.log10(np.maximum(np.abs(ratio), 1e-30)), ratio


def turn_on(t, enable, load, source, settled, power_down, f_carrier=CARRIER_HZ,
            gain_band=GAIN_BAND_DB, phase_band=PHASE_BAND_DEG, least_step=LEAST_STEP_DB):
    """Turn-on time after pa_en's rising edge, with the settled gain and the step from power-down."""
    rise = edge(t, enable, rising=True)
    _require_window(settled[0], settled[1], rise, t[-1], "settled")
    _require_window(power_down[0], power_down[1], t[0], rise, "power-down")
    times, gain, ratio = gain_and_phase(t, load, source, rise, settled[1], f_carrier)
    window = _inside(times, *settled)
    if not np.any(window):
        raise EnableError("settled window holds no whole carrier cycle")
    settled_gain = float(np.mean(gain[window]))
    direction = np.mean(ratio[window] / np.abs(ratio[window]))
    phase = np.degrees(np.angle(ratio / direction))
    outside = (np.abs(gain - settled_gain) > gain_band) | (np.abs(phase) > phase_band)

    _, off_gain, _ = gain_and_phase(t, load, source, *power_down, f_carrier)
    step = settled_gain - float(np.mean(off_gain))
    if step < least_step:
        raise EnableError(
            f"pa_en rising at {rise * 1e9:.6g} ns moved the gain by {step:.3g} dB, less than {least_step:g} dB, "
            "so the amplifier was not powered down before the edge and no turn-on took place"
        )
    late = np.nonzero(outside & window)[0]
    if late.size:
        worst_gain = float(np.max(np.abs(gain[window] - settled_gain)))
        worst_phase = float(np.max(np.abs(phase[window])))
        raise EnableError(
            f"gain or phase leaves its band inside the settled window at {times[late[0]] * 1e9:.6g} ns "
            f"(up to {worst_gain:.3g} dB and {worst_phase:.3g} degrees from the window's mean), "
            "so the record never settles"
        )
    # a slow creep can stay inside the band over a short window, so its two halves must agree
    middle = 0.5 * (settled[0] + settled[1])
    early, later = window & (times < middle), window & (times >= middle)
    drift_gain = float(np.mean(gain[later]) - np.mean(gain[early]))
    drift_phase = float(np.mean(phase[later]) - np.mean(phase[early]))
    if abs(drift_gain) > 0.5 * gain_band or abs(drift_phase) > 0.5 * phase_band:
        raise EnableError(
            f"gain moves {drift_gain:.3g} dB and phase {drift_phase:.3g} degrees from the first half of the "
            f"settled window to the second, more than half their bands, so the record never settles"
        )
    last = np.nonzero(outside)[0]
    period = 1.0 / f_carrier
    settle = times[last[-1]] + 0.5 * period if last.size else times[0] - 0.5 * period
    return settle - rise, settled_gain, step


def turn_off(t, enable, load, on, power_down, f_carrier=CARRIER_HZ, isolation_limit=ISOLATION_DB):
    """Isolation in dB and turn-off time after pa_en's falling edge."""
    fall = edge(t, enable, rising=False)
    _require_window(on[0], on[1], t[0], fall, "on-state")
    try:
        following = edge(t[t > fall], enable[t > fall], rising=True)
    except EnableError:
        following = t[-1]
    _require_window(power_down[0], power_down[1], fall, following, "power-down")
    _, on_phasors = cycles(t, load, *on, f_carrier, "on-state output")
    times, phasors = cycles(t, load, fall, power_down[1], f_carrier, "power-down output")
    on_power = float(np.mean(np.abs(on_phasors) ** 2))
    power = np.abs(phasors) ** 2
    window = _inside(times, *power_down)
    if not np.any(window):
        raise EnableError("power-down window holds no whole carrier cycle")
    off_power = float(np.mean(power[window]))
    if not on_power > 0:
        raise EnableError("on-state output is zero; the carrier did not reach the load")
    isolation = 10 * math.log10(on_power / off_power) if off_power > 0 else math.inf
    below = 10 * np.log10(on_power / np.maximum(power, 1e-300))
    short = np.nonzero(below < isolation_limit)[0]
    period = 1.0 / f_carrier
    if short.size and short[-1] == times.size - 1:
        raise EnableError(
            f"output is only {below[-1]:.3g} dB below its on-state level at {times[-1] * 1e9:.6g} ns, the end "
            f"of the power-down window, so it never reaches {isolation_limit:g} dB of isolation"
        )
    settle = times[short[-1]] + 0.5 * period if short.size else times[0] - 0.5 * period
    return isolation, settle - fall


def off_current(t, supplies, start, stop, reference=None):
    """Mean current drawn from the supplies in uA, less the reference's, and the reference's own."""
    if not supplies:
        raise EnableError("no supply current was given")
    total = np.zeros_like(np.asarray(t, dtype=float))
    for current in supplies:
        total = total + np.asarray(current, dtype=float)
    drawn = -_mean(t, total, start, stop, "supply current")
    apart = 0.0 if reference is None else _mean(t, reference, start, stop, "reference current")
    own = drawn - apart
    if own < 0:
        raise EnableError(
            f"supplies deliver {own * 1e6:.4g} uA back into their sources over the power-down window; "
            "a current's sign or name is wrong"
        )
    return 1e6 * own, 1e6 * apart


def _mean(t, x, start, stop, what):
    try:
        return harmonic.window_mean(t, x, start, stop)
    except harmonic.MeasurementError as error:
        raise EnableError(f"{what}: {error}") from None


def _window(values):
    return values[0] * 1e-9, values[1] * 1e-9


def run(argv):
    parser = ArgumentParser(prog="python3 -m titra.enable", description=__doc__.split("\n")[0])
    parser.add_argument("run", choices=("rising", "falling"))
    parser.add_argument("raw")
    parser.add_argument("--power-down-ns", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    parser.add_argument("--settled-ns", type=float, nargs=2, metavar=("START", "STOP"))
    parser.add_argument("--on-ns", type=float, nargs=2, metavar=("START", "STOP"))
    parser.add_argument("--supply", nargs="+", default=list(SUPPLIES), metavar="EXPR")
    parser.add_argument("--reference", metavar="EXPR")
    parser.add_argument("--gain-band-db", type=float, default=GAIN_BAND_DB)
    parser.add_argument("--phase-band-deg", type=float, default=PHASE_BAND_DEG)
    parser.add_argument("--least-step-db", type=float, default=LEAST_STEP_DB)
    parser.add_argument("--isolation-db", type=float, default=ISOLATION_DB)
    parser.add_argument("--carrier-ghz", type=float, default=CARRIER_HZ / 1e9)
    parser.add_argument("--enable", default="v(pa_en)", metavar="EXPR")
    parser.add_argument("--load", default="v(load)", metavar="EXPR")
    parser.add_argument("--source", default="v(s0)", metavar="EXPR")
    parser.add_argument("--stress", metavar="TOP")
    parser.add_argument("--cells", nargs="+", default=[], metavar="PATH")
    args = parser.parse_args(argv)
    plot = rawfile.read(args.raw)
    t = plot.scale
    enable = rawfile.evaluate(plot, args.enable)
    load = rawfile.evaluate(plot, args.load)
    f_carrier = args.carrier_ghz * 1e9
    power_down = _window(args.power_down_ns)
    if args.run == "rising":
        if args.settled_ns is None:
            raise EnableError("a rising run needs --settled-ns")
        supplies = [rawfile.evaluate(plot, name) for name in args.supply]
        reference = None if args.reference is None else rawfile.evaluate(plot, args.reference)
        source = rawfile.evaluate(plot, args.source)
        current, apart = off_current(t, supplies, *power_down, reference)
        settle, gain, step = turn_on(t, enable, load, source, _window(args.settled_ns), power_down, f_carrier,
                                     args.gain_band_db, args.phase_band_deg, args.least_step_db)
        lines = [
            f"off_current_ua = {current:.6g}",
            f"turn_on_ns = {settle * 1e9:.6g}",
            f"settled_gain_db = {gain:.6g}",
            f"gain_step_db = {step:.6g}",
        ]
        if reference is not None:
            lines.append(f"reference_off_ua = {apart:.6g}")
        return lines
    if args.on_ns is None:
        raise EnableError("a falling run needs --on-ns")
    isolation, settle = turn_off(t, enable, load, _window(args.on_ns), power_down, f_carrier, args.isolation_db)
    lines = [f"isolation_db = {isolation:.6g}", f"turn_off_ns = {settle * 1e9:.6g}"]
    if args.stress:
        lines += stress.report(plot, stress.flatten(args.stress, args.cells))
    return lines


def main(argv=None):
    return run_main("titra.enable", run, argv)


if __name__ == "__main__":
    sys.exit(main())
