import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from titra import enable, rawfile, stress

ROOT = Path(__file__).parent.parent
F = 2.45e9
POINTS_PER_CYCLE = 40
EDGE = 100e-9
SOURCE_V = 0.2
ON_GAIN = 10.0
OFF_GAIN = 0.01
# the gain band of 0.2 dB, as a fraction of amplitude
GAIN_FRACTION = 1 - 10 ** (-0.2 / 20)


def times(stop):
    return np.arange(int(round(stop * F * POINTS_PER_CYCLE)) + 1) / (F * POINTS_PER_CYCLE)


def pa_en(t, rising=True, at=EDGE, back=None):
    """1.8 V logic with 1 ns edges, whose 50% crossing is at the given time."""
    low, high = (0.0, 1.8) if rising else (1.8, 0.0)
    wave = np.interp(t, [at - 0.5e-9, at + 0.5e-9], [low, high])
    if back is not None:
        wave = np.where(t > back - 0.5e-9, np.interp(t, [back - 0.5e-9, back + 0.5e-9], [high, low]), wave)
    return wave


def turned_on(t, depth=0.5, gain_tau=50e-9, phase_step=20.0, phase_tau=30e-9):
    """Source and load: the gain steps from power-down and settles exponentially, and so does the phase."""
    after = np.clip(t - EDGE, 0, None)
    on = t > EDGE
    amplitude = np.where(on, ON_GAIN * (1 - depth * np.exp(-after / gain_tau)), OFF_GAIN)
    phase = np.radians(40.0 + np.where(on, phase_step * np.exp(-after / phase_tau), -70.0))
    source = SOURCE_V * np.sin(2 * np.pi * F * t)
    return source, SOURCE_V * amplitude * np.sin(2 * np.pi * F * t + phase)


def settle_time(depth, gain_tau, phase_step, phase_tau):
    gain = gain_tau * math.log(depth / GAIN_FRACTION)
    phase = phase_tau * math.log(abs(phase_step) / 1.0)
    return max(gain, phase)


def test_edges_at_their_crossings():
    t = times(300e-9)
    assert enable.edge(t, pa_en(t), rising=True) == pytest.approx(EDGE, abs=1e-12)
    wave = pa_en(t, rising=False, back=200e-9)
    assert enable.edge(t, wave, rising=False) == pytest.approx(EDGE, abs=1e-12)
    assert enable.edge(t, wave, rising=True) == pytest.approx(200e-9, abs=1e-12)


@pytest.mark.parametrize("gain_tau, phase_tau", [(50e-9, 30e-9), (20e-9, 60e-9)])
def test_turn_on_takes_the_later_of_gain_and_phase(gain_tau, phase_tau):
    t = times(700e-9)
    source, load = turned_on(t, gain_tau=gain_tau, phase_tau=phase_tau)
    settle, gain, step = enable.turn_on(t, pa_en(t), load, source, (500e-9, 700e-9), (50e-9, 100e-9))
    expected = settle_time(0.5, gain_tau, 20.0, phase_tau)
    assert settle == pytest.approx(expected, abs=1e-9)
    assert gain == pytest.approx(20 * math.log10(ON_GAIN), abs=0.01)
    assert step == pytest.approx(20 * math.log10(ON_GAIN / OFF_GAIN), abs=0.01)


def test_turn_on_phase_step_of_either_sign():
    t = times(700e-9)
    source, load = turned_on(t, depth=0.01, phase_step=-20.0, phase_tau=40e-9)
    settle, _, _ = enable.turn_on(t, pa_en(t), load, source, (500e-9, 700e-9), (50e-9, 100e-9))
    assert settle == pytest.approx(40e-9 * math.log(20.0), abs=1e-9)


def test_turn_on_bands_are_the_callers():
    t = times(700e-9)
    source, load = turned_on(t, phase_step=0.0)
    settle, _, _ = enable.turn_on(t, pa_en(t), load, source, (500e-9, 700e-9), (50e-9, 100e-9), gain_band=0.4)
    assert settle == pytest.approx(50e-9 * math.log(0.5 / (1 - 10 ** (-0.4 / 20))), abs=1e-9)


def test_turn_on_fails_without_a_turn_on():
    t = times(700e-9)
    source = SOURCE_V * np.sin(2 * np.pi * F * t)
    load = ON_GAIN * source
    with pytest.raises(enable.EnableError, match="moved the gain by 0 dB.*no turn-on took place"):
        enable.turn_on(t, pa_en(t), load, source, (500e-9, 700e-9), (50e-9, 100e-9))


def test_turn_on_fails_on_a_record_that_never_settles():
    t = times(700e-9)
    source, load = turned_on(t, gain_tau=400e-9)
    with pytest.raises(enable.EnableError, match="never settles"):
        enable.turn_on(t, pa_en(t), load, source, (500e-9, 700e-9), (50e-9, 100e-9))


def test_turn_on_fails_on_a_creep_inside_the_band():
    t = times(700e-9)
    source, load = turned_on(t, depth=0.0, phase_step=0.0)
    creep = 10 ** (0.35 / 20 * (t - 600e-9) / 200e-9)
    with pytest.raises(enable.EnableError, match="moves 0.17.* dB .* never settles"):
        enable.turn_on(t, pa_en(t), load * creep, source, (500e-9, 700e-9), (50e-9, 100e-9))


