import argparse
import dataclasses
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from collections import defaultdict
from pathlib import Path

from . import sizes as sizes_file

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.toml"
PROCS = ROOT / "layout" / "magic.tcl"
MAGICRC = Path("ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
PORTS = ["ac1", "ac2", "vrec", "vcmp", "vss"]
MAGIC_MINUTES = 10

# paint order: metals before the contacts that join them
LAYER_ORDER = ["nwell", "hvpsd", "hvnsd", "metal1", "metal2", "metal3", "metal4", "metal5",
               "hvpsc", "hvnsc", "via1", "via2", "via3", "via4"]


# Magic cuts a via area into 0.19 um squares 5 nm inside its edge. Pads reach 50 nm past the area on every
# side (V1.c1, Mn.c1), so a pad, a stub and a track are 0.3 um wide, and a pad between two vias is long
# enough for the metal2 to metal4 area (Mn.d).
VIA = 100
PAD = 150
LONG_PAD = 240
WIRE = 2 * PAD
CONTACT_CUT = (160, 340)    # size and pitch of the contacts along a column
VIA_CUT = (190, 410)


class LayoutError(Exception):
    pass


# geometry, in integer nanometres on the 5 nm grid

def nm(microns):
    return int(round(microns * 200)) * 5


def um(nanometres):
    return f"{nanometres / 1000:.3f}".rstrip("0").rstrip(".")


@dataclasses.dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x1 > self.x2 or self.y1 > self.y2:
            raise ValueError(f"box with negative size: {self}")

    @staticmethod
    def around(x, y, half_x, half_y):
        return Box(x - half_x, y - half_y, x + half_x, y + half_y)

    @staticmethod
    def span(x1, y1, x2, y2):
        return Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))


def via_area(x, y):
    return Box.around(x, y, VIA, VIA)


def vertical_wire(x, y1, y2):
    """A vertical wire of the standard width."""
    return Box.span(x - PAD, y1, x + PAD, y2)


def bounds(boxes):
    boxes = list(boxes)
    return Box(min(b.x1 for b in boxes), min(b.y1 for b in boxes), max(b.x2 for b in boxes), max(b.y2 for b in boxes))


@dataclasses.dataclass(frozen=True)
class Place:
    """Kit-local coordinates to a cell's: mirrored top to bottom when flip, then moved."""
    x: int = 0
    y: int = 0
    flip: bool = False

    def box(self, box):
        if self.flip:
            box = Box(box.x1, -box.y2, box.x2, -box.y1)
        return box.moved(self.x, self.y)

    def y_of(self, y):
        return self.y + (-y if self.flip else y)


# rules

class Rules:
    def __init__(self, path=RULES):
        try:
            self.data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise LayoutError(f"layout rules {path}: {error}") from None
        current = self.data["current"]
        self.peak, self.rms = float(current["peak"]), float(current["rms"])
        self.density_source = current["source"]

    def __getitem__(self, key):
        return self.data[key]

    def length(self, section, key):
        return nm(self.data[section][key])

    def metal_width(self, layer):
        return nm(self.data["metal"]["width"][layer])

    def carries(self, layer, width):
        """The current in mA that a line of this width (nm) may carry."""
        table = self.data["current"][layer]
        if width <= nm(table["narrow_width"]):
            return float(table["narrow_current"])
        return table["density"] * width / 1000

    def width_for(self, layer, current):
        """The narrowest line (nm) that carries the current."""
        table = self.data["current"][layer]
        if current <= table["narrow_current"]:
            return self.metal_width(layer)
        return max(nm(table["narrow_width"]) + 5, int(math.ceil(current / table["density"] * 200)) * 5)


# sizes

def check_sizes(sizes):
    """The writer holds every device to the model ranges itself, whoever built the Sizes object."""
    for device in sizes.devices:
        where = f"{device.cell}.{device.name}"
        if device.device == "rppd":
            if device.w < sizes_file.RPPD_WIDTH_MIN:
                raise LayoutError(f"{where}: rppd w = {device.w} um is below {sizes_file.RPPD_WIDTH_MIN} um")
            if device.l <= 0 or device.b != 0:
                raise LayoutError(f"{where}: rppd needs l > 0 and b = 0, not l = {device.l}, b = {device.b}")
            continue
        if device.device not in sizes_file.MOS_LENGTH:
            raise LayoutError(f"{where}: {device.device} is no device that the layout draws")
        low, high = sizes_file.MOS_LENGTH[device.device]
        if not low <= device.l <= high:
            raise LayoutError(f"{where}: l = {device.l} um is outside the {device.device} model range {low} to {high} um")
        if device.ng < 1 or int(device.ng) != device.ng:
            raise LayoutError(f"{where}: ng = {device.ng} is not a whole number of fingers")
        low, high = sizes_file.FINGER_WIDTH
        finger = device.w / device.ng
        if not low - 1e-9 <= finger <= high + 1e-9:
            raise LayoutError(f"{where}: finger width {finger:.4g} um is outside the model range {low} to {high} um")
        if abs(nm(finger) - finger * 1000) > 0.5:
            raise LayoutError(f"{where}: finger width {finger:.6g} um is off the 5 nm grid")


def fingers(sizes, cell, name):
    device = sizes.device(cell, name)
    return device.w / device.ng, device.l, device.ng


# Magic

