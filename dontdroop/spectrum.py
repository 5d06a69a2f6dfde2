import numpy as np

_POINTS_PER_CYCLE = 64


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise ValueError("time and signal must be 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal holds non-finite values")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time must be increasing")
    return time, signal


def _resampled(time, signal, duration, points):
    # uniform grid over the last `duration`, end point left out so that the window is periodic
    grid = time[-1] - duration + duration * np.arange(points) / points
    return grid, np.interp(grid, time, signal)


def _bin(grid, values, f):
    return 2 * np.mean(values * np.exp(-2j * np.pi * f * grid))


def _whole_cycles(time, f):
    if not f > 0:
        raise ValueError(f"frequency must be positive, got {f!r}")
    return int(np.floor((time[-1] - time[0]) * f * (1 + 1e-9)))


def tone(time, signal, f, cycles=None):
    """Complex peak amplitude at f (phase against t = 0) over whole periods ending at the last sample."""
    time, signal = _checked(time, signal)
    available = _whole_cycles(time, f)
    if cycles is None:
        cycles = available
    if cycles < 1 or cycles > available or cycles != int(cycles):
        raise ValueError(f"{cycles} cycles asked, the record holds {available} whole cycles")
    cycles = int(cycles)
    in_window = np.count_nonzero(time >= time[-1] - cycles / f)
    points = max(_POINTS_PER_CYCLE * cycles, 2 * in_window)
    grid, values = _resampled(time, signal, cycles / f, points)
    return complex(_bin(grid, values, f))


def thd_db(time, signal, f0, harmonics=9):
    """20 log10 of the rms sum of harmonics 2..harmonics over the fundamental, in dB."""
    time, signal = _checked(time, signal)
    cycles = _whole_cycles(time, f0)
    if cycles < 2:
        raise ValueError(f"record holds {cycles} whole cycles of {f0:g} Hz, at least 2 needed")
    if harmonics < 2:
        raise ValueError("at least the second harmonic is needed")
    in_window = np.count_nonzero(time >= time[-1] - cycles / f0)
    points = max(_POINTS_PER_CYCLE * cycles, 4 * harmonics * cycles, 2 * in_window)
    grid, values = _resampled(time, signal, cycles / f0, points)

    fundamental = abs(_bin(grid, values, f0))
    if fundamental == 0:
        raise ValueError("no fundamental in the record")
    distortion = np.sqrt(sum(abs(_bin(grid, values, k * f0)) ** 2 for k in range(2, harmonics + 1)))
    if distortion == 0:
        raise ValueError("harmonics are exactly zero, THD undefined")
    return float(20 * np.log10(distortion / fundamental))


def peak(time, signal, start=0):
    """Largest |signal| at or after time start."""
    time, signal = _checked(time, signal)
    after = np.abs(signal[time >= start])
    if len(after) == 0:
        raise ValueError(f"no samples after {start:g} s")
    return float(after.max())
