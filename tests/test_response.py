from pathlib import Path

import numpy as np
import pytest

from dontdroop import response
from dontdroop.rawfile import RawFileError, read

CASES = Path(__file__).parent / "cases"

# lowpass notch biquad, unit DC gain, Butterworth poles at F0, zero pair at 3 F0
F0 = 1e6
RATIO = 9.0
Q_NOTCH = 20.0


def biquad(freq):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * F0
    wz2 = RATIO * w0 ** 2
    return (w0 ** 2 / wz2) * (s ** 2 + s * np.sqrt(wz2) / Q_NOTCH + wz2) / (s ** 2 + s * w0 * np.sqrt(2) + w0 ** 2)


def grid(per_decade=200, low=1e4, high=1e9):
    return np.geomspace(low, high, int(per_decade * np.log10(high / low)) + 1)


def expected_f3db():
    # (r - x)^2 / r^2 = p (1 + x^2) for x = (f/F0)^2, Butterworth poles and a pure zero
    r = RATIO
    p = 10 ** -0.3
    roots = np.roots([1 - p * r ** 2, -2 * r, r ** 2 * (1 - p)])
    x = roots[(roots.real > 0) & (roots.real < r)].real
    assert len(x) == 1
    return F0 * np.sqrt(x[0])


def test_gain_db_known_points():
    freq = grid()
    h = biquad(freq)
    # |H(F0)| = Q (1 - 1/r) with Q = 1/sqrt(2)
    assert response.gain_db(freq, h, F0) == pytest.approx(20 * np.log10((1 - 1 / RATIO) / np.sqrt(2)), abs=0.01)
    assert response.gain_db(freq, h, 1e4) == pytest.approx(0.0, abs=1e-3)
    assert response.gain_db(freq, h, 5e8) == pytest.approx(20 * np.log10(1 / RATIO), abs=0.01)


def test_gain_db_interpolates_in_log_frequency():
    freq = np.array([1e3, 1e5])
    h = np.array([1.0, 0.01])
    assert response.gain_db(freq, h, 1e4) == pytest.approx(-20.0)


def test_gain_db_outside_data_raises():
    freq = grid()
    with pytest.raises(ValueError):
        response.gain_db(freq, biquad(freq), 2e9)
    with pytest.raises(ValueError):
        response.gain_db(freq, biquad(freq), 1e3)


def test_notch_recovered():
    freq = grid()
    h = biquad(freq)
    f_notch, depth = response.notch(freq, h, 1.5 * F0, 10 * F0)
    assert f_notch == pytest.approx(3 * F0, rel=0.005)
    fine = np.geomspace(2.9 * F0, 3.1 * F0, 200001)
    true_depth = -20 * np.log10(np.abs(biquad(fine)).min())
    assert true_depth > 40
    assert depth == pytest.approx(true_depth, abs=1.0)


def test_notch_at_span_edge_raises():
    freq = grid()
    with pytest.raises(ValueError):
        response.notch(freq, biquad(freq), 0.5 * F0, 2 * F0)
    with pytest.raises(ValueError):
        response.notch(freq, biquad(freq), 5 * F0, 1e10)


def test_f3db_recovered():
    freq = grid()
    h = biquad(freq)
    assert response.f3db(freq, h) == pytest.approx(expected_f3db(), rel=0.002)
    assert expected_f3db() == pytest.approx(0.9 * F0, rel=0.01)


def test_f3db_reference_frequency():
    freq = grid()
    rc = 1 / (1 + 1j * freq / 1e6)
    # exactly 3 dB, so slightly below the corner
    assert response.f3db(freq, rc) == pytest.approx(np.sqrt(10 ** 0.3 - 1) * 1e6, rel=0.001)
    assert response.f3db(freq, rc) < 0.999e6
    reference = 2 * 10 ** 0.3 - 1
    assert response.f3db(freq, rc, reference_f=1e6) == pytest.approx(np.sqrt(reference) * 1e6, rel=0.001)


def test_f3db_never_falls_raises():
    freq = grid()
    with pytest.raises(ValueError):
        response.f3db(freq, np.ones_like(freq, dtype=complex))


