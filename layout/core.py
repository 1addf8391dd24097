#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = PDK / "libs.tech" / "magic" / "sky130A.magicrc"

TOP = "core"
PROBES = ["GP", "GQ", "SP", "SQ", "SG", "SOD"]  # inner nets labelled for testbenches
TIED = {"FZG": "GD3"}    # gate ports tied one level up, drawn in the array of the net they copy
SUPPLY = "VDD"           # shields and capacitor bottom plates
GROUND = "VSS"           # shield between the quiet tracks and the band

# NAME CONVENTION
# XBR...: B is the block, R the role; roles not listed are mirror or sink units,
# grouped into arrays by block, model, size and gate net
BLOCKS = {
    "G": {"M": "loop", "F": "feeder", "C": "capacitor", "R": "resistor"},
    "S": {"M": "loop", "F": "feeder", "C": "capacitor", "R": "resistor"},
    "X": {},
    "Y": {},
    "W": {},
}
LOOP_BLOCKS = ["G", "S"]
LOOP_ORDER = ["X", "4", "3", "Y"]  # VSG(X) + VSG(Y) = VSG(4) + VSG(3), so X, Y outside and 4, 3 inside
MOS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}
CAPS = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
BOUNDARY = (235, 4)

# RULES AND PITCHES, nm
GRID = 5
MAX_FINGER = 16000       # wider devices are folded into an odd number of fingers
MAX_ROW_UNITS = 16       # longer arrays are folded into rows, point-symmetric, unless the width sets fewer
WELL_GAP = 1400          # between the separate wells of the loop devices (nwell.2a 1.27 um)
TIER_GAP = 3000

# STRAPS AND VIAS
STRAP = 320              # met2 straps, 85 nm over each via side
GUARD_OFFSET = 460       # VDD met2 beside a shielded strap
GUARD_MIN = 1000
MET2_SPACE = 140
STRAP_PITCH = STRAP + MET2_SPACE
VIA1_CUT = 150
VIA1_PAD = (320, 260)    # met1 under each via1
VIA2_CUT = 200
VIA2_ENCLOSURE = 85
VIA3_CUT = 200
VIA3_ENCLOSURE = 90
VIA4_CUT = 800
VIA4_PAD = 1200          # met4 under via4, 0.19 um over each side
VIA4_ENCLOSURE = 190
VIA4_END = 310
STACK_RISE = 900         # via4 above the via3 it stands on, so the two never stack

# TRACKS AND TRUNKS
BUS = 400                # met3 tracks
BUS_END = 300
TRACK = 700
MET3_GAP = 300
MET3_SPACE = 500         # wide met3 keeps 0.4 um from other met3
CHANNEL_BELOW = 400      # from a row's top to its first track
CHANNEL_ABOVE = 600      # from the last track to the next row
PLATE_END = 2000         # band shields beyond the last strap, room for the via pair to met1
GROUND_END = 800         # VSS bar beyond the channel's last strap
TRUNK = 400              # met4 trunks of the quiet nets
TRUNK_PITCH = 1000
TRUNK_END = 300
LABEL_ROOM = 1000

# SPINE AND CORRIDOR
SPINE_TRUNK = 1600       # met5 width and spacing
SPINE_PITCH = 3200
SPINE_MARGIN = 3400      # met4 shield beyond the outer met5 trunks, room for a met5 VDD lane
LANE_VIA_PITCH = 10000
CORRIDOR_EDGE = 1000     # from the spine's met5 to the nearest device
CROSS_INSET = 500        # quiet tracks drop to met2 this far inside the corridor
CROSS_CLEAR = 1000       # met4 shield kept clear of the quiet tracks' ends
TRANSITION = 2000        # met4 shield above the last channel, for the via3 to the met3 below the capacitors
MET4_SPACE = 400         # wide met4 keeps 0.4 um from other met4
MET4_SLIVER = 150
MET3_SLIVER = 150

# CAPACITORS
CAP_GAP = 3000
CAP_SIDE = 600           # capacitor cell from the spine's shield
CAP_OVERLAP = 500        # met3 below the spine over each bottom plate
PLATE_SPACE = 1400       # bottom plate to other met3 (capm.2b 1.2 um, Magic's capm.11 1.34 um)
FLOOR_REACH = 1000       # VDD met2 under a bottom plate off VDD, beyond the gap round it
CAP_ABOVE = 1500         # capacitors above the last trunk end
CAP_RING = 1000          # VDD met4 around each capacitor cell
CAP_TURN = 4000          # met4 turn into a top plate, above the capacitor's lower edge
CAP_STRAP = 1000         # met4 from the trunk into a top plate
GAP_TRUNK = 1200         # met4 trunk between the capacitors
GUARD_VIA_PITCH = 10000


class LayoutError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict

    @property
    def block(self):
        return self.name[1]

    @property
    def role(self):
        return BLOCKS[self.block].get(self.name[2], "unit")


@dataclass
class Slot:
    cell: str
    nets: dict               # drain, gate, source, bulk
    name: str                # instance name, or "" for a dummy


@dataclass
class Row:
    slots: list
    separate_wells: bool = False
    x: list = field(default_factory=list)


@dataclass
class Array:
    title: str
    rows: list

    def nets(self):
        return {net for row in self.rows for slot in row.slots for net in slot.nets.values()}


# NETLIST
def parse_netlist(path, subckt):
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise LayoutError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    ports, instances, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == subckt:
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif head == ".ends" and inside:
            break
        elif inside:
            if not words[0].upper().startswith("X"):
                raise LayoutError(f"{path}: {words[0]}: only kit subcircuits (X...) can be drawn")
            positional = [w for w in words[1:] if "=" not in w]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = spice_number(value)
            instances.append(Instance(words[0].upper(), positional[:-1], positional[-1], params))
    if ports is None:
        raise LayoutError(f"{path}: no subcircuit {subckt}")
    return ports, instances


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumkg])?", text.strip().lower())
    if not match:
        raise LayoutError(f"cannot read the number {text}")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, None: 1}[match.group(2)]
    return float(match.group(1)) * scale


