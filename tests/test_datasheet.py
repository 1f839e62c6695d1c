import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
GAIN = {"name": "gain", "figure": "sparam.gain_db", "min": 10, "unit": "dB"}
NOISE = {"name": "noise", "figure": "sparam.noise_db", "max": 30, "unit": "dB"}


def run_folder(path, report=True, stage="titra_output_stage.spice"):
    (path / "spec").mkdir(parents=True)
    (path / "netlists").mkdir()
    (path / "netlists" / stage).write_text("* output stage\n")
    shutil.copy(CASES / "datasheet_values.csv", path / "spec" / "values.csv")
    if report:
        shutil.copy(CASES / "datasheet_report.json", path / "report.json")
    return path


def arguments(tmp_path, run, model_run=None):
    page = tmp_path / "datasheet.rst"
    page.write_text("Title\n=====\n\nold text\n")
    argv = ["--run", str(run), "--stage-run", str(run_folder(tmp_path / "stage")),
            "--datasheet", str(page), "--plots", str(tmp_path)]
    return argv + (["--model-run", str(model_run)] if model_run else []), page


def entries(values):
    return [{"row": "gain", "where": where, "value": f"{value}", "unit": "dB", "netlist": "schematic"}
            for where, value in values]


def test_a_missing_report_fails_and_writes_nothing(tmp_path):
    argv, page = arguments(tmp_path, run_folder(tmp_path / "run", report=False))
    with pytest.raises(SystemExit, match="run/report.json is missing; run signoff run signoff/titra.toml first"):
        datasheet.main(argv)
    assert page.read_text() == "Title\n=====\n\nold text\n"
    assert not list(tmp_path.glob("*.png"))


def test_a_missing_model_json_fails_and_writes_nothing(tmp_path):
    run = run_folder(tmp_path / "run")
    model = run_folder(tmp_path / "model", report=False)
    (model / "spec" / "model" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_model.json", model / "spec" / "model" / "tt" / "model.json")
    argv, page = arguments(tmp_path, run, model)
    with pytest.raises(SystemExit, match="ss_cold/model.json is missing; the model bench did not finish"):
        datasheet.main(argv)
    assert page.read_text() == "Title\n=====\n\nold text\n"
    assert not list(tmp_path.glob("*.png"))


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("evm_curve"), "has no evm_curve"),
    (lambda record: record["evm"].pop("-28.0"), "has no EVM point at -28.0 dB"),
    (lambda record: record["psupply_mw"].pop(), "differ in length"),
])
def test_a_model_json_that_lacks_a_part_fails(tmp_path, change, message):
    record = json.loads((CASES / "datasheet_model.json").read_text())
    change(record)
    for corner in CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model.json").write_text(json.dumps(record))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.model_data(tmp_path, CORNERS)


@pytest.mark.parametrize("order", [1, -1])
def test_min_typ_max_pick_the_least_tt_and_greatest(order):
    values = [("ss_cold", 23.58), ("tt", 21.65), ("ff_hot", 18.97), ("ss_hot", 21.34)][::order]
    least, typical, greatest = datasheet.spread(entries(values))
    assert least == (18.97, "ff_hot")
    assert typical == 21.65
    assert greatest == (23.58, "ss_cold")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_under_a_minimum_and_the_greatest_under_a_maximum(order):
    found = entries([("tt temp=-40", 12.5), ("ff_hot temp=85", 9.0), ("ss_cold temp=-40", 27.0)][::order])
    run = datasheet.Run(Path("."), "a run", None, {"gain": found, "noise": found}, "extracted")
    gain = datasheet.characteristic(GAIN, run, CORNERS)
    noise = datasheet.characteristic(NOISE, run, CORNERS)
    assert gain[3:8] == ["9", "", "27", "dB", "ff_hot temp=85"]
    assert noise[3:8] == ["9", "", "27", "dB", "ss_cold temp=-40"]
    assert gain[1] == ("tt, ff_hot, ss_cold" if order == 1 else "ss_cold, ff_hot, tt")


def test_typical_is_read_at_27_c_where_a_row_names_its_temperatures():
    assert datasheet.spread(entries([("tt temp=-40", 2.44), ("tt temp=27", 2.43), ("tt temp=85", 2.42)]))[1] == 2.43


def test_settings_carry_their_units_and_an_unknown_setting_fails():
    row = {"name": "scan", "at": {"load_phase": [0, 45], "temp": -40, "vdd_pa": 3.0}}
    assert datasheet.conditions(row, [], CORNERS) == "every corner, load_phase 0 deg and 45 deg, -40 C, vdd_pa 3 V"
    with pytest.raises(datasheet.DatasheetError, match="setting width has no unit"):
        datasheet.conditions({"name": "scan", "at": {"width": 2}}, [], CORNERS)


