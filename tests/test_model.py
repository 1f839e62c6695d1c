import numpy as np
import pytest

from titra import model, sweep

LEVELS = np.arange(-34.0, 9.01, 0.5)


def known_model(quadratic=0.05, phase=(-6.0, 9.0, -4.0, 1.0)):
    top = float(model.amplitude(LEVELS[-1]))
    return model.Model(10.0 ** (21.0 / 20.0), float(model.amplitude(21.5)), 2.2, quadratic, phase, top)


def sweep_of(amplifier, levels=LEVELS):
    pout, phase = amplifier.steps(levels)
    return levels, pout, phase


def test_fit_recovers_known_parameters():
    truth = known_model()
    fitted = model.fit(*sweep_of(truth))
    # the reference gain of the lowest steps carries a part in 1e5 of the quadratic term
    assert fitted.gain == pytest.approx(truth.gain, rel=1e-4)
    assert fitted.saturation == pytest.approx(truth.saturation, rel=1e-4)
    assert fitted.smoothness == pytest.approx(truth.smoothness, rel=1e-3)
    assert fitted.quadratic == pytest.approx(truth.quadratic, abs=1e-3)
    assert fitted.phase_deg == pytest.approx(truth.phase_deg, abs=1e-6)
    error, _, _ = model.compression_error(fitted, *sweep_of(truth)[:2])
    assert abs(error) < 0.002


def test_rapp_compression_point_in_closed_form():
    # with k = 0 the gain is 1 dB down where (g r / a_sat)^(2 s) = 10^(s / 10) - 1
    truth = known_model(quadratic=0.0)
    s = truth.smoothness
    expected = model.dbm(truth.saturation * (10.0 ** (s / 10.0) - 1.0) ** (1.0 / (2.0 * s)) / 10.0 ** (1.0 / 20.0))
    levels = np.arange(-34.0, 9.001, 0.05)
    pav, pout, _ = sweep_of(truth, levels)
    _, p1db, reference = sweep.compression_point(pout, pout - pav)
    assert reference == pytest.approx(21.0, abs=1e-4)
    assert p1db == pytest.approx(float(expected), abs=0.01)


def test_phase_sign_follows_the_sweep():
    falling = known_model(phase=(-5.0, 0.0, 0.0, 0.0))
    fitted = model.fit(*sweep_of(falling))
    top = falling.top * np.exp(1j * 0.3)
    assert np.degrees(np.angle(fitted(np.array([top]))[0])) - np.degrees(0.3) == pytest.approx(-5.0, abs=1e-6)


def test_output_keeps_input_phase():
    truth = known_model(phase=(0.0, 0.0, 0.0, 0.0))
    x = 0.01 * np.exp(1j * np.array([-2.0, 0.5, 3.0]))
    assert np.angle(truth(x)) == pytest.approx(np.angle(x), abs=1e-12)


def test_power_convention():
    # |x|^2 is the power, so 0 dBm is an amplitude of sqrt(1 mW)
    assert model.amplitude(0.0) == pytest.approx(np.sqrt(1e-3))
    assert model.dbm(model.amplitude(13.0)) == pytest.approx(13.0)


def test_compression_error_sign():
    truth = known_model(quadratic=0.0)
    pav, pout, phase = sweep_of(truth)
    early = model.Model(truth.gain, truth.saturation * 10.0 ** (-0.3 / 20.0), truth.smoothness, 0.0, truth.phase_deg, truth.top)
    error, fitted_p1db, transistor_p1db = model.compression_error(early, pav, pout)
    assert error == pytest.approx(-0.3, abs=0.02)
    assert fitted_p1db < transistor_p1db


def test_refuses_extrapolation():
    truth = known_model()
    with pytest.raises(model.ModelError, match="not extrapolated"):
        truth(np.array([truth.top * 1.001 + 0j]))
    truth(np.array([truth.top + 0j]))


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda pav, pout, phase: (pav[:-1], pout, phase), "differ in length"),
        (lambda pav, pout, phase: (pav[:5], pout[:5], phase[:5]), "at least 8 steps"),
        (lambda pav, pout, phase: (pav, np.where(pav > 0, np.nan, pout), phase), "non-finite"),
        (lambda pav, pout, phase: (pav[::-1], pout[::-1], phase[::-1]), "does not rise"),
    ],
)
def test_garbled_sweep_fails(change, message):
    with pytest.raises(model.ModelError, match=message):
        model.fit(*change(*sweep_of(known_model())))
