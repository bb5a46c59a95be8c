#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "devices" / "devices.gds"
OUTPUT = ROOT / "build" / "gds"
GRID = 0.005

# LAYERS (GDS number, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
GATPOLY = (5, 0)
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# VIA RULES: size, space in arrays, enclosure by the metal below and above
VIA_RULES = {
    1: (0.19, 0.29, 0.05, 0.05),
    2: (0.19, 0.29, 0.05, 0.05),
    3: (0.19, 0.29, 0.05, 0.05),
    4: (0.19, 0.29, 0.05, 0.05),
    5: (0.42, 0.42, 0.10, 0.42),  # TopVia1
}


def snap(value):
    return round(round(value / GRID) * GRID, 6)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.rect(METAL[level], x0, y0, x1, y1)

    def vias(self, level, x0, y0, x1, y1):
        """Fill a rectangle with vias from Metal(level) to the metal above."""
        size, space, below, above = VIA_RULES[level]
        margin = max(below, above)
        pitch = size + space
        columns = int((x1 - x0 - 2 * margin + space) / pitch + 1e-9)
        rows = int((y1 - y0 - 2 * margin + space) / pitch + 1e-9)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for via{level} in {x0} {y0} {x1} {y1}")
        left = snap(x0 + (x1 - x0 - (columns * pitch - space)) / 2)
        bottom = snap(y0 + (y1 - y0 - (rows * pitch - space)) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.rect(VIA[level], x, y, x + size, y + size)
        return columns * rows

    def stack(self, low, high, x0, y0, x1, y1):
        """Metals low..high over one rectangle, joined by via arrays at every level."""
        count = {}
        for level in range(low, high + 1):
            self.metal(level, x0, y0, x1, y1)
        for level in range(low, high):
            count[level] = self.vias(level, x0, y0, x1, y1)
        return count

    def pin(self, level, name, x0, y0, x1, y1):
        layer = METAL[level][0]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=PIN_DATATYPE))
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=TEXT_DATATYPE))

    def place(self, device, x, y, rotation=0):
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=math.radians(rotation)))


def load_devices(path):
    if not path.is_file():
        raise SystemExit(f"core.py: {path} is missing; make layout draws it with KLayout first")
    library = gdstk.read_gds(str(path))
    return library, {cell.name: cell for cell in library.top_level()}


# VARSEL_TRSW

# Shunt row
FINGERS = 16
PITCH = 4.10               # instance to instance along the row
ACTIVE_WIDTH = 3.87        # PCell active, x from 0
ACTIVE_HEIGHT = 2.0
STRIPS = 8                 # source and drain strips of one instance, 0.51 apart
STRIP_PITCH = 0.51
STRIP_X = 0.15             # centre of the first strip
STRIP_WIDTH = 0.21         # widened from the PCell's 0.16 to enclose Via1
GATE_X = 0.34              # left edge of the first gate
GATE_LENGTH = 0.13
GATES = 7
FINGER_SPLIT = 1.0         # drain metal above this height, source metal below
FINGER_VIAS = 2            # Via1 on the half of a strip that carries its own net

# Buses, y of their near edges from the active
SOURCE_RUN = 1.0           # active edge to source bus
BUS_WIDTH = 6.0
ANT_GAP = 1.0              # active edge to ANT bus
RISER_OVERHANG = 4.0       # source bus stack beyond each end of the row

# Cres plates
PLATES = 4
PLATE_SIDE = 20.4
PLATE_PITCH = 22.2
FEED_WIDTH = 19.2
FEED_LENGTH = 5.0
BAR_LENGTH = 3.0

# Substrate tie under the source bus
TIE_TOP = -3.2
TIE_HEIGHT = 1.6