def test_two_values_at_tt_fail():
    with pytest.raises(datasheet.DatasheetError, match="2 values at tt"):
        datasheet.spread(entries([("tt", 1.0), ("tt", 2.0)]))


def test_a_schematic_label_is_extracted_where_the_run_simulated_the_drawn_stage():
    labelled = entries([("tt", 20.0)])
    assert datasheet.origin(GAIN, labelled, "extracted") == "extracted"
    assert datasheet.origin(GAIN, labelled, "schematic") == "schematic"
    assert datasheet.origin(dict(GAIN, figure="model.gain_db"), labelled, "extracted") == "model"
    assert datasheet.origin(GAIN, [dict(labelled[0], netlist="layout")], "schematic") == "extracted"


def test_a_run_without_an_output_stage_netlist_fails(tmp_path):
    (tmp_path / "netlists").mkdir()
    with pytest.raises(datasheet.DatasheetError, match="holds neither of the output stage's"):
        datasheet.output_stage(tmp_path)


def test_drain_efficiency_of_known_powers():
    # 20 dBm is 100 mW, over 400 mW of supply 25 %, and 10 dBm over 20 mW is 50 %
    assert datasheet.drain_efficiency_pct([20.0, 10.0], [400.0, 20.0]) == pytest.approx([25.0, 50.0])
    with pytest.raises(datasheet.DatasheetError, match="supply power is not positive"):
        datasheet.drain_efficiency_pct([20.0], [-400.0])


def test_a_garbled_readout_log_fails():
    with pytest.raises(datasheet.DatasheetError, match=r"datasheet_readout_garbled.log:2: cannot read 'error_pct_main 0.2'"):
        datasheet.read_figures(CASES / "datasheet_readout_garbled.log")


def test_sections_are_written_between_their_markers():
    begin, end = datasheet.markers("model")
    text = f"Head\n\n{begin}\n\nold\n\n{end}\n\nTail\n"
    written = datasheet.replace_sections(text, {"model": ["new table"]}, "page.rst")
    assert written == f"Head\n\n{begin}\n\nnew table\n\n{end}\n\nTail\n"


@pytest.mark.parametrize("text", [
    (CASES / "datasheet_no_end_marker.rst").read_text(),
    "{end}\n\nold\n\n{begin}\n",
    "{begin}\n{begin}\n{end}\n",
])
def test_a_missing_or_misplaced_marker_fails(text):
    begin, end = datasheet.markers("model")
    with pytest.raises(datasheet.DatasheetError, match="page.rst has no single model marker pair"):
        datasheet.replace_sections(text.format(begin=begin, end=end), {"model": ["new table"]}, "page.rst")


@pytest.mark.parametrize("release, command", [(True, "signoff run --release"), (False, "signoff run")])
def test_a_run_is_named_by_its_command(tmp_path, release, command):
    run = run_folder(tmp_path / "run")
    report = json.loads((run / "report.json").read_text())
    report["release"] = release
    (run / "report.json").write_text(json.dumps(report))
    assert datasheet.load_run(run, "signoff/titra.toml").name.startswith(f"``{command} signoff/titra.toml`` on ")


@pytest.mark.parametrize("row, expected", [
    ({"min": -1.5, "max": 1.5}, "ss_hot"),
    ({"min": 0.4, "max": 1.5}, "ss_cold"),
    ({"min": 0}, "ss_cold"),
    ({"max": 6}, "ss_hot"),
])
def test_worst_at_is_the_end_nearer_its_limit(row, expected):
    least, greatest = (0.5034, "ss_cold"), (0.9632, "ss_hot")
    assert datasheet.nearest_limit(row, least, greatest)[1] == expected


def pushing_run(tmp_path, skip=None):
    for index, corner in enumerate(CORNERS):
        folder = tmp_path / "spec" / "pushing" / corner
        folder.mkdir(parents=True)
        lines = [f"sideband_{tone}mhz_dbc = {-50.0 + index - offset}"
                 for offset, tone in enumerate(("11", "20", "42p5", "82")) if tone != skip]
        (folder / "post.log").write_text("\n".join(lines) + "\n")
    return datasheet.Run(tmp_path, "a run", None, {}, "extracted")


def test_pushing_table_gives_each_tone_by_corner(tmp_path):
    lines = datasheet.pushing_section(pushing_run(tmp_path), CORNERS)
    cells = [line.split("- ")[-1] for line in lines if line.strip().startswith(("* -", "-"))]
    assert cells[:5] == ["tone (MHz)", "tt", "ss_cold", "ss_hot", "ff_hot"]
    assert cells[5:10] == ["11", "-50.0", "-49.0", "-48.0", "-47.0"]
    assert cells[-5:] == ["82", "-53.0", "-52.0", "-51.0", "-50.0"]


def test_a_tone_missing_from_the_pushing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="sideband_42p5mhz_dbc is printed 0 times"):
        datasheet.pushing_section(pushing_run(tmp_path, skip="42p5"), CORNERS)
