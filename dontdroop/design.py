import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, replace

import numpy as np

from . import ideal

BAND_EDGE_HZ = {0: 5.5e6, 1: 11e6}
SOURCE_CONDUCTANCE = 1 / 1e3
LOAD_CAPACITANCE = 2e-12
LOAD_CONDUCTANCE = 1 / 50e3
CAP_AREA = 1.5e-15        # F per um^2, cap_cmim typical
CAP_PERIMETER = 40e-18    # F per um
RPPD_SHEET = 260.0        # ohm per square, typical
RPPD_CONTACT = 35e-6      # ohm m at each end
LEAD_WIDTH = 4e-6
LEAD_SHORTEST = 1e-6      # m of rppd body, the shortest lead resistor drawn

NODES = ("in", "n1", "nl", "n3", "v1", "v2", "out")

# cells: name, source node, destination node, sign
CELLS = (
    ("k_in", "in", "n1", +1),
    ("k_t1", "n1", "n1", -1),
    ("k_r1", "nl", "n1", -1),
    ("k_w1", "n1", "nl", +1),
    ("k_w3", "n3", "nl", -1),
    ("k_r3", "nl", "n3", +1),
    ("k_t3", "n3", "n3", -1),
    ("k_e1", "v2", "v1", -1),
    ("k_e4", "v1", "v2", +1),
    ("k_e2", "out", "v2", -1),
    ("k_e5", "n3", "v2", +1),
    ("k_e3", "v2", "out", +1),
    ("k_ef", "n3", "out", +1),
    ("k_el", "n3", "out", +1),
    ("k_et", "out", "out", -1),
)

# cells whose range pin is tied low, so their G does not double with the range
FIXED_RANGE = ("k_el",)

# the highest node against the output that the swing scaling aims at, DC to fb in both ranges;
# every node at the output's own peak, because each cell keeps its headroom at vcm +-0.25 V
SWING_TARGET = 1.0

# range-1 G of one unit of k in the channel; 163 uS rather than 155 buys back the noise that the
# saturated cascodes and top sources cost, within the power row
G_TARGET = 163e-6

# the channel's G in units of G_TARGET, the cells whose range pin is tied low at half, which the
# impedance levels may spend; the channel whose levels were set for swing alone took 18.48
G_UNIT_BUDGET = 18.44

# supply of the measured cell per unit of G, and of the cmfb and bias, at tt
SUPPLY_PER_G = 1.47
BIAS_SUPPLY = 0.26e-3
TYPICAL_VDD = 3.3

# noise band, from its low end up to fb
NOISE_LOW_HZ = 1e3
NOISE_POINTS = 400

# capacitors: name, node, other node (None for ground)
CAPACITORS = (
    ("c1_f", "n1", None),
    ("cl_f", "nl", None),
    ("c3_f", "n3", None),
    ("c2_f", "n1", "n3"),
    ("ce1_f", "v1", None),
    ("ce2_f", "v2", None),
)

# estimated wire loads per side, as placed in ladder.spice; the drawn equaliser's own wiring
# comes from its extraction (Cell.wiring)
WIRE_LOADS = {"n1": 25e-15, "nl": 20e-15, "n3": 25e-15, "v1": 0.0, "v2": 0.0, "out": 0.0}

# the equaliser's nets in its extracted netlist, as nodes of the solve
EXTRACTED_NODES = {"inp": "n3", "inn": "n3", "v1p": "v1", "v1n": "v1", "v2p": "v2", "v2n": "v2",
                   "outp": "out", "outn": "out"}

# phase-lead resistors in series with the integrating capacitors: R C = 1/wp puts a zero on
# the cells' parasitic pole, and because wp does not move with the range, one R serves both
LEAD = {"c1_f": "c1_r", "cl_f": "cl_r", "c3_f": "c3_r", "ce1_f": "ce1_r", "ce2_f": "ce2_r", "c2_f": "c2_r"}

# weight of the trim criterion's gain against the passband points
TRIM_WEIGHT = 3.0

# values the solver adjusts besides the equaliser's unit, the rest stay at their scaled nominal
LADDER_FREE = ("c1_f", "cl_f", "c3_f", "c2_f")
FREE = (*LADDER_FREE, "k_e2", "k_e5")

# the equaliser's capacitors are drawn as one common-centroid array of equal units, so they are
# whole numbers of one unit (ceu_f), as many as equaliser.spice repeats, and the solve moves the unit
EQUALISER_UNITS = {"ce1_f": 10, "ce2_f": 1}

# once the levels are set, ce1 takes a unit more or less while each step buys UNITS_STEP_DB of
# flatness, and ce2 keeps its count, because v2's capacitance is mostly the parasitics of the five
# cells on it. A count can also buy flatness by trading c1 and c3, which moves the node peaks, so a
# step must leave the ladder's capacitors within UNITS_LADDER_MOVE.
UNITS_MOST = 32
UNITS_STEP_DB = 0.01
UNITS_LADDER_MOVE = 0.1

# swing groups, each scaled until the highest of its nodes below sits at SWING_TARGET; the
# ladder's scale moves nl as well, so nl's own scale is on top of it
SWING_GROUPS = {"ladder": ("n1", "nl", "n3"), "nl": ("nl",), "v1": ("v1",), "v2": ("v2",)}
SWING_NODES = {"ladder": ("n1", "n3"), "nl": ("nl",), "v1": ("v1",), "v2": ("v2",)}

# the equaliser's integrating nodes take their swing from their capacitors and keep their writers,
# which keeps k_e1, the smallest cell, well inside the measured scaling table
CAPACITOR_SWING = ("v1", "v2")

# impedance levels that the noise sets. n1 and n3 share one, because c2 joins them. The output's
# is kept: its termination against the load's 2 pF and 50 kohm holds the load pole near 2.5 fb.
LEVEL_GROUPS = {"ladder": ("n1", "n3"), "nl": ("nl",), "v1": ("v1",), "v2": ("v2",)}
LEVEL_TOLERANCE = 0.005
BUDGET_TOLERANCE = 0.001

