"""IEEE 802.11a 54 Mb/s OFDM frames and their EVM through an amplifier model.

A frame is a run of 64-QAM data symbols without preamble or SIGNAL field,
oversampled four times to 80 MS/s. Its complex envelope is in sqrt(W), so
|x|^2 is the instantaneous power. The data points index into the reference
constellation file, which holds one point a line as I and Q separated by
blanks or a comma, with ``#`` starting a comment.
"""

import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from titra import InputError

CONSTELLATION_PATH = Path(__file__).with_name("qam64.txt")
POINTS = 64
LEVELS = 8
SUBCARRIERS = 64
OVERSAMPLING = 4
FFT_POINTS = SUBCARRIERS * OVERSAMPLING
GUARD_SAMPLES = 16 * OVERSAMPLING
SYMBOL_SAMPLES = FFT_POINTS + GUARD_SAMPLES
SAMPLE_RATE_HZ = 20e6 * OVERSAMPLING
PILOT_SUBCARRIERS = (-21, -7, 7, 21)
PILOT_SIGNS = (1, 1, 1, -1)
DATA_SUBCARRIERS = tuple(k for k in range(-26, 27) if k != 0 and k not in PILOT_SUBCARRIERS)
SCRAMBLER_PERIOD = 127
# a frame holds 8000 symbols so that a compressing stage's EVM repeats within 0.1 dB between seeds,
# since the error comes from the rare peaks and settles slowly
SYMBOLS = 8000
SPAN_DB = 20.0
SCAN_STEP_DB = 1.0
BISECTION_STEPS = 10
TOP_MARGIN = 1e-9


class ConstellationError(InputError):
    pass


class EvmError(InputError):
    pass


@dataclass(frozen=True)
class Frame:
    envelope: np.ndarray
    indices: np.ndarray
    constellation: np.ndarray

    @property
    def symbols(self):
        return self.indices.shape[0]

    @property
    def points(self):
        return self.constellation[self.indices]


class Drive(NamedTuple):
    input_dbm: float
    output_dbm: float
    evm_db: float


def _levels_text(levels):
    return " ".join(f"{value:g}" for value in levels)


def check_grid(points, where):
    """Refuse points that are not a square grid of 8 evenly spaced levels symmetric about zero."""
    for axis, values in (("I", points.real), ("Q", points.imag)):
        levels = np.unique(values)
        if levels.size != LEVELS:
            raise ConstellationError(f"{where}: {axis} takes {levels.size} levels; a 64-QAM grid has {LEVELS}")
        tolerance = 1e-9 * float(np.max(np.abs(levels)))
        if not np.allclose(levels, -levels[::-1], rtol=0.0, atol=tolerance):
            raise ConstellationError(f"{where}: {axis} levels {_levels_text(levels)} are not symmetric about zero")
        spacing = np.diff(levels)
        if not np.allclose(spacing, spacing[0], rtol=0.0, atol=tolerance):
            raise ConstellationError(f"{where}: {axis} levels {_levels_text(levels)} are not evenly spaced")
    in_phase, quadrature = np.unique(points.real), np.unique(points.imag)
    if not np.allclose(in_phase, quadrature, rtol=0.0, atol=1e-9 * float(np.max(np.abs(in_phase)))):
        raise ConstellationError(
            f"{where}: I levels {_levels_text(in_phase)} differ from Q levels {_levels_text(quadrature)}"
        )


