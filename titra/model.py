"""Memoryless AM-AM and AM-PM model of the amplifier.

Amplitudes are complex envelopes in sqrt(W), so |x|^2 is the available
input power and |y|^2 the output power. With r = |x| and u = r / r_top,
where r_top is the top step of the sweep that the model is fitted to, the
AM-AM curve is a Rapp curve whose linear part carries a quadratic gain term,

    |y| = g r (1 + k u^2) / (1 + (g r / a_sat)^(2 s))^(1 / (2 s))

with small-signal gain g, saturated output amplitude a_sat, smoothness s and
the gain change k that the main and auxiliary pairs leave below saturation.
The AM-PM curve is a polynomial in the input amplitude,

    phi(r) = c2 u^2 + c3 u^3 + c4 u^4 + c5 u^5

and the output is y = |y| exp(j (arg x + phi(r))). The small-signal gain is
the sweep's own reference gain, and the model refuses any amplitude above
r_top, so that it is never extrapolated.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from titra import InputError, sweep

PHASE_ORDERS = (2, 3, 4, 5)
MIN_STEPS = 8
SMOOTHNESS_START = 2.0


class ModelError(InputError):
    pass


def amplitude(dbm):
    return np.sqrt(10.0 ** (np.asarray(dbm, dtype=float) / 10.0) * 1e-3)


def dbm(amplitude_value):
    return 20.0 * np.log10(np.asarray(amplitude_value, dtype=float)) + 30.0


@dataclass
class Model:
    gain: float
    saturation: float
    smoothness: float
    quadratic: float
    phase_deg: tuple
    top: float

    def magnitude(self, r):
        r = np.asarray(r, dtype=float)
        u = r / self.top
        linear = self.gain * r
        rapp = (1.0 + (linear / self.saturation) ** (2.0 * self.smoothness)) ** (1.0 / (2.0 * self.smoothness))
        return linear * (1.0 + self.quadratic * u * u) / rapp

    def phase(self, r):
        u = np.asarray(r, dtype=float) / self.top
        return np.radians(sum(c * u ** k for c, k in zip(self.phase_deg, PHASE_ORDERS)))

    def __call__(self, x):
        x = np.asarray(x, dtype=complex)
        r = np.abs(x)
        # a part in 1e9 above the top step is rounding, not extrapolation
        if r.size and float(np.max(r)) > self.top * (1.0 + 1e-9):
            raise ModelError(
                f"input amplitude {float(np.max(r)):.6g} sqrt(W) lies above the swept top of "
                f"{self.top:.6g} sqrt(W); the model is not extrapolated"
            )
        return self.magnitude(r) * np.exp(1j * (np.angle(x) + self.phase(r)))

    def parameters(self):
        return {
            "gain_db": float(dbm(self.gain) - 30.0),
            "saturation_dbm": float(dbm(self.saturation)),
            "smoothness": self.smoothness,
            "quadratic": self.quadratic,
            "phase_deg": {f"c{k}": c for k, c in zip(PHASE_ORDERS, self.phase_deg)},
            "top_dbm": float(dbm(self.top)),
        }

    def steps(self, pav_dbm):
        """Output power in dBm and phase in degrees at available input powers."""
        out = self(amplitude(pav_dbm).astype(complex))
        return dbm(np.abs(out)), np.degrees(np.angle(out))


def check_sweep(pav_dbm, pout_dbm, phase_deg):
    arrays = [np.asarray(values, dtype=float) for values in (pav_dbm, pout_dbm, phase_deg)]
    if any(values.ndim != 1 for values in arrays) or len({values.size for values in arrays}) != 1:
        raise ModelError("input power, output power and phase differ in length")
    if arrays[0].size < MIN_STEPS:
        raise ModelError(f"a fit needs at least {MIN_STEPS} steps, got {arrays[0].size}")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise ModelError("the sweep holds non-finite values")
    if np.any(np.diff(arrays[0]) <= 0):
        raise ModelError("input power does not rise from step to step")
    return arrays


def fit(pav_dbm, pout_dbm, phase_deg):
    """Fit the model to a sweep given as available input power, output power and phase."""
    pav_dbm, pout_dbm, phase_deg = check_sweep(pav_dbm, pout_dbm, phase_deg)
    r = amplitude(pav_dbm)
    top = float(r[-1])
    gain_db = pout_dbm - pav_dbm
    _, _, reference_db = sweep.compression_point(pout_dbm, gain_db)
    gain = float(10.0 ** (reference_db / 20.0))

    def trial(parameters):
        log_saturation, log_smoothness, quadratic = parameters
        return Model(gain, float(np.exp(log_saturation)), float(np.exp(log_smoothness)), float(quadratic), (0.0,) * 4, top)

    def residual(parameters):
        return 20.0 * np.log10(trial(parameters).magnitude(r) / r) - gain_db

    start = [np.log(float(amplitude(np.max(pout_dbm))) * 1.1), np.log(SMOOTHNESS_START), 0.0]
    solution = least_squares(residual, start, method="lm", max_nfev=2000)
    if not solution.success:
        raise ModelError(f"the AM-AM fit did not converge: {solution.message}")
    fitted = trial(solution.x)

    # a constant phase is left out, because one complex gain absorbs it
    u = r / top
    design = np.column_stack([np.ones_like(u)] + [u ** k for k in PHASE_ORDERS])
    coefficients, *_ = np.linalg.lstsq(design, phase_deg, rcond=None)
    fitted.phase_deg = tuple(float(c) for c in coefficients[1:])
    return fitted


def compression_error(fitted, pav_dbm, pout_dbm):
    """Model P1dB minus transistor P1dB in dB, and both P1dB, found by the sweep's own code."""
    pav_dbm = np.asarray(pav_dbm, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    _, transistor, _ = sweep.compression_point(pout_dbm, pout_dbm - pav_dbm)
    model_pout, _ = fitted.steps(pav_dbm)
    _, model_p1db, _ = sweep.compression_point(model_pout, model_pout - pav_dbm)
    return model_p1db - transistor, model_p1db, transistor
