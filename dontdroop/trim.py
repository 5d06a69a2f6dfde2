"""Trim code search by bisection on a gain that rises with the code."""

import math

import numpy as np

MAX_BISECTIONS = 5


def choose_code(gain_of_code, target_db, low=0, high=15):
    """Code in [low, high] whose gain_of_code(code) in dB is nearest target_db."""
    if not (isinstance(low, int) and isinstance(high, int) and high > low):
        raise ValueError(f"code range {low!r} to {high!r} is not an integer span")
    if math.ceil(math.log2(high - low)) > MAX_BISECTIONS:
        raise ValueError(f"code range {low} to {high} needs more than {MAX_BISECTIONS} bisections")

    gains = {}

    def measure(code):
        value = float(gain_of_code(code))
        if not np.isfinite(value):
            raise ValueError(f"gain of code {code} is {value}")
        gains[code] = value
        return value

    # ends
    if measure(high) <= measure(low):
        raise ValueError(f"gain does not rise from code {low} ({gains[low]:.3f} dB) "
                         f"to code {high} ({gains[high]:.3f} dB)")

    # bisection on the sign of gain - target
    lower, upper = low, high
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if measure(middle) < target_db:
            lower = middle
        else:
            upper = middle

    # nearer end of the bracket, the lower code on a tie
    if abs(gains[upper] - target_db) < abs(gains[lower] - target_db):
        return upper
    return lower