# the square-root rule holds while a level change keeps every transfer function, but the solve
# refits the equaliser after each change and a cell's phase depends on its k, so the rule's levels
# can come out noisier or less flat. The solve therefore also tries the way back to the levels it
# started from, in these steps, and keeps the quietest design whose flatness stays within
# LEVEL_FLATNESS_DB of the start's.
LEVEL_STEPS = (1.0, 0.5, 0.0)
LEVEL_FLATNESS_DB = 0.01


@dataclass(frozen=True)
class Scaling:
    """g(f)/g(0) of the cell at several k (ascending, k = 1 among them) and frequencies (0 first),
    and g per unit k against its value at k = 1, each per range."""

    k: np.ndarray
    freq: np.ndarray
    h: dict
    g_ratio: dict

    def at(self, k, freq, range_bit):
        if not self.k[0] * 0.95 <= k <= self.k[-1] * 1.05:
            raise ValueError(f"k = {k:.3f} is outside the measured {self.k[0]:g} to {self.k[-1]:g}")
        position = np.interp(math.log(k), np.log(self.k), np.arange(len(self.k)))
        low = min(int(position), len(self.k) - 2)
        weight = position - low
        row = (1 - weight) * self.h[range_bit][low] + weight * self.h[range_bit][low + 1]
        ratio = (1 - weight) * self.g_ratio[range_bit][low] + weight * self.g_ratio[range_bit][low + 1]
        freq = np.asarray(freq, dtype=float)
        return ratio * (np.interp(freq, self.freq, row.real) + 1j * np.interp(freq, self.freq, row.imag))


@dataclass(frozen=True)
class Cell:
    """Transconductor at k = 1, each figure per range: G, parasitic pole, output conductance,
    input and output capacitance; with a scaling table, G(f) of every other k comes from it."""

    g: dict
    pole_hz: dict
    gout: dict
    cin: dict
    cout: dict
    sense_fixed: float = 0.0
    sense_per_k: float = 0.0
    scaling: Scaling = None
    wiring: dict = None

    def transconductance(self, freq, range_bit, k=1.0):
        if self.scaling is None:
            return self.g[range_bit] / (1 + 1j * freq / self.pole_hz[range_bit])
        return self.g[range_bit] * self.scaling.at(k, freq, range_bit)

    def delay_s(self, k, freq=10e6):
        """Excess delay of one cell of this k at freq, negative where it leads."""
        phase = -np.angle(self.transconductance(np.array([freq]), 1, k)[0])
        return phase / (2 * math.pi * freq)


def read_lines(path):
    """Lines of a text file; a file that cannot be read is a ValueError like any bad input."""
    try:
        with open(path) as stream:
            return stream.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error


def spice_number(text, line, path):
    """A SPICE number with an optional scale letter, as a netlist or .param line writes it."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([afpnum]?)", text.lower())
    if match is None:
        raise ValueError(f"{path}: cannot read '{line}'")
    scale = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match[2]]
    return float(match[1]) * scale


def subcircuit(lines, name, path):
    """The lines of one subcircuit's body in a netlist."""
    starts = [number for number, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if not starts:
        raise ValueError(f"{path}: no .subckt {name}")
    if len(starts) > 1:
        raise ValueError(f"{path}: {len(starts)} subcircuits named {name}")
    for number in range(starts[0] + 1, len(lines)):
        if lines[number].lower().startswith(".ends"):
            return lines[starts[0] + 1:number]
    raise ValueError(f"{path}: subcircuit {name} has no .ends")


# scale letters of a SPICE number, the longest first
SCALES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(?!\w)")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")
FUNCTIONS = {"max": max, "min": min, "sqrt": math.sqrt, "abs": abs}


def spice_value(text, scope, path):
    """A SPICE number or expression, quoted or in braces, over the parameters in scope (lower-case
    names to values); max, min, sqrt and abs are known."""
    expression = NUMBER.sub(lambda match: repr(float(match[1]) * SCALES.get(match[2] or "", 1.0)),
                            text.strip("'{}").lower())
    if not re.fullmatch(r"[\w.+\-*/(), ]+", expression) or "__" in expression:
        raise ValueError(f"{path}: cannot read '{text}'")
    try:
        value = eval(expression, {"__builtins__": {}}, {**FUNCTIONS, **scope})
    except (NameError, SyntaxError, TypeError, ZeroDivisionError) as error:
        raise ValueError(f"{path}: cannot evaluate '{text}': {error}") from None
    return float(value)


def assignments(line):
    """The name=value pairs of a netlist line, names in lower case and values as written."""
    return [(name.lower(), value) for name, value in ASSIGNMENT.findall(line)]


def parameters(lines, scope, path):
    """scope with the .param lines among lines added in order, each over those before it."""
    scope = dict(scope)
    for line in lines:
        if line.lower().startswith(".param"):
            for name, text in assignments(line):
                scope[name] = spice_value(text, scope, path)
    return scope


def subcircuit_header(lines, name, path):
    """Ports and default parameters (unevaluated) of one subcircuit's .subckt line."""
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            return [word for word in words[2:] if "=" not in word], dict(assignments(line))
    raise ValueError(f"{path}: no .subckt {name}")


def wire_loads(cell):
    """Wire capacitance per side on each node: the ladder's estimates and the equaliser's extraction."""
    loads = dict(WIRE_LOADS)
    for node, capacitance in (cell.wiring or {}).items():
        if node in NODES:
            loads[node] = loads.get(node, 0.0) + capacitance
    return loads


def read_wiring(path):
    """Capacitance per side on the equaliser's signal nets in its extracted netlist, each capacitor
    counted in full on every net that it touches, and each node the mean of its two sides."""
    totals = {net: 0.0 for net in EXTRACTED_NODES}
    lines = subcircuit(read_lines(path), "equaliser", path)
    for line in lines:
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"{path}: cannot read '{line}'")
        value = spice_number(words[3], line, path)
        for net in words[1:3]:
            if net in totals:
                totals[net] += value
    if not all(totals.values()):
        missing = ", ".join(net for net, value in totals.items() if not value)
        raise ValueError(f"{path}: no capacitance on {missing}")
    wiring = {}
    for net, node in EXTRACTED_NODES.items():
        wiring[node] = wiring.get(node, 0.0) + totals[net] / 2
    return wiring


