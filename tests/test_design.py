import io
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dontdroop import design, fit, ideal


@pytest.fixture(scope="module")
def coefficients():
    return fit.COEFFICIENTS


@pytest.fixture(scope="module")
def chosen(coefficients):
    """Ideal cells of 200 uS, solved with the levels chosen for noise."""
    return design.solve(design.ideal_cell(200e-6), coefficients)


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
    solved = design.solve(cell, coefficients, choose_levels=False)
    pole_free = design.solve(design.ideal_cell(200e-6), coefficients, choose_levels=False)
    before = in_band_error_db(start, cell, coefficients, 1)
    after = in_band_error_db(solved, cell, coefficients, 1)
    assert before > 1.0
    assert after < in_band_error_db(pole_free, design.ideal_cell(200e-6), coefficients, 1) + 0.2
    assert design.flatness_residual_db(start, cell, coefficients, 1) > 0.6
    for range_bit in (0, 1):
        assert design.flatness_residual_db(solved, cell, coefficients, range_bit) < 0.35


def test_solve_keeps_the_output_termination_and_dc_gain_in_both_ranges(chosen):
    cell = design.ideal_cell(200e-6)
    solved = chosen
    unit = design.G_TARGET / 200e-6
    assert solved["k_et"] == pytest.approx(2.0 * unit)
    for range_bit in (0, 1):
        dc = design.channel_response(np.array([1e3]), solved, cell, range_bit)
        assert abs(dc[0]) == pytest.approx(1.0, abs=0.003)


def test_the_load_slice_does_not_double_with_the_range(chosen):
    # with the whole load on range-scaled cells the 13.5 MS/s gain would be about 0.95
    cell = design.ideal_cell(200e-6)
    solved = chosen
    # the slice reads n3, which swings at the ladder's scale against the output
    scale = solved["swing_scales"]["ladder"]
    assert solved["k_el"] * cell.g[0] * scale == pytest.approx(design.LOAD_CONDUCTANCE, rel=0.01)


def test_solve_keeps_every_node_within_the_output_swing(coefficients):
    cell = replace(design.ideal_cell(200e-6), pole_hz={0: 450e6, 1: 450e6})
    solved = design.solve(cell, coefficients, choose_levels=False)
    for range_bit in (0, 1):
        peaks = design.node_peaks(solved, cell, range_bit)
        # the swing scaling settles within 1% of its target
        assert max(peaks.values()) <= 1.01 * design.SWING_TARGET
        assert max(peaks["n1"], peaks["n3"]) > 0.9
        assert peaks["v1"] > 0.9 or peaks["v2"] > 0.9
    # the inductor node is at the common swing in one range at least
    assert max(design.node_peaks(solved, cell, range_bit)["nl"] for range_bit in (0, 1)) > 0.93


def test_lead_resistor_puts_its_zero_on_the_pole(coefficients):
    cell = replace(design.ideal_cell(200e-6), pole_hz={0: 400e6, 1: 400e6})
    solved = design.solve(cell, coefficients, choose_levels=False)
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
    naive = design.solve(design.ideal_cell(200e-6), coefficients, choose_levels=False)
    solved = design.solve(cell, coefficients, choose_levels=False)
    assert in_band_error_db(naive, cell, coefficients, 1) > 0.3
    assert in_band_error_db(solved, cell, coefficients, 1) < 0.1
    # c1 and c3 can trade places at almost the same response, so the ladder's capacitors are
    # judged together: they give up about 0.5 pF to the sense loading
    ladder = ("c1_f", "cl_f", "c3_f")
    assert sum(solved[name] for name in ladder) < sum(naive[name] for name in ladder) - 0.4e-12


def test_the_equaliser_capacitors_are_whole_units(chosen):
    for name, count in chosen["equaliser_units"].items():
        assert count == int(count) >= 1
        assert chosen[name] == pytest.approx(count * chosen["ceu_f"], rel=1e-12)
    assert chosen["equaliser_units"]["ce2_f"] == design.EQUALISER_UNITS["ce2_f"]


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
    assert "cmco" not in wiring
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


