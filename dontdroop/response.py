import numpy as np

from .rawfile import vector


def _checked(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or len(freq) < 2:
        raise ValueError("frequency and response must be 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ValueError("frequency or response holds non-finite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(response == 0):
        raise ValueError("response is exactly zero at some frequency")
    return freq, response


def _db(response):
    return 20 * np.log10(np.abs(response))


def _inside(freq, f, what="frequency"):
    if not (freq[0] <= f <= freq[-1]):
        raise ValueError(f"{what} {f:g} Hz outside the data, {freq[0]:g} to {freq[-1]:g} Hz")


def gain_db(freq, response, f):
    """|H| in dB at f, interpolated in dB against log frequency."""
    freq, response = _checked(freq, response)
    _inside(freq, f)
    return float(np.interp(np.log(f), np.log(freq), _db(response)))


def notch(freq, response, f_low, f_high):
    """(f_notch, depth_db): minimum of |H| in [f_low, f_high], refined by a parabola in log f.

    depth_db is the attenuation at the notch relative to |H| at the lowest frequency (positive).
    """
    freq, response = _checked(freq, response)
    _inside(freq, f_low, "f_low")
    _inside(freq, f_high, "f_high")
    span = np.flatnonzero((freq >= f_low) & (freq <= f_high))
    if len(span) < 3:
        raise ValueError("fewer than 3 points between f_low and f_high")
    gain = _db(response)
    lowest = span[np.argmin(gain[span])]
    if lowest in (span[0], span[-1]):
        raise ValueError(f"no notch inside {f_low:g} to {f_high:g} Hz, the minimum is at the edge")

    # vertex of the parabola through the minimum and its neighbours
    x = np.log(freq[lowest - 1:lowest + 2])
    y = gain[lowest - 1:lowest + 2]
    curvature, slope, offset = np.polyfit(x, y, 2)
    if curvature <= 0:
        raise ValueError("notch refinement found no minimum")
    x_notch = -slope / (2 * curvature)
    gain_notch = offset - slope ** 2 / (4 * curvature)
    return float(np.exp(x_notch)), float(gain[0] - gain_notch)


def f3db(freq, response, reference_f=None):
    """First frequency above reference_f (default the lowest) where the gain is 3 dB below it."""
    freq, response = _checked(freq, response)
    if reference_f is None:
        reference_f = freq[0]
    limit = gain_db(freq, response, reference_f) - 3.0
    gain = _db(response)
    below = np.flatnonzero((freq > reference_f) & (gain < limit))
    if len(below) == 0:
        raise ValueError("the gain never falls 3 dB below the reference")
    index = below[0]
    if freq[index - 1] < reference_f:
        raise ValueError("the gain falls 3 dB within one step of the reference")
    x = np.log(freq[index - 1:index + 1])
    y = gain[index - 1:index + 1]
    return float(np.exp(x[0] + (limit - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def differential(data, positive, negative):
    """v(positive) - v(negative) from a dict returned by rawfile.read (node names or v(...) keys)."""
    def key(name):
        name = name.lower()
        return name if name.startswith("v(") else f"v({name})"
    return vector(data, key(positive)) - vector(data, key(negative))


def dac_sinc(freq, fs):
    """Zero-order-hold droop sin(pi f/fs)/(pi f/fs)."""
    if not fs > 0:
        raise ValueError(f"sample rate must be positive, got {fs!r}")
    return np.sinc(np.asarray(freq, dtype=float) / fs)


def flatness_db(freq, response, fb, fs):
    """Half the peak-to-peak of |H * sinc| in dB from the lowest frequency to fb inclusive."""
    freq, response = _checked(freq, response)
    _inside(freq, fb, "band edge")
    gain = _db(response * dac_sinc(freq, fs))
    band = gain[freq < fb]
    edge = np.interp(np.log(fb), np.log(freq), gain)
    band = np.append(band, edge)
    return float((band.max() - band.min()) / 2)


def stopband_db(freq, response, f_low, f_high):
    """Least attenuation of |H| from f_low to f_high relative to the lowest frequency, in dB."""
    freq, response = _checked(freq, response)
    if not f_low < f_high:
        raise ValueError("f_low must be below f_high")
    _inside(freq, f_low, "f_low")
    _inside(freq, f_high, "f_high")
    gain = _db(response)
    ends = np.interp(np.log([f_low, f_high]), np.log(freq), gain)
    worst = max(gain[(freq >= f_low) & (freq <= f_high)].max(initial=-np.inf), ends.max())
    return float(gain[0] - worst)


def swapped(freq, response):
    """True when the phase at the lowest frequency is near 180 degrees."""
    freq, response = _checked(freq, response)
    phase = abs(np.degrees(np.angle(response[0])))
    if phase < 45:
        return False
    if phase > 135:
        return True
    raise ValueError(f"low-frequency phase {phase:.1f} deg is neither near 0 nor near 180")
