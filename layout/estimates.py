#!/usr/bin/env python3
"""Parasitic estimates for the VARSEL core.

Extraction of the core gives capacitance only. The resistance and
inductance of the switch's source-to-ground return, the plate and feed
parasitics of the Cres plates, and the returns of the decoupling
capacitors are therefore estimated here, together with the drain-source
capacitance of the finger overlap. The result is
cells/varsel_estimates.sp, which every testbench includes at every corner.

Sources
    Everything that the switch drawing holds is measured from the
    polygons of build/gds/varsel_trsw.gds: the MOS instances and their
    gates, the source and drain strips over the active, the source and
    ANT buses, the riser vias, the Cres plates with their feeds and the
    ground bars. A decoupling return whose leaf is not drawn keeps its
    planned geometry from layout/geometry.toml. A drawn leaf is never
    replaced by the plan, so a drawn leaf without a reader of its own is
    an error.

Reading the drawing
    The MOS instances are the references to a cell whose active is
    crossed by gate poly. The source and drain strips lie between and
    beside the gates, and each strip belongs to the bus that its metal
    reaches. The buses are found from their labelled pins (src, ant) and
    take in every metal of the same width stacked on them by vias. The
    Cres plates are the MIM cells fed on TopMetal1 from the source bus,
    and each plate's ground bar is the metal that continues its bottom
    plate on the far side from the feed. Every shape read must be a
    rectangle.

Return model
    Every bar of metal is a rectangular conductor with uniform current.
    Its resistance is sheet resistance times squares (stacked metals in
    parallel) and its partial self-inductance comes from the exact
    closed form of Hoer and Love. A via array adds its per-via
    resistance divided by the count, and the inductance of a solid block
    of its height and footprint. Mutual inductance between bars is not
    counted. Where current is collected evenly along a bar (the source
    strips over the active, the source bus between the plate taps), the
    bar carries a third of its end-to-end resistance and inductance.
    Along a source strip the metal is taken stretch by stretch, each
    stretch weighted by the square of the share of the current that it
    carries. Vias on a strip whose lower metal stops short of the bus
    carry the whole strip current and are counted in series. Bus layers
    that stop short of the bus's ends are counted over its whole length.

Cres plates
    Each plate's series inductance and resistance follow the kit's RF
    MIM equations, including their skin branch, with the drawn feed
    width. Those equations hold a TopMetal1 feed of 5.6 um, so a longer
    drawn feed is refused. The cell instantiates plain cap_cmim, whose
    own 55 mohm series resistance is taken off the plate resistance here
    to avoid counting it twice. Plate capacitance uses the kit's typical
    area and perimeter densities. The plates, the source bus and the
    ground bars form one series loop that Cres resonates near 60 GHz,
    and the plate size that puts the resonance exactly at 60 GHz is
    reported as the recommended size. The plate to substrate capacitance
    of the RF MIM model is left to extraction. The ground bars are
    counted in addition to the Metal5 feed of the kit's equations.

Metal data
    Metal resistance is the kit's typical value at 27 C with the kit's
    temperature coefficient for wire resistance, so the testbench
    temperature moves it. Skin effect is counted in the plates only. On
    the bars it would raise a few milliohms at most.

Drain-source capacitance
    Every neighbouring pair of drain and source strips, and the ANT and
    source buses, is taken stretch by stretch along its facing run. In
    each stretch the metals present on both sides add a parallel-plate
    term over their thickness and gap (via layers between them weighted
    by the share of the stretch that vias fill on the sparser side), and
    the top facing metal adds the fringe over its top face by conformal
    mapping of coplanar strips.

After extraction
    The extracted netlist already holds the drain-source coupling that
    Magic finds between the finger metals. Counting it twice is not a
    safe pessimism, because the input match is tuned around the
    off-state capacitance and extra Cds detunes it. The ANT to SRC
    coupling of build/extracted/varsel_trsw.spice is therefore taken off
    the estimate, and only the remainder, never less than zero, is
    carried. The estimate counts the fringe over the top face of each
    facing pair and leaves out the one below, which is about as large,
    while layers above can shield part of the one it counts. Its
    uncertainty is therefore taken as its own fringe term either way, and
    the remainder is also written with the estimate that much low or high
    (--cds low, --cds high).
"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import gdstk
from scipy.optimize import brentq
from scipy.special import ellipk

from layers import LAYERS

ROOT = Path(__file__).resolve().parent.parent
GEOMETRY = ROOT / "layout" / "geometry.toml"
DRAWN = ROOT / "build" / "gds"
EXTRACTED = ROOT / "build" / "extracted" / "varsel_trsw.spice"
OUTPUT = ROOT / "cells" / "varsel_estimates.sp"
SWITCH = "varsel_trsw"

F_CENTER = 60e9
EPS0 = 8.8541878128e-18          # F/um
MU0_4PI = 1e-7                   # H/m

# KIT DATA
# Thickness (um) and typical sheet resistance (ohm/sq) of each metal from
# libs.tech/parasitics/itf/sg13g2_typ.itf. The same sheet values are in the
# typical section of libs.tech/magic/ihp-sg13g2-extract.tech.
METALS = {
    "Metal1": (0.42, 0.110),
    "Metal2": (0.49, 0.088),
    "Metal3": (0.49, 0.088),
    "Metal4": (0.49, 0.088),
    "Metal5": (0.49, 0.088),
    "TopMetal1": (2.0, 0.018),
    "TopMetal2": (3.0, 0.011),
}

# Height (um) and resistance per via (ohm) from the same ITF file. The ITF
# embeds each metal in the oxide listed above it, so a via is as tall as
# that oxide less the metal below.
VIAS = {
    "Via1": (0.92 - 0.42, 9.0),
    "Via2": (1.03 - 0.49, 9.0),
    "Via3": (1.03 - 0.49, 9.0),
    "Via4": (1.03 - 0.49, 9.0),
    "TopVia1": (1.34 - 0.49, 2.2),
    "TopVia2": (4.8 - 2.0, 1.1),
}

# Via size and array spacing (um) from the rule table of the kit's KLayout
# PCell library (V1_a, Vn_a, V1_b1, Vn_b1, TV1_a, TV1_b, TV2_a, TV2_b).
VIA_RULES = {
    "Via1": (0.19, 0.29),
    "Via2": (0.19, 0.29),
    "Via3": (0.19, 0.29),
    "Via4": (0.19, 0.29),
    "TopVia1": (0.42, 0.42),
    "TopVia2": (0.9, 1.06),
}

STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
         "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]

EPS_R = 4.1                      # every oxide from Metal1 to TopMetal2, ITF
METAL_TC1 = 3.53e-3              # Rparasitic in ngspice/models/resistors_mod.lib
CAP_AREA = 1.5e-15               # F/um^2, cap_carea of cap_typ in cornerCAP.lib
CAP_PERIMETER = 40e-18           # F/um, CJSW of cmim_core in capacitors_mod.lib
CMIM_SERIES_R = 0.055            # R1 inside cap_cmim, capacitors_mod.lib
KIT_FEED = 5.6                   # TopMetal1 feed of the kit's rfcmim PCell, um

EPS = 1e-4                       # um, well under the 5 nm grid
CDS_CASES = ("nominal", "low", "high")


class GeometryError(Exception):
    pass


# GEOMETRY FILE

class Geometry:
    def __init__(self, data, source):
        self.data = data
        self.source = source

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise GeometryError(f"{path}: cannot read ({error.strerror})") from None
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise GeometryError(f"{path}: not valid TOML ({error})") from None
        return cls(data, path)

    def raw(self, key):
        node = self.data
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise GeometryError(f"{self.source}: missing key '{key}'")
            node = node[part]
        return node

    def fail(self, key, value, wanted):
        raise GeometryError(f"{self.source}: '{key}' = {value!r}, expected {wanted}")

    def number(self, key, low=0.0):
        value = self.raw(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, value, "a number")
        if not math.isfinite(value) or value <= low:
            self.fail(key, value, f"a number above {low:g}")
        return float(value)

    def count(self, key, low=1):
        value = self.raw(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < low:
            self.fail(key, value, f"a whole number of at least {low}")
        return value

    def flag(self, key):
        value = self.raw(key)
        if not isinstance(value, bool):
            self.fail(key, value, "true or false")
        return value

    def names(self, key, table):
        value = self.raw(key)
        if (not isinstance(value, list) or not value
                or any(name not in table for name in value)):
            self.fail(key, value, f"a list of names from {sorted(table)}")
        return list(value)

    def counts(self, key, length):
        value = self.raw(key)
        if (not isinstance(value, list) or len(value) != length
                or any(isinstance(n, bool) or not isinstance(n, int) or n < 1 for n in value)):
            self.fail(key, value, f"a list of {length} whole numbers of at least 1")
        return list(value)

    def numbers(self, key, length):
        value = self.raw(key)
        if (not isinstance(value, list) or len(value) != length
                or any(isinstance(x, bool) or not isinstance(x, (int, float)) or x <= 0
                       for x in value)):
            self.fail(key, value, f"a list of {length} positive numbers")
        return [float(x) for x in value]


# BARS AND VIAS

@dataclass(frozen=True)
class Series:
    r: float                     # ohm
    l: float                     # H

    def __add__(self, other):
        return Series(self.r + other.r, self.l + other.l)

    def scaled(self, factor):
        return Series(self.r * factor, self.l * factor)


def _hoer_love_term(x, y, z):
    x, y, z = abs(x), abs(y), abs(z)
    rho = math.sqrt(x * x + y * y + z * z)
    if rho == 0.0:
        return 0.0
    total = 0.0
    for a, b, c in ((x, y, z), (y, x, z), (z, x, y)):
        weight = (b * b * c * c / 4 - b ** 4 / 24 - c ** 4 / 24) * a
        if weight != 0.0:
            total += weight * math.log((a + rho) / math.hypot(b, c))
    total += (x ** 4 + y ** 4 + z ** 4
              - 3 * (x * x * y * y + y * y * z * z + x * x * z * z)) * rho / 60
    if x * y * z != 0.0:
        total -= x * y * z ** 3 / 6 * math.atan(x * y / (z * rho))
        total -= x * y ** 3 * z / 6 * math.atan(x * z / (y * rho))
        total -= x ** 3 * y * z / 6 * math.atan(y * z / (x * rho))
    return total


def bar_inductance(length, width, thickness):
    """Partial self-inductance in H of a rectangular bar given in um.

    Exact closed form for a rectangular conductor with uniform current,
    from C. Hoer and C. Love, "Exact inductance equations for rectangular
    conductors with applications to more complicated geometries"
    (Journal of Research of the National Bureau of Standards, 1965),
    taken for a bar with itself.
    """
    if min(length, width, thickness) <= 0:
        raise ValueError("bar dimensions must be positive")
    a, b, l = width * 1e-6, thickness * 1e-6, length * 1e-6
    q = (-a, 0.0, a, 0.0)
    r = (-b, 0.0, b, 0.0)
    s = (-l, 0.0, l, 0.0)
    total = 0.0
    for i in range(4):
        for j in range(4):
            for k in range(4):
                sign = 1.0 if (i + j + k) % 2 == 0 else -1.0
                total += sign * _hoer_love_term(q[i], r[j], s[k])
    return MU0_4PI * total / (a * a * b * b)


def stack_span(layers):
    """Height in um from the bottom of the lowest to the top of the highest layer."""
    positions = [STACK.index(name) for name in layers]
    span = STACK[min(positions):max(positions) + 1]
    return sum(METALS[name][0] if name in METALS else VIAS[name][0] for name in span)


def sheet_resistance(layers):
    return 1.0 / sum(1.0 / METALS[name][1] for name in layers)


def bar(layers, length, width, distributed=False):
    factor = 1.0 / 3.0 if distributed else 1.0
    r = sheet_resistance(layers) * length / width
    l = bar_inductance(length, width, stack_span(layers))
    return Series(r, l).scaled(factor)


def via_capacity(level, width, depth):
    size, space = VIA_RULES[level]
    pitch = size + space
    return math.floor((width + space) / pitch) * math.floor((depth + space) / pitch)


def via_stack(levels, counts, width, depth):
    """Via arrays in series, one level above the other, over one footprint."""
    r = sum(VIAS[level][1] / n for level, n in zip(levels, counts))
    return Series(r, bar_inductance(stack_span(levels), width, depth))


# RF MIM PLATE

@dataclass(frozen=True)
class Plate:
    w: float                     # um
    l: float
    wfeed: float
    c: float                     # F
    lplate: float                # H
    lfeed: float
    lskin: float
    rmim: float                  # ohm
    rskin: float

    @property
    def lmim(self):
        """Inductance in series with the skin branch, as in the kit subcircuit."""
        return self.lplate + 2 * self.lfeed - self.lskin

    def impedance(self, frequency):
        omega = 2 * math.pi * frequency
        skin = 1j * omega * self.lskin * self.rskin / (self.rskin + 1j * omega * self.lskin)
        return 1j * omega * self.lmim + self.rmim + skin


def check_plate(w, l, wfeed):
    if not 7.0 <= w <= 75.0 or not 7.0 <= l <= 75.0:
        raise GeometryError(f"plate w = {w:g} um, l = {l:g} um: the RF MIM equations "
                            "hold from 7 to 75 um")
    if not 1.0 <= wfeed <= min(30.0, w - 1.2) + EPS:
        raise GeometryError(f"plate wfeed = {wfeed:g} um: the RF MIM equations hold "
                            f"from 1 um to {min(30.0, w - 1.2):g} um for w = {w:g} um")


def rf_plate(w, l, wfeed):
    """One MIM plate with its two feeds, dimensions in um.

    The equations are those of the subcircuit cap_rfcmim in the kit's
    ngspice/models/capacitors_mod.lib, retyped with lengths in um.
    """
    check_plate(w, l, wfeed)
    lplate = (0.353158 * l + 0.485684 * l / w) * 1e-12
    lfeed = (6.03468 + 0.0814268 * w - 0.821243 * math.log(wfeed) / math.log(1.55)) * 1e-12
    lskin = 1.18545e-12 + 6.95462e-14 * l
    rmim = (0.0463973 + 0.00219577 * l / w + 0.961292 / wfeed + 0.00307712 * l
            + 0.000217076 * l * l / w)
    rskin = 0.154618 + 0.00702016 * l
    c = CAP_AREA * w * l + CAP_PERIMETER * 2 * (w + l)
    return Plate(w, l, wfeed, c, lplate, lfeed, lskin, rmim, rskin)


def widest_feed(side):
    return min(30.0, side - 1.2)


# FACING CAPACITANCE

def coplanar_fringe(gap, width):
    """Fringe capacitance per um over one face of two coplanar strips.

    Conformal mapping of coplanar strips in a uniform dielectric, as given
    by Gupta, Garg, Bahl and Bhartia in "Microstrip Lines and Slotlines".
    width is the two strips together. In an alternating finger row each
    finger lends half its width to either neighbour, so half of each
    finger is passed.
    """
    k = gap / (gap + width)
    return EPS_R * EPS0 * ellipk(1 - k * k) / ellipk(k * k) / 2


@dataclass(frozen=True)
class Face:
    gap: float                   # um
    width: float                 # both sides together, um
    fill: float = 1.0            # share of the stretch filled by vias

    def __post_init__(self):
        if self.gap <= 0:
            raise GeometryError(f"facing conductors {self.gap:g} um apart")


@dataclass(frozen=True)
class Coupling:
    plate: float = 0.0           # F
    fringe: float = 0.0

    @property
    def total(self):
        return self.plate + self.fringe

    def __add__(self, other):
        return Coupling(self.plate + other.plate, self.fringe + other.fringe)


def stretch_capacitance(faces, run):
    """Coupling over a stretch where every layer named in faces is on both sides."""
    metals = [STACK.index(name) for name in faces if name in METALS]
    if not metals:
        return Coupling()
    height_over_gap = 0.0
    for name in STACK[min(metals):max(metals) + 1]:
        if name in faces:
            height = METALS[name][0] if name in METALS else VIAS[name][0] * faces[name].fill
            height_over_gap += height / faces[name].gap
    top = faces[STACK[max(metals)]]
    return Coupling(EPS_R * EPS0 * height_over_gap * run,
                    coplanar_fringe(top.gap, top.width) * run)


# Conductors are {layer: [Box]}, with the run along the first pair of coordinates.
@dataclass(frozen=True)
class Box:
    along0: float
    along1: float
    across0: float
    across1: float


def covering(boxes, low, high):
    """Across extent of the boxes that cover the stretch from low to high, or None."""
    spanning = [b for b in boxes if b.along0 <= low + EPS and b.along1 >= high - EPS]
    if not spanning:
        return None
    return min(b.across0 for b in spanning), max(b.across1 for b in spanning)


def filled(boxes, low, high):
    """Share of the stretch from low to high that the boxes fill, and their across extent."""
    parts = sorted(((max(b.along0, low), min(b.along1, high), b) for b in boxes
                    if b.along1 > low + EPS and b.along0 < high - EPS), key=lambda p: p[:2])
    if not parts:
        return 0.0, None
    length, end = 0.0, low
    for start, stop, _ in parts:
        if stop > end:
            length += stop - max(start, end)
            end = stop
    extent = min(p[2].across0 for p in parts), max(p[2].across1 for p in parts)
    return length / (high - low), extent


def pair_capacitance(lower, upper, share, runs=None):
    """Coupling of two conductors side by side, lower on the side of smaller across.

    share is the part of each conductor's width that faces the other. The
    facing run of every metal is added into runs when it is given.
    """
    cuts = sorted({edge for conductor in (lower, upper) for name, boxes in conductor.items()
                   if name in METALS for b in boxes for edge in (b.along0, b.along1)})
    total = Coupling()
    for low, high in zip(cuts, cuts[1:]):
        if high - low < EPS:
            continue
        faces = {}
        for name in STACK:
            if name in METALS:
                first = covering(lower.get(name, []), low, high)
                second = covering(upper.get(name, []), low, high)
                if first and second:
                    width = share * (first[1] - first[0] + second[1] - second[0])
                    faces[name] = Face(second[0] - first[1], width)
                    if runs is not None:
                        runs[name] = runs.get(name, 0.0) + high - low
            else:
                fill_first, first = filled(lower.get(name, []), low, high)
                fill_second, second = filled(upper.get(name, []), low, high)
                if first and second:
                    width = share * (first[1] - first[0] + second[1] - second[0])
                    faces[name] = Face(second[0] - first[1], width, min(fill_first, fill_second))
        total = total + stretch_capacitance(faces, high - low)
    return total


# READING THE DRAWING

def rectangles(polygons, where):
    boxes = []
    for polygon in polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
            raise GeometryError(f"{where}: a polygon at ({x0:g}, {y0:g}) on layer "
                                f"{polygon.layer}/{polygon.datatype} is not a rectangle")
        boxes.append((x0, y0, x1, y1))
    return boxes


def overlap(a, b):
    return a[0] < b[2] - EPS and b[0] < a[2] - EPS and a[1] < b[3] - EPS and b[1] < a[3] - EPS


def touch(a, b):
    return a[0] <= b[2] + EPS and b[0] <= a[2] + EPS and a[1] <= b[3] + EPS and b[1] <= a[3] + EPS


def inside(a, b):
    return a[0] >= b[0] - EPS and a[1] >= b[1] - EPS and a[2] <= b[2] + EPS and a[3] <= b[3] + EPS


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def uniform_pitch(positions, what, where):
    steps = [b - a for a, b in zip(positions, positions[1:])]
    if not steps:
        raise GeometryError(f"{where}: only one {what}, so no pitch")
    if max(steps) - min(steps) > 2 * EPS:
        raise GeometryError(f"{where}: {what} are not at one pitch "
                            f"({min(steps):g} to {max(steps):g} um)")
    return sum(steps) / len(steps)


class Layout:
    """The flattened rectangles of one drawn leaf."""

    def __init__(self, path, cell):
        self.path = Path(path)
        if not self.path.is_file():
            raise GeometryError(f"{self.path}: no such GDS; make layout draws it")
        try:
            library = gdstk.read_gds(str(self.path))
        except OSError as error:
            raise GeometryError(f"{self.path}: not a readable GDS ({error})") from None
        cells = {c.name: c for c in library.cells}
        if cell not in cells:
            raise GeometryError(f"{self.path}: no cell {cell} (cells: "
                                f"{', '.join(sorted(cells)) or 'none'})")
        self.top = cells[cell]
        self.where = f"{self.path.name}:{cell}"
        self.cache = {}

    def boxes(self, name):
        if name not in self.cache:
            layer, datatype = LAYERS[name]
            polygons = self.top.get_polygons(layer=layer, datatype=datatype)
            self.cache[name] = rectangles(polygons, self.where)
        return self.cache[name]

    def label(self, text):
        found = [label for label in self.top.get_labels(depth=0) if label.text.lower() == text]
        if len(found) != 1:
            raise GeometryError(f"{self.where}: {len(found)} labels '{text}' in the top cell, "
                                "expected one")
        label = found[0]
        names = [name for name, (layer, _) in LAYERS.items()
                 if layer == label.layer and name in METALS]
        if not names:
            raise GeometryError(f"{self.where}: label '{text}' is not on a metal")
        return names[0], label.origin

    def references(self, layer_names):
        """References in the top cell to cells that hold every one of the layers."""
        found = []
        for reference in self.top.references:
            cell = reference.cell
            if all(cell.get_polygons(layer=LAYERS[n][0], datatype=LAYERS[n][1])
                   for n in layer_names):
                found.append(reference)
        return found


def reference_boxes(reference, name, where):
    layer, datatype = LAYERS[name]
    return rectangles(reference.get_polygons(layer=layer, datatype=datatype), where)


def via_between(lower, upper):
    index = STACK.index(lower)
    if STACK.index(upper) != index + 2:
        raise GeometryError(f"{lower} and {upper} are not neighbours in the stack")
    return STACK[index + 1]


def stacked_layers(layout, name, footprint, same_across):
    """Metals stacked on one footprint and joined to it by vias, and those vias."""
    def matching(metal):
        return [box for box in layout.boxes(metal)
                if overlap(box, footprint)
                and (not same_across or (abs(box[1] - footprint[1]) < EPS
                                         and abs(box[3] - footprint[3]) < EPS))
                and (same_across or inside(footprint, box))]

    layers = {name: matching(name)}
    vias = {}
    metals = [m for m in STACK if m in METALS]
    start = metals.index(name)
    for direction in (1, -1):
        index = start
        while 0 <= index + direction < len(metals):
            near, far = metals[index], metals[index + direction]
            boxes = matching(far)
            if not boxes:
                break
            level = via_between(*sorted((near, far), key=STACK.index))
            joined = [v for v in layout.boxes(level)
                      if any(inside(v, a) for a in layers[near])
                      and any(inside(v, b) for b in boxes)]
            if not joined:
                break
            layers[far] = boxes
            vias[level] = joined
            index += direction
    return {m: layers[m] for m in STACK if m in layers}, {v: vias[v] for v in STACK if v in vias}


@dataclass
class Bus:
    layers: dict                 # metal -> [(x0, y0, x1, y1)]
    vias: dict                   # via level -> [(x0, y0, x1, y1)] joining its metals
    y0: float
    y1: float

    @property
    def width(self):
        return self.y1 - self.y0

    @property
    def length(self):
        return max(max(b[2] for b in boxes) - min(b[0] for b in boxes)
                   for boxes in self.layers.values())

    def conductor(self):
        return {name: [Box(b[0], b[2], b[1], b[3]) for b in boxes]
                for name, boxes in {**self.layers, **self.vias}.items()}


def labelled_box(layout, net):
    """The metal of a port label and its largest rectangle under the label."""
    metal, (x, y) = layout.label(net)
    found = [box for box in layout.boxes(metal)
             if box[0] - EPS <= x <= box[2] + EPS and box[1] - EPS <= y <= box[3] + EPS]
    if not found:
        raise GeometryError(f"{layout.where}: no {metal} under the label '{net}'")
    return metal, max(found, key=area)


def read_bus(layout, net):
    metal, footprint = labelled_box(layout, net)
    if footprint[2] - footprint[0] < footprint[3] - footprint[1]:
        raise GeometryError(f"{layout.where}: the {net} bus must run along x")
    layers, vias = stacked_layers(layout, metal, footprint, same_across=True)
    return Bus(layers, vias, footprint[1], footprint[3])


@dataclass
class Strip:
    net: str
    x: float
    shapes: dict                 # layer -> [Box], run along y, clipped to the window


def strip_shapes(layout, x, low, high):
    shapes = {}
    for name in STACK:
        boxes = [Box(max(b[1], low), min(b[3], high), b[0], b[2]) for b in layout.boxes(name)
                 if b[0] - EPS <= x <= b[2] + EPS and b[1] < high - EPS and b[3] > low + EPS]
        if boxes:
            shapes[name] = boxes
    return shapes


def strip_net(layout, x, active, buses):
    nets = set()
    for net, bus in buses.items():
        for name, boxes in bus.layers.items():
            for box in layout.boxes(name):
                if (box[0] - EPS <= x <= box[2] + EPS and box[1] < active[3] - EPS
                        and box[3] > active[1] + EPS
                        and any(touch(box, b) for b in boxes)):
                    nets.add(net)
    if len(nets) != 1:
        raise GeometryError(f"{layout.where}: the strip at x = {x:g} um reaches "
                            f"{' and '.join(sorted(nets)) or 'neither bus'}")
    return nets.pop()


@dataclass
class GroundBar:
    layers: list
    width: float
    length: float                # beyond the bottom plate
    vias: dict                   # via level -> count


@dataclass
class SwitchDrawing:
    where: str
    instances: int
    instance_pitch: float
    fingers: int
    finger_pitch: float
    gate_length: float
    active: tuple                # x0, y0, x1, y1 of the first instance
    mirrored: bool
    strips: list                 # every strip of the row, left to right
    source_bus: Bus
    ant_bus: Bus
    riser: dict                  # via level -> count under the source bus
    riser_length: float
    plates: list                 # MIM boxes of Cres, left to right
    plate_pitch: float
    feed_width: float
    feed_length: float
    bars: list


def read_switch(layout):
    where = layout.where

    # MOS ROW
    references = layout.references(["Activ", "GatPoly"])
    if not references:
        raise GeometryError(f"{where}: no MOS instance (a cell with Activ and GatPoly)")
    if len({reference.cell.name for reference in references}) != 1:
        raise GeometryError(f"{where}: MOS instances of more than one cell")
    rows = []
    for reference in references:
        active = max(reference_boxes(reference, "Activ", where), key=area)
        gates = sorted(g for g in reference_boxes(reference, "GatPoly", where)
                       if g[1] <= active[1] + EPS and g[3] >= active[3] - EPS
                       and g[0] > active[0] and g[2] < active[2])
        if not gates:
            raise GeometryError(f"{where}: no gate crosses the active at ({active[0]:g}, "
                                f"{active[1]:g}) along y")
        rows.append((active, gates, reference))
    rows.sort(key=lambda row: row[0][0])
    fingers = len(rows[0][1])
    if any(len(gates) != fingers for _, gates, _ in rows):
        raise GeometryError(f"{where}: instances with different numbers of gates")
    if any(abs(active[1] - rows[0][0][1]) > EPS for active, _, _ in rows):
        raise GeometryError(f"{where}: the MOS instances are not in one row along x")
    instance_pitch = uniform_pitch([active[0] for active, _, _ in rows], "MOS instances", where)
    gates = rows[0][1]
    gate_length = gates[0][2] - gates[0][0]
    finger_pitch = (uniform_pitch([g[0] for g in gates], "gates", where) if fingers > 1
                    else 2 * gate_length)
    mirrored = any(r.x_reflection or abs(math.sin(r.rotation / 2)) > 1e-9 for _, _, r in rows)

    # BUSES
    buses = {"src": read_bus(layout, "src"), "ant": read_bus(layout, "ant")}
    source_bus = buses["src"]
    active = rows[0][0]
    below = source_bus.y1 <= active[1] + EPS
    if not below and source_bus.y0 < active[3] - EPS:
        raise GeometryError(f"{where}: the source bus crosses the active")

    # STRIPS
    strips = []
    for row_active, row_gates, _ in rows:
        space = finger_pitch - gate_length
        first = row_gates[0][0] - space / 2
        for index in range(fingers + 1):
            x = first + index * finger_pitch
            net = strip_net(layout, x, row_active, buses)
            if net == "src":
                low, high = ((source_bus.y1, row_active[3]) if below
                             else (row_active[1], source_bus.y0))
            else:
                low, high = row_active[1], row_active[3]
            shapes = strip_shapes(layout, x, low, high)
            if not any(name in METALS for name in shapes):
                raise GeometryError(f"{where}: no metal on the strip at x = {x:g} um")
            strips.append(Strip(net, x, shapes))

    # RISER UNDER THE SOURCE BUS
    riser = {level: len(vias) for level, vias in source_bus.vias.items()}
    if not riser:
        raise GeometryError(f"{where}: the source bus has no vias to a second metal")
    everything = [v for vias in source_bus.vias.values() for v in vias]
    riser_length = max(v[2] for v in everything) - min(v[0] for v in everything)

    # CRES PLATES AND FEEDS
    bus_top_metal = list(source_bus.layers)[-1]
    plates, feeds, bottoms = [], [], []
    for reference in layout.references(["MIM"]):
        mim = max(reference_boxes(reference, "MIM", where), key=area)
        bus_boxes = source_bus.layers[bus_top_metal]
        for box in layout.boxes(bus_top_metal):
            if (box not in bus_boxes and overlap(box, mim) and not inside(box, mim)
                    and any(touch(box, b) for b in bus_boxes)):
                break
        else:
            continue
        if mim[3] > source_bus.y0 + EPS:
            raise GeometryError(f"{where}: a Cres plate at x = {mim[0]:g} um is not below "
                                "the source bus")
        plates.append(mim)
        feeds.append((box[2] - box[0], source_bus.y0 - mim[3]))
        bottoms.append(max(reference_boxes(reference, "Metal5", where), key=area))
    if not plates:
        raise GeometryError(f"{where}: no MIM plate is fed from the source bus")
    order = sorted(range(len(plates)), key=lambda k: plates[k][0])
    plates = [plates[k] for k in order]
    feeds = [feeds[k] for k in order]
    bottoms = [bottoms[k] for k in order]
    for name, values in (("plate sizes", [(p[2] - p[0], p[3] - p[1]) for p in plates]),
                         ("feeds", feeds)):
        if any(abs(a - b) > EPS for value in values for a, b in zip(value, values[0])):
            raise GeometryError(f"{where}: the Cres {name} differ")
    plate_pitch = (uniform_pitch([p[0] for p in plates], "Cres plates", where)
                   if len(plates) > 1 else 0.0)

    # GROUND BARS
    bars = []
    for bottom in bottoms:
        found = [box for box in layout.boxes("Metal5")
                 if overlap(box, bottom) and box[1] < bottom[1] - EPS and box[3] <= bottom[3]]
        if not found:
            raise GeometryError(f"{where}: no ground bar below the plate at x = "
                                f"{bottom[0]:g} um")
        footprint = min(found, key=lambda box: box[1])
        layers, vias = stacked_layers(layout, "Metal5", footprint, same_across=False)
        bars.append(GroundBar(list(layers), footprint[2] - footprint[0],
                              bottom[1] - footprint[1],
                              {level: len(v) for level, v in vias.items()}))

    return SwitchDrawing(where, len(rows), instance_pitch, fingers, finger_pitch,
                         gate_length, active, mirrored, strips, source_bus, buses["ant"],
                         riser, riser_length, plates, plate_pitch, feeds[0][0], feeds[0][1],
                         bars)


# SWITCH RETURN

def loop_impedance(plates, plate, ret, frequency):
    """Series loop of Cres, its plates and feeds, and the shared return."""
    omega = 2 * math.pi * frequency
    return (ret.r + 1j * omega * ret.l + plate.impedance(frequency) / plates
            + 1 / (1j * omega * plates * plate.c))


def loop_resonance(impedance, low=1e9, high=300e9):
    def reactance(frequency):
        return impedance(frequency).imag
    if reactance(low) >= 0 or reactance(high) <= 0:
        raise GeometryError("the return loop has no series resonance between "
                            f"{low / 1e9:g} and {high / 1e9:g} GHz")
    return brentq(reactance, low, high, xtol=1e3)


def recommend_plate(plates, ret):
    """Side of a square plate with the widest feed that puts the loop at 60 GHz."""
    def reactance(side):
        plate = rf_plate(side, side, widest_feed(side))
        return loop_impedance(plates, plate, ret, F_CENTER).imag
    if reactance(7.0) * reactance(75.0) > 0:
        raise GeometryError("no square plate from 7 to 75 um resonates the loop at 60 GHz")
    return brentq(reactance, 7.0, 75.0, xtol=1e-4)


def carried(low, high, active, below):
    """Integral over low..high of the squared share of a strip's current.

    Current is collected evenly over the active and leaves at the bus end.
    """
    a0, a1 = active
    height = a1 - a0

    def share(y):
        u = (a1 - y) / height if below else (y - a0) / height
        return min(1.0, max(0.0, u))

    # full current between the active and the bus, cubic falloff over the active
    outside = max(0.0, min(high, a0) - low) if below else max(0.0, high - max(low, a1))
    p, q = max(low, a0), min(high, a1)
    within = height / 3 * abs(share(p) ** 3 - share(q) ** 3) if q > p else 0.0
    return outside + within


def source_strip(strip, active, bus_edge, below, where):
    """Resistance, carried length and series vias of one source strip."""
    metal = {name: boxes for name, boxes in strip.shapes.items() if name in METALS}
    cuts = sorted({edge for boxes in metal.values() for b in boxes
                   for edge in (b.along0, b.along1)})
    start, end = (bus_edge, active[1]) if below else (active[0], bus_edge)
    if cuts[0] > start + EPS or cuts[-1] < end - EPS:
        raise GeometryError(f"{where}: the source strip at x = {strip.x:g} um does not run "
                            "from the bus to the far end of the active")
    r = length = 0.0
    for low, high in zip(cuts, cuts[1:]):
        if high - low < EPS:
            continue
        conductance = 0.0
        for name, boxes in metal.items():
            extent = covering(boxes, low, high)
            if extent:
                conductance += (extent[1] - extent[0]) / METALS[name][1]
        if conductance == 0.0:
            raise GeometryError(f"{where}: the source strip at x = {strip.x:g} um has no "
                                f"metal from y = {low:g} to {high:g} um")
        weight = carried(low, high, active, below)
        r += weight / conductance
        length += weight

    # vias whose lower metal stops short of the bus carry the whole strip current
    series = {}
    for name, boxes in strip.shapes.items():
        if name in VIAS:
            lower = STACK[STACK.index(name) - 1]
            reaches = any(abs((b.along0 if below else b.along1) - bus_edge) < EPS
                          for b in metal.get(lower, []))
            if not reaches:
                series[name] = boxes
    return r, length, series


@dataclass
class SwitchEstimate:
    drawing: SwitchDrawing
    plates: int
    plate: Plate
    ret: Series
    parts: dict
    cds_fingers: Coupling
    cds_buses: Coupling
    pairs: int
    widths: dict                 # strip metal -> widths drawn over the active, um
    facing: dict                 # strip metal -> facing run of drain and source, um a pair

    @property
    def cds(self):
        return (self.cds_fingers + self.cds_buses).total

    @property
    def cds_fringe(self):
        return self.cds_fingers.fringe + self.cds_buses.fringe

    @property
    def cres(self):
        return self.plates * self.plate.c

    def loop_impedance(self, frequency):
        return loop_impedance(self.plates, self.plate, self.ret, frequency)

    def resonance(self):
        return loop_resonance(self.loop_impedance)

    def recommended(self):
        return recommend_plate(self.plates, self.ret)


def switch_estimate(drawing):
    d = drawing
    row = d.instances * d.instance_pitch
    active = (d.active[1], d.active[3])
    bus = d.source_bus
    below = bus.y1 <= active[0] + EPS
    bus_edge = bus.y1 if below else bus.y0

    # drain-source coupling
    cds_fingers, pairs, runs = Coupling(), 0, {}
    for left, right in zip(d.strips, d.strips[1:]):
        if left.net != right.net:
            cds_fingers = cds_fingers + pair_capacitance(left.shapes, right.shapes, 0.5, runs)
            pairs += 1
    widths = {}
    for strip in d.strips:
        for name, boxes in strip.shapes.items():
            if name in METALS:
                widths.setdefault(name, set()).update(round(b.across1 - b.across0, 4)
                                                      for b in boxes)
    lower, upper = sorted((d.source_bus, d.ant_bus), key=lambda b: b.y0)
    cds_buses = pair_capacitance(lower.conductor(), upper.conductor(), 1.0)

    # source strips and their vias
    parts = {}
    sources = [strip for strip in d.strips if strip.net == "src"]
    conductance, lengths, vias = 0.0, [], {}
    for strip in sources:
        r, length, series = source_strip(strip, active, bus_edge, below, d.where)
        conductance += 1.0 / r
        lengths.append(length)
        for level, boxes in series.items():
            vias.setdefault(level, []).extend(boxes)
    finger_layers = sorted({name for strip in sources for name in strip.shapes if name in METALS},
                           key=STACK.index)
    length = sum(lengths) / len(lengths)
    # Closely packed strips in parallel act as one sheet for inductance.
    parts["source strips"] = Series(1.0 / conductance,
                                    bar_inductance(length, row, stack_span(finger_layers)))
    if vias:
        levels = list(vias)
        extent = max(b.along1 for boxes in vias.values() for b in boxes) - min(
            b.along0 for boxes in vias.values() for b in boxes)
        parts["source strip vias"] = via_stack(levels, [len(vias[v]) for v in levels],
                                               row, extent)

    # The bus is tapped at the centre of every plate.
    plates = len(d.plates)
    mim = d.plates[0]
    plate = rf_plate(mim[2] - mim[0], mim[3] - mim[1], d.feed_width)
    if d.feed_length > KIT_FEED + EPS:
        raise GeometryError(f"{d.where}: Cres feeds of {d.feed_length:g} um are longer than "
                            f"the {KIT_FEED:g} um that the RF MIM equations hold")
    segment = bar(list(bus.layers), bus.length / (2 * plates), bus.width, distributed=True)
    parts["source bus"] = segment.scaled(1.0 / (2 * plates))

    levels = list(d.riser)
    parts["source riser"] = via_stack(levels, [d.riser[v] for v in levels],
                                      d.riser_length, bus.width)

    # ground bars in parallel
    inverse_r = inverse_l = 0.0
    for ground in d.bars:
        part = bar(ground.layers, ground.length, ground.width)
        inverse_r += 1.0 / part.r
        inverse_l += 1.0 / part.l
    parts["ground bars"] = Series(1.0 / inverse_r, 1.0 / inverse_l)

    ret = Series(0.0, 0.0)
    for part in parts.values():
        ret = ret + part
    facing = {name: runs.get(name, 0.0) / max(pairs, 1) for name in widths}
    return SwitchEstimate(d, plates, plate, ret, parts, cds_fingers, cds_buses, pairs,
                          widths, facing)


# EXTRACTED COUPLING

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


def spice_number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def extracted_coupling(path, first="ant", second="src", cell=SWITCH):
    """Sum of every capacitor between two nets of one subcircuit of an extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise GeometryError(f"{path}: cannot read ({error.strerror}); signoff extract "
                            f"signoff/varsel_core.toml {cell} writes it") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    total, count, found, within = 0.0, 0, False, False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            found = within = True
        elif keyword == ".ends":
            within = False
        elif within and keyword.startswith("c") and len(fields) >= 4:
            if {fields[1].lower(), fields[2].lower()} != {first, second}:
                continue
            value = fields[3].split("=", 1)[-1]
            try:
                total += spice_number(value)
            except ValueError:
                raise GeometryError(f"{path}: {fields[0]} has no readable value "
                                    f"({fields[3]!r})") from None
            count += 1
    if not found:
        raise GeometryError(f"{path}: no subcircuit {cell}")
    if not count:
        raise GeometryError(f"{path}: no capacitor between {first} and {second} in {cell}")
    return total