def test_drawn_units_match_the_equaliser_schematic(tmp_path):
    schematic = Path(__file__).resolve().parents[1] / "spice" / "equaliser.spice"
    assert design.drawn_units(schematic) == design.EQUALISER_UNITS
    text = schematic.read_text()
    one_sided = tmp_path / "one_sided.spice"
    one_sided.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xc1n1 ")))
    with pytest.raises(ValueError, match="ce1 has 10 units on p and 9 on n"):
        design.drawn_units(one_sided)
    no_ce2 = tmp_path / "no_ce2.spice"
    no_ce2.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xc2")))
    with pytest.raises(ValueError, match="ce2 has 0 units"):
        design.drawn_units(no_ce2)
    with pytest.raises(ValueError, match="cannot read"):
        design.drawn_units(tmp_path / "none.spice")


def test_spice_value_reads_scale_letters_and_expressions():
    scope = {"k": 0.5, "rsheet": 260.0, "wpair": 32e-6}
    assert design.spice_value("12.4k", scope, "x") == pytest.approx(12.4e3)
    assert design.spice_value("2meg", scope, "x") == pytest.approx(2e6)
    assert design.spice_value("{wpair*k}", scope, "x") == pytest.approx(16e-6)
    assert design.spice_value("'10k/rsheet*(1u+6n)*max(1/k,1)'", scope, "x") == pytest.approx(10e3 / 260 * 1.006e-6 * 2)
    assert design.spice_value("{k_e2+k_e4}", {"k_e2": 0.25, "k_e4": 0.5}, "x") == pytest.approx(0.75)
    with pytest.raises(ValueError, match="cannot evaluate"):
        design.spice_value("{wide*k}", scope, "x")
    with pytest.raises(ValueError, match="cannot read"):
        design.spice_value("{k.__class__}", scope, "x")


def test_parameters_and_header_of_the_transconductor():
    spice = Path(__file__).resolve().parents[1] / "spice"
    lines = design.read_lines(spice / "transconductor.spice")
    ports, defaults = design.subcircuit_header(lines, "transconductor", "x")
    assert ports[:4] == ["inp", "inn", "outp", "outn"] and ports[-2:] == ["vdd", "vss"]
    assert defaults == {"k": "1"}
    scope = design.parameters(design.subcircuit(lines, "transconductor", "x"), {"k": 2.0}, "x")
    assert scope["sk"] == 2.0 and scope["lk"] == 1.0
    assert scope["ldf"] == pytest.approx(12.4e3 / 0.76 / 260 * 2.006e-6)
    with pytest.raises(ValueError, match="no .subckt cmfb"):
        design.subcircuit_header(lines, "cmfb", "x")


def test_the_readers_need_no_scipy():
    # the layout runs in KLayout's Python, which has numpy and no scipy
    import subprocess
    import sys

    code = "import sys; sys.modules['scipy'] = None; import dontdroop.design"
    root = Path(__file__).resolve().parents[1]
    assert subprocess.run([sys.executable, "-c", code], cwd=root).returncode == 0


# noise split by node

def isolated(values):
    """values with a capacitor of 1 pF on every node that the network under test leaves alone."""
    return {**{name: 1e-12 for name, *_ in design.CAPACITORS}, **values}


def test_node_noise_of_one_terminated_node_has_the_closed_form():
    # one termination on the output against the load's conductance and capacitance: the writer's
    # G times the integral of 1/(Y^2 + (2 pi f C)^2), which is an arctangent
    cell = design.ideal_cell(200e-6)
    load = (20e-6, 2e-12)
    cells = (("k_et", "out", "out", -1), ("k_el", "out", "out", -1))
    values = isolated({"k_et": 1.0, "k_el": 0.25})
    for range_bit in (0, 1):
        fb = design.BAND_EDGE_HZ[range_bit]
        g_et, g_el = cell.g[range_bit], 0.25 * cell.g[0]
        total = g_et + g_el + load[0]
        omega = 2 * math.pi * load[1]
        integral = (math.atan(omega * fb / total) - math.atan(omega * 1e3 / total)) / (total * omega)
        power = design.node_noise(values, cell, range_bit, cells=cells, loads={}, load=load)
        assert set(power) == {"out"}
        assert power["out"] == pytest.approx((g_et + g_el) * integral, rel=1e-4)