def drawn_units(path):
    """Counts of the equaliser's capacitor units per side, from its xc1p, xc1n, xc2p and xc2n
    instances, which must be the same on both sides."""
    counts = {}
    for line in subcircuit(read_lines(path), "equaliser", path):
        match = re.match(r"xc([12])([pn])\d+\s", line.lower())
        if match:
            key = (f"ce{match[1]}_f", match[2])
            counts[key] = counts.get(key, 0) + 1
    units = {}
    for name in EQUALISER_UNITS:
        sides = (counts.get((name, "p"), 0), counts.get((name, "n"), 0))
        if sides[0] != sides[1] or not sides[0]:
            raise ValueError(f"{path}: {name[:-2]} has {sides[0]} units on p and {sides[1]} on n")
        units[name] = sides[0]
    return units


def read_scaling(path):
    """Scaling table from the log of the cell_scaling bench, lines of the form
    'scaling range R k K mhz F g_per_k_us G h RE IM'."""
    rows = {}
    lines = read_lines(path)
    for line in lines:
        if not line.startswith("scaling "):
            continue
        words = line.split()
        try:
            if [words[i] for i in (1, 3, 5, 7, 9)] != ["range", "k", "mhz", "g_per_k_us", "h"] or len(words) != 12:
                raise ValueError
            range_bit, k, mhz, g, real, imag = int(words[2]), *(float(words[i]) for i in (4, 6, 8, 10, 11))
        except (ValueError, IndexError):
            raise ValueError(f"{path}: cannot read '{line}'") from None
        rows.setdefault(range_bit, {}).setdefault(k, {"g": g, "h": {}})["h"][mhz * 1e6] = complex(real, imag)
    if sorted(rows) != [0, 1]:
        raise ValueError(f"{path}: no scaling lines for both ranges")
    ks = np.array(sorted(rows[1]))
    freqs = sorted(next(iter(rows[1].values()))["h"])
    h, g_ratio = {}, {}
    for range_bit, table in rows.items():
        if sorted(table) != list(ks) or 1.0 not in table:
            raise ValueError(f"{path}: range {range_bit} does not hold the same k, with k = 1, as range 1")
        if any(sorted(entry["h"]) != freqs for entry in table.values()):
            raise ValueError(f"{path}: range {range_bit} does not hold the same frequencies at every k")
        h[range_bit] = np.array([[1.0 + 0j] + [table[k]["h"][f] for f in freqs] for k in ks])
        g_ratio[range_bit] = np.array([table[k]["g"] / table[1.0]["g"] for k in ks])
    return Scaling(k=ks, freq=np.array([0.0] + freqs), h=h, g_ratio=g_ratio)


def ideal_cell(g_range1=200e-6):
    zero = {0: 0.0, 1: 0.0}
    return Cell(g={0: g_range1 / 2, 1: g_range1}, pole_hz={0: math.inf, 1: math.inf},
                gout=dict(zero), cin=dict(zero), cout=dict(zero))


CELL_FIGURES = ("g_us", "pole_mhz", "gout_us", "cin_ff", "cout_ff")
CELL_UNITS = {"g_us": 1e-6, "pole_mhz": 1e6, "gout_us": 1e-6, "cin_ff": 1e-15, "cout_ff": 1e-15}


def read_figures(path, wanted):
    """Figures named in wanted from a bench log, lines of the form 'name = value'."""
    figures = {}
    lines = read_lines(path)
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals or name.strip() not in wanted:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}: cannot read '{line}'") from None
    return figures


def read_cell(path, cmfb_path=None):
    """Cell figures from the log of the transconductor bench, and the cmfb's input loading from
    the log of the cmfb bench."""
    wanted = {f"{figure}_range{range_bit}" for figure in CELL_FIGURES for range_bit in (0, 1)}
    figures = read_figures(path, wanted)
    fields = {}
    for figure in CELL_FIGURES:
        field = figure.rsplit("_", 1)[0]
        fields[field if field != "pole" else "pole_hz"] = {}
        for range_bit in (0, 1):
            name = f"{figure}_range{range_bit}"
            if name not in figures:
                raise ValueError(f"{path}: missing {name}")
            value = figures[name] * CELL_UNITS[figure]
            if not math.isfinite(value) or (figure in ("g_us", "pole_mhz") and value <= 0):
                raise ValueError(f"{path}: {name} = {figures[name]} is not a usable figure")
            fields[field if field != "pole" else "pole_hz"][range_bit] = value
    if cmfb_path is not None:
        sense = read_figures(cmfb_path, SENSE_FIGURES)
        for name in SENSE_FIGURES:
            if name not in sense:
                raise ValueError(f"{cmfb_path}: missing {name}")
            if not (math.isfinite(sense[name]) and sense[name] >= 0):
                raise ValueError(f"{cmfb_path}: {name} = {sense[name]} is not a usable figure")
        fields["sense_fixed"] = sense["cin_ff_fixed_range1"] * 1e-15
        fields["sense_per_k"] = sense["cin_ff_per_k_range1"] * 1e-15
    return Cell(**fields)


SENSE_FIGURES = ("cin_ff_fixed_range1", "cin_ff_per_k_range1")


def sense_loads(values, cell, cells=CELLS):
    """Capacitance per side that each node's cmfb puts on it, from the k of the cells it drives."""
    driven = {}
    for name, _, destination, _ in cells:
        driven[destination] = driven.get(destination, 0.0) + values[name]
    return {node: cell.sense_fixed + cell.sense_per_k * k for node, k in driven.items()}


def scale_swing(values, nodes, factor, cells=CELLS, capacitors=CAPACITORS):
    """Values with the swing of a group of nodes times factor: the cells that write the group from
    outside it times factor, those that read it into other nodes divided by it, capacitors kept."""
    _refuse_split_capacitors(nodes, capacitors)
    scaled = dict(values)
    for name, source, destination, _ in cells:
        if destination in nodes and source not in nodes:
            scaled[name] *= factor
        elif source in nodes and destination not in nodes:
            scaled[name] /= factor
    return scaled


def scale_level(values, nodes, factor, cells=CELLS, capacitors=CAPACITORS):
    """Values with the impedance level of a group of nodes divided by factor: every cell that writes
    the group, its capacitors times factor and their lead resistors divided by it, readers kept.
    Every transfer function stays, while the group's noise power at the output goes as 1/factor."""
    _refuse_split_capacitors(nodes, capacitors)
    scaled = dict(values)
    for name, _, destination, _ in cells:
        if destination in nodes:
            scaled[name] *= factor
    for name, node, _ in capacitors:
        if node in nodes:
            scaled[name] *= factor
            if scaled.get(LEAD[name]):
                scaled[LEAD[name]] /= factor
    return scaled


