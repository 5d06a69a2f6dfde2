import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

SCHEMATIC = [ROOT / "spice" / name for name in ("design.param", "transconductor.spice", "cmfb.spice", "equaliser.spice")]


# schematic

SCALE = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?!\w)", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")


def evaluate(text, scope):
    text = NUMBER.sub(lambda m: repr(float(m[1]) * SCALE.get((m[2] or "").lower(), 1)), text.strip("'{}\"").lower())
    return float(eval(text, {"__builtins__": {}, "max": max, "min": min, "sqrt": math.sqrt, "abs": abs}, scope))


@dataclass
class Subcircuit:
    ports: list
    defaults: dict
    params: list = field(default_factory=list)
    devices: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    size: dict


def read_schematic(paths):
    lines = []
    for path in paths:
        for line in Path(path).read_text().splitlines():
            line = line.split(";")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    top, circuits, inside = [], {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = circuits[words[1].lower()] = Subcircuit([word for word in words[2:] if "=" not in word], dict(ASSIGNMENT.findall(line)))
        elif key == ".ends":
            inside = None
        elif key == ".param":
            (inside.params if inside else top).extend(ASSIGNMENT.findall(line))
        elif inside is not None and key[0] == "x":
            nodes = ASSIGNMENT.sub("", line).split()[1:]
            inside.devices.append(Device(key, nodes[-1].lower(), [node.lower() for node in nodes[:-1]], dict(ASSIGNMENT.findall(line))))
    return top, circuits


def scope_of(assignments, outer):
    scope = dict(outer)
    for name, text in assignments:
        scope[name.lower()] = evaluate(text, scope)
    return scope


def devices_of(circuits, name, scope):
    """Devices and instances of a subcircuit, every size and parameter worked out."""
    scope = scope_of(circuits[name].params, scope)
    return {device.name: Device(device.name, device.model, device.nodes, {key.lower(): evaluate(text, scope) for key, text in device.size.items()})
            for device in circuits[name].devices}


def instance_scope(circuits, top, name, given):
    scope = scope_of(top, {})
    scope.update({key.lower(): evaluate(text, scope) for key, text in circuits[name].defaults.items()})
    return scope | given


# layers and drawing, in nm

ACTIV, POLY, CONT, M1, V1, M2, V2, M3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
V3, M4, V4, M5, TV1, TM1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
NWELL, TGO = (31, 0), (44, 0)
METAL = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5}
CUT = {1: V1, 2: V2, 3: V3, 4: V4}
PCELL = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def nm(metres):
    return round(metres * 1e9)


def grid(value, step=5):
    return step * round(value / step)


def text_of(length):
    return f"{length / 1000:.3f}u"


def rectangle(cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))


def cover(cell, layer, box):
    cell.shapes(layout.layer(*layer)).insert(box)


def via1(cell, x, y):
    # metals longer in y, as the vertical metal2 wires meet them
    rectangle(cell, V1, x - 95, y - 95, x + 95, y + 95)
    rectangle(cell, M1, x - 105, y - 145, x + 105, y + 145)
    rectangle(cell, M2, x - 100, y - 145, x + 100, y + 145)


def stack(cell, x, y, top):
    # vias from metal `top` down to metal2, the metals between square for their minimum area
    for level in range(top - 1, 1, -1):
        rectangle(cell, CUT[level], x - 95, y - 95, x + 95, y + 95)
        if level > 2:
            rectangle(cell, METAL[level], x - 190, y - 190, x + 190, y + 190)
    rectangle(cell, M2, x - 100, y - 360, x + 100, y + 360)


