import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dontdroop.design import assignments, parameters, read_lines, spice_value, subcircuit, subcircuit_header  # noqa: E402

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

PARAMETERS = ROOT / "spice/design.param"
NETLISTS = [ROOT / "spice" / name for name in ("transconductor.spice", "cmfb.spice", "equaliser.spice")]


# schematic

@dataclass
class Device:
    name: str
    model: str
    nodes: list
    size: dict


class Schematic:
    def __init__(self):
        self.top = parameters(read_lines(PARAMETERS), {}, PARAMETERS)
        self.lines = {}
        for path in NETLISTS:
            for line in read_lines(path):
                words = line.lower().split()
                if words[:1] == [".subckt"]:
                    self.lines[words[1]] = path
        self.text = {name: read_lines(path) for name, path in self.lines.items()}

    def ports(self, name):
        return subcircuit_header(self.text[name], name, self.lines[name])[0]

    def devices(self, name, given=None):
        """Devices and instances of a subcircuit, every size worked out for the instance's
        parameters given."""
        path, text = self.lines[name], self.text[name]
        defaults = subcircuit_header(text, name, path)[1]
        scope = {key: spice_value(value, self.top, path) for key, value in defaults.items()}
        scope.update(given or {})
        body = subcircuit(text, name, path)
        scope = parameters(body, {**self.top, **scope}, path)
        found = {}
        for line in body:
            words = [word for word in line.lower().split() if "=" not in word]
            if words and words[0][0] == "x":
                size = {key: spice_value(value, scope, path) for key, value in assignments(line)}
                found[words[0]] = Device(words[0], words[-1], words[1:-1], size)
        return found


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


# assembly: rows of blocks centred on the cell's axis, with a channel of metal3 tracks under each
# row. A pin reaches its track on metal2 from below or on metal4 from above. Nets that leave their
# channel climb metal5 risers, side-1 nets left of the axis and side-2 nets at the mirror place
# right of it, over the rows near their pins or, in the capacitor array, in columns beside it; a
# port's riser ends in a metal2 pin at the top edge.

SPACE = 400
GAP = 600
COLUMN = 1500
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
    """[(trans, block)] from the row's bottom, centred on x = 0. Where every pin leaves upwards,
    the blocks line up at the top, next to their channel."""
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


def columns(entries, start):
    """Riser places {net: [x]} from a list of entries, outwards from start: a net alone has a riser
    on each side; a pair (left, right) has its first net left and its twin at the mirror place; a
    crossed pair (left, right, "crossed") takes two columns, each net inner on one side and outer
    on the other."""
    places, x, last = {}, start, None
    for entry in entries:
        group = (entry,) if isinstance(entry, str) else entry[:2]
        width = max(WIDE.get(net, 200) for net in group)
        if last is not None:
            x += (width + last) // 2 + 800
        if isinstance(entry, str):
            places[entry] = [-x, x]
        elif len(entry) == 2:
            places[entry[0]], places[entry[1]] = [-x], [x]
        else:
            outer = x + width + 800
            places[entry[0]], places[entry[1]] = [-x, outer], [x, -outer]
            x = outer
        last = width
    return places