def check_names(instances):
    for inst in instances:
        if len(inst.name) < 4 or inst.block not in BLOCKS:
            raise LayoutError(f"{inst.name}: block letter {inst.name[1:2]!r} is not one of {''.join(BLOCKS)}")
        if inst.model not in MOS and inst.model not in CAPS:
            raise LayoutError(f"{inst.name}: no generator for {inst.model}")
        if (inst.model in CAPS) != (inst.role == "capacitor"):
            raise LayoutError(f"{inst.name}: capacitors and only capacitors take the role letter C")
        if inst.model in MOS and len(inst.nets) != 4:
            raise LayoutError(f"{inst.name}: a transistor needs four nets")
        if inst.model in CAPS and len(inst.nets) != 2:
            raise LayoutError(f"{inst.name}: a capacitor needs two nets")
        if inst.role == "loop" and inst.name[3:] not in LOOP_ORDER:
            raise LayoutError(f"{inst.name}: loop devices are named M{'/M'.join(LOOP_ORDER)}")
        if inst.role in ("loop", "feeder", "resistor") and MOS.get(inst.model) != "p":
            raise LayoutError(f"{inst.name}: loop devices, feeders and resistors are PMOS")
        if inst.role == "resistor" and (inst.nets[2], inst.nets[3]) != (SUPPLY, SUPPLY):
            raise LayoutError(f"{inst.name}: a resistor device has its source and bulk at {SUPPLY}")
        if int(inst.params.get("m", 1)) != inst.params.get("m", 1):
            raise LayoutError(f"{inst.name}: m must be whole")


# DEVICE CELLS
def fingers(inst):
    w, l = inst.params["w"], inst.params["l"]
    nf = int(inst.params.get("nf", 1))
    while w / nf * 1000 > MAX_FINGER or nf % 2 == 0:
        nf += 1
    return w / nf, l, nf


def cell_name(inst):
    short = inst.model.replace("sky130_fd_pr__", "")
    if inst.model in CAPS:
        size = f"w{inst.params['w']:g}_l{inst.params['l']:g}"
    else:
        w, l, nf = fingers(inst)
        size = f"w{w:.3f}".rstrip("0").rstrip(".") + f"_l{l:g}" + (f"_nf{nf}" if nf > 1 else "")
    return f"{TOP}_{short}_{size}".replace(".", "p")


def magic_script(instances, folder):
    lines, done = [], set()
    for inst in instances:
        name = cell_name(inst)
        if name in done:
            continue
        done.add(name)
        proc = inst.model
        if inst.model in CAPS:
            params = f"w {inst.params['w']:g} l {inst.params['l']:g}"
        else:
            w, l, nf = fingers(inst)
            # one gate contact on top, full ring with metal on its right side only
            params = f"w {w:.3f} l {l:g} nf {nf} guard 1 topc 1 botc 0 viagr 100"
        lines += [
            f"load {name}",
            f"sky130::{proc}_draw [dict merge [sky130::{proc}_defaults] {{{params}}}]",
            f"gds write {folder / name}.gds",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def make_cells(instances, folder):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # old cells would hide a generator that no longer draws
    for old in folder.glob("*.gds"):
        old.unlink()
    script = folder / "cells.tcl"
    script.write_text(magic_script(instances, folder))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                         cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "magic.log").write_text(run.stdout + run.stderr)
    missing = [cell_name(i) for i in instances if not (folder / f"{cell_name(i)}.gds").is_file()]
    if run.returncode or missing:
        raise LayoutError(f"Magic did not draw {sorted(set(missing))}; see {folder / 'magic.log'}")


# TERMINALS OF A DRAWN CELL
def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def mos_terminals(layout, cell):
    diff, tap, poly = (region(layout, cell, layer) for layer in (DIFF, TAP, POLY))
    strips, gates, ring = [], [], []
    for polygon in region(layout, cell, MET1).each():
        piece = kdb.Region(polygon)
        if not piece.interacting(diff).is_empty():
            strips.append(polygon.bbox())
        elif not piece.interacting(tap).is_empty():
            ring.append(polygon.bbox())
        elif not piece.interacting(poly).is_empty():
            gates.append(polygon.bbox())
    if not strips or not gates or len(ring) != 1:
        raise LayoutError(f"{cell.name}: cannot find source, drain, gate and ring metal")
    ring_box = tap.bbox()
    middle = kdb.Box(ring_box.left, ring_box.center().y - 10, ring_box.right, ring_box.center().y + 10)
    side = min(p.bbox().width() for p in (tap & kdb.Region(middle)).each())
    well = region(layout, cell, NWELL).bbox()
    return {
        "strips": sorted(strips, key=lambda b: b.left),
        "gates": sorted(gates, key=lambda b: b.left),
        "ring": ring[0],
        "tap": ring_box,
        "side": side,
        "well": None if well.empty() else well,
        "box": cell.bbox(),
    }


def cap_terminals(layout, cell):
    capm = region(layout, cell, CAPM)
    top, bottom = [], []
    for polygon in region(layout, cell, MET4).each():
        (top if not kdb.Region(polygon).interacting(capm).is_empty() else bottom).append(polygon.bbox())
    if len(top) != 1 or len(bottom) != 1:
        raise LayoutError(f"{cell.name}: cannot find the two plates' metal 4")
    return {"top": top[0], "bottom": bottom[0], "box": cell.bbox()}


# COMMON CENTROID
def common_centroid(units, dummy, limit=MAX_ROW_UNITS):
    """Rows of at most limit units, point-symmetric: a unit and its partner sit at mirror places
    about the array's centre, lone units take the places nearest the centre, padding the outermost."""
    groups = {}
    for slot in units:
        groups.setdefault(tuple(sorted(slot.nets.items())), []).append(slot)
    keyed, singles = [], []
    for number, members in enumerate(groups.values()):
        count = len(members) // 2
        for j in range(count):
            keyed.append(((j + 0.5) / count, number, members[j], members[count + j]))
        if len(members) % 2:
            singles.append(members[-1])
    keyed.sort(key=lambda item: (item[0], item[1]))
    pairs = [(a, b) for _, _, a, b in keyed]

    rows = max(1, math.ceil(len(units) / limit))
    columns = math.ceil(len(units) / rows)
    # an even count lets the corridor part a row at its centre
    columns += columns % 2 if columns > 1 else 0
    padding = [dummy() for _ in range(rows * columns - len(units))]
    grid = [[None] * columns for _ in range(rows)]

    def mirror(r, c):
        return rows - 1 - r, columns - 1 - c

    def distance(place):
        r, c = place
        return (2 * (r - (rows - 1) / 2)) ** 2 + (c - (columns - 1) / 2) ** 2

    half = [(r, c) for r in range(rows) for c in range(columns) if (r, c) < mirror(r, c)]
    if rows * columns % 2:
        r, c = rows // 2, columns // 2
        grid[r][c] = (singles or padding).pop(0)
    if len(singles) % 2:
        singles.append(padding.pop())
    central = sorted(half, key=distance)
    for (r, c), (a, b) in zip(central, zip(singles[0::2], singles[1::2])):
        grid[r][c], (mr, mc) = a, mirror(r, c)
        grid[mr][mc] = b
    outer = [place for place in reversed(central) if grid[place[0]][place[1]] is None]
    for (r, c), (a, b) in zip(outer, zip(padding[0::2], padding[1::2])):
        grid[r][c], (mr, mc) = a, mirror(r, c)
        grid[mr][mc] = b
    free = [place for place in half if grid[place[0]][place[1]] is None]
    for (r, c), (a, b) in zip(free, pairs):
        grid[r][c], (mr, mc) = a, mirror(r, c)
        grid[mr][mc] = b
    if any(slot is None for row in grid for slot in row):
        raise LayoutError("common-centroid arrangement left a place empty")
    return grid