def _refuse_split_capacitors(nodes, capacitors):
    for name, node, other in capacitors:
        if other is not None and (node in nodes) != (other in nodes):
            raise ValueError(f"{name} joins {node} and {other}, so they must be scaled together")


def nominal(cell, coefficients, scales=None, levels=None, g_target=None):
    """Ideal element values for a range-1 G of g_target per unit, before parasitics are absorbed.

    scales holds the swing of each of SWING_GROUPS against its natural value, and levels the
    factor on the writers and capacitors of each of LEVEL_GROUPS.
    """
    scales = scales or {}
    levels = levels or {}
    g = g_target or G_TARGET
    fb = BAND_EDGE_HZ[1]
    omega_c = 2 * math.pi * ideal.RIPPLE_EDGE_OVER_FB * fb
    values = {"k_in": 2.0, "k_t1": 1.0, "k_r1": 2.0, "k_w1": 1.0, "k_w3": 1.0, "k_r3": 2.0, "k_t3": 1.0}
    values["c1_f"] = ideal.C1 * g / omega_c
    values["c3_f"] = ideal.C3 * g / omega_c
    values["c2_f"] = ideal.C2 * g / omega_c
    values["cl_f"] = values["k_r1"] * values["k_w1"] * ideal.L2 * g / omega_c

    # equaliser: g1 g4 / (C1 C2) = w0^2, b = g2 g3 / (C2 gT), a = g3 g5 / (C2 gF)
    omega_0 = 2 * math.pi * coefficients.f0_over_fb * fb
    values.update(k_ef=2.0, k_et=2.0, k_el=0.0, k_e1=0.35, k_e4=0.35, k_e3=1.3)
    values["ce1_f"] = values["k_e1"] * g / omega_0
    values["ce2_f"] = values["k_e4"] * g / omega_0
    k_ratio = values["ce2_f"] * omega_0 / g
    values["k_e2"] = k_ratio * values["k_et"] / (coefficients.q_pole * values["k_e3"])
    values["k_e5"] = k_ratio * values["k_ef"] / (coefficients.q_zero * values["k_e3"])

    # swings, then impedance levels
    for group, nodes in SWING_GROUPS.items():
        values = scale_swing(values, nodes, scales.get(group, 1.0))
        if group in CAPACITOR_SWING:
            values = scale_level(values, nodes, 1 / scales.get(group, 1.0))
    for group, nodes in LEVEL_GROUPS.items():
        values = scale_level(values, nodes, levels.get(group, 1.0))

    # k in units of the measured cell
    unit = g / cell.g[1]
    for name, *_ in CELLS:
        values[name] *= unit
    return values


def _cell_range(name, range_bit):
    return 0 if name in FIXED_RANGE else range_bit


def admittance(freq, values, cell, range_bit, loads=None, load=(LOAD_CONDUCTANCE, LOAD_CAPACITANCE), wiring=None,
               cells=CELLS, capacitors=CAPACITORS):
    """Nodal admittance matrix of the differential network at each frequency, rows and columns in
    the order of NODES, with the source's conductance on the input node; loads holds the wire
    capacitance per side of each node (wire_loads(cell) by default), wiring an optional matrix of
    wire capacitance between the nodes as well, and load the output's conductance and
    capacitance per side.  cells and capacitors may leave out a part of the network that the
    caller stamps itself."""
    index = {node: position for position, node in enumerate(NODES)}
    size = len(NODES)
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    matrix = np.zeros((len(s), size, size), dtype=complex)

    def add(row, column, value):
        matrix[:, index[row], index[column]] += value

    add("in", "in", SOURCE_CONDUCTANCE)

    for name, source, destination, sign in cells:
        k = values[name]
        r = _cell_range(name, range_bit)
        add(destination, source, -sign * k * cell.transconductance(freq, r, k))
        add(destination, destination, k * (cell.gout[r] + s * cell.cout[r]))
        add(source, source, k * s * cell.cin[r])

    for name, node, other in capacitors:
        branch = s * values[name] / (1 + s * values[name] * values.get(LEAD[name], 0.0))
        add(node, node, branch)
        if other is not None:
            add(other, other, branch)
            add(node, other, -branch)
            add(other, node, -branch)

    for node, capacitance in (wire_loads(cell) if loads is None else loads).items():
        add(node, node, s * capacitance)
    for node, capacitance in sense_loads(values, cell, cells).items():
        add(node, node, s * capacitance)
    add("out", "out", load[0] + s * load[1])
    if wiring is not None:
        matrix += s[:, None, None] * wiring
    return matrix


def node_voltages(freq, values, cell, range_bit):
    """Differential node voltages for a unit source behind 1 kohm per side."""
    matrix = admittance(freq, values, cell, range_bit)
    excitation = np.zeros(matrix.shape[:2], dtype=complex)
    excitation[:, NODES.index("in")] = SOURCE_CONDUCTANCE
    solution = np.linalg.solve(matrix, excitation[..., None])[..., 0]
    return {node: solution[:, position] for position, node in enumerate(NODES)}


def channel_response(freq, values, cell, range_bit):
    return node_voltages(freq, values, cell, range_bit)["out"]


def _grid(fb):
    return fb * np.concatenate([np.geomspace(0.05, 1.6, 48), np.linspace(2.3, 3.2, 10)])


def _residuals(values, cell, coefficients):
    residuals = []
    for range_bit, fb in BAND_EDGE_HZ.items():
        freq = _grid(fb)
        target = ideal.cascade(freq, fb, coefficients)
        actual = channel_response(freq, values, cell, range_bit)
        ratio = actual / target
        ratio = ratio / ratio[0]
        weight = np.where(freq < 2 * fb, 1.0, 0.1)
        weight = np.where(freq <= fb, 1.0, weight * 0.3)
        residuals.append(weight * 20 * np.log10(np.abs(ratio)))

        # the trim reads the gain at 1.5 fb against fb/10, so both ranges must hold it
        trim = np.array([fb / 10, 1.5 * fb])
        ratio = channel_response(trim, values, cell, range_bit) / ideal.cascade(trim, fb, coefficients)
        residuals.append(np.array([TRIM_WEIGHT * 20 * np.log10(np.abs(ratio[1] / ratio[0]))]))
    return np.concatenate(residuals)


