"""Small-signal figures from ngspice ``sp`` analyses.

The two-port raw file comes from the bench with its input and output baluns,
so its ports are single-ended 50 ohm ports. It gives the gain and input
return loss at the carrier, interpolated in dB between sweep points.

The four-port raw file comes from ports at the chip pins: port 1 is the
positive and port 2 the negative input pin, port 3 the positive and port 4
the negative output pin, all 50 ohm. Its mixed-mode differential and
common-mode two-ports are judged with the Edwards-Sinsky stability factor
mu over every frequency of the sweep.

Every sweep must cover 0.1 to 10 GHz, the band over which stability is
judged, or no figure is given.

The band raw file is a fine sweep of the same two-port around the carrier.
It gives the frequency of the gain peak, refined by a parabola through the
three highest points in dB, and the in-band ripple, the largest less the
smallest gain from 2.400 to 2.4835 GHz with both band edges interpolated.
The peak must lie inside the fine sweep, not at its edge.

ngspice names the vectors ``s_i_j`` for the wave leaving port i when port j
is driven, so ``s_2_1`` is the forward transmission.

Usage::

    python3 -m titra.sparam [--two-port RAW2] [--four-port RAW4] [--ports P1,P2,P3,P4] [--freq-ghz F]
        [--band RAW]
"""

import argparse
import sys

import numpy as np

from titra import ArgumentParser, InputError, rawfile, run_main

CARRIER_HZ = 2.45e9
PORT_OHMS = 50.0
BAND_HZ = (0.1e9, 10e9)
CHANNELS_HZ = (2.400e9, 2.4835e9)
BAND_TOLERANCE = 1e-6


class SParameterError(InputError):
    pass


def _frequencies(plot):
    frequency = np.real(plot.scale).astype(float)
    if plot.names[0].lower() != "frequency":
        raise SParameterError(f"{plot.path}: plot '{plot.plotname}' is not swept in frequency")
    if frequency.size < 1 or np.any(np.diff(frequency) <= 0):
        raise SParameterError(f"{plot.path}: frequencies do not increase")
    return frequency


