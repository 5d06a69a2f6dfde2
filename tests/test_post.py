import numpy as np
import pytest

from dontdroop import fit, ideal, post
from dontdroop.rawfile import RawFileError

FB = 11e6
FS = 27e6


def ac_data(h, freq):
    # the channel response split into two sides around a common mode
    return {"frequency": freq.astype(complex), "v(outp)": h / 2, "v(outn)": -h / 2}


def test_response_figures_on_the_ideal_cascade():
    freq = np.geomspace(1e5, 1e8, 1201)
    h = ideal.cascade(freq, FB, fit.COEFFICIENTS)
    figures = post.response_figures(ac_data(h, freq), FS, FB)
    assert 0.2 < figures["flatness_db"] < 0.3
    assert figures["stopband_db"] > 33


def test_response_figures_catch_a_swapped_output_pair():
    freq = np.geomspace(1e5, 1e8, 601)
    h = ideal.cascade(freq, FB, fit.COEFFICIENTS)
    with pytest.raises(ValueError, match="inverted"):
        post.response_figures(ac_data(-h, freq), FS, FB)


def test_response_figures_need_both_outputs():
    freq = np.geomspace(1e5, 1e8, 601)
    data = ac_data(ideal.cascade(freq, FB, fit.COEFFICIENTS), freq)
    del data["v(outn)"]
    with pytest.raises(RawFileError):
        post.response_figures(data, FS, FB)


def tran_data(time, output):
    return {"time": time, "v(outp)": 1.75 + output / 2, "v(outn)": 1.75 - output / 2}


def uneven_time(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * stop / time[-1]


def test_thd_ignores_the_start_up_and_reads_the_harmonic():
    time = uneven_time(6e-6, 12000)
    sine = 0.5 * np.sin(2 * np.pi * 1e6 * time) + 0.005 * np.sin(2 * np.pi * 3e6 * time)
    start_up = 0.3 * np.exp(-time / 0.2e-6)
    figures = post.thd_figures(tran_data(time, sine + start_up))
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.2)


@pytest.mark.parametrize("peak, levelled", [(0.496, True), (0.47, False), (0.25, False)])
def test_thd_holds_the_record_to_the_level(peak, levelled):
    time = uneven_time(6e-6, 12000)
    sine = peak * np.sin(2 * np.pi * 1e6 * time) + 0.01 * peak * np.sin(2 * np.pi * 3e6 * time)
    if levelled:
        assert post.thd_figures(tran_data(time, sine))["thd_db"] == pytest.approx(-40.0, abs=0.05)
    else:
        with pytest.raises(ValueError, match="Vpp"):
            post.thd_figures(tran_data(time, sine))


def test_thd_refuses_a_short_record():
    time = np.linspace(0, 2e-6, 50)
    with pytest.raises(ValueError):
        post.thd_figures(tran_data(time, np.sin(2 * np.pi * 1e6 * time)))


def test_job_gain_compares_the_high_tone_with_the_low_tone():
    fs = 13.5e6
    time = uneven_time(4 * 27 / fs, 20000)
    low = 0.25 * np.sin(2 * np.pi * fs / 27 * time)
    high = 0.25 * 10 ** (-1.0 / 20) * np.sin(2 * np.pi * 10 * fs / 27 * time + 0.4)
    figures = post.job_figures(tran_data(time, low + high), fs)
    assert figures["gain_db"] == pytest.approx(-1.0, abs=0.02)
    swapped = post.job_figures(tran_data(time, 10 ** (-1.0 / 20) * low + high * 10 ** (1.0 / 20)), fs)
    assert swapped["gain_db"] == pytest.approx(+1.0, abs=0.02)


def test_main_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FS_MHZ", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    with pytest.raises(SystemExit):
        post.main(["response"])


def test_main_fails_on_a_missing_raw_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_FS_MHZ", "27")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RawFileError):
        post.main(["response"])


def test_job_gain_reads_the_last_repeat_alone():
    fs = 13.5e6
    time = uneven_time(3 * 27 / fs, 15000)
    settled = time >= 2 * 27 / fs
    low = 0.25 * np.sin(2 * np.pi * fs / 27 * time)
    high = np.where(settled, 0.25, 0.5) * np.sin(2 * np.pi * 10 * fs / 27 * time)
    assert post.job_figures(tran_data(time, low + high), fs)["gain_db"] == pytest.approx(0.0, abs=0.02)
