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
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from drawn import (SWITCH, Layout, SwitchDrawing, extracted_coupling, read_cas1, read_cas2,
                   read_switch)
from physics import (CMIM_SERIES_R, EPS, KIT_FEED, METAL_TC1, METALS, STACK, VIAS, Coupling,
                     Decoupling, GeometryError, Plate, Series, bar, bar_inductance, covering,
                     pair_capacitance, rf_plate, stack_span, via_capacity, via_stack,
                     widest_feed)

ROOT = Path(__file__).resolve().parent.parent
GEOMETRY = ROOT / "layout" / "geometry.toml"
DRAWN = ROOT / "build" / "gds"
EXTRACTED = ROOT / "build" / "extracted" / "varsel_trsw.spice"
OUTPUT = ROOT / "cells" / "varsel_estimates.sp"

F_CENTER = 60e9
CDS_CASES = ("nominal", "low", "high")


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


# CDS AFTER EXTRACTION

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


# Each decoupling return, the leaf that will hold it, and the reader of that
# leaf's drawing. A leaf drawn without a reader stops the script, because the
# plan must not stand in for a drawn part.
DECOUPLING = {
    "cas1": ("varsel_lna1", read_cas1),
    "cas2": ("varsel_lna2", read_cas2),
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