def test_node_noise_follows_the_transimpedance_to_the_output():
    # v2 terminated by ga and read into the output by gb, the output terminated by gt against the
    # load, no capacitance to speak of: each node's power is flat over the band
    cell = design.ideal_cell(200e-6)
    cells = (("k_a", "v2", "v2", -1), ("k_b", "v2", "out", +1), ("k_t", "out", "out", -1))
    values = isolated({"k_a": 1.0, "k_b": 0.5, "k_t": 2.0, "ce2_f": 1e-21})
    ga, gb, gt, gl = 200e-6, 100e-6, 400e-6, 50e-6
    band = design.BAND_EDGE_HZ[1] - 1e3
    power = design.node_noise(values, cell, 1, cells=cells, loads={}, load=(gl, 0.0))
    assert power["v2"] == pytest.approx(ga * (gb / (ga * (gt + gl))) ** 2 * band, rel=1e-6)
    assert power["out"] == pytest.approx((gb + gt) / (gt + gl) ** 2 * band, rel=1e-6)


def test_node_noise_refuses_a_cell_off_the_network():
    cells = (("k_t", "out", "out", -1), ("k_x", "n9", "out", +1))
    with pytest.raises(ValueError, match="n9"):
        design.node_noise(isolated({"k_t": 1.0, "k_x": 1.0}), design.ideal_cell(200e-6), 1, cells=cells)


# impedance levels and swings

def response_db(values, cell):
    result = []
    for range_bit, fb in design.BAND_EDGE_HZ.items():
        freq = np.geomspace(1e3, 3 * fb, 60)
        result.append(20 * np.log10(np.abs(design.channel_response(freq, values, cell, range_bit))))
    return np.concatenate(result)


@pytest.fixture
def prototype(coefficients, monkeypatch):
    """The nominal network of ideal cells with no wire loads, a lead resistor on every grounded
    capacitor and the load slice, so that a level or swing change is exact."""
    monkeypatch.setattr(design, "WIRE_LOADS", {node: 0.0 for node in design.WIRE_LOADS})
    cell = design.ideal_cell(200e-6)
    values = design.nominal(cell, coefficients)
    values.update({resistor: 150.0 for capacitor, resistor in design.LEAD.items() if capacitor != "c2_f"})
    values["k_el"] = design.LOAD_CONDUCTANCE / cell.g[0]
    return values, cell


@pytest.mark.parametrize("group", list(design.LEVEL_GROUPS))
def test_a_level_change_keeps_the_response_and_divides_the_node_noise(prototype, group):
    values, cell = prototype
    nodes = design.LEVEL_GROUPS[group]
    scaled = design.scale_level(values, nodes, 1.7)
    assert np.max(np.abs(response_db(scaled, cell) - response_db(values, cell))) < 0.01
    before, after = design.noise_split(values, cell), design.noise_split(scaled, cell)
    for node in design.NODES[1:]:
        factor = 1.7 if node in nodes else 1.0
        assert after[0][node] == pytest.approx(before[0][node] / factor, rel=1e-6)
        assert after[1][node] == pytest.approx(before[1][node] * factor, rel=1e-12)
    for capacitor, node, _ in design.CAPACITORS:
        if node in nodes and scaled.get(design.LEAD[capacitor]):
            assert scaled[capacitor] * scaled[design.LEAD[capacitor]] == pytest.approx(
                values[capacitor] * values[design.LEAD[capacitor]])


