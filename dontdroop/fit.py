from dataclasses import dataclass

import numpy as np
from scipy.optimize import differential_evolution

from .ideal import FS_OVER_FB

_GRID = np.linspace(0.0, 1.0, 201)
_F0_BOUNDS = (0.5, 4.0)
_Q_MIN = 0.3
_MAX_ITERATIONS = 150
_POPULATION = 20


@dataclass(frozen=True)
class Coefficients:
    """Equaliser f0/fb, pole and zero Q, and the fit's worst error against 1/sinc in dB."""

    f0_over_fb: float
    q_pole: float
    q_zero: float
    error_db: float

    def a(self, fb):
        return 2 * np.pi * self.f0_over_fb * fb / self.q_zero

    def b(self, fb):
        return 2 * np.pi * self.f0_over_fb * fb / self.q_pole

    def c(self, fb):
        return (2 * np.pi * self.f0_over_fb * fb) ** 2


def _magnitude_db(ratio, f0, q_pole, q_zero):
    u = ratio / f0
    detune = (1 - u ** 2) ** 2
    return 10 * np.log10((detune + (u / q_zero) ** 2) / (detune + (u / q_pole) ** 2))


def _target_db(ratio):
    return -20 * np.log10(np.sinc(ratio / FS_OVER_FB))


def _zero_q(f0, q_pole):
    # |H(fb)| = 1/sinc(fb/fs) solved for the zero Q, None when no positive Q meets it
    u = 1 / f0
    detune = (1 - u ** 2) ** 2
    boost = 10 ** (_target_db(1.0) / 10)
    inverse_square = (boost * (detune + (u / q_pole) ** 2) - detune) / u ** 2
    if inverse_square <= 0:
        return None
    return 1 / np.sqrt(inverse_square)


def _error_db(parameters):
    f0, q_pole = parameters
    q_zero = _zero_q(f0, q_pole)
    if q_zero is None:
        return 100.0
    return float(np.max(np.abs(_magnitude_db(_GRID, f0, q_pole, q_zero) - _target_db(_GRID))))


def fit_equaliser(seed=1, max_q=1.1):
    """Minimax fit of |H| to 1/sinc(f/fs) from DC to fb, pole Q at most max_q, exact at fb."""
    if not max_q > _Q_MIN:
        raise ValueError(f"max_q must exceed {_Q_MIN}, got {max_q!r}")
    result = differential_evolution(_error_db, [_F0_BOUNDS, (_Q_MIN, max_q)], seed=seed,
                                    maxiter=_MAX_ITERATIONS, popsize=_POPULATION, tol=0,
                                    atol=0, polish=False, updating="immediate")
    f0, q_pole = result.x
    q_zero = _zero_q(f0, q_pole)
    if q_zero is None or result.fun >= 100:
        raise RuntimeError("equaliser fit found no point that meets 1/sinc at fb")
    return Coefficients(float(f0), float(q_pole), float(q_zero), float(result.fun))


_cached = None


def __getattr__(name):
    # COEFFICIENTS is fitted on first use and kept for the session
    global _cached
    if name == "COEFFICIENTS":
        if _cached is None:
            _cached = fit_equaliser()
        return _cached
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
