import re
from pathlib import Path

import numpy as np
import pytest

from tests import ngspice_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "loop_gain.cir"
TIMEOUT_S = 120

# the deck's parameters, written into it on every run so that the closed forms below use the
# same numbers
PARAMS = {
    "two_a0": 100, "two_f1": 100e3, "two_f2": 10e6,
    "other_a0": 30, "other_f1": 30e3, "other_f2": 3e6,
    "late_a0": 100, "late_f1": 10e3, "late_b": 5, "late_fh": 5e6, "late_fl": 20e6,
    "early_a0": 100, "early_f1": 10e3, "early_f2": 2e6, "early_b": 2, "early_fh": 2e6, "early_fl": 6e6,
    "three_a0": 4, "three_f1": 1e6, "three_f2": 2e6, "three_f3": 4e6,
}
PATHS = {"two": "xdut.xa", "late": "xdut.xa", "early": "xdut.xa", "three": "xdut.xa", "other": "xdut.xb"}

# the ctl's sweep, ac dec 20 1k 2g, and a grid about 1600 times finer for the reference
FINE = np.logspace(3, np.log10(2e9), 200001)
PM_TOL_DEG = 0.5
UGF_TOL = 0.02


def pole(f, fp):
    return 1 / (1 + 1j * f / fp)


def highpass(f, fh):
    return (1j * f / fh) / (1 + 1j * f / fh)


def loop_gain(name, f, p):
    """Closed form of each loop of the deck, positive at dc for negative feedback."""
    if name in ("two", "other"):
        return p[f"{name}_a0"] * pole(f, p[f"{name}_f1"]) * pole(f, p[f"{name}_f2"])
    if name == "late":
        return (p["late_a0"] * pole(f, p["late_f1"])
                + p["late_b"] * highpass(f, p["late_fh"]) * pole(f, p["late_fl"]) ** 3)
    if name == "early":
        return (p["early_a0"] * pole(f, p["early_f1"]) * pole(f, p["early_f2"])
                + p["early_b"] * highpass(f, p["early_fh"]) * pole(f, p["early_fl"]))
    if name == "three":
        return p["three_a0"] * pole(f, p["three_f1"]) * pole(f, p["three_f2"]) * pole(f, p["three_f3"])
    raise KeyError(name)


def crossings(name, p=PARAMS):
    """Every downward unity crossing as (phase margin in degrees, frequency in Hz), and the gain
    margin in dB at every downward crossing of -180 degrees, on the fine grid."""
    t = loop_gain(name, FINE, p)
    mag = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    unity = []
    for n in np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]:
        x = np.log(mag[n]) / (np.log(mag[n]) - np.log(mag[n + 1]))
        f = np.exp(np.log(FINE[n]) + x * (np.log(FINE[n + 1]) - np.log(FINE[n])))
        unity.append((180 + phase[n] + x * (phase[n + 1] - phase[n]), f))
    db = 20 * np.log10(mag)
    gain = []
    for n in np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]:
        x = (phase[n] + 180) / (phase[n] - phase[n + 1])
        gain.append(-(db[n] + x * (db[n + 1] - db[n])))
    return unity, gain


def worst(name, p=PARAMS):
    unity, _ = crossings(name, p)
    return min(unity)


def run_loops(folder, names, paths=None, extra="", **params):
    """Runs the deck with loop_names and loop_paths set and params changed; returns the result."""
    paths = paths or [PATHS[name] for name in names]
    values = {name: f"{value:.12g}" for name, value in {**PARAMS, **params}.items()}
    deck = ngspice_deck.set_params(DECK.read_text(), DECK.name, values)
    for name, words in (("loop_names", names), ("loop_paths", paths)):
        line = re.search(rf"^set {name} = \(.*\)$", deck, re.M)
        assert line, f"{DECK.name} sets no {name}"
        deck = deck.replace(line.group(0), f"set {name} = ( {' '.join(words)} )")
    deck = deck.replace("\n.control\n", f"\n.control\n{extra}\n")
    # the deck includes benches/loop_gain.ctl as the stability bench does
    return ngspice_deck.run(folder, "loop_gain.cir", deck, TIMEOUT_S)


def figure(name, text):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    assert len(found) == 1, f"{len(found)} lines give {name} in:\n{text}"
    return float(found[0])


def check_loop(name, result, p=PARAMS):
    """The printed phase margin and unity-gain frequency are those of the worst crossing."""
    margin, f = worst(name, p)
    assert figure(f"phase_margin_{name}_deg", result.stdout) == pytest.approx(margin, abs=PM_TOL_DEG)
    assert figure(f"unity_gain_{name}_mhz", result.stdout) == pytest.approx(f / 1e6, rel=UGF_TOL)


