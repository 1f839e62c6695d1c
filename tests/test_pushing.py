import math

import numpy as np
import pytest

from titra import pushing, rawfile

CARRIER = 2.45e9
TONES = [11e6, 20e6, 42.5e6, 82e6]
ONSET = 100e-9
START = 200e-9
STOP = 400e-9


def times(stop=STOP, longest=5e-12, seed=7):
    """Steps of 0.4 to 1 times the longest in random order, as the simulator takes them under its limit."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4 * longest, longest, int(stop / (0.4 * longest)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def dbc(depth):
    return 20 * math.log10(depth / 2)


def waveforms(t, depths, tones=TONES, supply_tones=None, sign=1.0):
    """Carrier with a known depth of modulation at each tone from the onset, on a slow creep.

    The envelope also carries a square term, which puts every tone's second
    harmonic and every sum and difference into it, and the carrier carries
    phase modulation and its second harmonic and a little of each tone, none of
    which may move the figures. The supply carries 10 mV of each tone.
    """
    after = np.clip(t - ONSET, 0.0, None)
    waves = [sign * np.sin(2 * np.pi * f * after + 0.7 * index) for index, f in enumerate(tones)]
    modulation = sum(depth * wave for depth, wave in zip(depths, waves))
    amplitude = 1.3 * (1 + 0.002 * t / STOP) * (1 + modulation + modulation**2)
    phase = 2 * np.pi * CARRIER * t + 0.02 * sum(waves)
    load = amplitude * np.cos(phase) + 0.05 * np.cos(2 * phase) + 1e-3 * sum(waves)
    on_supply = tones if supply_tones is None else supply_tones
    supply = 1.8 + 0.01 * sum(np.sin(2 * np.pi * f * after) for f in on_supply)
    return load, supply


def test_known_depth_at_each_tone():
    depths = [0.012, 0.02, 0.035, 0.05]
    t = times()
    carrier, results = pushing.measure(t, *waveforms(t, depths), TONES, START, STOP)
    assert carrier == pytest.approx(1.3, rel=1e-2)
    assert [result["tone_hz"] for result in results] == TONES
    for depth, result in zip(depths, results):
        assert result["sideband_dbc"] == pytest.approx(dbc(depth), abs=0.1)
        assert result["depth_pct"] == pytest.approx(100 * depth, rel=1e-2)
        assert result["supply_mv"] == pytest.approx(10.0, rel=1e-3)


def test_two_tones_and_either_sign():
    tones = [12e6, 31e6]
    t = times()
    _, rising = pushing.measure(t, *waveforms(t, [0.03, 0.01], tones), tones, START, STOP)
    _, falling = pushing.measure(t, *waveforms(t, [0.03, 0.01], tones, sign=-1.0), tones, START, STOP)
    assert [result["sideband_dbc"] for result in rising] == pytest.approx([dbc(0.03), dbc(0.01)], abs=0.1)
    assert [result["sideband_dbc"] for result in falling] == pytest.approx(
        [result["sideband_dbc"] for result in rising], abs=0.01)


@pytest.mark.parametrize("depths, expected", [([0.01, 0.03, 0.02], 20e6), ([0.03, 0.01, 0.02], 11e6)])
def test_worst_judged_tone(depths, expected):
    t = times()
    _, results = pushing.measure(t, *waveforms(t, depths + [0.05]), TONES, START, STOP)
    chosen = pushing.worst(results, TONES[:3])
    assert chosen["tone_hz"] == expected
    assert chosen["sideband_dbc"] == pytest.approx(dbc(max(depths)), abs=0.1)


def test_tone_missing_from_the_supply_fails():
    t = times()
    load, supply = waveforms(t, [0.01, 0.02, 0.03, 0.04], supply_tones=[11e6, 20e6, 82e6])
    with pytest.raises(pushing.PushingError, match="supply tone at 4.25e[+]07 Hz is .* the tone did not reach"):
        pushing.measure(t, load, supply, TONES, START, STOP)


def test_tone_missing_from_the_record_fails():
    t = times(300e-9)
    load, supply = waveforms(t, [0.01, 0.02, 0.03, 0.04])
    with pytest.raises(pushing.PushingError, match="do not cover the tone window"):
        pushing.measure(t, load, supply, TONES, START, STOP)


@pytest.mark.parametrize("tones, window, message", [
    ([11e6, 20e6], (250e-9, STOP), "holds 1.65 periods of the 1.1e[+]07 Hz tone; at least 2"),
    ([10e6, 20e6, 40e6], (START, STOP), "the 1e[+]07 Hz tone lies 0 Hz from the 1e[+]07 Hz second-order product"),
    ([11e6, 12e6], (START, STOP), "the 1.1e[+]07 Hz tone lies 1e[+]06 Hz from the 1.2e[+]07 Hz tone"),
    ([], (START, STOP), "no tone was given"),
])
def test_tones_that_the_window_cannot_tell_apart_fail(tones, window, message):
    t = times()
    load, supply = waveforms(t, [0.01] * len(tones), tones)
    with pytest.raises(pushing.PushingError, match=message):
        pushing.measure(t, load, supply, tones, *window)


def write(path, names, t, *vectors):
    rawfile.write(path, "Transient Analysis", ["time", *names], [t, *vectors])


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_cli_prints_the_worst_and_every_tone(tmp_path, capsys):
    path = tmp_path / "pushing.raw"
    t = times(longest=20e-12)
    write(path, ["v(load)", "v(vdd)"], t, *waveforms(t, [0.01, 0.03, 0.02, 0.06]))
    arguments = ["--tone-mhz", "11", "20", "42.5", "--recorded-mhz", "82", "--window-ns", "200", "400"]
    assert pushing.main([str(path), *arguments]) == 0
    values = figures(capsys.readouterr().out)
    assert list(values)[:3] == ["pushing_dbc", "worst_tone_mhz", "carrier_v"]
    assert values["pushing_dbc"] == pytest.approx(dbc(0.03), abs=0.1)
    assert values["worst_tone_mhz"] == 20
    assert values["sideband_42p5mhz_dbc"] == pytest.approx(dbc(0.02), abs=0.1)
    assert values["sideband_82mhz_dbc"] == pytest.approx(dbc(0.06), abs=0.1)
    assert values["supply_11mhz_mv"] == pytest.approx(10.0, rel=1e-3)
    assert len(values) == 3 + 3 * 4


@pytest.mark.parametrize("names, arguments, message", [
    (["v(load)"], ["--window-ns", "200", "400"], "vector 'v(vdd)' is not in plot"),
    (["v(out)", "v(vdd)"], ["--window-ns", "200", "400"], "vector 'v(load)' is not in plot"),
    (["v(load)", "v(vdd)"], ["--window-ns", "250", "400"], "holds 1.65 periods"),
    (["v(load)", "v(vdd)"], ["--window-ns", "200"], "argument --window-ns: expected 2 arguments"),
    (["v(load)", "v(vdd)"], ["--recorded-mhz", "90", "--window-ns", "200", "400"], "did not reach the supply"),
])
def test_cli_fails_in_one_line(tmp_path, capsys, names, arguments, message):
    path = tmp_path / "pushing.raw"
    t = times(longest=20e-12)
    write(path, names, t, *waveforms(t, [0.01, 0.03, 0.02], TONES[:3])[:len(names)])
    assert pushing.main([str(path), "--tone-mhz", "11", "20", "42.5", *arguments]) == 1
    output = capsys.readouterr()
    assert output.out == "" and len(output.err.strip().splitlines()) == 1
    assert output.err.startswith("titra.pushing: ") and message in output.err, output.err
