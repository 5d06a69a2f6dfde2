import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import post, rawfile, response, spectrum

RANGES_MHZ = (13.5, 27.0)
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
STYLES = {13.5: "-", 27.0: "--"}
RANGE_COLOURS = {13.5: "tab:blue", 27.0: "tab:orange"}
PLOTS = ("response", "flatness", "thd", "noise", "model")

THD_TONE_HZ = 1e6
THD_CYCLES = 3
THD_TOP_HZ = 10e6
NOISE_CORNER = "slow"
NOISE_TEMP_C = 85

# 640 x 400 pixels
FIGURE_INCHES = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    """An input that a plot needs is missing, unreadable or not this run's."""


def parse_where(text):
    # "slow fs_mhz=13.5 temp=85" and "slow fs_mhz=13.5 temp=85.0" name the same run
    words = text.split()
    if not words:
        return None
    settings = []
    others = []
    for word in words[1:]:
        name, equals, number = word.partition("=")
        try:
            value = float(number) if equals else None
        except ValueError:
            value = None
        if value is None:
            others.append(word)
        else:
            settings.append((name, value))
    return words[0], tuple(sorted(settings)), tuple(others)


def read_values(spec):
    path = spec / "values.csv"
    try:
        with path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"{path}: cannot read ({error})") from error
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise PlotError(f"{path}: no rows, or no row, where and value columns")

    values = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError) as error:
            raise PlotError(f"{path}: garbled value in row {row}") from error
        values.setdefault((row["row"], parse_where(row["where"] or "")), []).append(value)
    return values


def recorded(values, row, where):
    found = values.get((row, parse_where(where)))
    if not found or len(found) != 1:
        raise PlotError(f"values.csv holds no single {row} figure at {where}")
    return found[0]


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: cannot read the limits ({error})") from error
    limits = {row.get("name"): row for row in rows}
    for name, bound in (("flatness", "max"), ("stopband", "min"), ("thd", "max"), ("noise", "max"),
                        ("model_agreement", "max")):
        if bound not in limits.get(name, {}):
            raise PlotError(f"{path}: no {bound} for the row {name}")
    return limits


def run_folder(spec, bench, corner, fs_mhz, temp=None):
    # signoff run writes temp_85, signoff sim --at writes temp_85.0
    pattern = re.compile(rf"{re.escape(corner)}_fs_mhz_([-0-9.]+)(?:_temp_([-0-9.]+))?")
    wanted = spec / bench / (f"{corner}_fs_mhz_{fs_mhz:g}" + ("" if temp is None else f"_temp_{temp:g}"))
    matches = []
    for folder in sorted((spec / bench).glob(f"{corner}_fs_mhz_*")):
        found = pattern.fullmatch(folder.name)
        if not found or float(found.group(1)) != fs_mhz:
            continue
        if (found.group(2) is None) != (temp is None):
            continue
        if temp is None or float(found.group(2)) == temp:
            matches.append(folder)
    if len(matches) != 1:
        raise PlotError(f"{wanted}: {'missing' if not matches else 'more than one such'} run folder")
    return matches[0]


def read_raw(folder, name):
    path = folder / name
    if not path.is_file():
        raise PlotError(f"{path}: missing, the plot needs this raw file")
    return rawfile.read(path)


def check_agrees(row, computed, values, where):
    # a raw file that does not give its run's figure belongs to another run
    value = recorded(values, row, where)
    if not math.isclose(computed, value, rel_tol=1e-3, abs_tol=1e-3):
        raise PlotError(f"{row} at {where}: the raw file gives {computed:.4f}, values.csv {value:g}")


def rates(fs_mhz):
    fs = fs_mhz * 1e6
    return fs, fs / post.FS_OVER_FB


def corner_runs():
    # each corner in each range, as the values.csv where text names it, with fs and fb
    for corner in CORNERS:
        for fs_mhz in RANGES_MHZ:
            yield (corner, fs_mhz, f"{corner} fs_mhz={fs_mhz:g}", *rates(fs_mhz))


def band_with_edge(freq, values, fb):
    inside = freq < fb
    edge = np.interp(np.log(fb), np.log(freq), values)
    return np.append(freq[inside], fb), np.append(values[inside], edge)