def interleave(units):
    """Two loops' devices as A B B A, so that each loop's centroid is the array's."""
    blocks = {}
    for slot in sorted(units, key=lambda s: s.name):
        blocks.setdefault(slot.name[1], []).append(slot)
    if len(blocks) != 2 or len({len(b) for b in blocks.values()}) != 1 or len(units) % 4:
        return None
    first, second = blocks.values()
    half = len(first) // 2
    left = [slot for k in range(half) for slot in (first[k], second[k])]
    right = [slot for k in range(half, len(first)) for slot in (second[k], first[k])]
    return [left + right]


def mos_slot(inst):
    drain, gate, source, bulk = inst.nets
    return Slot(cell_name(inst), {"drain": drain, "gate": gate, "source": source, "bulk": bulk}, inst.name)


def arrays(instances, ports, limit=lambda cell: MAX_ROW_UNITS):
    supply = {"n": "VSS", "p": "VDD"}
    for net in supply.values():
        if net not in ports:
            raise LayoutError(f"dummies need the port {net}")

    def dummy_maker(cell, kind):
        net = supply[kind]
        return lambda: Slot(cell, {"drain": net, "gate": net, "source": net, "bulk": net}, "")

    result = []

    # LOOP DEVICES, BOTH LOOPS INTERLEAVED, ONE WELL EACH
    loop = {inst.name: inst for inst in instances if inst.role == "loop"}
    order = []
    for suffix in LOOP_ORDER:
        for block in LOOP_BLOCKS:
            name = f"X{block}M{suffix}"
            if name not in loop:
                raise LayoutError(f"loop device {name} is missing")
            order.append(loop.pop(name))
    if loop:
        raise LayoutError(f"loop devices outside the loop order: {sorted(loop)}")
    cells = {cell_name(inst) for inst in order}
    if len(cells) != 1:
        raise LayoutError(f"loop devices differ in size: {sorted(cells)}")
    dummy = dummy_maker(cells.pop(), "p")
    result.append(Array("loop", [Row([dummy()] + [mos_slot(i) for i in order] + [dummy()], separate_wells=True)]))

    # FEEDERS AND MIRROR UNITS
    groups = {}
    for inst in instances:
        if inst.role == "feeder":
            key = ("feeders", cell_name(inst))
        elif inst.role == "resistor":
            key = (inst.block, "resistor", cell_name(inst))
        elif inst.role == "unit":
            key = (inst.block, cell_name(inst), TIED.get(inst.nets[1], inst.nets[1]))
        else:
            continue
        groups.setdefault(key, []).append(inst)
    for key, members in groups.items():
        if len({m.nets[3] for m in members}) != 1:
            raise LayoutError(f"{[m.name for m in members]}: one array shares one bulk")
        dummy = dummy_maker(cell_name(members[0]), MOS[members[0].model])
        units = [mos_slot(m) for m in members for _ in range(int(m.params.get("m", 1)))]
        arranged = key[0] == "feeders" and interleave(units) or common_centroid(units, dummy, limit(units[0].cell))
        rows = [Row([dummy()] + slots + [dummy()]) for slots in arranged]
        result.append(Array(" ".join(key), rows))
    return result


def order_arrays(arrays, quiet, capacitor_nets, heavy):
    """Bottom-to-top order of least weighted net span, with the capacitors above the last row.
    The VDD-referred nets and the compensation nodes weigh most, since every femtofarad from
    them to a quiet node shows in the supply rejection."""

    def weight(net):
        return 0 if net in quiet else 10 if net in heavy or net in capacitor_nets else 1

    nets = [array.nets() for array in arrays]

    def cost(order):
        rows, low, high = 0, {}, {}
        for number in order:
            for net in nets[number]:
                low.setdefault(net, rows)
                high[net] = rows + len(arrays[number].rows) - 1
            rows += len(arrays[number].rows)
        for net in capacitor_nets:
            low.setdefault(net, rows)
            high[net] = rows
        return sum(weight(net) * (high[net] - low[net]) for net in low)

    order = list(range(len(arrays)))
    best = cost(order)
    improved = True
    while improved:
        improved = False
        for number in list(order):
            for place in range(len(order)):
                trial = [n for n in order if n != number]
                trial.insert(place, number)
                trial_cost = cost(trial)
                if trial_cost < best:
                    order, best, improved = trial, trial_cost, True
    return [arrays[n] for n in order]


# DRAWING
class Drawing:
    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.layers = {}

    def index(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.layers[layer]

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.index(layer)).insert(kdb.Box(left, bottom, right, top))

    def region(self, layer, shapes):
        self.top.shapes(self.index(layer)).insert(shapes)

    def cut(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index(layer)).insert(kdb.Text(text, kdb.Trans(kdb.Vector(x, y))))

    def place(self, cell, x, y, mirror=False):
        trans = kdb.Trans(kdb.Vector(x, y)) * kdb.Trans(kdb.Trans.M90 if mirror else kdb.Trans.R0)
        self.top.insert(kdb.CellInstArray(self.layout.cell(cell).cell_index(), trans))


def snap(value):
    return GRID * math.floor(value / GRID)


