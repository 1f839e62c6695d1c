import math

import numpy as np
import pytest

from titra import loop, rawfile

FREQUENCY = np.logspace(0, 9, 181)
PIN = "i(v.xsink.vmeter)"
MAIN = "i(@m.xdut.xoutput.xmmp.msky130_fd_pr__nfet_01v8[id])"


def two_pole(unity, first, second, frequency=FREQUENCY):
    """Loop gain with poles at first and second, scaled to cross unity at unity, and its phase margin."""
    gain = math.sqrt((1 + (unity / first) ** 2) * (1 + (unity / second) ** 2))
    s = 1j * frequency
    margin = 180 - math.degrees(math.atan(unity / first)) - math.degrees(math.atan(unity / second))
    return gain / ((1 + s / first) * (1 + s / second)), margin


@pytest.mark.parametrize("unity, second", [(0.5e6, 1e6), (1.7e6, 1e6), (0.2e6, 3e6)])
def test_two_pole_loop(unity, second):
    gain, margin = two_pole(unity, 1e3, second)
    figures = loop.phase_margin(FREQUENCY, gain)
    assert figures["loop_phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["loop_unity_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(abs(gain[0])), abs=1e-6)


def test_loop_gain_takes_the_return_against_the_test_voltage():
    gain, margin = two_pole(0.5e6, 1e3, 1e6)
    injected = 0.3 * np.exp(0.2j) * np.ones_like(gain)
    returned = -gain * injected
    figures = loop.phase_margin(FREQUENCY, loop.loop_gain(returned, injected))
    assert figures["loop_phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    with pytest.raises(loop.LoopError, match="not negative feedback"):
        loop.phase_margin(FREQUENCY, loop.loop_gain(-returned, injected))
    with pytest.raises(loop.LoopError, match="test source did not reach the loop"):
        loop.loop_gain(returned, np.zeros_like(injected))


def crossings_loop(early_phase, late_phase):
    """Loop gain with no phase up to 100 Hz that falls through unity near 10 kHz, rises through it near 560 kHz and falls again near 10 MHz."""
    decade = np.log10(FREQUENCY)
    magnitude = np.interp(decade, [0, 5, 6.5, 9], [41, -10, 10, -41])
    phase = np.select([decade < 2, decade < 5], [0.0, early_phase], late_phase)
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


def test_worst_crossing_in_either_order():
    late = loop.phase_margin(FREQUENCY, crossings_loop(-100.0, -150.0))
    assert late["loop_phase_margin_deg"] == pytest.approx(30.0, abs=1e-6)
    assert late["loop_unity_mhz"] > 0.5
    early = loop.phase_margin(FREQUENCY, crossings_loop(-150.0, -100.0))
    assert early["loop_phase_margin_deg"] == pytest.approx(30.0, abs=1e-6)
    assert early["loop_unity_mhz"] == pytest.approx(10 ** (41 / 51 * 5) / 1e6, rel=0.01)


def test_loop_that_never_crosses_unity_fails():
    with pytest.raises(loop.LoopError, match="never above unity"):
        loop.phase_margin(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e3))
    with pytest.raises(loop.LoopError, match="stays above unity up to 1e[+]09 Hz"):
        loop.phase_margin(FREQUENCY, 1e9 / (1 + 1j * FREQUENCY / 1e3))


