"""Test-pin readout through the one-pin test multiplexer.

The bench steps the multiplexer through its codes, one dwell each. Under
the idle code the pin is disconnected and each source node is read
undisturbed; code 111 serves, because it powers every replica while the pin
stays isolated. Under every other code the pin carries one source, and its
voltage at the end of that code's dwell must match the source within 1 %.

The second check repeats what the tester does to read the bias currents.
The sense voltages of the main, auxiliary and driver branches scale with
their currents, and the reference branch carries the known reference current
I_ref, so the tester reads

    I_x = K_x * I_ref * V(code_x) / V(code_ref)

from the pin voltages, and each must match the simulated device current
within 5 %.

The command line takes the raw file of the bench and a JSON description::

    python3 -m titra.readout RAW DESCRIPTION.json

The description holds these keys, with times in ns counted from the start of
the transient.

| key | meaning |
| --- | --- |
| ``pin`` | vector of the test pin, such as ``v(tp)`` |
| ``idle_ns`` | start and end of the idle code's dwell, at whose end the sources are read |
| ``off_ns`` | optional; the dwell of code 000, with every replica off, which only the datasheet names |
| ``average_ns`` | optional; read every level as the mean over this span before the end of its dwell, 0 (the default) reads the value at the end |
| ``codes`` | for each of main, aux, drv, det, det_ref and ref, an object with ``source`` (vector expression) and ``dwell_ns`` (start and end) |
| ``currents`` | either ``i_ref_ua`` (reference current in uA) or ``i_ref`` (a vector expression in amperes, read where the simulated currents are, for a tester that knows the current it sinks) and, for each of main, aux and drv, an object with ``ratio`` (K_x) and either ``simulated_ma`` (a number) or ``simulated`` (a vector expression in amperes, read at the end of the code 000 dwell) |
| ``currents.quiescent_ns`` | optional span with the amplifier idle; when given, the currents are read there from the source levels of main, aux, drv and ref, which the pin check shows equal to the pin within 1 %, and the simulated currents are read at its end too |

``tests/cases/readout.json`` is a complete example.

A DC readout steps the codes in one ``.dc`` sweep whose scale is the code
number, so that each code is an operating point. Its description replaces
``idle_ns`` by ``idle_code``, the code under which the sources are read
unloaded, and each ``dwell_ns`` by ``code``. The currents are read back from
the pin levels, as the tester reads them, with ``i_ref`` and the simulated
currents taken under the idle code. ``benches/readout_dc.json`` is an example.
"""

import json
import sys

import numpy as np

from titra import ArgumentParser, InputError, harmonic, rawfile, run_main

CODES = ("main", "aux", "drv", "det", "det_ref", "ref")
CURRENTS = ("main", "aux", "drv")
REFERENCE_CODE = "ref"
PIN_TOLERANCE_PCT = 1.0
CURRENT_TOLERANCE_PCT = 5.0
MIN_SOURCE_V = 1e-6


class ReadoutError(InputError):
    pass


def pin_errors(source, pin, tolerance_pct=PIN_TOLERANCE_PCT):
    """Percent deviation of the pin from each source, and how many exceed the tolerance."""
    missing = sorted(set(source) ^ set(pin))
    if missing:
        raise ReadoutError(f"codes without both a source and a pin level: {', '.join(missing)}")
    if not source:
        raise ReadoutError("no codes to check")
    deviation = {}
    for code in source:
        if abs(source[code]) < MIN_SOURCE_V:
            raise ReadoutError(
                f"source of code {code} is {source[code]:.3g} V; a relative error cannot be judged"
            )
        deviation[code] = 100.0 * abs(pin[code] - source[code]) / abs(source[code])
    return deviation, int(sum(value > tolerance_pct for value in deviation.values()))


def readback_currents(pin, ratios, i_ref, simulated, reference_code=REFERENCE_CODE,
                      tolerance_pct=CURRENT_TOLERANCE_PCT):
    """Currents the tester would read, in A, with their percent error against simulation."""
    if reference_code not in pin:
        raise ReadoutError(f"no pin level for the reference code {reference_code}")
    if abs(pin[reference_code]) < MIN_SOURCE_V:
        raise ReadoutError(f"pin level of the reference code is {pin[reference_code]:.3g} V")
    if not i_ref > 0:
        raise ReadoutError(f"reference current {i_ref} A is not positive")
    if not ratios:
        raise ReadoutError("no currents to check")
    readings = {}
    failures = 0
    for name in ratios:
        if name not in pin or name not in simulated:
            raise ReadoutError(f"current {name} needs a pin level and a simulated current")
        if simulated[name] == 0:
            raise ReadoutError(f"simulated current {name} is zero; a relative error cannot be judged")
        read = ratios[name] * i_ref * pin[name] / pin[reference_code]
        error = 100.0 * abs(read - simulated[name]) / abs(simulated[name])
        readings[name] = (read, simulated[name], error)
        failures += int(error > tolerance_pct)
    return readings, failures


def evaluate(source, pin, ratios, i_ref, simulated, reference_code=REFERENCE_CODE, readback=None):
    deviation, pin_failures = pin_errors(source, pin)
    levels = pin if readback is None else readback
    readings, current_failures = readback_currents(levels, ratios, i_ref, simulated, reference_code)
    results = {"errors": pin_failures + current_failures}
    for code, value in deviation.items():
        results[f"error_pct_{code}"] = value
    for name, (read, sim, error) in readings.items():
        results[f"current_ma_{name}"] = read * 1e3
        results[f"current_sim_ma_{name}"] = sim * 1e3
        results[f"current_error_pct_{name}"] = error
    return results


