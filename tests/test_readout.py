import json
import subprocess
import sys
from pathlib import Path

import pytest

from titra import rawfile, readout

CASES = Path(__file__).parent / "cases"
RAW = CASES / "readout_mux.raw"
DESCRIPTION = CASES / "readout.json"

SOURCE = {"main": 0.6, "aux": 0.4, "drv": 0.3, "det": 1.1, "det_ref": 1.0, "ref": 0.5}
RATIOS = {"main": 100.0, "aux": 50.0, "drv": 20.0}
SIMULATED = {"main": 1.2e-3, "aux": 0.41e-3, "drv": 0.121e-3}


def parse(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_pin_errors_count_beyond_one_percent():
    pin = dict(SOURCE, det=1.1 * 1.009, drv=0.3 * 0.985, aux=-0.4)
    deviation, failures = readout.pin_errors(SOURCE, pin)
    assert deviation["det"] == pytest.approx(0.9)
    assert deviation["drv"] == pytest.approx(1.5)
    assert deviation["aux"] == pytest.approx(200.0)
    assert failures == 2


def test_readback_of_known_currents():
    # 100 x 10 uA x 0.6 V / 0.5 V = 1.2 mA, 50 x 10 uA x 0.4 / 0.5 = 0.4 mA, 20 x 10 uA x 0.3 / 0.5 = 0.12 mA
    readings, failures = readout.readback_currents(SOURCE, RATIOS, 10e-6, SIMULATED)
    assert readings["main"][0] == pytest.approx(1.2e-3)
    assert readings["aux"][0] == pytest.approx(0.4e-3)
    assert readings["drv"][0] == pytest.approx(0.12e-3)
    assert readings["aux"][2] == pytest.approx(100 * 0.01 / 0.41)
    assert failures == 0
    # swapping the main and reference levels must change the readings
    swapped = dict(SOURCE, main=0.5, ref=0.6)
    readings, failures = readout.readback_currents(swapped, RATIOS, 10e-6, SIMULATED)
    assert readings["main"][0] == pytest.approx(1e-3 * 0.5 / 0.6)
    assert failures == 3


def test_current_tolerance_is_five_percent():
    over = dict(SIMULATED, drv=0.12e-3 / 1.06)
    under = dict(SIMULATED, drv=0.12e-3 / 1.04)
    assert readout.readback_currents(SOURCE, RATIOS, 10e-6, over)[1] == 1
    assert readout.readback_currents(SOURCE, RATIOS, 10e-6, under)[1] == 0


def test_evaluate_totals_both_checks():
    pin = dict(SOURCE, det_ref=1.03)
    results = readout.evaluate(SOURCE, pin, RATIOS, 10e-6, dict(SIMULATED, main=1.4e-3))
    assert results["errors"] == 2
    assert results["error_pct_det_ref"] == pytest.approx(3.0)
    assert results["current_ma_main"] == pytest.approx(1.2)
    assert results["current_sim_ma_main"] == pytest.approx(1.4)


def test_unjudgeable_inputs_fail():
    with pytest.raises(readout.ReadoutError, match="det"):
        readout.pin_errors(SOURCE, {code: v for code, v in SOURCE.items() if code != "det"})
    with pytest.raises(readout.ReadoutError, match="cannot be judged"):
        readout.pin_errors(dict(SOURCE, det=0.0), SOURCE)
    with pytest.raises(readout.ReadoutError, match="reference current"):
        readout.readback_currents(SOURCE, RATIOS, 0.0, SIMULATED)
    with pytest.raises(readout.ReadoutError, match="reference code"):
        readout.readback_currents(dict(SOURCE, ref=0.0), RATIOS, 10e-6, SIMULATED)


def test_cli_on_ngspice_mux(capsys):
    assert readout.main([str(RAW), str(DESCRIPTION)]) == 0
    values = parse(capsys.readouterr().out)
    assert values["errors"] == 0
    assert all(values[f"error_pct_{code}"] < 1e-6 for code in readout.CODES)
    assert values["current_ma_main"] == pytest.approx(1.2)
    assert values["current_sim_ma_main"] == pytest.approx(1.2)
    assert values["current_ma_drv"] == pytest.approx(0.12)
    assert values["current_error_pct_aux"] == pytest.approx(100 * 0.01 / 0.41, rel=1e-5)


def test_cli_finds_the_planted_det_error(capsys):
    assert readout.main([str(RAW), str(CASES / "readout_bad_det.json")]) == 0
    values = parse(capsys.readouterr().out)
    assert values["errors"] == 1
    assert values["error_pct_det"] == pytest.approx(2.0, rel=1e-6)
    assert values["error_pct_det_ref"] < 1e-6


def edit(tmp_path, change):
    description = json.loads(DESCRIPTION.read_text())
    change(description)
    path = tmp_path / "description.json"
    path.write_text(json.dumps(description))
    return path


def test_cli_fails_on_bad_description(tmp_path, capsys):
    changes = [
        (lambda d: d["codes"].pop("det_ref"), "description: codes has no 'det_ref'"),
        (lambda d: d.pop("pin"), "description: the top level has no 'pin'"),
        (lambda d: d["codes"]["main"].update(dwell_ns=[38, 20]),
         "description: dwell_ns of code main must be [start, end] in ns with end after start"),
        (lambda d: d["codes"]["main"].update(dwell_ns=[20, 400]), "do not cover the window [3.96e-07, 4e-07] s"),
        (lambda d: d["codes"]["aux"].update(source="v(s_nowhere)"), "vector 'v(s_nowhere)' is not in plot"),
        (lambda d: d["currents"]["drv"].pop("simulated_ma"), "description: current drv has no 'simulated'"),
        (lambda d: d["currents"].update(i_ref_ua="ten"), "description: i_ref_ua must be a number"),
    ]
    for change, message in changes:
        assert readout.main([str(RAW), str(edit(tmp_path, change))]) == 1
        output = capsys.readouterr()
        assert output.out == "" and len(output.err.strip().splitlines()) == 1
        assert output.err.startswith("titra.readout: ") and message in output.err, output.err
    broken = tmp_path / "broken.json"
    broken.write_text(DESCRIPTION.read_text()[:-20])
    result = subprocess.run(
        [sys.executable, "-m", "titra.readout", str(RAW), str(broken)],
        capture_output=True, text=True, cwd=Path(__file__).parent.parent,
    )
    assert result.returncode == 1 and "not valid JSON" in result.stderr


def test_quiescent_readback_uses_the_sources(capsys):
    assert readout.main([str(RAW), str(CASES / "readout_quiescent.json")]) == 0
    values = parse(capsys.readouterr().out)
    assert values["errors"] == 0
    assert values["current_ma_main"] == pytest.approx(1.2)
    assert values["current_ma_aux"] == pytest.approx(50 * 10e-3 * 0.4 / 0.5)


def test_half_ratio_replica_is_an_error(tmp_path, capsys):
    def halve(description):
        description["currents"]["quiescent_ns"] = [0, 18]
        description["currents"]["aux"] = {"ratio": 50, "simulated_ma": 0.8}
    assert readout.main([str(RAW), str(edit(tmp_path, halve))]) == 0
    values = parse(capsys.readouterr().out)
    assert values["current_error_pct_aux"] == pytest.approx(50.0)
    assert values["errors"] == 1


def test_reference_current_read_from_a_vector(tmp_path, capsys):
    def sunk(description):
        description["currents"].pop("i_ref_ua")
        description["currents"]["i_ref"] = "i(vsense_main)"
    assert readout.main([str(RAW), str(edit(tmp_path, sunk))]) == 0
    values = parse(capsys.readouterr().out)
    # the main sense current is 1.2 mA, 120 times the description's 10 uA
    assert values["current_ma_main"] == pytest.approx(1.2 * 120)
    assert values["current_ma_drv"] == pytest.approx(0.12 * 120)

    def missing(description):
        description["currents"].pop("i_ref_ua")
        description["currents"]["i_ref"] = "i(vnowhere)"
    assert readout.main([str(RAW), str(edit(tmp_path, missing))]) == 1
    assert "i(vnowhere)" in capsys.readouterr().err


def dc_sweep(path, pin, sources, i_ref=10e-6, simulated=SIMULATED):
    """Seven-code DC sweep whose sources read under code 7 and pin under each code."""
    codes = [float(code) for code in range(8)]
    names = ["v(v-sweep)", "v(tp)"] + [f"v(s_{code})" for code in readout.CODES]
    arrays = [codes, [pin.get(code, 0.0) for code in range(8)]]
    for name in readout.CODES:
        arrays.append([sources[name] if code == 7 else 0.0 for code in range(8)])
    names += ["i(vref)", "i(vmain)", "i(vaux)", "i(vdrv)"]
    arrays += [[i_ref] * 8] + [[simulated[name]] * 8 for name in ("main", "aux", "drv")]
    rawfile.write(path, "DC transfer characteristic", names, arrays)
    return path


DC_DESCRIPTION = {
    "pin": "v(tp)",
    "idle_code": 7,
    "codes": {code: {"source": f"v(s_{code})", "code": number}
              for code, number in zip(readout.CODES, (1, 2, 3, 4, 5, 6))},
    "currents": {
        "i_ref": "i(vref)",
        "main": {"ratio": 100, "simulated": "i(vmain)"},
        "aux": {"ratio": 50, "simulated": "i(vaux)"},
        "drv": {"ratio": 20, "simulated": "i(vdrv)"},
    },
}


def pin_levels(levels):
    return {number: levels[code] for code, number in zip(readout.CODES, (1, 2, 3, 4, 5, 6))}


def test_dc_readout_of_known_levels(tmp_path):
    raw = dc_sweep(tmp_path / "dc.raw", pin_levels(SOURCE), SOURCE)
    results = readout.measure_codes(rawfile.read(raw), DC_DESCRIPTION)
    assert results["errors"] == 0
    assert results["current_ma_main"] == pytest.approx(1.2)
    assert results["current_ma_aux"] == pytest.approx(0.4)
    assert results["current_ma_drv"] == pytest.approx(0.12)


def test_dc_readout_reads_currents_from_the_pin(tmp_path):
    # the main code's pin 3% low is one pin error, and the tester's reading follows the pin
    pin = dict(SOURCE, main=0.6 * 0.97)
    raw = dc_sweep(tmp_path / "dc.raw", pin_levels(pin), SOURCE)
    results = readout.measure_codes(rawfile.read(raw), DC_DESCRIPTION)
    assert results["error_pct_main"] == pytest.approx(3.0)
    assert results["current_ma_main"] == pytest.approx(1.2 * 0.97)
    assert results["errors"] == 1


def test_dc_readout_catches_swapped_codes(tmp_path):
    # the main and reference sources exchanged on the pin, in both orders
    for first, second in (("main", "ref"), ("ref", "main")):
        pin = dict(SOURCE, **{first: SOURCE[second], second: SOURCE[first]})
        raw = dc_sweep(tmp_path / f"dc_{first}.raw", pin_levels(pin), SOURCE)
        results = readout.measure_codes(rawfile.read(raw), DC_DESCRIPTION)
        assert results["errors"] >= 2


def test_dc_readout_bad_descriptions_fail(tmp_path):
    raw = rawfile.read(dc_sweep(tmp_path / "dc.raw", pin_levels(SOURCE), SOURCE))
    on_idle = json.loads(json.dumps(DC_DESCRIPTION))
    on_idle["codes"]["det"]["code"] = 7
    with pytest.raises(readout.ReadoutError, match="idle code"):
        readout.measure_codes(raw, on_idle)
    out_of_range = json.loads(json.dumps(DC_DESCRIPTION))
    out_of_range["codes"]["det"]["code"] = 9
    with pytest.raises(readout.ReadoutError, match="code from 0 to 7"):
        readout.measure_codes(raw, out_of_range)
    no_idle = {key: value for key, value in DC_DESCRIPTION.items() if key != "idle_code"}
    with pytest.raises(readout.ReadoutError, match="idle_code"):
        readout.measure_codes(raw, no_idle)


def test_dc_readout_missing_code_fails(tmp_path):
    # a sweep that stopped at code 6 has no idle point to read the sources at
    full = rawfile.read(dc_sweep(tmp_path / "dc.raw", pin_levels(SOURCE), SOURCE))
    path = tmp_path / "short.raw"
    rawfile.write(path, "DC transfer characteristic", full.names, [full[name][:7] for name in full.names])
    with pytest.raises(readout.ReadoutError, match="0 points at code 7"):
        readout.measure_codes(rawfile.read(path), DC_DESCRIPTION)