class Channel:
    """Tracks from the bottom: the quiet nets strapped up from the row below, then the band, where
    the shielded nets strapped down from the row above lie between two VDD tracks. A VSS track
    always parts the quiet nets from the band, since VDD next to a quiet net injects ripple too, and
    another covers the band from an NMOS row above."""

    def __init__(self, quiet, shielded, supply, cover=False):
        self.quiet = list(dict.fromkeys(quiet))
        self.shielded = list(shielded)
        if supply or self.shielded:
            self.quiet = [net for net in self.quiet if net != GROUND] + [GROUND]
        names = list(self.quiet)
        if supply or self.shielded:
            names.append(SUPPLY)
        names += self.shielded
        if self.shielded:
            names.append(SUPPLY)
            if cover:
                names.append(GROUND)
        self.names = names
        self.index = list(range(len(names)))
        self.nets = list(dict.fromkeys(names))
        self.reach = {net: [] for net in self.nets}
        self.span = None
        self.place(0)

    def share(self, extents):
        """Quiet nets whose extents leave room between them share a level (left-edge packing)."""
        fixed = [net for net in self.quiet if net not in extents]
        ends, level = [], {}
        for net in sorted(extents, key=lambda n: extents[n][0]):
            start, stop = extents[net]
            free = [k for k, end in enumerate(ends) if end + MET3_GAP <= start]
            if free:
                level[net], ends[free[0]] = free[0], stop
            else:
                level[net] = len(ends)
                ends.append(stop)
        packed = sorted(level, key=level.get)
        band = self.names[len(self.quiet):]
        self.names = packed + fixed + band
        self.index = [level[net] for net in packed] + [len(ends) + k for k in range(len(fixed) + len(band))]
        self.place(self.bottom)

    def place(self, bottom):
        self.bottom = bottom
        self.levels = [bottom + TRACK // 2 + k * TRACK for k in self.index]
        self.track = {}
        for net, level in zip(self.names, self.levels):
            self.track.setdefault(net, level)
        self.supply_levels = [level for net, level in zip(self.names, self.levels) if net == SUPPLY]
        self.ground_levels = [level for net, level in zip(self.names, self.levels) if net == GROUND]
        self.top = bottom + (max(self.index) + 1) * TRACK if self.index else bottom


def row_origins(row, shapes):
    """Cell origins from the row's left edge, and the row's width."""
    x, origins, right = 0, [], 0
    for slot in row.slots:
        geometry = shapes[slot.cell]
        left = geometry["well"].left if row.separate_wells else geometry["tap"].left
        origins.append(x - left)
        right = max(right, x - left + geometry["box"].right)
        if row.separate_wells:
            x += geometry["well"].width() + WELL_GAP
        else:
            # neighbours share one side of their rings
            x += geometry["tap"].width() - geometry["side"]
    return origins, right


def row_limit(shapes, side):
    """Units of a row parted about the corridor, each half between two dummies on one side."""

    def limit(cell):
        geometry = shapes[cell]
        step = geometry["tap"].width() - geometry["side"]
        return max(2, 2 * ((side - geometry["box"].width()) // step - 1))

    return limit


def halves(row):
    """The row parted at its centre, with a dummy added at each new end."""
    middle = len(row.slots) // 2
    inner = row.slots[0]
    return Row(row.slots[:middle] + [Slot(inner.cell, dict(inner.nets), "")], row.separate_wells), \
        Row([Slot(inner.cell, dict(inner.nets), "")] + row.slots[middle:], row.separate_wells)


def tiers(ordered, shapes, side):
    """Each tier as (row, where) pairs from the corridor outward. A row of a multi-row array, or one wider
    than a side, opens a tier whose rows are all parted about the corridor; other tiers hold whole rows on
    the two sides."""
    result, current, parted, used = [], [], False, {"left": 0, "right": 0}
    for array in ordered:
        for row in array.rows:
            width = row_origins(row, shapes)[1]
            half = max(row_origins(piece, shapes)[1] for piece in halves(row))
            gap = TIER_GAP if current else 0
            if len(array.rows) > 1 or width > side:
                if len(row.slots) % 2:
                    raise LayoutError(f"{array.title}: an odd row cannot be parted about the corridor")
                if current:
                    result.append(current)
                current, parted, used = [(row, "parted")], True, {"left": half, "right": half}
                continue
            if parted and len(row.slots) % 2 == 0 and max(used.values()) + gap + half <= side:
                current.append((row, "parted"))
                used = {where: value + gap + half for where, value in used.items()}
                continue
            fits = [] if parted else [where for where in sorted(used, key=used.get)
                                      if used[where] + gap + width <= side]
            if not fits:
                if current:
                    result.append(current)
                current, parted, used = [], False, {"left": 0, "right": 0}
                fits, gap = ["left"], 0
            used[fits[0]] += gap + width
            current.append((row, fits[0]))
    if current:
        result.append(current)
    return result


def gate_bars(draw, row, shapes):
    for slot, (ox, oy) in zip(row.slots, row.x):
        gates = shapes[slot.cell]["gates"]
        if len(gates) > 1:
            draw.box(MET1, ox + gates[0].left, oy + gates[0].bottom, ox + gates[-1].right, oy + gates[0].top)


def row_terminals(row, shapes, low=()):
    """(net, x, y) of every strip, gate and ring. Strips of the nets in low are taken at their lower end,
    so that their straps down to the band do not run over the device."""
    terminals = []
    for slot, (ox, oy) in zip(row.slots, row.x):
        geometry = shapes[slot.cell]
        gates = geometry["gates"]
        middle = gates[len(gates) // 2]
        gate_x = snap(middle.center().x)
        for number, strip in enumerate(geometry["strips"]):
            net = slot.nets["drain" if number % 2 == 0 else "source"]
            y = strip.bottom + VIA1_PAD[1] // 2 if net in low else strip.center().y
            x = snap(strip.center().x)
            # A gate shorter than 0.63 um puts its contact within a strap pitch of the strips beside it,
            # so their vias move outward along the met1 pad, because three straps side by side break m2.2.
            # A strip strapped down while the gate is strapped up keeps its place.
            if abs(x - gate_x) < STRAP_PITCH and (slot.nets["gate"] in low or net not in low):
                x = gate_x + (STRAP_PITCH if x > gate_x else -STRAP_PITCH)
            terminals.append((net, ox + x, oy + snap(y)))
        terminals.append((slot.nets["gate"], ox + gate_x, oy + snap(middle.center().y)))
        ring = geometry["ring"]
        terminals.append((slot.nets["bulk"], ox + snap(ring.center().x), oy + snap(ring.center().y)))
    return terminals


def strap(draw, channel, net, x, y):
    """met1 pad and via1 at the terminal, met2 up or down to the net's track, via2."""
    pad_x, pad_y = VIA1_PAD
    draw.box(MET1, x - pad_x // 2, y - pad_y // 2, x + pad_x // 2, y + pad_y // 2)
    draw.cut(VIA1, x, y, VIA1_CUT)
    track = channel.track[net]
    if track > y:
        wire = kdb.Box(x - STRAP // 2, y - pad_y // 2, x + STRAP // 2, track + VIA2_CUT)
    else:
        wire = kdb.Box(x - STRAP // 2, track - VIA2_CUT, x + STRAP // 2, y + pad_y // 2)
    draw.box(MET2, wire.left, wire.bottom, wire.right, wire.top)
    draw.cut(VIA2, x, track, VIA2_CUT)
    channel.reach[net].append(x)
    return wire


def guards(draw, downs, wires):
    """VDD met2 beside every down-strap from the band's met1 shield to the terminal, where it fits."""
    others = kdb.Region()
    for wire in wires:
        others.insert(wire)
    kept = kdb.Region()
    for wire, floor in downs:
        for side in (-1, 1):
            x = wire.center().x + side * GUARD_OFFSET
            guard = kdb.Box(x - STRAP // 2, floor, x + STRAP // 2, wire.top - VIA1_PAD[1])
            reach = MET2_SPACE - 1
            clash = others.interacting(kdb.Region(guard.enlarged(reach, reach)))
            if not clash.is_empty():
                guard.top = min(b.bbox().bottom for b in clash.each()) - MET2_SPACE
            near = kept.interacting(kdb.Region(guard.enlarged(reach, reach)))
            if guard.height() < GUARD_MIN or not near.is_empty():
                continue
            kept.insert(guard)
            draw.box(MET2, guard.left, guard.bottom, guard.right, guard.top)
            draw.cut(VIA1, x, floor + VIA1_PAD[1] // 2, VIA1_CUT)


def trunk_places(channels, obstacles):
    """One met4 trunk for each quiet net that reaches more than one channel, near the middle of its straps,
    and clear of the bands where there is room, since a crossing couples the net to VDD and the shielded nets.
    Spans are in channel numbers here, as the levels are not packed yet."""
    spans = {}
    for number, channel in enumerate(channels):
        for net in channel.quiet:
            spans.setdefault(net, []).append((number, channel.reach[net]))
    taken = [(left, right, -1, len(channels)) for left, right in obstacles]
    places = {}
    for net in sorted(spans, key=lambda n: -(max(k for k, _ in spans[n]) - min(k for k, _ in spans[n]))):
        if len(spans[net]) < 2:
            continue
        xs = sorted(x for _, reach in spans[net] for x in reach)
        preferred = snap(xs[len(xs) // 2])
        low, high = min(k for k, _ in spans[net]), max(k for k, _ in spans[net])
        crossed = [channels[k].span for k in range(low, high) if channels[k].span]

        def clear(x, boxes):
            return all(x + TRUNK_PITCH <= left or x - TRUNK_PITCH >= right for left, right in boxes)

        tries = [preferred + (step + 1) // 2 * TRUNK_PITCH * (1 if step % 2 else -1) for step in range(2000)]
        free = [x for x in tries if clear(x, [(left, right) for left, right, bottom, top in taken
                                              if not (high < bottom or low > top)])]
        x = next((x for x in free if clear(x, crossed)), free[0] if free else None)
        if x is None:
            raise LayoutError(f"no room for the trunk of {net}")
        taken.append((x, x, low, high))
        places[net] = x
    return places


def cuts(draw, layer, size, landing, pitch):
    """Vias on a coarse grid wherever their centre may land, at least one per piece."""
    for piece in landing.each():
        box = piece.bbox()
        spots = [(x, y) for y in range(box.bottom, box.top + 1, pitch) for x in range(box.left, box.right + 1, pitch)]
        spots = [(snap(x), snap(y)) for x, y in spots + [(box.center().x, box.center().y), (box.left, box.bottom)]]
        placed = []
        for x, y in spots:
            inside = kdb.Region(piece).interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).count()
            if inside and all(abs(x - px) >= 3 * size or abs(y - py) >= 3 * size for px, py in placed):
                draw.cut(layer, x, y, size)
                placed.append((x, y))


# SHIELDED NETS
def capacitor_columns(caps, shapes, resistors=()):
    """Capacitors of the first loop block left of the spine, the others right. Those in series with a
    resistor device come first, nearest the stack, so that the net between the two runs short; then the
    largest."""
    fed = {inst.nets[0] for inst in resistors}
    for inst in caps:
        if inst.nets[1] != SUPPLY and inst.nets[1] not in fed:
            raise LayoutError(f"{inst.name}: the bottom plate must be {SUPPLY} or a resistor device's drain, "
                              f"which follow VDD and shield the top plate")
    columns = ([i for i in caps if i.block == LOOP_BLOCKS[0]], [i for i in caps if i.block != LOOP_BLOCKS[0]])
    return [sorted(column, key=lambda i: (i.nets[1] == SUPPLY, -shapes[cell_name(i)]["box"].height(), i.name))
            for column in columns]


def following_nets(instances):
    """Nets referred to VDD: those of the PMOS devices that no NMOS gate takes, and the top plates."""
    nmos_gates = {i.nets[1] for i in instances if MOS.get(i.model) == "n"}
    nets = {net for i in instances if MOS.get(i.model) == "p" for net in i.nets}
    nets |= {i.nets[0] for i in instances if i.model in CAPS}
    return nets - nmos_gates - {SUPPLY, GROUND}


def loop_first(ordered):
    """The loop at the bottom of the stack, so that no quiet trunk has to cross its band, which spans
    the whole width."""
    first = [array for array in ordered if array.title == "loop"]
    return first + [array for array in ordered if array not in first]


def spanning(stack, shielded):
    """Shielded nets that reach more than one tier."""
    seen = {}
    for number, tier in enumerate(stack):
        for row in tier:
            for slot in row.slots:
                for net in set(slot.nets.values()) & shielded:
                    seen.setdefault(net, set()).add(number)
    return {net for net, tiers in seen.items() if len(tiers) > 1}


def spine_order(shielded, columns):
    """Left to right, so that each capacitor's trunk is the outermost one when it turns into its plate,
    with the bottom plates off VDD next inside their column's trunks."""
    left, right = ([inst.nets[0] for inst in column] for column in columns)
    left_fed, right_fed = ([inst.nets[1] for inst in column if inst.nets[1] != SUPPLY] for column in columns)
    middle = sorted(shielded - set(left + right + left_fed + right_fed))
    return left + left_fed + middle + right_fed[::-1] + right[::-1]


def via_stack(draw, x, track):
    """via3 on the track, a met4 pad and via4 above it; returns the hole the pad needs in the met4 shield."""
    draw.cut(VIA3, x, track, VIA3_CUT)
    level = track + STACK_RISE
    pad = kdb.Box(x - VIA4_PAD // 2, track - VIA4_PAD // 4, x + VIA4_PAD // 2, level + VIA4_PAD // 2)
    draw.box(MET4, pad.left, pad.bottom, pad.right, pad.top)
    draw.cut(VIA4, x, level, VIA4_CUT)
    return pad.enlarged(MET4_SPACE, MET4_SPACE), level


def build(netlist, out, folder):
    ports, instances = parse_netlist(netlist, TOP)
    check_names(instances)
    for net in (SUPPLY, GROUND):
        if net not in ports:
            raise LayoutError(f"the shields need the port {net}")
    folder = folder.resolve()
    make_cells(instances, folder)

    layout = kdb.Layout()
    layout.dbu = 0.001
    for name in sorted({cell_name(i) for i in instances}):
        layout.read(str(folder / f"{name}.gds"))
    # Magic's own cell boundaries overlap once the rings are shared, and are redefined on every read
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is not None:
        layout.clear_layer(boundary)
    top = layout.create_cell(TOP)
    draw = Drawing(layout, top)
    shapes, models = {}, {cell_name(i): i.model for i in instances}
    for inst in instances:
        name = cell_name(inst)
        if name not in shapes:
            cell = layout.cell(name)
            shapes[name] = cap_terminals(layout, cell) if inst.model in CAPS else mos_terminals(layout, cell)

    # SHIELDED NETS AND WIDTH
    # the spine carries the nets that more than one tier or a capacitor needs, and sets the width
    quiet = {SUPPLY, GROUND}
    caps = [i for i in instances if i.model in CAPS]
    resistors = [i for i in instances if i.role == "resistor"]
    capacitor_nets = {net for i in caps for net in i.nets} - {SUPPLY}
    shielded = following_nets(instances)
    columns = capacitor_columns(caps, shapes, resistors)
    column_width = max([shapes[cell_name(i)]["box"].width() for i in caps] or [0])
    loop_half = max(row_origins(half, shapes)[1] for half in halves(arrays(instances, ports)[0].rows[0]))
    spined = set(capacitor_nets)
    while True:
        order = spine_order(spined, columns)
        spine_width = (len(order) - 1) * SPINE_PITCH + SPINE_TRUNK + 2 * SPINE_MARGIN
        corridor = spine_width + 2 * CORRIDOR_EDGE
        width = max(2 * (column_width + CAP_SIDE) + spine_width, 2 * loop_half + corridor)
        side = (width - corridor) // 2
        ordered = order_arrays(arrays(instances, ports, row_limit(shapes, side)), quiet, capacitor_nets, shielded)
        ordered = loop_first(ordered)
        stack = tiers(ordered, shapes, side)
        needed = spanning([[row for row, _ in tier] for tier in stack], shielded)
        if needed <= spined:
            break
        spined |= needed
    middle = snap(width / 2)
    trunk_x = {net: snap(middle - (len(order) - 1) * SPINE_PITCH / 2 + k * SPINE_PITCH) for k, net in enumerate(order)}
    spine_left = middle - spine_width // 2
    spine_right = spine_left + spine_width
    corridor_left, corridor_right = spine_left - CORRIDOR_EDGE, spine_right + CORRIDOR_EDGE

    # TIERS BESIDE THE CORRIDOR, Y FROM EACH TIER'S BASE
    placed = []
    for tier in stack:
        rows, height, edge = [], 0, {"left": corridor_left, "right": corridor_right}
        for row, where in tier:
            pieces = zip(halves(row), ("left", "right")) if where == "parted" else [(row, where)]
            for piece, side_name in pieces:
                offsets, right = row_origins(piece, shapes)
                x = edge[side_name] - right if side_name == "left" else edge[side_name]
                piece.x = [(x + offset, -shapes[slot.cell]["box"].bottom) for slot, offset in zip(piece.slots, offsets)]
                edge[side_name] += -(right + TIER_GAP) if side_name == "left" else right + TIER_GAP
                height = max(height, max(shapes[slot.cell]["box"].height() for slot in piece.slots))
                rows.append(piece)
            if where == "parted":
                left_half, right_half = rows[-2], rows[-1]
                row.slots, row.x = left_half.slots + right_half.slots, left_half.x + right_half.x
                rows[-2:] = [row]
        if min(x for row in rows for x, _ in row.x) < 0 or edge["right"] > width + TIER_GAP:
            raise LayoutError("a tier does not fit beside the corridor")
        placed.append((rows, height))

    # CHANNELS, ONE BELOW EACH TIER AND ONE ABOVE THE LAST
    up, down = [[] for _ in range(len(stack) + 1)], [[] for _ in range(len(stack) + 1)]
    for number, (tier, _) in enumerate(placed):
        for row in tier:
            for net, x, y in row_terminals(row, shapes, shielded):
                (down[number] if net in shielded else up[number + 1]).append((net, x, y))
    channels = []
    for number in range(len(stack) + 1):
        # the nets with the most straps nearest the row above, so the straps run short
        count = {}
        for net, _, _ in down[number]:
            count[net] = count.get(net, 0) + 1
        above = placed[number][0] if number < len(placed) else []
        nmos = all(MOS.get(model) == "n" for row in above for slot in row.slots for model in [models[slot.cell]])
        channel = Channel([net for net, _, _ in up[number] if net != SUPPLY],
                          sorted(count, key=lambda net: (count[net], net)),
                          any(t[0] == SUPPLY for t in up[number]), cover=bool(above) and nmos)
        for net, x, _ in down[number] + up[number]:
            channel.reach[net].append(x)
        if SUPPLY in channel.nets:
            spread = [x for net in channel.shielded + [SUPPLY] for x in channel.reach[net]]
            spread += [spine_left, spine_right] + [trunk_x[net] for net in channel.shielded if net in trunk_x]
            channel.span = (min(spread) - PLATE_END, max(spread) + PLATE_END)
        channels.append(channel)

    # QUIET TRUNKS, THEN SHARED LEVELS
    trunks = trunk_places(channels, [(corridor_left - MET4_SPACE, corridor_right + MET4_SPACE)])
    for channel in channels:
        extents = {}
        for net in channel.quiet:
            if net == GROUND and SUPPLY in channel.nets:
                continue
            xs = channel.reach[net] + ([trunks[net]] if net in trunks else [])
            extents[net] = (min(xs) - BUS_END, max(xs) + BUS_END)
        channel.share(extents)
    for channel in channels:
        channel.reach = {net: [] for net in channel.nets}

    # VERTICAL PLACES
    y, bases = 0, []
    for number, (tier, height) in enumerate(placed):
        channel = channels[number]
        if channel.names:
            channel.place(y + (CHANNEL_BELOW if number else 0))
            y = channel.top + CHANNEL_ABOVE
        bases.append(y)
        y += height
    last = channels[-1]
    if last.names:
        last.place(y + CHANNEL_BELOW)
        y = last.top
    stack_top = y
    levels = {}
    for channel in channels:
        for net in channel.quiet:
            if net in trunks:
                levels.setdefault(net, []).append(channel.track[net])
    trunks = {net: (x, min(levels[net]) - TRUNK_END, max(levels[net]) + TRUNK_END + LABEL_ROOM)
              for net, x in trunks.items()}

    # DEVICES AND STRAPS
    wires, downs = [], []
    for number, ((tier, _), base) in enumerate(zip(placed, bases)):
        for row in tier:
            row.x = [(x, base + oy) for x, oy in row.x]
            for slot, (x, oy) in zip(row.slots, row.x):
                draw.place(slot.cell, x, oy)
            gate_bars(draw, row, shapes)
        for net, x, y in down[number]:
            channel = channels[number]
            wire = strap(draw, channel, net, x, base + y)
            wires.append(wire)
            downs.append((wire, channel.supply_levels[0] + TRACK // 2 - VIA1_PAD[1] // 2))
        for net, x, y in up[number + 1]:
            wires.append(strap(draw, channels[number + 1], net, x, base + y))

    # SPINE: MET5 TRUNKS OVER A MET4 SHIELD
    holes = kdb.Region()
    spans = {}
    for channel in channels:
        # one opening for all the stacks of a channel, so that no thin shield is left between them
        opening = kdb.Box()
        for net in channel.shielded:
            if net not in trunk_x:
                continue
            hole, level = via_stack(draw, trunk_x[net], channel.track[net])
            opening += hole
            channel.reach[net].append(trunk_x[net])
            spans.setdefault(net, []).append(level)
        if not opening.empty():
            holes.insert(opening)
    filled = [channel for channel in channels if channel.names]
    shield_bottom = min(channel.bottom for channel in filled) - TRACK
    shield_top = stack_top + TRANSITION
    shield_box = kdb.Box(corridor_left + CROSS_CLEAR, shield_bottom, corridor_right - CROSS_CLEAR, shield_top)
    shield = kdb.Region(shield_box) - holes
    draw.region(MET4, shield)
    inside = shield.sized(-VIA3_CUT // 2 - VIA3_ENCLOSURE)
    supply_vias = [spine_left + SPINE_MARGIN // 2] + [x + SPINE_PITCH // 2 for x in sorted(trunk_x.values())[:-1]] \
        + [spine_right - SPINE_MARGIN // 2]

    # BAND SHIELDS: VDD TRACKS BESIDE, MET1 BELOW, VIA3 UP TO THE SPINE
    for channel in filled:
        if SUPPLY not in channel.nets:
            continue
        left, right = channel.span
        channel.reach[SUPPLY] += [left, right]
        channel.reach[GROUND] += [left, right]
        if len(channel.ground_levels) > 1:
            # the bars joining the two VSS tracks stand clear of every strap in the channel
            spread = [x for net in channel.nets for x in channel.reach[net]]
            outer = (min(spread) - GROUND_END, max(spread) + GROUND_END)
            channel.reach[GROUND] += list(outer)
            for x in outer:
                draw.box(MET2, x - STRAP // 2, channel.ground_levels[0] - VIA2_CUT,
                         x + STRAP // 2, channel.ground_levels[-1] + VIA2_CUT)
                for level in channel.ground_levels:
                    draw.cut(VIA2, x, level, VIA2_CUT)
        for level in channel.supply_levels:
            for x in supply_vias:
                if inside.interacting(kdb.Region(kdb.Box(x - 1, level - 1, x + 1, level + 1))).count():
                    draw.cut(VIA3, x, level, VIA3_CUT)
        if channel.shielded:
            low, high = channel.supply_levels[0], channel.supply_levels[-1]
            draw.box(MET1, left, low - TRACK // 2, right, high + BUS // 2)
            ends = (left + PLATE_END // 2, right - PLATE_END // 2)
            for x in ends:
                bar = kdb.Box(x - STRAP // 2, low - VIA2_CUT, x + STRAP // 2, high + VIA2_CUT)
                draw.box(MET2, bar.left, bar.bottom, bar.right, bar.top)
                wires.append(bar)
                draw.cut(VIA1, x, low + TRACK // 2, VIA1_CUT)
                for level in sorted(set(channel.levels)):
                    if low <= level <= high:
                        draw.cut(VIA2, x, level, VIA2_CUT)
            # VDD beyond each shielded track's ends, so its edges have met3 beside them all along
            for net in channel.shielded:
                level = channel.track[net]
                start, stop = min(channel.reach[net]) - BUS_END, max(channel.reach[net]) + BUS_END
                for begin, end in ((left - BUS_END, start - MET3_GAP), (stop + MET3_GAP, right + BUS_END)):
                    draw.box(MET3, begin, level - BUS // 2, end, level + BUS // 2)

    guards(draw, downs, wires)

    # CAPACITORS BESIDE THE SPINE, ABOVE THE STACK
    trunk_tops = [high for _, _, high in trunks.values()]
    cap_base = max([stack_top + CAP_ABOVE, shield_top + MET4_SPACE + CAP_RING] + [t + CAP_ABOVE for t in trunk_tops])
    block_top = cap_base
    turns, signal, guard = {}, kdb.Region(), kdb.Region()
    feeds, islands, bottoms = {}, kdb.Region(), kdb.Region()
    for side, column in zip((-1, 1), columns):
        base = cap_base
        for inst in column:
            geometry = shapes[cell_name(inst)]
            box = geometry["box"]
            inner = spine_left - CAP_SIDE if side < 0 else spine_right + CAP_SIDE
            # left capacitors are mirrored so that their top plates face the spine
            ox = inner + box.left if side < 0 else inner - box.left
            oy = base - box.bottom
            draw.place(cell_name(inst), ox, oy, mirror=side < 0)
            trans = kdb.Trans(kdb.Vector(ox, oy)) * kdb.Trans(kdb.Trans.M90 if side < 0 else kdb.Trans.R0)
            plate = trans * geometry["top"]
            edge = plate.right if side < 0 else plate.left
            turn = base + CAP_TURN
            x = trunk_x[inst.nets[0]]
            left, right = (edge - CAP_STRAP, x) if side < 0 else (x, edge + CAP_STRAP)
            signal.insert(kdb.Box(left, turn - CAP_STRAP // 2, right, turn + CAP_STRAP // 2))
            signal.insert(plate)
            guard.insert((trans * box).enlarged(CAP_RING, CAP_RING))
            turns[inst.nets[0]] = turn
            if inst.nets[1] != SUPPLY:
                # a bottom plate off VDD takes its trunk in met3, below the top plate's turn, and keeps
                # clear of the VDD plane and of the guard
                feed = base + CAP_TURN // 2
                x = trunk_x[inst.nets[1]]
                outer = (trans * box).right - CAP_OVERLAP if side < 0 else (trans * box).left + CAP_OVERLAP
                left, right = (outer, x + GAP_TRUNK // 2) if side < 0 else (x - GAP_TRUNK // 2, outer)
                island = kdb.Box(left, feed - CAP_STRAP // 2, right, feed + CAP_STRAP // 2)
                islands.insert(island)
                bottoms.insert(trans * box)
                guard -= kdb.Region(trans * geometry["bottom"]).sized(MET4_SPACE)
                turns[inst.nets[1]] = feeds[inst.nets[1]] = feed
            base += box.height() + CAP_GAP
        block_top = max(block_top, base - CAP_GAP)
    for net, turn in turns.items():
        x = trunk_x[net]
        bottom = shield_top + MET4_SPACE
        signal.insert(kdb.Box(x - GAP_TRUNK // 2, bottom, x + GAP_TRUNK // 2, turn + CAP_STRAP // 2))
        level = bottom + VIA4_PAD // 2
        draw.cut(VIA4, x, level, VIA4_CUT)
        spans.setdefault(net, []).append(level)
    draw.region(MET4, signal.merged())
    for net, feed in feeds.items():
        draw.cut(VIA3, trunk_x[net], feed, VIA3_CUT)
    draw.region(MET3, islands)
    if caps:
        # met3 under the spine's upper end joins the bottom plates and, through via3, the met4 shield
        plane = kdb.Region(kdb.Box(spine_left - CAP_SIDE - CAP_OVERLAP, stack_top + MET3_SPACE,
                                   spine_right + CAP_SIDE + CAP_OVERLAP, block_top))
        plane -= (islands + bottoms).sized(PLATE_SPACE)
        plane = plane.sized(-MET3_SLIVER).sized(MET3_SLIVER)
        draw.region(MET3, plane)
        for x in supply_vias:
            draw.cut(VIA3, x, (stack_top + MET3_SPACE + shield_top) // 2, VIA3_CUT)

        # VDD met2 under every bottom plate off VDD, reaching under the plane, so that the plate's
        # capacitance goes to VDD rather than to the substrate
        floor = (bottoms + islands).sized(PLATE_SPACE + FLOOR_REACH)
        draw.region(MET2, floor)
        cuts(draw, VIA2, VIA2_CUT, (floor & plane).sized(-VIA2_CUT // 2 - VIA2_ENCLOSURE), GUARD_VIA_PITCH // 4)

        # VDD met4 around every top plate and between the trunks, for the same reason as the met5 lanes
        gap = kdb.Box(spine_left - CAP_SIDE, shield_top + MET4_SPACE, spine_right + CAP_SIDE, block_top)
        guard = (guard + kdb.Region(gap)) - signal.sized(MET4_SPACE)
        guard = guard.sized(-MET4_SLIVER).sized(MET4_SLIVER)
        draw.region(MET4, guard)
        landing = guard.sized(-VIA3_CUT // 2 - VIA3_ENCLOSURE) & plane.sized(-VIA3_CUT // 2 - VIA3_ENCLOSURE)
        cuts(draw, VIA3, VIA3_CUT, landing & kdb.Region(gap).sized(-VIA3_CUT), GUARD_VIA_PITCH)
    spine = kdb.Region()
    for net, levels in spans.items():
        if len(levels) < 2 and net not in turns:
            continue
        x = trunk_x[net]
        spine.insert(kdb.Box(x - SPINE_TRUNK // 2, min(levels) - VIA4_CUT // 2 - VIA4_END,
                             x + SPINE_TRUNK // 2, max(levels) + VIA4_CUT // 2 + VIA4_END))
    draw.region(MET5, spine)

    # Magic sends the fringe of an edge with no met5 beside it to the substrate, whatever lies below,
    # so every lane of the spine that no trunk uses is filled with VDD met5
    lanes = kdb.Region(shield_box) - spine.sized(SPINE_TRUNK)
    lanes = lanes.sized(-SPINE_TRUNK // 2).sized(SPINE_TRUNK // 2)
    draw.region(MET5, lanes)
    landing = lanes.sized(-VIA4_CUT // 2 - VIA4_END) & shield.sized(-VIA4_CUT // 2 - VIA4_ENCLOSURE)
    cuts(draw, VIA4, VIA4_CUT, landing, LANE_VIA_PITCH)

    # TRACKS AND LABELS
    for net in ports + PROBES:
        if not any(net in channel.nets for channel in channels):
            raise LayoutError(f"{net} is to be labelled but no device reaches it")
    labelled = set()
    enter, leave = corridor_left + CROSS_INSET, corridor_right - CROSS_INSET
    for channel in filled:
        crossings = []
        for net, level in zip(channel.names, channel.levels):
            reach = list(channel.reach[net])
            if net in trunks:
                reach.append(trunks[net][0])
                draw.cut(VIA3, trunks[net][0], level, VIA3_CUT)
            if net in channel.quiet and net != GROUND and min(reach) < corridor_left and max(reach) > corridor_right:
                # a quiet net crosses the corridor in met2 under VSS met3, never in reach of the VDD shield
                draw.box(MET3, min(reach) - BUS_END, level - BUS // 2, enter + BUS_END, level + BUS // 2)
                draw.box(MET3, leave - BUS_END, level - BUS // 2, max(reach) + BUS_END, level + BUS // 2)
                draw.box(MET2, enter - VIA2_CUT, level - STRAP // 2, leave + VIA2_CUT, level + STRAP // 2)
                draw.cut(VIA2, enter, level, VIA2_CUT)
                draw.cut(VIA2, leave, level, VIA2_CUT)
                crossings.append(level)
            else:
                draw.box(MET3, min(reach) - BUS_END, level - BUS // 2, max(reach) + BUS_END, level + BUS // 2)
            if net in ports + PROBES and net not in trunks and net not in labelled:
                draw.label(MET3_LABEL, net, min(reach), level)
                labelled.add(net)
        if crossings:
            # VSS over every level from the lowest crossing up, joined at both ends; a ladder rather than
            # a plate, which would be wide metal and need more room from the VDD track above
            first, last = enter + BUS_END + MET3_GAP, leave - BUS_END - MET3_GAP
            top = channel.track[GROUND]
            for level in sorted({level for level in channel.levels if min(crossings) <= level < top}):
                draw.box(MET3, first, level - BUS // 2, last, level + BUS // 2)
            for x in (first, last - BUS):
                draw.box(MET3, x, min(crossings) - BUS // 2, x + BUS, top)
    for net, (x, low, high) in trunks.items():
        draw.box(MET4, x - TRUNK // 2, low, x + TRUNK // 2, high)
        if net in ports + PROBES:
            draw.label(MET4_LABEL, net, x, high - TRUNK_END)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return ordered


def main():
    parser = argparse.ArgumentParser(description="Draw the core from its netlist.")
    parser.add_argument("--netlist", default=str(ROOT / "cells" / "core.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "core.gds"))
    args = parser.parse_args()
    out = Path(args.out)
    try:
        ordered = build(args.netlist, out, out.parent / "cells")
    except LayoutError as error:
        sys.exit(f"layout: {error}")
    for array in reversed(ordered):
        print(f"{array.title:40s} {' + '.join(str(len(row.slots)) for row in array.rows)} devices")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
