"""Supply pushing: amplitude modulation of the carrier by tones on the supply.

The bench drives the amplifier with a fixed carrier and, once the bias
networks have settled, puts several small tones on a supply at once. The
output stage's gates rest on vdd through the driver coil, so each tone moves
the carrier amplitude at the load, and each tone's figure is the level of one
amplitude modulation sideband relative to the carrier.

The carrier envelope is taken cycle by cycle. ``harmonic.uniform_cycles``
resamples the whole carrier cycles of the window uniformly, and the
magnitude of each cycle's carrier phasor is one envelope sample, so the
carrier's harmonics and any slow voltage at the load drop out. A
least-squares fit over the window then gives the carrier amplitude A and
each tone's amplitude a in the envelope, fitted together with a constant, a
straight line, and the second-order products of the tones (each tone's
second harmonic, and the sum and difference of each pair). The line is
fitted because the bias networks still creep by a few millivolts when the
tones start. The products are fitted because the envelope carries them at a
few percent of the tones, and a product left out of the fit would leak into
any tone near it in a short window. With the modulation depth m = a / A,
each sideband of ``A (1 + m sin(2 pi f t)) cos(2 pi fc t)`` lies
20 log10(m / 2) below the carrier.

The tones must be set apart so that the fit can tell them from each other
and from their products. Every tone must lie at least half a resolution step
(0.5 / T for a window of T) from every other tone and every product, and the
lowest tone must fill two whole periods of the window. A set that breaks
either rule fails rather than giving a figure.

The figure counts amplitude modulation only. The same tones also move the
carrier's phase, which a spectrum analyser would see as a part of the
sidebands that adds to one and takes from the other. That part is left out.

The window should leave out the first period of the lowest tone, where the
envelope still carries its response to the tones' onset.

Usage::

    python3 -m titra.pushing RAW --tone-mhz F [F ...] [--recorded-mhz F ...]
        --window-ns START STOP [--carrier-ghz FC] [--load EXPR] [--supply EXPR]

| figure | meaning |
| --- | --- |
| ``pushing_dbc`` | worst sideband of the ``--tone-mhz`` tones, 20 log10(m / 2) |
| ``worst_tone_mhz`` | the tone that gives ``pushing_dbc`` |
| ``carrier_v`` | carrier amplitude at the load, V peak |
| ``sideband_<F>mhz_dbc`` | sideband of the tone at F MHz, for every tone |
| ``depth_<F>mhz_pct`` | modulation depth m of that tone in percent |
| ``supply_<F>mhz_mv`` | that tone's amplitude on the supply vector, mV peak |

In a name, F is written with ``p`` for its decimal point, so 42.5 MHz gives
``sideband_42p5mhz_dbc``. The ``--recorded-mhz`` tones are measured and
printed like the others but take no part in ``pushing_dbc``. The supply
vector (``v(vdd)`` unless ``--supply`` names another) must carry every
tone, at least 1 mV peak each, or the run fails, so that a tone that never
reached the circuit does not pass as a quiet one.
"""

import itertools
import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from titra import ArgumentParser, InputError, harmonic, rawfile, run_main

CARRIER_HZ = 2.45e9
MIN_TONE_PERIODS = 2
MIN_SEPARATION_STEPS = 0.4
SUPPLY_POINTS_PER_PERIOD = 32
MIN_SUPPLY_POINTS = 2048
MIN_CARRIER_V = 1e-3
MIN_SUPPLY_TONE_V = 1e-3


class PushingError(InputError):
    pass


def products(tones):
    """Second harmonics, sums and differences of the tones, without repeats."""
    found = [2 * f for f in tones]
    for first, second in itertools.combinations(tones, 2):
        found += [first + second, abs(first - second)]
    unique = []
    for f in sorted(found):
        if not unique or f - unique[-1] > 1e-9 * f:
            unique.append(f)
    return unique


def check_tones(tones, t_start, t_stop):
    """The fit's frequencies, tones first then their products, once the tones pass both rules."""
    if not tones:
        raise PushingError("no tone was given")
    for f in tones:
        if not (math.isfinite(f) and f > 0):
            raise PushingError(f"tone frequency {f} Hz is not positive")
    span = t_stop - t_start
    if not span > 0:
        raise PushingError(f"window [{t_start:.6g}, {t_stop:.6g}] s is empty")
    lowest = min(tones)
    periods = span * lowest
    if periods < MIN_TONE_PERIODS - 1e-9:
        raise PushingError(
            f"window [{t_start:.6g}, {t_stop:.6g}] s holds {periods:.3g} periods of the {lowest:.6g} Hz tone; "
            f"at least {MIN_TONE_PERIODS} are needed"
        )
    extra = products(tones)
    least = MIN_SEPARATION_STEPS / span
    for index, f in enumerate(tones):
        others = [g for other, g in enumerate(tones) if other != index]
        for g in others + extra:
            if abs(f - g) < least * (1 - 1e-9):
                what = "tone" if g in others else "second-order product"
                raise PushingError(
                    f"the {f:.6g} Hz tone lies {abs(f - g):.3g} Hz from the {g:.6g} Hz {what}; "
                    f"a window of {span:.6g} s tells apart only frequencies {least:.3g} Hz or more apart"
                )
    return list(tones) + extra


