import re
from pathlib import Path

import numpy as np
import pytest

from dontdroop import rawfile, spectrum
from tests import ngspice_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "thd_level.cir"
TIMEOUT_S = 60

# the deck runs at code 2, which the levelling must keep
GAIN = 1.2 * (1 + 0.1 * 2)


def run_level(folder, extra="", **params):
    deck = ngspice_deck.set_params(DECK.read_text(), DECK.name, params)
    deck = deck.replace("\n.control\n", f"\n{extra}\n.control\n")
    return ngspice_deck.run(folder, "thd_level.cir", deck, TIMEOUT_S)


def stage_vpp(drive, saturation=100.0, clip=100.0):
    """Twice the fundamental's peak of the deck's stage for a sine of drive per side."""
    phase = 2 * np.pi * np.arange(4096) / 4096
    vin = 2 * drive * np.sin(phase)
    out = np.clip(saturation * np.tanh(GAIN * vin / saturation), -clip, clip)
    return 2 * abs(2 * np.mean(out * np.exp(-1j * phase)))


def passes(text):
    found = re.findall(r"^level pass (\d) drive (\S+) V output (\S+) Vpp$", text, re.M)
    return [(int(n), float(drive), float(vpp)) for n, drive, vpp in found]


def output_vpp(text):
    found = re.findall(r"^output_vpp = (\S+)$", text, re.M)
    assert len(found) == 1, f"expected one output_vpp line in:\n{text}"
    return float(found[0])


def raw_vpp(folder):
    data = rawfile.read(folder / "level.raw")
    time = np.real(rawfile.vector(data, "time"))
    output = np.real(rawfile.vector(data, "v(outp)") - rawfile.vector(data, "v(outn)"))
    return 2 * abs(spectrum.tone(time, output, 1e6, cycles=3))


def test_stage_model():
    assert stage_vpp(0.25 / GAIN) == pytest.approx(1.0, rel=1e-4)
    assert stage_vpp(0.25 / GAIN, saturation=1.5) == pytest.approx(0.972, abs=0.002)
    assert stage_vpp(1.0, clip=0.35) < 0.99


def test_linear_stage_takes_one_pass(tmp_path):
    result = run_level(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(re.search(r"^level ac gain (\S+) at 1 MHz$", result.stdout, re.M).group(1)) == \
        pytest.approx(GAIN, rel=1e-4)

    steps = passes(result.stdout)
    assert len(steps) == 1
    assert steps[0][1] == pytest.approx(0.25 / GAIN, rel=1e-4)
    assert output_vpp(result.stdout) == pytest.approx(1.0, abs=0.001)
    assert raw_vpp(tmp_path) == pytest.approx(1.0, abs=0.001)


@pytest.mark.parametrize("saturation, first_vpp, count", [(4.5, 0.9969, 1), (3.0, 0.9931, 2)])
def test_second_pass_only_beyond_half_a_percent(tmp_path, saturation, first_vpp, count):
    result = run_level(tmp_path, saturation=saturation)
    assert result.returncode == 0, result.stdout + result.stderr
    steps = passes(result.stdout)
    assert steps[0][2] == pytest.approx(first_vpp, abs=2e-4)
    assert len(steps) == count
    assert output_vpp(result.stdout) == pytest.approx(1.0, abs=0.005)


def test_compressing_stage_is_levelled_by_a_second_pass(tmp_path):
    result = run_level(tmp_path, saturation=1.5)
    assert result.returncode == 0, result.stdout + result.stderr

    steps = passes(result.stdout)
    assert [n for n, _, _ in steps] == [1, 2]
    for _, drive, vpp in steps:
        assert vpp == pytest.approx(stage_vpp(drive, saturation=1.5), rel=1e-3)
    assert steps[0][2] == pytest.approx(0.972, abs=0.002)
    assert steps[1][1] == pytest.approx(steps[0][1] / steps[0][2], rel=1e-4)

    # the raw file must hold the second pass, not the first
    final = output_vpp(result.stdout)
    assert final == pytest.approx(1.0, abs=0.005)
    assert final == pytest.approx(steps[1][2], rel=1e-5)
    assert raw_vpp(tmp_path) == pytest.approx(final, rel=1e-3)


@pytest.mark.parametrize("ac_scale, first_vpp", [(2, 0.5), (0.5, 2.0)])
def test_gain_error_of_two_is_corrected_by_the_transient(tmp_path, ac_scale, first_vpp):
    result = run_level(tmp_path, ac_scale=ac_scale)
    assert result.returncode == 0, result.stdout + result.stderr

    steps = passes(result.stdout)
    assert len(steps) == 2
    assert steps[0][2] == pytest.approx(first_vpp, rel=1e-3)
    assert steps[1][1] == pytest.approx(0.25 / GAIN, rel=1e-3)
    assert output_vpp(result.stdout) == pytest.approx(1.0, abs=0.005)
    assert raw_vpp(tmp_path) == pytest.approx(1.0, abs=0.005)


def test_clipping_stage_fails_below_the_floor(tmp_path):
    result = run_level(tmp_path, clip=0.35)
    assert result.returncode != 0

    steps = passes(result.stdout)
    assert len(steps) == 2
    final = output_vpp(result.stdout)
    assert final == pytest.approx(stage_vpp(steps[1][1], clip=0.35), rel=1e-3)
    assert final < 0.99
    assert re.search(r"^error: output_vpp \S+ is below 0.99 ", result.stdout, re.M)
    assert not (tmp_path / "level.raw").exists()


@pytest.mark.parametrize("case, params, extra, message", [
    ("no ac magnitude", {"ac_scale": 0}, "", "error: thd level ac run gave no gain"),
    ("failed operating point", {}, "vclash clash 0 1\nvclash2 clash 0 2",
     "error: thd level ac run gave no gain"),
    ("aborted first transient", {"fault_drive": 0}, "", "error: thd level transient at drive"),
    ("aborted second transient", {"saturation": 1.5, "fault_drive": 0.175}, "",
     "error: thd level transient at drive 0.178"),
    ("ac and transient far apart", {"ac_scale": 8}, "", "beyond a factor of 4"),
])
def test_a_broken_run_fails_without_a_level(tmp_path, case, params, extra, message):
    result = run_level(tmp_path, extra, **params)
    assert result.returncode != 0, case
    assert message in result.stdout, result.stdout
    assert "output_vpp =" not in result.stdout
    assert not (tmp_path / "level.raw").exists()
