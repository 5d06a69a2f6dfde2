import re
from pathlib import Path

import numpy as np
import pytest

from tests import ngspice_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "trim_network.cir"
TARGET_DB = -20.2
TIMEOUT_S = 120

# natural scale and the code it should trim to; 0.70 and 1.40 lie beyond the ends
CASES = [(0.70, 15), (0.82, 14), (0.95, 9), (1.00, 7), (1.05, 6), (1.25, 1), (1.40, 0)]


# codes 7 and 8 at one gain, as the channel's at the carry; the search must step past the flat pair
CARRY_CASES = [(0.95, 10), (0.90, 12), (0.99, 9)]
ALL_CASES = [(scale, code, 0) for scale, code in CASES] + [(scale, code, 1) for scale, code in CARRY_CASES]


def gain_db(scale, code, carry=0):
    """Gain of the deck's ladder at 1.5 fb relative to fb/10."""
    natural = scale * (1 + 0.033 * (code - 7 - carry * (code > 7)))
    h = [1 / np.polyval([1, 5, 6, 1], 1j * ratio / natural) for ratio in (0.1, 1.5)]
    return 20 * np.log10(abs(h[1]) / abs(h[0]))


def nearest_code(scale, carry=0):
    return min(range(16), key=lambda code: abs(gain_db(scale, code, carry) - TARGET_DB))


def run_search(folder, scale, trim_power=1, extra="", carry=0):
    params = {"scale": scale, "trim_power": trim_power, "trim_target_db": TARGET_DB, "carry": carry}
    deck = ngspice_deck.set_params(DECK.read_text(), DECK.name, params)
    deck = deck.replace("\n.control\n", f"\n{extra}\n.control\n")
    # the deck includes benches/trim_search.ctl as the channel benches do
    return ngspice_deck.run(folder, "trim_network.cir", deck, TIMEOUT_S)


def field(pattern, text):
    found = re.search(pattern, text, re.M)
    assert found, f"no line matches {pattern!r} in:\n{text}"
    return found.group(1)


def test_cases_cover_the_range():
    # ties at least 0.1 dB away, so the search must hit the nearest code exactly
    for scale, code, carry in ALL_CASES:
        errors = sorted(abs(gain_db(scale, k, carry) - TARGET_DB) for k in range(16))
        assert nearest_code(scale, carry) == code
        assert errors[1] - errors[0] > 0.1
    assert gain_db(0.70, 15) < TARGET_DB < gain_db(1.40, 0)
    assert gain_db(0.95, 8, carry=1) == pytest.approx(gain_db(0.95, 7, carry=1), abs=1e-9)


@pytest.mark.parametrize("scale, code, carry", ALL_CASES)
def test_search_finds_nearest_code(tmp_path, scale, code, carry):
    result = run_search(tmp_path, scale, carry=carry)
    assert result.returncode == 0, result.stdout + result.stderr

    # every ac run measured the right gain, at most five runs for 16 codes
    steps = re.findall(r"^trim step \d+ code (\d+) gain (\S+) dB$", result.stdout, re.M)
    print(f"scale {scale}, carry {carry}: codes {[int(k) for k, _ in steps]}")
    assert 2 <= len(steps) <= 5
    assert len({k for k, _ in steps}) == len(steps)
    for step_code, step_gain in steps:
        assert float(step_gain) == pytest.approx(gain_db(scale, int(step_code), carry), abs=0.01)

    chosen = int(field(r"^trim_code = (\d+)$", result.stdout))
    assert chosen == code
    assert float(field(r"^v\(level\) = (\S+)$", result.stdout)) == chosen
    assert float(field(r"^level_after_reset = (\S+)$", result.stdout)) == chosen


@pytest.mark.parametrize("trim_power", [-1, 0])
def test_search_stops_on_gain_not_rising(tmp_path, trim_power):
    result = run_search(tmp_path, 1.00, trim_power)
    assert result.returncode != 0
    assert "error: trim gain does not rise with the code" in result.stdout
    assert "trim_code =" not in result.stdout


def test_a_failed_operating_point_stops_the_search(tmp_path):
    # two sources in parallel leave no operating point at any code
    clash = "vclash clash 0 1\nvclash2 clash 0 2"
    result = run_search(tmp_path, 1.0, extra=clash)
    assert result.returncode != 0
    assert "error: trim search ac run failed at code 7" in result.stdout
    assert "trim_code =" not in result.stdout


def test_search_near_the_middle_takes_two_steps(tmp_path):
    result = run_search(tmp_path, 1.00)
    assert result.returncode == 0, result.stdout + result.stderr
    codes = re.findall(r"^trim step \d+ code (\d+) gain", result.stdout, re.M)
    assert codes == ["7", "8"]

