from pathlib import Path

import numpy as np
import pytest

from dontdroop.rawfile import RawFileError, read, vector

CASES = Path(__file__).parent / "cases"
CORNER = 1 / (2 * np.pi * 1e3 * 159.155e-12)


def rc(freq):
    return 1 / (1 + 1j * freq / CORNER)


@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_ac_ascii.raw"])
def test_ac_matches_rc(name):
    data = read(CASES / name)
    freq = data["frequency"]
    assert freq.dtype == float
    assert len(freq) == 16
    assert freq[0] == pytest.approx(1e4)
    assert freq[-1] == pytest.approx(1e7)
    np.testing.assert_allclose(data["v(outp)"], rc(freq), rtol=1e-5)
    np.testing.assert_allclose(data["v(outn)"], -rc(freq), rtol=1e-5)
    np.testing.assert_allclose(data["i(vin)"], -(1 - rc(freq)) / 1e3, rtol=1e-5)


@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_tran_ascii.raw"])
def test_tran_matches_source(name):
    data = read(CASES / name)
    time = data["time"]
    assert data["v(inp)"].dtype == float
    assert time[0] == 0
    assert time[-1] == pytest.approx(2e-6)
    np.testing.assert_allclose(data["v(inp)"], np.sin(2 * np.pi * 1e6 * time), atol=1e-9)
    np.testing.assert_allclose(data["v(inn)"], -data["v(inp)"], atol=1e-12)


def test_binary_and_ascii_agree():
    for analysis in ("ac", "tran"):
        binary = read(CASES / f"rc_{analysis}_binary.raw")
        ascii_ = read(CASES / f"rc_{analysis}_ascii.raw")
        assert list(binary) == list(ascii_)
        for key in binary:
            np.testing.assert_allclose(binary[key], ascii_[key], rtol=1e-12, atol=1e-15)


def test_multiple_plots_binary():
    first = read(CASES / "rc_multi_binary.raw")
    assert "frequency" in first and "time" not in first
    assert read(CASES / "rc_multi_binary.raw", plot=0).keys() == first.keys()
    second = read(CASES / "rc_multi_binary.raw", plot=1)
    assert "time" in second and "frequency" not in second
    np.testing.assert_allclose(first["v(outp)"], rc(first["frequency"]), rtol=1e-5)
    np.testing.assert_allclose(second["v(inp)"], np.sin(2 * np.pi * 1e6 * second["time"]), atol=1e-9)
    with pytest.raises(RawFileError):
        read(CASES / "rc_multi_binary.raw", plot=2)


def test_multiple_plots_ascii(tmp_path):
    path = tmp_path / "both.raw"
    path.write_bytes((CASES / "rc_tran_ascii.raw").read_bytes() + (CASES / "rc_ac_ascii.raw").read_bytes())
    assert "time" in read(path)
    assert "frequency" in read(path, plot=1)
    with pytest.raises(RawFileError):
        read(path, plot=2)
    with pytest.raises(RawFileError):
        read(path, plot=-1)


def test_vector_lookup():
    data = read(CASES / "rc_ac_binary.raw")
    assert vector(data, "V(OUTP)") is data["v(outp)"]
    with pytest.raises(RawFileError, match="v\\(nowhere\\)"):
        vector(data, "v(nowhere)")


def test_missing_and_empty(tmp_path):
    with pytest.raises(RawFileError):
        read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        read(tmp_path / "empty.raw")
    with pytest.raises(RawFileError):
        read(tmp_path)


def garbled(tmp_path, name, edit):
    path = tmp_path / name
    path.write_bytes(edit((CASES / name).read_bytes()))
    return path


@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_tran_binary.raw", "rc_ac_ascii.raw",
                                  "rc_tran_ascii.raw", "rc_multi_binary.raw"])
@pytest.mark.parametrize("edit", [
    lambda text: text[:-100],
    lambda text: text[:text.find(b"Variables:")],
    lambda text: text[:text.find(b"Variables:") + 30],
    lambda text: text.replace(b"No. Points:", b"No. Points: 1x #", 1),
    lambda text: text.replace(b"No. Points: ", b"No. Points: 9", 1),
    lambda text: text.replace(b"Flags: ", b"Flags: quaternion ", 1),
    lambda text: text.replace(b"Plotname:", b"Colour: blue\nPlotname:", 1),
    lambda text: text.replace(b"No. Variables: ", b"No. Variables: 1", 1),
    lambda text: text.replace(b"\t1\t", b"\t7\t", 1),
], ids=["truncated", "no variables", "cut in variables", "garbled count", "count too large",
        "unknown flag", "unknown header", "variable count", "variable index"])
def test_garbled_files_raise(tmp_path, name, edit):
    with pytest.raises(RawFileError):
        read(garbled(tmp_path, name, edit))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(b"No. Points: 60", b"No. Points: 59", 1),
    lambda text: text.replace(b"0.000000000000000e+00", b"0.0000000000000x0e+00", 3),
    lambda text: text.replace(b"\n 3\t", b"\n 4\t", 1),
    lambda text: text.replace(b"e+00\n\t", b"e+00 1.0\n\t", 1),
    lambda text: text.replace(b"\n 3\t", b"\n 3\tnan\n", 1),
], ids=["count too small", "garbled value", "point index", "two values", "nan"])
def test_garbled_ascii_values_raise(tmp_path, edit):
    path = garbled(tmp_path, "rc_tran_ascii.raw", edit)
    assert path.read_bytes() != (CASES / "rc_tran_ascii.raw").read_bytes()
    with pytest.raises(RawFileError):
        read(path)


def test_garbled_complex_value_raises(tmp_path):
    path = garbled(tmp_path, "rc_ac_ascii.raw", lambda text: text.replace(b",0.000000000000000e+00", b"", 1))
    with pytest.raises(RawFileError):
        read(path)


def test_binary_count_too_small_raises(tmp_path):
    path = garbled(tmp_path, "rc_ac_binary.raw", lambda text: text.replace(b"No. Points: 16", b"No. Points: 15", 1))
    with pytest.raises(RawFileError):
        read(path)


def test_binary_trailing_junk_raises(tmp_path):
    path = garbled(tmp_path, "rc_ac_binary.raw", lambda text: text + b"junk\n")
    with pytest.raises(RawFileError):
        read(path)


def test_binary_nan_raises(tmp_path):
    def poison(text):
        start = text.find(b"Binary:\n") + len(b"Binary:\n")
        return text[:start + 16] + np.array([np.nan]).tobytes() + text[start + 24:]
    with pytest.raises(RawFileError):
        read(garbled(tmp_path, "rc_ac_binary.raw", poison))