def shapes_of(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


# parts: a cell, its outline, and pins (x, y, role, up) where a wire leaves the part, upwards
# on metal2 or downwards on metal4

@dataclass
class Part:
    cell: db.Cell
    box: db.Box
    pins: list
    kind: str


parts = {}


def part(key, build):
    if key not in parts:
        cell = layout.create_cell("_".join(map(str, key)))
        pins, kind = build(cell)
        parts[key] = Part(cell, cell.bbox(), pins, kind)
    return parts[key]


def transistor(model, width, length, fingers, down=""):
    """Each source and drain finger is reached at its top or bottom end, and the gates through
    a contacted poly bar on the side where the gate leaves."""
    finger = grid(nm(width) / fingers)

    def build(cell):
        device = pcell(PCELL[model], w=text_of(finger * fingers), l=text_of(grid(nm(length))), ng=str(fingers))
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        active = db.Box()
        for box in shapes_of(device, ACTIV):
            active += box
        gates = [box for box in shapes_of(device, POLY) if box.height() > finger]
        strips = [box for box in shapes_of(device, M1) if box.height() >= finger - 200]
        pins = []
        for index, strip in enumerate(strips):
            role = "s" if index % 2 == 0 else "d"
            x, end = grid(strip.center().x), active.bottom if role in down else active.top
            inward = 1 if role in down else -1
            via1(cell, x, end + inward * 145)
            rectangle(cell, M1, x - 105, end, x + 105, end + inward * 450)
            pins.append((x, end + inward * 145, role, role not in down))

        # gate bar
        outward, end = (-1, active.bottom) if "g" in down else (1, active.top)
        rectangle(cell, POLY, gates[0].left, end + outward * 140, gates[-1].right, end + outward * 500)
        for gate in gates:
            x = grid(gate.center().x)
            rectangle(cell, CONT, x - 80, end + outward * 245, x + 80, end + outward * 405)
        first, last = grid(gates[0].center().x), grid(gates[-1].center().x)
        rectangle(cell, M1, min(first - 200, gates[0].left), end + outward * 180, max(last + 200, gates[-1].right), end + outward * 470)
        via1(cell, first, end + outward * 325)
        pins.append((first, end + outward * 325, "g", "g" not in down))
        return pins, "pmos" if "pmos" in model else "nmos"

    return part((model.split("_")[-1], finger * fingers, grid(nm(length)), fingers, down or "up"), build)


def resistor(width, length, segment, down=""):
    """Equal straight segments in series, joined by metal1: an odd count when the two ends leave
    on opposite sides, an even one when they leave on the same side. Each segment brings two
    contacts of its own, so a short one of 0.7 um or more stays whole, wired at opposite corners."""
    width = grid(nm(width))
    count = max(1, math.ceil(nm(length) / nm(segment)))
    whole = count == 1 and width >= 700
    if count % 2 != (("a" in down) != ("b" in down)) and not whole:
        count += 1
    piece = grid(nm(length) / count)

    def build(cell):
        device = pcell("rppd", w=text_of(width), l=text_of(piece), b="0")
        # poly 0.34 um apart, so that the blocking layers of neighbours merge
        pitch = width + 340
        for index in range(count):
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(index * pitch, 0)))
        heads = shapes_of(device, M1)
        first, other = (heads[0], heads[-1]) if "a" in down else (heads[-1], heads[0])
        for index in range(count - 1):
            head = other if index % 2 == 0 else first
            rectangle(cell, M1, head.left + index * pitch, head.bottom, head.right + (index + 1) * pitch, head.top)
        last = first if count % 2 == 0 else other
        ends = [(grid(first.center().x), grid(first.center().y)), (grid(last.center().x) + (count - 1) * pitch, grid(last.center().y))]
        if count == 1:
            ends = [(first.left + 125, ends[0][1]), (last.right - 125, ends[1][1])]
        for x, y in ends:
            via1(cell, x, y)
        return [(*ends[0], "a", "a" not in down), (*ends[1], "b", "b" not in down)], "resistor"

    return part(("rppd", width, piece, count, down or "up"), build)