@dataclass(frozen=True)
class CdsBudget:
    estimate: float              # F
    fringe: float                # top-face fringe within the estimate
    extracted: float

    def remainder(self, case="nominal"):
        """Cds left to carry once the extracted coupling is taken off, never below zero.

        The estimate leaves out the fringe below the strips, as large as the one
        it counts over their top face, and it may overstate the top-face fringe
        that layers above shield, so low and high move it by that fringe.
        """
        shift = {"nominal": 0.0, "low": -self.fringe, "high": self.fringe}[case]
        return max(0.0, self.estimate + shift - self.extracted)


# DECOUPLING RETURNS

@dataclass
class Decoupling:
    name: str
    plates: int
    plate: Plate
    metal: Series                # bar and vias, all plates together

    @property
    def c(self):
        return self.plates * self.plate.c

    def impedance(self, frequency):
        """Return as carried, without the series resistance inside cap_cmim."""
        omega = 2 * math.pi * frequency
        branch = (self.plate.impedance(frequency) - CMIM_SERIES_R) / self.plates
        return branch + self.metal.r + 1j * omega * self.metal.l


def read_plate(geometry, key):
    w, l = geometry.number(f"{key}.w"), geometry.number(f"{key}.l")
    wfeed = geometry.number(f"{key}.wfeed")
    try:
        return rf_plate(w, l, wfeed)
    except GeometryError as error:
        raise GeometryError(f"{geometry.source}: {key}: {error}") from None