def _field(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ReadoutError(f"description: {where} has no '{key}'")
    return mapping[key]


def _span(value, where):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)
            or not value[1] > value[0]):
        raise ReadoutError(f"description: {where} must be [start, end] in ns with end after start")
    return value[0] * 1e-9, value[1] * 1e-9


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReadoutError(f"description: {where} must be a number")
    return float(value)


def level_at_end(plot, expression, span, average_s):
    values = rawfile.evaluate(plot, expression)
    end = span[1]
    if average_s > 0:
        return harmonic.window_mean(plot.scale, values, max(span[0], end - average_s), end)
    _, inside = harmonic.window_samples(plot.scale, values, span[0], end)
    return float(inside[-1])


def load_description(path):
    try:
        with open(path, encoding="utf-8") as handle:
            description = json.load(handle)
    except FileNotFoundError:
        raise ReadoutError(f"{path}: description not found") from None
    except json.JSONDecodeError as error:
        raise ReadoutError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(description, dict):
        raise ReadoutError(f"{path}: description must be a JSON object")
    return description


def measure(plot, description):
    pin_vector = _field(description, "pin", "the top level")
    idle = _span(_field(description, "idle_ns", "the top level"), "idle_ns")
    average_s = _number(description.get("average_ns", 0.0), "average_ns") * 1e-9
    codes = _field(description, "codes", "the top level")
    currents = _field(description, "currents", "the top level")

    source, pin = {}, {}
    for code in CODES:
        entry = _field(codes, code, "codes")
        source[code] = level_at_end(plot, _field(entry, "source", f"code {code}"), idle, average_s)
        dwell = _span(_field(entry, "dwell_ns", f"code {code}"), f"dwell_ns of code {code}")
        pin[code] = level_at_end(plot, pin_vector, dwell, average_s)

    # quiescent readback from the sources, taken before RF starts
    readback = None
    current_span = idle
    if "quiescent_ns" in currents:
        current_span = _span(currents["quiescent_ns"], "quiescent_ns")
        readback = {}
        for code in CURRENTS + (REFERENCE_CODE,):
            readback[code] = level_at_end(plot, codes[code]["source"], current_span, average_s)

    if "i_ref" in currents:
        i_ref = level_at_end(plot, currents["i_ref"], current_span, average_s)
    else:
        i_ref = _number(_field(currents, "i_ref_ua", "currents"), "i_ref_ua") * 1e-6
    ratios, simulated = {}, {}
    for name in CURRENTS:
        entry = _field(currents, name, "currents")
        ratios[name] = _number(_field(entry, "ratio", f"current {name}"), f"ratio of {name}")
        if "simulated_ma" in entry:
            simulated[name] = _number(entry["simulated_ma"], f"simulated_ma of {name}") * 1e-3
        else:
            expression = _field(entry, "simulated", f"current {name}")
            simulated[name] = level_at_end(plot, expression, current_span, average_s)
    return evaluate(source, pin, ratios, i_ref, simulated, readback=readback)


def _code(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 7:
        raise ReadoutError(f"description: {where} must be a code from 0 to 7")
    return value


def level_at_code(plot, expression, code):
    values = rawfile.evaluate(plot, expression)
    points = np.flatnonzero(np.abs(np.asarray(plot.scale, dtype=float) - code) < 1e-6)
    if len(points) != 1:
        raise ReadoutError(f"the sweep holds {len(points)} points at code {code}, not one")
    return float(values[points[0]])


def measure_codes(plot, description):
    pin_vector = _field(description, "pin", "the top level")
    idle = _code(_field(description, "idle_code", "the top level"), "idle_code")
    codes = _field(description, "codes", "the top level")
    currents = _field(description, "currents", "the top level")

    source, pin = {}, {}
    for code in CODES:
        entry = _field(codes, code, "codes")
        source[code] = level_at_code(plot, _field(entry, "source", f"code {code}"), idle)
        number = _code(_field(entry, "code", f"code {code}"), f"code of {code}")
        if number == idle:
            raise ReadoutError(f"description: code {code} is the idle code {idle}")
        pin[code] = level_at_code(plot, pin_vector, number)

    i_ref = level_at_code(plot, _field(currents, "i_ref", "currents"), idle)
    ratios, simulated = {}, {}
    for name in CURRENTS:
        entry = _field(currents, name, "currents")
        ratios[name] = _number(_field(entry, "ratio", f"current {name}"), f"ratio of {name}")
        simulated[name] = level_at_code(plot, _field(entry, "simulated", f"current {name}"), idle)
    return evaluate(source, pin, ratios, i_ref, simulated)


def run(argv):
    parser = ArgumentParser(prog="python3 -m titra.readout", description=__doc__.split("\n")[0])
    parser.add_argument("raw")
    parser.add_argument("description")
    args = parser.parse_args(argv)
    description = load_description(args.description)
    plot = rawfile.read(args.raw)
    results = measure_codes(plot, description) if "idle_code" in description else measure(plot, description)
    return [
        f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}"
        for name, value in results.items()
    ]


def main(argv=None):
    return run_main("titra.readout", run, argv)


if __name__ == "__main__":
    sys.exit(main())