def response_curves(spec, values):
    curves = []
    for corner, fs_mhz, where, fs, fb in corner_runs():
        folder = run_folder(spec, "response", corner, fs_mhz)
        data = read_raw(folder, "response.raw")
        figures = post.response_figures(data, fs, fb)
        check_agrees("flatness", figures["flatness_db"], values, where)
        check_agrees("stopband", figures["stopband_db"], values, where)

        freq = np.real(rawfile.vector(data, "frequency"))
        equalised = response.differential(data, "v(outp)", "v(outn)") * response.dac_sinc(freq, fs)
        gain = 20 * np.log10(np.abs(equalised))
        curves.append({"folder": folder, "corner": corner, "fs_mhz": fs_mhz, "fb": fb, "freq": freq,
                       "gain_db": gain - gain[0], "flatness_db": figures["flatness_db"],
                       "code": int(recorded(values, "trim_code", where))})
    return curves


def model_curves(spec, values):
    """Model against transistors from the model bench's model_response.csv of each run."""
    curves = []
    for corner, fs_mhz, where, fs, fb in corner_runs():
        path = run_folder(spec, "model", corner, fs_mhz) / "model_response.csv"
        try:
            with path.open(newline="") as handle:
                rows = [[float(row[name]) for name in ("frequency_hz", "model_db", "transistors_db")]
                        for row in csv.DictReader(handle)]
        except (OSError, KeyError, ValueError, TypeError) as error:
            raise PlotError(f"{path}: cannot read ({error})") from None
        if len(rows) < 10:
            raise PlotError(f"{path}: too few rows")
        table = np.array(rows)
        error_db = np.interp(np.log(fb), np.log(table[:, 0]), table[:, 1] - table[:, 2])
        check_agrees("model_agreement", error_db, values, where)
        curves.append({"corner": corner, "fs_mhz": fs_mhz, "fb": fb, "freq": table[:, 0],
                       "error_db": table[:, 1] - table[:, 2], "edge_db": error_db,
                       "code": int(recorded(values, "trim_code", where))})
    return curves


def thd_records(spec, values):
    records = []
    for fs_mhz in RANGES_MHZ:
        where = f"tt fs_mhz={fs_mhz:g}"
        folder = run_folder(spec, "thd", "tt", fs_mhz)
        data = read_raw(folder, "thd.raw")
        thd_db = post.thd_figures(data, THD_TONE_HZ, THD_CYCLES)["thd_db"]
        check_agrees("thd", thd_db, values, where)

        # the window of post.thd_figures: whole periods ending at the last sample
        time = np.real(rawfile.vector(data, "time"))
        output = np.real(response.differential(data, "v(outp)", "v(outn)"))
        common = np.real(rawfile.vector(data, "v(outp)") + rawfile.vector(data, "v(outn)")) / 2
        window = time >= time[-1] - THD_CYCLES / THD_TONE_HZ
        bin_hz = THD_TONE_HZ / THD_CYCLES
        bins = np.arange(1, int(round(THD_TOP_HZ / bin_hz)) + 1)
        amplitude = np.array([abs(spectrum.tone(time, output, k * bin_hz, cycles=k)) for k in bins])
        fundamental = amplitude[THD_CYCLES - 1]
        records.append({"folder": folder, "fs_mhz": fs_mhz, "freq": bins * bin_hz,
                        "level_dbc": 20 * np.log10(amplitude / fundamental), "thd_db": thd_db,
                        "common_v": float(np.mean(common[window]))})
    return records


def integrated_noise(freq, density):
    # as ngspice integrates it, the power density is a power law between neighbouring points
    power = density ** 2
    total = 0.0
    for index in range(len(freq) - 1):
        f1, f2 = freq[index], freq[index + 1]
        p1, p2 = power[index], power[index + 1]
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return math.sqrt(total)


def noise_curves(spec, values):
    curves = []
    for fs_mhz in RANGES_MHZ:
        where = f"{NOISE_CORNER} fs_mhz={fs_mhz:g} temp={NOISE_TEMP_C:g}"
        folder = run_folder(spec, "noise", NOISE_CORNER, fs_mhz, NOISE_TEMP_C)
        data = read_raw(folder, "noise.raw")
        freq = np.real(rawfile.vector(data, "frequency"))
        density = np.abs(rawfile.vector(data, "onoise_spectrum"))
        if len(freq) < 2 or np.any(np.diff(freq) <= 0) or np.any(density <= 0):
            raise PlotError(f"{folder / 'noise.raw'}: frequency not increasing or density not positive")
        total_uv = integrated_noise(freq, density) * 1e6
        check_agrees("noise", total_uv, values, where)
        curves.append({"folder": folder, "fs_mhz": fs_mhz, "fb": rates(fs_mhz)[1], "freq": freq, "density": density,
                       "total_uv": total_uv, "recorded_uv": recorded(values, "noise", where)})
    return curves


