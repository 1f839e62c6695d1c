import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "results_table.py"

spec = importlib.util.spec_from_file_location("results_table", SCRIPT)
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

LIMITS = """
[[spec]]
name = "gain"
figure = "sparam.gain_db"
min = 10
unit = "dB"

[[spec]]
name = "error"
figure = "detector.error_db"
max = 1.5
unit = "dB"

[[spec]]
name = "evm"
figure = "model.pout_evm25_dbm"
min = 9
unit = "dBm"

[[spec]]
name = "ripple"
figure = "sweep.ripple_db"
max = 0.5
unit = "dB"

[[spec]]
name = "match"
figure = "sparam.input_rl_db"
min = 8
unit = "dB"
stretch = true
"""

VALUES = [
    ("gain", "tt", "22.5", "dB", "schematic"),
    ("gain", "ff_hot", "21.0", "dB", "schematic"),
    ("error", "tt temp=-40", "1.7", "dB", "configured"),
    ("error", "tt temp=85", "0.4", "dB", "configured"),
    ("ripple", "ss_cold", "0.6", "dB", "schematic"),
    ("match", "ss_hot", "14.2", "dB", "schematic"),
]


DROPS = {"tt": "0.794819", "ss_cold": "0.78906", "ss_hot": "0.76664", "ff_hot": "0.43893"}
SIDEBANDS = {"tt": "-42.06", "ss_cold": "-39.56", "ss_hot": "-41.004", "ff_hot": "-46.455"}


# each power-down row at each corner, the value counting up so that a swapped column shows
ENABLE_VALUES = [
    (name, f"{corner} drive=0 reference=0", f"{10 * row + column + 0.5}", "ns", "schematic")
    for row, (name, _, _) in enumerate(results_table.BY_CORNER["titra"])
    for column, corner in enumerate(("tt", "ss_cold", "ss_hot", "ff_hot"))
]


def report(**changes):
    items = [
        {"name": "gain", "status": "pass", "text": "21 dB (at least 10) at ff_hot"},
        {"name": "error", "status": "fail", "text": "1.7 dB (at most 1.5) at tt temp=-40"},
        {"name": "evm", "status": "fail", "text": "there is no [[bench]] named model yet",
         "pending": "the model bench is not built yet"},
        # the limit would fail 0.6 dB, so a 'met' here shows the status is copied and not judged again
        {"name": "ripple", "status": "pass", "text": "0.6 dB (at most 0.5) at ss_cold"},
    ]
    data = {
        "verdict": "OPEN",
        "figures": {"spec.gain": 21.0, "spec.error": 1.7, "spec.ripple": 0.6, "spec.match": 14.2},
        "checks": {"spec": {"status": "open", "items": items, "notes": [
            "titra_driver: simulated from the SPICE netlist, with no layout extracted",
            "stretch row match, met on the schematic: 14.2 dB (at least 8) at ss_hot",
        ]}},
    }
    data.update(changes)
    return data


def build(tmp_path, data, values=VALUES):
    folder = tmp_path / "build" / "signoff" / "titra"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(data))
    lines = ["row,where,value,unit,netlist"] + [",".join(entry) for entry in values + ENABLE_VALUES]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for corner, drop in DROPS.items():
        (folder / "spec" / "sweep" / corner).mkdir(parents=True)
        (folder / "spec" / "sweep" / corner / "post.log").write_text(f"p1db_dbm = 18.1\ndriver_drop_db = {drop}\n")
        (folder / "spec" / "pushing" / corner).mkdir(parents=True)
        lines = [f"sideband_{tone}mhz_dbc = {SIDEBANDS[corner]}" for tone in ("11", "20", "42p5", "82")]
        (folder / "spec" / "pushing" / corner / "post.log").write_text("\n".join(lines) + "\n")
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{results_table.BEGIN}\nstale table\n{results_table.END}\n\nAfter.\n")
    return readme, limits, folder


def rows(readme):
    text = readme.read_text()
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] not in ("row", "---"):
            found[cells[0]] = cells
    return text, found


