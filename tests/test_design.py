import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dontdroop import design, fit, ideal


@pytest.fixture(scope="module")
def coefficients():
    return fit.COEFFICIENTS


def in_band_error_db(values, cell, coefficients, range_bit):
    fb = design.BAND_EDGE_HZ[range_bit]
    freq = np.geomspace(fb / 20, fb, 40)
    actual = design.channel_response(freq, values, cell, range_bit)
    target = ideal.cascade(freq, fb, coefficients)
    ratio = np.abs(actual / target)
    return float(np.max(np.abs(20 * np.log10(ratio / ratio[0]))))


def test_nominal_ideal_cells_give_the_ladder(coefficients):
    cell = design.ideal_cell(200e-6)
    values = design.nominal(cell, coefficients)
    fb = design.BAND_EDGE_HZ[1]
    freq = np.geomspace(fb / 20, fb, 30)
    ladder = design.node_voltages(freq, values, cell, 1)["n3"]
    error_db = 20 * np.log10(np.abs(ladder) / np.abs(ideal.ladder(freq, fb)))
    assert np.max(np.abs(error_db)) < 0.1


def test_solve_absorbs_a_known_parasitic_pole(coefficients, monkeypatch):
    # a 150 MHz pole in every cell and the 2 pF load move the nominal values by more than a dB;
    # with the equaliser's capacitors held at ten units to one, 0.18 dB of it remains
    monkeypatch.setattr(design, "G_TARGET", 160e-6)
    cell = replace(design.ideal_cell(200e-6), pole_hz={0: 150e6, 1: 150e6})
    start = design.nominal(cell, coefficients)
    solved = design.solve(cell, coefficients)
    pole_free = design.solve(design.ideal_cell(200e-6), coefficients)
    before = in_band_error_db(start, cell, coefficients, 1)
    after = in_band_error_db(solved, cell, coefficients, 1)
    assert before > 1.0
    assert after < in_band_error_db(pole_free, design.ideal_cell(200e-6), coefficients, 1) + 0.2
    assert design.flatness_residual_db(start, cell, coefficients, 1) > 0.6
    for range_bit in (0, 1):
        assert design.flatness_residual_db(solved, cell, coefficients, range_bit) < 0.35


def test_solve_keeps_the_output_termination_and_dc_gain_in_both_ranges(coefficients):
    cell = design.ideal_cell(200e-6)
    solved = design.solve(cell, coefficients)
    unit = design.G_TARGET / 200e-6
    assert solved["k_et"] == pytest.approx(2.0 * unit)
    for range_bit in (0, 1):
        dc = design.channel_response(np.array([1e3]), solved, cell, range_bit)
        assert abs(dc[0]) == pytest.approx(1.0, abs=0.003)


def test_the_load_slice_does_not_double_with_the_range(coefficients):
    # with the whole load on range-scaled cells the 13.5 MS/s gain would be about 0.95
    cell = design.ideal_cell(200e-6)
    solved = design.solve(cell, coefficients)
    # the slice reads n3, which swings at the ladder's scale against the output
    scale = solved["swing_scales"]["ladder"]
    assert solved["k_el"] * cell.g[0] * scale == pytest.approx(design.LOAD_CONDUCTANCE, rel=0.01)


def test_solve_keeps_every_node_within_the_output_swing(coefficients):
    cell = replace(design.ideal_cell(200e-6), pole_hz={0: 450e6, 1: 450e6})
    solved = design.solve(cell, coefficients)
    for range_bit in (0, 1):
        peaks = design.node_peaks(solved, cell, range_bit)
        assert max(peaks.values()) <= 1.0
        assert max(peaks["n1"], peaks["n3"]) > 0.9
        assert peaks["v1"] > 0.9 or peaks["v2"] > 0.9


def test_lead_resistor_puts_its_zero_on_the_pole(coefficients):
    cell = replace(design.ideal_cell(200e-6), pole_hz={0: 400e6, 1: 400e6})
    solved = design.solve(cell, coefficients)
    for capacitor in ("c1_f", "ce2_f"):
        zero_hz = 1 / (2 * math.pi * solved[design.LEAD[capacitor]] * solved[capacitor])
        # the delay is read at 10 MHz, where atan(f/fp)/f is 0.02% short of 1/fp
        assert zero_hz == pytest.approx(400e6, rel=1e-3)


