"""Ring-down after a current kick.

The bench injects a short current pulse into a node at a known time and the
ring ratio compares how far the node still swings 50 to 100 ns later with how
far it swung in the first 10 ns. A well damped node gives a ratio near zero,
a node that keeps ringing gives a ratio near one.

| window | span after the kick | use |
| --- | --- | --- |
| reference | 5 ns before | mean level |
| early | 0 to 10 ns | largest excursion from the reference |
| late | 50 to 100 ns | largest excursion from the reference |

Usage::

    python3 -m titra.kick RAW NAME=EXPR@KICK_NS [NAME=EXPR@KICK_NS ...]

EXPR is a vector or a sum or difference of vectors, such as ``v(a)-v(b)``
for a differential kick or ``v(a)+v(b)`` for a common-mode one. The worst
ratio is printed as ``ring_ratio`` and each term as ``ring_ratio_NAME``.
"""

import re
import sys
from dataclasses import dataclass

import numpy as np

from titra import ArgumentParser, InputError, harmonic, rawfile, run_main

REFERENCE_NS = 5.0
EARLY_NS = (0.0, 10.0)
LATE_NS = (50.0, 100.0)
MIN_EARLY_V = 1e-6


class KickError(InputError):
    pass


@dataclass
class Ringing:
    reference: float
    early: float
    late: float

    @property
    def ratio(self):
        return self.late / self.early


def ring_measure(t, x, t_kick):
    t, x = harmonic.clean_samples(t, x)
    try:
        harmonic.require_cover(t, t_kick - REFERENCE_NS * 1e-9, t_kick + LATE_NS[1] * 1e-9, "kick window")
    except harmonic.MeasurementError as error:
        raise KickError(str(error)) from None
    reference = harmonic.window_mean(t, x, t_kick - REFERENCE_NS * 1e-9, t_kick)

    def excursion(window):
        _, values = harmonic.window_samples(t, x, t_kick + window[0] * 1e-9, t_kick + window[1] * 1e-9)
        return float(np.max(np.abs(values - reference)))

    ringing = Ringing(reference, excursion(EARLY_NS), excursion(LATE_NS))
    if ringing.early < MIN_EARLY_V:
        raise KickError(
            f"early excursion {ringing.early:.3g} V is below {MIN_EARLY_V:g} V; the kick did not reach the node"
        )
    return ringing


def ring_ratio(t, x, t_kick):
    return ring_measure(t, x, t_kick).ratio


def _term(text):
    match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(.+?)\s*@\s*([-+0-9.eE]+)\s*", text)
    if not match:
        raise KickError(f"expected NAME=EXPR@KICK_NS, got '{text}'")
    try:
        kick_ns = float(match.group(3))
    except ValueError:
        raise KickError(f"kick time '{match.group(3)}' is not a number") from None
    return match.group(1), match.group(2), kick_ns


def run(argv):
    parser = ArgumentParser(prog="python3 -m titra.kick", description=__doc__.split("\n")[0])
    parser.add_argument("raw")
    parser.add_argument("terms", nargs="+", metavar="NAME=EXPR@KICK_NS")
    args = parser.parse_args(argv)
    terms = [_term(text) for text in args.terms]
    names = [name for name, _, _ in terms]
    if len(set(names)) != len(names):
        raise KickError(f"term names repeat: {' '.join(names)}")
    plot = rawfile.read(args.raw)
    ratios = {}
    for name, expression, kick_ns in terms:
        try:
            ratios[name] = ring_ratio(plot.scale, rawfile.evaluate(plot, expression), kick_ns * 1e-9)
        except InputError as error:
            raise KickError(f"{name}: {error}") from None
    lines = [f"ring_ratio = {max(ratios.values()):.6g}"]
    lines += [f"ring_ratio_{name} = {value:.6g}" for name, value in ratios.items()]
    return lines


def main(argv=None):
    return run_main("titra.kick", run, argv)


if __name__ == "__main__":
    sys.exit(main())
