"""Magic script that places the kit's generated devices of the threshold detector and routes them."""

from dataclasses import dataclass, field
import math
from pathlib import Path

from . import circuit, magic
from .errors import ToolError

GENERATORS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
ROW_SUPPLY = {"pfet": "vdd", "nfet": "vss"}
PORTS = {
    "vin": ("input", "signal", "left"),
    "vth": ("input", "signal", "left"),
    "out": ("output", "signal", "right"),
    "vdd": ("inout", "power", "top"),
    "vss": ("inout", "ground", "bottom"),
}
WIDE_NETS = {"out"}
# the tails sit between the threshold and signal branches, and the signal branch beside the comparator
COLUMN_ORDER = ("ref", "tail", "sig")
DIFFUSION_LAYERS = {"ndiff", "pdiff", "ndiffc", "pdiffc", "nmos", "pmos"}

# The source and drain columns of neighbouring fingers couple along their whole length (about 0.15 fF/um
# with full contacts and metal), and on a stage's output that charge is paid on every edge. The contacts
# and metal1 of the small-signal devices, and the metal1 of the driver stages before the last, cover only
# part of each finger. The last stage drives out, where the load hides this coupling and its current needs
# every contact.
SHORT_CONTACTS = {
    **dict.fromkeys(("sig", "ref", "inv", "follow", "feedback"), " diffcov 50 viasrc 40 viadrn 40"),
    **dict.fromkeys(("drv1", "drv2", "drv3", "drv4", "drv5"), " viasrc 50 viadrn 50"),
}
SHORT_CONTACT_WIDTH = 4.0

# lengths in nm, every one a multiple of the 5 nm grid
GRID = 5
VIA1 = 260
VIA2 = 280
MCON = 170
VIA_MARGIN = 50
M1_SPACE = 140
M2_SPACE = 140
M3_SPACE = 300
STACK_PAD = 190
BAND = 380
BAND_MAX = 2900
WIRE = 380
WIDE_WIRE = 1000
WIDE_PITCH = 3000
WIDE_TRACK = 2000
STUB_HALF = 300
DEVICE_MARGIN = 200
CLEARANCE = 400
WELL_TO_NMOS = 700
STACK_TO_STUB = 200
RAIL_OVERLAP = 100
RING_CONTACT_INSET = 300
TRACK_SPACE = 300
# a stage's input and output wires kept this far apart, because their coupling is multiplied by the gain
PAIR_SPACE = 1200
RING_STRAP = 180
RING_GAP = 750
RING_TO_COLUMN = 480
RAIL = 2000
RAIL_VIA = 1500
RAIL_VIA_GAP = 500
PIN_LENGTH = 800
PAD_HALF = 200


def snap(value):
    return int(round(value / GRID)) * GRID


def snap_down(value):
    return (int(value) // GRID) * GRID


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def xc(self):
        return (self.x0 + self.x1) // 2

    @property
    def yc(self):
        return (self.y0 + self.y1) // 2

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def bounding(rects):
    rects = list(rects)
    return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))


