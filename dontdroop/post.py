import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import rawfile, response, spectrum

FS_OVER_FB = 27 / 11
STOPBAND_TOP_HZ = 100e6
THD_LEVEL_FLOOR_VPP = 0.99


def _rates():
    text = os.environ.get("SIGNOFF_FS_MHZ")
    if text is None:
        raise SystemExit("error: SIGNOFF_FS_MHZ is not set")
    fs = float(text) * 1e6
    return fs, fs / FS_OVER_FB


def _run_dir():
    text = os.environ.get("SIGNOFF_DIR")
    if text is None:
        raise SystemExit("error: SIGNOFF_DIR is not set")
    return Path(text)


def response_figures(data, fs, fb):
    freq = np.real(rawfile.vector(data, "frequency"))
    h = response.differential(data, "v(outp)", "v(outn)")
    if response.swapped(freq, h):
        raise ValueError("the channel output is inverted at low frequency")
    return {"flatness_db": response.flatness_db(freq, h, fb, fs),
            "stopband_db": response.stopband_db(freq, h, 2.5 * fb, STOPBAND_TOP_HZ)}


def thd_figures(data, f0=1e6, cycles=3):
    # only the last cycles count, the start-up of the sine has to die away first
    time = np.real(rawfile.vector(data, "time"))
    output = np.real(response.differential(data, "v(outp)", "v(outn)"))
    window = time >= time[-1] - cycles / f0 - 0.1 / f0
    if np.count_nonzero(window) < 100:
        raise ValueError("the thd record holds too few points in its last cycles")
    level = 2 * abs(spectrum.tone(time, output, f0, cycles=cycles))
    if level < THD_LEVEL_FLOOR_VPP:
        raise ValueError(f"the thd record's output is {level:.4f} Vpp, below the {THD_LEVEL_FLOOR_VPP} Vpp "
                         "that the bench levels to")
    return {"thd_db": spectrum.thd_db(time[window], output[window], f0)}


def job_figures(data, fs):
    # the staircase repeats every 27 samples, the last repeat is analysed
    time = np.real(rawfile.vector(data, "time"))
    output = np.real(response.differential(data, "v(outp)", "v(outn)"))
    low = spectrum.tone(time, output, fs / 27, cycles=1)
    high = spectrum.tone(time, output, 10 * fs / 27, cycles=10)
    digital_ratio = 1.0
    return {"gain_db": 20 * math.log10(abs(high) / abs(low) / digital_ratio),
            "low_tone_v": abs(low), "high_tone_v": abs(high)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures computed from the raw files that the channel benches write")
    parser.add_argument("bench", choices=("response", "thd", "job"))
    arguments = parser.parse_args(argv)
    fs, fb = _rates()
    data = rawfile.read(_run_dir() / f"{arguments.bench}.raw")
    if arguments.bench == "response":
        figures = response_figures(data, fs, fb)
    elif arguments.bench == "thd":
        figures = thd_figures(data)
    else:
        figures = job_figures(data, fs)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"error: {name} is not finite")
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
