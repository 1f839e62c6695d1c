import math

import numpy as np
import pytest

from titra import pushing, rawfile

CARRIER = 2.45e9
TONE = 10e6
ONSET = 100e-9
STOP = 400e-9


def times(stop=STOP, longest=5e-12, seed=7):
    """Steps of 0.4 to 1 times the longest in random order, as the simulator takes them under its limit."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4 * longest, longest, int(stop / (0.4 * longest)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def waveforms(t, depth, sign=1.0, tone=TONE):
    """Carrier with a known depth of modulation from the onset, on a slow creep, with a supply tone of 10 mV.

    The carrier also carries phase modulation at the tone, its second harmonic
    and a little of the tone itself, none of which may move the figure.
    """
    after = np.clip(t - ONSET, 0.0, None)
    modulation = sign * np.sin(2 * np.pi * tone * after)
    amplitude = 1.3 * (1 + 0.002 * t / STOP) * (1 + depth * modulation)
    phase = 2 * np.pi * CARRIER * t + 0.02 * modulation
    load = amplitude * np.cos(phase) + 0.05 * np.cos(2 * phase) + 1e-3 * modulation
    supply = 1.8 + 0.01 * modulation
    return load, supply


@pytest.mark.parametrize("tone", [TONE, 12e6])
def test_known_depth(tone):
    t = times()
    load, supply = waveforms(t, 0.03, tone=tone)
    figures = pushing.measure(t, load, supply, tone, 2 * ONSET, STOP)
    assert figures["pushing_dbc"] == pytest.approx(20 * math.log10(0.03 / 2), abs=0.1)
    assert figures["depth_pct"] == pytest.approx(3.0, rel=1e-2)
    assert figures["carrier_v"] == pytest.approx(1.3, rel=1e-2)
    assert figures["supply_tone_mv"] == pytest.approx(10.0, rel=1e-3)


def test_either_sign_of_the_tone_gives_the_same_figure():
    t = times()
    rising = pushing.measure(t, *waveforms(t, 0.02, sign=1.0), TONE, 2 * ONSET, STOP)
    falling = pushing.measure(t, *waveforms(t, 0.02, sign=-1.0), TONE, 2 * ONSET, STOP)
    assert rising["pushing_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.1)
    assert falling["pushing_dbc"] == pytest.approx(rising["pushing_dbc"], abs=0.01)


def test_short_record_or_missing_tone_fails():
    t = times(150e-9)
    load, supply = waveforms(t, 0.03)
    with pytest.raises(pushing.PushingError, match="holds 1 whole periods of the 1e[+]07 Hz tone; at least 2"):
        pushing.measure(t, load, supply, TONE, 0.0, 150e-9)
    with pytest.raises(pushing.PushingError, match="do not cover the tone window"):
        pushing.measure(t, load, supply, TONE, 0.0, 250e-9)
    t = times()
    load, _ = waveforms(t, 0.03)
    with pytest.raises(pushing.PushingError, match="the tone did not reach the supply"):
        pushing.measure(t, load, np.full_like(t, 1.8), TONE, 2 * ONSET, STOP)


def write(path, names, t, *vectors):
    rawfile.write(path, "Transient Analysis", ["time", *names], [t, *vectors])


def test_cli_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "pushing.raw"
    t = times(longest=20e-12)
    write(path, ["v(load)", "v(vdd)"], t, *waveforms(t, 0.03))
    assert pushing.main([str(path), "--tone-mhz", "10", "--window-ns", "200", "400"]) == 0
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    assert list(values) == ["pushing_dbc", "depth_pct", "carrier_v", "supply_tone_mv"]
    assert values["pushing_dbc"] == pytest.approx(20 * math.log10(0.015), abs=0.1)


@pytest.mark.parametrize("names, arguments, message", [
    (["v(load)"], ["200", "400"], "vector 'v(vdd)' is not in plot"),
    (["v(out)", "v(vdd)"], ["200", "400"], "vector 'v(load)' is not in plot"),
    (["v(load)", "v(vdd)"], ["250", "400"], "holds 1 whole periods"),
    (["v(load)", "v(vdd)"], ["200"], "argument --window-ns: expected 2 arguments"),
])
def test_cli_fails_in_one_line(tmp_path, capsys, names, arguments, message):
    path = tmp_path / "pushing.raw"
    t = times(longest=20e-12)
    write(path, names, t, *waveforms(t, 0.03)[:len(names)])
    assert pushing.main([str(path), "--tone-mhz", "10", "--window-ns", *arguments]) == 1
    output = capsys.readouterr()
    assert output.out == "" and len(output.err.strip().splitlines()) == 1
    assert output.err.startswith("titra.pushing: ") and message in output.err, output.err
