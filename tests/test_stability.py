import re
from pathlib import Path

import pytest

from dontdroop.stability import break_net, break_nets, read_breaks

ROOT = Path(__file__).resolve().parents[1]

# two blocks in the extracted form, each with a net cmcv2: in the equaliser three cells' top
# sources (one in capitals, one continued on a '+' line) hang on cmcv2 by their gates, next to
# the CMFB's replica, sense device and feedforward cap, a wiring cap, a device with only its bulk
# on the net and one on a net whose name starts with cmcv2
EXTRACTED = """\
* extraction
X99 top_d cmcv2 top_s vdd sg13_hv_pmos w=1u l=1u
.subckt equaliser v2p v2n vcm bias vdd vss
X13 xe4_pb1 cmcv2 xe4_fb1 vdd sg13_hv_pmos ad=1.2p w=3.785u l=1u
X14 xe4_pb2 cmcv2 xe4_fb2 vdd sg13_hv_pmos ad=1.2p w=3.785u l=1u
X15 XE2_PB1 CMCV2 XE2_FB1 VDD SG13_HV_PMOS
+ ad=1.2p w=3.785u l=1u
* X16 xe2_pb2 cmcv2 xe2_fb2 vdd sg13_hv_pmos w=3.785u l=1u
X679 xcmv2_pr cmcv2 cmcv2 vdd sg13_hv_pmos w=8u l=1u
X71 cmcv2 vcm xcmv2_so vss sg13_hv_nmos w=4u l=1u
X735 cmcv2 v2n cap_cmim l=11.685u w=11.685u
Cw2 bias cmcv2 1.6797e-16
X80 x80_d x80_g x80_s cmcv2 sg13_hv_pmos w=1u l=1u
X81 x81_d cmcv2x x81_s vdd sg13_hv_pmos w=1u l=1u
X82 xe1_pb1 cmcv1 xe1_fb1 vdd sg13_hv_pmos w=3.785u l=1u
.ends
.subckt other a b vdd
X1 a cmcv2 b vdd sg13_hv_pmos w=1u l=1u
Cw1 cmcv2 vdd 1f
.ends
"""

MOVED = {"X13", "X14", "X15"}
PROBES = ["vstab_v2 stab_v2 cmcv2 dc 0 ac 0", "istab_v2 0 stab_v2 dc 0 ac 0"]

# schematic form: a transconductor port list and two cells on a net, one on another
CELLS = """\
.subckt transconductor inp inn outp outn cmc tail vdd vss k=1
xpa1 fa1 cmc pa1 vdd sg13_hv_pmos w=16u l=1u
.ends transconductor
.subckt block inp inn outp outn vcm bias vdd vss
xa inp inn outp outn cmca tail vdd vss transconductor k={k_a}
xb outn outp outp outn cmca tail vdd vss transconductor k=2
xc inp inn outp outn cmcb tail vdd vss transconductor
xf outp outn vcm cmca bias vdd vss cmfb k=3
cw cmca vss 60f
.ends block
"""


