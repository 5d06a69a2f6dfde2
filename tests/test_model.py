import math
from pathlib import Path

import numpy as np
import pytest

from dontdroop import design, fit, ideal, model, modelbench

CASES = Path(__file__).parent / "cases"
KT = 1.380649e-23 * 300.0


def blocks(cell, cubic=0.0, noise=1e-24, supply=1e-9):
    flat = np.array([1e3, 1e9])
    return model.Blocks(cell=cell, cubic={0: cubic, 1: cubic}, noise_freq=flat,
                        noise={0: np.full(2, noise), 1: np.full(2, noise)},
                        supply_freq=flat, supply=np.full(2, supply), temperature_k=300.0)


def one_cell(g=200e-6, load=20e-6, k=1.0, **figures):
    """A source driving one cell's input directly, the cell feeding a resistive load."""
    cell = design.ideal_cell(g)

    def matrix(freq):
        result = np.zeros((len(freq), 2, 2), dtype=complex)
        result[:, 0, 0] = 1.0
        result[:, 1, 0] = -k * g
        result[:, 1, 1] = load
        return result

    return model.Network(nodes=("in", "out"), cells=(("x", "in", "out", +1, k, 1),), blocks=blocks(cell, **figures),
                         matrix=matrix, thermal=(("out", lambda freq: np.full(len(freq), load, dtype=complex)),),
                         output="out", source_conductance=1.0)


def ideal_channel(range_bit):
    cell = design.ideal_cell(155e-6)
    values = design.nominal(cell, fit.COEFFICIENTS)
    return model.channel(values, blocks(cell), range_bit, loads={}, load=(0.0, 0.0))


@pytest.mark.parametrize("range_bit", [0, 1])
def test_cells_without_parasitics_give_the_ideal_cascade(range_bit):
    fb = design.BAND_EDGE_HZ[range_bit]
    freq = np.geomspace(fb / 100, 3 * fb, 120)
    ratio = model.response(ideal_channel(range_bit), freq) / ideal.cascade(freq, fb, fit.COEFFICIENTS)
    assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 0.01


def test_a_cell_pole_moves_the_band_edge_gain():
    cell = design.ideal_cell(155e-6)
    slow = design.Cell(g=cell.g, pole_hz={0: 200e6, 1: 200e6}, gout=cell.gout, cin=cell.cin, cout=cell.cout)
    values = design.nominal(cell, fit.COEFFICIENTS)
    fb = design.BAND_EDGE_HZ[1]
    ideal_gain = model.gain_db(model.channel(values, blocks(cell), 1, loads={}, load=(0, 0)), fb, 1e5)[0]
    slow_gain = model.gain_db(model.channel(values, blocks(slow), 1, loads={}, load=(0, 0)), fb, 1e5)[0]
    assert slow_gain - ideal_gain > 0.2


def _hd3_db(network, peak, cycles=7, count=256):
    waveform = peak * np.sin(2 * np.pi * cycles * np.arange(count) / count)
    _, linear, distortion = model.periodic_output(network, waveform, rate=count * 1e5)
    output = np.abs(linear + distortion)
    return 20 * math.log10(output[3 * cycles] / output[cycles])


@pytest.mark.parametrize("cubic, peak", [(0.1, 0.5), (0.4, 0.25), (0.02, 0.5)])
def test_a_known_cubic_gives_the_analytic_hd3_of_one_cell(cubic, peak):
    third = cubic * peak ** 2 / 4
    analytic = 20 * math.log10(third / (1 - 3 * third))
    assert _hd3_db(one_cell(cubic=cubic), peak) == pytest.approx(analytic, abs=0.5)


def test_hd3_does_not_depend_on_the_cell_size_or_load():
    assert _hd3_db(one_cell(cubic=0.1, k=2.0, load=50e-6), 0.5) == pytest.approx(_hd3_db(one_cell(cubic=0.1), 0.5),
                                                                                  abs=0.01)


def test_cubic_from_hd3_inverts_the_analytic_hd3():
    third = 0.1 * 0.5 ** 2 / 4
    assert model.cubic_from_hd3(20 * math.log10(third / (1 - 3 * third)), 0.5) == pytest.approx(0.1, rel=1e-9)
    assert model.cubic_from_hd3(-40.0, 0.25) > model.cubic_from_hd3(-40.0, 0.5)


