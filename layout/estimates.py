#!/usr/bin/env python3
"""Parasitic estimates for the VARSEL core.

Extraction of the core gives capacitance only. The resistance and
inductance of the switch's source-to-ground return, the plate and feed
parasitics of the Cres plates, and the returns of the decoupling
capacitors are therefore estimated here from the planned geometry in
layout/geometry.toml, together with the drain-source capacitance of the
finger overlap. The result is cells/varsel_estimates.sp, which every
testbench includes at every corner.

Return model
    Every bar of metal is a rectangular conductor with uniform current.
    Its resistance is sheet resistance times squares (stacked metals in
    parallel) and its partial self-inductance comes from the exact
    closed form of Hoer and Love. A via array adds its per-via
    resistance divided by the count, and the inductance of a solid block
    of its height and footprint. Mutual inductance between bars is not
    counted. Where current is collected evenly along a bar (the source
    fingers over the active, the source bus between the plate taps), the
    bar carries a third of its end-to-end resistance and inductance.

Cres plates
    Each plate's series inductance and resistance follow the kit's RF
    MIM equations, including their skin branch. The cell instantiates
    plain cap_cmim, whose own 55 mohm series resistance is taken off the
    plate resistance here to avoid counting it twice. Plate capacitance
    uses the kit's typical area and perimeter densities. The plates,
    the source bus and the ground bars form one series loop that Cres
    resonates near 60 GHz, and the plate size that puts the resonance
    exactly at 60 GHz is reported as the recommended size. The plate to
    substrate capacitance of the RF MIM model is left to extraction.

Metal data
    Metal resistance is the kit's typical value at 27 C with the kit's
    temperature coefficient for wire resistance, so the testbench
    temperature moves it. Skin effect is counted in the plates only. On
    the bars it would raise a few milliohms at most.

Drain-source capacitance
    Drain and source fingers run side by side over the active on the
    same metals. The estimate is the parallel-plate term over the height
    of the finger stack (via layers weighted by the share of the run
    that the via bars fill) plus the fringe over the top face by
    conformal mapping of coplanar strips, for every facing pair, and the
    same for the ANT and source buses where they face each other across
    the row.

After extraction
    Once the core is drawn and extracted, the extracted netlist already
    holds the drain-source coupling that Magic finds between the finger
    metals. Counting it twice is not a safe pessimism, because the input
    match is tuned around the off-state capacitance and extra Cds
    detunes it. The script must then subtract the ANT to SRC coupling
    reported by the extraction from the estimate and carry only the
    remainder, never less than zero. S11 is then checked with the
    remainder at both ends of its uncertainty.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq
from scipy.special import ellipk

ROOT = Path(__file__).resolve().parent.parent
GEOMETRY = ROOT / "layout" / "geometry.toml"
OUTPUT = ROOT / "cells" / "varsel_estimates.sp"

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

# Metal5 bottom plate beyond the MIM on both sides (Mim_c) and the wide-metal
# space between plates (Mn_f), same rule table
PLATE_MARGIN = 2 * 0.6 + 0.6

# Minimum width and space (um), ITF WMIN and SMIN
METAL_RULES = {
    "Metal1": (0.16, 0.18),
    "Metal2": (0.2, 0.21),
    "Metal3": (0.2, 0.21),
    "Metal4": (0.2, 0.21),
    "Metal5": (0.2, 0.21),
    "TopMetal1": (1.5, 1.5),
    "TopMetal2": (2.0, 2.0),
}

STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
         "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]

EPS_R = 4.1                      # every oxide from Metal1 to TopMetal2, ITF
METAL_TC1 = 3.53e-3              # Rparasitic in ngspice/models/resistors_mod.lib
CAP_AREA = 1.5e-15               # F/um^2, cap_carea of cap_typ in cornerCAP.lib
CAP_PERIMETER = 40e-18           # F/um, CJSW of cmim_core in capacitors_mod.lib
CMIM_SERIES_R = 0.055            # R1 inside cap_cmim, capacitors_mod.lib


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
    if not 1.0 <= wfeed <= min(30.0, w - 1.2):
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


# FINGER CAPACITANCE

def coplanar_fringe(gap, width):
    """Fringe capacitance per um over one face of two coplanar strips.

    Conformal mapping of coplanar strips in a uniform dielectric, as given
    by Gupta, Garg, Bahl and Bhartia in "Microstrip Lines and Slotlines".
    width is the two strips together. In an alternating finger row each
    finger lends half its width to either neighbour, so one finger width
    is passed.
    """
    k = gap / (gap + width)
    return EPS_R * EPS0 * ellipk(1 - k * k) / ellipk(k * k) / 2


def facing_capacitance(layers, via_fill, gap, width, run):
    height = 0.0
    positions = [STACK.index(name) for name in layers]
    for name in STACK[min(positions):max(positions) + 1]:
        height += METALS[name][0] if name in METALS else VIAS[name][0] * via_fill
    plate = EPS_R * EPS0 * height / gap
    return (plate + coplanar_fringe(gap, width)) * run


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


@dataclass
class SwitchEstimate:
    plates: int
    plate: Plate
    ret: Series
    parts: dict
    cds_fingers: float
    cds_buses: float
    pairs: int

    @property
    def cds(self):
        return self.cds_fingers + self.cds_buses

    @property
    def cres(self):
        return self.plates * self.plate.c

    def loop_impedance(self, frequency):
        return loop_impedance(self.plates, self.plate, self.ret, frequency)

    def resonance(self):
        return loop_resonance(self.loop_impedance)

    def recommended(self):
        return recommend_plate(self.plates, self.ret)


def switch_estimate(geometry):
    g = geometry
    instances = g.count("switch.instances")
    fingers = g.count("switch.fingers")
    active = g.number("switch.finger_width")
    gate = g.number("switch.gate_length")
    pitch = g.number("switch.finger_pitch")
    instance_pitch = g.number("switch.instance_pitch")
    mirrored = g.flag("switch.mirrored")

    finger_layers = g.names("switch.finger_metal.layers", METALS)
    finger_metal = g.number("switch.finger_metal.width")
    run = g.number("switch.finger_metal.facing_run")
    finger_vias = g.count("switch.finger_metal.vias", low=0)
    via_size = g.number("switch.finger_metal.via_size")
    source_run = g.number("switch.finger_metal.source_run")
    gap = pitch - finger_metal
    if gap <= gate:
        raise GeometryError(f"{g.source}: fingers {finger_metal:g} um wide at "
                            f"{pitch:g} um pitch leave no room for the gate")
    for name in finger_layers:
        wmin, smin = METAL_RULES[name]
        if finger_metal < wmin - 1e-9 or gap < smin - 1e-9:
            raise GeometryError(f"{g.source}: {name} fingers {finger_metal:g} um wide at "
                                f"{gap:g} um space break the kit minimum "
                                f"({wmin:g} um, {smin:g} um)")
    if instance_pitch < fingers * pitch:
        raise GeometryError(f"{g.source}: 'switch.instance_pitch' = {instance_pitch:g} um "
                            f"is shorter than {fingers} fingers at {pitch:g} um")
    row = instances * instance_pitch
    via_fill = min(1.0, finger_vias * via_size / run)

    # drain-source coupling
    pairs = instances * fingers
    cds_fingers = pairs * facing_capacitance(finger_layers, via_fill, gap, finger_metal, run)
    if not mirrored:
        boundary = instance_pitch - fingers * pitch - finger_metal
        cds_fingers += (instances - 1) * facing_capacitance(
            finger_layers, via_fill, boundary, finger_metal, run)
        pairs += instances - 1
    size, space = VIA_RULES["Via1"]
    cds_buses = facing_capacitance(g.names("switch.buses.facing_layers", METALS),
                                   size / (size + space), g.number("switch.buses.spacing"),
                                   2 * g.number("switch.buses.width"), row)

    # source fingers, bus and riser
    plates = g.count("cres.plates")
    sources = instances * ((fingers + 2) // 2)
    finger_length = active / 3 + source_run
    parts = {}
    # Closely packed fingers in parallel act as one sheet for inductance.
    parts["source fingers"] = Series(
        sheet_resistance(finger_layers) * finger_length / finger_metal / sources,
        bar_inductance(finger_length, row, stack_span(finger_layers)))

    # The bus runs the length of the row or of the plates, whichever is longer,
    # and is tapped at the centre of every plate.
    plate = read_plate(g, "cres")
    plate_pitch = g.number("cres.pitch")
    if plate_pitch < plate.w + PLATE_MARGIN - 1e-9:
        raise GeometryError(f"{g.source}: 'cres.pitch' = {plate_pitch:g} um is closer than "
                            f"w + {PLATE_MARGIN:g} um")
    bus_length = max(row, plates * plate_pitch)
    bus_layers = g.names("source_bus.layers", METALS)
    bus_width = g.number("source_bus.width")
    segment = bar(bus_layers, bus_length / (2 * plates), bus_width, distributed=True)
    parts["source bus"] = segment.scaled(1.0 / (2 * plates))

    levels = g.names("source_bus.riser.levels", VIAS)
    counts = g.counts("source_bus.riser.counts", len(levels))
    check_vias(g, "source_bus.riser", levels, counts, row, bus_width)
    parts["source riser"] = via_stack(levels, counts, row, bus_width)

    # ground bars
    ground = bar(g.names("cres.ground_bar.layers", METALS),
                 g.number("cres.ground_bar.length"), g.number("cres.ground_bar.width"))
    parts["ground bars"] = ground.scaled(1.0 / plates)

    ret = Series(0.0, 0.0)
    for part in parts.values():
        ret = ret + part
    return SwitchEstimate(plates, plate, ret, parts, cds_fingers, cds_buses, pairs)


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


def decoupling_estimate(geometry, name):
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


# NETLIST

def spice(value, unit=""):
    prefixes = {"f": 1e-15, "p": 1e-12}
    if unit:
        return f"{value / prefixes[unit]:.6g}{unit}"
    return f"{value:.6g}"


def at_center(impedance):
    z = impedance(F_CENTER)
    return z.real, z.imag / (2 * math.pi * F_CENTER)


def netlist(switch, decouplings, source_name):
    plate = switch.plate
    plate_r60, plate_l60 = at_center(plate.impedance)
    loop = switch.loop_impedance(F_CENTER)
    side = switch.recommended()
    lines = [
        f"* generated by layout/estimates.py from {source_name}; do not edit",
        "* Parasitic estimates from the planned geometry, typical metal at 27 C.",
        f"* Rret = {switch.ret.r * 1e3:.1f} mohm, Lret = {switch.ret.l * 1e12:.2f} pH",
    ]
    for label, part in switch.parts.items():
        lines.append(f"*   {label}: {part.r * 1e3:.1f} mohm, {part.l * 1e12:.3f} pH")
    lines += [
        f"* Cds = {switch.cds * 1e15:.1f} fF ({switch.pairs} finger pairs "
        f"{switch.cds_fingers * 1e15:.1f} fF, buses {switch.cds_buses * 1e15:.1f} fF)",
        f"* Cres = {switch.plates} plates of w = {plate.w:.2f} um, l = {plate.l:.2f} um, "
        f"wfeed = {plate.wfeed:.2f} um, C = {plate.c * 1e15:.1f} fF each, "
        f"{switch.cres * 1e12:.3f} pF in all",
        f"* each plate with feeds: L = {(plate.lplate + 2 * plate.lfeed) * 1e12:.2f} pH, "
        f"R = {plate.rmim:.3f} ohm at DC; L = {plate_l60 * 1e12:.2f} pH, "
        f"R = {plate_r60:.3f} ohm at 60 GHz, of which cap_cmim holds "
        f"{CMIM_SERIES_R * 1e3:.0f} mohm",
        f"* loop resonance {switch.resonance() / 1e9:.2f} GHz; at 60 GHz the loop has "
        f"R = {loop.real:.3f} ohm, X = {loop.imag:.3f} ohm",
        f"* recommended Cres plate w = l = {side:.2f} um, wfeed = {widest_feed(side):.2f} um",
    ]
    for item in decouplings:
        r60, l60 = at_center(item.impedance)
        lines.append(f"* {item.name} return: {item.plates} plates of w = {item.plate.w:.2f} um, "
                     f"l = {item.plate.l:.2f} um, C = {item.c * 1e12:.3f} pF; "
                     f"carried L = {l60 * 1e12:.2f} pH, R = {r60:.3f} ohm at 60 GHz")
    lines.append("")

    ports = " ".join(f"ret{k}" for k in range(1, switch.plates + 1))
    lines.append(f".subckt varsel_est_switch ant src {ports} gnd")
    lines.append(f"cds ant src {spice(switch.cds, 'f')}")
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

    for item in decouplings:
        n = item.plates
        lines += [
            "",
            f".subckt varsel_est_{item.name} a gnd",
            f"l a n1 {spice(item.plate.lmim / n + item.metal.l, 'p')}",
            f"rplate n1 n2 {spice((item.plate.rmim - CMIM_SERIES_R) / n)}",
            f"rmetal n2 n3 {spice(item.metal.r)} tc1={METAL_TC1:g}",
            f"lskin n3 gnd {spice(item.plate.lskin / n, 'p')}",
            f"rskin n3 gnd {spice(item.plate.rskin / n)}",
            ".ends",
        ]
    return "\n".join(lines) + "\n"


def build(geometry_path=GEOMETRY):
    geometry = Geometry.load(geometry_path)
    switch = switch_estimate(geometry)
    decouplings = [decoupling_estimate(geometry, name) for name in ("cas1", "cas2", "vcc")]
    try:
        source_name = Path(geometry_path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        source_name = Path(geometry_path).name
    return switch, decouplings, netlist(switch, decouplings, source_name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the VARSEL parasitic estimates.")
    parser.add_argument("--geometry", type=Path, default=GEOMETRY)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        _, _, text = build(args.geometry)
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
