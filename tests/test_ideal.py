from dataclasses import dataclass

import numpy as np
import pytest

from dontdroop import ideal, response
from dontdroop.fit import COEFFICIENTS

FB = 11e6
FS = 27e6


@dataclass
class Biquad:
    f0: float
    q_pole: float
    q_zero: float

    def a(self, fb):
        return 2 * np.pi * self.f0 * fb / self.q_zero

    def b(self, fb):
        return 2 * np.pi * self.f0 * fb / self.q_pole

    def c(self, fb):
        return (2 * np.pi * self.f0 * fb) ** 2


def nodal_ladder(freq, fb):
    # independent solve of the two node equations, source and load 1 ohm
    result = []
    for f in freq:
        s = 1j * f / (1.02 * fb)
        series = 1 / (s * 0.988) + s * 0.136
        matrix = np.array([[1 + s * 1.493 + series, -series], [-series, 1 + s * 1.493 + series]])
        nodes = np.linalg.solve(matrix, np.array([1.0, 0.0]))
        result.append(2 * nodes[1])
    return np.array(result)


def test_ladder_matches_nodal_solution():
    freq = np.geomspace(0.01 * FB, 50 * FB, 301)
    np.testing.assert_allclose(ideal.ladder(freq, FB), nodal_ladder(freq, FB), rtol=1e-9)


def test_ladder_prototype():
    freq = np.geomspace(1e-3 * FB, 100 * FB, 400001)
    gain = 20 * np.log10(np.abs(ideal.ladder(freq, FB)))
    assert ideal.ladder(np.array([0.0]), FB)[0] == pytest.approx(1.0, abs=1e-12)

    # 0.5 dB ripple up to the ripple edge at 1.02 fb
    band = freq <= 1.02 * FB
    assert gain[band].max() == pytest.approx(0.0, abs=1e-3)
    assert gain[band].min() == pytest.approx(-0.5, abs=0.01)
    assert response.gain_db(freq, ideal.ladder(freq, FB), 1.02 * FB) == pytest.approx(-0.5, abs=0.01)

    # notch at 2.78 fb, 36.4 dB above it
    notch = np.argmin(gain)
    assert freq[notch] / FB == pytest.approx(2.78, abs=0.01)
    assert -gain[notch:].max() == pytest.approx(36.4, abs=0.1)


def test_ladder_scale():
    freq = np.geomspace(0.1 * FB, 10 * FB, 51)
    np.testing.assert_allclose(ideal.ladder(1.05 * freq, FB, scale=1.05), ideal.ladder(freq, FB), rtol=1e-12)
    slow, fast = (abs(ideal.ladder(np.array([1.5 * FB]), FB, scale)[0]) for scale in (0.95, 1.05))
    assert fast > slow
    with pytest.raises(ValueError):
        ideal.ladder(freq, FB, scale=0.0)
    with pytest.raises(ValueError):
        ideal.ladder(freq, -FB)


def test_equaliser_known_points():
    biquad = Biquad(1.5, 1.2, 0.6)
    f0 = 1.5 * FB
    freq = np.array([0.0, f0, 1e4 * f0])
    h = ideal.equaliser(freq, FB, biquad)
    assert h[0] == pytest.approx(1.0)
    assert h[1] == pytest.approx(1.2 / 0.6)
    assert abs(h[2]) == pytest.approx(1.0, abs=1e-3)
    scaled = ideal.equaliser(np.array([2 * f0]), FB, biquad, scale=2.0)
    assert scaled[0] == pytest.approx(h[1])


def test_cascade_is_product():
    biquad = Biquad(1.5, 1.2, 0.6)
    freq = np.geomspace(0.1 * FB, 10 * FB, 51)
    for scale in (0.9, 1.1):
        np.testing.assert_allclose(ideal.cascade(freq, FB, biquad, scale),
                                   ideal.ladder(freq, FB, scale) * ideal.equaliser(freq, FB, biquad, scale))


def test_trim_target():
    target = ideal.trim_target_db(FB, COEFFICIENTS)
    freq = np.array([FB / 10, 1.5 * FB])
    ladder = nodal_ladder(freq, FB)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * COEFFICIENTS.f0_over_fb * FB
    biquad = (s ** 2 + s * w0 / COEFFICIENTS.q_zero + w0 ** 2) / (s ** 2 + s * w0 / COEFFICIENTS.q_pole + w0 ** 2)
    expected = 20 * np.log10(abs(ladder[1] * biquad[1]) / abs(ladder[0] * biquad[0]))
    assert target == pytest.approx(expected, abs=1e-9)
    assert target == pytest.approx(ideal.trim_target_db(5.5e6, COEFFICIENTS), abs=1e-9)
    print(f"trim target {target:.3f} dB")
    assert target == pytest.approx(-7.7, abs=0.3)


def test_trim_gain():
    assert ideal.trim_gain(7) == 1.0
    assert ideal.trim_gain(0) == pytest.approx(0.769)
    assert ideal.trim_gain(15) == pytest.approx(1.264)


def dense(fb):
    return np.concatenate([np.linspace(fb / 1000, fb, 2001)[:-1], np.geomspace(fb, 100e6, 4001)])


@pytest.mark.parametrize("scale", [0.98, 1.00, 1.02])
def test_cascade_flatness_and_stopband(scale):
    freq = dense(FB)
    h = ideal.cascade(freq, FB, COEFFICIENTS, scale)
    flatness = response.flatness_db(freq, h, FB, FS)
    stopband = response.stopband_db(freq, h, 2.5 * FB, 100e6)
    print(f"scale {scale}: flatness {flatness:.3f} dB, stopband {stopband:.2f} dB")
    assert flatness <= 0.30
    assert stopband >= 33.5


def test_cascade_flatness_low_range():
    freq = dense(5.5e6)
    h = ideal.cascade(freq, 5.5e6, COEFFICIENTS)
    assert response.flatness_db(freq, h, 5.5e6, 13.5e6) <= 0.30


def test_ladder_without_equaliser_is_not_flat():
    freq = dense(FB)
    flatness = response.flatness_db(freq, ideal.ladder(freq, FB), FB, FS)
    print(f"ladder alone: flatness {flatness:.3f} dB")
    assert flatness > 1.2