def test_sfdr_of_one_cell_is_its_hd3():
    network = one_cell(cubic=0.1)
    third = 0.1 * 0.5 ** 2 / 4
    sfdr = model.sfdr_db(network, fs=13.5e6, samples=1024, oversample=8, output_peak=0.5 * 200e-6 / 20e-6)
    assert sfdr == pytest.approx(-20 * math.log10(third / (1 - 3 * third)), abs=0.5)
    assert model.sfdr_db(one_cell(cubic=0.4), fs=13.5e6, samples=1024, oversample=8, output_peak=5.0) < sfdr - 10


def test_staircase_holds_each_sample():
    steps = model.staircase(8, 1, 4)
    assert len(steps) == 32
    assert np.all(steps[4:8] == steps[4])
    assert steps[8] == pytest.approx(math.sin(2 * math.pi * 2 / 8))


@pytest.mark.parametrize("supply, expected", [(2e-6, 40.0), (4e-6, 40.0 - 20 * math.log10(2))])
def test_a_known_supply_gain_gives_its_psrr(supply, expected):
    assert model.psrr_db(one_cell(supply=supply), 1e3, 5.5e6) == pytest.approx(expected, abs=0.01)


def test_output_noise_of_one_cell():
    network = one_cell(noise=4e-24)
    density = model.output_noise_density(network, np.array([1e6]))[0]
    expected = (4e-24 + 2 * 4 * KT * 20e-6) / 20e-6 ** 2
    assert density == pytest.approx(expected, rel=1e-6)
    total = model.integrated_noise_v(network, 1e3, 1e6)
    assert total == pytest.approx(math.sqrt(expected * (1e6 - 1e3)), rel=1e-3)


def _write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_cubic_takes_the_largest_amplitude_in_either_order(tmp_path):
    lines = ["hd3 range 0 vpk 0.25 db -50", "hd3 range 0 vpk 0.5 db -40",
             "hd3 range 1 vpk 0.5 db -44", "hd3 range 1 vpk 0.25 db -56"]
    forward = model.read_cubic(_write(tmp_path, "a.log", "\n".join(lines)))
    backward = model.read_cubic(_write(tmp_path, "b.log", "\n".join(reversed(lines))))
    assert forward == backward
    assert forward[0] == pytest.approx(model.cubic_from_hd3(-40, 0.5))
    assert forward[1] == pytest.approx(model.cubic_from_hd3(-44, 0.5))


def test_read_supply_takes_the_worst_sample_in_either_order(tmp_path):
    low = _write(tmp_path, "low.log", "supply mhz 0.001 re_us 0.1 im_us 0.0\nsupply mhz 1 re_us 0.0 im_us 0.3\n")
    high = _write(tmp_path, "high.log", "supply mhz 0.001 re_us -0.2 im_us 0.0\nsupply mhz 1 re_us 0.1 im_us 0.0\n")
    for order in ([low, high], [high, low]):
        freq, worst = model.read_supply(order)
        assert freq == pytest.approx([1e3, 1e6])
        assert worst == pytest.approx([0.2e-6, 0.3e-6])


@pytest.mark.parametrize("reader, text, message", [
    (model.read_cubic, "hd3 range 0 vpk 0.5 db -40\n", "both ranges"),
    (model.read_cubic, "hd3 range 0 vpk 0.5 db x\nhd3 range 1 vpk 0.5 db -40\n", "cannot read"),
    (model.read_cubic, "hd3 range 0 vpk 0.5 db 3\nhd3 range 1 vpk 0.5 db -40\n", "usable"),
    (model.read_noise, "noise range 0 mhz 1 a2_per_hz 1e-24\n", "both ranges"),
    (model.read_noise, "noise range 0 mhz 1 a2_per_hz nan\nnoise range 1 mhz 1 a2_per_hz 1e-24\n", "usable"),
    (model.read_noise, "nothing here\n", "no 'noise' lines"),
    (model.read_passives, "c1_ff = 2800\n", "missing"),
    (model.read_values, ".param k_in=1.0\n", "every cell"),
    (model.read_values, ".param k_in\n", "cannot read"),
    (model.read_temperature, "noise_temp_c_range0 = warm\n", "cannot read"),
])
def test_garbled_or_missing_block_figures_fail(tmp_path, reader, text, message):
    with pytest.raises(ValueError, match=message):
        reader(_write(tmp_path, "bench.log", text))