def test_n1_and_n3_share_one_level_because_c2_joins_them(prototype):
    values, _ = prototype
    for nodes in (("n1",), ("n3",)):
        with pytest.raises(ValueError, match="c2_f joins n1 and n3"):
            design.scale_level(values, nodes, 1.5)
        with pytest.raises(ValueError, match="c2_f joins n1 and n3"):
            design.scale_swing(values, nodes, 1.5)


def test_a_swing_change_keeps_the_response_and_moves_the_node_peak(prototype):
    values, cell = prototype
    scaled = design.scale_swing(values, ("nl",), 1.25)
    assert np.max(np.abs(response_db(scaled, cell) - response_db(values, cell))) < 0.01
    for range_bit in (0, 1):
        before, after = design.node_peaks(values, cell, range_bit), design.node_peaks(scaled, cell, range_bit)
        assert after["nl"] == pytest.approx(1.25 * before["nl"], rel=1e-6)
        assert after["n1"] == pytest.approx(before["n1"], rel=1e-6)
    # the writers from n1 and n3 take the factor and the readers give it back
    assert scaled["k_w1"] == pytest.approx(1.25 * values["k_w1"])
    assert scaled["k_r3"] == pytest.approx(values["k_r3"] / 1.25)
    assert scaled["cl_f"] == values["cl_f"]


# the square-root rule

TWO_NODES = {"a": ("a",), "b": ("b",)}


def total_noise(power, levels):
    return sum(power[group] / level for group, level in levels.items())


@pytest.mark.parametrize("shares", [(0.8, 0.2), (0.2, 0.8)])
def test_square_root_rule_on_two_nodes(shares):
    power = dict(zip("ab", shares))
    written = {"a": 1.0, "b": 1.0}
    levels = design.noise_levels(power, written, 2.0, groups=TWO_NODES)
    # a_i = sqrt(N_i / K_i) B / sum sqrt(N_i K_i): 4/3 for the node with 80% and 2/3 for the other
    louder = "a" if shares[0] > shares[1] else "b"
    quieter = "b" if louder == "a" else "a"
    assert levels[louder] == pytest.approx(4 / 3)
    assert levels[quieter] == pytest.approx(2 / 3)
    assert sum(levels[node] * written[node] for node in "ab") == pytest.approx(2.0)
    # any other split of the same k is noisier
    best = total_noise(power, levels)
    for shift in (-0.05, -0.01, 0.01, 0.05):
        moved = {louder: levels[louder] + shift, quieter: levels[quieter] - shift}
        assert total_noise(power, moved) > best


@pytest.mark.parametrize("written", [{"a": 4.0, "b": 1.0}, {"a": 1.0, "b": 4.0}])
def test_square_root_rule_weighs_the_noise_per_unit_of_k(written):
    # equal noise: the node with more k gets the lower factor, half the other's at four times the k
    levels = design.noise_levels({"a": 1.0, "b": 1.0}, written, 5.0, groups=TWO_NODES)
    larger = max(written, key=written.get)
    smaller = min(written, key=written.get)
    assert levels[larger] == pytest.approx(levels[smaller] / 2)
    assert sum(levels[node] * written[node] for node in "ab") == pytest.approx(5.0)


def test_square_root_rule_joins_the_nodes_of_a_group():
    power = {"n1": 0.25, "n3": 0.13, "nl": 0.23, "v1": 0.12, "v2": 0.16}
    written = {"n1": 3.83, "n3": 2.34, "nl": 1.56, "v1": 0.31, "v2": 1.95}
    levels = design.noise_levels(power, written, sum(written.values()))
    assert set(levels) == set(design.LEVEL_GROUPS)
    ratio = {group: levels[group] ** 2 * sum(written[node] for node in nodes) / sum(power[node] for node in nodes)
             for group, nodes in design.LEVEL_GROUPS.items()}
    assert max(ratio.values()) == pytest.approx(min(ratio.values()))
    assert levels["v1"] > 2 * levels["ladder"]


