"""The stability bench: every CMFB loop of the whole channel, broken at its common-mode control net.

Each cmc net that the deck names in a '* break: BLOCK NET LOOP' line is cut inside BLOCK between
its CMFB, which keeps all of the net's wiring, and the gates of the cells' top sources, which move
to a new net stab_LOOP. A voltage probe vstab_LOOP (plus on the cells' side) and a current probe
istab_LOOP (into the cells' side) join the two, both at 0 dc and 0 ac, so the channel's operating
point and trim search are those of the channel benches. The deck's .control block then runs the
trim search and benches/loop_gain.ctl, which turns the probes on one at a time.
"""
import math
import re
import sys
from pathlib import Path

from . import design
from .modelbench import BenchError, environment, run_deck

DECK = "benches/stability.sp"
BREAK = re.compile(r"^\*\s*break:\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
MOS_MODELS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
CELL = "transconductor"
CELL_PORT = "cmc"


def read_breaks(deck_text):
    """The deck's break lines as (block, net, loop) in the deck's order."""
    breaks = []
    for line in deck_text.splitlines():
        match = BREAK.match(line.strip())
        if match:
            breaks.append(match.groups())
    if not breaks:
        raise ValueError("the deck names no net to break ('* break: BLOCK NET LOOP')")
    loops = [loop for _, _, loop in breaks]
    if len(set(loops)) != len(loops):
        raise ValueError(f"a loop is named twice in the deck's break lines: {loops}")
    return breaks


def _logical_lines(text):
    """The netlist's lines with continuation lines joined to the line that they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _ports(lines, name):
    """Port names of subcircuit name, from its .subckt line."""
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [w.lower() for w in words[2:] if "=" not in w]
    return None


def _instance(words):
    """Nodes and subcircuit of an X line: the last word without '=' before the parameters."""
    plain = [w for w in words[1:] if "=" not in w]
    return plain[:-1], plain[-1].lower()


def break_net(text, block, net, loop):
    """The netlist text with net cut inside subcircuit block; returns (text, cells' terminals moved).

    The cells' side takes every MOS whose gate is on the net while its drain and source are not
    (the top sources of the drawn, flat cells) and every transconductor instance whose cmc port is
    on the net (the schematic's cells). The rest, the CMFB with its replica and feedforward
    capacitors and every wiring capacitor, stays on the net.
    """
    lines = _logical_lines(text)
    cell_ports = _ports(lines, CELL)
    cmc_index = cell_ports.index(CELL_PORT) if cell_ports and CELL_PORT in cell_ports else None
    new = f"stab_{loop}"
    inside = False
    found_block = False
    moved = 0
    kept = 0
    out = []
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == block:
            inside = found_block = True
            out.append(line)
            continue
        if inside and head == ".ends":
            if moved == 0:
                raise ValueError(f"no cell's top source is on {net} in {block}")
            if kept == 0:
                raise ValueError(f"nothing is left on {net} in {block} to drive the cells")
            out.append(f"vstab_{loop} {new} {net} dc 0 ac 0")
            out.append(f"istab_{loop} 0 {new} dc 0 ac 0")
            out.append(line)
            inside = False
            continue
        if not inside or not words or head.startswith("*") or head.startswith("."):
            out.append(line)
            continue
        lowered = [w.lower() for w in words]
        if net not in lowered[1:]:
            out.append(line)
            continue
        if head.startswith("x"):
            nodes, model = _instance(lowered)
            if model in MOS_MODELS and len(nodes) == 4:
                drain, gate, source, _ = nodes
                if gate == net and drain != net and source != net:
                    words[2] = new
                    moved += 1
                    out.append(" ".join(words))
                    continue
            elif model == CELL:
                if cmc_index is None:
                    raise ValueError(f"the netlist has no {CELL} with a {CELL_PORT} port")
                if len(nodes) != len(cell_ports):
                    raise ValueError(f"cannot read '{line}': {len(nodes)} nodes for {len(cell_ports)} ports")
                if nodes[cmc_index] == net:
                    words[1 + cmc_index] = new
                    moved += 1
                    out.append(" ".join(words))
                    continue
        kept += 1
        out.append(line)
    if not found_block:
        raise ValueError(f"the netlist has no subcircuit {block}")
    if inside:
        raise ValueError(f"subcircuit {block} has no .ends")
    return "\n".join(out) + "\n", moved


def break_nets(text, breaks):
    """The netlist with every (block, net, loop) broken, and the terminals moved for each loop."""
    moved = {}
    for block, net, loop in breaks:
        text, moved[loop] = break_net(text, block.lower(), net.lower(), loop)
    return text, moved


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    breaks = read_breaks(Path(DECK).read_text())
    text, moved = break_nets(Path(env["SIGNOFF_NETLIST"]).read_text(), breaks)
    netlist = folder / "broken.spice"
    netlist.write_text(text)
    for loop, count in moved.items():
        print(f"break_terminals_{loop} = {count}")

    run_deck("stability", DECK, folder, header, netlist)
    log = folder / "stability.log"
    names = {"trim_code"}
    for _, _, loop in breaks:
        names |= {f"phase_margin_{loop}_deg", f"unity_gain_{loop}_mhz"}
    figures = design.read_figures(log, names)
    missing = [n for n in sorted(names) if n not in figures]
    if missing:
        raise BenchError(f"{log}: no {', '.join(missing)}")
    print(f"trim_code = {int(figures['trim_code'])}")
    for _, _, loop in breaks:
        for name in (f"phase_margin_{loop}_deg", f"unity_gain_{loop}_mhz"):
            if not math.isfinite(figures[name]):
                raise BenchError(f"{name} is not finite")
            print(f"{name} = {figures[name]:.4f}")
        print(f"phase_margin_deg = {figures[f'phase_margin_{loop}_deg']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