def block_lines(text, block):
    """Lines of subcircuit block, .subckt and .ends lines left out."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {block} "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start + 1:end]


def by_name(lines):
    return {line.split()[0]: line for line in lines if line.strip() and not line.startswith("*")}


def test_cells_move_and_the_cmfb_stays():
    text, moved = break_net(EXTRACTED, "equaliser", "cmcv2", "v2")
    assert moved == len(MOVED)
    before = by_name(block_lines(EXTRACTED.replace("\n+ ", " "), "equaliser"))
    after = by_name(block_lines(text, "equaliser"))

    # the gate of each top source, and only the gate, goes to the cells' side
    for name in MOVED:
        words = before[name].split()
        words[2] = "stab_v2"
        assert after[name].split() == words
    assert after["X15"] == "X15 XE2_PB1 stab_v2 XE2_FB1 VDD SG13_HV_PMOS ad=1.2p w=3.785u l=1u"

    # replica (gate and source on the net), sense device (drain), feedforward and wiring caps,
    # a bulk, a net that only starts with the same name and another cmc net stay as they were
    for name in ("X679", "X71", "X735", "Cw2", "X80", "X81", "X82"):
        assert after[name] == before[name]

    # the probes close the block, voltage probe first, plus on the cells' side
    assert block_lines(text, "equaliser")[-2:] == PROBES
    assert sum(line in PROBES for line in text.splitlines()) == 2

    # the comment, the top level and the other block with its own cmcv2 are untouched
    assert "* X16 xe2_pb2 cmcv2 xe2_fb2 vdd sg13_hv_pmos w=3.785u l=1u" in text.splitlines()
    assert "X99 top_d cmcv2 top_s vdd sg13_hv_pmos w=1u l=1u" in text.splitlines()
    assert block_lines(text, "other") == block_lines(EXTRACTED, "other")


def test_only_the_continuation_joins():
    # every line but the continued one comes out as it went in
    text, _ = break_net(EXTRACTED, "equaliser", "cmcv2", "v2")
    lines_in = EXTRACTED.splitlines()
    lines_out = text.splitlines()
    unchanged = [line for line in lines_in if line.split()[0] not in MOVED and not line.startswith("+")]
    assert [line for line in lines_out if line.split()[0] not in MOVED and line not in PROBES] == unchanged
    assert not any(line.startswith("+") for line in lines_out)


def test_break_nets_lowercases_the_break_lines_and_counts_each_loop():
    text, moved = break_nets(EXTRACTED, [("EQUALISER", "CMCV2", "v2")])
    assert moved == {"v2": len(MOVED)}
    assert text == break_net(EXTRACTED, "equaliser", "cmcv2", "v2")[0]


def test_transconductor_instances_move_on_their_cmc_port():
    text, moved = break_nets(CELLS, [("block", "cmca", "a")])
    assert moved == {"a": 2}
    after = by_name(block_lines(text, "block"))
    assert after["xa"] == "xa inp inn outp outn stab_a tail vdd vss transconductor k={k_a}"
    assert after["xb"] == "xb outn outp outp outn stab_a tail vdd vss transconductor k=2"
    before = by_name(block_lines(CELLS, "block"))
    for name in ("xc", "xf", "cw"):
        assert after[name] == before[name]
    # the transconductor's own top source, gate on its port cmc, is outside the block
    assert block_lines(text, "transconductor") == block_lines(CELLS, "transconductor")


def test_read_breaks_of_the_stability_bench():
    breaks = read_breaks((ROOT / "benches" / "stability.sp").read_text())
    assert breaks == [
        ("ladder", "cmc1", "n1"), ("ladder", "cmcl", "nl"), ("ladder", "cmc3", "n3"),
        ("equaliser", "cmcv1", "v1"), ("equaliser", "cmcv2", "v2"), ("equaliser", "cmco", "out"),
    ]


def transconductor_cmc(lines, ports):
    """Instance name and cmc node of each transconductor instance, read by port position."""
    cells = {}
    for line in lines:
        words = [w for w in line.lower().split() if "=" not in w]
        if words and words[0].startswith("x") and words[-1] == "transconductor":
            assert len(words) == len(ports) + 2, line
            cells[words[0]] = words[1 + ports.index("cmc")]
    return cells


@pytest.mark.parametrize("block", ["ladder", "equaliser"])
def test_schematic_block_breaks_at_every_cell_on_each_cmc_net(block):
    source = (ROOT / "spice" / f"{block}.spice").read_text()
    cell = (ROOT / "spice" / "transconductor.spice").read_text()
    header = next(line for line in cell.splitlines() if line.lower().startswith(".subckt transconductor "))
    ports = [w for w in header.lower().split()[2:] if "=" not in w]
    breaks = [b for b in read_breaks((ROOT / "benches" / "stability.sp").read_text()) if b[0] == block]
    assert len(breaks) == 3

    text, moved = break_nets(source + cell, breaks)
    cells_before = transconductor_cmc(block_lines(source, block), ports)
    cells_after = transconductor_cmc(block_lines(text, block), ports)
    assert cells_after.keys() == cells_before.keys()
    for _, net, loop in breaks:
        on_net = {name for name, cmc in cells_before.items() if cmc == net}
        assert on_net and moved[loop] == len(on_net)
        assert {name for name, cmc in cells_after.items() if cmc == f"stab_{loop}"} == on_net
        assert f"vstab_{loop} stab_{loop} {net} dc 0 ac 0" in text.splitlines()
        assert f"istab_{loop} 0 stab_{loop} dc 0 ac 0" in text.splitlines()

    # apart from the moved cells and the probes, the block is as it was: the CMFB instance and
    # the wiring caps keep the cmc nets
    kept_after = [line for line in block_lines(text, block)
                  if line.split()[:1] not in ([name] for name in cells_before) and "stab_" not in line]
    kept_before = [line for line in block_lines(source, block)
                   if line.split()[:1] not in ([name] for name in cells_before)]
    assert kept_after == kept_before
    for _, net, _ in breaks:
        assert any(line.startswith("xcm") and net in line.split() for line in kept_after)
    # the transconductor's own netlist, whose top sources have their gates on its port cmc, is untouched
    assert block_lines(text, "transconductor") == block_lines(cell, "transconductor")


@pytest.mark.parametrize("text, block, net, message", [
    (EXTRACTED, "ladder", "cmcv2", "the netlist has no subcircuit ladder"),
    # only the wiring cap is on bias: nothing moves
    (EXTRACTED, "equaliser", "bias", "no cell's top source is on bias in equaliser"),
    # only a top source is on cmcv1: nothing would drive it
    (EXTRACTED, "equaliser", "cmcv1", "nothing is left on cmcv1 in equaliser to drive the cells"),
    # the last block cut off before its .ends
    (EXTRACTED[:EXTRACTED.rindex(".ends")], "other", "cmcv2", "subcircuit other has no .ends"),
    # a cell with one node fewer than the transconductor's ports
    (CELLS.replace("xb outn outp outp outn cmca tail vdd vss", "xb outn outp outp outn cmca tail vdd"),
     "block", "cmca", "cannot read 'xb outn outp outp outn cmca tail vdd transconductor k=2': 7 nodes for 8 ports"),
    # a transconductor instance and no .subckt transconductor to read its ports from
    (CELLS.split(".ends transconductor\n")[1], "block", "cmca", "the netlist has no transconductor with a cmc port"),
])
def test_break_net_refuses(text, block, net, message):
    with pytest.raises(ValueError, match=f"^{re.escape(message)}$"):
        break_net(text, block, net, "x")


@pytest.mark.parametrize("deck, message", [
    ("* a deck with no break line\n.end\n", "the deck names no net to break"),
    ("* break: ladder cmc1 n1\n* break: equaliser cmcv1 n1\n", "a loop is named twice"),
])
def test_read_breaks_refuses(deck, message):
    with pytest.raises(ValueError, match=f"^{re.escape(message)}"):
        read_breaks(deck)