def test_missing_block_logs_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        model.read_cubic(tmp_path / "none.log")
    with pytest.raises(ValueError, match="cannot read"):
        model.read_supply([tmp_path / "none.log"])
    with pytest.raises(ValueError, match="no supply samples"):
        model.read_supply([])


def test_passives_replace_the_design_capacitors():
    passives = {figure: 1000.0 for figure in model.CAPACITOR_FIGURES.values()}
    passives.update({name: 100.0 for name in model.RESISTOR_FIGURES})
    passives["ceu_ff"] = 90.0
    values = model.element_values({"c1_f": 1.0, "k_in": 2.0}, passives)
    assert values["c1_f"] == pytest.approx(1e-12)
    assert values["ce1_f"] == pytest.approx(design.EQUALISER_UNITS["ce1_f"] * 90e-15)
    assert values["ce2_f"] == pytest.approx(design.EQUALISER_UNITS["ce2_f"] * 90e-15)
    assert values["k_in"] == 2.0


LADDER = (".subckt ladder inp inn outp outn\ncw1p n1p vss 25f\ncw1n n1n vss 35f\ncw3p outp vss 20f\n"
          "cw3n outn vss 20f\ncwlp nlp vss 1e-14\ncwln nln vss 10f\ncx1 n1p outn 4f\ncx2 n1n outp 4f\n"
          "cb n1p n1n 3f\n.ends ladder\n")


def test_read_wiring_takes_ground_coupling_and_bridging_capacitors(tmp_path):
    netlist = _write(tmp_path, "cells.spice", (CASES / "extracted_equaliser.spice").read_text() + LADDER)
    matrix = model.read_wiring(netlist, parts=("ladder",))
    n1, nl, n3 = (design.NODES.index(node) for node in ("n1", "nl", "n3"))
    assert matrix[nl, nl] == pytest.approx(10e-15)
    # 30 fF to ground per side, 4 fF to the other node and the bridge twice
    assert matrix[n1, n1] == pytest.approx(30e-15 + 4e-15 + 6e-15)
    assert matrix[n3, n3] == pytest.approx(20e-15 + 4e-15)
    # coupling to the other node's opposite side feeds the signal reversed
    assert matrix[n1, n3] == pytest.approx(+4e-15)
    assert matrix[n3, n1] == pytest.approx(+4e-15)
    both = model.read_wiring(netlist)
    out = design.NODES.index("out")
    assert both[out, out] > 0 and matrix[out, out] == 0


def test_read_wiring_refuses_a_netlist_without_its_nets(tmp_path):
    netlist = _write(tmp_path, "cells.spice", LADDER.replace("cwlp nlp vss 1e-14\n", ""))
    with pytest.raises(ValueError, match="nlp"):
        model.read_wiring(netlist, parts=("ladder",))
    with pytest.raises(ValueError, match="no .subckt equaliser"):
        model.read_wiring(_write(tmp_path, "ladder.spice", LADDER))


def _ports_text(freq, matrix):
    names = ("in", "v1", "v2", "out")
    lines = []
    for column in range(4):
        for row in range(4):
            for f, y in zip(freq, matrix[:, row, column]):
                lines.append(f"port row {names[row]} column {names[column]} mhz {f / 1e6:.9g} "
                             f"re_us {y.real * 1e6:.9g} im_us {y.imag * 1e6:.9g}")
    return "\n".join(lines) + "\n"


def test_read_ports_gives_back_a_capacitor_and_a_transconductance(tmp_path):
    freq = np.geomspace(1e4, 2e8, 30)
    matrix = np.zeros((len(freq), 4, 4), dtype=complex)
    matrix[:, 0, 0] = 2j * np.pi * freq * 100e-15
    matrix[:, 1, 1] = matrix[:, 2, 2] = matrix[:, 3, 3] = 1e-6
    matrix[:, 2, 1] = -50e-6
    ports = model.read_ports(_write(tmp_path, "eq.log", _ports_text(freq, matrix)))
    at = ports.at(np.array([0.0, 3.3e6, 1e9]))
    assert at[1, 0, 0] == pytest.approx(2j * np.pi * 3.3e6 * 100e-15, rel=1e-6)
    assert at[0, 0, 0] == 0
    assert at[1, 2, 1] == pytest.approx(-50e-6, rel=1e-6)
    assert at[2, 2, 1] == pytest.approx(-50e-6, rel=1e-6)
    assert at[1, 1, 2] == 0


