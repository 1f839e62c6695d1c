import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from titra import detector, rawfile

CASES = Path(__file__).parent / "cases"
POWER = np.arange(0.0, 20.5, 1.0)
AMPLITUDE = np.sqrt(10.0 ** (POWER / 10.0))


def line(offset, slope, gain=1.0):
    return offset + slope * gain * AMPLITUDE


def parse(output):
    return {text.split(" = ")[0]: float(text.split(" = ")[1]) for text in output.splitlines()}


def test_calibration_recovers_the_line():
    calibration = detector.calibrate(POWER, line(0.2, 0.1))
    assert calibration.offset_v == pytest.approx(0.2)
    assert calibration.slope_v == pytest.approx(0.1)
    assert detector.error_db(calibration, POWER, line(0.2, 0.1)) == pytest.approx(0.0, abs=1e-9)


def test_calibration_reads_exactly_seven_and_fifteen_dbm():
    # a bow between the calibration points does not change the fit
    bowed = line(0.2, 0.1) + np.where((POWER > 7) & (POWER < 15), 0.05, 0.0)
    calibration = detector.calibrate(POWER, bowed)
    assert calibration.offset_v == pytest.approx(0.2) and calibration.slope_v == pytest.approx(0.1)
    # calibration points between the grid are interpolated in amplitude, so a line in
    # amplitude moved 0.5 dB along the grid is recovered exactly
    shifted = detector.calibrate(POWER + 0.5, line(0.2, 0.1))
    assert shifted.slope_v == pytest.approx(0.1 * 10 ** (-0.5 / 20), rel=1e-9)
    assert shifted.offset_v == pytest.approx(0.2, rel=1e-9)


def test_gain_error_is_flat_and_offset_error_peaks_at_low_power():
    calibration = detector.calibrate(POWER, line(0.2, 0.1))
    # 10 % more slope reads 0.828 dB high everywhere
    assert detector.error_db(calibration, POWER, line(0.2, 0.1, 1.1)) == pytest.approx(20 * np.log10(1.1))
    # 5 mV more offset is worst at 5 dBm, the low end of the judged span
    worst = 20 * np.log10(1 + 0.05 / np.sqrt(10 ** 0.5))
    assert detector.error_db(calibration, POWER, line(0.205, 0.1)) == pytest.approx(worst)
    # a 1 V step below 5 dBm lies outside the judged span
    outside = line(0.2, 0.1) + np.where(POWER < 4.0, 1.0, 0.0)
    assert detector.error_db(calibration, POWER, outside) == pytest.approx(0.0, abs=1e-9)


def test_error_is_interpolated_between_test_points():
    calibration = detector.calibrate(POWER, line(0.2, 0.1))
    power = np.array([4.0, 10.0, 16.5])
    voltage = 0.2 + 0.1 * np.sqrt(10 ** (power / 10)) * np.array([1.0, 10 ** (1 / 20), 1.0])
    assert detector.error_db(calibration, power, voltage) == pytest.approx(1.0)
    # order of the test points does not matter
    assert detector.error_db(calibration, power[::-1], voltage[::-1]) == pytest.approx(1.0)


def test_reading_below_the_offset_is_a_large_error_not_a_crash():
    calibration = detector.calibrate(POWER, line(0.2, 0.1))
    low = line(0.2, 0.1) - np.where(POWER == 6.0, 1.0, 0.0)
    assert detector.error_db(calibration, POWER, low) == pytest.approx(99.0)
    assert np.isnan(calibration.power_dbm(0.1))


def test_insufficient_calibration_or_test_data():
    with pytest.raises(detector.DetectorError, match="do not cover 7 to 15"):
        detector.calibrate(POWER[8:], line(0.2, 0.1)[8:])
    with pytest.raises(detector.DetectorError, match="not positive"):
        detector.calibrate(POWER, line(2.0, -0.1))
    with pytest.raises(detector.DetectorError, match="twice"):
        detector.calibrate(np.append(POWER, 3.0), np.append(line(0.2, 0.1), 0.3))
    calibration = detector.calibrate(POWER, line(0.2, 0.1))
    with pytest.raises(detector.DetectorError, match="do not cover 5 to 16"):
        detector.error_db(calibration, POWER[:16], line(0.2, 0.1)[:16])
    with pytest.raises(detector.DetectorError, match="shape"):
        detector.error_db(calibration, POWER, line(0.2, 0.1)[:-1])
    with pytest.raises(detector.DetectorError, match="non-finite"):
        detector.error_db(calibration, POWER, np.where(POWER == 9.0, np.nan, line(0.2, 0.1)))


