import numpy as np
import pytest

from dontdroop import fit, ideal
from dontdroop.fit import COEFFICIENTS, fit_equaliser

FS_OVER_FB = 2.4545


def biquad_db(ratio, coefficients):
    s = 2j * np.pi * np.asarray(ratio, dtype=float)
    a, b, c = coefficients.a(1.0), coefficients.b(1.0), coefficients.c(1.0)
    return 20 * np.log10(np.abs((s ** 2 + a * s + c) / (s ** 2 + b * s + c)))


def test_analytic_boost_at_band_edge():
    x = np.pi / FS_OVER_FB
    assert 20 * np.log10(x / np.sin(x)) == pytest.approx(2.516, abs=0.001)


def test_fit_meets_boost_at_band_edge():
    x = np.pi / FS_OVER_FB
    assert biquad_db(1.0, COEFFICIENTS) == pytest.approx(20 * np.log10(x / np.sin(x)), abs=0.01)
    assert biquad_db(1.0, COEFFICIENTS) == pytest.approx(2.516, abs=0.01)


def test_fit_result():
    print(COEFFICIENTS)
    assert COEFFICIENTS.q_pole <= 1.1 + 1e-12
    assert COEFFICIENTS.q_pole == pytest.approx(1.10, abs=0.01)
    assert COEFFICIENTS.f0_over_fb == pytest.approx(1.61, abs=0.02)
    assert COEFFICIENTS.q_zero == pytest.approx(0.67, abs=0.02)
    assert COEFFICIENTS.error_db == pytest.approx(0.05, abs=0.01)


def test_fit_error_matches_dense_grid():
    ratio = np.linspace(0, 1, 20001)
    target = -20 * np.log10(np.sinc(ratio / FS_OVER_FB))
    error = np.max(np.abs(biquad_db(ratio, COEFFICIENTS) - target))
    assert error == pytest.approx(COEFFICIENTS.error_db, abs=0.002)


def test_gain_above_stopband_edge_bounded():
    ratio = np.geomspace(2.5, 100, 100001)
    gain = biquad_db(ratio, COEFFICIENTS)
    print(f"max gain above 2.5 fb {gain.max():.3f} dB")
    assert gain.max() < 3.0
    assert gain.max() == pytest.approx(2.7, abs=0.05)


def test_coefficients_in_rad_per_second():
    fb = 11e6
    w0 = 2 * np.pi * COEFFICIENTS.f0_over_fb * fb
    assert COEFFICIENTS.c(fb) == pytest.approx(w0 ** 2)
    assert COEFFICIENTS.a(fb) == pytest.approx(w0 / COEFFICIENTS.q_zero)
    assert COEFFICIENTS.b(fb) == pytest.approx(w0 / COEFFICIENTS.q_pole)
    h = ideal.equaliser(np.array([fb]), fb, COEFFICIENTS)
    assert 20 * np.log10(abs(h[0])) == pytest.approx(2.516, abs=0.01)


def test_fit_is_repeatable_and_cached():
    assert fit.COEFFICIENTS is COEFFICIENTS
    assert fit_equaliser(seed=1) == COEFFICIENTS


def test_lower_pole_q_still_meets_band_edge():
    coefficients = fit_equaliser(max_q=1.0)
    assert coefficients.q_pole <= 1.0 + 1e-12
    assert biquad_db(1.0, coefficients) == pytest.approx(2.516, abs=0.01)
    assert coefficients.error_db > COEFFICIENTS.error_db


def test_bad_bound_raises():
    with pytest.raises(ValueError):
        fit_equaliser(max_q=0.2)


def test_unknown_attribute_raises():
    with pytest.raises(AttributeError):
        fit.COEFFICIENT
