import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from titra import rawfile, sweep

CARRIER = 2.45e9
STEP_NS = 10.0
WINDOW_NS = 5.0
VPA = 3.3


def known_curve():
    """Step table with known figures.

    Available power rises from -30 dBm in 2 dB steps. The gain is 20 dB on
    average over the two lowest steps (19.8 and 20.2 dB) and up to -12 dBm,
    then falls 0.15 dB per dB, so it reaches 19 dB at -5.333 dBm (step
    12.333) with 13.667 dBm out. The steps at least 20 dB below that are the
    two lowest. The phase is 0.5 (k - 8)^2 deg, 0.75 deg at the lower AM-PM
    end (3.667 dBm out, step 6.833), 0 at step 8 and 9.5 deg at P1dB. Supply
    power is 100 + 5 k mW, 161.67 mW at P1dB. The last two steps lose 2.5 and
    5 dB more gain, so Psat is 14.8 dBm at step 13.
    """
    k = np.arange(16)
    pav = -30.0 + 2.0 * k
    gain = np.where(pav <= -12.0, 20.0, 20.0 - 0.15 * (pav + 12.0))
    gain[:2] += [-0.2, 0.2]
    gain[-2:] -= [2.5, 5.0]
    phase = 0.5 * (k - 8.0) ** 2
    supply_mw = 100.0 + 5.0 * k
    return pav, gain, phase, supply_mw


P1DB = -16.0 / 3.0 + 19.0
EXPECTED = {
    "p1db_dbm": P1DB,
    "ampm_deg": 9.5,
    "drain_eff_pct": 100.0 * 10.0 ** (P1DB / 10.0) / (100.0 + 5.0 * 37.0 / 3.0),
    "psat_dbm": 14.8,
    "gain_db": 20.0,
}


def synthesize(pav, gain, phase, supply_mw, points_per_cycle=40, rng_seed=7):
    """Waveforms whose settled last half of each step carries the given figures.

    Over the first half of every step the amplitudes and phase move smoothly
    from the previous step's values with a bump on top, so a window placed on
    the wrong part of the step changes every figure.
    """
    steps = len(pav)
    stop = steps * STEP_NS * 1e-9
    count = int(stop * CARRIER * points_per_cycle)
    rng = np.random.default_rng(rng_seed)
    t = np.sort(np.concatenate(([0.0, stop], rng.uniform(0.0, stop, count))))
    step = np.minimum((t / (STEP_NS * 1e-9)).astype(int), steps - 1)
    before = np.maximum(step - 1, 0)
    into = (t - step * STEP_NS * 1e-9) / ((STEP_NS - WINDOW_NS) * 1e-9)
    settle = np.clip(into, 0.0, 1.0)
    bump = 1.0 + 0.5 * np.sin(np.pi * settle)

    def blend(values):
        return values[before] + (values[step] - values[before]) * settle

    source_peak = np.sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (pav / 10.0))
    load_peak = np.sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ((pav + gain) / 10.0))
    wt = 2.0 * np.pi * CARRIER * t
    source_phase = 0.4
    vsrc = blend(source_peak) * bump * np.cos(wt + source_phase)
    load = blend(load_peak) * bump
    vload = load * np.cos(wt + source_phase + np.radians(blend(phase)) + 0.7 * (bump - 1.0))
    vload += 0.05 * load * np.cos(2.0 * wt)
    current = blend(supply_mw) * bump / VPA * 1e-3
    ipa = -current * (1.0 + 0.3 * np.cos(2.0 * wt))
    return t, vsrc, vload, ipa


def write_sweep(path, *curve):
    t, vsrc, vload, ipa = synthesize(*curve)
    rawfile.write(path, "Transient Analysis", ["time", "v(src)", "v(load)", "i(vpa)"], [t, vsrc, vload, ipa])


def cli(path, *extra):
    return [
        "--steps", "16", "--step-ns", str(STEP_NS), "--window-ns", str(WINDOW_NS), "--vpa", str(VPA),
        *extra, str(path),
    ]


