"""Reference loop: phase margin of the broken loop, and start-up from supply ramps.

The loop is broken at one device's gate in a copy of the netlist. The gate
moves onto a test node that a very large inductor joins to the net it sensed,
so the operating point stays closed, and a very large capacitor drives the
test node from an AC source. The loop gain is minus the returned voltage on
the sensed net over the voltage on the test node, positive at low frequency
for negative feedback. The phase margin is 180 degrees plus the loop gain's
phase, unwrapped from the lowest frequency, where its magnitude crosses
unity. Where it crosses more than once, the lowest margin is taken.

A start-up run ramps every supply from zero in a transient that starts from
zero. The settling time is the time after which a current stays within a
tolerance of its value at the deck's operating point, and the settled error
is its last value against that operating point. A current still outside the
band at the end of the record, or inside it for less than the hold, fails,
so that a start that never lands is not read as one that did.
"""

import math
import re
import sys

import numpy as np

from titra import ArgumentParser, InputError, rawfile, run_main

# inductor and capacitor of the break, far outside the loop's band either way
BREAK_HENRY = "1g"
INJECT_FARAD = "1"
TEST_NODE = "loop_test"
SENSE_NODE = "loop_sense"
# a low-frequency phase further than this from zero is not a negative-feedback loop
MAX_LOW_PHASE_DEG = 45.0


class LoopError(InputError):
    pass


def break_loop(text, cell, device, net):
    """Copy of a netlist with the gate of device in cell moved from net onto the test node."""
    lines = text.splitlines()
    inside = False
    found = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == device.lower():
            found.append(index)
    if not found:
        raise LoopError(f"no instance {device} in subcircuit {cell}")
    if len(found) > 1:
        raise LoopError(f"{len(found)} instances named {device} in subcircuit {cell}")
    index = found[0]
    tokens = lines[index].split()
    if len(tokens) < 3 or tokens[2].lower() != net.lower():
        gate = tokens[2] if len(tokens) > 2 else "nothing"
        raise LoopError(f"{device} in {cell} has its gate on {gate}, not on {net}")
    tokens[2] = SENSE_NODE
    lines[index : index + 1] = [
        " ".join(tokens),
        f"lloop_break {net} {SENSE_NODE} {BREAK_HENRY}",
        f"cloop_inject {SENSE_NODE} {TEST_NODE} {INJECT_FARAD}",
        f"vloop_test {TEST_NODE} 0 dc 0 ac 1",
    ]
    return "\n".join(lines) + "\n"


def _finite(name, values):
    values = np.asarray(values)
    if values.ndim != 1 or values.size < 2:
        raise LoopError(f"{name} holds {values.size} points; at least 2 are needed")
    if not np.all(np.isfinite(values)):
        raise LoopError(f"{name} holds a value that is not finite")
    return values


def loop_gain(returned, injected):
    returned = _finite("returned voltage", returned)
    injected = _finite("test voltage", injected)
    if returned.shape != injected.shape:
        raise LoopError("returned and test voltages differ in length")
    if np.any(np.abs(injected) == 0):
        raise LoopError("test voltage is zero at some frequency; the test source did not reach the loop")
    return -returned / injected