def s_matrix(plot, ports, numbers=None, band=BAND_HZ):
    """Frequencies in Hz and the S matrices of an sp plot, shaped (points, ports, ports).

    numbers picks the ngspice port numbers to use, in order, when one analysis holds more
    than one network."""
    numbers = list(range(1, ports + 1)) if numbers is None else list(numbers)
    if len(numbers) != ports:
        raise SParameterError(f"{ports} ports needed, {len(numbers)} given")
    frequency = _frequencies(plot)
    low, high = band
    if frequency[0] > low * (1 + BAND_TOLERANCE) or frequency[-1] < high * (1 - BAND_TOLERANCE):
        raise SParameterError(
            f"{plot.path}: the sweep spans {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
            f"and does not cover {low / 1e9:g} to {high / 1e9:g} GHz"
        )
    matrix = np.empty((frequency.size, ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            matrix[:, row, column] = plot[f"s_{numbers[row]}_{numbers[column]}"]
    return frequency, matrix


def magnitude_db_at(frequency, values, target_hz):
    if not frequency[0] <= target_hz <= frequency[-1]:
        raise SParameterError(
            f"{target_hz / 1e9:g} GHz lies outside the sweep "
            f"({frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz)"
        )
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise SParameterError("an S-parameter is exactly zero; its level in dB is undefined")
    return float(np.interp(target_hz, frequency, 20.0 * np.log10(magnitude)))


def two_port_figures(frequency, matrix, target_hz=CARRIER_HZ):
    return {
        "gain_db": magnitude_db_at(frequency, matrix[:, 1, 0], target_hz),
        "input_rl_db": -magnitude_db_at(frequency, matrix[:, 0, 0], target_hz),
    }


def peak_hz(frequency, gain_db, sweep="band sweep"):
    """Frequency of the gain's peak, refined by a parabola through the three highest points."""
    top = int(np.argmax(gain_db))
    if top == 0 or top == gain_db.size - 1:
        raise SParameterError(
            f"the gain peaks at the edge of the {sweep} ({frequency[top] / 1e9:g} GHz); widen the sweep"
        )
    x = frequency[top - 1:top + 2]
    y = gain_db[top - 1:top + 2]
    curvature, slope, _ = np.polyfit(x - x[1], y, 2)
    return float(x[1] - slope / (2.0 * curvature)) if curvature < 0 else float(x[1])


def band_figures(frequency, s21, channels=CHANNELS_HZ):
    """Gain-peak frequency in GHz and in-band ripple in dB of a fine two-port sweep."""
    magnitude = np.abs(s21)
    if np.any(magnitude == 0):
        raise SParameterError("S21 is exactly zero; its level in dB is undefined")
    gain = 20.0 * np.log10(magnitude)
    peak = peak_hz(frequency, gain)
    low, high = channels
    if not (frequency[0] <= low and high <= frequency[-1]):
        raise SParameterError(
            f"the band sweep spans {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz and does not "
            f"cover {low / 1e9:g} to {high / 1e9:g} GHz"
        )
    inside = gain[(frequency > low) & (frequency < high)]
    edges = np.interp([low, high], frequency, gain)
    values = np.concatenate((inside, edges))
    return {"gain_peak_ghz": peak / 1e9, "ripple_db": float(np.max(values) - np.min(values))}


def mu_factor(matrix):
    """Edwards-Sinsky mu of two-port S matrices shaped (points, 2, 2)."""
    s11, s12 = matrix[:, 0, 0], matrix[:, 0, 1]
    s21, s22 = matrix[:, 1, 0], matrix[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise SParameterError("mu is undefined where S22 and S12 S21 both vanish")
    return (1.0 - np.abs(s11) ** 2) / denominator


def mixed_mode(frequency, matrix):
    """Differential-mode and common-mode two-ports of a pin-ordered four-port.

    scikit-rf pairs single-ended ports (0, 1) and (2, 3) with the first of
    each pair positive, and orders the result d1, d2, c1, c2. That matches the
    pin order here, so no renumbering is needed.
    """
    import skrf

    network = skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=matrix, z0=PORT_OHMS
    )
    network.se2gmm(p=2)
    return network.s[:, 0:2, 0:2], network.s[:, 2:4, 2:4]


def four_port_figures(frequency, matrix):
    differential, common = mixed_mode(frequency, matrix)
    mu_diff = float(np.min(mu_factor(differential)))
    mu_cm = float(np.min(mu_factor(common)))
    return {"mu_diff_min": mu_diff, "mu_cm_min": mu_cm, "mu_min": min(mu_diff, mu_cm)}


def _port_numbers(text):
    try:
        numbers = [int(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"takes four port numbers such as 3,4,5,6, not '{text}'") from None
    if len(numbers) != 4 or len(set(numbers)) != 4 or min(numbers) < 1:
        raise argparse.ArgumentTypeError(f"takes four distinct port numbers, not '{text}'")
    return numbers


def run(argv):
    parser = ArgumentParser(prog="python3 -m titra.sparam", description=__doc__.split("\n")[0])
    parser.add_argument("--two-port", metavar="RAW2")
    parser.add_argument("--four-port", metavar="RAW4")
    parser.add_argument("--freq-ghz", type=float, default=CARRIER_HZ / 1e9)
    parser.add_argument("--ports", type=_port_numbers, default=None, metavar="P1,P2,P3,P4",
                        help="ngspice port numbers of the four-port, in pin order")
    parser.add_argument("--band", metavar="RAW", help="fine two-port sweep around the carrier")
    args = parser.parse_args(argv)
    if not (args.two_port or args.four_port or args.band):
        raise SParameterError("give --two-port RAW2, --four-port RAW4, --band RAW or more")
    results = {}
    if args.two_port:
        frequency, matrix = s_matrix(rawfile.read(args.two_port), 2)
        results.update(two_port_figures(frequency, matrix, args.freq_ghz * 1e9))
    if args.four_port:
        frequency, matrix = s_matrix(rawfile.read(args.four_port), 4, args.ports)
        results.update(four_port_figures(frequency, matrix))
    if args.band:
        plot = rawfile.read(args.band)
        frequency = _frequencies(plot)
        results.update(band_figures(frequency, plot["s_2_1"]))
    return [f"{name} = {value:.6g}" for name, value in results.items()]


def main(argv=None):
    return run_main("titra.sparam", run, argv)


if __name__ == "__main__":
    sys.exit(main())
