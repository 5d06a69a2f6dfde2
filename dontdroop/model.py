import math
from dataclasses import dataclass, replace

import numpy as np

from . import design

BOLTZMANN = 1.380649e-23

# the ladder's estimated wire loads, per side, as nodes of the network
LADDER_NETS = {"n1p": "n1", "n1n": "n1", "nlp": "nl", "nln": "nl", "outp": "n3", "outn": "n3"}

# passives as measured by benches/model_passives.sp, against the names of the design values
CAPACITOR_FIGURES = {"c1_f": "c1_ff", "cl_f": "cl_ff", "c3_f": "c3_ff", "c2_f": "c2_ff", "ceu_f": "ceu_ff"}
RESISTOR_FIGURES = ("c1_r", "cl_r", "c3_r", "ce1_r", "ce2_r")


@dataclass(frozen=True)
class Blocks:
    """What the block benches give the model at one corner: the cell (G, pole, gout, cin, cout,
    scaling with k and cmfb sense loading), its cubic coefficient per range in 1/V^2 of
    differential input, the density of its differential output noise current at k = 1 per range
    (A^2/Hz against frequency), its differential output current per volt of supply at k = 1 at
    the worst mismatch sample (A/V against frequency), and the temperature."""

    cell: design.Cell
    cubic: dict
    noise_freq: np.ndarray
    noise: dict
    supply_freq: np.ndarray
    supply: np.ndarray
    temperature_k: float

    def noise_density(self, freq, range_bit):
        log_density = np.interp(np.log(freq), np.log(self.noise_freq), np.log(self.noise[range_bit]))
        return np.exp(log_density)

    def supply_gain(self, freq):
        return np.interp(np.log(freq), np.log(self.supply_freq), np.abs(self.supply))


@dataclass(frozen=True)
class Network:
    """Differential nodal network: nodes (the source on the first), cells as (name, source,
    destination, sign, k, range bit), the admittance matrix against frequency, and the resistive
    branches whose thermal noise counts, as (node, admittance per side against frequency)."""

    nodes: tuple
    cells: tuple
    blocks: Blocks
    matrix: object
    thermal: tuple
    output: str
    source_conductance: float = design.SOURCE_CONDUCTANCE

    def index(self, node):
        return self.nodes.index(node)


# the equaliser's part of the network: the cells that drive its nodes and its capacitors
EQUALISER_NODES = ("n3", "v1", "v2", "out")
EQUALISER_CELLS = tuple(name for name, _, destination, _ in design.CELLS if destination in EQUALISER_NODES[1:])
EQUALISER_CAPACITORS = ("ce1_f", "ce2_f")


@dataclass(frozen=True)
class Ports:
    """The drawn equaliser as a linear four-port on its input, v1, v2 and output, as measured:
    differential current into each port per volt on each, against frequency."""

    freq: np.ndarray
    matrix: np.ndarray

    def at(self, freq):
        """Conductance and capacitance, G + j w C, each interpolated against log frequency and
        held beyond the measured span; at DC the conductance alone."""
        freq = np.asarray(freq, dtype=float)
        position = np.log(np.clip(freq, self.freq[0], self.freq[-1]))
        grid = np.log(self.freq)
        conductance = self.matrix.real
        capacitance = self.matrix.imag / (2 * np.pi * self.freq[:, None, None])
        result = np.empty((len(freq), *self.matrix.shape[1:]), dtype=complex)
        for row in range(self.matrix.shape[1]):
            for column in range(self.matrix.shape[2]):
                g = np.interp(position, grid, conductance[:, row, column])
                c = np.interp(position, grid, capacitance[:, row, column])
                result[:, row, column] = g + 2j * np.pi * freq * c
        return result


