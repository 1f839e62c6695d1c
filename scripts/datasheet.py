import argparse
import csv
import datetime
import importlib.util
import io
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# the plots need one core, and a threaded BLAS would take every core of the machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "scripts"))

import results_table
from titra import InputError, detector, enable, rawfile, readout, sparam, stress

LIMITS = ROOT / "signoff" / "titra.limits.toml"
CONFIG = ROOT / "signoff" / "titra.toml"
STAGE_LIMITS = ROOT / "signoff" / "titra_output_stage.limits.toml"
READOUT = ROOT / "benches" / "readout.json"
PLOT_SIZE = (6.4, 4.2)
PLOT_DPI = 100
PLOT_BYTES = 80_000
FREQUENCY_TICKS_GHZ = (0.1, 0.2, 0.5, 1, 2, 5, 10)
STAGE_NETLIST = "titra_output_stage"
EVM_TARGETS = ("-25.0", "-28.0")
MODEL_KEYS = ("pav_dbm", "pout_dbm", "phase_deg", "psupply_mw", "model", "p1db_transistor_dbm",
              "p1db_model_dbm", "evm", "evm_curve")
PHASE_TERMS = ("c2", "c3", "c4", "c5")
READOUT_PIN = {
    "main": "vs_main, the main replica's sense voltage",
    "aux": "vs_aux, the auxiliary replica's sense voltage",
    "drv": "vs_drv, the driver replica's sense voltage",
    "det": "det_out, the detector output",
    "det_ref": "det_ref, the detector replica's output",
    "ref": "vs_ref, the reference copy's sense voltage",
}
CODES = (("000", None), ("001", "main"), ("010", "aux"), ("011", "drv"), ("100", "det"),
         ("101", "det_ref"), ("110", "ref"), ("111", None))
BRANCHES = {"main": "main pair, both sides", "aux": "auxiliary pair, both sides", "drv": "driver pair, both sides"}
PARAMETERS = {
    "gain": "small-signal gain at 2.45 GHz",
    "p1db": "output 1 dB compression point",
    "am_pm": "AM-PM, 10 dB below P1dB up to P1dB",
    "drain_efficiency": "drain efficiency at P1dB",
    "pout_evm25": "average OFDM output power at -25 dB EVM",
    "detector_error": "detector error after calibration, 5 to 16 dBm",
    "quiescent_power": "quiescent supply power, both domains",
    "rated_voltage": "largest terminal voltage over its rating",
    "input_return_loss": "input return loss at 2.45 GHz",
    "pout_evm28": "average OFDM output power at -28 dB EVM",
    "test_readout": "test-pin codes or currents beyond tolerance",
    "stability": "lowest stability factor mu, 0.1 to 10 GHz",
    "stability_kick": "ring ratio after a current kick",
    "model_agreement": "model P1dB against the transistor sweep",
    "detector_error_mismatch": "detector error with local mismatch",
    "am_pm_mismatch": "AM-PM with local mismatch",
    "logic_bench": "decoder bench mismatches and unknown outputs",
    "logic_slack_slow": "decoder slack at the slow corner",
    "logic_slack_fast": "decoder slack at the fast corner",
    "logic_violations": "decoder routing violations",
    "p1db_low_supplies": "P1dB at ff, 85 C, 1.62 V and vdd_pa 3.0 V",
    "stage_drain_efficiency": "drain efficiency of the output stage alone",
}
WHERE_TERM = re.compile(r"(\w+)=(\S+)")
LOG_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


class DatasheetError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    name: str
    report: dict | None
    values: dict
    stage: str


def markers(name):
    return f".. {name}: written by scripts/datasheet.py; do not edit by hand", f".. end {name}"


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def read_json(path, missing):
    try:
        return json.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing; {missing}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None


def read_values(path):
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            entries = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing; run signoff first") from None
    found = {}
    for number, entry in enumerate(entries, 2):
        if None in entry or any(entry.get(key) is None for key in ("row", "where", "value", "unit", "netlist")):
            raise DatasheetError(f"{path}:{number}: expected the columns row, where, value, unit and netlist")
        try:
            float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value '{entry['value']}' is not a number") from None
        found.setdefault(entry["row"], []).append(entry)
    return found


def output_stage(folder):
    """Whether the run simulated the output stage extracted or on its schematic, from its netlists."""
    netlists = folder / "netlists"
    extracted = (netlists / f"{STAGE_NETLIST}.spice").exists()
    schematic = (netlists / f"{STAGE_NETLIST}.schematic.spice").exists()
    if extracted == schematic:
        raise DatasheetError(f"{netlists} holds {'both' if extracted else 'neither'} of the output stage's "
                             "extracted and schematic netlists")
    return "extracted" if extracted else "schematic"