@pytest.mark.parametrize("power, written, budget, message", [
    ({"a": 1.0}, {"a": 1.0, "b": 1.0}, 2.0, "no noise power or k for b"),
    ({"a": 1.0, "b": -0.1}, {"a": 1.0, "b": 1.0}, 2.0, "not usable"),
    ({"a": 1.0, "b": 1.0}, {"a": 1.0, "b": 0.0}, 2.0, "not usable"),
    ({"a": 1.0, "b": math.nan}, {"a": 1.0, "b": 1.0}, 2.0, "not usable"),
    ({"a": 1.0, "b": 1.0}, {"a": 1.0, "b": 1.0}, -1.0, "budget"),
    ({"a": 0.0, "b": 0.0}, {"a": 1.0, "b": 1.0}, 2.0, "budget"),
])
def test_square_root_rule_refuses_garbled_input(power, written, budget, message):
    with pytest.raises(ValueError, match=message):
        design.noise_levels(power, written, budget, groups=TWO_NODES)


def test_g_units_count_the_fixed_range_slice_at_half_and_give_the_power():
    cell = design.ideal_cell(2 * design.G_TARGET)
    values = {name: 1.0 for name, *_ in design.CELLS}
    # 14 cells at two G-units each and the load slice at one
    assert design.g_units(values, cell) == pytest.approx(29.0)
    assert design.g_units(values, cell, ["k_el", "k_et"]) == pytest.approx(3.0)
    power = (29.0 * design.G_TARGET * 1.47 + 0.26e-3) * 3.3
    assert design.projected_power_w(values, cell) == pytest.approx(power)


# the solve with the levels chosen for noise

def test_chosen_levels_hold_the_budget_the_swings_and_the_flatness(chosen, coefficients):
    cell = design.ideal_cell(200e-6)
    assert design.g_units(chosen, cell) <= design.G_UNIT_BUDGET * (1 + design.BUDGET_TOLERANCE)
    assert design.g_units(chosen, cell) > design.G_UNIT_BUDGET * (1 - design.BUDGET_TOLERANCE)
    for range_bit in (0, 1):
        peaks = design.node_peaks(chosen, cell, range_bit)
        assert max(peaks.values()) <= 1.01 * design.SWING_TARGET
    assert max(design.node_peaks(chosen, cell, range_bit)["nl"] for range_bit in (0, 1)) > 0.93
    before = sum(chosen["noise_before"]["power"].values())
    after = sum(chosen["noise_after"]["power"].values())
    assert after < before
    assert sum(design.noise_split(chosen, cell)[0].values()) == pytest.approx(after, rel=1e-9)
    tried = chosen["level_steps"]
    assert sorted(tried) == sorted(design.LEVEL_STEPS)
    assert any(step["noise"] == pytest.approx(after / before) for step in tried.values())
    limit = max(design.flatness_residual_db(chosen, cell, coefficients, range_bit) for range_bit in (0, 1))
    assert limit <= min(step["flatness_db"] for step in tried.values() if step["noise"] * before == pytest.approx(after))
    # a quieter step than the one kept was refused for its flatness
    for step in tried.values():
        if step["noise"] < after / before * (1 - 1e-6):
            assert step["flatness_db"] > limit


def test_write_param_prints_the_noise_split_and_the_power(chosen, coefficients):
    stream = io.StringIO()
    design.write_param(chosen, design.ideal_cell(200e-6), coefficients, "ideal cells", stream)
    lines = stream.getvalue().splitlines()
    splits = [line for line in lines if line.startswith("*   at the ")]
    assert len(splits) == 3
    for line in splits:
        shares = [float(share) for share in re.findall(r"(\d+\.\d)% ", line)]
        assert len(shares) == 6
        assert sum(shares) == pytest.approx(100, abs=0.5)
    budget = next(line for line in lines if line.startswith("* G-units"))
    assert f"budget of {design.G_UNIT_BUDGET:.2f}" in budget
    assert re.search(r"projected power at tt \d+\.\d\d mW", budget)