def envelope(t, x, f_carrier, t_start, t_stop):
    """Carrier amplitude, one sample a whole carrier cycle, at each cycle's centre."""
    try:
        grid, values = harmonic.uniform_cycles(t, x, f_carrier, t_start, t_stop)
    except harmonic.MeasurementError as error:
        raise PushingError(str(error)) from None
    cycles = math.floor((t_stop - t_start) * f_carrier + 1e-9)
    grid = grid.reshape(cycles, -1)
    values = values.reshape(cycles, -1)
    amplitude = np.abs(2.0 * np.mean(values * np.exp(-2j * np.pi * f_carrier * grid), axis=1))
    return grid[:, 0] + 0.5 / f_carrier, amplitude


def fit(times, values, frequencies, begin, end):
    """Mean level and the amplitude at each frequency, fitted with a straight line."""
    phase = 2 * np.pi * np.outer(times - begin, frequencies)
    ramp = (times - 0.5 * (begin + end)) / (end - begin)
    columns = np.column_stack((np.ones_like(times), ramp, np.cos(phase), np.sin(phase)))
    coefficients, *_ = np.linalg.lstsq(columns, values, rcond=None)
    count = len(frequencies)
    return float(coefficients[0]), np.hypot(coefficients[2:2 + count], coefficients[2 + count:])


def uniform(times, values, begin, end, count):
    """A smooth waveform resampled at the centres of count equal steps."""
    grid = begin + (np.arange(count) + 0.5) * ((end - begin) / count)
    return grid, CubicSpline(times, values)(grid)


def measure(t, load, supply, tones, t_start, t_stop, f_carrier=CARRIER_HZ):
    """Carrier amplitude, and the sideband, depth and supply amplitude of each tone, in the tones' order."""
    frequencies = check_tones(tones, t_start, t_stop)
    try:
        load_times, load = harmonic.clean_samples(t, load)
        supply_times, supply = harmonic.clean_samples(t, supply)
        harmonic.require_cover(load_times, t_start, t_stop, "tone window")
        harmonic.require_cover(supply_times, t_start, t_stop, "tone window")
    except harmonic.MeasurementError as error:
        raise PushingError(str(error)) from None

    times, amplitude = envelope(load_times, load, f_carrier, t_start, t_stop)
    carrier, envelope_tones = fit(times, amplitude, frequencies, t_start, t_stop)
    if carrier < MIN_CARRIER_V:
        raise PushingError(
            f"carrier amplitude {carrier:.3g} V is below {MIN_CARRIER_V:g} V; the carrier did not reach the load"
        )
    count = max(MIN_SUPPLY_POINTS, math.ceil((t_stop - t_start) * max(frequencies) * SUPPLY_POINTS_PER_PERIOD))
    grid, resampled = uniform(supply_times, supply, t_start, t_stop, count)
    _, supply_tones = fit(grid, resampled, frequencies, t_start, t_stop)

    results = []
    for f, tone, on_supply in zip(tones, envelope_tones, supply_tones):
        if on_supply < MIN_SUPPLY_TONE_V:
            raise PushingError(
                f"supply tone at {f:.6g} Hz is {on_supply * 1e3:.3g} mV, below {MIN_SUPPLY_TONE_V * 1e3:g} mV; "
                "the tone did not reach the supply"
            )
        depth = tone / carrier
        results.append({
            "tone_hz": f,
            "sideband_dbc": 20 * math.log10(depth / 2) if depth > 0 else -math.inf,
            "depth_pct": 100 * depth,
            "supply_mv": 1e3 * on_supply,
        })
    return carrier, results


def worst(results, judged):
    """The result of the judged tone with the highest sideband."""
    chosen = [result for result in results if result["tone_hz"] in judged]
    if len(chosen) != len(judged):
        raise PushingError("a judged tone has no result")
    return max(chosen, key=lambda result: result["sideband_dbc"])


def label(f_hz):
    return f"{f_hz / 1e6:g}".replace(".", "p") + "mhz"


def run(argv):
    parser = ArgumentParser(prog="python3 -m titra.pushing", description=__doc__.split("\n")[0])
    parser.add_argument("raw")
    parser.add_argument("--tone-mhz", type=float, nargs="+", required=True)
    parser.add_argument("--recorded-mhz", type=float, nargs="+", default=[])
    parser.add_argument("--window-ns", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    parser.add_argument("--carrier-ghz", type=float, default=CARRIER_HZ / 1e9)
    parser.add_argument("--load", default="v(load)", metavar="EXPR")
    parser.add_argument("--supply", default="v(vdd)", metavar="EXPR")
    args = parser.parse_args(argv)
    judged = [f * 1e6 for f in args.tone_mhz]
    tones = judged + [f * 1e6 for f in args.recorded_mhz]
    plot = rawfile.read(args.raw)
    load = rawfile.evaluate(plot, args.load)
    supply = rawfile.evaluate(plot, args.supply)
    carrier, results = measure(plot.scale, load, supply, tones,
                               args.window_ns[0] * 1e-9, args.window_ns[1] * 1e-9, args.carrier_ghz * 1e9)
    chosen = worst(results, judged)
    lines = [
        f"pushing_dbc = {chosen['sideband_dbc']:.6g}",
        f"worst_tone_mhz = {chosen['tone_hz'] / 1e6:.6g}",
        f"carrier_v = {carrier:.6g}",
    ]
    for result in results:
        name = label(result["tone_hz"])
        lines += [
            f"sideband_{name}_dbc = {result['sideband_dbc']:.6g}",
            f"depth_{name}_pct = {result['depth_pct']:.6g}",
            f"supply_{name}_mv = {result['supply_mv']:.6g}",
        ]
    return lines


def main(argv=None):
    return run_main("titra.pushing", run, argv)


if __name__ == "__main__":
    sys.exit(main())