def read_constellation(path=CONSTELLATION_PATH):
    """The 64 points of a constellation file as complex numbers, in file order."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise ConstellationError(f"{path}: file not found") from None
    points = []
    first_line = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.replace(",", " ").split()
        if len(fields) != 2:
            raise ConstellationError(f"{path}:{number}: expected two columns, I and Q, in '{text}'")
        try:
            point = complex(float(fields[0]), float(fields[1]))
        except ValueError:
            raise ConstellationError(f"{path}:{number}: non-numeric value in '{text}'") from None
        if not (math.isfinite(point.real) and math.isfinite(point.imag)):
            raise ConstellationError(f"{path}:{number}: non-finite value in '{text}'")
        if point in first_line:
            raise ConstellationError(
                f"{path}:{number}: point ({point.real:g}, {point.imag:g}) repeats line {first_line[point]}"
            )
        first_line[point] = number
        points.append(point)
    if len(points) != POINTS:
        raise ConstellationError(f"{path}: {len(points)} points; a 64-QAM constellation has {POINTS}")
    points = np.array(points)
    check_grid(points, path)
    return points


def rms(points):
    return float(np.sqrt(np.mean(np.abs(points) ** 2)))


def pilot_polarity(symbols):
    """Pilot sign of each data symbol from the scrambler sequence of IEEE 802.11a."""
    state = [1] * 7
    sequence = []
    for _ in range(SCRAMBLER_PERIOD):
        bit = state[3] ^ state[6]
        sequence.append(1 - 2 * bit)
        state = [bit] + state[:6]
    # the SIGNAL symbol takes the first element, so the data symbols start at the second
    return np.array([sequence[(n + 1) % SCRAMBLER_PERIOD] for n in range(symbols)])


def bins(subcarriers):
    return np.asarray(subcarriers) % FFT_POINTS


def average_dbm(envelope):
    return float(10.0 * np.log10(np.mean(np.abs(envelope) ** 2) * 1e3))


def scaled(envelope, dbm):
    """The envelope scaled to an average power of dbm."""
    present = float(np.mean(np.abs(envelope) ** 2))
    if not present > 0:
        raise EvmError("envelope carries no power and cannot be scaled")
    return envelope * math.sqrt(1e-3 * 10.0 ** (dbm / 10.0) / present)


def generate(seed, symbols=SYMBOLS, dbm=0.0, constellation=None):
    """A frame of random data symbols at an average power of dbm."""
    if symbols < 1:
        raise EvmError(f"a frame needs at least 1 symbol, got {symbols}")
    if constellation is None:
        constellation = read_constellation()
    rng = np.random.default_rng(seed)
    indices = rng.integers(0, POINTS, size=(symbols, len(DATA_SUBCARRIERS)))
    spectrum = np.zeros((symbols, FFT_POINTS), dtype=complex)
    spectrum[:, bins(DATA_SUBCARRIERS)] = constellation[indices]
    # pilots at the data's mean power per subcarrier, as the standard's normalization gives
    spectrum[:, bins(PILOT_SUBCARRIERS)] = rms(constellation) * np.outer(pilot_polarity(symbols), PILOT_SIGNS)
    body = np.fft.ifft(spectrum, axis=1)
    envelope = np.concatenate((body[:, -GUARD_SAMPLES:], body), axis=1).ravel()
    return Frame(scaled(envelope, dbm), indices, constellation)


def demodulate(received, symbols):
    """Data subcarrier points of each symbol, shape (symbols, 48)."""
    received = np.asarray(received)
    expected = symbols * SYMBOL_SAMPLES
    if received.shape != (expected,):
        raise EvmError(
            f"received envelope has shape {received.shape}; a frame of {symbols} symbols has {expected} samples"
        )
    if not np.all(np.isfinite(received)):
        raise EvmError("received envelope holds non-finite samples")
    body = received.reshape(symbols, SYMBOL_SAMPLES)[:, GUARD_SAMPLES:]
    return np.fft.fft(body, axis=1)[:, bins(DATA_SUBCARRIERS)]


def evm_db(received, frame, constellation=None):
    """RMS EVM of the received envelope over the frame's data subcarriers, in dB.

    One least-squares complex gain over the whole frame maps the received
    points onto the reference points, and the RMS of what remains is taken
    relative to the RMS of the reference constellation.
    """
    if constellation is None:
        constellation = frame.constellation
    constellation = np.asarray(constellation)
    if constellation.shape != (POINTS,):
        raise EvmError(f"reference constellation has shape {constellation.shape}; 64-QAM has {POINTS} points")
    reference = constellation[frame.indices]
    measured = demodulate(received, frame.symbols)
    energy = float(np.sum(np.abs(measured) ** 2))
    if not energy > 0:
        raise EvmError("received envelope carries no power on the data subcarriers")
    gain = np.sum(np.conj(measured) * reference) / energy
    error = np.mean(np.abs(gain * measured - reference) ** 2)
    with np.errstate(divide="ignore"):
        return float(10.0 * np.log10(error / rms(constellation) ** 2))


def top_scale(frame, max_amplitude):
    """Scale of the frame's envelope at which its peak input amplitude just reaches max_amplitude."""
    if not (math.isfinite(max_amplitude) and max_amplitude > 0):
        raise EvmError(f"largest input amplitude {max_amplitude} sqrt(W) is not positive")
    # the top drive stays 1e-9 below the largest amplitude so that rounding never takes a sample past the sweep
    return max_amplitude / float(np.max(np.abs(frame.envelope))) * (1.0 - TOP_MARGIN)