def node_delay_s(values, cell, node):
    """Mean excess delay of the cells that feed a node, weighted by their k; the lead resistor in
    series with the node's capacitor cancels it, and a node whose cells lead gets the shortest."""
    feeding = [(values[name], cell.delay_s(values[name])) for name, _, destination, _ in CELLS
               if destination == node]
    return sum(k * delay for k, delay in feeding) / sum(k for k, _ in feeding)


def absorbed(cell, coefficients, scales, levels=None):
    """Nominal values with the parasitic capacitance on each node taken out of its capacitor and
    the cells' output conductance out of the terminations: where the solve starts."""
    start = nominal(cell, coefficients, scales, levels)

    # parasitic capacitance on each node comes out of its capacitor
    parasitic = {node: wire_loads(cell).get(node, 0.0) for node in NODES}
    for node, capacitance in sense_loads(start, cell).items():
        parasitic[node] += capacitance
    for name, source, destination, _ in CELLS:
        parasitic[destination] += start[name] * cell.cout[1]
        parasitic[source] += start[name] * cell.cin[1]
    for name, node, other in CAPACITORS:
        if other is None:
            start[name] = max(start[name] - parasitic[node], 0.05 * start[name])

    # terminations take up the output conductance of the cells on their node
    on_node = {"n1": ("k_in", "k_t1", "k_r1"), "n3": ("k_r3", "k_t3")}
    for termination, node in (("k_t1", "n1"), ("k_t3", "n3")):
        start[termination] -= sum(start[name] for name in on_node[node]) * cell.gout[1] / cell.g[1]
    return start


def solve_scaled(cell, coefficients, scales, levels=None, guess=None, units=None):
    """Element values that make the network match the ideal cascade in both ranges, at fixed swings
    and levels, with the equaliser's capacitors as counts of one unit (ceu_f), those drawn unless
    units gives others; and the free values relative to their start, by name, which seed the next
    solve."""
    start = absorbed(cell, coefficients, scales, levels)
    ladder_scale = scales.get("ladder", 1.0)
    units = units or EQUALISER_UNITS
    start["ceu_f"] = sum(start[name] for name in units) / sum(units.values())
    free = (*FREE, "ceu_f")
    scale = np.array([start[name] for name in free])
    relative = np.clip([(guess or {}).get(name, 1.0) for name in free], 0.5, 1.5)

    # the feedforward follows the termination and its cells' output conductance in both ranges,
    # and the fixed slice, whose range pin is tied low, carries the load conductance
    def unpack(x):
        values = dict(start)
        values.update({name: value for name, value in zip(free, x * scale)})
        for name, count in units.items():
            values[name] = count * values["ceu_f"]
        nodes = {name: node for name, node, other in CAPACITORS if other is None}
        for capacitor, resistor in LEAD.items():
            if capacitor in nodes:
                tau = node_delay_s(values, cell, nodes[capacitor])
                values[resistor] = max(tau / values[capacitor], LEAD_MINIMUM)
            else:
                values[resistor] = 0.0
        k_out = values["k_e3"] + 2 * values["k_et"]
        values["k_ef"] = (values["k_et"] + k_out * cell.gout[1] / cell.g[1]) / ladder_scale
        values["k_el"] = LOAD_CONDUCTANCE / cell.g[0] / ladder_scale
        return values

    # a light pull towards the nominal values keeps the solution unique
    def residuals(x):
        return np.concatenate([_residuals(unpack(x), cell, coefficients), 0.02 * (x - 1)])

    from scipy.optimize import least_squares

    result = least_squares(residuals, relative, bounds=(0.5, 1.5), x_scale=1.0, max_nfev=400)
    if not result.success:
        raise RuntimeError(f"design solve failed: {result.message}")
    return unpack(result.x), dict(zip(free, result.x))


def written_k(values, cells=CELLS):
    """k of the cells that write each node."""
    written = {}
    for name, _, destination, _ in cells:
        written[destination] = written.get(destination, 0.0) + values[name]
    return written


def node_noise(values, cell, range_bit, cells=CELLS, capacitors=CAPACITORS, loads=None,
               load=(LOAD_CONDUCTANCE, LOAD_CAPACITANCE)):
    """Output noise power, NOISE_LOW_HZ to fb, of the cells that write each node. Every cell's
    output noise current density is taken as 4kTF times its G with one F for all, and the power
    is given in units of 4kTF."""
    for name, source, destination, _ in cells:
        for node in (source, destination):
            if node not in NODES:
                raise ValueError(f"cell {name} reaches {node}, which is not a node of the network")
    freq = np.geomspace(NOISE_LOW_HZ, BAND_EDGE_HZ[range_bit], NOISE_POINTS)
    matrix = admittance(freq, values, cell, range_bit, loads=loads, load=load, cells=cells, capacitors=capacitors)

    # the transposed system gives the transimpedance from every node to the output in one solve
    unit = np.zeros(matrix.shape[:2], dtype=complex)
    unit[:, NODES.index("out")] = 1.0
    transimpedance = np.linalg.solve(np.swapaxes(matrix, 1, 2), unit[..., None])[..., 0]
    gain = np.trapezoid(np.abs(transimpedance) ** 2, freq, axis=0)

    power = {}
    for name, _, destination, _ in cells:
        g = values[name] * cell.g[_cell_range(name, range_bit)]
        power[destination] = power.get(destination, 0.0) + g * gain[NODES.index(destination)]
    if not all(math.isfinite(value) and value >= 0 for value in power.values()):
        raise ValueError(f"output noise by node is not usable: {power}")
    return power


def noise_split(values, cell):
    """Output noise power of each node's writers, both ranges together, and the k that writes it."""
    power = {}
    for range_bit in BAND_EDGE_HZ:
        for node, value in node_noise(values, cell, range_bit).items():
            power[node] = power.get(node, 0.0) + value
    return power, written_k(values)