def test_cases_have_the_intended_shape():
    # two-pole loops: one crossing, no -180 degrees; twice the gain moves the figures well past
    # the tolerances, so a factor of 2 in the measured gain cannot pass
    for a0 in (100, 200):
        unity, gain = crossings("two", {**PARAMS, "two_a0": a0})
        assert len(unity) == 1 and gain == []
    (pm100, f100), (pm200, f200) = worst("two"), worst("two", {**PARAMS, "two_a0": 200})
    assert pm100 - pm200 > 10 and f200 / f100 > 1.5

    # late: two crossings, the second worse; early: two crossings, the first worse
    late, _ = crossings("late")
    assert len(late) == 2 and late[1][0] < late[0][0] - 30
    early, _ = crossings("early")
    assert len(early) == 2 and early[0][0] < early[1][0] - 30

    # between the crossings the gain dips clearly below one and rises clearly above it again
    for name, (_, fa), (_, fb) in (("late", *late), ("early", *early)):
        inside = np.abs(loop_gain(name, FINE[(FINE > fa * 1.01) & (FINE < fb)], PARAMS))
        assert inside.min() < 0.8 and inside.max() > 1.3

    # three poles: one crossing, and a phase that passes -180 degrees above it
    unity, gain = crossings("three")
    assert len(unity) == 1 and len(gain) == 1 and gain[0] > 3

    # the two loops of the two-block test differ by more than the tolerance
    assert abs(worst("two")[0] - worst("other")[0]) > 10


@pytest.mark.parametrize("a0", [100, 200])
def test_two_pole_loop(tmp_path, a0):
    result = run_loops(tmp_path, ["two"], two_a0=a0)
    assert result.returncode == 0, result.stdout + result.stderr
    check_loop("two", result, {**PARAMS, "two_a0": a0})
    assert not re.search(r"^error", result.stdout, re.M)


@pytest.mark.parametrize("name, worse", [("late", 1), ("early", 0)])
def test_the_worse_of_two_crossings_is_printed(tmp_path, name, worse):
    result = run_loops(tmp_path, [name])
    assert result.returncode == 0, result.stdout + result.stderr
    unity, _ = crossings(name)
    assert min(unity) == unity[worse]
    check_loop(name, result)


@pytest.mark.parametrize("names", [["two", "other"], ["other", "two"]])
def test_each_loop_prints_its_own_figures(tmp_path, names):
    # the two loops are in different blocks, xdut.xa and xdut.xb, so each name needs its own path
    result = run_loops(tmp_path, names)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in names:
        check_loop(name, result)


def test_three_poles_whose_phase_passes_minus_180(tmp_path):
    result = run_loops(tmp_path, ["three"])
    assert result.returncode == 0, result.stdout + result.stderr
    check_loop("three", result)


@pytest.mark.parametrize("params, messages", [
    # positive feedback: t = -10 at dc
    ({"two_a0": -10}, [r"error: loop two has a low-frequency loop gain of (\S+), not a negative feedback above one"]),
    # a loop gain of 0.5 at dc, which never reaches one
    ({"two_a0": 0.5}, [r"error: loop two has a low-frequency loop gain of (\S+), not a negative feedback above one",
                       r"error: loop two never crosses unity loop gain"]),
    # a loop gain of 100 whose poles lie above the sweep, so it never falls to one
    ({"two_f1": 10e9, "two_f2": 10e9}, [r"error: loop two never crosses unity loop gain"]),
])
def test_a_loop_without_a_margin_fails(tmp_path, params, messages):
    result = run_loops(tmp_path, ["two"], **params)
    assert result.returncode != 0
    for message in messages:
        found = re.search(rf"^{message}$", result.stdout, re.M)
        assert found, f"no line matches {message!r} in:\n{result.stdout}"
        if found.groups():
            # the gain printed is that of the first point, 1 kHz
            gain = loop_gain("two", 1e3, {**PARAMS, **params}).real
            assert float(found.group(1)) == pytest.approx(gain, rel=1e-3)
    assert re.search(r"^error: a loop has no phase margin or is not a negative feedback$", result.stdout, re.M)


@pytest.mark.parametrize("names, paths", [
    (["nosuch"], ["xdut.xa"]),
    # a real loop looked for in the other block
    (["other"], ["xdut.xa"]),
])
def test_a_missing_probe_prints_an_ngspice_error_and_exits_non_zero(tmp_path, names, paths):
    # ngspice reports the missing source on stderr and runs on; the ctl then finds no unity
    # crossing, prints its own error and quits 1
    result = run_loops(tmp_path, names, paths)
    assert result.returncode != 0
    probe = f"v.{paths[0]}.vstab_{names[0]}"
    assert f"Error: no such device or model name {probe}" in result.stdout + result.stderr
    assert re.search(rf"^error: loop {names[0]} never crosses unity loop gain$", result.stdout, re.M)
    assert not re.search(r"^phase_margin", result.stdout, re.M)


def test_loops_after_an_analysis_in_the_same_control_block(tmp_path):
    # a .control block that runs an analysis before the include leaves that analysis's plot
    # current, as any bench may; every loop must still find its own path
    result = run_loops(tmp_path, ["two", "other"], extra="op")
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("two", "other"):
        check_loop(name, result)
