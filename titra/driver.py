"""Voltage gain of the driver from an ngspice ``ac`` analysis.

The raw file holds the driver's two input pins and its two drains. The gain is the
differential drain voltage over the differential input voltage, in dB. It is given at the
carrier, interpolated in dB between sweep points, with the frequency of its peak refined by a
parabola through the three highest points. The peak must lie inside the sweep, not at its
edge.

Usage::

    python3 -m titra.driver RAW [--inputs P,N] [--drains P,N] [--freq-ghz F]
"""

import argparse
import sys

import numpy as np

from titra import ArgumentParser, InputError, rawfile, run_main, sparam

CARRIER_HZ = 2.45e9
INPUTS = ("v(inp)", "v(inn)")
DRAINS = ("v(drvp)", "v(drvn)")


class DriverGainError(InputError):
    pass


def voltage_gain_db(plot, inputs=INPUTS, drains=DRAINS):
    """Frequencies in Hz and the differential voltage gain in dB of an ac plot."""
    if plot.names[0].lower() != "frequency":
        raise DriverGainError(f"{plot.path}: plot '{plot.plotname}' is not swept in frequency")
    if not plot.is_complex:
        raise DriverGainError(f"{plot.path}: plot '{plot.plotname}' holds no complex ac vectors")
    frequency = np.real(plot.scale).astype(float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise DriverGainError(f"{plot.path}: frequencies do not increase over at least three points")
    for name in (*inputs, *drains):
        if name not in plot:
            raise DriverGainError(f"{plot.path}: vector '{name}' is not in plot '{plot.plotname}'")
    source = np.abs(plot[inputs[0]] - plot[inputs[1]])
    output = np.abs(plot[drains[0]] - plot[drains[1]])
    if np.any(source == 0) or np.any(output == 0):
        raise DriverGainError(f"{plot.path}: a differential voltage is exactly zero; its gain in dB is undefined")
    return frequency, 20.0 * np.log10(output / source)


def figures(frequency, gain_db, target_hz=CARRIER_HZ):
    if not frequency[0] <= target_hz <= frequency[-1]:
        raise DriverGainError(
            f"{target_hz / 1e9:g} GHz lies outside the sweep "
            f"({frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz)"
        )
    try:
        peak = sparam.peak_hz(frequency, gain_db, sweep="sweep")
    except sparam.SParameterError as error:
        raise DriverGainError(str(error)) from None
    return {"gain_db": float(np.interp(target_hz, frequency, gain_db)), "peak_ghz": peak / 1e9}


def _pair(text):
    names = [part.strip() for part in text.split(",")]
    if len(names) != 2 or not all(names):
        raise argparse.ArgumentTypeError(f"takes two vector names such as v(inp),v(inn), not '{text}'")
    return tuple(names)


def run(argv):
    parser = ArgumentParser(prog="python3 -m titra.driver", description=__doc__.split("\n")[0])
    parser.add_argument("raw")
    parser.add_argument("--inputs", type=_pair, default=INPUTS, metavar="P,N")
    parser.add_argument("--drains", type=_pair, default=DRAINS, metavar="P,N")
    parser.add_argument("--freq-ghz", type=float, default=CARRIER_HZ / 1e9)
    args = parser.parse_args(argv)
    frequency, gain_db = voltage_gain_db(rawfile.read(args.raw), args.inputs, args.drains)
    results = figures(frequency, gain_db, args.freq_ghz * 1e9)
    return [f"{name} = {value:.6g}" for name, value in results.items()]


def main(argv=None):
    return run_main("titra.driver", run, argv)


if __name__ == "__main__":
    sys.exit(main())