def test_lead_length_includes_the_contacts():
    length = design.lead_length_m(300.0)
    body = 300.0 - 2 * design.RPPD_CONTACT / design.LEAD_WIDTH
    assert length == pytest.approx(body * (design.LEAD_WIDTH + 6e-9) / design.RPPD_SHEET)
    with pytest.raises(ValueError):
        design.lead_length_m(5.0)


def test_cap_side_from_area_and_perimeter():
    side_um = 100.0
    capacitance = design.CAP_AREA * side_um ** 2 + design.CAP_PERIMETER * 4 * side_um
    assert design.cap_side_m(capacitance) == pytest.approx(side_um * 1e-6, rel=1e-9)
    assert design.cap_side_m(2 * capacitance) == pytest.approx(math.sqrt(2) * side_um * 1e-6, rel=0.01)


CELL_LOG = {"g_us_range0": 98, "g_us_range1": 196, "pole_mhz_range0": 400, "pole_mhz_range1": 300,
            "gout_us_range0": 0.1, "gout_us_range1": 0.2, "cin_ff_range0": 30, "cin_ff_range1": 35,
            "cout_ff_range0": 40, "cout_ff_range1": 45}


def write_log(path, figures):
    lines = ["trim step 0 code 0 gain -9.1 dB"] + [f"{name} = {value}" for name, value in figures.items()]
    path.write_text("\n".join(lines) + "\n")


def test_read_cell(tmp_path):
    path = tmp_path / "run.log"
    write_log(path, CELL_LOG)
    sense = tmp_path / "cmfb.log"
    write_log(sense, {"cin_ff_fixed_range1": 12, "cin_ff_per_k_range1": 95})
    cell = design.read_cell(path, sense)
    assert cell.sense_fixed == pytest.approx(12e-15)
    assert cell.sense_per_k == pytest.approx(95e-15)
    assert cell.g == {0: pytest.approx(98e-6), 1: pytest.approx(196e-6)}
    assert cell.pole_hz == {0: pytest.approx(400e6), 1: pytest.approx(300e6)}
    assert cell.gout[1] == pytest.approx(0.2e-6)
    assert cell.cin == {0: pytest.approx(30e-15), 1: pytest.approx(35e-15)}
    assert cell.cout[0] == pytest.approx(40e-15)


def test_read_cell_refuses_missing_input(tmp_path):
    with pytest.raises(ValueError):
        design.read_cell(tmp_path / "absent.log")
    path = tmp_path / "run.log"
    write_log(path, {name: value for name, value in CELL_LOG.items() if name != "cout_ff_range1"})
    with pytest.raises(ValueError, match="missing cout_ff_range1"):
        design.read_cell(path)
    write_log(path, {**CELL_LOG, "g_us_range0": "lots"})
    with pytest.raises(ValueError, match="cannot read"):
        design.read_cell(path)
    write_log(path, {**CELL_LOG, "pole_mhz_range1": -3})
    with pytest.raises(ValueError, match="not a usable"):
        design.read_cell(path)
    write_log(path, CELL_LOG)
    sense = tmp_path / "cmfb.log"
    write_log(sense, {"cin_ff_fixed_range1": 12})
    with pytest.raises(ValueError, match="missing cin_ff_per_k_range1"):
        design.read_cell(path, sense)


def test_solve_absorbs_the_cmfb_sense_loading(coefficients, monkeypatch):
    # 150 fF per unit of k adds about 20% to the ladder's node capacitors at 160 uS per unit
    monkeypatch.setattr(design, "G_TARGET", 160e-6)
    cell = replace(design.ideal_cell(200e-6), sense_fixed=10e-15, sense_per_k=150e-15)
    naive = design.solve(design.ideal_cell(200e-6), coefficients)
    solved = design.solve(cell, coefficients)
    assert in_band_error_db(naive, cell, coefficients, 1) > 0.3
    assert in_band_error_db(solved, cell, coefficients, 1) < 0.1
    # c1 and c3 can trade places at almost the same response, so the ladder's capacitors are
    # judged together: they give up about 0.8 pF to the sense loading
    ladder = ("c1_f", "cl_f", "c3_f")
    assert sum(solved[name] for name in ladder) < sum(naive[name] for name in ladder) - 0.5e-12