def finished(path):
    return datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)


def load_run(folder, config):
    """A whole signoff run: its report, its figures and what it simulated."""
    folder = Path(folder)
    report_path = folder / "report.json"
    report = read_json(report_path, f"run signoff run {config} first")
    if "verdict" not in report:
        raise DatasheetError(f"{report_path} has no verdict")
    values = read_values(folder / "spec" / "values.csv")
    # the run names the commit of the tree that made it, as the README does
    command = f"signoff run{' --release' if report.get('release') else ''} {config}"
    name = (f"``{command}`` on {results_table.commit(report_path.resolve().parents[3])}, finished "
            f"{finished(report_path):%Y-%m-%d %H:%M} UTC, verdict {report['verdict']}")
    return Run(folder, name, report, values, output_stage(folder))


def load_development_run(folder):
    """A signoff folder of the model bench run alone, which has figures but no report."""
    folder = Path(folder)
    values_path = folder / "spec" / "values.csv"
    values = read_values(values_path)
    name = (f"the model bench run alone into {folder}, which has no report, on "
            f"{results_table.commit(ROOT)}, written {finished(values_path):%Y-%m-%d %H:%M} UTC")
    return Run(folder, name, None, values, output_stage(folder))


def spread(entries):
    """Least and greatest (value, where), and the value at tt with nominal conditions or None."""
    if not entries:
        raise DatasheetError("no values to spread")
    points = [(float(entry["value"]), entry["where"]) for entry in entries]
    typical = [value for value, where in points if where in ("tt", "tt temp=27")]
    if len(typical) > 1:
        raise DatasheetError(f"{len(typical)} values at tt")
    least = min(points, key=lambda point: point[0])
    greatest = max(points, key=lambda point: point[0])
    return least, (typical[0] if typical else None), greatest


def origin(row, entries, stage):
    """schematic, extracted or model, in the README's sense rather than signoff's label."""
    source = results_table.source_of(row, entries)
    if source == "model" or source in results_table.LOGIC_SOURCES.values():
        return source
    kinds = set(source.split(", "))
    if not kinds <= {"schematic", "extracted"}:
        raise DatasheetError(f"row {row['name']}: unknown netlist label {source}")
    return "extracted" if stage == "extracted" or kinds == {"extracted"} else "schematic"


# the enable bench's drive and reference select a case and carry no unit
SETTING_UNITS = {"vdd": "V", "vdd_pa": "V", "load_phase": "deg", "drive": "", "reference": ""}


def conditions(row, entries, corners):
    """The corners that the run's figures cover, else those the row names, and the row's settings."""
    names = list(dict.fromkeys(entry["where"].split()[0] for entry in entries)) or row.get("corners", corners)
    parts = ["every corner" if list(names) == list(corners) else ", ".join(names)]
    for key, setting in row.get("at", {}).items():
        settings = setting if isinstance(setting, list) else [setting]
        if key == "temp":
            parts.append(" and ".join(f"{value:g} C" for value in settings))
        elif key in SETTING_UNITS:
            parts.append(f"{key} " + " and ".join(f"{value:g} {SETTING_UNITS[key]}".strip() for value in settings))
        else:
            raise DatasheetError(f"row {row['name']}: setting {key} has no unit")
    if "samples" in row:
        parts.append(f"{row['samples']} mismatch samples")
    return ", ".join(parts)


def number(value):
    """Four significant digits with their trailing zeros, and whole counts as integers."""
    if value is None:
        return ""
    if float(value).is_integer() and abs(value) < 1e4:
        return f"{int(value)}"
    return f"{value:#.4g}"


def status(row, run, entries):
    if run.report is None:
        return "not judged, no report"
    items, stretch = results_table.spec_check(run.report)
    return results_table.status_of(row, items, stretch, entries)


def nearest_limit(row, least, greatest):
    """Of the least and greatest (value, where), the one nearer its limit."""
    if "min" in row and "max" in row:
        return least if least[0] - row["min"] <= row["max"] - greatest[0] else greatest
    return least if "min" in row else greatest


def characteristic(row, run, corners):
    entries = run.values.get(row["name"], [])
    cells = [PARAMETERS.get(row["name"], row.get("about", row["name"])), conditions(row, entries, corners),
             results_table.limit_text(row)]
    if entries:
        try:
            least, typical, greatest = spread(entries)
        except DatasheetError as error:
            raise DatasheetError(f"row {row['name']}: {error}") from None
        worst = nearest_limit(row, least, greatest)
        cells += [number(least[0]), number(typical), number(greatest[0]), row.get("unit", ""), worst[1],
                  origin(row, entries, run.stage)]
    else:
        cells += ["", "", "", row.get("unit", ""), "", ""]
    return cells + [status(row, run, entries)]


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            prefix = "   * -" if index == 0 else "     -"
            text = str(cell)
            lines.append(f"{prefix} {text}" if text else prefix)
    return lines