def test_read_ports_refuses_a_missing_or_garbled_entry(tmp_path):
    freq = np.geomspace(1e4, 2e8, 5)
    text = _ports_text(freq, np.ones((5, 4, 4), dtype=complex))
    missing = "\n".join(line for line in text.splitlines() if "row out column in " not in line)
    with pytest.raises(ValueError, match="15 of the 16"):
        model.read_ports(_write(tmp_path, "missing.log", missing))
    unconnected = np.ones((5, 4, 4), dtype=complex)
    unconnected[:, 2, 2] = 0
    open_port = _ports_text(freq, unconnected)
    with pytest.raises(ValueError, match="port v2 draws no current"):
        model.read_ports(_write(tmp_path, "open.log", open_port))
    garbled = text.replace("port row v1 column v2 mhz 0.01 re_us 1", "port row v1 column v2 mhz 0.01 re_us one", 1)
    with pytest.raises(ValueError, match="cannot read"):
        model.read_ports(_write(tmp_path, "garbled.log", garbled))


@pytest.mark.parametrize("range_bit", [0, 1])
def test_the_equaliser_as_a_four_port_gives_the_same_channel(range_bit):
    cell = design.ideal_cell(155e-6)
    slow = design.Cell(g=cell.g, pole_hz={0: 300e6, 1: 300e6}, gout={0: 0.1e-6, 1: 0.2e-6},
                       cin={0: 90e-15, 1: 100e-15}, cout={0: 18e-15, 1: 18e-15})
    values = design.nominal(slow, fit.COEFFICIENTS)
    freq = np.geomspace(1e4, 2e8, 400)
    ladder_cells = tuple(entry for entry in design.CELLS if entry[0] not in model.EQUALISER_CELLS)
    ladder_capacitors = tuple(entry for entry in design.CAPACITORS if entry[0] not in model.EQUALISER_CAPACITORS)
    whole = design.admittance(freq, values, slow, range_bit, loads={}, load=(0, 0))
    ladder = design.admittance(freq, values, slow, range_bit, loads={}, load=(0, 0), cells=ladder_cells,
                               capacitors=ladder_capacitors)
    ports = [design.NODES.index(node) for node in model.EQUALISER_NODES]
    difference = (whole - ladder)[:, ports][:, :, ports]
    four_port = model.Ports(freq=freq, matrix=difference)
    fb = design.BAND_EDGE_HZ[range_bit]
    check = np.geomspace(fb / 20, 3 * fb, 50)
    cells_alone = model.response(model.channel(values, blocks(slow), range_bit, loads={}, load=(0, 0)), check)
    with_ports = model.response(model.channel(values, blocks(slow), range_bit, wiring=np.zeros((7, 7)), load=(0, 0),
                                              equaliser=four_port), check)
    assert np.max(np.abs(20 * np.log10(np.abs(with_ports / cells_alone)))) < 0.01


def test_mismatch_header_selects_each_mismatch_section(tmp_path):
    with_mismatch = _write(tmp_path, "mos.lib", ".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n")
    without = _write(tmp_path, "dio.lib", ".LIB dio_tt\n.ENDL dio_tt\n")
    header = f".lib {with_mismatch} mos_tt\n.lib {without} dio_tt\n.option seed=1 reltol=1e-4\n.temp 27\n"
    text = modelbench.mismatch_header(header, 7)
    assert f".lib {with_mismatch} mos_tt_mismatch" in text
    assert f".lib {without} dio_tt\n" in text
    assert ".option seed=7 reltol=1e-4" in text


def test_a_deck_that_fails_stops_the_bench(tmp_path):
    deck = _write(tmp_path, "deck.sp", "failing deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"error: forced\"\n"
                                       "quit 1\n.endc\n.end\n")
    netlist = _write(tmp_path, "cells.spice", "* no cells\n")
    with pytest.raises(modelbench.BenchError, match="failed"):
        modelbench.run_deck("failing", deck, tmp_path, "* no models\n", netlist)
    good = _write(tmp_path, "good.sp", "good deck\nr1 a 0 1k\nv1 a 0 {level}\n.param level=1\n.control\nop\n"
                                       "let x = v(a)\necho \"level = $&x\"\n.endc\n.end\n")
    modelbench.run_deck("good", good, tmp_path, "* no models\n", netlist, "level=3")
    assert modelbench.figure(tmp_path / "good.log", "level") == pytest.approx(3.0)