def test_the_equaliser_capacitors_are_whole_units(coefficients):
    solved = design.solve(design.ideal_cell(200e-6), coefficients)
    for name, count in design.EQUALISER_UNITS.items():
        assert solved[name] == pytest.approx(count * solved["ceu_f"], rel=1e-12)
    assert design.EQUALISER_UNITS == {"ce1_f": 10, "ce2_f": 1}


CASES = Path(__file__).resolve().parent / "cases"


def test_read_scaling_interpolates_in_k_and_frequency():
    scaling = design.read_scaling(CASES / "cell_scaling.log")
    assert list(scaling.k) == [0.5, 1.0, 2.0]
    assert scaling.at(1.0, np.array([0.0, 10e6]), 1) == pytest.approx([1.0, 1.0 - 0.02j])
    assert scaling.at(0.5, np.array([10e6]), 0)[0] == pytest.approx(1.02 * (1.02 + 0.10j))
    # halfway in log k between 1 and 2, and halfway in frequency between 10 and 20 MHz
    middle = scaling.at(math.sqrt(2), np.array([15e6]), 1)[0]
    assert middle == pytest.approx(((1 + 1) / 2 + (0.99 + 0.96) / 2) / 2 - 0.045j, rel=1e-6)
    cell = replace(design.ideal_cell(200e-6), scaling=scaling)
    assert cell.delay_s(1.0) == pytest.approx(math.atan(0.02) / (2 * math.pi * 10e6))
    assert cell.delay_s(0.5) < 0 < cell.delay_s(2.0)
    with pytest.raises(ValueError, match="outside"):
        scaling.at(0.3, np.array([10e6]), 1)


def test_read_scaling_refuses_missing_or_garbled_input(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        design.read_scaling(tmp_path / "none.log")
    text = (CASES / "cell_scaling.log").read_text()
    garbled = tmp_path / "garbled.log"
    garbled.write_text(text.replace("mhz 20 g_per_k_us 200.0", "mhz 20 g_per_k 200.0", 1))
    with pytest.raises(ValueError, match="cannot read 'scaling"):
        design.read_scaling(garbled)
    one_range = tmp_path / "one_range.log"
    one_range.write_text("\n".join(line for line in text.splitlines() if "range 0" not in line))
    with pytest.raises(ValueError, match="both ranges"):
        design.read_scaling(one_range)
    no_unit = tmp_path / "no_unit.log"
    no_unit.write_text("\n".join(line for line in text.splitlines() if " k 1 " not in line))
    with pytest.raises(ValueError, match="k = 1"):
        design.read_scaling(no_unit)


def test_read_wiring_counts_each_capacitor_on_every_net_it_touches():
    wiring = design.read_wiring(CASES / "extracted_equaliser.spice")
    assert wiring["v1"] == pytest.approx((40e-15 + 5e-15 + 50e-15 + 5e-15) / 2)
    assert wiring["v2"] == pytest.approx((100e-15 + 0.02e-15 + 120e-15) / 2)
    assert wiring["out"] == pytest.approx(150e-15)
    assert wiring["n3"] == pytest.approx(70e-15)
    assert wiring["cmco"] == pytest.approx(100e-15)
    cell = replace(design.ideal_cell(200e-6), wiring=wiring)
    assert design.wire_loads(cell)["n3"] == pytest.approx(design.WIRE_LOADS["n3"] + 70e-15)
    assert "cmco" not in design.wire_loads(cell)


def test_read_wiring_refuses_missing_or_garbled_input(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        design.read_wiring(tmp_path / "none.spice")
    text = (CASES / "extracted_equaliser.spice").read_text()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("C5 outp vss 150f", "C5 outp vss 150x"))
    with pytest.raises(ValueError, match="cannot read 'C5"):
        design.read_wiring(garbled)
    no_node = tmp_path / "no_node.spice"
    no_node.write_text(text.replace("C6 outn vss 150f\n", ""))
    with pytest.raises(ValueError, match="outn"):
        design.read_wiring(no_node)
    other = tmp_path / "other.spice"
    other.write_text(text.replace(".subckt equaliser", ".subckt ladder"))
    with pytest.raises(ValueError, match="no .subckt equaliser"):
        design.read_wiring(other)