def characteristics_section(rows, corners, sources):
    """rows holds (limits row, run) pairs in the specification's order, sources names the runs."""
    lines = [
        f"Figures from {sources}. Min and max are taken over every corner, "
        "condition and sample that the row names, and typ is the figure at tt with nominal supplies "
        "and 27 C, which a row measured only at other conditions or samples does not have. Worst at "
        "names where the run gave the figure nearest the limit. The status is the one that signoff's "
        "report gives the row.",
        "",
    ]
    header = ["parameter", "conditions", "limit", "min", "typ", "max", "unit", "worst at", "from", "status"]
    body = [characteristic(row, run, corners) for row, run in rows]
    missing = [row["name"] for (row, _), cells in zip(rows, body) if not cells[3]]
    return lines + list_table(header, body), missing


def corners_section(limits):
    rows = []
    for corner in limits["corner"]:
        try:
            rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}",
                         f"{corner['params']['vdd_pa']:.2f}", f"{corner['temp']:g}",
                         corner.get("res", "nominal"), corner.get("cap", "nominal")])
        except KeyError as error:
            raise DatasheetError(f"{LIMITS}: corner {corner.get('name', '?')} has no {error}") from None
    return list_table(["corner", "process", "vdd (V)", "vdd_pa (V)", "temperature (C)", "resistors", "capacitors"],
                      rows)


def ratings_section():
    thin, thick, capacitors = (", ".join(names) for names in
                               (stress.LOW_VOLTAGE_FETS, stress.HIGH_VOLTAGE_FETS, stress.MIM_CAPACITORS))
    rows = [
        [thin, "every pair of drain, gate, source and body", f"{stress.LOW_VOLTAGE_V:g}"],
        [thick, "gate-source, gate-drain, source-body and gate-body", f"{stress.GATE_5V_V:g}"],
        [thick, "drain-source and drain-body", f"{stress.DRAIN_10V_V:g}"],
        [capacitors, "across the capacitor", f"{stress.MIM_DEFAULT_V:g}"],
    ]
    return list_table(["devices", "terminal pairs", "rating (V)"], rows)


def model_data(folder, corners):
    data = {}
    for corner in corners:
        path = Path(folder) / "spec" / "model" / corner / "model.json"
        record = read_json(path, "the model bench did not finish at this corner")
        missing = [key for key in MODEL_KEYS if key not in record]
        if missing:
            raise DatasheetError(f"{path} has no {', '.join(missing)}")
        for target in EVM_TARGETS:
            if target not in record["evm"]:
                raise DatasheetError(f"{path} has no EVM point at {target} dB")
        if not record["evm_curve"]:
            raise DatasheetError(f"{path} has an empty EVM curve")
        lengths = {len(record[key]) for key in ("pav_dbm", "pout_dbm", "phase_deg", "psupply_mw")}
        if len(lengths) != 1 or min(lengths) < 2:
            raise DatasheetError(f"{path}: the sweep's lists differ in length or hold under two steps")
        data[corner] = record
    return data


def drain_efficiency_pct(pout_dbm, psupply_mw):
    psupply_mw = np.asarray(psupply_mw, dtype=float)
    if np.any(psupply_mw <= 0):
        raise DatasheetError("an output-stage supply power is not positive")
    return 100.0 * 10.0 ** (np.asarray(pout_dbm, dtype=float) / 10.0) / psupply_mw


