import math
from dataclasses import dataclass

from scipy.special import ellipk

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


class GeometryError(Exception):
    pass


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