def magic_command(pdk_root):
    magic = shutil.which("magic")
    if not magic:
        raise LayoutError("magic was not found on PATH; the layout is drawn by Magic in batch")
    rcfile = Path(pdk_root) / MAGICRC
    if not rcfile.is_file():
        raise LayoutError(f"the kit's Magic start-up file {rcfile} is missing; set PDK_ROOT")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def run_magic(script, folder, pdk_root, log_name):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / log_name
    command = magic_command(pdk_root) + [str(Path(script).resolve())]
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
    try:
        done = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=MAGIC_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"Magic ran longer than {MAGIC_MINUTES} minutes on {script}") from None
    except OSError as error:
        raise LayoutError(f"Magic could not start: {error}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    failed = [line for line in text.splitlines() if line.startswith("LAYOUT ERROR")]
    if failed or "LAYOUT DONE" not in text:
        reason = failed[0] if failed else f"it stopped before its end (exit {done.returncode})"
        raise LayoutError(f"Magic failed on {script}: {reason}; see {log}")
    return text


def wrap_script(body):
    return (PROCS.read_text() + "\nif {[catch {\n" + body + "\n} problem]} {\n"
            "    puts \"LAYOUT ERROR: $problem\"\n} else {\n    puts \"LAYOUT DONE\"\n}\nquit -noprompt\n")


def read_mag(path):
    """The rectangles of a .mag file, {layer: [Box]} in nm."""
    scale, layer, boxes = 10, None, defaultdict(list)
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            scale = 10 * int(words[1]) / int(words[2])
        elif line.startswith("<<"):
            layer = line.strip("<> ")
        elif words[0] == "rect" and layer != "checkpaint":
            x1, y1, x2, y2 = (int(round(int(v) * scale)) for v in words[1:5])
            boxes[layer].append(Box(x1, y1, x2, y2))
    return boxes


# the kit's cells as the generator reads them back

class Shapes:
    """Merged geometry of a probed cell, with KLayout regions for the sums of layers."""

    def __init__(self, boxes):
        import klayout.db as db
        self.db, self.boxes = db, boxes

    def region(self, *layers):
        region = self.db.Region()
        for layer in layers:
            for box in self.boxes.get(layer, []):
                region.insert(self.db.Box(box.x1, box.y1, box.x2, box.y2))
        return region.merged()

    def pieces(self, *layers):
        return sorted((Box(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                       for p in self.region(*layers).each()), key=lambda b: (b.cx, b.cy))

    def extent(self):
        return bounds(box for layer, boxes in self.boxes.items() for box in boxes)


METAL1 = ["metal1", "polycont", "hvndiffc", "hvpdiffc", "hvpsubdiffcont", "hvnsubdiffcont", "via1"]


@dataclasses.dataclass
class MosGeometry:
    extent: Box
    diffusion: Box
    columns: list          # contact of each source or drain column, left to right
    column_metal: list     # its metal1
    kit_vias: list         # via1 area of each column, or None
    fingers: list          # gate poly over diffusion
    gate_row: Box          # metal1 of the top gate contacts
    gate_y: int            # centre of the top gate contacts
    gate_row_bottom: Box   # metal1 of the bottom gate contacts
    ring_outer: Box = None  # the ring's diffusion
    ring_inner: Box = None  # inner edge of the ring's metal1
    ring_top_y: int = 0     # centre line of the ring's top and bottom sides
    ring_bottom_y: int = 0
    ring_left_x: int = 0
    ring_right_x: int = 0


def mos_geometry(boxes, device):
    shapes = Shapes(boxes)
    kind = "n" if device.endswith("nmos") else "p"
    contact, gate = f"hv{kind}diffc", f"hv{kind}mos"
    columns = shapes.pieces(contact)
    fingers_ = shapes.pieces(gate)
    metal = shapes.region(*METAL1)
    column_metal = []
    for column in columns:
        piece = metal.interacting(shapes.db.Region(shapes.db.Box(column.cx - 1, column.cy - 1, column.cx + 1, column.cy + 1)))
        b = piece.bbox()
        column_metal.append(Box(b.left, b.bottom, b.right, b.top))
    vias = shapes.pieces("via1")
    kit_vias = [next((via for via in vias if column.x1 <= via.cx <= column.x2), None) for column in columns]
    top_contacts = [b for b in shapes.pieces("polycont") if b.cy > 0]
    bottom_contacts = [b for b in shapes.pieces("polycont") if b.cy < 0]
    if not columns or not fingers_ or not top_contacts or not bottom_contacts:
        raise LayoutError(f"the kit's {device} cell has no columns, fingers or gate contacts as expected")
    gate_y = top_contacts[0].cy
    row = metal.interacting(shapes.db.Region(shapes.db.Box(top_contacts[0].cx - 1, gate_y - 1, top_contacts[0].cx + 1, gate_y + 1))).bbox()
    low = bottom_contacts[0]
    bottom = metal.interacting(shapes.db.Region(shapes.db.Box(low.cx - 1, low.cy - 1, low.cx + 1, low.cy + 1))).bbox()
    diffusion = bounds(shapes.pieces(f"hv{kind}diff", contact, gate))
    geometry = MosGeometry(shapes.extent(), diffusion, columns, column_metal, kit_vias, fingers_,
                           Box(row.left, row.bottom, row.right, row.top), gate_y,
                           Box(bottom.left, bottom.bottom, bottom.right, bottom.top))
    ring_contacts = shapes.pieces("hvpsubdiffcont" if kind == "n" else "hvnsubdiffcont")
    if ring_contacts:
        ring_metal = metal.interacting(shapes.region("hvpsubdiffcont", "hvnsubdiffcont"))
        hole = bounds(Box(p.x, p.y, p.x, p.y) for polygon in ring_metal.each() for p in polygon.each_point_hole(0))
        geometry.ring_outer = bounds(shapes.pieces("hvpsubdiff" if kind == "n" else "hvnsubdiff"))
        geometry.ring_inner = hole
        geometry.ring_top_y = max(b.cy for b in ring_contacts)
        geometry.ring_bottom_y = min(b.cy for b in ring_contacts)
        geometry.ring_left_x = min(b.cx for b in ring_contacts)
        geometry.ring_right_x = max(b.cx for b in ring_contacts)
    return geometry


@dataclasses.dataclass
class ResistorGeometry:
    extent: Box
    poly: Box
    head_top: Box      # metal1 of the top contact
    head_bottom: Box


def resistor_geometry(boxes):
    shapes = Shapes(boxes)
    heads = shapes.pieces("polycont")
    if len(heads) != 2:
        raise LayoutError("the kit's rppd cell does not have two head contacts")
    metal = shapes.region(*METAL1)
    pads = []
    for head in sorted(heads, key=lambda b: b.cy):
        b = metal.interacting(shapes.db.Region(shapes.db.Box(head.cx - 1, head.cy - 1, head.cx + 1, head.cy + 1))).bbox()
        pads.append(Box(b.left, b.bottom, b.right, b.top))
    return ResistorGeometry(shapes.extent(), bounds(shapes.pieces("poly", "polycont", "ppolyres")), pads[1], pads[0])


# the drawing of one cell, in its own coordinates

@dataclasses.dataclass
class Pin:
    net: str
    x: int
    y: int          # where its metal3 stub ends
    side: str       # "up" or "down": the way the stub leaves
    width: int


class Cell:
    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.labels = []
        self.devices = []    # (instance, kit cell key, Place)
        self.cells = []      # (instance, Cell, x, y)
        self.ports = {}      # net: Pin at the cell's top edge
        self.port_order = []

    def paint(self, layer, box):
        if box.width <= 0 or box.height <= 0:
            raise LayoutError(f"{self.name}: empty {layer} box {box}")
        self.shapes.append((layer, box))

    def label(self, text, layer, box):
        self.labels.append((text, layer, box))

    def via(self, x, y, bottom, top, tall=True):
        """A stack of vias from metal{bottom} to metal{top}, with pads of legal area on every metal between."""
        area = via_area(x, y)
        for level in range(bottom, top):
            self.paint(f"via{level}", area)
        for level in range(bottom, top + 1):
            if bottom < level < top and level > 1:
                self.paint(f"metal{level}", Box.around(x, y, PAD, LONG_PAD) if tall else Box.around(x, y, LONG_PAD, PAD))
            else:
                self.paint(f"metal{level}", Box.around(x, y, PAD, PAD))


# transistors

@dataclasses.dataclass
class Mos:
    name: str
    device: str
    w: float          # per finger, um
    l: float
    nf: int
    nets: list        # net of each column, left to right
    exits: list       # "gate" (the side of the gate contacts), "source" (the other), "left", "right" (metal1 to
                      # the ring beside it), "cap" (no via, only a pad) or None
    gate: str
    gate_exit: str = "stub"   # "stub", "strip" or "ring"
    guard: bool = False
    ring_x: float = None
    stub_width: int = WIRE

    @staticmethod
    def transistor(name, device, finger, l, nf, drain, gate, source, **more):
        nets = [drain if k % 2 == 0 else source for k in range(nf + 1)]
        exits = ["gate" if k % 2 == 0 else "source" for k in range(nf + 1)]
        return Mos(name, device, finger, l, nf, nets, exits, gate, **more)

    @staticmethod
    def capacitor(name, device, finger, l, nf, gate, body):
        """A MOS capacitor: every column on the body net, and all of them leave on the source side."""
        return Mos(name, device, finger, l, nf, [body] * (nf + 1), ["source"] * (nf + 1), gate)

    def kit_params(self, rules):
        via = 100 if self.w >= rules["device"]["kit_via_finger"] - 1e-9 else 0
        params = {"w": fmt(self.w), "l": fmt(self.l), "m": 1, "nf": self.nf, "guard": int(self.guard),
                  "topc": 1, "botc": 1, "conn_gates": int(self.nf > 1), "viagate": 0, "viasrc": via, "viadrn": via,
                  "doports": 0}
        if self.guard:
            ring_x = self.ring_x if self.ring_x is not None else rules["device"]["ring_x"]
            params |= {"set_x_to_guard": fmt(ring_x), "set_y_to_guard": fmt(rules["device"]["ring_y"])}
        return params

    @property
    def gencell(self):
        return f"sg13g2::{self.device}"

    def key(self, rules):
        return (self.gencell, tuple(self.kit_params(rules).items()))

    def tab_columns(self):
        """Columns above which the gate contacts are taken up: the sources, or any column of a single finger."""
        odd = [k for k in range(1, self.nf + 1, 2)]
        if self.gate_exit == "strip":
            return odd
        return [min(odd, key=lambda k: abs(k - self.nf / 2))]


def fmt(value):
    return f"{value:.6g}"


GATE_TAB = 150     # from the gate contacts' centre to the tab via's centre
TAB_PAD = 250      # half the metal2 of a tab or a narrow column: 0.5 x 0.3 um holds the area of Mn.d
NARROW_METAL1 = (215, 105)  # half the metal1 of a narrow column's via: the area of M1.d, 0.185 um from the gates
MIN_METAL1_AREA = 90000   # nm2, M1.d
RING_REACH = 370   # from a row's tabs to its ring: the metal1 space and room for the metal2 of the corner ties


def draw_mos(cell, mos, geometry, place, stub_up=None, stub_down=None, ring=None):
    """Draw the device's terminals above the kit's cell: via stacks on the columns, the gate tab, metal3 stubs
    that leave the way each column's exit says and end at stub_up or stub_down (kit-local y). ring is the
    inner edge box (kit-local) of the metal1 ring that "left", "right" and gate_exit "ring" reach.
    Returns the pins, in the cell's coordinates."""
    g = geometry
    pins = []
    w3 = mos.stub_width
    y_g = g.gate_y
    kit_vias = all(g.kit_vias)

    def box(b):
        return place.box(b)

    def stub(x, y_from, y_to, net, side, width):
        cell.paint("metal3", box(Box.span(x - width // 2, y_from, x + width // 2, y_to)))
        pins.append(Pin(net, place.x + x, place.y_of(y_to), side if not place.flip else {"up": "down", "down": "up"}[side], width))

    for k, (net, exit_) in enumerate(zip(mos.nets, mos.exits)):
        column = g.columns[k]
        x = column.cx
        if exit_ in ("left", "right"):
            if ring is None:
                raise LayoutError(f"{mos.name}: column {k} reaches a ring, but there is none")
            metal = g.column_metal[k]
            edge = ring.x1 if exit_ == "left" else ring.x2
            cell.paint("metal1", box(Box.span(edge, -100, metal.cx, 100) if exit_ == "left" else Box.span(metal.cx, -100, edge, 100)))
            continue
        if exit_ is None:
            continue
        if kit_vias:
            area = g.kit_vias[k]
            cell.paint("via2", box(area))
            landing = Box(x - w3 // 2, area.y1 - 50, x + w3 // 2, area.y2 + 50)
        else:
            cell.paint("metal1", box(Box.around(x, 0, *NARROW_METAL1)))
            if exit_ == "cap":
                continue
            cell.paint("via1", box(via_area(x, 0)))
            cell.paint("metal2", box(Box.around(x, 0, TAB_PAD, PAD)))
            cell.paint("via2", box(via_area(x, 0)))
            landing = Box(x - w3 // 2, -PAD, x + w3 // 2, PAD)
        cell.paint("metal3", box(landing))
        if exit_ == "gate":
            stub(x, landing.y1, stub_up, net, "up", w3)
        elif exit_ == "source":
            stub(x, landing.y2, stub_down, net, "down", w3)

    # gate contacts: a metal1 row joins the fingers; a via stack above it takes the gate up
    centre = (g.fingers[0].cx + g.fingers[-1].cx) // 2
    tabs = [g.columns[k].cx for k in mos.tab_columns()]
    row = g.gate_row
    cell.paint("metal1", box(Box(min(row.x1, *tabs) - PAD, y_g - 80, max(row.x2, *tabs) + PAD, y_g + 80)))
    # alone, the bottom contact of a single finger is below the metal1 area (M1.d): widen it away from the
    # diffusion
    low = g.gate_row_bottom
    height = -(-MIN_METAL1_AREA // low.width)
    if height > low.height:
        cell.paint("metal1", box(Box(low.x1, low.y2 - height - 5, low.x2, low.y2)))
    if mos.gate_exit == "ring":
        if ring is None:
            raise LayoutError(f"{mos.name}: its gate reaches a ring, but there is none")
        cell.paint("metal1", box(vertical_wire(centre, y_g - 80, ring.y2)))
        return pins
    y_t = y_g + GATE_TAB
    for x in tabs:
        cell.paint("metal1", box(vertical_wire(x, y_g - 80, y_t + PAD)))
        cell.paint("via1", box(via_area(x, y_t)))
        cell.paint("metal2", box(Box(x - TAB_PAD, y_t - PAD, x + TAB_PAD, y_t + PAD)))
    if mos.gate_exit == "strip":
        cell.paint("metal2", box(Box(min(tabs) - TAB_PAD, y_t - PAD, max(tabs) + TAB_PAD, y_t + PAD)))
        return pins
    x = tabs[0]
    cell.paint("via2", box(via_area(x, y_t)))
    cell.paint("metal3", box(vertical_wire(x, y_t - PAD, y_t + PAD)))
    stub(x, y_t - PAD, stub_up, mos.gate, "up", WIRE)
    return pins


def gate_strip(geometry, mos):
    """The kit-local box of a switch's metal2 gate strip."""
    y_t = geometry.gate_y + GATE_TAB
    tabs = [geometry.columns[k].cx for k in mos.tab_columns()]
    return Box(min(tabs) - TAB_PAD, y_t - PAD, max(tabs) + TAB_PAD, y_t + PAD)


# rows of devices in one tap ring

class Row:
    def __init__(self, kind, devices, flip=False, ties=("source",), align="left"):
        self.kind, self.devices, self.flip, self.ties, self.align = kind, devices, flip, ties, align
        self.places = {}

    def layout(self, rules, geometry):
        """Place the devices along x from 0 and find the ring, all with the row's centre line at y = 0."""
        gap = rules.length("device", "row_gap")
        x = 0
        reach = 0
        for mos in self.devices:
            g = geometry[mos.key(rules)]
            left = g.diffusion.x1
            self.places[mos.name] = x - left
            x += g.diffusion.x2 - left + gap
            reach = max(reach, g.gate_y + GATE_TAB + PAD + RING_REACH, g.diffusion.y2 + RING_REACH)
        first = geometry[self.devices[0].key(rules)].diffusion.x1 + self.places[self.devices[0].name]
        last_mos = self.devices[-1]
        last = geometry[last_mos.key(rules)].diffusion.x2 + self.places[last_mos.name]
        ring_gap = rules.length("device", "row_ring_gap")
        tap = rules.length("device", "tap_width")
        self.inner = Box(first - ring_gap, -reach, last + ring_gap, reach)
        self.outer = self.inner.grow(tap)
        margin = rules.length("device", "nwell_margin") if self.kind == "p" else 0
        self.extent = self.outer.grow(margin)
        return self

    def draw(self, cell, rules, geometry, x0, y0):
        """Draw the row with its centre line at y0 and its places shifted by x0. Returns its pins."""
        pins = []
        top, bottom = self.extent.y2, self.extent.y1
        for mos in self.devices:
            g = geometry[mos.key(rules)]
            place = Place(x0 + self.places[mos.name], y0, self.flip)
            cell.devices.append((mos.name, mos.key(rules), place))
            ring = self.inner.moved(-self.places[mos.name], 0)
            pins += draw_mos(cell, mos, g, place, stub_up=top, stub_down=bottom, ring=ring)
        # the tap ring
        inner, outer = self.inner.moved(x0, y0), self.outer.moved(x0, y0)
        tap = rules.length("device", "tap_width")
        diffusion, contact = ("hvpsd", "hvpsc") if self.kind == "n" else ("hvnsd", "hvnsc")
        sides = [Box(outer.x1, inner.y2, outer.x2, outer.y2), Box(outer.x1, outer.y1, outer.x2, inner.y1),
                 Box(outer.x1, inner.y1, inner.x1, inner.y2), Box(inner.x2, inner.y1, outer.x2, inner.y2)]
        for side in sides:
            cell.paint(diffusion, side)
            cell.paint("metal1", side)
        # a contact strip along each side, kept out of the corners so that the cuts of two sides keep apart
        half, back = (tap - CONTACT_CUT[0]) // 2, 200
        cell.paint(contact, Box(inner.x1 + back, inner.y2 + half, inner.x2 - back, outer.y2 - half))
        cell.paint(contact, Box(inner.x1 + back, outer.y1 + half, inner.x2 - back, inner.y1 - half))
        cell.paint(contact, Box(outer.x1 + half, inner.y1 + back, inner.x1 - half, inner.y2 - back))
        cell.paint(contact, Box(inner.x2 + half, inner.y1 + back, outer.x2 - half, inner.y2 - back))
        if self.kind == "p":
            cell.paint("nwell", self.extent.moved(x0, y0))
        # ties at the corners, on the side of the sources or of the gates
        body = "vss" if self.kind == "n" else "vcmp"
        for which in self.ties:
            up = (which == "gate") != self.flip
            y_ring = (inner.y2 + outer.y2) // 2 if up else (inner.y1 + outer.y1) // 2
            for x in ((inner.x1 + outer.x1) // 2, (inner.x2 + outer.x2) // 2):
                cell.via(x, y_ring, 1, 3, tall=False)
                end = y0 + (top if up else bottom)
                cell.paint("metal3", vertical_wire(x, y_ring, end))
                pins.append(Pin(body, x, end, "up" if up else "down", WIRE))
        return pins


# channels of metal4 tracks between rows

class Channel:
    def __init__(self, rules, above, below, nets_first=()):
        """above: pins whose stubs come down into the channel; below: pins whose stubs come up into it."""
        self.rules, self.above, self.below = rules, above, below
        order = list(dict.fromkeys([*nets_first, *(p.net for p in sorted(above + below, key=lambda p: p.x))]))
        self.nets = order
        c = rules["channel"]
        self.pitch, self.track = nm(c["track_pitch"]), nm(c["track_width"])
        self.base = nm(c["stack_room"]) if below else nm(c["edge"])
        self.height = self.base + len(self.nets) * self.pitch - (self.pitch - self.track) + nm(c["edge"])
        for a, b in zip(sorted(below, key=lambda p: p.x), sorted(below, key=lambda p: p.x)[1:]):
            if b.x - a.x < WIRE + rules.length("metal", "space") and a.net != b.net:
                raise LayoutError(f"pins {a.net} and {b.net} from below lie {um(b.x - a.x)} um apart, too close for their via stacks")

    def track_y(self, net, y0):
        return y0 + self.base + self.nets.index(net) * self.pitch + self.track // 2

    def draw(self, cell, y0, ports=None):
        """Draw with the channel's bottom at y0. ports: {net: x} where a track is to reach, for a riser."""
        ports = ports or {}
        spans = defaultdict(list)
        for pin in self.above:
            y = self.track_y(pin.net, y0)
            cell.paint("metal3", Box(pin.x - pin.width // 2, y - PAD, pin.x + pin.width // 2, pin.y))
            cell.paint("via3", via_area(pin.x, y))
            spans[pin.net].append(pin.x)
        for pin in self.below:
            y = self.track_y(pin.net, y0)
            y_stack = y0 + 300
            cell.paint("metal3", Box(pin.x - pin.width // 2, pin.y, pin.x + pin.width // 2, y_stack + PAD))
            cell.via(pin.x, y_stack, 3, 5)
            cell.paint("metal5", vertical_wire(pin.x, y_stack - PAD, y + PAD))
            cell.paint("via4", via_area(pin.x, y))
            spans[pin.net].append(pin.x)
        for net, x in ports.items():
            spans[net].append(x)
        for net, xs in spans.items():
            y = self.track_y(net, y0)
            cell.paint("metal4", Box(min(xs) - PAD, y - self.track // 2, max(xs) + PAD, y + self.track // 2))


# the resistor of the bias: straight rppd bars in series, poly gap so that their EXTBlock abuts

def resistor_bars(sizes):
    return [device for device in sizes.cell("rect_bias") if device.device == "rppd"]


def resistor_params(device):
    return {"w": fmt(device.w), "l": fmt(device.l), "m": 1, "nx": 1, "guard": 0, "bar": 0, "vias": 0, "snake": 0,
            "doports": 0}


def resistor_key(device):
    return ("sg13g2::rppd", tuple(resistor_params(device).items()))


def draw_resistor(cell, rules, geometry, bars, ends, x0, y_pins):
    """Bars side by side from x0, their poly 0.4 um above y_pins. ends: nets of the chain's two ends.
    Returns the pins of the two ends, whose stubs leave downwards to y_pins, and the extent."""
    pins = []
    y0 = y_pins + 400
    gap = rules.length("rppd", "gap")
    heads = []
    x = x0
    for index, device in enumerate(bars):
        key = resistor_key(device)
        g = geometry[key]
        place = Place(x - g.poly.x1, y0 - g.poly.y1)
        cell.devices.append((device.name, key, place))
        heads.append((place.box(g.head_bottom), place.box(g.head_top)))
        x += g.poly.width + gap
    # bar k joins bar k+1 at the top when k is even, at the bottom when k is odd
    for k in range(len(bars) - 1):
        a, b = heads[k][k % 2 == 0], heads[k + 1][k % 2 == 0]
        cell.paint("metal1", Box(a.x1, min(a.y1, b.y1), b.x2, max(a.y2, b.y2)))
    extent = bounds(b for pair in heads for b in pair)
    free_end = heads[-1][len(bars) % 2 == 1]
    for net, head in ((ends[0], heads[0][0]), (ends[1], free_end)):
        x, y = head.cx, head.cy
        cell.via(x, y, 1, 3, tall=False)
        if head.cy > extent.cy:
            # a free end at the top goes down beside the bars
            side = extent.x2 + 600
            cell.paint("metal3", Box(x - PAD, y - PAD, side + PAD, y + PAD))
            cell.paint("metal3", vertical_wire(side, y_pins, y + PAD))
            pins.append(Pin(net, side, y_pins, "down", WIRE))
            extent = extent.union(vertical_wire(side, y_pins, y))
        else:
            cell.paint("metal3", vertical_wire(x, y_pins, y + PAD))
            pins.append(Pin(net, x, y_pins, "down", WIRE))
    return pins, extent


# the subcells

def pair_units(sizes):
    """The diode XMN1 and the input XMN2 of rect_cmp as units of one size in a row, common-centroid, with a
    dummy at each end. The device with an even number of units is split evenly on both sides of the other,
    the diode first. Fingers are halved where both counts would otherwise be odd and the halves stay in the
    model's width range."""
    finger, l, ng_input = fingers(sizes, "rect_cmp", "XMN2")
    diode_finger, diode_l, ng_diode = fingers(sizes, "rect_cmp", "XMN1")
    if nm(diode_finger) != nm(finger) or nm(diode_l) != nm(l):
        raise LayoutError("rect_cmp: the diode XMN1 and the input XMN2 must share finger width and length")
    unit, diode_count, input_count = finger, ng_diode, ng_input
    if ng_diode % 2 and finger / 2 >= sizes_file.FINGER_WIDTH[0] - 1e-9 and nm(finger / 2) * 2 == nm(finger):
        unit, diode_count, input_count = finger / 2, 2 * ng_diode, 2 * ng_input
    if diode_count % 2 == 0:
        order = ["XMN1"] * (diode_count // 2) + ["XMN2"] * input_count + ["XMN1"] * (diode_count // 2)
    elif input_count % 2 == 0:
        order = ["XMN2"] * (input_count // 2) + ["XMN1"] * diode_count + ["XMN2"] * (input_count // 2)
    else:
        raise LayoutError(f"rect_cmp: XMN1 and XMN2 take {diode_count} and {input_count} units of {fmt(unit)} um, "
                          f"both odd, so the pair cannot be common-centroid")
    nets = {"XMN1": ("nr", "nr", "vss"), "XMN2": ("hx", "nr", "in")}
    units, seen = [], defaultdict(int)
    for name in ["XDUM1", *order, "XDUM2"]:
        if name.startswith("XDUM"):
            dummy = Mos.transistor(name, "sg13_hv_nmos", unit, l, 1, "vss", "vss", "vss", gate_exit="ring")
            dummy.exits = ["source", "source"]
            units.append(dummy)
            continue
        seen[name] += 1
        units.append(Mos.transistor(f"{name}_{seen[name]}", "sg13_hv_nmos", unit, l, 1, *nets[name]))
    return units


def cmp_rows(sizes):
    """Bottom to top: the pair with the two MOS capacitors, the other NMOS, the PMOS. Every NMOS has its
    source below it, so the drains and gates of the pair row meet the sources of the row above in one
    channel, and the drains and gates of that row and of the PMOS row meet in the next."""
    def size(name):
        return fingers(sizes, "rect_cmp", name)

    def nmos(name, drain, gate, source):
        return Mos.transistor(name, "sg13_hv_nmos", *size(name), drain, gate, source)

    def capacitor(name, gate):
        return Mos.capacitor(name, "sg13_hv_nmos", *size(name), gate, "vss")

    pair_row = Row("n", [capacitor("XMN17", "nh"), capacitor("XMN16", "nr"), *pair_units(sizes)], align="right")

    # right-aligned, so that XMN8 sits between the pair below and the first inverter above; XMN7 has in on its
    # drain side, which keeps ax in the channel below with XMN9's source
    n_row = Row("n", [
        nmos("XMN6", "nh", "nh", "nr"), nmos("XMN7", "in", "nh", "ax"), nmos("XMN9", "out", "arm", "ax"),
        nmos("XMN8", "out", "o1", "hx"), nmos("XMN3", "o1", "out", "vss"), nmos("XMN4", "o2", "o1", "vss"),
        nmos("XMN5", "gate", "o2", "vss"), nmos("XMN10", "d", "o2", "vss"), capacitor("XMN11", "d"),
        nmos("XMN13", "arm", "d", "vss"), nmos("XMN14", "arm", "armb", "vss"), nmos("XMN15", "armb", "arm", "vss"),
        nmos("XMN12", "armb", "in", "vss")], align="right")

    # the load XMP2 is mirror_units unit fingers of one kit cell beside the reference; LVS merges them
    p_units = []
    for name, (drain, gate) in {"XMP1": ("nh", "pb"), "XMP2": ("out", "pb"), "XMP3": ("o1", "out"),
                                "XMP4": ("o2", "o1"), "XMP5": ("gate", "o2"), "XMP6": ("d", "o2"),
                                "XMP7": ("arm", "armb"), "XMP8": ("armb", "arm")}.items():
        p_units.append(Mos.transistor(name, "sg13_hv_pmos", *size(name), drain, gate, "vcmp"))
    p_row = Row("p", p_units, flip=True)
    return [pair_row, n_row, p_row]


def bias_rows(sizes):
    n_units = [Mos.transistor("XMN1", "sg13_hv_nmos", *fingers(sizes, "rect_bias", "XMN1"), "nb", "nb", "vss"),
               Mos.transistor("XMN2", "sg13_hv_nmos", *fingers(sizes, "rect_bias", "XMN2"), "pb", "nb", "ns"),
               Mos.transistor("XMS1", "sg13_hv_nmos", *fingers(sizes, "rect_bias", "XMS1"), "pb", "st", "vss"),
               Mos.transistor("XMS2", "sg13_hv_nmos", *fingers(sizes, "rect_bias", "XMS2"), "st", "nb", "vss")]
    n_row = Row("n", n_units, ties=("source", "gate"))
    p_units = [Mos.transistor("XMP1", "sg13_hv_pmos", *fingers(sizes, "rect_bias", "XMP1"), "pb", "pb", "vcmp"),
               Mos.transistor("XMP2", "sg13_hv_pmos", *fingers(sizes, "rect_bias", "XMP2"), "nb", "pb", "vcmp")]
    # the start-up pull-up: a stack of single fingers in one diffusion, st at the gate side, vcmp at the other
    stack = [d for d in sizes.cell("rect_bias") if d.name.startswith("XMS") and d.device == "sg13_hv_pmos"]
    stack.sort(key=lambda d: int(d.name[3:]))
    finger, l = stack[0].w / stack[0].ng, stack[0].l
    if any(d.w / d.ng != finger or d.l != l or d.ng != 1 for d in stack):
        raise LayoutError("the start-up pull-up stack must be equal single fingers")
    count = len(stack)
    nets = ["st"] + [f"s{k}" for k in range(1, count)] + ["vcmp"]
    exits = ["gate"] + ["cap"] * (count - 1) + ["source"]
    p_units.append(Mos("XMS3", "sg13_hv_pmos", finger, l, count, nets, exits, "vss"))
    p_row = Row("p", p_units, flip=True)
    return [n_row, p_row]


def build_rows_cell(name, rows, rules, geometry, ports, channel_nets, resistor=None):
    """A cell of rows with channels below, between and above them. channel_nets names the tracks of each
    channel, bottom to top. Left of the rows, a metal3 riser joins the tracks of a net that lies in more than
    one channel, and the riser of a port runs on from its lowest track to the top edge. Returns the Cell with
    .box and .ports."""
    cell = Cell(name)
    cell.port_order = list(ports)
    widths = [row.layout(rules, geometry).extent.width for row in rows]
    shifts = [-row.extent.x1 + (max(widths) - width if row.align == "right" else 0) for row, width in zip(rows, widths)]
    rows_right = max(widths)
    edge = rules.length("channel", "edge")
    nets = dict.fromkeys(net for listed in channel_nets for net in listed)
    links = [net for net in nets if net not in ports and sum(net in listed for listed in channel_nets) > 1]
    risers = {net: -(edge + 600 * (k + 1)) for k, net in enumerate([*links, *ports])}
    x_res = rows_right + 1500

    # a dry run at y = 0 tells each channel its pins
    scratch = Cell("scratch")
    dry = [row.draw(scratch, rules, geometry, shift, 0) for row, shift in zip(rows, shifts)]
    dry_res = draw_resistor(scratch, rules, geometry, *resistor, x_res, 0)[0] if resistor else []
    channels = []
    for k in range(len(rows) + 1):
        above = [p for p in dry[k] if p.side == "down"] if k < len(rows) else []
        below = [p for p in dry[k - 1] if p.side == "up"] if k > 0 else []
        channels.append(Channel(rules, above + (dry_res if k == 0 else []), below, channel_nets[k]))
    check_channels(name, channels, channel_nets, ports)

    # channel 0, row 0, channel 1, row 1, ... from y = 0
    y, ys, pins = 0, [], []
    for k, row in enumerate(rows):
        ys.append(y)
        y_row = y + channels[k].height - row.extent.y1
        pins.append(row.draw(cell, rules, geometry, shifts[k], y_row))
        y = y_row + row.extent.y2
    ys.append(y)
    y_top = y + channels[-1].height
    res_pins, right = [], rows_right
    if resistor:
        res_pins, extent = draw_resistor(cell, rules, geometry, *resistor, x_res, ys[0] + channels[0].height)
        y_top = max(y_top, extent.y2 + edge)
        right = max(right, extent.x2)
    for k, channel in enumerate(channels):
        channel.above = ([p for p in pins[k] if p.side == "down"] if k < len(rows) else []) + (res_pins if k == 0 else [])
        channel.below = [p for p in pins[k - 1] if p.side == "up"] if k > 0 else []
        channel.draw(cell, ys[k], {net: x for net, x in risers.items() if net in channel_nets[k]})
    for net, x in risers.items():
        tracks = [channels[k].track_y(net, ys[k]) for k in range(len(channels)) if net in channel_nets[k]]
        cell.paint("metal3", vertical_wire(x, min(tracks) - PAD, y_top if net in ports else max(tracks) + PAD))
        for y in tracks:
            cell.paint("via3", via_area(x, y))
        if net in ports:
            cell.ports[net] = Pin(net, x, y_top, "up", WIRE)
            cell.label(net, "metal3", vertical_wire(x, y_top - 300, y_top))
    cell.box = Box(min(risers.values()) - 300, 0, right + edge, y_top)
    return cell


def check_channels(name, channels, channel_nets, ports):
    """Each channel's list holds exactly the nets of its pins, and each port lies in a channel."""
    for k, (channel, listed) in enumerate(zip(channels, channel_nets)):
        used = {pin.net for pin in channel.above + channel.below}
        if set(listed) != used:
            raise LayoutError(f"{name}: channel {k} lists {sorted(listed)}, but its pins are on {sorted(used)}")
    for net in ports:
        if not any(net in nets for nets in channel_nets):
            raise LayoutError(f"{name}: port {net} has no channel")


def build_cmp(sizes, rules, geometry):
    rows = cmp_rows(sizes)
    # Below the PMOS row, in takes the lowest track and nh and pb the two highest, so that the references and
    # the bias lie beside vss, each other or a free stretch of track, away from the coil terminal.
    channel_nets = [["vss", "in"], ["hx", "vss", "nr", "nh", "ax"],
                    ["in", "gate", "d", "armb", "arm", "o2", "out", "o1", "nh", "pb"], ["vcmp"]]
    return build_rows_cell("rect_cmp", rows, rules, geometry, ["in", "vcmp", "pb", "gate", "vss"], channel_nets)


def build_bias(sizes, rules, geometry):
    rows = bias_rows(sizes)
    channel_nets = [["vss", "ns"], ["pb", "nb", "st", "vss"], ["vcmp"]]
    bars = resistor_bars(sizes)
    return build_rows_cell("rect_bias", rows, rules, geometry, ["vcmp", "pb", "vss"], channel_nets,
                           resistor=(bars, ("ns", "vss")))


# the switches

def switch_devices(sizes, rules):
    # the kit measures to the ring's centre line: the gap, the ring's diffusion around its contact and half of it
    ring = rules["switch"]["ring_gap"] + 0.15
    p = fingers(sizes, "rectifier", "XMP1")
    n = fingers(sizes, "rectifier", "XMN1")
    devices = {
        "XMP1": Mos.transistor("XMP1", "sg13_hv_pmos", *p, "ac1", "ac2", "vrec", gate_exit="strip", guard=True, ring_x=ring),
        "XMP2": Mos.transistor("XMP2", "sg13_hv_pmos", *p, "ac2", "ac1", "vrec", gate_exit="strip", guard=True, ring_x=ring),
        "XMN1": Mos.transistor("XMN1", "sg13_hv_nmos", *n, "ac1", "gn1", "vss", gate_exit="strip", guard=True, ring_x=ring),
        "XMN2": Mos.transistor("XMN2", "sg13_hv_nmos", *n, "ac2", "gn2", "vss", gate_exit="strip", guard=True, ring_x=ring),
    }
    h = fingers(sizes, "rectifier", "XMH1")
    for name, drain, gate in (("XMH1", "gn1", "ac1"), ("XMH2", "gn2", "ac2")):
        mos = Mos.transistor(name, "sg13_hv_nmos", *h, drain, gate, "vss", guard=True)
        mos.exits[-1] = "right"
        devices[name] = mos
    return devices


def column_current(rules, nf):
    """The largest current in one source or drain column: an inner column serves two fingers."""
    return max(rules.peak, rules.rms) * min(1.0, 2 / nf)


def cuts(length, size, pitch):
    """Cuts that Magic places along a contact or via area of this length (nm)."""
    return max(0, 1 + (length - size - 10) // pitch)


def column_width(rules, mos, geometry):
    """The metal3 width of a switch's columns so that metal1, metal2 and metal3 together carry the largest
    column current. Returns (width, report line)."""
    current = column_current(rules, mos.nf)
    metal1 = geometry.column_metal[0].width
    metal2 = 200 if all(geometry.kit_vias) else 0
    shared = rules.carries("metal1", metal1) + (rules.carries("metal2", metal2) if metal2 else 0)
    pitch = geometry.columns[1].cx - geometry.columns[0].cx
    widest = pitch - rules.length("metal", "wide_space")
    width = WIRE
    while rules.carries("metal3", width) + shared < current:
        width += 10
        if width > widest:
            raise LayoutError(f"{mos.name}: a column carries {current:.2f} mA, more than metal1, metal2 and "
                              f"{um(widest)} um of metal3 can at {um(pitch)} um pitch")
    contacts = cuts(geometry.columns[0].height, *CONTACT_CUT) * rules["current"]["contact"]
    vias = cuts(geometry.kit_vias[0].height, *VIA_CUT) * rules["current"]["via"] if metal2 else 0
    line = (f"{mos.name} columns: metal3 {um(width)} um over metal1 {um(metal1)} um and metal2 {um(metal2)} um carry "
            f"{rules.carries('metal3', width) + shared:.2f} mA, contacts {contacts:.1f} mA, via1 and via2 {vias:.1f} mA "
            f"each, for {current:.2f} mA in a column")
    if min(contacts, vias) < current:
        # a short finger has too few cuts; the layout is still drawn, so that a sizing fault reaches simulation
        line = "warning: " + line
    return width, line


def build_block(sizes, rules, geometry, devices):
    """The switches, their straps and the cross-coupled gates, with the vss strap's bottom at y = 0.
    Returns (a Cell that holds them, pins that leave its bottom edge downwards, its extent, report lines)."""
    block = Cell("block")
    report = []
    bar = rules.width_for("metal3", max(rules.peak, rules.rms))
    gap = rules.length("switch", "column_gap")
    g = {name: geometry[mos.key(rules)] for name, mos in devices.items()}
    for name in ("XMP1", "XMP2", "XMN1", "XMN2"):
        devices[name].stub_width, line = column_width(rules, devices[name], g[name])
        report.append(line)

    # XMP over XMN in each column; the n ring's source side lies under the vss strap, the p ring's under vrec,
    # and between them each switch has its own drain strap, the n switch's below the p switch's
    column = max(g["XMP1"].ring_outer.width, g["XMN1"].ring_outer.width)
    x_left = 3000 + column // 2
    x_right = x_left + column + gap
    mid = x_left + column // 2 + gap // 2
    n, p = g["XMN1"], g["XMP1"]
    y_n = bar - PAD - n.ring_bottom_y
    y_ac = y_n + n.ring_outer.y2
    ac_top = y_ac + 2 * bar
    y_p = ac_top + 1000 + p.ring_outer.y2
    vrec_bottom = y_p - p.ring_bottom_y - PAD
    vrec_top = vrec_bottom + bar
    places = {"XMN1": Place(x_left, y_n), "XMN2": Place(x_right, y_n),
              "XMP1": Place(x_left, y_p, True), "XMP2": Place(x_right, y_p, True)}
    rings = {name: place.box(g[name].ring_outer) for name, place in places.items()}
    outer_left = min(rings["XMN1"].x1, rings["XMP1"].x1) - 2200
    outer_right = max(rings["XMN2"].x2, rings["XMP2"].x2) + 2200
    straps = {"vss": ("vss", Box(rings["XMN1"].x1, 0, rings["XMN2"].x2, bar)),
              "vrec": ("vrec", Box(rings["XMP1"].x1, vrec_bottom, rings["XMP2"].x2, vrec_top)),
              "XMN1": ("ac1", Box(outer_left, y_ac, mid - 100, y_ac + bar)),
              "XMP1": ("ac1", Box(outer_left, y_ac + bar, rings["XMP1"].x2, ac_top)),
              "XMN2": ("ac2", Box(mid + 300, y_ac, outer_right, y_ac + bar)),
              "XMP2": ("ac2", Box(rings["XMP2"].x1, y_ac + bar, outer_right, ac_top))}
    for key, (net, strap) in straps.items():
        block.paint("metal3", strap)
        what = f"{key} drain strap ({net})" if key.startswith("XM") else f"{net} source strap"
        report.append(f"{what}: metal3 {um(strap.height)} um wide, {um(strap.width)} um long")
    for key in ("vss", "vrec", "XMN1", "XMN2"):
        net, strap = straps[key]
        block.label(net, "metal3", Box(strap.x1, strap.y1, strap.x1 + bar, strap.y2))
    for name, place in places.items():
        mos, geo = devices[name], g[name]
        block.devices.append((name, mos.key(rules), place))
        pins = draw_mos(block, mos, geo, place, stub_up=geo.ring_outer.y2 + 200, stub_down=geo.ring_outer.y1 - 200)
        for pin in pins:
            strap = straps[name][1] if pin.net.startswith("ac") else straps[pin.net][1]
            end = strap.y1 + 100 if pin.side == "up" else strap.y2 - 100
            block.paint("metal3", Box.span(pin.x - pin.width // 2, pin.y, pin.x + pin.width // 2, end))
        # body ties on the ring's source side, at the drain columns, into the source strap
        strap = straps["vss" if name.startswith("XMN") else "vrec"][1]
        y = place.y_of(geo.ring_bottom_y)
        for k in range(0, mos.nf + 1, 2):
            x = place.x + geo.columns[k].cx
            block.via(x, y, 1, 3, tall=False)
            block.paint("metal3", vertical_wire(x, y, strap.y2 - 100 if name.startswith("XMN") else strap.y1 + 100))

    # n switch gates: the strip leaves on the outer side and runs down beside the switch on metal2; the
    # coil terminal that the comparator senses runs down outside it on metal3
    pins = []
    y_via = -600
    y_bottom = -1000
    for name, side, gate_net, sense in (("XMN1", -1, "gn1", "ac1"), ("XMN2", 1, "gn2", "ac2")):
        strip = places[name].box(gate_strip(g[name], devices[name]))
        ring = rings[name]
        x_gate = ring.x1 - 900 if side < 0 else ring.x2 + 900
        x_sense = ring.x1 - 1700 if side < 0 else ring.x2 + 1700
        block.paint("metal2", Box.span(strip.x2 if side < 0 else strip.x1, strip.y1, x_gate, strip.y2))
        block.paint("metal2", vertical_wire(x_gate, y_via, strip.y2))
        block.via(x_gate, y_via, 2, 3)
        block.paint("metal3", vertical_wire(x_gate, y_bottom, y_via))
        pins.append(Pin(gate_net, x_gate, y_bottom, "down", WIRE))
        block.paint("metal3", vertical_wire(x_sense, y_bottom, y_ac + 300))
        pins.append(Pin(sense, x_sense, y_bottom, "down", WIRE))
    block.paint("metal3", vertical_wire(mid, y_bottom, 100))
    pins.append(Pin("vss", mid, y_bottom, "down", WIRE))

    # cross-coupled p gates in the gap: XMP2's gate drops onto the ac1 strap on metal2, XMP1's crosses over
    # it on metal4 to the ac2 strap
    s1 = places["XMP1"].box(gate_strip(g["XMP1"], devices["XMP1"]))
    s2 = places["XMP2"].box(gate_strip(g["XMP2"], devices["XMP2"]))
    x_hop = rings["XMP1"].x2 + 600
    x_drop = x_hop + 800
    x_land = straps["XMN2"][1].x1 + 400
    if not x_drop + 400 < straps["XMN1"][1].x2 or not x_drop < x_land - 600:
        raise LayoutError("the gap between the switch columns is too narrow for the cross-coupled gates")
    block.paint("metal2", Box(s1.x1, s1.y1, x_hop, s1.y2))
    block.via(x_hop, s1.cy, 2, 4)
    block.paint("metal4", Box(x_hop - PAD, s1.cy - PAD, x_land + PAD, s1.cy + PAD))
    block.paint("metal4", vertical_wire(x_land, y_ac + 300, s1.cy + PAD))
    block.via(x_land, y_ac + 450, 3, 4)
    block.paint("metal2", Box(x_drop, s2.y1, s2.x2, s2.y2))
    block.paint("metal2", vertical_wire(x_drop, y_ac + 300, s2.y2))
    block.via(x_drop, y_ac + 450, 2, 3)
    extent = Box(outer_left, y_bottom, outer_right, vrec_top)
    return block, pins, extent, report


def merge(target, source, dx, dy):
    target.shapes += [(layer, box.moved(dx, dy)) for layer, box in source.shapes]
    target.labels += [(text, layer, box.moved(dx, dy)) for text, layer, box in source.labels]
    target.devices += [(name, key, Place(place.x + dx, place.y + dy, place.flip)) for name, key, place in source.devices]


def build(sizes, rules, geometry):
    """The three cells, subcells first. Returns (cells, report lines)."""
    cmp_cell = build_cmp(sizes, rules, geometry)
    bias_cell = build_bias(sizes, rules, geometry)
    devices = switch_devices(sizes, rules)
    block, block_pins, block_box, report = build_block(sizes, rules, geometry, devices)
    top = Cell("rectifier")
    top.port_order = PORTS

    # the bottom row: hold, comparator, bias, comparator, hold, each with its bottom at y = 0
    spacing = 1500
    hold = geometry[devices["XMH1"].key(rules)]
    widths = {"XMH1": hold.extent.width, "XMH2": hold.extent.width, "XC1": cmp_cell.box.width,
              "XC2": cmp_cell.box.width, "XB": bias_cell.box.width}
    order = ["XMH1", "XC1", "XB", "XC2", "XMH2"]
    cells_top = max(cmp_cell.box.y2, bias_cell.box.y2, hold.extent.height)
    below = []
    x = 0
    for name in order:
        if name.startswith("XMH"):
            mos = devices[name]
            place = Place(x - hold.extent.x1, -hold.extent.y1)
            top.devices.append((name, mos.key(rules), place))
            pins = draw_mos(top, mos, hold, place, stub_up=hold.extent.y2, stub_down=hold.extent.y1,
                            ring=hold.ring_inner)
            # its body: a tie at the ring's top left corner
            x_tie, y_tie = place.x + hold.ring_left_x, place.y_of(hold.ring_top_y)
            top.via(x_tie, y_tie, 1, 3, tall=False)
            top.paint("metal3", vertical_wire(x_tie, y_tie, place.y_of(hold.extent.y2)))
            below += pins + [Pin("vss", x_tie, place.y_of(hold.extent.y2), "up", WIRE)]
        else:
            cell = cmp_cell if name.startswith("XC") else bias_cell
            x_cell = x - cell.box.x1
            top.cells.append((name, cell, x_cell, 0))
            rename = {"in": "ac1", "gate": "gn1"} if name == "XC1" else {"in": "ac2", "gate": "gn2"}
            below += [Pin(rename.get(net, net), pin.x + x_cell, pin.y, "up", pin.width) for net, pin in cell.ports.items()]
        x += widths[name] + spacing
    row_width = x - spacing
    for pin in below:
        if pin.y < cells_top:
            top.paint("metal3", Box(pin.x - pin.width // 2, pin.y - 10, pin.x + pin.width // 2, cells_top))
    below = [dataclasses.replace(pin, y=cells_top) for pin in below]

    # the channel between the row and the switch block, which sits above it, centred
    channel = Channel(rules, [], below, ["pb", "vcmp", "vss", "ac1", "gn1", "ac2", "gn2"])
    dx = (row_width - block_box.width) // 2 - block_box.x1
    dy = cells_top + channel.height - block_box.y1
    merge(top, block, dx, dy)
    channel.above = [dataclasses.replace(pin, x=pin.x + dx, y=pin.y + dy) for pin in block_pins]
    x_vcmp = min(pin.x for pin in below if pin.net == "vcmp")
    channel.draw(top, cells_top)
    y = channel.track_y("vcmp", cells_top)
    top.label("vcmp", "metal4", vertical_wire(x_vcmp, y - PAD, y + PAD))
    report.insert(0, f"current per switch path: {rules.peak:g} mA peak and {rules.rms:g} mA rms, held to the "
                     f"density of the {rules.density_source}")
    pair = pair_units(sizes)
    report.append(f"rect_cmp input pair: {' '.join(unit.name for unit in pair)}, units of {fmt(pair[0].w)} um")
    labelled = sorted(text for text, _, _ in top.labels)
    if labelled != sorted(PORTS):
        raise LayoutError(f"the top cell's labels are {labelled}, not one on each of the ports {PORTS}")
    return [cmp_cell, bias_cell, top], report


# Tcl

def device_keys(sizes, rules):
    """Every kit cell that the layout needs: {key: (gencell, params)}."""
    keys = {}
    for row in cmp_rows(sizes) + bias_rows(sizes):
        for mos in row.devices:
            keys[mos.key(rules)] = (mos.gencell, mos.kit_params(rules))
    for mos in switch_devices(sizes, rules).values():
        keys[mos.key(rules)] = (mos.gencell, mos.kit_params(rules))
    for device in resistor_bars(sizes):
        keys[resistor_key(device)] = ("sg13g2::rppd", resistor_params(device))
    return keys


def tcl_params(params):
    return "{" + " ".join(f"{key} {value}" for key, value in params.items()) + "}"


def probe_script(keys):
    lines = ["start_cell probe"]
    for index, (gencell, params) in enumerate(keys.values()):
        lines.append(f"draw_device P{index} {gencell} 0 0 0 {tcl_params(params)}")
        lines.append(f"puts \"PROBE {index} [instance list celldef P{index}]\"")
    lines.append("writeall force")
    return wrap_script("\n".join(lines))


def probe(keys, folder, pdk_root):
    """Draw each kit cell once and read its geometry back: {key: geometry}."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.mag"):
        old.unlink()
    script = folder / "probe.tcl"
    script.write_text(probe_script(keys))
    text = run_magic(script, folder, pdk_root, "probe.log")
    names = {}
    for line in text.splitlines():
        if line.startswith("PROBE "):
            _, index, name = line.split()
            names[int(index)] = name
    geometry = {}
    for index, (key, (gencell, params)) in enumerate(keys.items()):
        path = folder / f"{names.get(index, '?')}.mag"
        if not path.is_file():
            raise LayoutError(f"Magic wrote no cell for {gencell} {params}; see {folder}/probe.log")
        boxes = read_mag(path)
        geometry[key] = resistor_geometry(boxes) if gencell.endswith("rppd") else mos_geometry(boxes, gencell.split("::")[1])
    return geometry


def cell_tcl(cell, keys):
    lines = [f"start_cell {cell.name}"]
    for name, key, place in cell.devices:
        gencell, params = keys[key]
        lines.append(f"draw_device {name} {gencell} {'v' if place.flip else '0'} {um(place.x)} {um(place.y)} {tcl_params(params)}")
    for name, sub, x, y in cell.cells:
        lines.append(f"draw_cell {sub.name} {name} {um(x)} {um(y)}")
    for layer in sorted({layer for layer, _ in cell.shapes}, key=LAYER_ORDER.index):
        for shape_layer, box in cell.shapes:
            if shape_layer == layer:
                lines.append(f"draw_box {layer} {um(box.x1)} {um(box.y1)} {um(box.x2)} {um(box.y2)}")
    for text, layer, box in cell.labels:
        index = cell.port_order.index(text) + 1
        lines.append(f"draw_label {text} {layer} {um(box.x1)} {um(box.y1)} {um(box.x2)} {um(box.y2)} {index}")
    return lines


def layout_script(cells, keys):
    lines = []
    for cell in cells:
        lines += cell_tcl(cell, keys)
    lines += ["load rectifier", "select top cell", "writeall force", "gds write rectifier.gds"]
    return wrap_script("\n".join(lines))


# GDS

def add_extblock(gds, rules):
    """Magic writes rppd without EXTBlock: add it over the poly of each rppd cell, grown by Rppd.d."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    poly, ext = layout.layer(5, 0), layout.layer(111, 0)
    grow = int(round(nm(rules["rppd"]["extblock"]) / 1000 / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rppd"):
            region = db.Region(cell.shapes(poly))
            if region.is_empty():
                raise LayoutError(f"{gds}: the rppd cell {cell.name} has no poly")
            cell.shapes(ext).insert(region.bbox().enlarged(grow, grow))
            count += 1
    layout.write(str(gds))
    return count


def gds_area(gds):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("rectifier")
    if top is None:
        raise LayoutError(f"{gds} holds no cell rectifier")
    box = top.dbbox()
    return box.width() * box.height(), box


# command

def generate(sizes, out, pdk_root=None, rules_path=RULES, log=print):
    """Draw the rectifier from a sizes file or a Sizes object into the folder out. Returns the area in um2."""
    started = time.monotonic()
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    rules = Rules(rules_path)
    if not isinstance(sizes, sizes_file.Sizes):
        try:
            sizes = sizes_file.load(sizes)
        except sizes_file.SizesError as error:
            raise LayoutError(str(error)) from None
    check_sizes(sizes)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    magic_command(pdk_root)
    keys = device_keys(sizes, rules)
    geometry = probe(keys, out / "probe", pdk_root)
    cells, report = build(sizes, rules, geometry)
    script = out / "rectifier.tcl"
    script.write_text(layout_script(cells, keys))
    for old in out.glob("*.mag"):
        old.unlink()
    run_magic(script, out, pdk_root, "rectifier.log")
    gds = out / "rectifier.gds"
    if not gds.is_file() or not (out / "rectifier.mag").is_file():
        raise LayoutError(f"Magic wrote no rectifier.gds or rectifier.mag in {out}")
    bars = add_extblock(gds, rules)
    area, box = gds_area(gds)
    for line in report:
        log(line)
    log(f"EXTBlock added to {bars} rppd cell(s)")
    log(f"area_um2 = {area:.1f} ({box.width():.2f} x {box.height():.2f} um)")
    log(f"layout built in {time.monotonic() - started:.1f} s")
    return area


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ottsize.layout", description="Draw the rectifier in Magic.")
    parser.add_argument("sizes", help="the sizes file, design/rectifier.sizes.toml")
    parser.add_argument("out", help="folder for rectifier.tcl, the .mag files and rectifier.gds")
    args = parser.parse_args(argv)
    try:
        generate(args.sizes, args.out)
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