def check_vias(geometry, key, levels, counts, width, depth):
    for level, n in zip(levels, counts):
        room = via_capacity(level, width, depth)
        if n > room:
            raise GeometryError(f"{geometry.source}: {key}: {n} {level} do not fit in "
                                f"{width:g} x {depth:g} um ({room} at most)")


def planned_decoupling(geometry, name):
    g = geometry
    key = f"decoupling.{name}"
    plates = g.count(f"{key}.plates")
    plate = read_plate(g, key)
    metal = bar(g.names(f"{key}.bar.layers", METALS), g.number(f"{key}.bar.length"),
                g.number(f"{key}.bar.width"))
    levels = g.names(f"{key}.vias.levels", VIAS)
    counts = g.counts(f"{key}.vias.counts", len(levels))
    width, depth = g.numbers(f"{key}.vias.footprint", 2)
    check_vias(g, f"{key}.vias", levels, counts, width, depth)
    metal = metal + via_stack(levels, counts, width, depth)
    return Decoupling(name, plates, plate, metal.scaled(1.0 / plates))


def feed_width(layout, mim):
    """Width of the TopMetal1 feed that leaves a MIM plate, across its run."""
    feeds = [box for box in layout.boxes("TopMetal1") if overlap(box, mim) and not inside(box, mim)]
    if len(feeds) != 1:
        raise GeometryError(f"{layout.where}: {len(feeds)} TopMetal1 feeds leave the plate at "
                            f"({mim[0]:g}, {mim[1]:g}), expected one")
    box = feeds[0]
    along_y = box[1] < mim[1] - EPS or box[3] > mim[3] + EPS
    return box[2] - box[0] if along_y else box[3] - box[1]