def test_swapped_pair():
    freq = grid()
    h = biquad(freq)
    assert not response.swapped(freq, h)
    assert response.swapped(freq, -h)
    assert response.gain_db(freq, -h, 2 * F0) == response.gain_db(freq, h, 2 * F0)
    f_notch, depth = response.notch(freq, -h, 1.5 * F0, 10 * F0)
    assert (f_notch, depth) == response.notch(freq, h, 1.5 * F0, 10 * F0)
    with pytest.raises(ValueError):
        response.swapped(freq, 1j * h)


def test_differential_from_raw():
    data = read(CASES / "rc_ac_binary.raw")
    freq = data["frequency"]
    corner = 1 / (2 * np.pi * 1e3 * 159.155e-12)
    expected = 2 / (1 + 1j * freq / corner)
    np.testing.assert_allclose(response.differential(data, "outp", "outn"), expected, rtol=1e-5)
    np.testing.assert_allclose(response.differential(data, "v(outn)", "v(outp)"), -expected, rtol=1e-5)
    assert response.f3db(freq, response.differential(data, "outp", "outn")) == pytest.approx(corner, rel=0.05)
    with pytest.raises(RawFileError, match="nowhere"):
        response.differential(data, "outp", "nowhere")


def test_garbled_or_missing_raw_fails(tmp_path):
    with pytest.raises(RawFileError):
        read(tmp_path / "absent.raw")
    path = tmp_path / "cut.raw"
    path.write_bytes((CASES / "rc_ac_binary.raw").read_bytes()[:-40])
    with pytest.raises(RawFileError):
        read(path)


def test_bad_arrays_raise():
    freq = grid()
    h = biquad(freq)
    with pytest.raises(ValueError):
        response.gain_db(freq[::-1], h[::-1], F0)
    with pytest.raises(ValueError):
        response.gain_db(freq, h[:-1], F0)
    bad = h.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        response.gain_db(freq, bad, F0)


def test_dac_sinc():
    assert response.dac_sinc(0.0, 27e6) == 1.0
    assert response.dac_sinc(13.5e6, 27e6) == pytest.approx(2 / np.pi)
    assert abs(response.dac_sinc(27e6, 27e6)) < 1e-15
    assert 20 * np.log10(response.dac_sinc(11e6, 27e6)) == pytest.approx(-2.52, abs=0.01)
    with pytest.raises(ValueError):
        response.dac_sinc(1e6, 0.0)


def test_flatness_of_sinc_alone():
    fb, fs = 11e6, 27e6
    freq = np.linspace(1e4, 40e6, 4001)
    droop = -20 * np.log10(np.sinc(fb / fs))
    flat = np.ones_like(freq, dtype=complex)
    assert response.flatness_db(freq, flat, fb, fs) == pytest.approx(droop / 2, abs=1e-3)
    assert response.flatness_db(freq, 1 / response.dac_sinc(freq, fs), fb, fs) < 1e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_flatness_ramp_both_ways(sign):
    # a 1 dB ramp up to fb, steeper beyond it, fb between grid points
    fb, fs = 10.05e6, 27e6
    freq = np.linspace(1e4, 40e6, 4000)
    ramp_db = sign * np.where(freq <= fb, freq / fb, 1 + 5 * (freq / fb - 1))
    h = 10 ** (ramp_db / 20) / response.dac_sinc(freq, fs)
    assert response.flatness_db(freq, h, fb, fs) == pytest.approx(0.5, abs=0.002)


def test_flatness_band_edge_outside_raises():
    freq = np.linspace(1e4, 5e6, 100)
    with pytest.raises(ValueError):
        response.flatness_db(freq, np.ones_like(freq, dtype=complex), 11e6, 27e6)


def test_stopband_worst_at_low_end():
    freq = grid()
    h = 2 / (1 + 1j * freq / 1e6) ** 3
    expected = 30 * np.log10(1 + 3.0 ** 2)
    assert response.stopband_db(freq, h, 3e6, 1e8) == pytest.approx(expected, abs=0.01)


def test_stopband_worst_at_high_end():
    freq = grid()
    h = biquad(freq)
    expected = -20 * np.log10(abs(biquad(np.array([1e8]))[0]))
    assert expected < 19.2
    assert response.stopband_db(freq, h, 4 * F0, 1e8) == pytest.approx(expected, abs=0.01)


def test_stopband_refuses_short_data():
    freq = grid(high=5e7)
    with pytest.raises(ValueError):
        response.stopband_db(freq, biquad(freq), 2 * F0, 1e8)
    with pytest.raises(ValueError):
        response.stopband_db(freq, biquad(freq), 2e7, 1e7)