def measure(amplifier, frame, scale):
    drive = frame.envelope * scale
    output = np.asarray(amplifier(drive))
    return Drive(average_dbm(drive), average_dbm(output), evm_db(output, frame))


def scan_offsets(span_db=SPAN_DB):
    if not (math.isfinite(span_db) and span_db > 0):
        raise EvmError(f"drive span of {span_db} dB is not positive")
    return np.linspace(-span_db, 0.0, math.ceil(span_db / SCAN_STEP_DB - 1e-9) + 1)


def scan(amplifier, frame, max_amplitude, span_db=SPAN_DB):
    """Drives from span_db below the top drive up to it, in steps of about 1 dB."""
    top = top_scale(frame, max_amplitude)
    return [measure(amplifier, frame, top * 10.0 ** (offset / 20.0)) for offset in scan_offsets(span_db)]


def drive_at_evm(amplifier, frame, target_db, max_amplitude, span_db=SPAN_DB, steps=BISECTION_STEPS,
                 scanned=None):
    """Average input and output power and EVM where the EVM reaches target_db.

    The drive runs from span_db below the top drive, at which the frame's
    peak input amplitude equals max_amplitude, up to the top drive. A scan
    upward in steps of about 1 dB finds the first drive whose EVM is at or
    above the target, and bisection between it and the drive below narrows
    the crossing to the scan step over 2^steps. The lowest crossing is the
    one taken, since the EVM of a fitted model need not rise monotonically
    with drive. The lower end of the last bracket is returned, so its EVM
    meets the target. A scan that scan() made with the same arguments may
    be passed in, so that several targets share it.
    """
    if steps < 0:
        raise EvmError(f"bisection steps {steps} is negative")
    if not math.isfinite(target_db):
        raise EvmError(f"target EVM {target_db} dB is not finite")
    top = top_scale(frame, max_amplitude)
    offsets = scan_offsets(span_db)
    if scanned is None:
        scanned = scan(amplifier, frame, max_amplitude, span_db)
    if len(scanned) != len(offsets):
        raise EvmError(f"a scan of {len(scanned)} drives does not match the {len(offsets)} steps of a {span_db:g} dB span")

    found = scanned[0]
    if found.evm_db >= target_db:
        raise EvmError(
            f"EVM at the lowest drive, {found.input_dbm:.2f} dBm in and {span_db:g} dB below the top drive, "
            f"is {found.evm_db:.2f} dB, already at or worse than the target of {target_db:g} dB"
        )
    below = offsets[0]
    for above, step in zip(offsets[1:], scanned[1:]):
        if step.evm_db >= target_db:
            break
        below, found = above, step
    else:
        raise EvmError(
            f"EVM at the top drive, {found.input_dbm:.2f} dBm in with a peak input amplitude of "
            f"{max_amplitude:.4g} sqrt(W), is {found.evm_db:.2f} dB, still better than the target of {target_db:g} dB; "
            "the amplifier model ends before the target is reached"
        )
    for _ in range(steps):
        middle = 0.5 * (below + above)
        step = measure(amplifier, frame, top * 10.0 ** (middle / 20.0))
        if step.evm_db >= target_db:
            above = middle
        else:
            below, found = middle, step
    return found
