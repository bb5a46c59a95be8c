import math
import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from layers import LAYERS
from physics import EPS, METALS, STACK, Box, Decoupling, GeometryError, bar, rf_plate, via_stack

SWITCH = "varsel_trsw"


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


# SWITCH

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
    """The switch's MOS row, buses, Cres plates and ground bars as drawn.

    The MOS instances are the references to a cell whose active is
    crossed by gate poly. The source and drain strips lie between and
    beside the gates, and each strip belongs to the bus that its metal
    reaches. The buses are found from their labelled pins (src, ant) and
    take in every metal of the same width stacked on them by vias. The
    Cres plates are the MIM cells fed on TopMetal1 from the source bus,
    and each plate's ground bar is the metal that continues its bottom
    plate on the far side from the feed. Every shape read must be a
    rectangle.
    """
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


# DECOUPLING RETURNS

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
    metal, footprint = labelled_box(layout, pin)
    return decoupling_return(layout, metal, footprint, f"'{pin}' stack", name)


def decoupling_return(layout, metal, footprint, what, name, shared=False):
    """The plates on the Metal5 bar over one via stack, the bar and the stack.

    Each plate has a bar and stack of its own unless shared is set, in which
    case the plates meet on one bar over one stack, and the bar is taken as
    wide as the stack, where its current gathers.
    """
    where = layout.where
    layers, vias = stacked_layers(layout, metal, footprint, same_across=False)
    if "Metal5" not in layers:
        raise GeometryError(f"{where}: the {what} does not reach Metal5")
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
            raise GeometryError(f"{where}: the {what} lies over its plate")
        plates.append(rf_plate(mim[2] - mim[0], mim[3] - mim[1], feed_width(layout, mim)))
    if not plates:
        raise GeometryError(f"{where}: no MIM plate on the bar of the {what}")
    if any(abs(p.w - plates[0].w) > EPS or abs(p.l - plates[0].l) > EPS for p in plates):
        raise GeometryError(f"{where}: the plates on the bar of the {what} differ")

    levels = [level for level in STACK if level in vias]
    counts = [len(vias[level]) for level in levels]
    width, depth = footprint[2] - footprint[0], footprint[3] - footprint[1]
    length, bar_width = max(bars)
    if shared:
        bar_width = min(bar_width, width)
    metal_return = bar(["Metal5"], length, bar_width)
    metal_return = metal_return + via_stack(levels, counts, width, depth)
    if not shared:
        metal_return = metal_return.scaled(1.0 / len(plates))
    return Decoupling(name, len(plates), plates[0], metal_return)


def read_cas1(layout):
    return read_decoupling(layout, "dec", "cas1")


def read_cas2(layout):
    """Stage 2's return: both plates on one bar, its stack down to xrcas, and dec beyond it.

    The dec pin is the far head of xrcas, so the reader follows the resistor
    whose Metal1 head lies under the pin to its other head, and the Metal1
    that the other head lands on is the foot of the stack.
    """
    where = layout.where
    _, pin = labelled_box(layout, "dec")
    resistors = [reference for reference in layout.references(["PolyRes"])
                 if any(touch(head, pin) for head in reference_boxes(reference, "Metal1", where))]
    if len(resistors) != 1:
        raise GeometryError(f"{where}: {len(resistors)} resistors end on the 'dec' pin, "
                            "expected one")
    heads = [head for head in reference_boxes(resistors[0], "Metal1", where)
             if not touch(head, pin)]
    if len(heads) != 1:
        raise GeometryError(f"{where}: the resistor on the 'dec' pin has {len(heads)} far heads")
    landing = [box for box in layout.boxes("Metal1")
               if overlap(box, heads[0]) and not inside(box, heads[0])]
    if not landing:
        raise GeometryError(f"{where}: the far head of the resistor on the 'dec' pin lands "
                            "on no Metal1")
    footprint = max(landing, key=area)
    return decoupling_return(layout, "Metal1", footprint, "stack behind the 'dec' resistor",
                             "cas2", shared=True)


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