def model_section(models, corners, run):
    lines = [f"From {run.name}.", ""]
    parameters = []
    for corner in corners:
        fitted = models[corner]["model"]
        try:
            parameters.append([corner, f"{fitted['gain_db']:.2f}", f"{fitted['saturation_dbm']:.2f}",
                               f"{fitted['smoothness']:.3f}", f"{fitted['quadratic']:.4f}",
                               *(f"{fitted['phase_deg'][term]:.2f}" for term in PHASE_TERMS),
                               f"{fitted['top_dbm']:.2f}"])
        except KeyError as error:
            raise DatasheetError(f"the model of {corner} has no parameter {error}") from None
    lines += list_table(["corner", "gain (dB)", "a_sat (dBm)", "s", "k", "c2 (deg)", "c3 (deg)", "c4 (deg)",
                         "c5 (deg)", "r_top (dBm)"], parameters)
    lines += ["", "The compression points of the fit and of the transistor sweep it was fitted to, and the "
              "average powers of the OFDM frame where the model's EVM reaches -25 and -28 dB.", ""]
    points = []
    for corner in corners:
        record = models[corner]
        try:
            evm = [record["evm"][target][key] for target in EVM_TARGETS for key in ("input_dbm", "output_dbm")]
        except KeyError as error:
            raise DatasheetError(f"an EVM point of {corner} has no {error}") from None
        points.append([corner, f"{record['p1db_transistor_dbm']:.2f}", f"{record['p1db_model_dbm']:.2f}",
                       f"{record['p1db_model_dbm'] - record['p1db_transistor_dbm']:+.2f}",
                       *(f"{value:.2f}" for value in evm)])
    lines += list_table(["corner", "P1dB transistor (dBm)", "P1dB model (dBm)", "difference (dB)",
                         "input at -25 dB (dBm)", "output at -25 dB (dBm)", "input at -28 dB (dBm)",
                         "output at -28 dB (dBm)"], points)
    return lines


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def split_where(where):
    corner, *terms = where.split()
    settings = {}
    for term in terms:
        match = WHERE_TERM.fullmatch(term)
        if not match:
            raise DatasheetError(f"cannot read the condition '{where}'")
        settings[match.group(1)] = float(match.group(2))
    return corner, settings


def detector_data(run, row_name="detector_error"):
    """Levels, calibration and error of each detector run that the row's figures name."""
    entries = run.values.get(row_name)
    if not entries:
        raise DatasheetError(f"{run.folder / 'spec' / 'values.csv'} has no {row_name} figures")
    bench = bench_module("detector")
    plan = (len(bench.LEVELS_DBM), bench.LEVEL_NS, bench.WINDOW_NS)
    found = []
    for entry in entries:
        corner, settings = split_where(entry["where"])
        if set(settings) != {"temp", "vdd"}:
            raise DatasheetError(f"detector condition '{entry['where']}' does not give temp and vdd alone")
        folder = run.folder / "spec" / "detector" / entry["where"].replace("=", "_").replace(" ", "_")
        try:
            calibration_power, calibration_vdet = detector.levels(folder / "calibration.raw", *plan)
            power, vdet = detector.levels(folder / "condition.raw", *plan)
            calibration = detector.calibrate(calibration_power, calibration_vdet)
            worst = detector.error_db(calibration, power, vdet)
        except InputError as error:
            raise DatasheetError(f"{folder}: {error}") from None
        if not math.isclose(worst, float(entry["value"]), rel_tol=1e-5, abs_tol=1e-6):
            raise DatasheetError(f"{folder}: the error recomputed from the raw files, {worst:.6g} dB, differs "
                                 f"from signoff's {float(entry['value']):.6g} dB")
        found.append({"corner": corner, "temp": settings["temp"], "vdd": settings["vdd"], "power": power,
                      "vdet": vdet, "calibration": calibration, "errors": detector.point_errors(calibration, power, vdet),
                      "error": worst})
    return found


def detector_section(runs, corners, run):
    calibrations = {}
    for entry in runs:
        known = calibrations.setdefault(entry["corner"], entry["calibration"])
        if not (math.isclose(known.offset_v, entry["calibration"].offset_v, rel_tol=1e-6)
                and math.isclose(known.slope_v, entry["calibration"].slope_v, rel_tol=1e-6)):
            raise DatasheetError(f"the detector runs of {entry['corner']} hold different calibrations")
    missing = [corner for corner in corners if corner not in calibrations]
    if missing:
        raise DatasheetError(f"no detector runs at {', '.join(missing)}")
    low, high = detector.amplitude(detector.CALIBRATION_DBM)
    lines = [f"From {run.name}.", ""]
    rows = []
    for corner in corners:
        calibration = calibrations[corner]
        rows.append([corner, f"{(calibration.offset_v + calibration.slope_v * low) * 1e3:.2f}",
                     f"{(calibration.offset_v + calibration.slope_v * high) * 1e3:.2f}",
                     f"{calibration.offset_v * 1e3:.2f}", f"{calibration.slope_v * 1e3:.3f}"])
    lines += list_table([
        "corner", f"V_det at {detector.CALIBRATION_DBM[0]:g} dBm (mV)",
        f"V_det at {detector.CALIBRATION_DBM[1]:g} dBm (mV)", "a (mV)", "b (mV per sqrt(mW))"], rows)
    settings = sorted({(entry["temp"], entry["vdd"]) for entry in runs})
    lines += ["", f"Largest error from {detector.JUDGED_DBM[0]:g} to {detector.JUDGED_DBM[1]:g} dBm after "
              "each corner's calibration, in dB.", ""]
    errors = {(entry["corner"], entry["temp"], entry["vdd"]): entry["error"] for entry in runs}
    rows = []
    for corner in corners:
        rows.append([corner] + [f"{errors[(corner, *setting)]:.3f}" if (corner, *setting) in errors else "not run"
                                for setting in settings])
    lines += list_table(["corner"] + [f"{temp:g} C, {vdd:g} V" for temp, vdd in settings], rows)
    return lines


