import shutil
from pathlib import Path

import pytest

from dontdroop import crossings
from dontdroop.crossings import CrossingLogError

CASES = Path(__file__).parent / "cases" / "crossings"
BIAS = CASES / "slow_hot" / "bias"
RESPONSE = CASES / "slow_hot" / "response"

TABLE = """\
========  ======================  ================  ===========
crossing  bench                   figure            value
========  ======================  ================  ===========
slow_hot  bias                    core_ua_code0     10.6012
slow_hot  bias                    core_ua_code15    21.9242
slow_hot  bias                    core_ua_code7     15.4938
slow_hot  bias                    supply_ua         109.479
slow_hot  bias                    tail_v            1.29956
slow_hot  bias                    ncas_v            1.58655
slow_hot  bias                    pcas_v            0.828443
slow_hot  bias                    vcm_v             1.8905
slow_hot  bias                    bias_v_range0     1.28214
slow_hot  bias                    startup_fraction  2.40742E-08
slow_hot  bias                    bias_v_range1     1.28214
slow_hot  response (fs_mhz=13.5)  trim_code         15
slow_hot  response (fs_mhz=13.5)  flatness_db       2.2346
slow_hot  response (fs_mhz=13.5)  stopband_db       36.5817
slow_hot  response (fs_mhz=27)    trim_code         15
slow_hot  response (fs_mhz=27)    flatness_db       2.7964
slow_hot  response (fs_mhz=27)    stopband_db       39.8922
========  ======================  ================  ==========="""


def copy_case(tmp_path, case=BIAS):
    folder = tmp_path / "slow_hot" / case.name
    shutil.copytree(case, folder)
    return folder


def test_known_logs_give_the_known_table():
    runs = crossings.collect([BIAS, RESPONSE])
    assert [run.status for run in runs] == [0, 1]
    text = crossings.render(runs)
    assert text.endswith(TABLE + "\n")
    assert "   signoff sim crossings/crossings.toml bias --corner slow_hot" in text
    assert "- slow_hot, response: status 1" in text
    assert "Every run exited" not in text


def test_figures_keep_their_printed_text_and_order():
    run = crossings.read_run(BIAS)
    assert run.crossing == "slow_hot" and run.bench == "bias"
    assert run.rows[2] == ("bias", "core_ua_code7", "15.4938")
    assert [row[1] for row in run.rows[:4]] == ["core_ua_code0", "core_ua_code15", "core_ua_code7",
                                                "supply_ua"]


def test_a_missing_log_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "spec" / "bias" / "slow_hot" / "run.log").unlink()
    with pytest.raises(CrossingLogError, match="cannot be read"):
        crossings.read_run(folder)


def test_a_missing_run_folder_fails(tmp_path):
    folder = copy_case(tmp_path)
    shutil.rmtree(folder / "spec")
    with pytest.raises(CrossingLogError, match="no run of bias"):
        crossings.read_run(folder)


@pytest.mark.parametrize("old, new, message", [
    ("core_ua_code7 = 15.4938", "core_ua_code7 = 15.49.38", "not a number"),
    ("core_ua_code7 = 15.4938", "core_ua_code7 = nan", "is nan"),
    ("core_ua_code7 = 15.4938", "core_ua_code7 = ", "not a number"),
    ("core_ua_code7 = 15.4938", "error: the op did not find the running core", "running core"),
    ("Note: Simulation executed from .control section", "", "ends before"),
])
def test_a_garbled_log_fails(tmp_path, old, new, message):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "bias" / "slow_hot" / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    with pytest.raises(CrossingLogError, match=message):
        crossings.read_run(folder)


def test_a_log_without_figures_fails(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "bias" / "slow_hot" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if " = " not in line or line.startswith("Doing")))
    with pytest.raises(CrossingLogError, match="prints no figure"):
        crossings.read_run(folder)


def test_a_point_of_another_corner_fails(tmp_path):
    folder = copy_case(tmp_path)
    spec = folder / "spec" / "bias"
    (spec / "slow_hot").rename(spec / "fast_cold")
    with pytest.raises(CrossingLogError, match="not a run at slow_hot"):
        crossings.read_run(folder)


def test_the_page_keeps_its_text_and_names_a_failed_run(tmp_path):
    good = copy_case(tmp_path)
    bad = copy_case(tmp_path, RESPONSE)
    doc = tmp_path / "crossings.rst"
    doc.write_text("Corner crossings\n================\n\nHand text.\n\n" + crossings.MARKER + "\nold table\n")

    assert crossings.main(["--doc", str(doc), str(good), str(bad)]) == 1
    text = doc.read_text()
    assert text.startswith("Corner crossings\n================\n\nHand text.\n\n" + crossings.MARKER)
    assert "old table" not in text
    assert "- slow_hot, response: status 1" in text
    assert "slow_hot  bias" in text


def test_an_unreadable_run_is_listed_and_fails(tmp_path):
    good = copy_case(tmp_path)
    doc = tmp_path / "crossings.rst"
    assert crossings.main(["--doc", str(doc), str(good), str(tmp_path / "slow_hot" / "cmfb")]) == 1
    text = doc.read_text()
    assert "- slow_hot, cmfb:" in text and "cannot be read" in text
    assert crossings.main(["--doc", str(doc), str(good)]) == 0
    assert "Every run exited with status 0 and left a complete log." in doc.read_text()


def test_a_page_without_the_marker_is_left_alone(tmp_path):
    doc = tmp_path / "crossings.rst"
    doc.write_text("Corner crossings\n================\n\nHand text only.\n")
    assert crossings.main(["--doc", str(doc), str(BIAS)]) == 1
    assert doc.read_text() == "Corner crossings\n================\n\nHand text only.\n"