@pytest.mark.parametrize("order", [1, -1])
def test_statuses_and_worst_values_are_copied_from_the_report(tmp_path, order):
    readme, limits, folder = build(tmp_path, report(), VALUES[::order])
    results_table.main(readme, limits, folder)
    text, found = rows(readme)
    assert text.startswith("# Title\n\n") and text.endswith(f"{results_table.END}\n\nAfter.\n") and "stale table" not in text
    assert found["gain"] == ["gain", "at least 10", "21", "dB", "ff_hot", "schematic", "met on the schematic"]
    assert found["error"] == ["error", "at most 1.5", "1.7", "dB", "tt temp=-40", "extracted", "missed"]
    assert found["evm"] == ["evm", "at least 9", "", "dBm", "", "", "pending"]
    assert found["ripple"][-1] == "met on the schematic"
    assert found["match"] == ["match", "at least 8", "14.2", "dB", "ss_hot", "schematic", "met on the schematic (stretch)"]
    assert "verdict OPEN" in text


def test_a_failed_row_without_values_is_not_measured(tmp_path):
    data = report()
    data["checks"]["spec"]["items"][2].pop("pending")
    readme, limits, folder = build(tmp_path, data)
    results_table.main(readme, limits, folder)
    assert rows(readme)[1]["evm"][-1] == "not measured"


@pytest.mark.parametrize("change, message", [
    (lambda data: data["checks"].pop("spec"), "the report has no spec check"),
    (lambda data: data["checks"]["spec"]["items"].pop(0), "the report's spec check has no item gain"),
    (lambda data: data["checks"]["spec"]["notes"].pop(1), "has no note on the stretch row match"),
    (lambda data: data["figures"].pop("spec.error"), "has values for error and no figure spec.error"),
    (lambda data: data["figures"].update({"spec.gain": 20.0}), "no value of gain in values.csv equals its figure 20"),
    (lambda data: data["checks"]["spec"]["items"][1].update(status="maybe"), "unknown status 'maybe'"),
])
def test_a_report_that_lacks_a_row_fails(tmp_path, change, message):
    data = report()
    change(data)
    readme, limits, folder = build(tmp_path, data)
    before = readme.read_text()
    with pytest.raises(SystemExit, match=message):
        results_table.main(readme, limits, folder)
    assert readme.read_text() == before


def test_a_missing_report_fails(tmp_path):
    readme, limits, folder = build(tmp_path, report())
    (folder / "report.json").unlink()
    with pytest.raises(SystemExit, match="report.json is missing; run signoff first"):
        results_table.main(readme, limits, folder)


def test_another_configuration_writes_between_its_own_markers(tmp_path):
    readme, limits, folder = build(tmp_path, report(), VALUES)
    begin, end = results_table.markers("signoff/titra_crossing.toml")
    plain = readme.read_text()
    readme.write_text(plain + f"\n{begin}\nold crossing table\n{end}\n")
    results_table.main(readme, limits, folder, "signoff/titra_crossing.toml")
    text = readme.read_text()
    assert "stale table" in text and "old crossing table" not in text
    assert "Figures from `signoff run signoff/titra_crossing.toml`" in text.split(begin, 1)[1]


@pytest.mark.parametrize("figure, expected", [
    ("logic.failures", "RTL and mapped netlist"),
    ("flow.slack_slow_ns", "routed decoder"),
    ("model.p1db_error_db", "model"),
    ("sweep.p1db_dbm", "schematic"),
])
def test_source_of_names_the_decoder_runs(figure, expected):
    row = {"name": "row", "figure": figure}
    assert results_table.source_of(row, [{"netlist": "configured" if figure[0] in "lf" else "schematic"}]) == expected


def test_fault_findings_are_cut_at_the_first_semicolon():
    report = {"checks": {"faults": {"items": [
        {"name": "slip", "status": "pass", "text": "caught by lvs:cell: 2 in the layout; more detail"},
        {"name": "quiet", "status": "fail", "text": "not caught by spec:gain: 20 dB (at least 10) at tt"},
    ]}}}
    lines = results_table.fault_lines(report)
    assert lines[-2] == "| slip | caught | caught by lvs:cell: 2 in the layout |"
    assert lines[-1] == "| quiet | not caught | not caught by spec:gain: 20 dB (at least 10) at tt |"
    assert results_table.fault_lines({"checks": {}}) == []
    with pytest.raises(results_table.ReportError, match="unknown status 'odd'"):
        results_table.fault_lines({"checks": {"faults": {"items": [{"name": "x", "status": "odd"}]}}})