def capacitor(side):
    """Both plates reach metal2 through via stacks at the upper corners."""
    side = grid(nm(side))

    def build(cell):
        device = pcell("cmim", w=text_of(side), l=text_of(side))
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        plate = shapes_of(device, M5)[0]

        # bottom plate, from its margin
        x, y = plate.left + 300, plate.top - 300
        stack(cell, x, y, 5)

        # top plate, by a topmetal1 tab to a metal5 island above the bottom plate; the PCell's
        # topmetal1 may stop inside the MIM, so the tab starts from it
        top = shapes_of(device, TM1)[0]
        island, middle = plate.top + 600, top.right - 820
        rectangle(cell, TM1, top.right - 1640, top.top - 1640, top.right, island + 630)
        rectangle(cell, TV1, middle - 210, island - 210, middle + 210, island + 210)
        rectangle(cell, M5, middle - 310, island - 310, middle + 310, island + 310)
        stack(cell, middle, island, 5)
        return [(x, y, "bottom", True), (middle, island, "top", True)], "capacitor"

    return part(("cmim", side), build)


def tap(kind, height, down=False):
    def build(cell):
        tie = pcell("ptap1" if kind == "nmos" else "ntap1", w="1u", l=text_of(height))
        cell.insert(db.CellInstArray(tie.cell_index(), db.Trans()))
        y = 200 if down else height - 200
        via1(cell, 500, y)
        if kind == "pmos":
            rectangle(cell, NWELL, -620, -620, 1620, height + 620)
        return [(500, y, "tie", not down)], kind

    return part((kind + "_tap", height, "down" if down else "up"), build)


# assembly: rows of blocks, centred on one axis, with a channel of metal3 tracks between each two
# rows. A pin reaches its track on metal2 from below or on metal4 from above, so the wires from
# the two sides never meet. A net in several channels gets a metal5 riser near its pins, and so
# does every port, whose riser ends in a metal2 pin at the top edge.

SPACE = 400
GAP = 600
WIDE = {"vdd": 1000, "vss": 1000}


@dataclass
class Block:
    part: Part
    nets: dict
    mirror: bool = False
    flip: bool = False


def with_taps(blocks, kind, height, down=False, every=25000):
    # ties at both ends and between parts, for LU.a and LU.b
    tie = Block(tap(kind, height, down), {"tie": "vss" if kind == "nmos" else "vdd"})
    found, run = [tie], 0
    for block in blocks:
        width = block.part.box.width()
        if run + width > every:
            found.append(tie)
            run = 0
        found.append(block)
        run += width + GAP
    return found + [tie]


def gap(one, other):
    """Transistors and ties abut and merge their wells. Blocks keep the space that wells of
    different nets need (NW.b1), other parts the space of their blocking layers."""
    if one.part.kind == other.part.kind and one.part.kind in ("nmos", "pmos"):
        return 0
    return 1800 if "block" in (one.part.kind, other.part.kind) else GAP


def width_of(blocks):
    return sum(block.part.box.width() for block in blocks) + sum(gap(one, other) for one, other in zip(blocks, blocks[1:]))


def placed_row(blocks):
    """[(trans, block)] from the row's bottom. Where every pin leaves upwards, the blocks line up
    at the top, next to their channel."""
    found, x = [], -grid(width_of(blocks) / 2)
    height = max(block.part.box.height() for block in blocks)
    upward = all(up != block.flip for block in blocks for *_, up in block.part.pins)
    for index, block in enumerate(blocks):
        if index:
            x += gap(blocks[index - 1], block)
        code = db.Trans.R180 if block.mirror and block.flip else db.Trans.M90 if block.mirror else db.Trans.M0 if block.flip else db.Trans.R0
        shape = db.Trans(code, 0, 0) * block.part.box
        lift = height - shape.height() if upward else 0
        found.append((db.Trans(code, x - shape.left, lift - shape.bottom), block))
        x += shape.width()
    return found


