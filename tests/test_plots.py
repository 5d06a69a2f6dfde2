import csv

import numpy as np
import pytest

from dontdroop import plots

# band-edge error of each run, all different so that a swapped corner or range shows
EDGE_DB = {("tt", 13.5): -0.025, ("tt", 27.0): -0.041, ("slow", 13.5): -0.015,
           ("slow", 27.0): -0.032, ("fast", 13.5): -0.047, ("fast", 27.0): 0.060}


def write_values(spec, rows):
    spec.mkdir(parents=True, exist_ok=True)
    with (spec / "values.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(rows)


def write_model_run(spec, corner, fs_mhz, edge_db, text=None):
    """A model_response.csv whose error, model less transistors, rises in proportion to frequency
    and reaches edge_db at fb."""
    folder = spec / "model" / f"{corner}_fs_mhz_{fs_mhz:g}"
    folder.mkdir(parents=True)
    path = folder / "model_response.csv"
    if text is not None:
        path.write_text(text)
        return
    fb = fs_mhz * 1e6 / plots.post.FS_OVER_FB
    freq = np.geomspace(1e5, 1.5 * fb, 40)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "model_db", "transistors_db"])
        for f in freq:
            writer.writerow([f, 1.0 + edge_db * f / fb, 1.0])


def model_spec(tmp_path, recorded=EDGE_DB):
    spec = tmp_path / "spec"
    rows = []
    for (corner, fs_mhz), edge_db in EDGE_DB.items():
        write_model_run(spec, corner, fs_mhz, edge_db)
        where = f"{corner} fs_mhz={fs_mhz:g}"
        rows.append(["model_agreement", where, recorded[(corner, fs_mhz)], "dB", "schematic"])
        rows.append(["trim_code", where, 6, "", "schematic"])
    write_values(spec, rows)
    return spec


def test_model_curves_give_each_runs_band_edge_error(tmp_path):
    spec = model_spec(tmp_path)
    curves = plots.model_curves(spec, plots.read_values(spec))
    assert len(curves) == 6
    for curve in curves:
        assert curve["edge_db"] == pytest.approx(EDGE_DB[(curve["corner"], curve["fs_mhz"])], abs=1e-4)


@pytest.mark.parametrize("changed", [("tt", 13.5), ("fast", 27.0)])
def test_model_curves_refuse_another_runs_figure(tmp_path, changed):
    # twice the error, or a sign turned, in the values of one run
    recorded = dict(EDGE_DB)
    recorded[changed] = -recorded[changed] if changed == ("fast", 27.0) else 2 * recorded[changed]
    spec = model_spec(tmp_path, recorded)
    with pytest.raises(plots.PlotError, match="model_agreement"):
        plots.model_curves(spec, plots.read_values(spec))


def test_model_curves_swapped_ranges_fail(tmp_path):
    # the two ranges' figures of one corner exchanged
    recorded = dict(EDGE_DB)
    recorded[("slow", 13.5)], recorded[("slow", 27.0)] = EDGE_DB[("slow", 27.0)], EDGE_DB[("slow", 13.5)]
    spec = model_spec(tmp_path, recorded)
    with pytest.raises(plots.PlotError):
        plots.model_curves(spec, plots.read_values(spec))


@pytest.mark.parametrize("text", ["frequency_hz,model_db,transistors_db\n1e5,x,1.0\n",
                                  "frequency_hz,model_db\n1e5,1.0\n2e5,1.0\n",
                                  "frequency_hz,model_db,transistors_db\n1e5,1.0,1.0\n"])
def test_a_garbled_model_response_fails(tmp_path, text):
    spec = tmp_path / "spec"
    rows = []
    for (corner, fs_mhz), edge_db in EDGE_DB.items():
        write_model_run(spec, corner, fs_mhz, edge_db, text if (corner, fs_mhz) == ("tt", 13.5) else None)
        where = f"{corner} fs_mhz={fs_mhz:g}"
        rows += [["model_agreement", where, edge_db, "dB", "schematic"], ["trim_code", where, 6, "", "schematic"]]
    write_values(spec, rows)
    with pytest.raises(plots.PlotError, match="model_response.csv"):
        plots.model_curves(spec, plots.read_values(spec))


def test_a_missing_model_run_fails(tmp_path):
    spec = model_spec(tmp_path)
    (spec / "model" / "fast_fs_mhz_27" / "model_response.csv").unlink()
    with pytest.raises(plots.PlotError, match="model_response.csv"):
        plots.model_curves(spec, plots.read_values(spec))


def test_run_folder_reads_either_temperature_spelling(tmp_path):
    spec = tmp_path / "spec"
    (spec / "noise" / "slow_fs_mhz_13.5_temp_85").mkdir(parents=True)
    (spec / "noise" / "slow_fs_mhz_27_temp_85.0").mkdir(parents=True)
    assert plots.run_folder(spec, "noise", "slow", 13.5, 85).name == "slow_fs_mhz_13.5_temp_85"
    assert plots.run_folder(spec, "noise", "slow", 27.0, 85).name == "slow_fs_mhz_27_temp_85.0"
    with pytest.raises(plots.PlotError, match="missing"):
        plots.run_folder(spec, "noise", "slow", 13.5)
    (spec / "noise" / "slow_fs_mhz_13.5_temp_85.0").mkdir()
    with pytest.raises(plots.PlotError, match="more than one"):
        plots.run_folder(spec, "noise", "slow", 13.5, 85)


def test_values_with_a_garbled_figure_or_no_columns_fail(tmp_path):
    spec = tmp_path / "spec"
    write_values(spec, [["noise", "slow fs_mhz=13.5 temp=85", "lots", "uV", "schematic"]])
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.read_values(spec)
    (spec / "values.csv").write_text("name,value\nnoise,1\n")
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_values(spec)
    (spec / "values.csv").unlink()
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_values(spec)


def test_recorded_wants_exactly_one_figure(tmp_path):
    spec = tmp_path / "spec"
    write_values(spec, [["noise", "slow fs_mhz=13.5 temp=85", 261.4, "uV", "schematic"],
                        ["stability", "tt fs_mhz=27", 63.1, "deg", "schematic"],
                        ["stability", "tt fs_mhz=27", 49.6, "deg", "schematic"]])
    values = plots.read_values(spec)
    assert plots.recorded(values, "noise", "slow fs_mhz=13.5 temp=85.0") == 261.4
    with pytest.raises(plots.PlotError, match="no single"):
        plots.recorded(values, "noise", "slow fs_mhz=27 temp=85")
    with pytest.raises(plots.PlotError, match="no single"):
        plots.recorded(values, "stability", "tt fs_mhz=27")


def test_limits_without_a_plotted_bound_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "flatness"\nmax = 0.6\n')
    with pytest.raises(plots.PlotError, match="stopband"):
        plots.read_limits(path)