def test_cli_on_offset_case(capsys):
    assert detector.main([str(CASES / "detector_cal.txt"), str(CASES / "detector_offset.txt")]) == 0
    values = parse(capsys.readouterr().out)
    assert list(values) == ["error_db", "vdet_5_mv", "vdet_7_mv", "vdet_15_mv", "vdet_16_mv"]
    assert values["error_db"] == pytest.approx(20 * np.log10(1 + 0.05 / np.sqrt(10 ** 0.5)), rel=1e-5)
    for level in (5, 7, 15, 16):
        expected = 1e3 * (0.205 + 0.1 * np.sqrt(10 ** (level / 10)))
        assert values[f"vdet_{level}_mv"] == pytest.approx(expected, rel=1e-6)


def test_cli_fails_on_bad_files(tmp_path, capsys):
    calibration = str(CASES / "detector_cal.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("5 0.3\n6 0.3x\n")
    short = tmp_path / "short.txt"
    short.write_text("# only a comment\n")
    three = tmp_path / "three.txt"
    three.write_text("5 0.3 1\n")
    for argv, message in (
        ([calibration], "the following arguments are required: test"),
        ([calibration, str(tmp_path / "absent.txt")], "absent.txt: file not found"),
        ([calibration, str(garbled)], "garbled.txt:2: non-numeric value in '6 0.3x'"),
        ([calibration, str(short)], "short.txt: no data rows"),
        ([calibration, str(three)], "three.txt:1: expected two columns"),
        ([str(CASES / "detector_offset.txt"), calibration, "extra"], "unrecognized arguments: extra"),
    ):
        assert detector.main(argv) == 1, argv
        output = capsys.readouterr()
        assert output.out == "" and len(output.err.strip().splitlines()) == 1
        assert output.err.startswith("titra.detector: ") and message in output.err, (argv, output.err)
    result = subprocess.run(
        [sys.executable, "-m", "titra.detector", calibration, str(garbled)],
        capture_output=True, text=True, cwd=Path(__file__).parent.parent,
    )
    assert result.returncode == 1 and "garbled.txt:2: non-numeric" in result.stderr


LEVELS = CASES / "detector_levels.raw"
LEVEL_DBM = [-10.0, -4.0, 2.0, 8.0]
LEVEL_VDET = np.array([0.01, 0.04, 0.09, 0.16])


def test_levels_from_ngspice_case():
    power, vdet = detector.levels(LEVELS, 4, 10.0, 4.0)
    assert power == pytest.approx(LEVEL_DBM, abs=0.01)
    assert vdet == pytest.approx(LEVEL_VDET, rel=1e-3)


def test_level_window_sits_at_the_end_of_each_level():
    # a 9 ns window takes in the 0.1 V bump, 1 ns wide counting its ramps, early in each level
    _, vdet = detector.levels(LEVELS, 4, 10.0, 9.0)
    assert vdet == pytest.approx(LEVEL_VDET + 0.1 / 9.0, rel=1e-3)


def test_levels_fail_on_a_wrong_plan_or_vector():
    with pytest.raises(detector.DetectorError, match="run to 40 ns, past the end of 3 levels of 10 ns at 30 ns"):
        detector.levels(LEVELS, 3, 10.0, 4.0)
    with pytest.raises(detector.DetectorError, match="level 5: samples span .* do not cover the window"):
        detector.levels(LEVELS, 5, 10.0, 4.0)
    with pytest.raises(detector.DetectorError, match="window of 12 ns does not fit in a level of 10 ns"):
        detector.levels(LEVELS, 4, 10.0, 12.0)
    with pytest.raises(detector.DetectorError, match="at least 2 levels, got 1"):
        detector.levels(LEVELS, 1, 10.0, 4.0)
    with pytest.raises(rawfile.RawFileError, match="vector 'v\\(xdut.nowhere\\)' is not in plot"):
        detector.levels(LEVELS, 4, 10.0, 4.0, reading="v(xdut.det_out)-v(xdut.nowhere)")
    with pytest.raises(rawfile.RawFileError, match="absent.raw: raw file not found"):
        detector.levels(CASES / "absent.raw", 4, 10.0, 4.0)