def read_decoupling(layout, pin, name):
    """A decoupling return drawn as a Metal5 bar from the bottom plates down a via stack to pin."""
    where = layout.where
    metal, footprint = labelled_box(layout, pin)
    layers, vias = stacked_layers(layout, metal, footprint, same_across=False)
    if "Metal5" not in layers:
        raise GeometryError(f"{where}: the '{pin}' stack does not reach Metal5")
    bar_box = max(layers["Metal5"], key=area)

    # plates whose bottom plate the bar touches
    plates, bars = [], []
    for reference in layout.references(["MIM"]):
        bottom = max(reference_boxes(reference, "Metal5", where), key=area)
        if not overlap(bottom, bar_box):
            continue
        mim = max(reference_boxes(reference, "MIM", where), key=area)
        # the bar runs from the bottom plate's edge to the far side of the stack
        if footprint[1] >= bottom[3] - EPS:
            bars.append((bar_box[3] - bottom[3], bar_box[2] - bar_box[0]))
        elif footprint[3] <= bottom[1] + EPS:
            bars.append((bottom[1] - bar_box[1], bar_box[2] - bar_box[0]))
        elif footprint[0] >= bottom[2] - EPS:
            bars.append((bar_box[2] - bottom[2], bar_box[3] - bar_box[1]))
        elif footprint[2] <= bottom[0] + EPS:
            bars.append((bottom[0] - bar_box[0], bar_box[3] - bar_box[1]))
        else:
            raise GeometryError(f"{where}: the '{pin}' stack lies over its plate")
        plates.append(rf_plate(mim[2] - mim[0], mim[3] - mim[1], feed_width(layout, mim)))
    if not plates:
        raise GeometryError(f"{where}: no MIM plate on the '{pin}' bar")
    if any(abs(p.w - plates[0].w) > EPS or abs(p.l - plates[0].l) > EPS for p in plates):
        raise GeometryError(f"{where}: the plates on the '{pin}' bar differ")

    levels = [level for level in STACK if level in vias]
    counts = [len(vias[level]) for level in levels]
    width, depth = footprint[2] - footprint[0], footprint[3] - footprint[1]
    length, bar_width = max(bars)
    metal_return = bar(["Metal5"], length, bar_width)
    metal_return = metal_return + via_stack(levels, counts, width, depth)
    return Decoupling(name, len(plates), plates[0], metal_return.scaled(1.0 / len(plates)))