def noise_levels(power, written, budget, groups=LEVEL_GROUPS):
    """Factor on each group's level that gives the least output noise for the k that the groups
    share. A factor a divides a group's noise power by a and multiplies its k by a, so the least
    sum of power over a, at a fixed sum of a times k, sets each a as the square root of the
    group's power over its k."""
    totals = {}
    for group, nodes in groups.items():
        missing = [node for node in nodes if node not in power or node not in written]
        if missing:
            raise ValueError(f"no noise power or k for {', '.join(missing)}")
        noise = sum(power[node] for node in nodes)
        k = sum(written[node] for node in nodes)
        if not (math.isfinite(noise) and math.isfinite(k) and noise >= 0 and k > 0):
            raise ValueError(f"{group}: noise power {noise} and k {k} are not usable")
        totals[group] = noise, k
    root = sum(math.sqrt(noise * k) for noise, k in totals.values())
    if not (math.isfinite(budget) and budget > 0 and root > 0):
        raise ValueError(f"no levels for a budget of {budget} k and noise {power}")
    return {group: math.sqrt(noise / k) * budget / root for group, (noise, k) in totals.items()}


def g_units(values, cell, names=None):
    """Range-1 G of the cells in units of G_TARGET, a cell whose range pin is tied low at half."""
    names = names or [name for name, *_ in CELLS]
    return sum(values[name] * (0.5 if name in FIXED_RANGE else 1.0) for name in names) * cell.g[1] / G_TARGET


def level_budget(values, cell, groups=LEVEL_GROUPS):
    """k that the level groups may share: G_UNIT_BUDGET less the cells that write other nodes."""
    grouped = {node for nodes in groups.values() for node in nodes}
    others = [name for name, _, destination, _ in CELLS if destination not in grouped]
    return (G_UNIT_BUDGET - g_units(values, cell, others)) * G_TARGET / cell.g[1]


def projected_power_w(values, cell):
    return (g_units(values, cell) * G_TARGET * SUPPLY_PER_G + BIAS_SUPPLY) * TYPICAL_VDD


def worst_flatness_db(values, cell, coefficients):
    return max(flatness_residual_db(values, cell, coefficients, range_bit) for range_bit in BAND_EDGE_HZ)


def choose_units(values, cell, coefficients, scales, levels, guess, units):
    """Counts of the equaliser's units: ce1's count steps away from units while each step gains
    UNITS_STEP_DB of flatness and leaves the ladder's capacitors within UNITS_LADDER_MOVE; ce2's
    stays."""
    for step in (1, -1):
        counts, flatness = dict(units), worst_flatness_db(values, cell, coefficients)
        while 1 <= counts["ce1_f"] + step and sum(counts.values()) + step <= UNITS_MOST:
            trial_counts = {**counts, "ce1_f": counts["ce1_f"] + step}
            trial, _ = solve_scaled(cell, coefficients, scales, levels, guess, trial_counts)
            move = max(abs(trial[name] / values[name] - 1) for name in LADDER_FREE)
            trial_flatness = worst_flatness_db(trial, cell, coefficients)
            if trial_flatness > flatness - UNITS_STEP_DB or move > UNITS_LADDER_MOVE:
                break
            counts, flatness = trial_counts, trial_flatness
        if counts != units:
            return counts
    return dict(units)


def swing_corrections(values, cell):
    """Factor on each swing group's scale that brings its highest node to SWING_TARGET."""
    peaks = {node: max(node_peaks(values, cell, range_bit)[node] for range_bit in BAND_EDGE_HZ)
             for node in NODES[1:]}
    corrections = {group: SWING_TARGET / max(peaks[node] for node in nodes) for group, nodes in SWING_NODES.items()}
    corrections["nl"] /= corrections["ladder"]
    return corrections


@dataclass(frozen=True)
class Settled:
    """A solve whose swings and levels have settled, with the output noise power and the k that
    writes each node."""

    values: dict
    guess: dict
    scales: dict
    levels: dict
    power: dict
    written: dict

    @property
    def noise(self):
        return sum(self.power.values())


def settle(cell, coefficients, units, rule, scales, levels, guess=None, tolerance=LEVEL_TOLERANCE, iterations=30):
    """Solve again and again, scaling the swings towards SWING_TARGET of the output and the levels
    by the factors that rule(values, power, written) gives, until the swings settle within 1% and
    the levels within tolerance."""
    scales, levels = dict(scales), dict(levels)
    for _ in range(iterations):
        values, guess = solve_scaled(cell, coefficients, scales, levels, guess, units)
        swing = swing_corrections(values, cell)
        power, written = noise_split(values, cell)
        level = rule(values, power, written)
        if (all(abs(factor - 1) < 0.01 for factor in swing.values())
                and all(abs(factor - 1) < tolerance for factor in level.values())):
            return Settled(values, guess, scales, levels, power, written)
        scales = {group: scales[group] * swing[group] for group in SWING_GROUPS}
        levels = {group: levels[group] * level[group] for group in LEVEL_GROUPS}
    raise RuntimeError(f"swings and levels did not settle in {iterations} solves: swing corrections "
                       + ", ".join(f"{group} {factor:.3f}" for group, factor in swing.items()) + "; level corrections "
                       + ", ".join(f"{group} {factor:.3f}" for group, factor in level.items()))


