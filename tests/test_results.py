import shutil
from pathlib import Path

import pytest

from dontdroop import results
from dontdroop.results import ResultsError

CASE = Path(__file__).parent / "cases" / "results"
CONFIG = CASE / "signoff" / "channel.toml"
SPEC = CASE / "spec"


def rows_of(text):
    # list-table rows as lists of cells
    rows, current = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows.append(current)
        elif line.startswith("     - ") or line == "     -":
            current.append(line[7:])
    return {row[0]: row[1:] for row in rows}


def copy_case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case" / "signoff" / "channel.toml", tmp_path / "case" / "spec"


def test_locked_rows_come_from_the_included_file():
    rows = results.read_rows(CONFIG)
    assert [(row.name, row.locked) for row in rows] == [
        ("flatness", True), ("stopband", True), ("trim_code", True),
        ("ratio", False), ("thd_cold", False), ("settle", False)]


def test_worst_of_each_corner_and_range():
    table = rows_of(results.page(CONFIG, SPEC, "a test run", "Results"))
    assert table["flatness"] == ["at most 0.6 dB", "0.31 / 0.42", "0.5 / 0.45", "", "met"]
    assert table["stopband"][1:3] == ["33.1 / 31.2", ""]
    assert table["trim_code"][1:4] == ["7 / 7", "", "1 to 2 (at 13.5 MS/s)"]


def test_both_bounds_pick_the_value_nearest_either():
    table = rows_of(results.page(CONFIG, SPEC, "a test run", "Results"))
    assert table["ratio"][:3] == ["0.9 to 1.1", "0.95", "1.08"]


def test_settings_and_single_range_are_named():
    table = rows_of(results.page(CONFIG, SPEC, "a test run", "Results"))
    assert table["thd_cold (temp = -20)"][3] == "-47.8 / -52.4"
    assert table["settle"][1] == "0.76 (at 27 MS/s)"


def test_page_names_the_run():
    text = results.page(CONFIG, SPEC, "a clean-clone run of commit abc1234", "Results")
    assert "a clean-clone run of commit abc1234" in text
    assert text.index("Rows of the specification") < text.index("Rows of the project's own")


def test_missing_values_fail(tmp_path):
    config, spec = copy_case(tmp_path)
    (spec / "values.csv").unlink()
    with pytest.raises(ResultsError, match="cannot be read"):
        results.page(config, spec, "run", "Results")


@pytest.mark.parametrize("name, old, new, message", [
    ("values.csv", "0.76,us", "0.7x6,us", "not a number"),
    ("values.csv", "tt fs_mhz=27,0.76", "tt fs_mhz27,0.76", "settings"),
    ("values.csv", "row,where", "row,place", "header"),
    ("table.md", "| range change | at most 20 | 0.76 | us | tt fs_mhz=27 | 0.76 | 0.76 | met on the schematic |\n", "",
     "no row"),
])
def test_garbled_input_fails(tmp_path, name, old, new, message):
    config, spec = copy_case(tmp_path)
    text = (spec / name).read_text()
    assert old in text
    (spec / name).write_text(text.replace(old, new))
    with pytest.raises(ResultsError, match=message):
        results.page(config, spec, "run", "Results")


def test_unknown_row_fails(tmp_path):
    config, spec = copy_case(tmp_path)
    with open(spec / "values.csv", "a") as stream:
        stream.write("noise,slow,245.3,uV,extracted\n")
    with pytest.raises(ResultsError, match="not in"):
        results.page(config, spec, "run", "Results")


def test_command_writes_the_page(tmp_path):
    out = tmp_path / "doc" / "results.rst"
    assert results.main([str(CONFIG), str(SPEC), "--run", "a test run", "--out", str(out)]) == 0
    assert out.read_text().startswith("Results\n=======\n")
    with pytest.raises(SystemExit, match="error"):
        results.main([str(CONFIG), str(tmp_path / "nothing"), "--run", "a test run", "--out", str(out)])


def test_rows_can_be_chosen():
    table = rows_of(results.page(CONFIG, SPEC, "run", "Results", only=["stopband", "settle"]))
    assert sorted(set(table) - {"row"}) == ["settle", "stopband"]
    with pytest.raises(ResultsError, match="no rows"):
        results.page(CONFIG, SPEC, "run", "Results", only=["noise"])


def test_samples_give_their_worst():
    rows = results.read_rows(CONFIG)
    values = results.read_values(SPEC / "values.csv")
    assert results.parse_where("tt fs_mhz=27 sample 12") == ("tt", {"fs_mhz": "27", "sample": "12"})
    sampled = [results.Value("tt", {"fs_mhz": "27", "sample": str(number)}, value)
               for number, value in enumerate([34.0, 31.5, 36.0], 1)]
    stopband = next(row for row in rows if row.name == "stopband")
    assert results.cell_text(stopband, sampled) == "31.5 (at 27 MS/s)"
    assert results.settings_text(sampled) == ""
    assert values["stopband"][0].point == {"fs_mhz": "13.5"}