@pytest.mark.parametrize("frequency, gain, message", [
    (FREQUENCY[::-1], two_pole(0.5e6, 1e3, 1e6)[0], "not positive and increasing"),
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, two_pole(0.5e6, 1e3, 1e6)[0]), "not finite"),
    (FREQUENCY[:-1], two_pole(0.5e6, 1e3, 1e6)[0], "differ in length"),
    (FREQUENCY[:1], two_pole(0.5e6, 1e3, 1e6)[0][:1], "at least 2"),
])
def test_garbled_loop_fails(frequency, gain, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.phase_margin(frequency, gain)


def times(stop, longest=20e-9, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3 * longest, longest, int(stop / (0.3 * longest)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


@pytest.mark.parametrize("start, tolerance, expected", [
    (0.0, 0.01, math.log(100)),
    (0.0, 0.02, math.log(50)),
    (1.3, 0.01, math.log(30)),
])
def test_settling_of_a_known_exponential(start, tolerance, expected):
    tau = 1e-6
    t = times(20e-6)
    x = 50e-6 * (1 + (start - 1) * np.exp(-t / tau))
    settled = loop.settling_time(t, x, 50e-6, tolerance, 5e-6)
    assert settled == pytest.approx(expected * tau, rel=2e-3)


def test_settling_after_the_last_excursion():
    t = np.arange(21.0)
    x = np.ones(21)
    x[:2] = [0.0, 1.0]
    x[2] = 1.05
    assert loop.settling_time(t, x, 1.0, 0.01, 5.0) == pytest.approx(2.8)
    assert loop.settling_time(t, -x, -1.0, 0.01, 5.0) == pytest.approx(2.8)


def test_waveform_that_never_settles_fails():
    t = times(20e-6)
    ringing = 50e-6 * (1 + 0.05 * np.sin(2 * np.pi * 1e6 * t + 0.3))
    with pytest.raises(loop.LoopError, match=r"never settles within 1% of 5e-05: ends at .* \(\+"):
        loop.settling_time(t, ringing, 50e-6, 0.01, 5e-6)
    late = 50e-6 * (1 - np.exp(-t / 3e-6))
    with pytest.raises(loop.LoopError, match="before the end of the record, less than the hold"):
        loop.settling_time(t, late, 50e-6, 0.01, 10e-6)
    with pytest.raises(loop.LoopError, match="zero or not finite"):
        loop.settling_time(t, late, 0.0, 0.01, 1e-6)
    with pytest.raises(loop.LoopError, match="not increasing"):
        loop.settling_time(t[::-1], late, 50e-6, 0.01, 1e-6)


@pytest.mark.parametrize("pin_end, main_end, worst", [(1.004, 0.997, 0.4), (0.998, 1.006, 0.6)])
def test_start_up_errors_in_either_order(pin_end, main_end, worst):
    t = times(20e-6)
    shape = 1 - np.exp(-t / 1e-6)
    pin = 50e-6 * pin_end * shape
    main = 18e-3 * main_end * shape
    figures = loop.start_up("fast", t, pin, main, 50e-6, 18e-3, 0.01, 5e-6)
    assert figures["start_fast_iref_error_pct"] == pytest.approx(100 * (pin_end - 1), abs=1e-3)
    assert figures["start_fast_main_error_pct"] == pytest.approx(100 * (main_end - 1), abs=1e-3)
    assert figures["start_fast_error_pct"] == pytest.approx(worst, abs=1e-3)
    assert 4.0 < figures["start_fast_settle_us"] < 5.5
    with pytest.raises(loop.LoopError, match="start fast: never settles"):
        loop.start_up("fast", t, pin, main, 50e-6, 17e-3, 0.01, 5e-6)


NETLIST = """.subckt titra_detector a b vss
xmsense a iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends titra_detector
.subckt titra_bias iref out vdd vss
xmsense load iref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
xmlevel out level tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends titra_bias
"""


def test_break_moves_only_the_named_gate():
    broken = loop.break_loop(NETLIST, "titra_bias", "xmsense", "iref").splitlines()
    assert broken[1] == "xmsense a iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"
    assert broken[4] == "xmsense load loop_sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=1"
    assert broken[5:8] == [
        "lloop_break iref loop_sense 1g",
        "cloop_inject loop_sense loop_test 1",
        "vloop_test loop_test 0 dc 0 ac 1",
    ]
    assert broken[8].startswith("xmlevel out level tail")


@pytest.mark.parametrize("cell, device, net, text, message", [
    ("titra_bias", "xmsense", "level", NETLIST, "has its gate on iref, not on level"),
    ("titra_bias", "xmtail", "iref", NETLIST, "no instance xmtail in subcircuit titra_bias"),
    ("titra_reference", "xmsense", "iref", NETLIST, "no instance xmsense in subcircuit titra_reference"),
    ("titra_bias", "xmsense", "iref", NETLIST.replace("xmlevel", "xmsense"), "2 instances named xmsense"),
])
def test_break_that_cannot_be_made_fails(cell, device, net, text, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.break_loop(text, cell, device, net)


def write_runs(folder, ac_names=("v(iref)", "v(xdut.xbias.loop_sense)"), fast_end=1.0):
    gain, _ = two_pole(0.5e6, 1e3, 1e6)
    rawfile.write(folder / "loop.raw", "AC Analysis", ["frequency", *ac_names],
                  [FREQUENCY.astype(complex), -gain, np.ones_like(gain)])
    rawfile.write(folder / "operating_point.raw", "Operating Point", [PIN, MAIN], [np.array([50e-6]), np.array([18e-3])])
    for name, tau in (("fast", 1e-6), ("slow", 100e-6)):
        t = times(60 * tau, longest=tau / 20)
        shape = 1 - np.exp(-t / tau)
        end = fast_end if name == "fast" else 1.0
        rawfile.write(folder / f"start_{name}.raw", "Transient Analysis", ["time", PIN, MAIN],
                      [t, 50e-6 * end * shape, 18e-3 * shape])


def arguments(folder):
    return ["--ac", str(folder / "loop.raw"), "--operating-point", str(folder / "operating_point.raw"),
            "--start", "fast", str(folder / "start_fast.raw"), "--start", "slow", str(folder / "start_slow.raw"),
            "--hold-us", "10"]


def test_cli_prints_the_figures(tmp_path, capsys):
    write_runs(tmp_path)
    assert loop.main(arguments(tmp_path)) == 0
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    assert values["loop_phase_margin_deg"] == pytest.approx(two_pole(0.5e6, 1e3, 1e6)[1], abs=0.3)
    assert values["loop_unity_mhz"] == pytest.approx(0.5, rel=0.01)
    assert values["iref_op_ua"] == pytest.approx(50.0)
    assert values["start_fast_settle_us"] == pytest.approx(math.log(100), rel=0.01)
    assert values["start_slow_settle_us"] == pytest.approx(100 * math.log(100), rel=0.01)
    assert values["start_slow_error_pct"] < 1e-3


@pytest.mark.parametrize("change, message", [
    ({"ac_names": ("v(iref)", "v(sense)")}, "vector 'v(xdut.xbias.loop_sense)' is not in plot"),
    ({"fast_end": 1.03}, "start fast: never settles within 1%"),
])
def test_cli_fails_in_one_line(tmp_path, capsys, change, message):
    write_runs(tmp_path, **change)
    assert loop.main(arguments(tmp_path)) == 1
    output = capsys.readouterr()
    assert output.out == "" and len(output.err.strip().splitlines()) == 1
    assert output.err.startswith("titra.loop: ") and message in output.err, output.err


def test_cli_fails_on_a_missing_or_wrong_run(tmp_path, capsys):
    write_runs(tmp_path)
    (tmp_path / "start_slow.raw").unlink()
    assert loop.main(arguments(tmp_path)) == 1
    assert "start_slow.raw: raw file not found" in capsys.readouterr().err
    write_runs(tmp_path)
    mixed = arguments(tmp_path)
    mixed[1] = str(tmp_path / "start_fast.raw")
    assert loop.main(mixed) == 1
    assert "is not an AC run" in capsys.readouterr().err
    assert loop.main(arguments(tmp_path)[:4]) == 1
    assert "no start-up run given" in capsys.readouterr().err