def channel(values, blocks, range_bit, loads=None, load=(design.LOAD_CONDUCTANCE, design.LOAD_CAPACITANCE),
            wiring=None, equaliser=None):
    """The ladder and equaliser as solved by design.py, loaded as in the benches; wiring is a
    matrix of wire capacitance between the nodes, which then take no other wire loads, and
    equaliser the drawn equaliser's measured four-port, which then stands for its cells and
    capacitors in the linear network (their noise, distortion and supply coupling stay)."""
    if wiring is not None:
        loads = {}
    cells = tuple((name, source, destination, sign, values[name], design._cell_range(name, range_bit))
                  for name, source, destination, sign in design.CELLS)
    linear_cells, capacitors = design.CELLS, design.CAPACITORS
    if equaliser is not None:
        linear_cells = tuple(entry for entry in design.CELLS if entry[0] not in EQUALISER_CELLS)
        capacitors = tuple(entry for entry in design.CAPACITORS if entry[0] not in EQUALISER_CAPACITORS)
    ports = [design.NODES.index(node) for node in EQUALISER_NODES]

    def matrix(freq):
        result = design.admittance(freq, values, blocks.cell, range_bit, loads=loads, load=load, wiring=wiring,
                                   cells=linear_cells, capacitors=capacitors)
        if equaliser is not None:
            result[:, np.ix_(ports, ports)[0], np.ix_(ports, ports)[1]] += equaliser.at(freq)
        return result

    thermal = [("in", lambda freq: np.full(len(freq), design.SOURCE_CONDUCTANCE, dtype=complex)),
               ("out", lambda freq: np.full(len(freq), load[0], dtype=complex))]
    for capacitor, node, other in design.CAPACITORS:
        resistance = values.get(design.LEAD[capacitor], 0.0)
        if other is None and resistance > 0:
            capacitance = values[capacitor]
            thermal.append((node, lambda freq, c=capacitance, r=resistance:
                            2j * np.pi * freq * c / (1 + 2j * np.pi * freq * c * r)))
    return Network(nodes=design.NODES, cells=cells, blocks=blocks, matrix=matrix, thermal=tuple(thermal),
                   output="out")


# linear response

def _solve(network, freq, currents):
    return np.linalg.solve(network.matrix(freq), currents[..., None])[..., 0]


def node_spectra(network, freq, source):
    """Node voltages for a source voltage of the given spectrum behind the source conductance."""
    currents = np.zeros((len(freq), len(network.nodes)), dtype=complex)
    currents[:, 0] = network.source_conductance * source
    return _solve(network, freq, currents)


def response(network, freq):
    freq = np.asarray(freq, dtype=float)
    return node_spectra(network, freq, np.ones(len(freq)))[:, network.index(network.output)]


def gain_db(network, freq, reference_hz):
    """Gain at freq against the gain at reference_hz, in dB."""
    h = response(network, np.concatenate([[reference_hz], np.atleast_1d(freq)]))
    return 20 * np.log10(np.abs(h[1:]) / abs(h[0]))


def transimpedance(network, freq):
    """Output voltage per unit current injected at each node, one column per node."""
    matrix = network.matrix(freq)
    unit = np.zeros((len(freq), len(network.nodes)), dtype=complex)
    unit[:, network.index(network.output)] = 1.0
    # the transposed system gives one row of the inverse in a single solve
    return np.linalg.solve(np.swapaxes(matrix, 1, 2), unit[..., None])[..., 0]


# noise

def output_noise_density(network, freq):
    """Density of the differential output noise voltage, V^2/Hz: each cell's output noise current,
    which scales with k, and each resistive branch's 4kT Re(Y) per side, twice for the pair."""
    freq = np.asarray(freq, dtype=float)
    z = transimpedance(network, freq)
    density = np.zeros(len(freq))
    for _, _, destination, _, k, range_bit in network.cells:
        density += k * network.blocks.noise_density(freq, range_bit) * np.abs(z[:, network.index(destination)]) ** 2
    for node, branch in network.thermal:
        per_side = 4 * BOLTZMANN * network.blocks.temperature_k * np.real(branch(freq))
        density += 2 * per_side * np.abs(z[:, network.index(node)]) ** 2
    return density


def integrated_noise_v(network, low_hz, high_hz, points=400):
    freq = np.geomspace(low_hz, high_hz, points)
    return math.sqrt(np.trapezoid(output_noise_density(network, freq), freq))


# supply

def supply_to_output(network, freq):
    """Output ripple per volt of supply, each cell's mismatch current taken at its worst sample and
    all of them adding in magnitude, which bounds any draw of the signs."""
    freq = np.asarray(freq, dtype=float)
    z = transimpedance(network, freq)
    ripple = np.zeros(len(freq))
    for _, _, destination, _, k, _ in network.cells:
        ripple += k * network.blocks.supply_gain(freq) * np.abs(z[:, network.index(destination)])
    return ripple