def read_cas1(layout):
    return read_decoupling(layout, "dec", "cas1")


# Each decoupling return, the leaf that will hold it, and the reader of that
# leaf's drawing. A leaf drawn without a reader stops the script, because the
# plan must not stand in for a drawn part.
DECOUPLING = {
    "cas1": ("varsel_lna1", read_cas1),
    "cas2": (None, None),
    "vcc": (None, None),
}


def decoupling_estimate(name, geometry, drawn):
    leaf, reader = DECOUPLING[name]
    path = drawn / f"{leaf}.gds" if leaf else None
    if path is None or not path.exists():
        return planned_decoupling(geometry, name), relative(geometry.source)
    if reader is None:
        raise GeometryError(f"{path} is drawn, but no reader of its {name} decoupling "
                            "is written")
    return reader(Layout(path, leaf)), relative(path)


# NETLIST

def spice(value, unit=""):
    prefixes = {"f": 1e-15, "p": 1e-12}
    if unit:
        return f"{value / prefixes[unit]:.6g}{unit}"
    return f"{value:.6g}"


def at_center(impedance):
    z = impedance(F_CENTER)
    return z.real, z.imag / (2 * math.pi * F_CENTER)


def relative(path):
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return Path(path).name


def netlist(switch, budget, case, decouplings, sources):
    d = switch.drawing
    plate = switch.plate
    plate_r60, plate_l60 = at_center(plate.impedance)
    loop = switch.loop_impedance(F_CENTER)
    side = switch.recommended()
    cds = budget.remainder(case)
    files = ", ".join(dict.fromkeys(sources.values()))
    lines = [f"* generated by layout/estimates.py from {files}; do not edit"]
    if case != "nominal":
        lines.append(f"* Cds at the {case} end of its uncertainty, for S11 only")
    lines += [
        "* Parasitic estimates, typical metal at 27 C.",
        f"* Switch return, Cres plates and Cds from the drawing {sources['switch']}.",
    ]
    for name, _ in decouplings:
        lines.append(f"* {name} return from {sources[name]}.")
    bars = d.bars[0]
    lines += [
        f"* {d.instances} MOS instances at {d.instance_pitch:.2f} um, {d.fingers} gates at "
        f"{d.finger_pitch:.2f} um, {'mirrored' if d.mirrored else 'not mirrored'}; source bus "
        f"{', '.join(d.source_bus.layers)}, {d.source_bus.width:.2f} um by "
        f"{d.source_bus.length:.2f} um; riser "
        + ", ".join(f"{n} {v}" for v, n in d.riser.items()),
        "* strips " + ", ".join(
            f"{name} {' and '.join(f'{w:.2f}' for w in sorted(switch.widths[name]))} um wide, "
            f"facing over {switch.facing[name]:.2f} um" for name in switch.widths)
        + " a pair",
        f"* feeds {d.feed_width:.2f} um by {d.feed_length:.2f} um; ground bars "
        f"{', '.join(bars.layers)}, {bars.width:.2f} um wide, {bars.length:.2f} um beyond the "
        "bottom plate, " + ", ".join(f"{n} {v}" for v, n in bars.vias.items()),
        f"* Rret = {switch.ret.r * 1e3:.1f} mohm, Lret = {switch.ret.l * 1e12:.2f} pH",
    ]
    for label, part in switch.parts.items():
        lines.append(f"*   {label}: {part.r * 1e3:.1f} mohm, {part.l * 1e12:.3f} pH")
    lines += [
        f"* Cds estimate {switch.cds * 1e15:.2f} fF ({switch.pairs} strip pairs "
        f"{switch.cds_fingers.total * 1e15:.2f} fF, buses {switch.cds_buses.total * 1e15:.2f} fF; "
        f"top-face fringe {budget.fringe * 1e15:.2f} fF)",
        f"* ANT to SRC in the extraction {budget.extracted * 1e15:.2f} fF; remainder carried "
        f"{cds * 1e15:.2f} fF (low {budget.remainder('low') * 1e15:.2f} fF, "
        f"high {budget.remainder('high') * 1e15:.2f} fF)",
        f"* Cres = {switch.plates} plates of w = {plate.w:.2f} um, l = {plate.l:.2f} um at "
        f"{d.plate_pitch:.2f} um, wfeed = {plate.wfeed:.2f} um, C = {plate.c * 1e15:.1f} fF "
        f"each, {switch.cres * 1e12:.3f} pF in all",
        f"* each plate with feeds: L = {(plate.lplate + 2 * plate.lfeed) * 1e12:.2f} pH, "
        f"R = {plate.rmim:.3f} ohm at DC; L = {plate_l60 * 1e12:.2f} pH, "
        f"R = {plate_r60:.3f} ohm at 60 GHz, of which cap_cmim holds "
        f"{CMIM_SERIES_R * 1e3:.0f} mohm",
        f"* loop resonance {switch.resonance() / 1e9:.2f} GHz; at 60 GHz the loop has "
        f"R = {loop.real:.3f} ohm, X = {loop.imag:.3f} ohm",
        f"* recommended Cres plate w = l = {side:.2f} um, wfeed = {widest_feed(side):.2f} um",
    ]
    for name, item in decouplings:
        r60, l60 = at_center(item.impedance)
        count = f"{item.plates} plates" if item.plates > 1 else "1 plate"
        lines.append(f"* {name} return: {count} of w = {item.plate.w:.2f} um, "
                     f"l = {item.plate.l:.2f} um, C = {item.c * 1e12:.3f} pF; "
                     f"carried L = {l60 * 1e12:.2f} pH, R = {r60:.3f} ohm at 60 GHz")
    lines.append("")

    ports = " ".join(f"ret{k}" for k in range(1, switch.plates + 1))
    lines.append(f".subckt varsel_est_switch ant src {ports} gnd")
    if cds > 0:
        lines.append(f"cds ant src {spice(cds, 'f')}")
    for k in range(1, switch.plates + 1):
        lines += [
            f"lplate{k} ret{k} p{k} {spice(plate.lmim, 'p')}",
            f"rplate{k} p{k} q{k} {spice(plate.rmim - CMIM_SERIES_R)}",
            f"lskin{k} q{k} ret {spice(plate.lskin, 'p')}",
            f"rskin{k} q{k} ret {spice(plate.rskin)}",
        ]
    lines += [
        f"lret ret r1 {spice(switch.ret.l, 'p')}",
        f"rret r1 gnd {spice(switch.ret.r)} tc1={METAL_TC1:g}",
        ".ends",
    ]

    for name, item in decouplings:
        n = item.plates
        lines += [
            "",
            f".subckt varsel_est_{name} a gnd",
            f"l a n1 {spice(item.plate.lmim / n + item.metal.l, 'p')}",
            f"rplate n1 n2 {spice((item.plate.rmim - CMIM_SERIES_R) / n)}",
            f"rmetal n2 n3 {spice(item.metal.r)} tc1={METAL_TC1:g}",
            f"lskin n3 gnd {spice(item.plate.lskin / n, 'p')}",
            f"rskin n3 gnd {spice(item.plate.rskin / n)}",
            ".ends",
        ]
    return "\n".join(lines) + "\n"