def test_own_rows_follow_the_locked_ones(tmp_path):
    readme, limits, folder = build(tmp_path, report())
    locked, own = tmp_path / "locked.toml", tmp_path / "own.toml"
    blocks = LIMITS.split("[[spec]]")
    locked.write_text("[[spec]]".join(blocks[:4]))
    # the own file repeats one locked row, which the table lists once
    own.write_text("[[spec]]" + blocks[1] + "[[spec]]".join([""] + blocks[4:]))
    results_table.main(readme, f"{locked},{own}", folder)
    names = [line.split("|")[1].strip() for line in readme.read_text().splitlines()
             if line.startswith("| ") and line.split("|")[1].strip() not in ("row", "---", "fault")]
    assert names[:5] == ["gain", "error", "evm", "ripple", "match"]


def test_printed_figures_stand_by_corner_and_a_release_run_is_named(tmp_path):
    readme, limits, folder = build(tmp_path, report(release=True, verdict="PASS"))
    results_table.main(readme, limits, folder)
    text, found = rows(readme)
    assert "Figures from `signoff run --release signoff/titra.toml`" in text
    assert found["figure"] == ["figure", "unit", "tt", "ss_cold", "ss_hot", "ff_hot"]
    assert found["driver gain drop at the whole amplifier's P1dB"][1:] == ["dB", "0.79", "0.79", "0.77", "0.44"]
    assert found["supply pushing sideband, 82 MHz tone (aim -42, no row)"][1:] == ["dBc", "-42.06", "-39.56", "-41.00", "-46.45"]


def test_a_plain_run_is_not_called_a_release(tmp_path):
    readme, limits, folder = build(tmp_path, report(release=False))
    results_table.main(readme, limits, folder)
    assert "Figures from `signoff run signoff/titra.toml`" in readme.read_text()


@pytest.mark.parametrize("log, message", [
    (None, "post.log is missing"),
    ("p1db_dbm = 18.1\n", "driver_drop_db is printed 0 times, not once"),
    ("driver_drop_db = 0.5\ndriver_drop_db = 0.6\n", "driver_drop_db is printed 2 times, not once"),
    ("driver_drop_db = nan-ish\n", "reads 'nan-ish', not a number"),
    ("driver_drop_db = nan\n", "reads 'nan', not a number"),
])
def test_a_printed_figure_that_cannot_be_read_fails(tmp_path, log, message):
    readme, limits, folder = build(tmp_path, report())
    path = folder / "spec" / "sweep" / "ss_hot" / "post.log"
    if log is None:
        path.unlink()
    else:
        path.write_text(log)
    before = readme.read_text()
    with pytest.raises(SystemExit, match=message):
        results_table.main(readme, limits, folder)
    assert readme.read_text() == before


def test_a_configuration_without_printed_figures_adds_no_table(tmp_path):
    readme, limits, folder = build(tmp_path, report())
    begin, end = results_table.markers("signoff/titra_crossing.toml")
    readme.write_text(readme.read_text() + f"\n{begin}\nold\n{end}\n")
    results_table.main(readme, limits, folder, "signoff/titra_crossing.toml")
    assert "driver gain drop" not in readme.read_text().split(begin, 1)[1]


def test_power_down_figures_stand_by_corner(tmp_path):
    readme, limits, folder = build(tmp_path, report())
    results_table.main(readme, limits, folder)
    found = rows(readme)[1]
    assert found["off-state current, reference off"][1:] == ["uA", "0.5", "1.5", "2.5", "3.5"]
    assert found["turn-off to 30 dB of isolation"][1:] == ["ns", "30.5", "31.5", "32.5", "33.5"]


def test_a_power_down_figure_missing_at_a_corner_fails(tmp_path):
    values = [entry for entry in ENABLE_VALUES if not (entry[0] == "turn_off" and entry[1].startswith("ss_hot"))]
    readme, limits, folder = build(tmp_path, report())
    lines = ["row,where,value,unit,netlist"] + [",".join(entry) for entry in VALUES + values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="row turn_off has 0 values at ss_hot, not one"):
        results_table.main(readme, limits, folder)