def read_figures(path):
    """name = value lines, as the measurement scripts print them."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing; the readout bench did not run") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LOG_LINE.fullmatch(line)
        try:
            figures[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            raise DatasheetError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    if not figures:
        raise DatasheetError(f"{path} holds no figures")
    return figures


PUSHING_TONES = (("11", "11"), ("20", "20"), ("42p5", "42.5"), ("82", "82"))


def pushing_section(run, corners):
    rows = []
    for key, tone in PUSHING_TONES:
        try:
            values = [f"{results_table.printed(run.folder, 'pushing', f'sideband_{key}mhz_dbc', corner):.1f}"
                      for corner in corners]
        except results_table.ReportError as error:
            raise DatasheetError(f"pushing bench: {error}") from None
        rows.append([tone] + values)
    return [f"From {run.name}.", ""] + list_table(["tone (MHz)"] + list(corners), rows)


def readout_section(run, description):
    path = run.folder / "spec" / "readout" / "tt" / "post.log"
    figures = read_figures(path)
    needed = ["errors"] + [f"error_pct_{name}" for name in READOUT_PIN]
    for name in BRANCHES:
        needed += [f"current_ma_{name}", f"current_sim_ma_{name}", f"current_error_pct_{name}"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(missing)}")
    try:
        codes = description["codes"]
        currents = description["currents"]
        idle = description["idle_ns"]
        off = description["off_ns"]
        rows = []
        for code, name in CODES:
            if name is None:
                if code == "111":
                    rows.append([code, "nothing, every gate open and every replica on", "",
                                 f"{idle[0]:g} to {idle[1]:g}", ""])
                else:
                    rows.append([code, "nothing, every gate open and every replica off", "",
                                 f"{off[0]:g} to {off[1]:g}", ""])
                continue
            start, stop = codes[name]["dwell_ns"]
            ratio = f"{currents[name]['ratio']:g}" if name in BRANCHES else ""
            rows.append([code, READOUT_PIN[name], ratio, f"{start:g} to {stop:g}", f"{figures[f'error_pct_{name}']:.3f}"])
        average = description["average_ns"]
        quiet = currents["quiescent_ns"]
        if "i_ref" in currents:
            reference = f"the reference current that its sink delivers, {currents['i_ref']},"
        else:
            reference = f"I_ref = {currents['i_ref_ua']:g} uA"
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{READOUT}: cannot read the readout description ({error})") from None
    lines = [
        f"From {run.name}. The bench reads each level as the mean of the last {average:g} ns of its dwell "
        f"and judges the pin against its source, read unloaded at the end of code 111, within "
        f"{readout.PIN_TOLERANCE_PCT:g} %.",
        "",
    ]
    lines += list_table(["code", "the test pin carries", "K", "dwell in the bench (ns)", "pin against source (%)"], rows)
    lines += ["", f"The bench reads the currents with {reference} from the sources' levels under code 111 from "
              f"{quiet[0]:g} to {quiet[1]:g} ns, before the RF starts, and judges each against the simulated "
              f"drain current within {readout.CURRENT_TOLERANCE_PCT:g} %. It counts {figures['errors']:g} codes "
              "or currents beyond their tolerance.", ""]
    rows = [[BRANCHES[name], f"{currents[name]['ratio']:g}", f"{figures[f'current_ma_{name}']:.3f}",
             f"{figures[f'current_sim_ma_{name}']:.3f}", f"{figures[f'current_error_pct_{name}']:.2f}"]
            for name in BRANCHES]
    lines += list_table(["branch", "K", "read (mA)", "simulated (mA)", "error (%)"], rows)
    return lines


def two_ports(run, corners):
    found = {}
    for corner in corners:
        path = run.folder / "spec" / "sparam" / corner / "sparam.raw"
        try:
            found[corner] = sparam.s_matrix(rawfile.read(path), 2)
        except InputError as error:
            raise DatasheetError(str(error)) from None
    return found


def render(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure)
    data = buffer.getvalue()
    if len(data) > PLOT_BYTES:
        raise DatasheetError(f"a plot came to {len(data)} bytes, over the {PLOT_BYTES} allowed")
    return data


def new_figure(columns):
    figure, axes = plt.subplots(1, columns, figsize=PLOT_SIZE, dpi=PLOT_DPI)
    return figure, np.atleast_1d(axes)


def finish(figure, axes, handles, labels, columns=None, top=0.93):
    for axis in axes:
        axis.grid(True, color="0.85", linewidth=0.6)
        axis.tick_params(labelsize=8)
    figure.legend(handles, labels, loc="upper center", ncol=columns or len(labels), fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0, 1, top))
    return render(figure)


def sweep_plot(models, corners):
    figure, axes = new_figure(3)
    handles = []
    for index, corner in enumerate(corners):
        record = models[corner]
        pav = np.asarray(record["pav_dbm"], dtype=float)
        pout = np.asarray(record["pout_dbm"], dtype=float)
        phase = np.asarray(record["phase_deg"], dtype=float)
        style = {"color": f"C{index}", "marker": ".", "markersize": 4, "linewidth": 1.2}
        handles.append(axes[0].plot(pav, pout, **style)[0])
        axes[1].plot(pav, pout - pav, **style)
        axes[2].plot(pav, phase - phase[0], **style)
    for axis, label in zip(axes, ("output power (dBm)", "gain (dB)", "AM-PM from the lowest step (deg)")):
        axis.set_xlabel("available input power (dBm)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
    return finish(figure, axes, handles, corners)


def efficiency_plot(models, corners):
    figure, axes = new_figure(1)
    handles = []
    for index, corner in enumerate(corners):
        record = models[corner]
        efficiency = drain_efficiency_pct(record["pout_dbm"], record["psupply_mw"])
        handles.append(axes[0].plot(record["pout_dbm"], efficiency, color=f"C{index}", marker=".", markersize=4)[0])
    axes[0].set_xlabel("output power into 50 ohm (dBm)", fontsize=8)
    axes[0].set_ylabel("output-stage drain efficiency (%)", fontsize=8)
    return finish(figure, axes, handles, corners)


def sparam_plot(networks, corners):
    figure, axes = new_figure(2)
    handles = []
    for index, corner in enumerate(corners):
        frequency, matrix = networks[corner]
        ghz = frequency / 1e9
        handles.append(axes[0].semilogx(ghz, 20.0 * np.log10(np.abs(matrix[:, 1, 0])), color=f"C{index}")[0])
        axes[1].semilogx(ghz, 20.0 * np.log10(np.abs(matrix[:, 0, 0])), color=f"C{index}")
    for axis, label in zip(axes, ("S21 (dB)", "S11 (dB)")):
        axis.set_xlabel("frequency (GHz)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.set_xlim(sparam.BAND_HZ[0] / 1e9, sparam.BAND_HZ[1] / 1e9)
        axis.axvline(sparam.CARRIER_HZ / 1e9, color="0.5", linewidth=0.8, linestyle="--")
        axis.set_xticks(FREQUENCY_TICKS_GHZ, [f"{tick:g}" for tick in FREQUENCY_TICKS_GHZ])
        axis.minorticks_off()
    return finish(figure, axes, handles, corners)


def detector_plot(runs, corners, limit_db):
    figure, axes = new_figure(2)
    settings = sorted({(entry["temp"], entry["vdd"]) for entry in runs})
    styles = ("-", "--", ":", "-.")
    if len(settings) > len(styles):
        raise DatasheetError(f"{len(settings)} detector conditions, more than the {len(styles)} line styles")
    for entry in runs:
        style = {"color": f"C{corners.index(entry['corner'])}",
                 "linestyle": styles[settings.index((entry["temp"], entry["vdd"]))], "linewidth": 1.1}
        axes[0].semilogy(entry["power"], entry["vdet"] * 1e3, **style)
        axes[1].plot(entry["power"], entry["errors"], **style)
    axes[1].axhline(limit_db, color="0.3", linewidth=0.8)
    axes[1].axvspan(*detector.JUDGED_DBM, color="0.93", zorder=0)
    axes[1].set_xlim(detector.JUDGED_DBM[0] - 3, detector.JUDGED_DBM[1] + 3)
    axes[1].set_ylim(0, 2 * limit_db)
    axes[0].set_ylabel("V_det (mV)", fontsize=8)
    axes[1].set_ylabel("error after calibration (dB)", fontsize=8)
    for axis in axes:
        axis.set_xlabel("output power into 50 ohm (dBm)", fontsize=8)
    handles = [Line2D([], [], color=f"C{index}") for index in range(len(corners))]
    handles += [Line2D([], [], color="0.3", linestyle=styles[index]) for index in range(len(settings))]
    labels = list(corners) + [f"{temp:g} C, {vdd:g} V" for temp, vdd in settings]
    return finish(figure, axes, handles, labels, columns=4, top=0.88)


def evm_plot(models, corners):
    figure, axes = new_figure(1)
    handles = []
    for index, corner in enumerate(corners):
        curve = models[corner]["evm_curve"]
        try:
            output = [point["output_dbm"] for point in curve]
            evm = [point["evm_db"] for point in curve]
        except (KeyError, TypeError):
            raise DatasheetError(f"the EVM curve of {corner} lacks output_dbm or evm_db") from None
        handles.append(axes[0].plot(output, evm, color=f"C{index}", marker=".", markersize=4)[0])
    for target, style in zip(EVM_TARGETS, ("--", ":")):
        axes[0].axhline(float(target), color="0.3", linestyle=style, linewidth=0.9)
        axes[0].annotate(f"{float(target):g} dB", (0.02, float(target)), xycoords=("axes fraction", "data"),
                         xytext=(0, 2), textcoords="offset points", fontsize=7, color="0.3")
    axes[0].set_xlabel("average output power into 50 ohm (dBm)", fontsize=8)
    axes[0].set_ylabel("EVM of the model (dB)", fontsize=8)
    return finish(figure, axes, handles, corners)


ENABLE_ROWS = (
    ("off_current", "off-state current, reference off", "uA"),
    ("turn_on_switched_reference", "turn-on, reference switched with pa_en", "ns"),
    ("turn_on_reference_left_on", "turn-on, reference left on", "ns"),
    ("turn_off", "turn-off to 30 dB of isolation", "ns"),
    ("power_down_isolation", "isolation at saturation drive", "dB"),
    ("enable_rating", "terminal voltage over rating across both edges", ""),
)
# the back-off run with the reference switched, whose edge the bench puts at 300 ns
TURN_ON_RUN = "drive_0_reference_0"
TURN_ON_EDGE_S, TURN_ON_STOP_S, SETTLED_S = 300e-9, 1300e-9, (1100e-9, 1300e-9)


def enable_section(run, corners):
    rows = []
    for name, words, unit in ENABLE_ROWS:
        entries = run.values.get(name, [])
        cells = []
        for corner in corners:
            found = [entry for entry in entries if entry["where"].split()[0] == corner]
            if len(found) != 1:
                raise DatasheetError(f"row {name} has {len(found)} values at {corner}, not one")
            cells.append(number(float(found[0]["value"])))
        rows.append([words, unit] + cells)
    return [f"From {run.name}.", ""] + list_table(["figure", "unit"] + list(corners), rows)


def turn_on_plot(run, corners):
    figure, axes = new_figure(2)
    handles = []
    for index, corner in enumerate(corners):
        path = run.folder / "spec" / "enable" / f"{corner}_{TURN_ON_RUN}" / "enable.raw"
        try:
            plot = rawfile.read(path)
            t = np.real(plot[plot.names[0]])
            times, gain, ratio = enable.gain_and_phase(t, np.real(plot["v(load)"]), np.real(plot["v(s0)"]),
                                                       TURN_ON_EDGE_S, TURN_ON_STOP_S)
        except (InputError, KeyError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        settled = (times >= SETTLED_S[0]) & (times <= SETTLED_S[1])
        phase = np.degrees(np.angle(ratio / np.mean(ratio[settled])))
        gain = gain - np.mean(gain[settled])
        # the phase of an amplifier that is still off is noise, so it is drawn from 20 dB below settled
        phase[gain < -20] = np.nan
        since = (times - TURN_ON_EDGE_S) * 1e9
        handles.append(axes[0].plot(since, gain, color=f"C{index}", linewidth=0.9)[0])
        axes[1].plot(since, phase, color=f"C{index}", linewidth=0.9)
    for axis, band, label in ((axes[0], 0.2, "gain less its settled value (dB)"),
                              (axes[1], 1.0, "phase less its settled value (deg)")):
        axis.axhspan(-band, band, color="0.9")
        axis.axvline(500, color="0.3", linestyle="--", linewidth=0.9)
        axis.set_ylim(-4 * band, 4 * band)
        axis.set_xlabel("time after pa_en rises (ns)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
    return finish(figure, axes, handles, corners)


CURVES = (
    ("datasheet_sweep.png", "Output power, gain and AM-PM against available input power, from the transistor "
     "sweep of the model bench. AM-PM is the output phase less its value at the lowest step."),
    ("datasheet_efficiency.png", "Drain efficiency of the output stage, output power into 50 ohm over the "
     "output-stage supply power, from the same sweep."),
    ("datasheet_sparam.png", "S21 and S11 from 0.1 to 10 GHz through the bench's input balun and output "
     "transformer, 50 ohm on each side. The dashed line marks 2.45 GHz."),
    ("datasheet_detector.png", "V_det against output power at both temperature ends and both supply ends, and "
     "its error after each corner's calibration at 27 C and nominal supplies. The shaded span is the judged "
     "range and the line the specification's limit. The ss_cold curves lie under those of ss_hot, whose runs "
     "they repeat."),
    ("datasheet_evm.png", "EVM of the model driven with the OFDM frame against average output power, over "
     "the 20 dB of drive below the drive whose peaks reach r_top."),
)


def curves_section(main, model, images):
    runs = [f"From {main.name}."]
    if model is not main:
        runs = [f"The sweep, efficiency and EVM curves from {model.name}, the others from {main.name}."]
    lines = runs + [""]
    for name, caption in CURVES:
        lines += [f".. figure:: {images}/{name}" if images != "." else f".. figure:: {name}", "", f"   {caption}", ""]
    return lines[:-1]


def replace_sections(text, sections, path):
    for name, lines in sections.items():
        begin, end = markers(name)
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(end) < text.index(begin):
            raise DatasheetError(f"{path} has no single {name} marker pair, '{begin}' followed by '{end}'")
        head, rest = text.split(begin, 1)
        _, tail = rest.split(end, 1)
        text = head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail
    return text


def build(args):
    limits = read_toml(LIMITS)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{LIMITS} has no corners")
    main = load_run(args.run, "signoff/titra.toml")
    stage = load_run(args.stage_run, "signoff/titra_output_stage.toml")
    model = load_development_run(args.model_run) if args.model_run else main
    spec_rows = limits.get("spec", []) + read_toml(CONFIG).get("spec", [])
    rows = [(row, model if row["figure"].startswith("model.") else main) for row in spec_rows]
    rows += [(row, stage) for row in read_toml(STAGE_LIMITS).get("spec", [])]
    detector_limit = next((row["max"] for row in spec_rows if row["name"] == "detector_error"), None)
    if detector_limit is None:
        raise DatasheetError(f"{LIMITS} has no detector_error row with a maximum")

    models = model_data(model.folder, corners)
    detector_runs = detector_data(main)
    networks = two_ports(main, corners)
    description = read_json(READOUT, "the readout bench has no description")
    sources = main.name
    if model is not main:
        sources += f", the model rows from {model.name},"
    table, missing = characteristics_section(rows, corners, f"{sources} and the output stage's row from {stage.name}")
    datasheet = Path(args.datasheet)
    plots = Path(args.plots)
    images = Path(os.path.relpath(plots.resolve(), datasheet.resolve().parent)).as_posix()
    sections = {
        "corners": corners_section(limits),
        "ratings": ratings_section(),
        "characteristics": table,
        "curves": curves_section(main, model, images),
        "model": model_section(models, corners, model),
        "detector": detector_section(detector_runs, corners, main),
        "readout": readout_section(main, description),
        "pushing": pushing_section(main, corners),
        "enable": enable_section(main, corners),
    }
    pictures = {
        "datasheet_sweep.png": sweep_plot(models, corners),
        "datasheet_efficiency.png": efficiency_plot(models, corners),
        "datasheet_sparam.png": sparam_plot(networks, corners),
        "datasheet_detector.png": detector_plot(detector_runs, corners, detector_limit),
        "datasheet_evm.png": evm_plot(models, corners),
        "datasheet_turn_on.png": turn_on_plot(main, corners),
    }
    try:
        text = datasheet.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{datasheet} is missing") from None
    return datasheet, replace_sections(text, sections, datasheet), plots, pictures, missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/datasheet.py",
                                     description="Write the generated parts of the datasheet and its plots.")
    parser.add_argument("--run", default="build/signoff/titra", help="output folder of signoff run signoff/titra.toml")
    parser.add_argument("--stage-run", default="build/signoff/titra_output_stage",
                        help="output folder of signoff run signoff/titra_output_stage.toml")
    parser.add_argument("--model-run", help="for development only: take the model bench from this signoff folder")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--plots", default="doc", help="folder of the PNG files")
    args = parser.parse_args(argv)
    try:
        datasheet, text, plots, pictures, missing = build(args)
    except (DatasheetError, results_table.ReportError) as error:
        raise SystemExit(f"scripts/datasheet.py: {error}") from None
    # everything is read before anything is written, so a missing input leaves the old datasheet whole
    datasheet.write_text(text, encoding="utf-8")
    for name, data in pictures.items():
        (plots / name).write_bytes(data)
        print(f"wrote {plots / name} ({len(data)} bytes)")
    print(f"wrote {datasheet}")
    if missing:
        print(f"rows without figures in this run: {', '.join(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
