from pathlib import Path

import numpy as np
import pytest

from titra import harmonic, rawfile

CASES = Path(__file__).parent / "cases"
CARRIER = 2.45e9


def uneven_times(stop, points, seed=3):
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate(([0.0, stop], rng.uniform(0.0, stop, points))))


def test_amplitude_and_phase_on_uneven_steps():
    t = uneven_times(10e-9, 1000)
    x = 0.7 * np.cos(2 * np.pi * CARRIER * t + 0.3) + 0.2 + 0.1 * np.cos(4 * np.pi * CARRIER * t + 1.0)
    value = harmonic.phasor(t, x, CARRIER, 2e-9, 10e-9)
    assert abs(value) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.3, abs=2e-3)
    assert harmonic.average(t, x, CARRIER, 2e-9, 10e-9) == pytest.approx(0.2, abs=1e-3)


def test_phase_is_relative_to_cosine():
    t = uneven_times(5e-9, 600)
    sine = harmonic.phasor(t, np.sin(2 * np.pi * CARRIER * t), CARRIER, 0.0, 5e-9)
    assert np.degrees(np.angle(sine)) == pytest.approx(-90.0, abs=0.2)
    delayed = harmonic.phasor(t, np.cos(2 * np.pi * CARRIER * (t - 50e-12)), CARRIER, 0.0, 5e-9)
    assert np.degrees(np.angle(delayed)) == pytest.approx(-360.0 * CARRIER * 50e-12, abs=0.2)


def test_only_the_window_is_measured():
    t = uneven_times(20e-9, 2000)
    amplitude = np.where(t < 10e-9, 3.0, 1.0)
    x = amplitude * np.cos(2 * np.pi * CARRIER * t)
    assert abs(harmonic.phasor(t, x, CARRIER, 10e-9, 20e-9)) == pytest.approx(1.0, rel=2e-3)
    assert abs(harmonic.phasor(t, x, CARRIER, 0.0, 9.9e-9)) == pytest.approx(3.0, rel=2e-3)


def test_last_whole_cycles_are_used():
    # 4.5 cycles fit and only the last 4 hold a unit tone
    f = 1e9
    t = np.linspace(0.0, 4.5e-9, 2001)
    x = np.where(t >= 0.25e-9, 1.0, 3.0) * np.cos(2 * np.pi * f * t)
    assert abs(harmonic.phasor(t, x, f, 0.0, 4.5e-9)) == pytest.approx(1.0, rel=1e-4)


def test_too_few_cycles_or_short_samples():
    t = np.linspace(0.0, 10e-9, 1001)
    x = np.cos(2 * np.pi * CARRIER * t)
    with pytest.raises(harmonic.MeasurementError, match="only 3 cycles"):
        harmonic.phasor(t, x, CARRIER, 0.0, 3.9 / CARRIER)
    with pytest.raises(harmonic.MeasurementError, match="do not cover"):
        harmonic.phasor(t, x, CARRIER, 5e-9, 11e-9)
    with pytest.raises(harmonic.MeasurementError, match="do not cover"):
        harmonic.phasor(t[100:], x[100:], CARRIER, 0.5e-9, 10e-9)
    with pytest.raises(harmonic.MeasurementError, match="shape"):
        harmonic.phasor(t, x[:-1], CARRIER, 0.0, 10e-9)
    with pytest.raises(harmonic.MeasurementError, match="monoton"):
        harmonic.phasor(t[::-1], x, CARRIER, 0.0, 10e-9)
    with pytest.raises(harmonic.MeasurementError, match="non-finite"):
        harmonic.phasor(t, np.where(t > 5e-9, np.nan, x), CARRIER, 0.0, 10e-9)


def test_rc_low_pass_from_ngspice():
    plot = rawfile.read(CASES / "rc_transient.raw")
    t = plot.scale
    source = harmonic.phasor(t, plot["v(src)"], 1e7, 200e-9, 600e-9)
    load = harmonic.phasor(t, plot["v(load)"], 1e7, 200e-9, 600e-9)
    assert abs(source) == pytest.approx(1.0, rel=3e-3)
    assert np.degrees(np.angle(source)) == pytest.approx(-90.0, abs=0.1)
    # 1 kohm and 15.9 pF put the corner at 10.01 MHz
    wrc = 2 * np.pi * 1e7 * 1e3 * 15.9e-12
    ratio = load / source
    assert abs(ratio) == pytest.approx(1 / np.sqrt(1 + wrc**2), rel=3e-3)
    assert np.degrees(np.angle(ratio)) == pytest.approx(-np.degrees(np.arctan(wrc)), abs=0.2)
    assert harmonic.average(t, plot["i(vpa)"], 1e7, 200e-9, 600e-9) == pytest.approx(-3.3e-3)


def test_window_mean_and_samples():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    x = np.array([0.0, 2.0, 2.0, 0.0])
    times, values = harmonic.window_samples(t, x, 0.5, 3.0)
    assert list(times) == [0.5, 1.0, 2.0, 3.0] and list(values) == [1.0, 2.0, 2.0, 1.0]
    assert harmonic.window_mean(t, x, 0.0, 4.0) == pytest.approx(5.0 / 4.0)
