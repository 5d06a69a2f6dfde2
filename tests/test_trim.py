import numpy as np
import pytest

from dontdroop import ideal
from dontdroop.fit import COEFFICIENTS
from dontdroop.trim import choose_code

FB = 11e6


class Counted:
    def __init__(self, gain):
        self.gain = gain
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.gain(code)


def cascade_gain(natural_scale):
    def gain(code):
        scale = natural_scale * ideal.trim_gain(code)
        h = ideal.cascade(np.array([FB / 10, 1.5 * FB]), FB, COEFFICIENTS, scale)
        return 20 * np.log10(abs(h[1]) / abs(h[0]))
    return gain


@pytest.mark.parametrize("natural_scale", [0.95, 1.00, 1.05])
def test_code_on_ideal_cascade(natural_scale):
    gain = Counted(cascade_gain(natural_scale))
    code = choose_code(gain, ideal.trim_target_db(FB, COEFFICIENTS))
    best = min(range(16), key=lambda k: abs(natural_scale * ideal.trim_gain(k) - 1))
    print(f"scale {natural_scale}: code {code}, nearest {best}")
    assert abs(code - best) <= 1
    assert gain.codes[:2] == [15, 0] or gain.codes[:2] == [0, 15]
    assert len(gain.codes) - 2 <= 5


def test_expected_codes_differ():
    best = [min(range(16), key=lambda k: abs(x * ideal.trim_gain(k) - 1)) for x in (0.95, 1.00, 1.05)]
    assert best == [9, 7, 6]


@pytest.mark.parametrize("target", [k + 0.2 for k in range(16)] + [k + 0.8 for k in range(-1, 15)])
def test_every_code_reached(target):
    gain = Counted(lambda code: float(code))
    code = choose_code(gain, target)
    assert code == int(np.clip(round(target), 0, 15))
    assert len(gain.codes) - 2 <= 4
    assert len(set(gain.codes)) == len(gain.codes)


@pytest.mark.parametrize("target, expected", [(-50.0, 0), (50.0, 15)])
def test_target_beyond_ends(target, expected):
    assert choose_code(lambda code: 1.2 * code, target) == expected


def test_tie_takes_lower_code():
    assert choose_code(lambda code: float(code), 6.5) == 6


def test_other_span():
    gain = Counted(lambda code: 0.5 * code)
    assert choose_code(gain, 10.1, low=4, high=36) == 20
    assert len(gain.codes) - 2 == 5


def test_falling_or_flat_gain_raises():
    with pytest.raises(ValueError):
        choose_code(lambda code: -float(code), -3.0)
    with pytest.raises(ValueError):
        choose_code(lambda code: 1.0, 1.0)


def test_bad_gain_or_span_raises():
    with pytest.raises(ValueError):
        choose_code(lambda code: float("nan") if code == 7 else float(code), 7.0)
    with pytest.raises(ValueError):
        choose_code(lambda code: float(code), 3.0, low=5, high=5)
    with pytest.raises(ValueError):
        choose_code(lambda code: float(code), 3.0, low=0, high=100)