def draw_trsw(devices):
    cell = gdstk.Cell("varsel_trsw")
    draw = Drawing(cell)
    nmos = devices["trsw_nmos"]
    rgate = devices["trsw_rgate"]
    rant = devices["trsw_rant"]
    rsrc = devices["trsw_rsrc"]
    cres = devices["trsw_cres"]
    cdc = devices["trsw_cdc"]

    row_right = (FINGERS - 1) * PITCH + ACTIVE_WIDTH
    centre = row_right / 2
    source_top = -SOURCE_RUN
    source_bottom = source_top - BUS_WIDTH
    ant_bottom = ACTIVE_HEIGHT + ANT_GAP
    ant_top = ant_bottom + BUS_WIDTH
    plates_left = centre - (PLATES * PLATE_PITCH - (PLATE_PITCH - PLATE_SIDE)) / 2
    plates_right = plates_left + PLATES * PLATE_PITCH - (PLATE_PITCH - PLATE_SIDE)

    # SHUNT FINGERS
    gate_bottom = ACTIVE_HEIGHT + 0.18
    rgate_y = ant_top + 1.3
    for index in range(FINGERS):
        x0 = index * PITCH
        draw.place(nmos, x0, 0)
        # Each strip is widened and stacked with Metal2 only on its own half of the active, so
        # drain and source metal never face each other on Metal2. Facing Metal2 doubled Cds.
        for strip in range(STRIPS):
            xc = x0 + STRIP_X + strip * STRIP_PITCH
            left, right = xc - STRIP_WIDTH / 2, xc + STRIP_WIDTH / 2
            if strip % 2:
                low, high = FINGER_SPLIT, ant_bottom + 0.05
            else:
                low, high = source_top - 0.05, FINGER_SPLIT
            draw.metal(1, left, max(low, 0), right, min(high, ACTIVE_HEIGHT))
            draw.metal(2, left, low, right, high)
            for via in range(FINGER_VIAS):
                y = max(low, 0) + 0.085 + via * 0.41
                draw.rect(VIA[1], xc - 0.095, y, xc + 0.095, y + 0.19)

        # Gate bar on poly over the drain end, contacted above every gate
        draw.rect(GATPOLY, x0 + 0.25, gate_bottom, x0 + 3.62, gate_bottom + 0.30)
        for gate in range(GATES):
            xc = x0 + GATE_X + GATE_LENGTH / 2 + gate * STRIP_PITCH
            draw.rect(CONT, xc - 0.08, gate_bottom + 0.07, xc + 0.08, gate_bottom + 0.23)
        draw.metal(1, x0 + 0.245, gate_bottom + 0.02, x0 + 3.625, gate_bottom + 0.28)

        # Gate feed above the ANT bus, reached by Metal1 under the bus
        xc = x0 + ACTIVE_WIDTH / 2
        draw.place(rgate, xc - 0.25, rgate_y)
        draw.metal(1, xc - 0.1, gate_bottom + 0.02, xc + 0.1, rgate_y - 0.15)

    # CTL bar over the far ends of the gate feeds
    ctl_bottom = rgate_y + 5.15
    draw.metal(1, -0.5, ctl_bottom, row_right + 0.5, ctl_bottom + 0.6)
    draw.pin(1, "ctl", -0.5, ctl_bottom, 1.5, ctl_bottom + 0.6)

    # SOURCE BUS AND RISER
    # The riser spans the row and the rppd with equal overhangs, so it is centred on the plates.
    riser_left, riser_right = -RISER_OVERHANG, row_right + RISER_OVERHANG
    draw.stack(2, 5, riser_left, source_bottom, riser_right, source_top)
    draw.metal(6, plates_left, source_bottom, plates_right, source_top)
    draw.vias(5, riser_left, source_bottom, riser_right, source_top)
    draw.pin(2, "src", row_right - 1.5, source_bottom, row_right + 0.5, source_top)

    # ANT BUS, STACKED TO TOPMETAL1 FOR CDC
    draw.stack(2, 5, 0, ant_bottom, row_right + 0.5, ant_top)
    draw.metal(6, 0, ant_bottom, row_right + 0.5, ant_top)
    draw.vias(5, 0, ant_bottom, row_right + 0.5, ant_top)
    draw.metal(2, -12.2, ant_bottom, 0, ant_top)
    draw.pin(2, "ant", -10.0, ant_bottom, -8.0, ant_top)

    # SUBSTRATE TIE UNDER THE SOURCE BUS
    tie_bottom = TIE_TOP - TIE_HEIGHT
    draw.rect(ACTIV, 0, tie_bottom, row_right, TIE_TOP)
    draw.rect(PSD, -0.2, tie_bottom - 0.2, row_right + 0.2, TIE_TOP + 0.2)
    for column in range(int((row_right - 0.14) / 0.36)):
        x = 0.07 + 0.05 + column * 0.36
        for row in range(3):
            y = tie_bottom + 0.26 + row * 0.42
            draw.rect(CONT, x, y, x + 0.16, y + 0.16)
    draw.metal(1, -13.2, tie_bottom, row_right, TIE_TOP)
    draw.pin(1, "gnd", 2.0, tie_bottom, 4.0, TIE_TOP)

    # DC RETURNS OF SRC AND ANT
    # rppd under the source bus: its lower head lands on the tie rail, its upper head rises to the bus.
    draw.place(rsrc, -3.0, TIE_TOP + 0.2)
    head = TIE_TOP + 0.2 + 0.93
    draw.vias(1, -2.98, head, -2.02, head + 0.30)
    # rhigh left of the plates: upper head under the ANT bus, lower head to the tie rail
    rant_x = -12.0
    rant_y = ant_bottom + 5.15 - 20.0
    draw.place(rant, rant_x, rant_y)
    head = rant_y + 20.15
    draw.metal(1, rant_x + 0.02, head, rant_x + 0.48, head + 0.45)
    draw.vias(1, rant_x + 0.02, head, rant_x + 0.48, head + 0.45)
    draw.metal(1, -13.2, rant_y - 0.41, rant_x + 0.48, rant_y - 0.15)
    draw.metal(1, -13.2, rant_y - 0.41, -12.7, TIE_TOP)

    # CRES PLATES, FEEDS AND GROUND BARS
    plate_top = source_bottom - FEED_LENGTH
    for plate in range(PLATES):
        x0 = plates_left + plate * PLATE_PITCH
        draw.place(cres, x0, plate_top - PLATE_SIDE)
        feed_left = x0 + (PLATE_SIDE - FEED_WIDTH) / 2
        draw.metal(6, feed_left, plate_top - 0.5, feed_left + FEED_WIDTH, source_bottom)
        bar_top = plate_top - PLATE_SIDE - 0.6
        draw.stack(4, 5, feed_left, bar_top - BAR_LENGTH, feed_left + FEED_WIDTH, bar_top + 0.3)
        draw.pin(5, f"ret{plate + 1}", feed_left, bar_top - BAR_LENGTH, feed_left + FEED_WIDTH, bar_top - BAR_LENGTH + 1.5)

    # CDC TO THE LNA
    cdc_x = row_right + 2.5
    draw.place(cdc, cdc_x, ant_bottom)
    draw.metal(6, row_right, ant_bottom, cdc_x + 1.0, ant_top)
    draw.metal(5, cdc_x + 20.6, ant_bottom + 7.0, cdc_x + 23.6, ant_bottom + 13.0)
    draw.pin(5, "out", cdc_x + 20.6, ant_bottom + 7.0, cdc_x + 23.6, ant_bottom + 13.0)

    return cell


LEAVES = {"varsel_trsw": draw_trsw}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the VARSEL core leaves.")
    parser.add_argument("cells", nargs="*", default=sorted(LEAVES), help="leaves to draw")
    parser.add_argument("--devices", type=Path, default=DEVICES)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in LEAVES]
    if unknown:
        raise SystemExit(f"core.py: no leaf named {', '.join(unknown)}")
    args.output.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        library, devices = load_devices(args.devices)
        top = LEAVES[name](devices)
        out = gdstk.Library(name="varsel", unit=1e-6, precision=1e-9)
        out.add(top, *top.dependencies(True))
        path = args.output / f"{name}.gds"
        out.write_gds(str(path))
        print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {len(top.references)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