def mirrored_columns(entries, stubs, levels, first, blocked, top, ports, keep):
    """Riser places {net: [x]} inside the rows, each entry in turn at the place nearest its pins
    that is clear at both mirror places: a net alone on the axis or at both places, a pair with
    its first net left and its twin right. A riser's landings keep clear of the metal4 wires
    that pass their level, and its metal5 of capacitors and, by keep(net, other), of other
    risers."""
    placed, places = [], {}
    landings = {}
    for channel, found in enumerate(levels):
        for level in found:
            for net in level.nets:
                landings.setdefault(net, []).append(level.y)
    downward = [(x, first[channel, net] - 145, y + 145) for x, y, net, up, channel in stubs if not up]

    def clear(net, x, width):
        marks = landings.get(net, [])
        low, high = min(marks), (top - 500 if top is not None and net in ports else max(marks))
        for other, bottom, upper, wide, owner in placed:
            room = keep(net, owner)
            if abs(x - other) < (width + wide) // 2 + room and bottom < high + 1000 and upper > low - 1000:
                return False
        for other, bottom, upper in downward:
            if abs(x - other) < 600 and any(bottom < mark + 400 and upper > mark - 400 for mark in marks):
                return False
        return not any(box.left - 600 - width // 2 < x < box.right + 600 + width // 2 and box.bottom < high + 500 and box.top > low - 500
                       for box in blocked)

    def claim(net, x, width):
        marks = landings[net]
        placed.append((x, min(marks), top - 500 if top is not None and net in ports else max(marks), width, net))

    for entry in entries:
        group = (entry,) if isinstance(entry, str) else entry[:2]
        width = max(WIDE.get(net, 200) for net in group)
        pins = [x for x, _, net, _, _ in stubs if net == group[0]]
        start = grid(abs(sorted(pins)[len(pins) // 2]), 50) if pins and len(group) == 2 else 0
        for step in range(4000):
            found = None
            for x in (start + step * 50, start - step * 50):
                if x < 0 or found is not None:
                    continue
                if len(group) == 1 and x == 0 and clear(group[0], 0, width):
                    found = [(group[0], 0)]
                elif x and all(clear(net, place, width) for net, place in ((group[0], -x), (group[-1], x))):
                    found = [(group[0], -x), (group[-1], x)]
                    if len(group) == 2 and abs(2 * x) < width + 400:
                        found = None
            if found:
                break
        else:
            raise SystemExit(f"no room for the risers of {group} within 200 um of the axis")
        for net, x in found:
            claim(net, x, width)
            places.setdefault(net, []).append(x)
    return places


@dataclass
class Level:
    nets: list
    y: int
    width: int
    group: int
    pair: bool


def assemble(name, rows, channels, risers, ports, edge=True, space=SPACE, inside=True, lead=500,
             quiet=frozenset(), apart=SPACE, clearance=400, loose=frozenset(), spread=SPACE, room=400):
    """The cell from its rows and, for each channel from the bottom, its track levels from the
    bottom: a net, nets that share a level ("outn outp"), or twins (one, other, ...) on adjacent
    levels that take the span of the farthest pins of them all. Levels of quiet nets keep apart
    from their neighbours and their risers keep clearance from other risers; the pair levels of
    loose nets keep spread from other pair levels and their risers keep room. Lead is the space
    under a channel's first level. With edge False the ports are labelled on the tracks, not on
    risers."""
    cell = layout.create_cell(name)
    placed = [placed_row(blocks) for blocks in rows]
    if len(channels) != len(rows) + 1:
        raise SystemExit(f"{name}: {len(rows)} rows need {len(rows) + 1} channels, not {len(channels)}")

    def pins_of(index):
        for trans, block in placed[index]:
            for x, y, role, up in block.part.pins:
                point = trans * db.Point(x, y)
                yield point.x, point.y, block.nets[role], up != block.flip

    # the nets that reach each channel must be the ones listed
    reached = []
    for index in range(len(rows) + 1):
        nets = {net for *_, net, up in pins_of(index - 1) if up} if index else set()
        nets |= {net for *_, net, up in pins_of(index) if not up} if index < len(rows) else set()
        listed = [net for level in channels[index] for net in (level.split() if isinstance(level, str) else level)]
        if nets != set(listed) or len(listed) != len(set(listed)):
            raise SystemExit(f"{name}: channel {index} reaches {sorted(nets)}, and its list gives {listed}")
        reached.append(nets)

    # channels and rows from the bottom up, channel c under row c
    y, levels, stubs, blocked = 0, [], [], []
    for index in range(len(rows) + 1):
        start, found = y, []
        for group, entry in enumerate(channels[index]):
            for nets in [entry.split()] if isinstance(entry, str) else [[net] for net in entry]:
                width = max(200 if any(net in level.nets for level in found) else WIDE.get(net, 200) for net in nets)
                twin = found and found[-1].pair and not isinstance(entry, str) and loose & {*nets, *found[-1].nets}
                y += lead if not found else apart if quiet & {*nets, *found[-1].nets} else spread if twin else space
                found.append(Level(nets, y + width // 2, width, group, not isinstance(entry, str)))
                y += width
        levels.append(found)
        y = max(y + 500, start + 1600) if index and found else y + 500 * bool(found)
        if index == len(rows):
            break

        stubs += [(x, py + y, net, up, index + up) for x, py, net, up in pins_of(index)]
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

    # the first level of a net in a channel takes its pins
    first = {}
    for channel, found in enumerate(levels):
        for level in found:
            for net in level.nets:
                first.setdefault((channel, net), level.y)

    # risers: every port and every net in more than one channel
    if inside:
        def keep(net, other):
            return clearance if quiet & {net, other} else room if loose & {net, other} else 400

        places = mirrored_columns(risers, stubs, levels, first, blocked, top if edge else None, ports, keep)
    else:
        boxes = [trans * block.part.box for row in placed for trans, block in row]
        places = columns(risers, max(max(-box.left, box.right) for box in boxes) + COLUMN)
    everything = {net for nets in reached for net in nets}
    needed = {net for net in everything if (edge and net in ports) or sum(net in nets for nets in reached) > 1
              or any(sum(net in level.nets for level in found) > 1 for found in levels)}
    if needed != set(places):
        raise SystemExit(f"{name}: the nets {sorted(needed)} need risers, and the list gives {sorted(places)}")

    # tracks: the span of a net's pins, out to its risers on the sides where it has pins (both
    # risers of a net that has one each side); a pair's two nets take the span of both
    spans = {}
    for channel, found in enumerate(levels):
        for level in found:
            for net in level.nets:
                xs = [x for x, _, other, _, landing in stubs if other == net and landing == channel]
                if first[channel, net] != level.y:
                    xs = []
                own = places.get(net, [])
                if len(own) == 2 and own[0] == -own[1] or not xs:
                    xs += own
                else:
                    xs += [x for x in own if (x < 0) in {pin < 0 for pin in xs}]
                if not xs:
                    raise SystemExit(f"{name}: the track of {net} in channel {channel} reaches nothing")
                spans[channel, net, level.y] = [min(xs), max(xs)]
        for level in found:
            if level.pair:
                group = [(other.nets[0], other.y) for other in found if other.group == level.group]
                union = [min(spans[channel, net, y][0] for net, y in group), max(spans[channel, net, y][1] for net, y in group)]
                for net, y in group:
                    spans[channel, net, y] = list(union)
        for level in found:
            ordered = sorted(spans[channel, net, level.y] for net in level.nets)
            for one, other in zip(ordered, ordered[1:]):
                if other[0] - one[1] < 290 + SPACE:
                    raise SystemExit(f"{name}: the nets {level.nets} of channel {channel} overlap on their level")
            for net in level.nets:
                left, right = spans[channel, net, level.y]
                half = level.width // 2
                rectangle(cell, M3, left - 145, level.y - half, max(right + 145, left + 655), level.y + half)

    # risers
    for net, xs in places.items():
        width = WIDE.get(net, 200)
        joined = [(y, span) for (channel, other, y), span in spans.items() if other == net]
        for x in xs:
            marks = [y for y, (left, right) in joined if left <= x <= right]
            if not marks:
                raise SystemExit(f"{name}: the riser of {net} at {x} meets none of its tracks")
            low, high = min(marks), top - 500 if edge and net in ports else max(marks)
            rectangle(cell, M5, x - width // 2, low - 145, x + width // 2, high + 145)
            for y in marks:
                rectangle(cell, V3, x - 95, y - 95, x + 95, y + 95)
                rectangle(cell, M4, x - 190, y - 190, x + 190, y + 190)
                rectangle(cell, V4, x - 95, y - 95, x + 95, y + 95)
            if edge and net in ports:
                stack(cell, x, high, 5)

    # wires from the pins to the tracks
    for x, y, net, up, channel in stubs:
        level = first[channel, net]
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
        return cell, [(x, top - 500, net, True) for net in ports for x in places[net]]
    labels = []
    for net in ports:
        channel, level = min((channel, y) for (channel, other), y in first.items() if other == net)
        labels.append((spans[channel, net, level][0], level, net, True))
    return cell, labels


def child(cell, pins, nets):
    return Block(Part(cell, cell.bbox(), pins, "block"), nets)
# blocks of the schematic; an entry "name:roles" sends those terminals downwards

SPLIT = ("xma1", "xma2", "xmb1", "xmb2")

# resistor segments of at most 110 um: the equaliser's area is least near there, as longer
# segments make the tall cells taller and shorter ones make the wide cells wider.
SEGMENT = 110e-6


def block_of(device, down="", segment=20e-6, pieces=1, swap=False):
    size, nets = device.size, device.nodes
    if device.model == "rppd":
        return Block(resistor(size["w"], size["l"], segment, down), dict(zip("ba" if swap else "ab", nets)))
    if swap:
        nets = [nets[2], nets[1], nets[0]]
    if device.model == "cap_cmim":
        return Block(capacitor(size["w"]), {"top": nets[0], "bottom": nets[1]})
    fingers = round(size.get("ng", 1))
    return Block(transistor(device.model, size["w"] / pieces, size["l"], fingers // pieces, down), {"d": nets[0], "g": nets[1], "s": nets[2]})


def blocks_of(devices, entries, segment=20e-6):
    # the input pair comes in two pieces per device; "name/a" and "name/b" are the halves of a
    # device whose even finger count leaves one more source strip than drain strips, the second
    # with drain and source exchanged so that both nets get the same strips; of a resistor,
    # "name/b" is the whole one with its ends exchanged
    found = []
    for entry in entries:
        name, _, down = entry.partition(":")
        name, _, piece = name.partition("/")
        found.append(block_of(devices[name], down, segment, 2 if name in SPLIT or piece else 1, piece == "b"))
    return found


def cell_twin(entry):
    """The side-2 twin of a transconductor entry: xka1 to xka2, and the branch piece xrab0a:b
    to xrab0b/b:b, whose ends are exchanged so that sa2 leaves at the mirror place of sa1."""
    name, _, down = entry.partition(":")
    if name.endswith("1"):
        return f"{name[:-1]}2:{down}"
    return f"{name[:-1]}b/b:{down}"


def sense_twin(entry):
    """The inn-side twin of a cmfb entry: xsp1 to xsn1, xrdp to xrdn."""
    name, _, down = entry.partition(":")
    stem = name.rstrip("0123456789")
    return f"{stem[:-1]}n{name[len(stem):]}:{down}"


def symmetric(devices, side, twin, centre=(), segment=20e-6, kind=None, down=False):
    """Side 1 left of the axis, side 2 as its mirror image right of it, and the centre between,
    its second half mirrored; one tie stands on the axis where two would meet."""
    left = blocks_of(devices, side, segment)
    right = blocks_of(devices, [twin(entry) for entry in reversed(side)], segment)
    middle = blocks_of(devices, centre, segment)
    for block in right + middle[len(middle) // 2:]:
        block.mirror = True
    if not kind:
        return left + middle + right
    height = max(1000, grid(max(block.part.box.height() for block in left + middle) - 1500, 10))

    def mirrored(tied, blocks):
        # the ties of the right half at the mirror places of those of the left half
        blocks = iter(blocks)
        return [block if "tie" in block.nets else next(blocks) for block in reversed(tied)]

    halves = [(left, right), (middle[:len(middle) // 2], middle[len(middle) // 2:])]
    tied = {id(one): with_taps(one, kind, height, down) for one, _ in halves if one}
    parts = [tied[id(left)]] if left else []
    if middle:
        parts += [tied[id(halves[1][0])], mirrored(tied[id(halves[1][0])], halves[1][1])]
    if right:
        parts.append(mirrored(tied[id(left)], right))
    blocks = [block for part in parts for block in part]
    return [block for index, block in enumerate(blocks) if not index or "tie" not in block.nets or "tie" not in blocks[index - 1].nets]


def resistor_segment(devices, names, width, longest=SEGMENT):
    """The shortest segment, at least 20 um, that keeps a row of these resistors within width,
    and at most longest, past which the row grows wider instead of taller."""
    pitches = [grid(nm(devices[name].size["w"])) + 340 for name in names]
    room = width - sum(pitches) - GAP * len(names)
    if room <= 0:
        return longest
    needed = sum(nm(devices[name].size["l"]) * pitch for name, pitch in zip(names, pitches)) / room
    return min(longest, max(20e-6, math.ceil(needed / 1000) * 1e-6))


def transconductor_rows(devices):
    """Halves a and b side by side on each side of the axis, so that the nodes they share stay
    short. The input pair is eight pieces, each device's two mirrored through the axis, so all
    four devices share one centroid; xma1 meets the end ties and xma2 the tie on the axis. A split
    switch has its pieces at mirror places, and half b's parking devices stand on the axis."""
    quad = [f"{name}:s" for name in ("xma1", "xmb1", "xmb2", "xma2", "xma2", "xmb2", "xmb1", "xma1")]
    parking = ["xwb1:dsg", "xxb1:dsg", "xhb1:dsg", "xsb1:dsg", "xinvp:dsg", "xpcb2:dsg", "xsb2:dsg", "xhb2:dsg", "xxb2:dsg", "xwb2:dsg"]
    switches = ["xinvn", "xsab1", "xsab0", "xsab3/a", "xsbb3/a", "xsab2/a", "xsbb2/a",
                "xsbb2/b", "xsab2/b", "xsbb3/b", "xsab3/b", "xsbb0", "xsbb1", "xpcb1"]
    rows = [
        symmetric(devices, ["xga1", "xgb1", "xea1", "xeb1"], cell_twin, centre=switches, kind="nmos"),
        None,
        symmetric(devices, ["xba1:dsg", "xca1:sg", "xcb1:sg", "xbb1:dsg", "xta1:dsg", "xtb1:dsg"], cell_twin, centre=quad, kind="nmos", down=True),
        symmetric(devices, ["xka1:ds", "xkb1:ds", "xpa1:d", "xpb1:d"], cell_twin, kind="pmos"),
        symmetric(devices, ["xrpa1:b", "xrpb1:b"], cell_twin),
        symmetric(devices, ["xqa1:dsg", "xqb1:dsg"], cell_twin, centre=parking, kind="pmos", down=True),
    ]

    # degeneration and sink resistors, the fixed parts on the axis and the branches of the two
    # halves interleaved, in segments that keep the row about as narrow as the widest other row
    branches = [f"xr{half}b{bit}a:b" for bit in range(4) for half in "ab"]
    side = ["xrba1:b", "xrbb1:b", "xrta1:b", "xrtb1:b", *branches]
    names = [entry.split(":")[0] for entry in side] * 2 + ["xraf", "xrbf"]
    segment = resistor_segment(devices, names, max(width_of(blocks) for blocks in rows if blocks))
    rows[1] = symmetric(devices, side, cell_twin, centre=["xraf", "xrbf"], segment=segment)
    return rows


def cmfb_rows(devices):
    """The inp side left of the axis and the inn side its mirror image; replica and dummy on the axis."""
    return [
        symmetric(devices, ["xep1", "xep2"], sense_twin, kind="nmos"),
        symmetric(devices, ["xrtp1:b", "xrtp2:b", "xclp", "xrdp"], sense_twin),
        symmetric(devices, ["xtp1:dsg", "xtp2:dsg", "xcfp", "xsp1:s", "xsp2:s"], sense_twin, kind="nmos", down=True),
        symmetric(devices, [], sense_twin, centre=["xpr:dg", "xpd:dg"], kind="pmos", down=True),
        symmetric(devices, [], sense_twin, centre=["xrr:b", "xrd:b"]),
        symmetric(devices, [], sense_twin, centre=["xqr:dsg", "xqd:dsg"], kind="pmos", down=True),
    ]


def transconductor(schematic, size, name):
    """Each channel's tracks from the bottom. The twins of the two sides share a level as mirror
    images; a net that the centre devices carry across the axis lies on its own level, beside its
    twin with the same span."""
    rows = transconductor_rows(schematic.devices("transconductor", size))

    # the two nodes of each trim switch take a level each, only as long as their own pins: as
    # twins of one span they ran the cell's width side by side and put 9 fF across each open
    # switch, a path past the switches of the branches that are off.
    switched = [f"m{half}{bit}{end}" for bit in range(4) for half in "ab" for end in "ab"]
    channels = [
        [],
        ["vss", "vdd", "range", "rangeb", "pcas", "pcasb", "trim0", "trim1", "trim2", "trim3",
         "ea1 ea2", "ga1 ga2", "gb1 gb2", "eb1 eb2", *switched],
        ["vss", "tail", "ncas", "ta1 ta2", "tb1 tb2", "ba1 ba2", "bb1 bb2", "ca1 ca2", "cb1 cb2",
         ("sa1", "sb1", "sb2", "sa2")],
        ["outn outp", ("fa1", "fa2"), ("inp", "inn"), ("fb1", "fb2")],
        ["cmc", "pcas", "pcasb", "pa1 pa2", "pb1 pb2", "vdd"],
        ["vdd", "vss", "range", "rangeb", "pcasb", "sb1 sb2", "eb1 eb2", "cb1 cb2", "gb1 gb2", "ua1 ua2", "ub1 ub2"],
        [],
    ]
    risers = [("inp", "inn"), ("outn", "outp"), "cmc", "vss", "vdd", ("sb1", "sb2"), ("eb1", "eb2"),
              ("cb1", "cb2"), ("gb1", "gb2"), "rangeb", "pcasb", "tail", "pcas", "ncas",
              "trim0", "trim1", "trim2", "trim3", "range"]
    # signal risers keep 5 um from other risers, since they run the height of the cell side by
    # side. The folding and source nodes keep their twin levels 1 um apart and the risers of half
    # b's nodes 2 um from others, so that the cell's own poles stay near the schematic's, which
    # the phase-lead resistors are sized for. Half b's source levels lie between half a's: an
    # outer level of the four takes more substrate capacitance, so no pair has one of each.
    signals = {"inp", "inn", "outp", "outn", "cmc"}
    nodes = {"sa1", "sa2", "sb1", "sb2", "fa1", "fa2", "fb1", "fb2", "eb1", "eb2", "cb1", "cb2", "gb1", "gb2", "pcasb", "rangeb"}
    return assemble(name, rows, channels, risers, schematic.ports("transconductor"), quiet=signals, apart=1000, clearance=5000,
                    loose=nodes, spread=1000, room=2000)


def cmfb(schematic, size, name):
    rows = cmfb_rows(schematic.devices("cmfb", size))
    channels = [
        [],
        ["vss", "vdd", "ep1 en1", "ep2 en2"],
        ["vss", "bias", "tp1 tn1", "tp2 tn2", "sp sn", "sq so"],
        ["vdd", "vcm", "inp inn", "cmc", "dump"],
        ["pr pd"],
        ["vdd", "vss", "ur ud"],
        [],
    ]
    risers = [("inp", "inn"), "cmc", "vss", "vdd", "vcm", "bias"]
    return assemble(name, rows, channels, risers, schematic.ports("cmfb"), quiet={"inp", "inn", "cmc"}, apart=1000, clearance=5000)


def capacitor_array(units, name):
    """A common-centroid array in a ring of dummies on vss, filled by quads of places mirrored
    through both axes. A pair's p net takes two opposite corners of a quad and its n net the other
    two, so each side has its centroid at the centre and the n units are the mirror image of the
    p units about the vertical axis. The last unit of an odd count shares the innermost quad with
    that of another odd pair, or with two dummies."""
    sides = {round(unit.size[key] * 1e9) for unit in units for key in ("w", "l")}
    if len(sides) != 1:
        raise SystemExit(f"the array needs equal square units, and the schematic gives sides {sorted(sides)} nm")
    counts = {}
    for unit in units:
        counts[unit.nodes[0]] = counts.get(unit.nodes[0], 0) + 1
    pairs = [(net, net.replace("p_top", "n_top")) for net in sorted(counts) if net.endswith("p_top")]
    if sorted(net for pair in pairs for net in pair) != sorted(counts) or any(counts[p] != counts[n] for p, n in pairs):
        raise SystemExit(f"the unit counts {counts} are not the same on the two sides of each pair")

    odd = [pair for pair in pairs if counts[pair[0]] % 2]
    quads = sum(counts[p] // 2 for p, _ in pairs) + (len(odd) + 1) // 2
    across = max(1, int(math.sqrt(quads)))
    along = math.ceil(quads / across)
    order = sorted(((i, j) for i in range(across) for j in range(along)), key=lambda quad: (quad[0] + quad[1], quad[1], quad[0]))

    def corners(quad):
        # upper left, lower right, upper right, lower left
        i, j = quad
        return (across + i, along - 1 - j), (across - 1 - i, along + j), (across + i, along + j), (across - 1 - i, along - 1 - j)

    nets = {}
    for index in range(0, len(odd), 2):
        places = corners(order.pop(0))
        for (p, n), (first, second) in zip(odd[index:index + 2], ((0, 2), (1, 3))):
            nets[places[first]], nets[places[second]] = p, n
    left = {p: counts[p] // 2 for p, _ in pairs}
    for quad in order[:sum(left.values())]:
        p = max(left, key=lambda net: left[net] / counts[net])
        left[p] -= 1
        n = dict(pairs)[p]
        places = corners(quad)
        nets[places[0]], nets[places[1]], nets[places[2]], nets[places[3]] = p, p, n, n

    unit = capacitor(units[0].size["w"])
    height, width = 2 * across, 2 * along
    rows = [[Block(unit, {"top": nets.get((r, c), "vss"), "bottom": "vss"}, mirror=c >= along) for c in range(-1, width + 1)]
            for r in range(-1, height + 1)]
    channels = [[]] + [["vss"] + [f"{p} {n}" for p, n in pairs if any(nets.get((r, c)) == p for c in range(width))]
                       for r in range(-1, height + 1)]
    # a single unit lies left of the axis and its twin right of it, so that pair needs no crossing
    risers = ["vss", *((p, n, "crossed") if counts[p] > 1 else (p, n) for p, n in pairs)]
    return assemble(name, rows, channels, risers, [*sorted(counts), "vss"], space=1000, inside=False)


def equaliser(schematic):
    """Two rows of blocks face one channel, so each node of the equaliser is one track. The
    two tracks of a pair take the same span side by side, so that they meet the supply and bias
    tracks alike. The cells on v2, the node with the smallest capacitor, sit together in the
    middle; v1 and the capacitors lie to the left below, the input and output cells along the
    upper row."""
    devices = schematic.devices("equaliser")
    blocks = {}
    for name, device in devices.items():
        if device.model in ("transconductor", "cmfb"):
            build = transconductor if device.model == "transconductor" else cmfb
            cell, pins = build(schematic, device.size, f"{device.model}_{name}")
            blocks[name] = child(cell, pins, dict(zip(schematic.ports(device.model), device.nodes)))
        elif device.model == "rppd":
            blocks[name] = block_of(device)
    for name in ("xr1n", "xr2n"):
        blocks[name].mirror = True
    cell, pins = capacitor_array([device for device in devices.values() if device.model == "cap_cmim"], "capacitors")
    blocks["capacitors"] = child(cell, pins, {net: net for _, _, net, _ in pins})

    upper = ("xef", "xel", "xe5", "xe3", "xe2", "xcmo", "xet")
    for name in upper:
        blocks[name].flip = True
    # xe1 and xe4 apart by more than the extraction's 8 um side halo, as their outer stubs face
    blocks["space"] = Block(Part(layout.create_cell("space"), db.Box(0, 0, 6000, 0), [], "space"), {})
    rows = [
        [blocks[name] for name in ("xcmv1", "xr1p", "xr1n", "capacitors", "xr2p", "xr2n", "xe1", "space", "xe4", "xcmv2")],
        [blocks[name] for name in upper],
    ]
    pairs = (("v1p", "v1n"), ("ce2p_top", "ce2n_top"), ("ce1p_top", "ce1n_top"), ("v2p", "v2n"), ("inp", "inn"), ("outp", "outn"))
    # the pairs of the lower row lie under the supply and bias tracks and those of the upper row
    # above them, so that few wires cross the other block. The substrate and the neighbours load
    # a track's two edges, so each pair has tracks of about its span beside both of its levels or
    # beside neither, and a control track between each block and the supply and bias tracks.
    below, above = pairs[:4], pairs[4:]
    channels = [[], [*below, "cmcv1", "vss", "tail", "pcas", "ncas", "bias", "vcm", "trim0", "trim1", "trim2", "trim3", "range",
                     "vdd", "cmco", *above, "cmcv2"], []]
    # signal tracks 2.5 um apart, and the lowest 1.5 um clear of the lower row's pins
    signals = {net for pair in pairs for net in pair} | {"cmcv1", "cmcv2", "cmco"}
    cell, pins = assemble("equaliser", rows, channels, [], schematic.ports("equaliser"), edge=False, quiet=signals, apart=2500, lead=1500)
    for x, y, net, _ in pins:
        rectangle(cell, (M3[0], 2), x - 100, y - 100, x + 100, y + 100)
        cell.shapes(layout.layer(M3[0], 25)).insert(db.Text(net, db.Trans(x, y)))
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
    cell = equaliser(Schematic())
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    cell.write(args.output)
    box = cell.dbbox()
    print(f"wrote {args.output}: {box.width():.1f} x {box.height():.1f} um")
    if args.picture:
        picture(args.output, args.picture)
        print(f"wrote {args.picture}")


if __name__ == "__main__":
    main()
