import numpy as np
import pytest

from dontdroop import spectrum

F0 = 1e6


def jittered_time(cycles, per_cycle=400, seed=3):
    # non-uniform steps between 0.2 and 1.8 of the mean, as ngspice's step control gives
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, int(cycles * per_cycle)) / (per_cycle * F0)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * (cycles / F0) / time[-1]


def test_tone_amplitude_and_phase():
    time = jittered_time(5)
    signal = 0.3 + 0.8 * np.cos(2 * np.pi * F0 * time + 0.7) + 0.2 * np.sin(2 * np.pi * 3 * F0 * time)
    amplitude = spectrum.tone(time, signal, F0)
    assert abs(amplitude) == pytest.approx(0.8, rel=1e-4)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=1e-4)
    third = spectrum.tone(time, signal, 3 * F0)
    assert abs(third) == pytest.approx(0.2, rel=1e-3)
    assert np.angle(third) == pytest.approx(-np.pi / 2, abs=1e-3)


def test_tone_uses_the_end_of_the_record():
    time = jittered_time(6)
    signal = np.where(time < 0.9 / F0, 0.0, 1.0) * np.cos(2 * np.pi * F0 * time)
    assert abs(spectrum.tone(time, signal, F0, cycles=5)) == pytest.approx(1.0, rel=1e-4)
    assert 0.8 < abs(spectrum.tone(time, signal, F0, cycles=6)) < 0.9


def test_tone_too_many_cycles_raises():
    time = jittered_time(3)
    signal = np.cos(2 * np.pi * F0 * time)
    with pytest.raises(ValueError):
        spectrum.tone(time, signal, F0, cycles=4)
    with pytest.raises(ValueError):
        spectrum.tone(time, signal, F0, cycles=0)
    with pytest.raises(ValueError):
        spectrum.tone(time[:100], signal[:100], F0)


def test_thd_third_harmonic():
    time = jittered_time(5)
    signal = np.sin(2 * np.pi * F0 * time) + 0.01 * np.sin(2 * np.pi * 3 * F0 * time + 0.4)
    assert spectrum.thd_db(time, signal, F0) == pytest.approx(-40.0, abs=0.1)


def test_thd_sums_harmonic_powers():
    time = jittered_time(5)
    phase = 2 * np.pi * F0 * time
    signal = np.sin(phase) + 0.01 * np.sin(2 * phase) + 0.01 * np.cos(9 * phase)
    assert spectrum.thd_db(time, signal, F0) == pytest.approx(-40.0 + 10 * np.log10(2), abs=0.1)
    assert spectrum.thd_db(time, signal, F0, harmonics=8) == pytest.approx(-40.0, abs=0.1)


def test_thd_pure_sine():
    time = jittered_time(5)
    assert spectrum.thd_db(time, 0.5 * np.sin(2 * np.pi * F0 * time), F0) < -80


def test_thd_skips_the_start():
    # 5.5 cycles, the first half cycle clipped hard
    time = jittered_time(5.5)
    signal = np.sin(2 * np.pi * F0 * time) + 0.01 * np.sin(2 * np.pi * 3 * F0 * time)
    signal = np.where(time < 0.5 / F0, np.clip(signal, -0.2, 0.2), signal)
    assert spectrum.thd_db(time, signal, F0) == pytest.approx(-40.0, abs=0.1)


def test_thd_short_record_raises():
    time = jittered_time(1.9)
    with pytest.raises(ValueError):
        spectrum.thd_db(time, np.sin(2 * np.pi * F0 * time), F0)


def test_bad_records_raise():
    time = jittered_time(3)
    signal = np.sin(2 * np.pi * F0 * time)
    broken = signal.copy()
    broken[50] = np.nan
    with pytest.raises(ValueError):
        spectrum.thd_db(time, broken, F0)
    with pytest.raises(ValueError):
        spectrum.tone(time[::-1], signal, F0)
    with pytest.raises(ValueError):
        spectrum.tone(time, signal[:-1], F0)
    with pytest.raises(ValueError):
        spectrum.thd_db(time, np.zeros_like(time), F0)


@pytest.mark.parametrize("sign", [1, -1])
def test_peak(sign):
    time = np.linspace(0, 1e-6, 101)
    signal = np.zeros_like(time)
    signal[10] = 5.0
    signal[60] = sign * 2.0
    signal[80] = -sign * 1.5
    assert spectrum.peak(time, signal) == 5.0
    assert spectrum.peak(time, signal, start=0.5e-6) == 2.0
    with pytest.raises(ValueError):
        spectrum.peak(time, signal, start=2e-6)