def parse(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_step_table_matches_curve():
    pav, gain, phase, supply_mw = known_curve()
    steps = sweep.measure_steps(*synthesize(pav, gain, phase, supply_mw), VPA, 16, STEP_NS, WINDOW_NS)
    assert np.allclose(steps.pav_dbm, pav, atol=0.01)
    assert np.allclose(steps.gain_db, gain, atol=0.01)
    assert np.allclose(steps.phase_deg, phase, atol=0.1)
    assert np.allclose(steps.psupply_mw, supply_mw, rtol=1e-3)


def test_known_figures():
    steps = sweep.measure_steps(*synthesize(*known_curve()), VPA, 16, STEP_NS, WINDOW_NS)
    results, position = sweep.figures(steps)
    assert position == pytest.approx(37.0 / 3.0, abs=0.01)
    assert results["p1db_dbm"] == pytest.approx(13.667, abs=0.01)
    assert results["ampm_deg"] == pytest.approx(9.5, abs=0.05)
    assert results["drain_eff_pct"] == pytest.approx(14.39, abs=0.02)
    for name, value in EXPECTED.items():
        assert results[name] == pytest.approx(value, abs=0.02), name


def table(pav, gain, phase=None, supply_mw=None):
    count = len(pav)
    return sweep.Steps(
        np.asarray(pav, float), np.asarray(pav, float) + np.asarray(gain, float),
        np.zeros(count) if phase is None else np.asarray(phase, float),
        np.full(count, 100.0) if supply_mw is None else np.asarray(supply_mw, float), [],
    )


def test_reference_set_grows_with_p1db():
    # with 19.8 dB on both lowest steps P1dB first lands at 14.8 dBm, which
    # brings step 2 (-6 dBm out, 20 dB) into the reference and moves P1dB to
    # where the gain is 18.867 dB, -4.444 dBm in and 14.422 dBm out
    pav, gain, _, _ = known_curve()
    gain[1] = 19.8
    results, _ = sweep.figures(table(pav, gain))
    assert results["gain_db"] == pytest.approx((19.8 + 19.8 + 20.0) / 3.0)
    assert results["p1db_dbm"] == pytest.approx(-40.0 / 9.0 + 59.6 / 3.0 - 1.0)


def test_sweep_must_start_low_and_compress():
    pav, gain, phase, supply_mw = known_curve()
    with pytest.raises(sweep.SweepError, match="20 dB or more below P1dB"):
        sweep.figures(table(pav[6:], gain[6:]))
    with pytest.raises(sweep.SweepError, match="never falls 1 dB"):
        sweep.figures(table(pav[:11], gain[:11]))
    with pytest.raises(sweep.SweepError, match="sign of i\\(vpa\\)"):
        sweep.figures(table(pav, gain, phase, -supply_mw))


def test_psat_is_the_largest_step_in_any_order():
    pav, gain, _, _ = known_curve()
    results, _ = sweep.figures(table(pav, gain))
    assert results["psat_dbm"] == pytest.approx(14.8)
    raised = gain.copy()
    raised[-1] += 3.0
    results, _ = sweep.figures(table(pav, raised))
    assert results["psat_dbm"] == pytest.approx(16.2)


def test_ampm_sign_and_span():
    pav, gain, phase, _ = known_curve()
    results, _ = sweep.figures(table(pav, gain, -phase))
    assert results["ampm_deg"] == pytest.approx(9.5)
    flat_then_step = np.where(np.arange(16) >= 12, 4.0, 1.0)
    results, _ = sweep.figures(table(pav, gain, flat_then_step))
    assert results["ampm_deg"] == pytest.approx(3.0)
    below_span = np.where(np.arange(16) <= 6, 30.0, 1.0)
    results, _ = sweep.figures(table(pav, gain, below_span))
    assert results["ampm_deg"] == pytest.approx(29.0 * 0.167, abs=0.01)


def split_table(driver_gain, driver_phase):
    """The known curve with a split node whose gain over the source and phase are given."""
    pav, gain, phase, supply_mw = known_curve()
    steps = table(pav, gain, phase, supply_mw)
    steps.split = 10.0 ** (np.asarray(driver_gain, float) / 20.0) * np.exp(1j * np.radians(driver_phase))
    return steps


def test_split_by_stage():
    # the driver holds 12 dB over the two reference steps and falls 0.1 dB a step from step 8,
    # 0.4333 dB at P1dB (step 12.333), and its phase falls 0.25 deg a step from step 4, so over
    # the AM-PM window (steps 6.833 to 12.333) it moves -1.375 deg and the stage the rest
    k = np.arange(16)
    driver_gain = 12.0 - 0.1 * np.clip(k - 8.0, 0.0, None)
    driver_gain[:2] += [0.3, -0.3]
    driver_phase = -0.25 * np.clip(k - 4.0, 0.0, None)
    results, _ = sweep.figures(split_table(driver_gain, driver_phase))
    assert results["driver_drop_db"] == pytest.approx(0.4333, abs=1e-3)
    assert results["ampm_driver_deg"] == pytest.approx(1.375, abs=1e-3)
    stage = 0.5 * (k - 8.0) ** 2 + 0.25 * np.clip(k - 4.0, 0.0, None)
    expected = max(stage[7:13].max(), np.interp(37.0 / 3.0, k, stage), np.interp(6.0 + 5.0 / 6.0, k, stage)) - min(
        stage[7:13].min(), np.interp(37.0 / 3.0, k, stage), np.interp(6.0 + 5.0 / 6.0, k, stage))
    assert results["ampm_stage_deg"] == pytest.approx(expected, abs=1e-3)
    assert results["ampm_deg"] == pytest.approx(9.5, abs=1e-3)


def test_driver_drop_sign_follows_gain():
    k = np.arange(16)
    rising = 12.0 + 0.1 * np.clip(k - 8.0, 0.0, None)
    falling = 12.0 - 0.1 * np.clip(k - 8.0, 0.0, None)
    up, _ = sweep.figures(split_table(rising, np.zeros(16)))
    down, _ = sweep.figures(split_table(falling, np.zeros(16)))
    assert up["driver_drop_db"] == pytest.approx(-0.4333, abs=1e-3)
    assert down["driver_drop_db"] == pytest.approx(0.4333, abs=1e-3)
    assert up["ampm_driver_deg"] == pytest.approx(0.0)


def test_split_without_signal_fails():
    t, vsrc, vload, ipa = synthesize(*known_curve())
    with pytest.raises(sweep.SweepError, match="split node"):
        sweep.measure_steps(t, vsrc, vload, ipa, VPA, 16, STEP_NS, WINDOW_NS, vsplit=np.zeros_like(t))


def test_split_from_waveforms():
    t, vsrc, vload, ipa = synthesize(*known_curve())
    steps = sweep.measure_steps(t, vsrc, vload, ipa, VPA, 16, STEP_NS, WINDOW_NS, vsplit=0.5 * vload)
    results, _ = sweep.figures(steps)
    assert results["ampm_stage_deg"] == pytest.approx(0.0, abs=0.05)
    assert results["ampm_driver_deg"] == pytest.approx(9.5, abs=0.05)


def write_with_node(path):
    t, vsrc, vload, ipa = synthesize(*known_curve())
    step = np.minimum((t / (STEP_NS * 1e-9)).astype(int), 15)
    settle = np.clip((t - step * STEP_NS * 1e-9) / ((STEP_NS - WINDOW_NS) * 1e-9), 0.0, 1.0)
    level = np.maximum(step - 1, 0) + (step - np.maximum(step - 1, 0)) * settle
    # the cascode source settles 0.02 V lower each step and dips 0.3 V below that
    node = 1.0 - 0.02 * level - 0.3 * np.cos(2 * np.pi * CARRIER * t) ** 2
    names = ["time", "v(src)", "v(load)", "i(vpa)", "v(xdut.xout.cs_p)"]
    rawfile.write(path, "Transient Analysis", names, [t, vsrc, vload, ipa, node])


def test_cli_prints_figures_and_extremes(tmp_path, capsys):
    path = tmp_path / "sweep.raw"
    write_with_node(path)
    status = sweep.main(cli(path, "--min", "cs_min=v(xdut.xout.cs_p)", "--max", "cs_max=v(xdut.xout.cs_p)"))
    output = capsys.readouterr()
    assert status == 0, output.err
    values = parse(output.out)
    assert list(values) == ["p1db_dbm", "ampm_deg", "drain_eff_pct", "psat_dbm", "gain_db", "cs_min", "cs_max"]
    for name, value in EXPECTED.items():
        assert values[name] == pytest.approx(value, abs=0.02), name
    # P1dB lies at step 12.333, nearer to step 12 (13.1 dBm) than to 13 (14.8 dBm)
    assert values["cs_min"] == pytest.approx(1.0 - 0.24 - 0.3, abs=2e-3)
    assert values["cs_max"] == pytest.approx(1.0 - 0.24, abs=2e-3)


@pytest.mark.parametrize("ohms, shift_db", [("100", 0.0), ("50", 10 * np.log10(2.0))])
def test_cli_takes_a_differential_load(tmp_path, capsys, ohms, shift_db):
    # the same power into 100 ohm needs sqrt(2) times the voltage; read as 50 ohm it is 3 dB more
    t, vsrc, vload, ipa = synthesize(*known_curve())
    vload = vload * np.sqrt(2.0)
    path = tmp_path / "differential.raw"
    names = ["time", "v(xbench.vs)", "v(outp)", "v(outn)", "i(vpa)"]
    rawfile.write(path, "Transient Analysis", names, [t, vsrc, 1.5 + vload / 2, 1.5 - vload / 2, ipa])
    argv = cli(path, "--source", "v(xbench.vs)", "--load", "v(outp)-v(outn)", "--load-ohms", ohms)
    assert sweep.main(argv) == 0
    values = parse(capsys.readouterr().out)
    for name in ("p1db_dbm", "psat_dbm", "gain_db"):
        assert values[name] == pytest.approx(EXPECTED[name] + shift_db, abs=0.02), name
    assert values["ampm_deg"] == pytest.approx(EXPECTED["ampm_deg"], abs=0.05)


def test_a_longer_file_than_its_steps_fails(tmp_path, capsys):
    # one more step at 4 dBm in and 18 dB gain makes a 17-step file whose Psat is 22 dBm, not 14.8 dBm
    pav, gain, phase, supply_mw = known_curve()
    longer = [np.append(pav, 4.0), np.append(gain, 18.0), np.append(phase, phase[-1]), np.append(supply_mw, 200.0)]
    path = tmp_path / "seventeen.raw"
    write_sweep(path, *longer)
    with pytest.raises(sweep.SweepError, match="run to 170 ns, past the end of 16 steps of 10 ns at 160 ns"):
        sweep.measure_steps(*synthesize(*longer), VPA, 16, STEP_NS, WINDOW_NS)
    assert sweep.main(cli(path)) == 1
    assert "past the end of 16 steps" in capsys.readouterr().err
    assert sweep.main(["--steps", "17", *cli(path)[2:]]) == 0
    assert parse(capsys.readouterr().out)["psat_dbm"] == pytest.approx(22.0, abs=0.02)


def test_cli_fails_on_bad_input(tmp_path, capsys):
    path = tmp_path / "sweep.raw"
    write_with_node(path)
    failing = [
        (cli(tmp_path / "absent.raw"), "absent.raw: raw file not found"),
        (cli(path, "--min", "x=v(xdut.nowhere)"), "vector 'v(xdut.nowhere)' is not in plot"),
        (cli(path, "--min", "no-equals-sign"), "expected NAME=EXPR, got 'no-equals-sign'"),
        (cli(path, "--min", "gain_db=v(xdut.xout.cs_p)"), "figure names given twice: gain_db"),
        (["--steps", "20", "--step-ns", "10", "--window-ns", "5", "--vpa", "3.3", str(path)],
         "do not cover the window"),
        (["--steps", "15", "--step-ns", "10", "--window-ns", "5", "--vpa", "3.3", str(path)],
         "past the end of 15 steps"),
        (["--steps", "16", "--step-ns", "10", "--window-ns", "12", "--vpa", "3.3", str(path)],
         "window of 12.0 ns does not fit in a step of 10.0 ns"),
        (["--steps", "16", "--step-ns", "10", "--window-ns", "5", str(path)],
         "the following arguments are required: --vpa"),
        (cli(path, "--load-ohms", "0"), "load resistance 0.0 ohm is not positive"),
        (cli(path, "--vpa", "-3.3"), "supply voltage -3.3 V is not positive"),
    ]
    for argv, message in failing:
        assert sweep.main(argv) == 1, argv
        output = capsys.readouterr()
        assert output.out == "" and len(output.err.strip().splitlines()) == 1
        assert output.err.startswith("titra.sweep: ") and message in output.err, (argv, output.err)

    missing = tmp_path / "no_supply.raw"
    t, vsrc, vload, _ = synthesize(*known_curve())
    rawfile.write(missing, "Transient Analysis", ["time", "v(src)", "v(load)"], [t, vsrc, vload])
    assert sweep.main(cli(missing)) == 1
    assert "vector 'i(vpa)' is not in plot" in capsys.readouterr().err


def test_cli_exit_status(tmp_path):
    path = tmp_path / "sweep.raw"
    write_with_node(path)
    text = path.read_text()
    path.write_text(text[: len(text) // 3])
    result = subprocess.run(
        [sys.executable, "-m", "titra.sweep", *cli(path)],
        capture_output=True, text=True, cwd=Path(__file__).parent.parent,
    )
    assert result.returncode == 1 and result.stdout == ""
    assert "Values block is truncated" in result.stderr