def assemble(name, rows, ports, edge=True, space=SPACE, quiet=()):
    """The cell and its pins, at the top edge or, with edge False, on the tracks. The tracks of
    quiet nets keep the wider space, so long signal tracks couple little."""
    cell = layout.create_cell(name)
    placed = [placed_row(blocks) for blocks in rows]

    def pins_of(index, lift):
        for trans, block in placed[index]:
            for x, y, role, up in block.part.pins:
                point = (db.Trans(0, lift) * trans) * db.Point(x, y)
                yield point.x, point.y, block.nets[role], up != block.flip

    # rows and channels from the bottom up, channel c under row c
    y, lifts, tracks, stubs, blocked = 0, [], {}, [], []
    for index in range(len(rows) + 1):
        below = list(pins_of(index - 1, lifts[-1])) if index else []
        above = list(pins_of(index, 0)) if index < len(rows) else []

        # tracks of nets reached mostly from below lie low, so the wires to them stay short
        start, reaching = y, [(net, 0) for _, _, net, up in below if up] + [(net, 1) for _, _, net, up in above if not up]
        share = {net: sum(side for other, side in reaching if other == net) / sum(other == net for other, _ in reaching) for net, _ in reaching}
        nets = sorted(share, key=lambda net: (share[net], net))
        for order, net in enumerate(nets):
            y += 500 if not order else space if net in quiet or nets[order - 1] in quiet else SPACE
            tracks[index, net] = y + WIDE.get(net, 200) // 2
            y += WIDE.get(net, 200)
        y = max(y + 500, start + 1600) if index else y + 500 * bool(nets)
        if index == len(rows):
            break

        # row
        lifts.append(y)
        stubs += [(x, py + y, net, up, index + up) for x, py, net, up in pins_of(index, 0)]
        kinds = {}
        for trans, block in placed[index]:
            trans = db.Trans(0, y) * trans
            cell.insert(db.CellInstArray(block.part.cell.cell_index(), trans))
            box = trans * block.part.box
            kinds[block.part.kind] = kinds.get(block.part.kind, db.Box()) + box
            if block.part.kind in ("capacitor", "block"):
                blocked.append(box)
        y = max(box.top for box in kinds.values())

        # one thick-oxide area over the transistors, one nwell over the pmos
        transistors = kinds.get("nmos", db.Box()) + kinds.get("pmos", db.Box())
        if not transistors.empty():
            cover(cell, TGO, transistors.enlarged(300, 300))
        if "pmos" in kinds:
            cover(cell, NWELL, kinds["pmos"])
    top = y + 1500

    # risers, each near the middle of its net's pins, clear of other risers, of the metal4
    # wires in the channels where it lands, and of capacitors and blocks
    risers = {}
    for net in sorted({net for _, net in tracks}, key=lambda net: (net not in WIDE, net)):
        levels = [level for (_, other), level in tracks.items() if other == net]
        rising = edge and net in ports
        if len(levels) < 2 and not rising:
            continue
        low, high = min(levels), top - 500 if rising else max(levels)
        width = WIDE.get(net, 200)
        xs = sorted(x for x, _, other, _, _ in stubs if other == net)
        landings = {channel for channel, other in tracks if other == net}
        downward = [x for x, _, _, up, channel in stubs if not up and channel in landings]

        def clear(x):
            return (all(abs(x - other) >= (width + wide) // 2 + max(400, space) or high < bottom or low > upper
                        for other, bottom, upper, wide in risers.values())
                    and all(abs(x - other) >= 550 + width // 2 for other in downward)
                    and not any(box.left - 600 - width // 2 < x < box.right + 600 + width // 2 and box.bottom < high and box.top > low
                                for box in blocked))

        middle = grid(xs[len(xs) // 2])
        x = next((x for step in range(4000) for x in (middle + step * 50, middle - step * 50) if clear(x)), None)
        if x is None:
            raise SystemExit(f"{name}: no room for the riser of {net} within 200 um of its pins")
        risers[net] = (x, low, high, width)
        rectangle(cell, M5, x - width // 2, low - 145, x + width // 2, high + 145)
        for level in levels:
            rectangle(cell, V3, x - 95, level - 95, x + 95, level + 95)
            rectangle(cell, M4, x - 190, level - 190, x + 190, level + 190)
            rectangle(cell, V4, x - 95, level - 95, x + 95, level + 95)
        if rising:
            stack(cell, x, high, 5)

    # tracks
    for (channel, net), level in tracks.items():
        xs = [x for x, _, other, _, landing in stubs if other == net and landing == channel]
        if net in risers:
            xs.append(risers[net][0])
        left, right = min(xs) - 145, max(xs) + 145
        half = WIDE.get(net, 200) // 2
        rectangle(cell, M3, left, level - half, max(right, left + 800), level + half)

    # wires from the pins to the tracks
    for x, y, net, up, channel in stubs:
        level = tracks[channel, net]
        if up:
            rectangle(cell, M2, x - 100, y, x + 100, level + 145)
            rectangle(cell, V2, x - 95, level - 95, x + 95, level + 95)
        else:
            rectangle(cell, V2, x - 95, y - 95, x + 95, y + 95)
            rectangle(cell, M2, x - 100, y - 360, x + 100, y + 360)
            rectangle(cell, M3, x - 100, y - 360, x + 100, y + 360)
            rectangle(cell, V3, x - 95, y - 95, x + 95, y + 95)
            rectangle(cell, M4, x - 100, level - 145, x + 100, y + 145)
            rectangle(cell, V3, x - 95, level - 95, x + 95, level + 95)

    if edge:
        return cell, [(risers[net][0], top - 500, net, True) for net in ports]
    ends = {net: (min(x for x, _, other, _, landing in stubs if other == net and landing == channel), level)
            for (channel, net), level in sorted(tracks.items(), reverse=True)}
    return cell, [(*ends[net], net, True) for net in ports]


def labelled(cell, pins, metal=M2):
    for x, y, net, _ in pins:
        rectangle(cell, (metal[0], 2), x - 100, y - 100, x + 100, y + 100)
        cell.shapes(layout.layer(metal[0], 25)).insert(db.Text(net, db.Trans(x, y)))


def child(cell, pins, nets):
    return Block(Part(cell, cell.bbox(), pins, "block"), nets)


# blocks of the schematic; an entry "name:roles" sends those terminals downwards

SPLIT = ("xma1", "xma2", "xmb1", "xmb2")


def block_of(device, down="", segment=20e-6, pieces=1):
    size, nets = device.size, device.nodes
    if device.model == "rppd":
        return Block(resistor(size["w"], size["l"], segment, down), {"a": nets[0], "b": nets[1]})
    if device.model == "cap_cmim":
        return Block(capacitor(size["w"]), {"top": nets[0], "bottom": nets[1]})
    fingers = round(size.get("ng", 1))
    return Block(transistor(device.model, size["w"] / pieces, size["l"], fingers // pieces, down), {"d": nets[0], "g": nets[1], "s": nets[2]})


def blocks_of(devices, entries, segment=20e-6):
    # side 2 faces side 1 as its mirror image; the input pair comes in two pieces per device
    found = []
    for entry in entries:
        name, _, down = entry.partition(":")
        block = block_of(devices[name], down, segment, 2 if name in SPLIT else 1)
        block.mirror = name.endswith("2") and name not in SPLIT
        found.append(block)
    return found


def tie_height(blocks):
    return max(1000, grid(max(block.part.box.height() for block in blocks) - 1500, 10))


def row(devices, entries, segment=20e-6, kind=None, down=False):
    blocks = blocks_of(devices, entries, segment)
    return with_taps(blocks, kind, tie_height(blocks), down) if kind else blocks


def opposite(entry):
    """The side-2 twin of a side-1 entry: xka1 to xka2, and the branch piece xrab0a:b to xrab0b:a."""
    name, _, down = entry.partition(":")
    if name.endswith("1"):
        return f"{name[:-1]}2:{down}"
    return f"{name[:-1]}b:{down.translate(str.maketrans('ab', 'ba'))}"


def symmetric(devices, side, centre=(), segment=20e-6, kind=None, down=False):
    """Side 1 left of the axis, side 2 as its mirror image right of it, shared devices between;
    one tie stands on the axis where two would meet."""
    left = blocks_of(devices, side, segment)
    right = blocks_of(devices, [opposite(entry) for entry in reversed(side)], segment)
    middle = blocks_of(devices, centre, segment)
    for block in right:
        block.mirror = True
    if not kind:
        return left + middle + right
    height = tie_height(left + middle)
    blocks = with_taps(left, kind, height, down) + (with_taps(middle, kind, height, down) if middle else []) + with_taps(right, kind, height, down)
    return [block for index, block in enumerate(blocks) if not index or "tie" not in block.nets or "tie" not in blocks[index - 1].nets]


def transconductor(circuits, scope, name):
    """Halves a and b side by side on each side of the axis, so that the nodes they share stay
    short. The input pair is eight pieces, each device's two mirrored through the axis, so all
    four devices share one centroid (ABBA for half a, with half b interleaved). The folding
    nodes lie in the one channel between the pair and the pmos above it."""
    devices = devices_of(circuits, "transconductor", scope)
    rows = [
        # switches of the sink chains and of the degeneration branches
        symmetric(devices, ["xga1", "xgb1", "xea1", "xeb1"], kind="nmos",
                  centre=[f"xs{half}b{bit}" for bit in range(4) for half in "ab"] + ["xinvn", "xpcb1"]),

        # degeneration, placed below
        None,

        # sinks, cascodes and the input pair
        symmetric(devices, ["xba1:dsg", "xca1:sg", "xcb1:sg", "xbb1:dsg", "xta1:dsg", "xtb1:dsg"], kind="nmos", down=True,
                  centre=[f"{name}:s" for name in ("xma1", "xmb1", "xma2", "xmb2", "xmb2", "xma2", "xmb1", "xma1")]),

        # folding cascodes and top sources
        symmetric(devices, ["xka1:ds", "xkb1:ds", "xpa1:d", "xpb1:d"], kind="pmos", down=True),
        symmetric(devices, ["xrpa1:b", "xrpb1:b"]),
        symmetric(devices, ["xqa1:dsg", "xqb1:dsg"], kind="pmos", down=True,
                  centre=[f"{name}:dsg" for name in ("xinvp", "xpcb2", "xsb1", "xsb2", "xhb1", "xhb2", "xxb1", "xxb2", "xwb1", "xwb2")]),
    ]

    # degeneration and sink resistors: the fixed parts on the axis and the branches of the two
    # halves interleaved, in the shortest segments that keep the row as narrow as the others
    widest = max(width_of(blocks) for blocks in rows if blocks)
    branches = [f"xr{half}b{bit}a:b" for bit in range(4) for half in "ab"]
    for segment in (20e-6, 30e-6, 45e-6, 60e-6, 90e-6, 120e-6):
        rows[1] = symmetric(devices, ["xrba1:b", "xrbb1:b", "xrta1:b", "xrtb1:b", *branches], centre=["xraf", "xrbf"], segment=segment)
        if width_of(rows[1]) <= widest:
            break
    return assemble(name, rows, circuits["transconductor"].ports)


def cmfb(circuits, scope, name):
    devices = devices_of(circuits, "cmfb", scope)
    rows = [
        row(devices, ["xep1", "xep2", "xen2", "xen1"], kind="nmos"),
        row(devices, ["xrtp1:b", "xrtp2:b", "xclp", "xrdp", "xrdn", "xcln", "xrtn2:b", "xrtn1:b"]),
        row(devices, ["xtp1:dsg", "xtp2:dsg", "xcfp", "xsp1:s", "xsp2:s", "xsn2:s", "xsn1:s", "xcfn", "xtn2:dsg", "xtn1:dsg"], kind="nmos", down=True),
        row(devices, ["xpr:dg", "xpd:dg"], kind="pmos", down=True),
        row(devices, ["xrr:b", "xrd:b"]),
        row(devices, ["xqr:dsg", "xqd:dsg"], kind="pmos", down=True),
    ]
    return assemble(name, rows, circuits["cmfb"].ports)


def capacitor_array(units, name):
    """A common-centroid array in a ring of dummies on vss. Each net takes pairs of places
    mirrored through the centre, in turn from the centre outwards. A net with an odd count takes
    the centre place, or shares the innermost pair with another odd net."""
    sides = {round(unit.size[key] * 1e9) for unit in units for key in ("w", "l")}
    if len(sides) != 1:
        raise SystemExit(f"the array needs equal square units, and the schematic gives sides {sorted(sides)} nm")
    counts = {}
    for unit in units:
        counts[unit.nodes[0]] = counts.get(unit.nodes[0], 0) + 1
    total = sum(counts.values())

    # near square, with a centre place only for an odd total
    height = max(1, int(math.sqrt(total)))
    if total % 2 and height % 2 == 0:
        height -= 1
    width = math.ceil(total / height)
    if (height * width - total) % 2:
        width += 1

    def mirror(place):
        return height - 1 - place[0], width - 1 - place[1]

    places = sorted(((r, c) for r in range(height) for c in range(width)), key=lambda p: (abs(2 * p[0] - height + 1) + abs(2 * p[1] - width + 1), p))
    pairs = [place for place in places if place < mirror(place)]
    nets, odd = {}, sorted(net for net, count in counts.items() if count % 2)
    if total % 2:
        nets[(height - 1) // 2, (width - 1) // 2] = odd.pop(0)
    if len(odd) % 2:
        raise SystemExit(f"the unit counts {counts} leave a net without a mirrored partner")
    for first, second in zip(odd[::2], odd[1::2]):
        place = pairs.pop(0)
        nets[place], nets[mirror(place)] = first, second
    left = {net: count // 2 for net, count in counts.items()}
    for place in pairs[:sum(left.values())]:
        net = max(left, key=lambda net: left[net] / counts[net])
        left[net] -= 1
        nets[place] = nets[mirror(place)] = net

    unit = capacitor(units[0].size["w"])
    rows = [[Block(unit, {"top": nets.get((r, c), "vss"), "bottom": "vss"}) for c in range(-1, width + 1)] for r in range(-1, height + 1)]
    return assemble(name, rows, [*sorted(counts), "vss"], space=1500, quiet=counts)


def equaliser():
    """Two rows of blocks face one channel, so each node of the equaliser is one track. The
    cells on v2, the node with the smallest capacitor, sit together in the middle; v1 and the
    capacitors lie to the left below, the input and output cells along the upper row."""
    top, circuits = read_schematic(SCHEMATIC)
    devices = devices_of(circuits, "equaliser", scope_of(top, {}))
    blocks = {}
    for name, device in devices.items():
        if device.model in ("transconductor", "cmfb"):
            build = transconductor if device.model == "transconductor" else cmfb
            cell, pins = build(circuits, instance_scope(circuits, top, device.model, device.size), f"{device.model}_{name}")
            blocks[name] = child(cell, pins, dict(zip(circuits[device.model].ports, device.nodes)))
        elif device.model == "rppd":
            blocks[name] = block_of(device)
    cell, pins = capacitor_array([device for device in devices.values() if device.model == "cap_cmim"], "capacitors")
    blocks["capacitors"] = child(cell, pins, {net: net for _, _, net, _ in pins})

    upper = ("xef", "xel", "xe5", "xe3", "xe2", "xcmo", "xet")
    for name in upper:
        blocks[name].flip = True
    rows = [
        [blocks[name] for name in ("xcmv1", "xr1p", "xr1n", "capacitors", "xr2p", "xr2n", "xe1", "xe4", "xcmv2")],
        [blocks[name] for name in upper],
    ]
    ports = circuits["equaliser"].ports
    signals = {net for blocks in rows for block in blocks for net in block.nets.values() if net not in ports} | {"inp", "inn", "outp", "outn"}
    cell, pins = assemble("equaliser", rows, ports, edge=False, space=2000, quiet=signals)
    labelled(cell, pins, M3)
    return cell


def picture(gds, path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT.parent / "tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 1000, 720)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default=str(ROOT / "build/gds/equaliser.gds"))
    parser.add_argument("--picture", help="also draw the layout into this PNG file")
    args = parser.parse_args()
    cell = equaliser()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    cell.write(args.output)
    box = cell.dbbox()
    print(f"wrote {args.output}: {box.width():.1f} x {box.height():.1f} um")
    if args.picture:
        picture(args.output, args.picture)
        print(f"wrote {args.picture}")


if __name__ == "__main__":
    main()