def solve(cell, coefficients=None, choose_levels=True):
    """Element values of a settled design: swings at SWING_TARGET, and unless choose_levels is
    false, the quietest of the levels tried from the square-root rule's back to the swing
    scaling's, within G_UNIT_BUDGET, with the equaliser's capacitors in whole units."""
    from . import fit

    coefficients = coefficients or fit.COEFFICIENTS

    def hold(values, power, written):
        return {group: 1.0 for group in LEVEL_GROUPS}

    def quietest(values, power, written):
        return noise_levels(power, written, level_budget(values, cell))

    def spend(values, power, written):
        grouped = sum(written[node] for nodes in LEVEL_GROUPS.values() for node in nodes)
        return {group: level_budget(values, cell) / grouped for group in LEVEL_GROUPS}

    # each solve starts from the last one, because c1 and c3 can trade places at almost the same
    # response, and the swap moves the peak of node 1
    units = dict(EQUALISER_UNITS)
    ones = {group: 1.0 for group in LEVEL_GROUPS}
    before = settle(cell, coefficients, units, hold, {group: 1.0 for group in SWING_GROUPS}, ones)
    if not choose_levels:
        return {**before.values, "swing_scales": before.scales, "levels": before.levels, "equaliser_units": units}

    square_root = settle(cell, coefficients, units, quietest, before.scales, ones, before.guess)
    flatness_limit = worst_flatness_db(before.values, cell, coefficients) + LEVEL_FLATNESS_DB
    tried, kept, rule = {}, before, hold
    for step in LEVEL_STEPS:
        pattern = {group: square_root.levels[group] ** step for group in LEVEL_GROUPS}
        start = square_root if step == 1 else before
        design = settle(cell, coefficients, units, spend, start.scales, pattern, start.guess, BUDGET_TOLERANCE)
        flatness = worst_flatness_db(design.values, cell, coefficients)
        tried[step] = {"noise": design.noise / before.noise, "flatness_db": flatness}
        if flatness <= flatness_limit and design.noise < kept.noise:
            kept, rule = design, spend

    counts = choose_units(kept.values, cell, coefficients, kept.scales, kept.levels, kept.guess, units)
    if counts != units:
        kept = settle(cell, coefficients, counts, rule, kept.scales, kept.levels, kept.guess, BUDGET_TOLERANCE)
    return {**kept.values, "swing_scales": kept.scales, "levels": kept.levels, "equaliser_units": counts,
            "level_steps": tried,
            "noise_before": {"power": before.power, "k": before.written, "g_units": g_units(before.values, cell)},
            "noise_square_root": {"power": square_root.power, "k": square_root.written,
                                  "g_units": g_units(square_root.values, cell), "levels": square_root.levels},
            "noise_after": {"power": kept.power, "k": kept.written}}


def trim_gain_db(values, cell, range_bit):
    """Gain at 1.5 fb against fb/10 of the solved network, which the trim search aims at, since the
    small cells' lead makes the two ranges differ from the ideal cascade by a few tenths of a dB."""
    fb = BAND_EDGE_HZ[range_bit]
    response = channel_response(np.array([fb / 10, 1.5 * fb]), values, cell, range_bit)
    return float(20 * np.log10(abs(response[1]) / abs(response[0])))


def flatness_residual_db(values, cell, coefficients, range_bit):
    """Flatness with the DAC sinc, DC to fb, of the solved network."""
    fb = BAND_EDGE_HZ[range_bit]
    freq = np.linspace(fb / 100, fb, 200)
    h = channel_response(freq, values, cell, range_bit) * np.sinc(freq / (ideal.FS_OVER_FB * fb))
    db = 20 * np.log10(np.abs(h))
    return float((db.max() - db.min()) / 2)


def node_peaks(values, cell, range_bit):
    """Peak of each internal node against the output's peak, over DC to fb."""
    fb = BAND_EDGE_HZ[range_bit]
    freq = np.linspace(fb / 100, fb, 200)
    voltages = node_voltages(freq, values, cell, range_bit)
    output = np.abs(voltages["out"])
    return {node: float(np.max(np.abs(voltages[node]) / output)) for node in NODES[1:]}


def cap_side_m(capacitance):
    """Side of a square cap_cmim of this capacitance, in metres."""
    side_um = (-4 * CAP_PERIMETER + math.sqrt(16 * CAP_PERIMETER ** 2 + 4 * CAP_AREA * capacitance)) / (2 * CAP_AREA)
    return side_um * 1e-6


LEAD_MINIMUM = 2 * RPPD_CONTACT / LEAD_WIDTH + RPPD_SHEET * LEAD_SHORTEST / (LEAD_WIDTH + 6e-9)


def lead_length_m(resistance):
    """Length of a rppd of LEAD_WIDTH with this resistance, contacts included."""
    body = resistance - 2 * RPPD_CONTACT / LEAD_WIDTH
    if body <= 0:
        raise ValueError(f"{resistance:.1f} ohm is below the contact resistance of a {LEAD_WIDTH * 1e6:g} um rppd")
    return body * (LEAD_WIDTH + 6e-9) / RPPD_SHEET


def noise_lines(values, cell):
    """The output noise split by node at each stage of the level choice, the levels tried and
    kept, and the G-unit sum with its projected power."""
    lines = ["cells' output noise by node, 1 kHz to fb in both ranges: share of the power and the k "
             "that writes the node"]
    stages = (("noise_before", "at the levels of the swing scaling alone"),
              ("noise_square_root", "at the square-root rule's levels"),
              ("noise_after", "at the levels kept"))
    for key, label in stages:
        power, written = values[key]["power"], values[key]["k"]
        total = sum(power.values())
        split = ", ".join(f"{node} {100 * power[node] / total:.1f}% {written[node]:.2f}" for node in NODES[1:])
        units = values[key].get("g_units", g_units(values, cell))
        levels = values[key].get("levels")
        if levels:
            label += " (" + ", ".join(f"{group} {level:.2f}" for group, level in levels.items()) + ")"
        lines.append(f"  {label}, {units:.2f} G-units: {split}")
    steps = "; ".join(f"{step:g}: {100 * (math.sqrt(figures['noise']) - 1):+.1f}%, {figures['flatness_db']:.3f} dB"
                      for step, figures in values["level_steps"].items())
    lines.append("levels tried from the square-root rule's (1) back to the swing scaling's (0), with their "
                 f"rms noise against the swing scaling's and their worst flatness: {steps}")
    kept = sum(values["noise_after"]["power"].values()) / sum(values["noise_before"]["power"].values())
    lines.append("levels kept, as factors on the writers and capacitors of each group: "
                 + ", ".join(f"{group} {level:.3f}" for group, level in values["levels"].items())
                 + f"; the output's is fixed; rms noise {100 * (math.sqrt(kept) - 1):+.1f}%")
    ladder = [name for name, _, destination, _ in CELLS if destination in ("n1", "nl", "n3")]
    equaliser = [name for name, *_ in CELLS if name not in ladder]
    lines.append(f"G-units of {G_TARGET * 1e6:.0f} uS, k_el at half: ladder {g_units(values, cell, ladder):.2f}, "
                 f"equaliser {g_units(values, cell, equaliser):.2f}, total {g_units(values, cell):.2f} "
                 f"against a budget of {G_UNIT_BUDGET:.2f}, held to {100 * BUDGET_TOLERANCE:g}%; projected power at tt {projected_power_w(values, cell) * 1e3:.2f} mW "
                 f"({SUPPLY_PER_G:.2f} uA/uS and {BIAS_SUPPLY * 1e3:.2f} mA for the cmfb and bias at {TYPICAL_VDD:.1f} V)")
    return lines


