"""Supply pushing: amplitude modulation of the carrier by a tone on the supply.

The bench drives the amplifier with a fixed carrier and, once the bias
networks have settled, puts a small tone on a supply. The output stage's
gates rest on vdd through the driver coil, so the tone moves the carrier
amplitude at the load, and the figure is the level of one amplitude
modulation sideband relative to the carrier.

The carrier envelope is taken cycle by cycle. ``harmonic.uniform_cycles``
resamples the whole carrier cycles of the window uniformly, and the
magnitude of each cycle's carrier phasor is one envelope sample, so the
carrier's harmonics and any slow voltage at the load drop out. The envelope
is then resampled onto a uniform grid over the last whole tone periods in
the window. There a least-squares fit of a constant, a straight line and the
tone gives the carrier amplitude A and the tone amplitude a. The line is
fitted because the bias networks still creep by a few millivolts when the
tone starts, and a ramp over whole tone periods has a component at the tone
frequency of its own. With the modulation depth m = a / A, each sideband of
``A (1 + m sin(2 pi f t)) cos(2 pi fc t)`` lies 20 log10(m / 2) below the
carrier.

The figure counts amplitude modulation only. The same tone also moves the
carrier's phase, which a spectrum analyser would see as a part of the
sidebands that adds to one and takes from the other. That part is left out,
and so are the tone's harmonics in the envelope.

The window should leave out the first tone period, where the envelope still
carries its response to the tone's onset. Taken from the onset, three
periods of the bench read 0.15 dB below a run settled for six periods, and
the two periods after the first agree with it within 0.01 dB.

Usage::

    python3 -m titra.pushing RAW --tone-mhz F --window-ns START STOP
        [--carrier-ghz FC] [--load EXPR] [--supply EXPR]

| figure | meaning |
| --- | --- |
| ``pushing_dbc`` | level of one sideband relative to the carrier, 20 log10(m / 2) |
| ``depth_pct`` | modulation depth m in percent |
| ``carrier_v`` | carrier amplitude at the load, V peak |
| ``supply_tone_mv`` | tone amplitude on the supply vector, mV peak |

The supply vector (``v(vdd)`` unless ``--supply`` names another) must carry
the tone, at least 1 mV peak, or the run fails, so that a tone that never
reached the circuit does not pass as a quiet one.
"""

import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from titra import ArgumentParser, InputError, harmonic, rawfile, run_main

CARRIER_HZ = 2.45e9
MIN_TONE_PERIODS = 2
POINTS_PER_TONE_PERIOD = 512
MIN_CARRIER_V = 1e-3
MIN_SUPPLY_TONE_V = 1e-3


class PushingError(InputError):
    pass


def tone_span(f_tone, t_start, t_stop):
    """Start of the last whole tone periods in the window, and their count."""
    if not f_tone > 0:
        raise PushingError(f"tone frequency {f_tone} Hz is not positive")
    periods = math.floor((t_stop - t_start) * f_tone + 1e-9)
    if periods < MIN_TONE_PERIODS:
        raise PushingError(
            f"window [{t_start:.6g}, {t_stop:.6g}] s holds {periods} whole periods of the {f_tone:.6g} Hz tone; "
            f"at least {MIN_TONE_PERIODS} are needed"
        )
    return t_stop - periods / f_tone, periods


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


def tone_fit(times, values, f_tone, begin, end, periods):
    """Mean level and tone amplitude of a smooth waveform over whole tone periods."""
    count = periods * POINTS_PER_TONE_PERIOD
    grid = begin + (np.arange(count) + 0.5) * ((end - begin) / count)
    resampled = CubicSpline(times, values)(grid)
    phase = 2 * np.pi * f_tone * (grid - begin)
    ramp = (grid - 0.5 * (begin + end)) / (end - begin)
    columns = np.column_stack((np.ones_like(grid), ramp, np.cos(phase), np.sin(phase)))
    coefficients, *_ = np.linalg.lstsq(columns, resampled, rcond=None)
    return float(coefficients[0]), float(math.hypot(coefficients[2], coefficients[3]))


def measure(t, load, supply, f_tone, t_start, t_stop, f_carrier=CARRIER_HZ):
    """Sideband level in dBc, modulation depth, carrier amplitude and supply tone amplitude."""
    try:
        load_times, load = harmonic.clean_samples(t, load)
        supply_times, supply = harmonic.clean_samples(t, supply)
        harmonic.require_cover(load_times, t_start, t_stop, "tone window")
    except harmonic.MeasurementError as error:
        raise PushingError(str(error)) from None
    begin, periods = tone_span(f_tone, t_start, t_stop)

    times, amplitude = envelope(load_times, load, f_carrier, begin, t_stop)
    carrier, tone = tone_fit(times, amplitude, f_tone, begin, t_stop, periods)
    if carrier < MIN_CARRIER_V:
        raise PushingError(
            f"carrier amplitude {carrier:.3g} V is below {MIN_CARRIER_V:g} V; the carrier did not reach the load"
        )
    _, supply_tone = tone_fit(supply_times, supply, f_tone, begin, t_stop, periods)
    if supply_tone < MIN_SUPPLY_TONE_V:
        raise PushingError(
            f"supply tone {supply_tone * 1e3:.3g} mV is below {MIN_SUPPLY_TONE_V * 1e3:g} mV; "
            "the tone did not reach the supply"
        )

    depth = tone / carrier
    return {
        "pushing_dbc": 20 * math.log10(depth / 2),
        "depth_pct": 100 * depth,
        "carrier_v": carrier,
        "supply_tone_mv": 1e3 * supply_tone,
    }


def run(argv):
    parser = ArgumentParser(prog="python3 -m titra.pushing", description=__doc__.split("\n")[0])
    parser.add_argument("raw")
    parser.add_argument("--tone-mhz", type=float, required=True)
    parser.add_argument("--window-ns", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    parser.add_argument("--carrier-ghz", type=float, default=CARRIER_HZ / 1e9)
    parser.add_argument("--load", default="v(load)", metavar="EXPR")
    parser.add_argument("--supply", default="v(vdd)", metavar="EXPR")
    args = parser.parse_args(argv)
    plot = rawfile.read(args.raw)
    load = rawfile.evaluate(plot, args.load)
    supply = rawfile.evaluate(plot, args.supply)
    figures = measure(plot.scale, load, supply, args.tone_mhz * 1e6,
                      args.window_ns[0] * 1e-9, args.window_ns[1] * 1e-9, args.carrier_ghz * 1e9)
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def main(argv=None):
    return run_main("titra.pushing", run, argv)


if __name__ == "__main__":
    sys.exit(main())
