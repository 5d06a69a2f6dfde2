import numpy as np

FS_OVER_FB = 2.4545
RIPPLE_EDGE_OVER_FB = 1.02
C1 = 1.493
L2 = 0.988
C2 = 0.136
C3 = 1.493


def trim_gain(code):
    """Relative transconductance g(code) = 1 + 0.033 (code - 7)."""
    return 1 + 0.033 * (code - 7)


def _frequencies(freq, fb, scale):
    freq = np.asarray(freq, dtype=float)
    if not (fb > 0 and scale > 0):
        raise ValueError(f"fb and scale must be positive, got {fb!r}, {scale!r}")
    if not np.all(np.isfinite(freq)):
        raise ValueError("frequency holds non-finite values")
    return freq, fb, scale


def ladder(freq, fb, scale=1.0):
    """Doubly terminated third-order elliptic ladder, unit terminations, DC gain 1."""
    freq, fb, scale = _frequencies(freq, fb, scale)
    s = 1j * freq / (RIPPLE_EDGE_OVER_FB * fb * scale)

    # source 1 ohm, shunt C1, series L2 || C2, shunt C3, load 1 ohm
    tank = 1 + s ** 2 * L2 * C2
    output = tank / (tank * (2 + s * (C1 + C3)) + (1 + s * C1) * (1 + s * C3) * s * L2)
    return 2 * output


def equaliser(freq, fb, coefficients, scale=1.0):
    """(s^2 + a s + c)/(s^2 + b s + c) with a, b, c from the fitted coefficients."""
    freq, fb, scale = _frequencies(freq, fb, scale)
    s = 2j * np.pi * freq / scale
    a, b, c = coefficients.a(fb), coefficients.b(fb), coefficients.c(fb)
    return (s ** 2 + a * s + c) / (s ** 2 + b * s + c)


def cascade(freq, fb, coefficients, scale=1.0):
    """Ladder followed by the equaliser."""
    return ladder(freq, fb, scale) * equaliser(freq, fb, coefficients, scale)


def trim_target_db(fb, coefficients):
    """Gain of the ideal cascade at 1.5 fb relative to fb/10, in dB."""
    h = cascade(np.array([fb / 10, 1.5 * fb]), fb, coefficients)
    return float(20 * np.log10(abs(h[1]) / abs(h[0])))
