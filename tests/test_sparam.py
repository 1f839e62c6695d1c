import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from titra import rawfile, sparam

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.array([0.1e9, 2.4e9, 2.5e9, 10e9])

# single-ended pins (in p, in n, out p, out n) to mixed mode (d1, d2, c1, c2)
TO_MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2.0)


def single_ended(differential, common):
    mixed = np.zeros((len(differential), 4, 4), dtype=complex)
    mixed[:, 0:2, 0:2] = differential
    mixed[:, 2:4, 2:4] = common
    return TO_MIXED.T @ mixed @ TO_MIXED


def unilateral(s11, s22, s21):
    matrix = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    matrix[:, 0, 0], matrix[:, 1, 1], matrix[:, 1, 0] = s11, s22, s21
    return matrix


def write_four_port(path, matrix, frequency=FREQUENCY, drop=None):
    names, arrays = ["frequency"], [frequency.astype(complex)]
    for row in range(4):
        for column in range(4):
            name = f"s_{row + 1}_{column + 1}"
            if name != drop:
                names.append(name)
                arrays.append(matrix[:, row, column])
    rawfile.write(path, "SP Analysis", names, arrays)


def parse(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_mu_of_known_two_ports():
    # with S12 = 0, mu = 1 / |S22| whatever S11 is
    assert sparam.mu_factor(unilateral(0.3j, 0.5, 4.0)) == pytest.approx(2.0)
    assert sparam.mu_factor(unilateral(-0.6, 0.8j, 2.0)) == pytest.approx(1.25)
    # with both ports matched, mu = 1 / |S12 S21|
    matched = np.zeros((1, 2, 2), dtype=complex)
    matched[0, 0, 1], matched[0, 1, 0] = 0.1j, 4.0
    assert sparam.mu_factor(matched) == pytest.approx([2.5])
    # a passive matched attenuator of 6 dB
    pad = np.zeros((1, 2, 2), dtype=complex)
    pad[0, 0, 1] = pad[0, 1, 0] = 0.5
    assert sparam.mu_factor(pad) == pytest.approx([4.0])


def test_scikit_rf_pairs_pins_as_expected():
    through = np.zeros((1, 4, 4), dtype=complex)
    through[0, 2, 0] = through[0, 0, 2] = through[0, 3, 1] = through[0, 1, 3] = 1.0
    differential, common = sparam.mixed_mode(np.array([2.45e9]), through)
    assert differential[0, 1, 0] == pytest.approx(1.0) and common[0, 1, 0] == pytest.approx(1.0)
    crossed = np.zeros((1, 4, 4), dtype=complex)
    crossed[0, 3, 0] = crossed[0, 0, 3] = crossed[0, 2, 1] = crossed[0, 1, 2] = 1.0
    differential, common = sparam.mixed_mode(np.array([2.45e9]), crossed)
    assert differential[0, 1, 0] == pytest.approx(-1.0) and common[0, 1, 0] == pytest.approx(1.0)


def test_mixed_mode_recovers_known_blocks():
    differential = unilateral(0.2, 0.5, 3.0)
    common = unilateral(-0.1j, np.array([0.4, 0.8, 0.6, 0.3]), 0.5)
    found_d, found_c = sparam.mixed_mode(FREQUENCY, single_ended(differential, common))
    assert np.allclose(found_d, differential) and np.allclose(found_c, common)


@pytest.mark.parametrize("diff_s22, cm_s22, mu_diff, mu_cm", [(0.5, 0.8, 2.0, 1.25), (0.8, 0.5, 1.25, 2.0)])
def test_four_port_figures_pick_the_lower(tmp_path, capsys, diff_s22, cm_s22, mu_diff, mu_cm):
    # S22 dips to the named value at 2.4 GHz only, so the minimum over frequency is tested too
    dip = np.array([0.2, 1.0, 0.3, 0.1])
    matrix = single_ended(unilateral(0.1, diff_s22 * dip, 2.0), unilateral(0.1, cm_s22 * dip, 0.3))
    path = tmp_path / "four.raw"
    write_four_port(path, matrix)
    assert sparam.main(["--four-port", str(path)]) == 0
    values = parse(capsys.readouterr().out)
    assert values["mu_diff_min"] == pytest.approx(mu_diff, rel=1e-5)
    assert values["mu_cm_min"] == pytest.approx(mu_cm, rel=1e-5)
    assert values["mu_min"] == pytest.approx(1.25, rel=1e-5)


def nodal_s(frequency_count):
    """S matrix of the resistive four-port deck from its conductance matrix."""
    nodes = ["inp", "inn", "outp", "outn", "mid"]
    conductance = np.zeros((5, 5))
    resistors = [
        ("inp", "inn", 200), ("inp", None, 120), ("inn", None, 80), ("inp", "outp", 30),
        ("inn", "outn", 40), ("outp", "outn", 100), ("outp", "mid", 60), ("outn", "mid", 60),
        ("mid", None, 20),
    ]
    for a, b, ohms in resistors:
        i = nodes.index(a)
        conductance[i, i] += 1 / ohms
        if b is not None:
            j = nodes.index(b)
            conductance[j, j] += 1 / ohms
            conductance[i, j] -= 1 / ohms
            conductance[j, i] -= 1 / ohms
    ports, inner = conductance[:4, :4], conductance[:4, 4:]
    reduced = ports - inner @ np.linalg.inv(conductance[4:, 4:]) @ inner.T
    unit = np.eye(4)
    s = (unit - 50 * reduced) @ np.linalg.inv(unit + 50 * reduced)
    return np.repeat(s[None], frequency_count, axis=0)


def test_four_port_from_ngspice(capsys):
    plot = rawfile.read(CASES / "sparam_four_port.raw")
    frequency, matrix = sparam.s_matrix(plot, 4)
    assert np.allclose(matrix, nodal_s(len(frequency)), atol=1e-9)
    mixed = TO_MIXED @ matrix @ TO_MIXED.T
    mu_diff = np.min(sparam.mu_factor(mixed[:, 0:2, 0:2]))
    mu_cm = np.min(sparam.mu_factor(mixed[:, 2:4, 2:4]))
    assert sparam.main(["--four-port", str(CASES / "sparam_four_port.raw")]) == 0
    values = parse(capsys.readouterr().out)
    assert values["mu_diff_min"] == pytest.approx(mu_diff, rel=1e-5)
    assert values["mu_cm_min"] == pytest.approx(mu_cm, rel=1e-5)
    assert values["mu_min"] == pytest.approx(min(mu_diff, mu_cm), rel=1e-5)
    assert mu_diff != pytest.approx(mu_cm, rel=0.1)


def test_two_port_from_ngspice(capsys):
    # 150 ohm input gives S11 = 0.5; 0.1 S into 25 ohm after 1.5x input voltage gives S21 = -3.75
    assert sparam.main(["--two-port", str(CASES / "sparam_two_port.raw")]) == 0
    values = parse(capsys.readouterr().out)
    assert values == {
        "gain_db": pytest.approx(20 * np.log10(3.75), abs=1e-4),
        "input_rl_db": pytest.approx(20 * np.log10(2.0), abs=1e-4),
    }


def test_two_port_interpolates_in_db(tmp_path):
    frequency = FREQUENCY
    s21 = 10 ** (np.array([10.0, 12.0, 13.0, 14.0]) / 20) * np.exp(1j * np.array([0.0, 2.0, 4.0, 6.0]))
    s11 = 10 ** (-np.array([5.0, 8.0, 10.0, 12.0]) / 20)
    path = tmp_path / "two.raw"
    names = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    rawfile.write(path, "SP Analysis", names, [frequency.astype(complex), s11, 0 * s11, s21, 0 * s11])
    frequency, matrix = sparam.s_matrix(rawfile.read(path), 2)
    figures = sparam.two_port_figures(frequency, matrix)
    assert figures["gain_db"] == pytest.approx(12.5)
    assert figures["input_rl_db"] == pytest.approx(9.0)
    with pytest.raises(sparam.SParameterError, match="11 GHz lies outside the sweep"):
        sparam.two_port_figures(frequency, matrix, 11e9)


@pytest.mark.parametrize("low, high", [(0.2e9, 10e9), (0.1e9, 9e9)])
def test_a_sweep_short_of_the_band_fails(tmp_path, capsys, low, high):
    matrix = single_ended(unilateral(0.1, 0.5, 2.0), unilateral(0.1, 0.8, 0.3))
    frequency = np.array([low, 2.4e9, 2.5e9, high])
    four = tmp_path / "four.raw"
    write_four_port(four, matrix, frequency)
    with pytest.raises(sparam.SParameterError, match="does not cover 0.1 to 10 GHz"):
        sparam.s_matrix(rawfile.read(four), 4)
    two = tmp_path / "two.raw"
    names = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    rawfile.write(two, "SP Analysis", names, [frequency.astype(complex)] + [matrix[:, 0, 0]] * 4)
    assert sparam.main(["--two-port", str(two)]) == 1
    assert "does not cover 0.1 to 10 GHz" in capsys.readouterr().err


def test_bad_input_fails(tmp_path, capsys):
    matrix = single_ended(unilateral(0.1, 0.5, 2.0), unilateral(0.1, 0.8, 0.3))
    missing = tmp_path / "missing.raw"
    write_four_port(missing, matrix, drop="s_4_3")
    two_port = str(CASES / "sparam_two_port.raw")
    four_port = str(CASES / "sparam_four_port.raw")
    for argv, message in (
        ([], "give --two-port RAW2, --four-port RAW4, --band RAW or more"),
        (["--four-port", str(missing)], "vector 's_4_3' is not in plot"),
        (["--two-port", str(tmp_path / "absent.raw")], "absent.raw: raw file not found"),
        (["--two-port", str(CASES / "rc_transient.raw")], "is not swept in frequency"),
        (["--two-port", two_port, "--freq-ghz", "12"], "12 GHz lies outside the sweep"),
        (["--four-port", four_port, "--ports", "1,2,3"], "--ports: takes four distinct port numbers, not '1,2,3'"),
        (["--four-port", four_port, "--ports", "1,2,x,4"], "--ports: takes four port numbers such as"),
        (["--four-port", four_port, "--ports", "1,2,5,6"], "vector 's_1_5' is not in plot"),
    ):
        assert sparam.main(argv) == 1, argv
        output = capsys.readouterr()
        assert output.out == "" and len(output.err.strip().splitlines()) == 1
        assert output.err.startswith("titra.sparam: ") and message in output.err, (argv, output.err)

    garbled = tmp_path / "garbled.raw"
    garbled.write_text((CASES / "sparam_four_port.raw").read_text().replace(",0.000000000000000e+00", ",zero", 1))
    result = subprocess.run(
        [sys.executable, "-m", "titra.sparam", "--four-port", str(garbled)],
        capture_output=True, text=True, cwd=Path(__file__).parent.parent,
    )
    assert result.returncode == 1 and result.stdout == ""
    assert "point 0, vector frequency: non-numeric value '1.000000000000000e+08,zero'" in result.stderr


def test_port_selection_matches_the_default(capsys):
    assert sparam.main(["--four-port", str(CASES / "sparam_four_port.raw")]) == 0
    default = capsys.readouterr().out
    assert sparam.main(["--four-port", str(CASES / "sparam_four_port.raw"), "--ports", "1,2,3,4"]) == 0
    assert capsys.readouterr().out == default


def band_raw(path, frequency, gain_db):
    s21 = 10 ** (np.asarray(gain_db) / 20) * np.exp(-1j * frequency / 1e9)
    rawfile.write(path, "SP Analysis", ["frequency", "s_2_1"], [frequency.astype(complex), s21])
    return str(path)


def test_band_peak_and_ripple(tmp_path, capsys):
    # a parabola in dB peaking at 2.437 GHz, 0.5 dB down 100 MHz away, on a 10 MHz grid: the
    # highest in-band point is 2.44 GHz (0.00045 dB down) and the upper edge, interpolated
    # between 2.48 and 2.49 GHz, 0.10925 dB down, where the parabola itself is 0.1081 dB down
    frequency = np.linspace(1.5e9, 3.5e9, 201)
    gain = 20.0 - 0.5 * ((frequency - 2.437e9) / 0.1e9) ** 2
    assert sparam.main(["--band", band_raw(tmp_path / "band.raw", frequency, gain)]) == 0
    values = parse(capsys.readouterr().out)
    assert values["gain_peak_ghz"] == pytest.approx(2.437, abs=1e-6)
    assert values["ripple_db"] == pytest.approx(0.10925 - 0.00045, abs=1e-5)


def test_band_ripple_in_both_orders(tmp_path):
    # a slope across the band gives the same ripple rising or falling, and a dip inside the band counts
    frequency = np.linspace(1.5e9, 3.5e9, 201)
    for sign in (1.0, -1.0):
        gain = 15.0 - 0.01 * ((frequency - 2.0e9) / 1e7) ** 2 + sign * 2.0 * (frequency - 2.44e9) / 1e9
        figures = sparam.band_figures(frequency, 10 ** (gain / 20))
        inside = (frequency >= 2.4e9) & (frequency <= 2.4835e9)
        expected = np.concatenate((gain[inside], np.interp([2.4e9, 2.4835e9], frequency, gain)))
        assert figures["ripple_db"] == pytest.approx(np.ptp(expected), abs=1e-9)
    dip = np.full(frequency.size, 10.0)
    dip[np.argmin(np.abs(frequency - 2.44e9))] = 9.0
    dip[0] = 9.5
    dip[100] = 10.5
    assert sparam.band_figures(frequency, 10 ** (dip / 20))["ripple_db"] == pytest.approx(1.0)


def test_band_peak_at_the_edge_fails(tmp_path, capsys):
    frequency = np.linspace(1.5e9, 3.5e9, 201)
    rising = 10.0 + frequency / 1e9
    assert sparam.main(["--band", band_raw(tmp_path / "rising.raw", frequency, rising)]) == 1
    assert "peaks at the edge of the band sweep (3.5 GHz)" in capsys.readouterr().err
    narrow = np.linspace(2.41e9, 2.47e9, 7)
    bump = 10.0 - ((narrow - 2.44e9) / 1e8) ** 2
    assert sparam.main(["--band", band_raw(tmp_path / "narrow.raw", narrow, bump)]) == 1
    assert "does not cover 2.4 to 2.4835 GHz" in capsys.readouterr().err
