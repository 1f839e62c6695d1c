from pathlib import Path

import numpy as np
import pytest

from titra import InputError, ofdm

CASES = Path(__file__).parent / "cases"
GAIN = 10.0
SATURATION = np.sqrt(0.1)
TOP_AMPLITUDE = 4.0 * SATURATION / GAIN
WIDTH_DB = ofdm.SCAN_STEP_DB / 2**ofdm.BISECTION_STEPS
# pilot polarity of IEEE 802.11a as the standard lists the scrambler output, p_0 first
SCRAMBLER_BITS = (
    "00001110 11110010 11001001 00000010 00100110 00101110 10110110 00001100 "
    "11010100 11100111 10110100 00101010 11111010 01010001 10111000 1111111"
)


def rapp(x, smoothness=2.0):
    """Rapp compression to a saturated output of 20 dBm with 20 dB small-signal gain."""
    level = np.abs(GAIN * x) / SATURATION
    return GAIN * x / (1.0 + level ** (2.0 * smoothness)) ** (1.0 / (2.0 * smoothness))


def limiter(limit):
    def amplify(x):
        return x / np.maximum(1.0, np.abs(x) / limit)
    return amplify


def alternate(x, theta):
    """Even symbols turned by +theta and odd ones by -theta."""
    signs = np.where(np.arange(x.size) // ofdm.SYMBOL_SAMPLES % 2 == 0, 1.0, -1.0)
    return x * np.exp(1j * theta * signs)


def alternating_evm_db(frame, theta):
    """Closed-form EVM of alternate().

    With a and b the even and odd symbols' shares of the data energy, the
    least-squares gain is a exp(-j theta) + b exp(j theta), which leaves
    b (exp(2j theta) - 1) of each even point and a (exp(-2j theta) - 1) of
    each odd one. The mean error power is then 4 a b sin^2(theta) times the
    frame's mean point power, which is sin^2(theta) times the reference
    power when a = b and the frame's points average to the reference.
    """
    energy = np.sum(np.abs(frame.points) ** 2, axis=1)
    even = energy[::2].sum() / energy.sum()
    mean = energy.sum() / frame.points.size
    ratio = 4.0 * even * (1.0 - even) * np.sin(theta) ** 2 * mean / ofdm.rms(frame.constellation) ** 2
    return 10.0 * np.log10(ratio)


def profiled(frame, bumps):
    """Amplifier whose EVM follows a set profile of the input's average power.

    The profile is the largest of a -40 dB floor and of each bump, which
    peaks at its level at its centre in dBm and falls 4 dB per dB on either
    side. The amplifier turns the symbols as alternate() does by the angle
    whose closed-form EVM is the profile.
    """
    full_scale = 10.0 ** (alternating_evm_db(frame, np.pi / 2) / 20.0)

    def amplify(x):
        drive = ofdm.average_dbm(x)
        level = max([-40.0] + [peak - 4.0 * abs(drive - centre) for centre, peak in bumps])
        return alternate(x, np.arcsin(10.0 ** (level / 20.0) / full_scale))
    return amplify


def bounded(amplifier, limit):
    def amplify(x):
        assert np.max(np.abs(x)) <= limit, "the search drove the amplifier past its largest amplitude"
        return amplifier(x)
    return amplify


def top_dbm(frame, max_amplitude):
    return ofdm.average_dbm(frame.envelope) + 20.0 * np.log10(max_amplitude / np.max(np.abs(frame.envelope)))


@pytest.fixture(scope="module")
def frame():
    return ofdm.generate(4, symbols=256)


def test_timing_of_the_standard():
    assert ofdm.SAMPLE_RATE_HZ / ofdm.FFT_POINTS == pytest.approx(312.5e3)
    assert ofdm.GUARD_SAMPLES / ofdm.SAMPLE_RATE_HZ == pytest.approx(0.8e-6)
    assert ofdm.SYMBOL_SAMPLES / ofdm.SAMPLE_RATE_HZ == pytest.approx(4e-6)
    assert len(ofdm.DATA_SUBCARRIERS) == 48
    assert set(ofdm.DATA_SUBCARRIERS) | set(ofdm.PILOT_SUBCARRIERS) == set(range(-26, 27)) - {0}


def test_pilot_polarity_follows_the_scrambler():
    standard = np.array([1 - 2 * int(bit) for bit in SCRAMBLER_BITS.replace(" ", "")])
    assert standard.size == 127
    # the first data symbol takes p_1, and symbol 126 wraps round to p_0
    polarity = ofdm.pilot_polarity(260)
    assert list(polarity[:126]) == list(standard[1:])
    assert list(polarity[126:253]) == list(standard)
    assert list(polarity[:8]) == [1, 1, 1, -1, -1, -1, 1, -1]


def test_frame_layout():
    frame = ofdm.generate(3, symbols=130)
    assert frame.envelope.shape == (130 * 320,)
    symbols = frame.envelope.reshape(130, 320)
    assert np.allclose(symbols[:, :64], symbols[:, -64:], rtol=0.0, atol=1e-15)
    spectrum = np.fft.fft(symbols[:, 64:], axis=1)
    used = np.abs(spectrum).max(axis=0) > 1e-9 * np.abs(spectrum).max()
    assert set(np.flatnonzero(used)) == {k % 256 for k in range(-26, 27) if k != 0}
    # data points in place, neither mirrored nor conjugated, at one real positive scale
    data = ofdm.demodulate(frame.envelope, 130)
    scale = data[0, 0] / frame.points[0, 0]
    assert abs(np.angle(scale)) < 1e-12
    assert np.allclose(data, scale * frame.points, rtol=1e-12, atol=0.0)
    pilots = spectrum[:, [k % 256 for k in ofdm.PILOT_SUBCARRIERS]] / (scale * np.sqrt(42.0))
    assert np.allclose(pilots, np.outer(ofdm.pilot_polarity(130), [1, 1, 1, -1]), atol=1e-12)


def test_seed_fixes_the_data():
    assert np.array_equal(ofdm.generate(1, symbols=8).indices, ofdm.generate(1, symbols=8).indices)
    assert not np.array_equal(ofdm.generate(1, symbols=8).indices, ofdm.generate(2, symbols=8).indices)


def test_power_is_mean_square_envelope():
    assert ofdm.average_dbm(np.full(100, np.sqrt(1e-3))) == pytest.approx(0.0, abs=1e-12)
    assert ofdm.average_dbm(np.full(100, 0.1 * np.exp(2.0j))) == pytest.approx(10.0, abs=1e-12)
    assert ofdm.average_dbm(ofdm.generate(1, symbols=16, dbm=7.0).envelope) == pytest.approx(7.0, abs=1e-12)
    assert ofdm.average_dbm(ofdm.scaled(np.array([0.1, 0.3j]), -3.0)) == pytest.approx(-3.0, abs=1e-12)
    with pytest.raises(ofdm.EvmError, match="no power"):
        ofdm.scaled(np.zeros(10), 0.0)


def test_reference_constellation():
    points = ofdm.read_constellation()
    assert points.shape == (64,)
    assert set(points.real) == set(points.imag) == {-7.0, -5.0, -3.0, -1.0, 1.0, 3.0, 5.0, 7.0}
    assert ofdm.rms(points) ** 2 == pytest.approx(42.0)


def test_linear_gain_has_no_error(frame):
    assert ofdm.evm_db(0.3 * np.exp(0.7j) * frame.envelope, frame) < -50.0
    assert ofdm.evm_db(ofdm.scaled(-2.0j * frame.envelope, 12.0), frame) < -50.0


@pytest.mark.parametrize("degrees, expected", [(3.0, -25.62), (6.0, -19.61)])
def test_alternating_rotation_known_answer(degrees, expected):
    frame = ofdm.generate(6, symbols=1000)
    theta = np.radians(degrees)
    measured = ofdm.evm_db(0.3 * alternate(frame.envelope, theta), frame)
    assert measured == pytest.approx(alternating_evm_db(frame, theta), abs=1e-6)
    assert measured == pytest.approx(20.0 * np.log10(np.sin(theta)), abs=0.05)
    assert measured == pytest.approx(expected, abs=0.05)


def test_swapped_signs_are_caught(frame):
    # a swapped or conjugated receiver sees points unrelated to the sent ones, about 0 dB
    received = 0.3 * np.exp(0.7j) * frame.envelope
    assert ofdm.evm_db(received, frame) < -50.0
    for wrong in (np.conj(received), received.imag + 1j * received.real, received.real - 1j * received.imag):
        assert ofdm.evm_db(wrong, frame) == pytest.approx(0.037, abs=0.01)
    flipped = ofdm.read_constellation(CASES / "ofdm_qam64_q_flipped.txt")
    assert ofdm.evm_db(received, frame, flipped) == pytest.approx(0.037, abs=0.01)
    other = ofdm.generate(4, symbols=256, constellation=flipped)
    assert ofdm.evm_db(other.envelope, other) < -50.0
    assert ofdm.evm_db(other.envelope, other, ofdm.read_constellation()) > -1.0


@pytest.mark.parametrize("name, message", [
    ("ofdm_qam64_missing.txt", "ofdm_qam64_missing.txt: 63 points; a 64-QAM constellation has 64"),
    ("ofdm_qam16.txt", "ofdm_qam16.txt: 16 points; a 64-QAM constellation has 64"),
    ("ofdm_empty.txt", "ofdm_empty.txt: 0 points"),
    ("ofdm_qam64_duplicate.txt", "ofdm_qam64_duplicate.txt:43: point (-5, 1) repeats line 15"),
    ("ofdm_qam64_text.txt", "ofdm_qam64_text.txt:23: non-numeric value in '-3 l'"),
    ("ofdm_qam64_nan.txt", "ofdm_qam64_nan.txt:8: non-finite value in '-7 nan'"),
    ("ofdm_qam64_one_column.txt", "ofdm_qam64_one_column.txt:36: expected two columns, I and Q, in '1'"),
    ("ofdm_qam64_nine_levels.txt", "I takes 9 levels; a 64-QAM grid has 8"),
    ("ofdm_qam64_shifted.txt", "I levels 0 2 4 6 8 10 12 14 are not symmetric about zero"),
    ("ofdm_qam64_uneven.txt", "I levels -9 -5 -3 -1 1 3 5 9 are not evenly spaced"),
    ("ofdm_qam64_stretched.txt", "I levels -14 -10 -6 -2 2 6 10 14 differ from Q levels -7 -5 -3 -1 1 3 5 7"),
    ("ofdm_absent.txt", "ofdm_absent.txt: file not found"),
])
def test_garbled_constellation_fails(name, message):
    with pytest.raises(ofdm.ConstellationError) as caught:
        ofdm.read_constellation(CASES / name)
    assert isinstance(caught.value, InputError)
    assert message in str(caught.value) and "\n" not in str(caught.value)


def test_received_envelope_is_checked(frame):
    with pytest.raises(ofdm.EvmError, match=r"shape \(81880,\); a frame of 256 symbols has 81920 samples"):
        ofdm.evm_db(frame.envelope[:-40], frame)
    with pytest.raises(ofdm.EvmError, match="non-finite"):
        ofdm.evm_db(np.where(np.arange(frame.envelope.size) == 500, np.nan, frame.envelope), frame)
    with pytest.raises(ofdm.EvmError, match="no power on the data subcarriers"):
        ofdm.evm_db(np.zeros_like(frame.envelope), frame)
    with pytest.raises(ofdm.EvmError, match="has shape \\(16,\\); 64-QAM has 64 points"):
        ofdm.evm_db(frame.envelope, frame, np.ones(16))


@pytest.mark.parametrize("target", [-25.0, -28.0])
def test_search_meets_the_target_on_a_rapp_curve(frame, target):
    found = ofdm.drive_at_evm(bounded(rapp, TOP_AMPLITUDE), frame, target, TOP_AMPLITUDE)
    assert target - 0.01 < found.evm_db < target
    drive = ofdm.scaled(frame.envelope, found.input_dbm)
    assert ofdm.evm_db(rapp(drive), frame) == pytest.approx(found.evm_db, abs=1e-9)
    assert ofdm.average_dbm(rapp(drive)) == pytest.approx(found.output_dbm, abs=1e-9)
    # the crossing lies within one bracket width above the drive returned
    assert ofdm.evm_db(rapp(ofdm.scaled(frame.envelope, found.input_dbm + WIDTH_DB)), frame) >= target
    assert 17.0 < found.output_dbm - found.input_dbm < 20.0


def test_targets_share_one_scan(frame):
    scanned = ofdm.scan(rapp, frame, TOP_AMPLITUDE)
    assert len(scanned) == 21
    assert scanned[-1].input_dbm - scanned[0].input_dbm == pytest.approx(20.0, abs=1e-9)
    for target in (-25.0, -28.0):
        alone = ofdm.drive_at_evm(rapp, frame, target, TOP_AMPLITUDE)
        assert ofdm.drive_at_evm(rapp, frame, target, TOP_AMPLITUDE, scanned=scanned) == alone
    with pytest.raises(ofdm.EvmError, match="a scan of 20 drives does not match the 21 steps"):
        ofdm.drive_at_evm(rapp, frame, -25.0, TOP_AMPLITUDE, scanned=scanned[1:])


def test_search_on_an_ideal_limiter(frame):
    limit = 0.02
    found = ofdm.drive_at_evm(bounded(limiter(limit), 2.0 * limit), frame, -25.0, 2.0 * limit)
    assert -25.01 < found.evm_db < -25.0
    drive = ofdm.scaled(frame.envelope, found.input_dbm)
    assert ofdm.evm_db(limiter(limit)(drive), frame) == pytest.approx(found.evm_db, abs=1e-9)
    assert ofdm.average_dbm(limiter(limit)(drive)) == pytest.approx(found.output_dbm, abs=1e-9)
    assert np.max(np.abs(drive)) > limit


def test_search_fails_where_the_target_is_out_of_reach(frame):
    # up to its limit the limiter is linear, so no drive within the model's range reaches the target
    with pytest.raises(ofdm.EvmError, match="still better than the target of -25 dB; the amplifier model ends"):
        ofdm.drive_at_evm(limiter(0.02), frame, -25.0, 0.02)
    with pytest.raises(ofdm.EvmError, match="still better than the target of -28 dB"):
        ofdm.drive_at_evm(rapp, frame, -28.0, 0.6 * SATURATION / GAIN)
    # turning alternate symbols by 5 degrees costs about -21.2 dB at every drive
    expected = f"is {alternating_evm_db(frame, np.radians(5.0)):.2f} dB, already at or worse than the target of -25 dB"
    with pytest.raises(ofdm.EvmError, match=expected):
        ofdm.drive_at_evm(lambda x: alternate(x, np.radians(5.0)), frame, -25.0, TOP_AMPLITUDE)


def test_search_arguments_and_amplifier_output(frame):
    with pytest.raises(ofdm.EvmError, match="largest input amplitude 0.0 sqrt\\(W\\) is not positive"):
        ofdm.drive_at_evm(rapp, frame, -25.0, 0.0)
    with pytest.raises(ofdm.EvmError, match="has shape"):
        ofdm.drive_at_evm(lambda x: rapp(x)[1:], frame, -25.0, TOP_AMPLITUDE)
    with pytest.raises(ofdm.EvmError, match="non-finite"):
        ofdm.drive_at_evm(lambda x: np.full_like(x, np.nan), frame, -25.0, TOP_AMPLITUDE)


@pytest.mark.parametrize("first, second, crossing", [
    (-22.0, -27.0, -12.3 - 0.75),
    (-27.0, -22.0, -6.6 - 0.75),
    (-27.0, -27.0, -1.8),
])
def test_search_takes_the_lowest_crossing(frame, first, second, crossing):
    # a bump peaking at -22 dB crosses -25 dB 0.75 dB before its centre, and the
    # compression bump above the top drive crosses it 1.8 dB below the top drive
    top = top_dbm(frame, TOP_AMPLITUDE)
    bumps = [(top - 12.3, first), (top - 6.6, second), (top + 2.0, -25.0 + 4.0 * 3.8)]
    found = ofdm.drive_at_evm(profiled(frame, bumps), frame, -25.0, TOP_AMPLITUDE)
    assert top + crossing - WIDTH_DB <= found.input_dbm <= top + crossing
    assert -25.0 - 4.0 * WIDTH_DB <= found.evm_db < -25.0


def test_evm_repeats_between_seeds():
    # near -25 dB EVM on the Rapp curve, over a frame of the default length
    first, second = (ofdm.generate(seed, dbm=-5.9) for seed in (1, 2))
    assert first.symbols == ofdm.SYMBOLS
    evm = [ofdm.evm_db(rapp(frame.envelope), frame) for frame in (first, second)]
    assert evm[0] == pytest.approx(-25.0, abs=0.5)
    assert abs(evm[0] - evm[1]) < 0.1