def merge(rects):
    """Bounding boxes of the groups of touching rectangles."""
    parent = list(range(len(rects)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(rects)):
        for second in range(first + 1, len(rects)):
            if rects[first].touches(rects[second]):
                parent[root(first)] = root(second)
    groups = {}
    for index, rect in enumerate(rects):
        groups.setdefault(root(index), []).append(rect)
    return sorted((bounding(group) for group in groups.values()), key=lambda r: (r.x0, r.y0))


def read_mag(text):
    """Rectangles of a saved Magic cell by layer, in nm."""
    unit = 10.0
    layer = None
    shapes = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "magscale":
            unit = 10.0 * int(fields[1]) / int(fields[2])
        elif line.startswith("<< "):
            layer = line[3:].split(">>")[0].strip()
        elif fields[0] == "rect" and layer is not None:
            x0, y0, x1, y1 = (int(round(int(value) * unit)) for value in fields[1:5])
            shapes.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
    return shapes


@dataclass
class Cell:
    """Generated device as the kit drew it, in the cell's own coordinates."""
    bbox: Rect
    diffusion: Rect
    columns: list
    top_pads: list
    bottom_pads: list
    poly: list


def cell_geometry(text, device):
    shapes = read_mag(text)
    drawn = [rect for layer, rects in shapes.items() if layer not in ("properties", "end", "labels")
             for rect in rects]
    diffusion = [rect for layer in DIFFUSION_LAYERS for rect in shapes.get(layer, [])]
    if not drawn or not diffusion or "metal1" not in shapes:
        raise ToolError(f"layout: the generated cell of {device.name} holds no diffusion or metal1")
    diffusion = bounding(diffusion)
    metal = merge(shapes["metal1"])
    columns = sorted((r for r in metal if r.y0 < diffusion.y1 and r.y1 > diffusion.y0), key=lambda r: r.xc)
    top = sorted((r for r in metal if r.y0 >= diffusion.y1), key=lambda r: r.xc)
    bottom = sorted((r for r in metal if r.y1 <= diffusion.y0), key=lambda r: r.xc)
    if len(columns) != device.nf + 1:
        raise ToolError(f"layout: the generated cell of {device.name} has {len(columns)} source and drain "
                        f"contacts on metal1, not {device.nf + 1}")
    if not top and not bottom:
        raise ToolError(f"layout: the generated cell of {device.name} has no gate contact on metal1")
    poly = merge(shapes.get("poly", []) + shapes.get("polycont", []))
    return Cell(bounding(drawn), diffusion, columns, top, bottom, poly)


def _number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text if text else "0"


def generator_call(device):
    parameters = f"w {_number(device.finger_width)} l {_number(device.l)} nf {device.nf} guard 0"
    if device.finger_width >= SHORT_CONTACT_WIDTH:
        parameters += SHORT_CONTACTS.get(device.name[3:], "")
    return GENERATORS[device.kind], parameters


def _check_grid(device):
    # the generator draws each finger about its centre, so w and l must halve onto the 5 nm grid
    for key, value in (("finger width", device.finger_width), ("l", device.l)):
        nm = value * 1000
        if abs(nm - round(nm / (2 * GRID)) * 2 * GRID) > 1e-6:
            raise ToolError(f"layout: {device.name}: {key} {value:g} um is not a multiple of 0.01 um, "
                            f"so the generated device would lie off the 5 nm grid")


@dataclass
class Band:
    """Metal2 strap that joins the source or drain contacts of one device."""
    terminal: str
    net: str
    y0: int
    y1: int
    columns: list
    outer: bool
    stubbed: bool = False


@dataclass
class Placement:
    device: object
    cell: Cell
    x: int = 0
    y: int = 0
    single: bool = False
    bands: dict = field(default_factory=dict)
    stack: dict = field(default_factory=dict)
    top: int = 0
    bottom: int = 0
    stacks: list = field(default_factory=list)

    def pads(self, side):
        return self.cell.top_pads if side == "top" else self.cell.bottom_pads


def plan_device(device, cell):
    place = Placement(device, cell)
    columns = cell.columns
    low = max(column.y0 for column in columns)
    high = min(column.y1 for column in columns)
    source = [column.xc for column in columns[0::2]]
    drain = [column.xc for column in columns[1::2]]
    supply = ROW_SUPPLY[device.kind]
    outer = "D" if device.drain == supply and device.source != supply else "S"
    nets = {"S": device.source, "D": device.drain}
    xs = {"S": source, "D": drain}
    upper = outer if device.kind == "pfet" else ("S" if outer == "D" else "D")
    lower = "D" if upper == "S" else "S"

    if high - low >= 2 * BAND + M2_SPACE:
        height = min(BAND_MAX, snap_down((high - low - M2_SPACE) // 2))
        spans = {upper: (high - height, high), lower: (low, low + height)}
    elif high - low >= VIA1:
        if device.nf > 1:
            raise ToolError(f"layout: {device.name}: fingers of {device.finger_width:g} um leave no room for "
                            f"separate source and drain straps; use fewer, wider fingers")
        middle = snap((high + low) / 2)
        spans = {"S": (middle - BAND // 2, middle + BAND // 2), "D": (middle - BAND // 2, middle + BAND // 2)}
        place.single = True
    else:
        raise ToolError(f"layout: {device.name}: the contacts of the generated cell are too short for a via")
    for terminal in ("S", "D"):
        y0, y1 = spans[terminal]
        place.bands[terminal] = Band(terminal, nets[terminal], y0, y1, xs[terminal], terminal == outer)

    # gate via stacks keep a metal2 space from the straps
    top_band = max(band.y1 for band in place.bands.values())
    bottom_band = min(band.y0 for band in place.bands.values())
    reach = M2_SPACE + STACK_PAD
    extents_top = [cell.bbox.y1]
    extents_bottom = [cell.bbox.y0]
    if cell.top_pads:
        place.stack["top"] = snap(max(cell.top_pads[0].yc, top_band + reach))
        extents_top.append(place.stack["top"] + STACK_PAD)
    if cell.bottom_pads:
        place.stack["bottom"] = snap(min(cell.bottom_pads[0].yc, bottom_band - reach))
        extents_bottom.append(place.stack["bottom"] - STACK_PAD)
    place.top = max(extents_top)
    place.bottom = min(extents_bottom)
    return place


@dataclass
class Vertical:
    net: str
    width: int
    rank: float
    x: int = 0
    taps: list = field(default_factory=list)


class Layout:
    def __init__(self, devices, cells):
        self.devices = devices
        self.places = [plan_device(device, cells[index]) for index, device in enumerate(devices)]
        self.commands = []

    # floorplan

    def columns(self):
        order = []
        keys = {}
        for place in self.places:
            name = place.device.name
            key = name[3:] if name[:3] in ("mp_", "mn_") else name
            if key not in keys:
                keys[key] = len(order)
                order.append([])
            order[keys[key]].append(place)
        for group in order:
            kinds = [place.device.kind for place in group]
            if len(group) > 2 or len(set(kinds)) != len(kinds):
                names = ", ".join(place.device.name for place in group)
                raise ToolError(f"layout: devices {names} cannot share one column")
        rank = {key: COLUMN_ORDER.index(key) if key in COLUMN_ORDER else len(COLUMN_ORDER) + index
                for key, index in keys.items()}
        return [order[keys[key]] for key in sorted(keys, key=rank.get)]

    def net_columns(self, groups):
        seen = {}
        for index, group in enumerate(groups):
            for place in group:
                for terminal, band in place.bands.items():
                    if not (band.outer and band.net == ROW_SUPPLY[place.device.kind]):
                        seen.setdefault(band.net, set()).add(index)
                seen.setdefault(place.device.gate, set()).add(index)
        return seen

    def build_verticals(self, group, tracked):
        verticals = {}
        ranks = {"S": 0, "G": 1, "D": 2}

        def pin(net, role, tap):
            vertical = verticals.setdefault(net, {"roles": [], "taps": []})
            vertical["roles"].append(ranks[role])
            vertical["taps"].append(tap)

        for place in group:
            supply = ROW_SUPPLY[place.device.kind]
            for terminal in ("S", "D"):
                band = place.bands[terminal]
                if band.outer and band.net == supply:
                    band.stubbed = True
                    continue
                pin(band.net, terminal, ("band", place, terminal))
            sides = [side for side in ("top", "bottom") if side in place.stack]
            if place.device.nf == 1:
                # one contact is enough: the poly joins both
                near = "bottom" if place.device.kind == "pfet" else "top"
                sides = [near] if near in sides else sides[:1]
            for side in sides:
                pin(place.device.gate, "G", ("gate", place, side))

        result = []
        for net, entry in sorted(verticals.items()):
            taps = list(entry["taps"])
            if net == "vdd":
                taps.append(("vdd",))
            elif net == "vss":
                taps.append(("vss",))
            elif net in tracked:
                taps.append(("track",))
            rank = sum(entry["roles"]) / len(entry["roles"])
            if net in WIDE_NETS:
                widest = max(place.cell.bbox.x1 - place.cell.bbox.x0 for place in group)
                count = max(1, min(8, widest // WIDE_PITCH))
                result += [Vertical(net, WIDE_WIRE, rank, taps=taps) for _ in range(count)]
            else:
                result.append(Vertical(net, WIRE, rank, taps=taps))
        result.sort(key=lambda vertical: (vertical.rank, vertical.net))
        return result

    def pairs(self):
        """Gate and drain nets of each device, the input and output of an inverting stage."""
        found = set()
        for place in self.places:
            gate, drain = place.device.gate, place.device.drain
            if gate != drain and not {gate, drain} & {"vdd", "vss"}:
                found.add(frozenset((gate, drain)))
        return found

    def spacing(self, first, second):
        return PAIR_SPACE if frozenset((first.net, second.net)) in self.paired else M3_SPACE

    def place_columns(self, left):
        groups = self.columns()
        seen = self.net_columns(groups)
        tracked = {net for net, found in seen.items()
                   if net not in ("vdd", "vss") and (len(found) > 1 or net in PORTS)}
        self.paired = self.pairs()
        self.verticals = []
        cursor = left
        for group in groups:
            verticals = self.build_verticals(group, tracked)
            device_width = max(place.cell.bbox.x1 - place.cell.bbox.x0 for place in group) + 2 * DEVICE_MARGIN
            wires = sum(vertical.width for vertical in verticals)
            spaces = [self.spacing(first, second) for first, second in zip(verticals, verticals[1:])]
            needed = wires + sum(spaces) + M3_SPACE
            width = max(device_width, needed)
            width = -(-width // (2 * GRID)) * 2 * GRID
            extra = (width - needed) / max(1, len(verticals))
            if self.verticals and verticals:
                # the pair rule holds across the boundary with the column before
                last, first = max(self.verticals, key=lambda vertical: vertical.x), verticals[0]
                gap = cursor + (M3_SPACE + extra) / 2 - (last.x + last.width / 2)
                cursor += max(0, math.ceil((self.spacing(last, first) - gap) / (2 * GRID)) * 2 * GRID)
            position = cursor + (M3_SPACE + extra) / 2
            for vertical, space in zip(verticals, spaces + [0]):
                vertical.x = snap(position + vertical.width / 2)
                position += vertical.width + space + extra
            centre = cursor + width // 2
            for place in group:
                place.x = snap(centre - (place.cell.bbox.x0 + place.cell.bbox.x1) / 2)
                if place.single:
                    self.shift_single(place, verticals, cursor, cursor + width)
            self.check_single(group, verticals)
            self.verticals += verticals
            self.last_column = (cursor, cursor + width)
            cursor += width
        return cursor

    def shift_single(self, place, verticals, left, right):
        """Moves a device with one strap level so that its source wires lie left and its drain wires right."""
        low, high = left - place.cell.bbox.x0 + DEVICE_MARGIN // 2, right - place.cell.bbox.x1 - DEVICE_MARGIN // 2
        source, drain = place.bands["S"].columns[0], place.bands["D"].columns[0]
        for vertical in verticals:
            for tap in vertical.taps:
                if tap[0] == "band" and tap[1] is place:
                    # the via of each wire keeps a metal2 space from the other terminal's contact
                    reach = vertical.width // 2 - VIA_MARGIN + VIA1 // 2 + M2_SPACE
                    if tap[2] == "S":
                        low = max(low, vertical.x - source, vertical.x + reach - drain)
                    else:
                        high = min(high, vertical.x - drain, vertical.x - reach - source)
        if low <= high:
            place.x = min(max(place.x, -(-low // GRID) * GRID), snap_down(high))

    def check_single(self, group, verticals):
        for place in group:
            if not place.single:
                continue
            for vertical in verticals:
                for tap in vertical.taps:
                    if tap[0] != "band" or tap[1] is not place:
                        continue
                    source = place.x + place.bands["S"].columns[0]
                    drain = place.x + place.bands["D"].columns[0]
                    reach = vertical.width // 2 - VIA_MARGIN + VIA1 // 2 + M2_SPACE
                    if tap[2] == "S":
                        wrong = vertical.x > source or vertical.x + reach > drain
                    else:
                        wrong = vertical.x < drain or vertical.x - reach < source
                    if wrong:
                        raise ToolError(f"layout: {place.device.name}: the {vertical.net} wire cannot reach "
                                        f"its single-level strap from x = {vertical.x / 1000:g} um")

    def assign_tracks(self, right_edge):
        spans = {}
        for vertical in self.verticals:
            if ("track",) in vertical.taps:
                low, high = vertical.x - vertical.width // 2, vertical.x + vertical.width // 2
                old = spans.get(vertical.net, (low, high))
                spans[vertical.net] = (min(old[0], low), max(old[1], high))
        for net in spans:
            side = PORTS.get(net, (None, None, None))[2]
            if side == "left":
                spans[net] = (0, spans[net][1])
            elif side == "right":
                spans[net] = (spans[net][0], right_edge)
        # each track takes the lowest free level over its own span, so the channel is only as tall as
        # its busiest stretch
        placed = {}
        for net in sorted(spans, key=lambda name: (spans[name][0], name)):
            width = WIDE_TRACK if net in WIDE_NETS else WIRE
            level = 0
            moved = True
            while moved:
                moved = False
                for other, (low, high) in placed.items():
                    apart = PAIR_SPACE if self.overlapping_pair(net, other, spans) else TRACK_SPACE
                    beside = (spans[net][0] < spans[other][1] + M2_SPACE + TRACK_SPACE
                              and spans[other][0] < spans[net][1] + M2_SPACE + TRACK_SPACE)
                    if beside and level < high + apart and low < level + width + apart:
                        level = high + apart
                        moved = True
            placed[net] = (level, level + width)
        return spans, placed

    def overlapping_pair(self, net, other, spans):
        if frozenset((net, other)) not in self.paired:
            return False
        return spans[net][0] < spans[other][1] + PAIR_SPACE and spans[other][0] < spans[net][1] + PAIR_SPACE

    # drawing

    def draw(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ToolError(f"layout: empty {layer} rectangle at ({x0}, {y0}) nm")
        self.commands.append(f"paint_rect {layer} {' '.join(_number(v / 1000) for v in (x0, y0, x1, y1))}")

    def box(self, x0, y0, x1, y1):
        self.commands.append(f"box values {' '.join(_number(v / 1000) + 'um' for v in (x0, y0, x1, y1))}")

    def build(self):
        # columns
        x_pring = RING_STRAP
        x_nring = x_pring + RING_GAP
        left = x_nring + RING_TO_COLUMN
        right = self.place_columns(left)
        x_nring_right = right + RING_TO_COLUMN
        x_pring_right = x_nring_right + RING_GAP
        self.width = x_pring_right + RING_STRAP
        spans, levels = self.assign_tracks(self.width)

        # nmos row on the vss rail
        nmos = [place for place in self.places if place.device.kind == "nfet"]
        pmos = [place for place in self.places if place.device.kind == "pfet"]
        y_pring = RING_STRAP
        floor = RAIL + CLEARANCE
        nmos_top = max((floor - place.bottom + place.top for place in nmos), default=floor)
        for place in nmos:
            place.y = nmos_top - place.top

        # channel
        cursor = nmos_top + M3_SPACE
        track_y = {net: (cursor + low, cursor + high) for net, (low, high) in levels.items()}
        cursor += max((high for _, high in levels.values()), default=0) + TRACK_SPACE
        y_nring = max(cursor + BAND // 2, nmos_top + WELL_TO_NMOS)

        # pmos row in the n-well
        pmos_bottom = y_nring + BAND // 2 + CLEARANCE
        for place in pmos:
            place.y = pmos_bottom - place.bottom
        pmos_top = max((place.y + place.top for place in pmos), default=pmos_bottom)
        y_nring_top = pmos_top + CLEARANCE + BAND // 2
        y_pring_top = y_nring_top + RING_GAP
        vdd_rail = (y_nring_top - BAND // 2, y_nring_top - BAND // 2 + RAIL)
        self.height = max(y_pring_top + RING_STRAP, vdd_rail[1])
        vss_rail = (0, RAIL)
        self.rails = {"vdd": vdd_rail, "vss": vss_rail}
        self.vdd_band = (y_nring - BAND // 2, y_nring + BAND // 2)

        self.header()
        self.place_devices()
        self.rings((x_pring, y_pring, x_pring_right, y_pring_top), (x_nring, y_nring, x_nring_right, y_nring_top))
        self.supplies(x_nring, x_nring_right, y_nring, y_nring_top, x_pring, x_pring_right, y_pring)
        self.routes(track_y)
        for net, (x0, x1) in sorted(spans.items()):
            y0, y1 = track_y[net]
            self.draw("metal2", x0, y0, x1, y1)
            if net in WIDE_NETS and not self.crossed(net, x0, x1):
                # thick metal over the output track, since ohms here add to the driver delay
                self.draw("metal3", x0, y0, x1, y1)
        self.stubs()
        self.pins(track_y)
        self.footer()
        return "\n".join(self.commands) + "\n"

    def header(self):
        self.commands += [
            "drc off",
            "units internal",
            "snap internal",
            f"cellname create {circuit.CELL}",
            f"load {circuit.CELL}",
            "box values 0 0 0 0",
            "",
            "proc paint_rect {layer x0 y0 x1 y1} {",
            "    box values ${x0}um ${y0}um ${x1}um ${y1}um",
            "    paint $layer",
            "}",
            "",
            "# the kit's generator must still draw the outline the wiring was computed from",
            "proc place_device {cell name x y expected} {",
            "    box values ${x}um ${y}um ${x}um ${y}um",
            "    getcell $cell child 0 0",
            "    identify $name",
            "    foreach have [box values] want $expected {",
            "        if {abs([magic::i2u $have] - $want) > 0.0005} {",
            "            error \"$name: generated outline [box values] (internal units) differs from the expected $expected um\"",
            "        }",
            "    }",
            "}",
            "",
            "proc make_pin {name index class use x0 y0 x1 y1} {",
            "    box values ${x0}um ${y0}um ${x1}um ${y1}um",
            "    label $name c metal3",
            "    port make $index",
            "    port $name class $class",
            "    port $name use $use",
            "}",
            "",
            "# devices",
        ]

    def place_devices(self):
        generated = {}
        for place in self.places:
            call = generator_call(place.device)
            if call not in generated:
                generated[call] = len(generated)
                # the generator names a cell by a short hash of its parameter values, and two devices
                # whose hashes collide would be drawn into one cell, so each cell is renamed at once
                index = generated[call]
                self.commands += [
                    f"set cell({index}) [magic::gencell_makecell sky130::{call[0]} {call[1]}]",
                    f"cellname rename $cell({index}) {circuit.CELL}_device{index}",
                    f"set cell({index}) {circuit.CELL}_device{index}",
                ]
        for place in self.places:
            index = generated[generator_call(place.device)]
            outline = place.cell.bbox.moved(place.x, place.y)
            expected = " ".join(_number(v / 1000) for v in (outline.x0, outline.y0, outline.x1, outline.y1))
            self.commands.append(f"place_device $cell({index}) {place.device.name} {_number(place.x / 1000)} "
                                 f"{_number(place.y / 1000)} {{{expected}}}")

    def ring_strap(self, x0, y0, x1, y1):
        inset = RING_CONTACT_INSET
        half = MCON // 2
        for ya in (y0, y1):
            self.draw("mcon", x0 + inset, ya - half, x1 - inset, ya + half)
            self.draw("metal1", x0 - RING_STRAP, ya - RING_STRAP, x1 + RING_STRAP, ya + RING_STRAP)
        for xa in (x0, x1):
            self.draw("mcon", xa - half, y0 + inset, xa + half, y1 - inset)
            self.draw("metal1", xa - RING_STRAP, y0 - RING_STRAP, xa + RING_STRAP, y1 + RING_STRAP)

    def rings(self, pring, nring):
        self.commands += ["", "# p-tap ring around the cell, n-tap ring around the n-well"]
        self.box(*pring)
        self.commands.append("sky130::subconn_guard_draw")
        self.ring_strap(*pring)
        self.box(*nring)
        self.commands.append("sky130::nwell_draw")
        self.ring_strap(*nring)

    def supplies(self, x_nring, x_nring_right, y_nring, y_nring_top, x_pring, x_pring_right, y_pring):
        self.commands += ["", "# supply rails"]
        inset = RING_CONTACT_INSET
        half = VIA1 // 2
        for net, (y0, y1) in self.rails.items():
            self.draw("metal2", 0, y0, self.width, y1)
            self.draw("metal3", 0, y0, self.width, y1)
            # separate via blocks let the resistance extraction see current along the rail
            for x in range(VIA_MARGIN, self.width - VIA_MARGIN - RAIL_VIA, RAIL_VIA + RAIL_VIA_GAP):
                self.draw("via2", x, y0 + VIA_MARGIN, x + RAIL_VIA, y1 - VIA_MARGIN)
        self.draw("via1", x_nring + inset, y_nring_top - half, x_nring_right - inset, y_nring_top + half)
        self.draw("via1", x_pring + inset, y_pring - half, x_pring_right - inset, y_pring + half)
        y0, y1 = self.vdd_band
        self.draw("metal2", x_nring - RING_STRAP, y0, x_nring_right + RING_STRAP, y1)
        self.draw("via1", x_nring + inset, y_nring - half, x_nring_right - inset, y_nring + half)

    def routes(self, track_y):
        self.commands += ["", "# device straps and vertical wires"]
        for place in self.places:
            for band in place.bands.values():
                for column in band.columns:
                    x = place.x + column
                    self.draw("metal1", x - VIA1 // 2, place.y + band.y0, x + VIA1 // 2, place.y + band.y1)
                    self.draw("via1", x - VIA1 // 2, place.y + band.y0 + VIA_MARGIN,
                              x + VIA1 // 2, place.y + band.y1 - VIA_MARGIN)
            for side in ("top", "bottom"):
                pads = place.pads(side)
                if pads:
                    # a lone contact pad is below the metal1 area rule
                    x0 = min(pads[0].x0, pads[0].xc - PAD_HALF)
                    x1 = max(pads[-1].x1, pads[-1].xc + PAD_HALF)
                    self.draw("metal1", place.x + x0, place.y + pads[0].y0, place.x + x1, place.y + pads[0].y1)
        bands = {}
        for vertical in self.verticals:
            half = vertical.width // 2
            tiles = []
            for tap in vertical.taps:
                if tap[0] == "band":
                    place, band = tap[1], tap[1].bands[tap[2]]
                    y0, y1 = place.y + band.y0, place.y + band.y1
                    bands.setdefault((id(place), tap[2]), []).append((vertical.x, vertical.width))
                elif tap[0] == "gate":
                    y0, y1 = self.gate_stack(vertical, tap[1], tap[2])
                elif tap[0] == "track":
                    y0, y1 = track_y[vertical.net]
                elif tap[0] == "vdd":
                    y0, y1 = self.vdd_band
                else:
                    # the wire runs into the metal3 of the vss rail, which needs no via of its own
                    top = self.rails["vss"][1]
                    tiles.append((vertical.x - half, top - WIRE, vertical.x + half, top - WIRE))
                    continue
                tile = (vertical.x - half + VIA_MARGIN, y0 + VIA_MARGIN, vertical.x + half - VIA_MARGIN, y1 - VIA_MARGIN)
                if tap[0] == "gate":
                    tile = (vertical.x - VIA2 // 2, tile[1], vertical.x + VIA2 // 2, tile[3])
                self.draw("via2", *tile)
                tiles.append(tile)
            low = min(tile[1] for tile in tiles) - VIA_MARGIN
            high = max(tile[3] for tile in tiles) + VIA_MARGIN
            self.draw("metal3", vertical.x - half, low, vertical.x + half, high)
        for place in self.places:
            for terminal, band in place.bands.items():
                xs = [place.x + column for column in band.columns]
                low, high = min(xs) - VIA1 // 2, max(xs) + VIA1 // 2
                for x, width in bands.get((id(place), terminal), []):
                    low = min(low, x - width // 2 + VIA_MARGIN)
                    high = max(high, x + width // 2 - VIA_MARGIN)
                self.draw("metal2", low, place.y + band.y0, high, place.y + band.y1)

    def gate_stack(self, vertical, place, side):
        """Joins the gate contacts of one side to the vertical wire and returns the metal2 pad's span."""
        pads = place.pads(side)
        x = vertical.x
        strap = Rect(place.x + pads[0].x0, place.y + pads[0].y0, place.x + pads[-1].x1, place.y + pads[-1].y1)
        y = place.y + place.stack[side]
        self.draw("metal1", min(strap.x0, x - VIA1 // 2 - VIA_MARGIN), strap.y0,
                  max(strap.x1, x + VIA1 // 2 + VIA_MARGIN), strap.y1)
        self.draw("metal1", x - VIA1 // 2 - VIA_MARGIN, min(strap.y0, y - VIA1 // 2),
                  x + VIA1 // 2 + VIA_MARGIN, max(strap.y1, y + VIA1 // 2))
        self.draw("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
        self.draw("metal2", x - VIA2 // 2, y - STACK_PAD, x + VIA2 // 2, y + STACK_PAD)
        place.stacks.append((side, x))
        return y - STACK_PAD, y + STACK_PAD

    def crossed(self, net, x0, x1):
        return any(vertical.net != net and vertical.x + vertical.width // 2 + M3_SPACE > x0
                   and vertical.x - vertical.width // 2 - M3_SPACE < x1 for vertical in self.verticals)

    def stubs(self):
        self.commands += ["", "# source straps to the supply rails"]
        for place in self.places:
            for band in place.bands.values():
                if not band.stubbed:
                    continue
                half = STUB_HALF
                if place.single:
                    half = VIA1 // 2
                side = "top" if place.device.kind == "pfet" else "bottom"
                stacks = [x for stack_side, x in place.stacks if stack_side == side]
                for column in band.columns:
                    x = place.x + column
                    if any(abs(x - stack) < half + VIA2 // 2 + STACK_TO_STUB for stack in stacks):
                        continue
                    if place.device.kind == "pfet":
                        y0, y1 = place.y + band.y0, self.rails["vdd"][0] + RAIL_OVERLAP
                    else:
                        y0, y1 = self.rails["vss"][1] - RAIL_OVERLAP, place.y + band.y1
                    inner = place.x + band.columns[0] - VIA1 // 2, place.x + band.columns[-1] + VIA1 // 2
                    self.draw("metal2", max(x - half, inner[0]), y0, min(x + half, inner[1]), y1)

    def pins(self, track_y):
        self.commands += ["", "# ports"]
        for index, name in enumerate(circuit.PORTS, start=1):
            direction, use, side = PORTS[name]
            if side in ("left", "right"):
                y0, y1 = track_y[name]
                x0, x1 = (0, PIN_LENGTH) if side == "left" else (self.width - PIN_LENGTH, self.width)
                self.draw("metal3", x0, y0, x1, y1)
                self.draw("via2", x0 + VIA_MARGIN, y0 + VIA_MARGIN, x1 - VIA_MARGIN, y1 - VIA_MARGIN)
            else:
                # the port is the part of the rail over the last driver stage, which draws the most current
                x0, x1 = self.last_column
                y0, y1 = self.rails[name]
            self.commands.append(f"make_pin {name} {index} {direction} {use} "
                                 + " ".join(_number(v / 1000) for v in (x0, y0, x1, y1)))

    def footer(self):
        self.commands += [
            "",
            "# views",
            "property LEFclass BLOCK",
            "select clear",
            f"gds write {circuit.CELL}",
            f"lef write {circuit.CELL} -hide",
        ]


def device_cells(devices, probe=None):
    """Geometry of every device, read from cells that the kit's generator drew."""
    for device in devices:
        _check_grid(device)
    calls = []
    for device in devices:
        if generator_call(device) not in calls:
            calls.append(generator_call(device))
    texts = (probe or magic.generate_cells)(calls)
    by_call = dict(zip(calls, texts))
    return [cell_geometry(by_call[generator_call(device)], device) for device in devices]


def layout_script(devices, sizes_path, probe=None):
    cells = device_cells(devices, probe)
    source = Path(sizes_path)
    name = source.as_posix() if not source.is_absolute() else source.name
    layout = Layout(devices, cells)
    body = layout.build()
    head = (f"# {circuit.CELL} layout: generated by neetrip views from {name}, do not edit\n"
            f"# {len(devices)} devices, {layout.width / 1000:g} x {layout.height / 1000:g} um\n")
    return head + body