def test_turn_on_fails_without_a_rising_edge():
    t = times(700e-9)
    source, load = turned_on(t)
    with pytest.raises(enable.EnableError, match="never switches"):
        enable.turn_on(t, np.full_like(t, 1.8), load, source, (500e-9, 700e-9), (50e-9, 100e-9))
    with pytest.raises(enable.EnableError, match="no rising edge"):
        enable.turn_on(t, pa_en(t, rising=False), load, source, (500e-9, 700e-9), (50e-9, 100e-9))


@pytest.mark.parametrize("settled, power_down, message", [
    ((600e-9, 800e-9), (50e-9, 100e-9), "settled window .* lies outside"),
    ((500e-9, 700e-9), (50e-9, 150e-9), "power-down window .* lies outside"),
    ((700e-9, 500e-9), (50e-9, 100e-9), "settled window .* is empty"),
])
def test_turn_on_fails_on_a_window_outside_the_record(settled, power_down, message):
    t = times(700e-9)
    source, load = turned_on(t)
    with pytest.raises(enable.EnableError, match=message):
        enable.turn_on(t, pa_en(t), load, source, settled, power_down)


def test_turn_on_fails_where_the_source_is_silent():
    t = times(700e-9)
    source, load = turned_on(t)
    source = np.where(t < 200e-9, source, 0.0)
    with pytest.raises(enable.EnableError, match="source carries .* the gain there is undefined"):
        enable.turn_on(t, pa_en(t), load, source, (500e-9, 700e-9), (50e-9, 100e-9))


def turned_off(t, floor=0.01, tau=20e-9, back=None):
    """Output of 1 V whose amplitude falls from the edge to the floor, and comes back at back."""
    after = np.clip(t - EDGE, 0, None)
    amplitude = np.where(t > EDGE, floor + (1 - floor) * np.exp(-after / tau), 1.0)
    if back is not None:
        amplitude = np.where(t > back, 1.0, amplitude)
    return amplitude * np.sin(2 * np.pi * F * t + 0.3)


@pytest.mark.parametrize("floor, tau", [(0.01, 20e-9), (0.003, 40e-9)])
def test_isolation_and_turn_off(floor, tau):
    t = times(600e-9)
    load = turned_off(t, floor, tau, back=500e-9)
    isolation, settle = enable.turn_off(t, pa_en(t, rising=False, back=500e-9), load, (50e-9, 100e-9),
                                        (400e-9, 500e-9))
    after = np.linspace(300e-9, 400e-9, 10001)
    power = np.mean((floor + (1 - floor) * np.exp(-after / tau)) ** 2)
    assert isolation == pytest.approx(-10 * math.log10(power), abs=0.05)
    limit = 10 ** (-30 / 20)
    assert settle == pytest.approx(tau * math.log((1 - floor) / (limit - floor)), abs=1e-9)


def test_turn_off_limit_is_the_callers():
    t = times(600e-9)
    load = turned_off(t)
    _, settle = enable.turn_off(t, pa_en(t, rising=False), load, (50e-9, 100e-9), (400e-9, 500e-9),
                                isolation_limit=20)
    assert settle == pytest.approx(20e-9 * math.log(0.99 / (0.1 - 0.01)), abs=1e-9)


def test_turn_off_fails_short_of_the_limit():
    t = times(600e-9)
    load = turned_off(t, floor=0.1)
    with pytest.raises(enable.EnableError, match="only 20 dB below .* never reaches 30 dB"):
        enable.turn_off(t, pa_en(t, rising=False), load, (50e-9, 100e-9), (400e-9, 500e-9))


def test_turn_off_fails_without_a_falling_edge_or_with_misplaced_windows():
    t = times(600e-9)
    load = turned_off(t)
    with pytest.raises(enable.EnableError, match="no falling edge"):
        enable.turn_off(t, pa_en(t), load, (50e-9, 100e-9), (400e-9, 500e-9))
    wave = pa_en(t, rising=False, back=300e-9)
    with pytest.raises(enable.EnableError, match="power-down window .* lies outside"):
        enable.turn_off(t, wave, load, (50e-9, 100e-9), (400e-9, 500e-9))
    with pytest.raises(enable.EnableError, match="on-state window .* lies outside"):
        enable.turn_off(t, wave, load, (50e-9, 120e-9), (200e-9, 300e-9))


@pytest.mark.parametrize("drawn", [(5e-6, 1e-6, 2e-6), (1e-6, 6e-6, 1e-6)])
def test_off_current_adds_the_supplies_and_sets_the_reference_apart(drawn):
    t = times(200e-9)
    supplies = [np.where(t < 50e-9, -1e-3, -value) for value in drawn]
    reference = np.where(t < 50e-9, 50e-6, 0.5e-6)
    current, apart = enable.off_current(t, supplies, 100e-9, 200e-9, reference)
    assert current == pytest.approx(1e6 * sum(drawn) - 0.5, rel=1e-9)
    assert apart == pytest.approx(0.5, rel=1e-9)
    alone, none = enable.off_current(t, supplies, 100e-9, 200e-9)
    assert alone == pytest.approx(1e6 * sum(drawn), rel=1e-9) and none == 0