def phase_margin(frequency, gain):
    """Low-frequency loop gain in dB, and the unity frequency and phase margin of the worst crossing."""
    frequency = _finite("frequency", frequency)
    gain = _finite("loop gain", gain)
    if frequency.shape != gain.shape:
        raise LoopError("frequency and loop gain differ in length")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies are not positive and increasing")
    if np.any(gain == 0):
        raise LoopError("loop gain is zero at some frequency")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise LoopError(f"loop gain is {magnitude[0]:.3g} dB at {frequency[0]:.3g} Hz, never above unity")
    if abs(phase[0]) > MAX_LOW_PHASE_DEG:
        raise LoopError(
            f"loop gain has {phase[0]:.3g} deg of phase at {frequency[0]:.3g} Hz; "
            "the loop is not negative feedback there, or the sign of the break is wrong"
        )
    above = magnitude > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise LoopError(
            f"loop gain stays above unity up to {frequency[-1]:.3g} Hz ({magnitude[-1]:.3g} dB there)"
        )
    worst = None
    log_frequency = np.log10(frequency)
    for index in crossings:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        unity = 10 ** (log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
        margin = 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[1]:
            worst = (unity, margin)
    return {
        "loop_gain_db": float(magnitude[0]),
        "loop_unity_mhz": worst[0] / 1e6,
        "loop_phase_margin_deg": worst[1],
    }


def settling_time(t, x, target, tolerance, hold):
    """First time after which x stays within tolerance (a fraction) of target, held for at least hold."""
    t = _finite("time", t)
    x = _finite("waveform", x)
    if t.shape != x.shape:
        raise LoopError("time and waveform differ in length")
    if np.any(np.diff(t) <= 0):
        raise LoopError("time is not increasing")
    if not math.isfinite(target) or target == 0:
        raise LoopError(f"operating-point value {target!r} is zero or not finite")
    band = tolerance * abs(target)
    error = np.abs(x - target)
    if error[-1] > band:
        raise LoopError(
            f"never settles within {100 * tolerance:g}% of {target:.6g}: ends at {x[-1]:.6g} "
            f"({100 * (x[-1] - target) / abs(target):+.3g}%) at {t[-1]:.6g} s"
        )
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        settled = float(t[0])
    else:
        last = outside[-1]
        fraction = (error[last] - band) / (error[last] - error[last + 1])
        settled = float(t[last] + fraction * (t[last + 1] - t[last]))
    if t[-1] - settled < hold:
        raise LoopError(
            f"settles within {100 * tolerance:g}% of {target:.6g} only {t[-1] - settled:.3g} s before the end "
            f"of the record, less than the hold of {hold:.3g} s"
        )
    return settled


def start_up(name, t, pin, main, pin_target, main_target, tolerance, hold):
    """Settling times of the pin and main currents, and their errors at the end against the operating point."""
    try:
        pin_settled = settling_time(t, pin, pin_target, tolerance, hold)
        main_settled = settling_time(t, main, main_target, tolerance, hold)
    except LoopError as error:
        raise LoopError(f"start {name}: {error}") from None
    pin_error = 100 * (pin[-1] - pin_target) / abs(pin_target)
    main_error = 100 * (main[-1] - main_target) / abs(main_target)
    return {
        f"start_{name}_settle_us": 1e6 * pin_settled,
        f"start_{name}_main_settle_us": 1e6 * main_settled,
        f"start_{name}_iref_error_pct": pin_error,
        f"start_{name}_main_error_pct": main_error,
        f"start_{name}_error_pct": max(abs(pin_error), abs(main_error)),
    }


def operating_point(path, pin, main):
    plot = rawfile.read(path)
    values = []
    for expression in (pin, main):
        value = rawfile.evaluate(plot, expression)
        if value.size != 1:
            raise LoopError(f"{path}: {expression} holds {value.size} points, not one operating point")
        values.append(float(value[0]))
    return values


def start_name(text):
    if not re.fullmatch(r"[a-z][a-z0-9_]*", text):
        raise LoopError(f"start name '{text}' is not a lower-case word")
    return text


def run(argv):
    parser = ArgumentParser(prog="python3 -m titra.loop", description=__doc__.split("\n")[0])
    parser.add_argument("--ac", required=True, metavar="RAW", help="broken-loop AC run")
    parser.add_argument("--operating-point", required=True, metavar="RAW")
    parser.add_argument("--start", nargs=2, action="append", default=[], metavar=("NAME", "RAW"))
    parser.add_argument("--returned", default="v(iref)", metavar="EXPR")
    parser.add_argument("--injected", default=f"v(xdut.xbias.{SENSE_NODE})", metavar="EXPR")
    parser.add_argument("--pin", default="i(v.xsink.vmeter)", metavar="EXPR")
    parser.add_argument("--main", default="i(@m.xdut.xoutput.xmmp.msky130_fd_pr__nfet_01v8[id])", metavar="EXPR")
    parser.add_argument("--tolerance-pct", type=float, default=1.0)
    parser.add_argument("--hold-us", type=float, default=10.0)
    args = parser.parse_args(argv)
    if not args.start:
        raise LoopError("no start-up run given (--start NAME RAW)")
    names = [start_name(name) for name, _ in args.start]
    if len(set(names)) != len(names):
        raise LoopError("start names repeat")

    plot = rawfile.read(args.ac)
    if not plot.is_complex:
        raise LoopError(f"{args.ac}: plot '{plot.plotname}' is not an AC run")
    gain = loop_gain(rawfile.evaluate(plot, args.returned), rawfile.evaluate(plot, args.injected))
    figures = phase_margin(plot.scale, gain)

    pin_target, main_target = operating_point(args.operating_point, args.pin, args.main)
    figures["iref_op_ua"] = 1e6 * pin_target
    figures["main_op_ma"] = 1e3 * main_target
    for name, path in args.start:
        plot = rawfile.read(path)
        if plot.is_complex:
            raise LoopError(f"{path}: plot '{plot.plotname}' is not a transient")
        pin = rawfile.evaluate(plot, args.pin)
        main = rawfile.evaluate(plot, args.main)
        figures.update(start_up(name, plot.scale, pin, main, pin_target, main_target,
                                args.tolerance_pct / 100, args.hold_us * 1e-6))
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def main(argv=None):
    return run_main("titra.loop", run, argv)


if __name__ == "__main__":
    sys.exit(main())