def psrr_db(network, low_hz, high_hz, points=200):
    """Signal gain against supply ripple, worst point from low_hz to high_hz."""
    freq = np.geomspace(low_hz, high_hz, points)
    ratio = np.abs(response(network, freq)) / supply_to_output(network, freq)
    return float(20 * np.log10(ratio.min()))


# third-order distortion

def periodic_output(network, waveform, rate):
    """Output spectrum for one period of a periodic source waveform sampled at rate: the linear
    response, and the third-order part to first order, each cell injecting
    -sign k G(f) c3 v^3 of its own input voltage into its destination node."""
    count = len(waveform)
    freq = np.fft.rfftfreq(count, 1 / rate)
    linear = node_spectra(network, freq, np.fft.rfft(waveform))
    currents = np.zeros_like(linear)
    for _, source, destination, sign, k, range_bit in network.cells:
        if k == 0:
            continue
        voltage = np.fft.irfft(linear[:, network.index(source)], count)
        g = network.blocks.cell.transconductance(freq, range_bit, k)
        currents[:, network.index(destination)] -= sign * k * g * network.blocks.cubic[range_bit] * np.fft.rfft(voltage ** 3)
    distortion = _solve(network, freq, currents)
    output = network.index(network.output)
    return freq, linear[:, output], distortion[:, output]


def staircase(samples, cycles, oversample, amplitude=1.0):
    """One period of a DAC's zero-order-hold output: a sine of the given whole number of cycles
    over the record, each sample held for oversample points."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.repeat(amplitude * np.sin(phase), oversample)


def sfdr_db(network, fs, samples=4096, cycles=None, oversample=16, output_peak=0.5, tone_hz=1e6):
    """Spurious-free dynamic range of the output from DC to fs/2, for a full-scale DAC staircase
    whose output tone is output_peak differential; the tone sits on a prime number of cycles
    nearest tone_hz, so every harmonic falls on its own bin."""
    if cycles is None:
        cycles = _prime_near(tone_hz * samples / fs)
    rate = fs * oversample
    freq, linear, _ = periodic_output(network, staircase(samples, cycles, oversample), rate)
    amplitude = output_peak / (2 * abs(linear[cycles]) / (samples * oversample))
    freq, linear, distortion = periodic_output(network, staircase(samples, cycles, oversample, amplitude), rate)
    output = np.abs(linear + distortion)
    band = (freq > 0) & (freq <= fs / 2)
    band[cycles] = False
    return float(20 * np.log10(output[cycles] / output[band].max()))


def _prime_near(value):
    def prime(n):
        return n > 1 and all(n % d for d in range(2, int(math.isqrt(n)) + 1))
    candidate = max(int(round(value)), 2)
    for offset in range(candidate):
        for n in (candidate - offset, candidate + offset):
            if prime(n):
                return n
    raise ValueError(f"no prime near {value}")


def cubic_from_hd3(hd3_db, peak):
    """c3 of i = G (v - c3 v^3) from its third harmonic at a differential peak amplitude:
    HD3 = (c3 A^2/4) / (1 - 3 c3 A^2/4)."""
    ratio = 10 ** (hd3_db / 20)
    return 4 * ratio / (peak ** 2 * (1 + 3 * ratio))


# readers for the block benches' logs

def _words(lines, keyword, path, layout):
    """Lines of the form 'keyword name value name value ...', with names as in layout, as tuples
    of numbers; a line that cannot be read is an error."""
    rows = []
    for line in lines:
        words = line.split()
        if not words or words[0] != keyword:
            continue
        try:
            if len(words) != 1 + 2 * len(layout) or words[1::2] != list(layout):
                raise ValueError
            row = tuple(float(word) for word in words[2::2])
        except ValueError:
            raise ValueError(f"{path}: cannot read '{line}'") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}: '{line}' is not a usable figure")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no '{keyword}' lines")
    return rows


def read_cubic(path):
    """c3 per range from lines 'hd3 range R vpk A db D', taken at the largest amplitude, where the
    channel's nodes swing."""
    cubic = {}
    for range_bit, peak, hd3 in _words(design.read_lines(path), "hd3", path, ("range", "vpk", "db")):
        if not (peak > 0 and hd3 < 0):
            raise ValueError(f"{path}: hd3 of {hd3} dB at {peak} V is not a usable figure")
        if int(range_bit) not in cubic or peak > cubic[int(range_bit)][0]:
            cubic[int(range_bit)] = (peak, cubic_from_hd3(hd3, peak))
    if sorted(cubic) != [0, 1]:
        raise ValueError(f"{path}: hd3 lines for both ranges are needed")
    return {range_bit: value for range_bit, (_, value) in cubic.items()}


