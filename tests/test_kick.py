import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from titra import kick, rawfile

STOP = 600e-9


def times(seed=5):
    rng = np.random.default_rng(seed)
    marks = np.arange(0.0, STOP + 1e-12, 0.5e-9)
    return np.unique(np.concatenate((marks, rng.uniform(0.0, STOP, 20000))))


def ring(t, t_kick, peak, decay):
    """Ring-down at 1 GHz starting 0.5 ns after the kick, peak exp(-dt / decay) every half ns.

    The early window holds the first peak. The late window opens 49.5 ns into
    the ring on a trough, the largest excursion there, so the ratio is
    exp(-49.5 ns / decay).
    """
    dt = t - t_kick - 0.5e-9
    return np.where(dt >= 0, peak * np.exp(-dt / decay) * np.cos(2 * np.pi * 1e9 * dt), 0.0)


def test_known_ring_down():
    t = times()
    # a 1 GHz tone averages to zero over the 5 ns reference window, a spike
    # just before that window must not move the reference
    x = 0.9 + 0.01 * np.sin(2 * np.pi * 1e9 * t) + ring(t, 200e-9, 2e-3, 25e-9)
    x = np.where((t > 190e-9) & (t < 194e-9), 5.0, x)
    ringing = kick.ring_measure(t, x, 200e-9)
    assert ringing.reference == pytest.approx(0.9, abs=1e-4)
    plain = kick.ring_measure(t, x - 0.01 * np.sin(2 * np.pi * 1e9 * t), 200e-9)
    assert plain.early == pytest.approx(2e-3, rel=1e-3)
    assert plain.ratio == pytest.approx(np.exp(-49.5 / 25.0), rel=1e-3)


def test_late_window_starts_at_fifty_ns():
    t = times()
    x = ring(t, 100e-9, 1e-3, 1e-9)
    # a burst at 45 ns after the kick lies outside both windows, one at 55 ns inside the late one
    for at, ratio in ((145e-9, 0.0), (155e-9, 0.5), (201e-9, 0.0)):
        burst = np.where(np.abs(t - at) < 0.2e-9, 5e-4, 0.0)
        assert kick.ring_ratio(t, x + burst, 100e-9) == pytest.approx(ratio, abs=1e-6)


def test_a_kick_that_missed_or_an_uncovered_window_fails():
    t = times()
    with pytest.raises(kick.KickError, match="below 1e-06 V"):
        kick.ring_ratio(t, 0.5 + ring(t, 200e-9, 5e-7, 25e-9), 200e-9)
    with pytest.raises(kick.KickError, match="do not cover"):
        kick.ring_ratio(t, ring(t, 550e-9, 1e-3, 25e-9), 550e-9)
    with pytest.raises(kick.KickError, match="do not cover"):
        kick.ring_ratio(t, ring(t, 2e-9, 1e-3, 25e-9), 2e-9)


def write_pair(path):
    """Differential kick at 200 ns decaying in 25 ns, common-mode kick at 400 ns decaying in 50 ns."""
    t = times()
    differential = ring(t, 200e-9, 4e-3, 25e-9)
    common = 1.2 + ring(t, 400e-9, 2e-3, 50e-9)
    names = ["time", "v(xdut.outp)", "v(xdut.outn)"]
    rawfile.write(path, "Transient Analysis", names, [t, common + differential / 2, common - differential / 2])


def parse(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


@pytest.mark.parametrize("order", [1, -1])
def test_cli_reports_each_and_the_worst(tmp_path, capsys, order):
    path = tmp_path / "kick.raw"
    write_pair(path)
    terms = ["dm=v(xdut.outp)-v(xdut.outn)@200", "cm=v(xdut.outp)+v(xdut.outn)@400"][::order]
    assert kick.main([str(path), *terms]) == 0
    values = parse(capsys.readouterr().out)
    assert values["ring_ratio_dm"] == pytest.approx(np.exp(-49.5 / 25.0), rel=1e-3)
    assert values["ring_ratio_cm"] == pytest.approx(np.exp(-49.5 / 50.0), rel=1e-3)
    assert values["ring_ratio"] == pytest.approx(np.exp(-49.5 / 50.0), rel=1e-3)


def test_cli_fails_on_bad_terms(tmp_path, capsys):
    path = tmp_path / "kick.raw"
    write_pair(path)
    for terms, message in (
        ([], "the following arguments are required: NAME=EXPR@KICK_NS"),
        (["dm=v(xdut.outp)-v(xdut.outn)"], "expected NAME=EXPR@KICK_NS, got 'dm=v(xdut.outp)-v(xdut.outn)'"),
        (["dm=v(xdut.outp)-v(xdut.nowhere)@200"], "dm: " + str(path) + ": vector 'v(xdut.nowhere)' is not in plot"),
        (["dm=v(xdut.outp)-v(xdut.outn)@580"], "dm: samples span [0, 6e-07] s and do not cover the kick window"),
        (["dm=v(xdut.outp)@200", "dm=v(xdut.outn)@200"], "term names repeat: dm dm"),
        (["dm=v(xdut.outp)-v(xdut.outn)@abc"], "expected NAME=EXPR@KICK_NS, got 'dm=v(xdut.outp)-v(xdut.outn)@abc'"),
    ):
        assert kick.main([str(path), *terms]) == 1, terms
        output = capsys.readouterr()
        assert output.out == "" and len(output.err.strip().splitlines()) == 1
        assert output.err.startswith("titra.kick: ") and message in output.err, (terms, output.err)
    result = subprocess.run(
        [sys.executable, "-m", "titra.kick", str(path), "cm=v(xdut.outp)+v(xdut.outn)@0"],
        capture_output=True, text=True, cwd=Path(__file__).parent.parent,
    )
    assert result.returncode == 1 and "do not cover" in result.stderr