def source_line(bench, spec, runs, raw):
    corners = []
    rests = []
    for run in runs:
        corner, _, rest = run["folder"].name.partition("_fs_mhz_")
        corners += [corner] if corner not in corners else []
        rests += [rest] if rest not in rests else []

    def choice(words):
        return words[0] if len(words) == 1 else "{" + ",".join(words) + "}"
    return f"{bench} bench, {spec}/{bench}/{choice(corners)}_fs_mhz_{choice(rests)}/{raw}"


def new_figure(title, source):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=FIGURE_INCHES, dpi=DPI)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.19)
    axes.set_title(title, fontsize=10)
    figure.text(0.01, 0.01, source, fontsize=7, color="dimgrey")
    axes.tick_params(labelsize=8)
    axes.grid(True, color="0.88", linewidth=0.6)
    return figure, axes


def save(figure, path):
    from matplotlib import pyplot

    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    pyplot.close(figure)


def finish(figure, axes, path, xlim, ylim, xlabel, ylabel, **legend):
    """Limits, axis labels and legend in the datasheet's sizes, then the file."""
    axes.set_xlim(*xlim)
    axes.set_ylim(*ylim)
    axes.set_xlabel(xlabel, fontsize=9)
    axes.set_ylabel(ylabel, fontsize=9)
    axes.legend(fontsize=7, **legend)
    save(figure, path)


def plot_response(curves, limits, source, path):
    figure, axes = new_figure("Equalised response with the DAC sinc, after trim",
                              source_line("response", source, curves, "response.raw"))
    for curve in curves:
        keep = curve["freq"] <= 3.05 * curve["fb"]
        axes.plot(curve["freq"][keep] / curve["fb"], curve["gain_db"][keep], color=COLOURS[curve["corner"]],
                  linestyle=STYLES[curve["fs_mhz"]], linewidth=1,
                  label=f"{curve['corner']}, {curve['fs_mhz']:g} MS/s, code {curve['code']}")
    stopband = limits["stopband"]["min"]
    axes.plot([2.5, 3.0], [-stopband, -stopband], color="tab:green", linewidth=2.5,
              label=f"stopband limit, -{stopband:g} dB (sinc excluded)")
    finish(figure, axes, path, (0, 3), (-80, 6),
           "frequency / band edge fb", "gain against 100 kHz (dB)",
           loc="lower left")


def plot_flatness(curves, limits, source, path):
    figure, axes = new_figure("In-band gain with the DAC sinc, about each curve's mid-value",
                              source_line("response", source, curves, "response.raw"))
    for curve in curves:
        freq, gain = band_with_edge(curve["freq"], curve["gain_db"], curve["fb"])
        middle = (gain.max() + gain.min()) / 2
        axes.plot(freq / curve["fb"], gain - middle, color=COLOURS[curve["corner"]],
                  linestyle=STYLES[curve["fs_mhz"]], linewidth=1,
                  label=f"{curve['corner']}, {curve['fs_mhz']:g} MS/s: ±{curve['flatness_db']:.3f} dB")
    window = limits["flatness"]["max"]
    for level in (-window, window):
        axes.axhline(level, color="tab:green", linewidth=1.5)
    axes.text(0.02, window + 0.04, f"±{window:g} dB window", fontsize=7, color="tab:green")
    finish(figure, axes, path, (0, 1), (-1.0, 1.0),
           "frequency / band edge fb", "gain about the mid-value (dB)",
           loc="lower left", ncol=2)


def plot_thd(records, source, path):
    figure, axes = new_figure("Output spectrum at 1 MHz, 1 Vpp differential, tt",
                              source_line("thd", source, records, f"thd.raw, last {THD_CYCLES} periods"))
    floor = -140
    for offset, record in zip((-0.05, 0.05), records):
        label = f"{record['fs_mhz']:g} MS/s: THD {record['thd_db']:.1f} dB"
        axes.vlines(record["freq"] / 1e6 + offset, floor, record["level_dbc"], color=RANGE_COLOURS[record["fs_mhz"]],
                    linewidth=1.5, label=label)
    finish(figure, axes, path, (0, THD_TOP_HZ / 1e6 + 0.3), (floor, 5),
           "frequency (MHz), bins of 1/3 MHz", "level against the 1 MHz tone (dBc)",
           loc="upper right")