def read_noise(path):
    """Noise density per range from lines 'noise range R mhz F a2_per_hz D'."""
    table = {}
    for range_bit, mhz, density in _words(design.read_lines(path), "noise", path, ("range", "mhz", "a2_per_hz")):
        if density <= 0:
            raise ValueError(f"{path}: noise density {density} at {mhz} MHz is not a usable figure")
        table.setdefault(int(range_bit), []).append((mhz * 1e6, density))
    if sorted(table) != [0, 1] or [f for f, _ in table[0]] != [f for f, _ in table[1]]:
        raise ValueError(f"{path}: noise lines for both ranges at the same frequencies are needed")
    freq = np.array([f for f, _ in table[0]])
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: noise frequencies must rise")
    return freq, {range_bit: np.array([d for _, d in rows]) for range_bit, rows in table.items()}


def read_supply(paths):
    """Worst magnitude at each frequency over the mismatch samples' logs, lines
    'supply mhz F re_us RE im_us IM'."""
    worst = None
    for path in paths:
        rows = _words(design.read_lines(path), "supply", path, ("mhz", "re_us", "im_us"))
        freq = np.array([row[0] * 1e6 for row in rows])
        gain = np.array([complex(row[1], row[2]) * 1e-6 for row in rows])
        if worst is None:
            worst_freq, worst = freq, np.abs(gain)
        elif not np.array_equal(freq, worst_freq):
            raise ValueError(f"{path}: supply frequencies differ from the other samples'")
        else:
            worst = np.maximum(worst, np.abs(gain))
    if worst is None:
        raise ValueError("no supply samples")
    return worst_freq, worst


def read_temperature(path):
    figures = design.read_figures(path, {"noise_temp_c_range0"})
    if "noise_temp_c_range0" not in figures:
        raise ValueError(f"{path}: missing noise_temp_c_range0")
    return figures["noise_temp_c_range0"] + 273.15


def read_values(path):
    """Element values from the design's .param lines, plain numbers only."""
    values = {}
    for line in design.read_lines(path):
        if not line.lower().startswith(".param"):
            continue
        for word in line.split()[1:]:
            name, equals, text = word.partition("=")
            if not equals:
                raise ValueError(f"{path}: cannot read '{line}'")
            values[name] = design.spice_number(text, line, path)
    if not all(name in values for name, *_ in design.CELLS):
        raise ValueError(f"{path}: not every cell's k is given")
    return values


def read_passives(path):
    """Capacitances (F) and lead resistances (ohm) as measured at the corner."""
    wanted = set(CAPACITOR_FIGURES.values()) | set(RESISTOR_FIGURES)
    figures = design.read_figures(path, wanted)
    for name in sorted(wanted):
        if name not in figures:
            raise ValueError(f"{path}: missing {name}")
        if not (math.isfinite(figures[name]) and figures[name] > 0):
            raise ValueError(f"{path}: {name} = {figures[name]} is not a usable figure")
    return figures


def element_values(design_values, passives):
    """The design's values with each capacitor and lead resistor as measured at the corner."""
    values = dict(design_values)
    for name, figure in CAPACITOR_FIGURES.items():
        values[name] = passives[figure] * 1e-15
    for name, count in design.EQUALISER_UNITS.items():
        values[name] = count * values["ceu_f"]
    for name in RESISTOR_FIGURES:
        values[name] = passives[name]
    return values


# the equaliser's nets in its extracted netlist: node and side
EQUALISER_NETS = {"inp": ("n3", +1), "inn": ("n3", -1), "v1p": ("v1", +1), "v1n": ("v1", -1),
                  "v2p": ("v2", +1), "v2n": ("v2", -1), "outp": ("out", +1), "outn": ("out", -1)}