def build(drawn=DRAWN, extracted=EXTRACTED, geometry_path=GEOMETRY, case="nominal"):
    drawn = Path(drawn)
    path = drawn / f"{SWITCH}.gds"
    switch = switch_estimate(read_switch(Layout(path, SWITCH)))
    budget = CdsBudget(switch.cds, switch.cds_fringe, extracted_coupling(extracted))
    geometry = Geometry.load(geometry_path)
    sources = {"switch": relative(path), "extraction": relative(extracted)}
    decouplings = []
    for name in DECOUPLING:
        item, source = decoupling_estimate(name, geometry, drawn)
        decouplings.append((name, item))
        sources[name] = source
    return switch, budget, netlist(switch, budget, case, decouplings, sources)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the VARSEL parasitic estimates.")
    parser.add_argument("--drawn", type=Path, default=DRAWN, help="folder of the drawn leaves")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--geometry", type=Path, default=GEOMETRY)
    parser.add_argument("--cds", choices=CDS_CASES, default="nominal",
                        help="end of the Cds uncertainty to carry")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        _, _, text = build(args.drawn, args.extracted, args.geometry, args.cds)
    except GeometryError as error:
        print(f"estimates: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    for line in text.splitlines():
        if not line.startswith("*"):
            break
        print(line[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