def write_param(values, cell, coefficients, source, stream):
    print("* generated by dontdroop/design.py; do not edit by hand", file=stream)
    print(f"* cell figures from {source}", file=stream)
    for range_bit in (0, 1):
        print(f"* range {range_bit} cell at k = 1: G {cell.g[range_bit] * 1e6:.2f} uS, "
              f"pole {cell.pole_hz[range_bit] / 1e6:.0f} MHz, gout {cell.gout[range_bit] * 1e6:.3f} uS, "
              f"cin {cell.cin[range_bit] * 1e15:.1f} fF, cout {cell.cout[range_bit] * 1e15:.1f} fF", file=stream)
    if cell.scaling is not None:
        delays = ", ".join(f"{name[2:]} {cell.delay_s(values[name]) * 1e12:.0f}" for name, *_ in CELLS)
        print(f"* excess delay of each cell at 10 MHz, ps (negative leads): {delays}", file=stream)
    if cell.wiring:
        print("* drawn equaliser's wiring from its extraction, per side on the signal nodes", file=stream)
        wiring = " ".join(f"wire_{node}={capacitance:.4e}" for node, capacitance in cell.wiring.items())
        print(f".param {wiring}", file=stream)
    print(f"* cmfb sense loading per side: {cell.sense_fixed * 1e15:.1f} fF and "
          f"{cell.sense_per_k * 1e15:.1f} fF per unit of k on the node", file=stream)
    scales = values.get("swing_scales", {})
    print(f"* one unit of k in the design: {G_TARGET * 1e6:.0f} uS at range 1; swing scales "
          + ", ".join(f"{name} {scale:.3f}" for name, scale in scales.items()), file=stream)
    for line in noise_lines(values, cell):
        print(f"* {line}", file=stream)
    print(f"* equaliser fit f0 {coefficients.f0_over_fb:.4f} fb, Qp {coefficients.q_pole:.3f}, "
          f"Qz {coefficients.q_zero:.4f}, error {coefficients.error_db:.3f} dB", file=stream)
    for range_bit in (0, 1):
        flatness = flatness_residual_db(values, cell, coefficients, range_bit)
        peaks = ", ".join(f"{node} {peak:.2f}" for node, peak in node_peaks(values, cell, range_bit).items())
        print(f"* range {range_bit}: solved flatness {flatness:.3f} dB, node peaks against output: {peaks}",
              file=stream)
    ks = " ".join(f"{name}={values[name]:.4f}" for name, *_ in CELLS)
    print(f".param {ks}", file=stream)
    for name, *_ in CAPACITORS:
        side = cap_side_m(values[name])
        line = f".param {name}={values[name]:.4e} {name[:-2]}_w={side:.4e}"
        resistance = values.get(LEAD[name], 0.0)
        if resistance > 0:
            line += f" {LEAD[name]}={resistance:.1f} {LEAD[name]}l={lead_length_m(resistance):.4e}"
        print(line, file=stream)
    unit = values["ceu_f"]
    counts = ", ".join(f"{name[:-2]} {count}" for name, count in values["equaliser_units"].items())
    print(f"* equaliser capacitors in units of ceu_f per side: {counts}", file=stream)
    print(f".param ceu_f={unit:.4e} ceu_w={cap_side_m(unit):.4e}", file=stream)
    ideal_target = ideal.trim_target_db(BAND_EDGE_HZ[1], coefficients)
    targets = " ".join(f"trim_target_db{range_bit}={trim_gain_db(values, cell, range_bit):.3f}"
                       for range_bit in (0, 1))
    print(f"* trim targets: the solved channel's gain at 1.5 fb against fb/10 in each range, "
          f"where the ideal cascade gives {ideal_target:.3f} dB", file=stream)
    print(f".param {targets}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ladder and equaliser element values from the measured transconductor")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--cell", help="run.log of the transconductor bench")
    parser.add_argument("--cmfb", help="run.log of the cmfb bench, for the sense loading of each node")
    parser.add_argument("--scaling", help="run.log of the cell_scaling bench, for G(f) of every k")
    parser.add_argument("--wiring", help="the drawn equaliser's extracted netlist, for its wire loads")
    source.add_argument("--ideal-g-us", type=float, help="ideal cells of this range-1 G")
    parser.add_argument("--equaliser", default="spice/equaliser.spice",
                        help="the equaliser's schematic, whose capacitor units a measured cell's solve must keep")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    if arguments.cell:
        if not (arguments.cmfb and arguments.scaling):
            parser.error("--cell needs --cmfb and --scaling")
        cell = replace(read_cell(arguments.cell, arguments.cmfb), scaling=read_scaling(arguments.scaling),
                       wiring=read_wiring(arguments.wiring) if arguments.wiring else None)
        origin = ("the transconductor, cmfb and cell_scaling benches, `signoff sim signoff/dontdroop.toml "
                  "transconductor --corner tt` and the same for the other two (schematic)")
        if arguments.wiring:
            origin += (", and the wiring of the equaliser drawn from the previous solve, "
                       "`signoff extract signoff/equaliser.toml equaliser`")
    else:
        cell, origin = ideal_cell(arguments.ideal_g_us * 1e-6), f"ideal cells of {arguments.ideal_g_us:g} uS"
    from . import fit

    coefficients = fit.COEFFICIENTS
    values = solve(cell, coefficients)
    if arguments.cell:
        drawn = drawn_units(arguments.equaliser)
        if values["equaliser_units"] != drawn:
            print(f"error: the solve takes {values['equaliser_units']} units of the equaliser's capacitors, and "
                  f"{arguments.equaliser} draws {drawn}; repeat its xc1p, xc1n, xc2p and xc2n instances to match, "
                  "set EQUALISER_UNITS to the same and solve again", file=sys.stderr)
            return 1
    with open(arguments.output, "w") as stream:
        write_param(values, cell, coefficients, origin, stream)
    return 0


if __name__ == "__main__":
    sys.exit(main())