def read_ports(path):
    """The four-port from lines 'port row R column C mhz F re_us X im_us Y' of the equaliser's
    bench, rows and columns named in, v1, v2 and out."""
    names = ("in", "v1", "v2", "out")
    table = {}
    for line in design.read_lines(path):
        words = line.split()
        if not words or words[0] != "port":
            continue
        try:
            if len(words) != 11 or words[1::2] != ["row", "column", "mhz", "re_us", "im_us"]:
                raise ValueError
            row, column = names.index(words[2]), names.index(words[4])
            mhz, real, imag = (float(words[i]) for i in (6, 8, 10))
        except ValueError:
            raise ValueError(f"{path}: cannot read '{line}'") from None
        if not all(math.isfinite(value) for value in (mhz, real, imag)):
            raise ValueError(f"{path}: '{line}' is not a usable figure")
        table.setdefault((row, column), []).append((mhz * 1e6, complex(real, imag) * 1e-6))
    if len(table) != 16:
        raise ValueError(f"{path}: {len(table)} of the 16 entries of the four-port")
    freq = np.array([f for f, _ in table[(0, 0)]])
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: the four-port's frequencies must rise")
    matrix = np.zeros((len(freq), 4, 4), dtype=complex)
    for (row, column), entries in table.items():
        if [f for f, _ in entries] != list(freq):
            raise ValueError(f"{path}: entry {names[row]}, {names[column]} has other frequencies")
        matrix[:, row, column] = [y for _, y in entries]
    # a port whose name is missing from the netlist leaves its source on a node of its own
    for position, name in enumerate(names):
        if not np.all(np.abs(matrix[:, position, position]) > 0):
            raise ValueError(f"{path}: port {name} draws no current, so it reaches no node of the equaliser")
    return Ports(freq=freq, matrix=matrix)


def read_wiring(netlist, parts=("ladder", "equaliser")):
    """Wire capacitance matrix per side between the nodes, from the ladder's estimated loads and
    the drawn equaliser's extraction in the netlist that the channel is simulated with.

    A capacitor from one side of a node to anything that carries no signal counts half on the
    node, since the two sides are averaged.  Between two signal nets it is a capacitor between
    their nodes in the differential half circuit, one that couples a node to the other node's
    opposite side feeding the signal with its sign reversed, and one across the two sides of a
    node loading it twice, as a bridging capacitor does."""
    lines = design.read_lines(netlist)
    index = {node: position for position, node in enumerate(design.NODES)}
    matrix = np.zeros((len(design.NODES), len(design.NODES)))
    signals = {"ladder": {net: (node, +1 if net.endswith("p") else -1) for net, node in LADDER_NETS.items()},
               "equaliser": EQUALISER_NETS}
    for part in parts:
        body, signal = design.subcircuit(lines, part, netlist), signals[part]
        found = set()
        for line in body:
            words = line.split()
            if line[:1].lower() != "c":
                continue
            if len(words) < 4:
                raise ValueError(f"{netlist}: cannot read '{line}'")
            capacitance = design.spice_number(words[3], line, netlist)
            ends = [signal.get(net) for net in words[1:3]]
            found.update(net for net in words[1:3] if net in signal)
            for end, other in (ends, ends[::-1]):
                if end is None:
                    continue
                matrix[index[end[0]], index[end[0]]] += capacitance / 2
                if other is not None:
                    matrix[index[end[0]], index[other[0]]] -= end[1] * other[1] * capacitance / 2
        if found != set(signal):
            raise ValueError(f"{netlist}: no wiring on {', '.join(sorted(set(signal) - found))}")
    return matrix


def read_blocks(cell_log, cmfb_log, scaling_log, supply_logs):
    cell = replace(design.read_cell(cell_log, cmfb_log), scaling=design.read_scaling(scaling_log))
    noise_freq, noise = read_noise(cell_log)
    supply_freq, supply = read_supply(supply_logs)
    return Blocks(cell=cell, cubic=read_cubic(cell_log), noise_freq=noise_freq, noise=noise,
                  supply_freq=supply_freq, supply=supply, temperature_k=read_temperature(cell_log))