def test_off_current_fails_on_a_wrong_sign_or_window():
    t = times(200e-9)
    with pytest.raises(enable.EnableError, match="sign or name is wrong"):
        enable.off_current(t, [np.full_like(t, 3e-6)], 100e-9, 200e-9)
    with pytest.raises(enable.EnableError, match="do not cover"):
        enable.off_current(t, [np.full_like(t, -3e-6)], 100e-9, 300e-9)
    with pytest.raises(enable.EnableError, match="no supply current"):
        enable.off_current(t, [], 100e-9, 200e-9)


def rising_raw(path, names=None):
    t = times(700e-9)
    source, load = turned_on(t)
    vectors = {
        "time": t, "v(pa_en)": pa_en(t), "v(load)": load, "v(s0)": source,
        "i(vvdd)": np.full_like(t, -4e-6), "i(vpabias)": np.full_like(t, -1e-6), "i(vpa)": np.full_like(t, -2e-6),
        "i(v.xsink.vmeter)": np.full_like(t, 1e-6),
    }
    names = names or list(vectors)
    rawfile.write(path, "Transient Analysis", names, [vectors[name] for name in names])
    return path


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if not line.startswith("#"))}


def test_rising_run_prints_every_figure(tmp_path):
    raw = rising_raw(tmp_path / "enable.raw")
    lines = enable.run(["rising", str(raw), "--power-down-ns", "50", "100", "--settled-ns", "500", "700",
                        "--reference", "i(v.xsink.vmeter)"])
    values = figures(lines)
    assert values["off_current_ua"] == pytest.approx(6.0, rel=1e-9)
    assert values["reference_off_ua"] == pytest.approx(1.0, rel=1e-9)
    assert values["turn_on_ns"] == pytest.approx(1e9 * settle_time(0.5, 50e-9, 20.0, 30e-9), abs=1)
    assert values["settled_gain_db"] == pytest.approx(20.0, abs=0.01)


def test_rising_run_fails_on_a_missing_trace(tmp_path):
    raw = rising_raw(tmp_path / "enable.raw", ["time", "v(load)", "v(s0)", "i(vvdd)", "i(vpabias)", "i(vpa)"])
    assert enable.main(["rising", str(raw), "--power-down-ns", "50", "100", "--settled-ns", "500", "700"]) == 1
    with pytest.raises(rawfile.RawFileError, match="v\\(pa_en\\)"):
        enable.run(["rising", str(raw), "--power-down-ns", "50", "100", "--settled-ns", "500", "700"])


def test_falling_run_with_stress(tmp_path):
    t = times(600e-9)
    load = turned_off(t, back=500e-9)
    plot = rawfile.read(ROOT / "tests" / "cases" / "stress_top.raw")
    # the stress case's node voltages, stretched onto this record's time
    nodes = [name for name in plot.names[1:]]
    stretched = [np.interp(t * plot.scale[-1] / t[-1], plot.scale, plot[name]) for name in nodes]
    raw = tmp_path / "enable.raw"
    rawfile.write(raw, "Transient Analysis", ["time", "v(pa_en)", "v(load)", *nodes],
                  [t, pa_en(t, rising=False, back=500e-9), load, *stretched])
    cells = [str(ROOT / "tests" / "cases" / "stress_cells"), str(ROOT / "tests" / "cases" / "stress_stdcell.lib")]
    lines = enable.run(["falling", str(raw), "--on-ns", "50", "100", "--power-down-ns", "400", "500",
                        "--stress", str(ROOT / "tests" / "cases" / "stress_top.sp"), "--cells", *cells])
    values = figures(lines)
    assert values["isolation_db"] == pytest.approx(40.0, abs=0.05)
    assert values["turn_off_ns"] == pytest.approx(1e9 * 20e-9 * math.log(0.99 / (10 ** -1.5 - 0.01)), abs=1)
    direct = figures(stress.run([str(ROOT / "tests" / "cases" / "stress_top.sp"), "--cells", *cells,
                                 "--raw", str(ROOT / "tests" / "cases" / "stress_top.raw")]))
    assert values["rating_ratio"] == pytest.approx(direct["rating_ratio"], rel=1e-3)


def test_deck_saves_every_node_that_the_stress_reads():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, and the kit's standard-cell SPICE is read from it"
    kit = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    cells = sorted(str(path) for path in (ROOT / "cells").glob("titra_*.spice"))
    needed = stress.nodes_needed(ROOT / "benches" / "amplifier.inc", cells + [str(kit)])
    deck = (ROOT / "benches" / "enable.sp").read_text()
    saved = set()
    for line in deck.splitlines():
        if line.lower().startswith(".save"):
            saved.update(re.findall(r"v\(([^)]+)\)", line))
    missing = sorted(set(needed) - saved)
    assert not missing, f"benches/enable.sp does not save {', '.join(missing)}"
