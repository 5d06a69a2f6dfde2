from pathlib import Path

import pytest

from dontdroop import coupling

CASE = Path(__file__).parent / "cases" / "coupling_equaliser.spice"


def sides(text, pair):
    rows, worst, good = coupling.compare(coupling.read_coupling(text), *pair)
    return {reference: (one, other) for reference, one, other in rows}, worst, good


def test_read_coupling_adds_the_capacitors_of_two_nets_in_either_order():
    found = coupling.read_coupling(CASE)
    assert found["v2n", "vss"] == pytest.approx(20e-15)
    assert found["bias", "v1n"] == pytest.approx(3.2e-15)
    assert found["bias", "v1p"] == pytest.approx(3e-15)


def test_each_side_keeps_its_own_figures():
    rows, worst, good = sides(CASE, ("outp", "outn"))
    assert rows["vdd"] == (pytest.approx(15.6e-15), pytest.approx(4.8e-15))
    assert rows["ncas"] == (pytest.approx(11e-15), pytest.approx(10.5e-15))
    assert worst[0] == "vdd" and not good


def test_the_bound_is_ten_percent_or_one_femtofarad():
    assert coupling.within(20e-15, 21.9e-15) and coupling.within(21.9e-15, 20e-15)
    assert not coupling.within(20e-15, 22.5e-15) and not coupling.within(22.5e-15, 20e-15)
    assert coupling.within(0.5e-15, 1.4e-15) and not coupling.within(0.5e-15, 1.6e-15)
    assert not coupling.within(5e-15, 10e-15) and not coupling.within(10e-15, 5e-15)


def test_the_worst_reference_is_found_whichever_side_is_larger():
    # v2p has twice the vss of v2n; swapping the sides must find the same worst
    for pair in (("v2p", "v2n"), ("v2n", "v2p")):
        rows, worst, good = sides(CASE, pair)
        assert worst[0] == "vss" and not good
        assert sorted(worst[1:]) == [pytest.approx(20e-15), pytest.approx(40e-15)]
    rows, worst, good = sides(CASE, ("inp", "inn"))
    assert good and worst[0] == "tail"


def test_report_lists_the_pairs_outside_and_the_inner_pairs(capsys):
    outside = coupling.report(coupling.read_coupling(CASE))
    assert outside == [("outp", "outn"), ("v2p", "v2n")]
    text = capsys.readouterr().out
    assert "xe1_fa1/xe1_fa2: within" in text
    assert "xe1_sa1/xe1_sa2: not checked" in text
    assert "5 of 7 pairs within the bound" in text


def test_main_exits_non_zero_outside_the_bound_and_zero_within(tmp_path):
    assert coupling.main([str(CASE)]) == 1
    mended = tmp_path / "mended.spice"
    text = CASE.read_text().replace("outp vdd 1.56e-14", "outp vdd 5.1e-15").replace("v2p vss 40f", "v2p vss 20f")
    mended.write_text(text)
    assert coupling.main([str(mended)]) == 0


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "none.spice")]) == 2
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("Cw4 outp vdd 1.56e-14", "Cw4 outp vdd"))
    assert coupling.main([str(garbled)]) == 2
    assert "cannot read 'Cw4 outp vdd'" in capsys.readouterr().err
    unit = tmp_path / "unit.spice"
    unit.write_text(CASE.read_text().replace("Cw5 outn vdd 4.8e-15", "Cw5 outn vdd 4.8x"))
    assert coupling.main([str(unit)]) == 2
    lost = tmp_path / "lost.spice"
    lost.write_text(CASE.read_text().replace("Cw0 inp vss 20f\n", "").replace("Cw2 inp tail 0.5f\n", ""))
    assert coupling.main([str(lost)]) == 2