def plot_noise(curves, limits, source, path):
    figure, axes = new_figure(f"Differential output noise density, {NOISE_CORNER} corner at {NOISE_TEMP_C} C",
                              source_line("noise", source, curves, "noise.raw"))
    for curve in curves:
        label = (f"{curve['fs_mhz']:g} MS/s: {curve['recorded_uv']:.1f} µV rms to {curve['freq'][-1] / 1e6:.2f} MHz "
                 f"(fb {curve['fb'] / 1e6:.2f} MHz)")
        axes.loglog(curve["freq"] / 1e6, curve["density"] * 1e9, color=RANGE_COLOURS[curve["fs_mhz"]], linewidth=1.2,
                    label=label)
    for curve in curves:
        axes.axvline(curve["fb"] / 1e6, color=RANGE_COLOURS[curve["fs_mhz"]], linestyle=":", linewidth=1)
    finish(figure, axes, path, (1e-3, 12), (30, 2000),
           "frequency (MHz)", "output noise (nV/√Hz)",
           loc="upper right", title=f"limit {limits['noise']['max']:g} µV rms", title_fontsize=7)


def plot_model(curves, limits, source, path):
    figure, axes = new_figure("Model less transistors, equalised gain against 100 kHz",
                              f"model bench, {source}/model/{{tt,slow,fast}}_fs_mhz_{{13.5,27}}/model_response.csv")
    for curve in curves:
        axes.plot(curve["freq"] / curve["fb"], curve["error_db"], color=COLOURS[curve["corner"]],
                  linestyle=STYLES[curve["fs_mhz"]], linewidth=1,
                  label=f"{curve['corner']}, {curve['fs_mhz']:g} MS/s: {curve['edge_db']:+.3f} dB at fb")
    bound = limits["model_agreement"]["max"]
    for level in (-bound, bound):
        axes.axhline(level, color="tab:green", linewidth=1.5)
    axes.axvline(1.0, color="0.5", linewidth=0.8, linestyle=":")
    finish(figure, axes, path, (0, 1.5), (-0.5, 0.5),
           "frequency / band edge fb", "model less transistors (dB)",
           loc="lower left", ncol=2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the spec folder of a sign-off run")
    parser.add_argument("spec", type=Path, help="spec folder of a sign-off run, holding values.csv")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/dontdroop.limits.toml"))
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=list(PLOTS))
    arguments = parser.parse_args(argv)
    source = str(arguments.spec).rstrip("/")

    # every input is read and checked before any file is written
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("error: matplotlib is not installed (.venv/bin/pip install matplotlib)", file=sys.stderr)
        return 1
    try:
        values = read_values(arguments.spec)
        limits = read_limits(arguments.limits)
        curves = records = noise = None
        if "response" in arguments.plots or "flatness" in arguments.plots:
            curves = response_curves(arguments.spec, values)
        if "thd" in arguments.plots:
            records = thd_records(arguments.spec, values)
        if "noise" in arguments.plots:
            noise = noise_curves(arguments.spec, values)
        models = model_curves(arguments.spec, values) if "model" in arguments.plots else None
    except (PlotError, rawfile.RawFileError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    if "response" in arguments.plots:
        plot_response(curves, limits, source, arguments.out / "response.png")
    if "flatness" in arguments.plots:
        plot_flatness(curves, limits, source, arguments.out / "flatness.png")
    if curves is not None:
        for curve in curves:
            print(f"response {curve['corner']} {curve['fs_mhz']:g} MS/s: code {curve['code']}, "
                  f"flatness {curve['flatness_db']:.4f} dB")
    if records is not None:
        plot_thd(records, source, arguments.out / "thd.png")
        for record in records:
            print(f"thd tt {record['fs_mhz']:g} MS/s: thd {record['thd_db']:.4f} dB, "
                  f"output common mode {record['common_v']:.3f} V")
    if noise is not None:
        plot_noise(noise, limits, source, arguments.out / "noise.png")
        for curve in noise:
            print(f"noise {NOISE_CORNER} {NOISE_TEMP_C} C {curve['fs_mhz']:g} MS/s: {curve['total_uv']:.2f} uV "
                  f"from the density to {curve['freq'][-1] / 1e6:.3f} MHz, {curve['recorded_uv']:g} uV in values.csv")
    if models is not None:
        plot_model(models, limits, source, arguments.out / "model.png")
        for curve in models:
            print(f"model {curve['corner']} {curve['fs_mhz']:g} MS/s: code {curve['code']}, "
                  f"{curve['edge_db']:+.4f} dB at fb")
    for name in arguments.plots:
        print(f"wrote {arguments.out / (name + '.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
