#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import gdstk

from layers import LAYERS, PIN_DATATYPE, TEXT_DATATYPE

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "devices" / "devices.gds"
OUTPUT = ROOT / "build" / "gds"
GRID = 0.005

# LAYERS
ACTIV = LAYERS["Activ"]
CONT = LAYERS["Cont"]
PSD = LAYERS["pSD"]
NWELL = LAYERS["NWell"]
GATPOLY = LAYERS["GatPoly"]
METAL = {level: LAYERS[name] for level, name in enumerate(
    ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"], 1)}
VIA = {level: LAYERS[name] for level, name in enumerate(
    ["Via1", "Via2", "Via3", "Via4", "TopVia1"], 1)}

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

# Buses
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
    draw.pin(2, "ant", 0, ant_bottom, 2.0, ant_top)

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
    draw.metal(2, rant_x - 0.2, head - 0.3, 0, head + 0.75)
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


# VARSEL_LNA1

# Device rows. Neighbouring npn13G2 PCells share their substrate rings.
Q1_COUNT = 4
Q1_PITCH = 13.2            # Nx 5: 4 x 1.85 of emitters plus 5.8 ring to ring
Q2_COUNT = 2
Q2_PITCH = 16.9            # Nx 7
Q2_Y = 6.21                # Q2 ring bottom on Q1 ring top
Q2_X = 9.5                 # Q2 row centred over the Q1 row
EMITTER_PITCH = 1.85

# PCell terminals, y from the instance origin
COLLECTOR = (1.02, 1.46)   # Metal1
BASE = (-1.26, -1.02)      # Metal1
EMITTER = (-0.785, 0.77)   # Metal2 band
STRIP_END = 0.925          # collector strip and emitter band beyond the end emitters
BASE_END = 0.975
RING = (-3.13, -2.63)      # lower side of the Activ ring
RING_END = 3.15

# Link from Q1 collectors to Q2 emitters
MID_STRAP_WIDTH = 0.8

# Cascode base decoupling
CAS_SIDE = 20.0
CAS_FEED = 18.8
CAS_BAR = 4.0
CAS_VIAS = 3.0             # depth of the via stack at the far end of the bar
CAS_GAP = 1.8              # MIM to MIM, for 0.6 um between the Metal5 plates
RISERS = [(3.4, 6.0), (41.0, 43.6)]  # x of the vcas stacks beside Q2's bases
SHEET = (10.0, 12.4)       # y of the vcas sheet, Metal5 and TopMetal1, between Q2 and the plates

# Emitter sheet and base feed
EMITTER_BOTTOM = -5.5
E1_TOP = 0.2
RB_ORIGIN = (-6.0, -5.1)


def draw_lna1(devices):
    cell = gdstk.Cell("varsel_lna1")
    draw = Drawing(cell)
    q1 = devices["lna1_q1"]
    q2 = devices["lna1_q2"]
    rb = devices["lna1_rb"]
    ccas = devices["lna1_ccas"]
    rcas = devices["lna1_rcas"]

    q1_span = 4 * EMITTER_PITCH
    q2_span = 6 * EMITTER_PITCH
    q1_left = -STRIP_END
    q1_right = (Q1_COUNT - 1) * Q1_PITCH + q1_span + STRIP_END
    q2_origins = [Q2_X + index * Q2_PITCH for index in range(Q2_COUNT)]
    q2_left = q2_origins[0] - STRIP_END
    q2_right = q2_origins[-1] + q2_span + STRIP_END
    row_left = -RING_END
    row_right = (Q1_COUNT - 1) * Q1_PITCH + q1_span + RING_END

    # DEVICES
    for index in range(Q1_COUNT):
        draw.place(q1, index * Q1_PITCH, 0)
    for x in q2_origins:
        draw.place(q2, x, Q2_Y)

    # MID
    # One strap for each Q1, over its own collector or the joined strip beside it
    gaps = [(index * Q1_PITCH + q1_span + STRIP_END, (index + 1) * Q1_PITCH - STRIP_END) for index in range(Q1_COUNT - 1)]
    for left, right in gaps:
        draw.metal(1, left - 0.1, COLLECTOR[0], right + 0.1, COLLECTOR[1])
    straps = [sum(gaps[0]) / 2, Q1_PITCH + q1_span / 2, 2 * Q1_PITCH + q1_span / 2, sum(gaps[-1]) / 2]
    for xc in straps:
        left, right = xc - MID_STRAP_WIDTH / 2, xc + MID_STRAP_WIDTH / 2
        draw.metal(2, left, COLLECTOR[0], right, Q2_Y + EMITTER[0] + 0.1)
        draw.vias(1, left, COLLECTOR[0], right, COLLECTOR[1])

    # E1 ON METAL4, DOWN TO THE COIL EDGE
    # Metal4 keeps the sheet off the base strips and away from the collector strips. As a Metal2
    # sheet it put 4.9 fF between in and e1.
    for index in range(Q1_COUNT):
        left = index * Q1_PITCH - STRIP_END
        draw.metal(3, left, EMITTER[0], left + q1_span + 2 * STRIP_END, E1_TOP)
        draw.vias(2, left, EMITTER[0], left + q1_span + 2 * STRIP_END, E1_TOP)
        draw.vias(3, left, EMITTER[0], left + q1_span + 2 * STRIP_END, E1_TOP)
    draw.metal(4, q1_left, EMITTER_BOTTOM, q1_right, E1_TOP)
    draw.pin(4, "e1", 20.0, EMITTER_BOTTOM, 28.0, EMITTER_BOTTOM + 1.0)

    # IN AND THE BASE FEED
    draw.metal(1, RB_ORIGIN[0] + 0.02, BASE[0], q1_right + BASE_END - STRIP_END, BASE[1])
    draw.place(rb, *RB_ORIGIN)
    head = RB_ORIGIN[1] + 3.83
    draw.metal(1, RB_ORIGIN[0] + 0.02, head, -3.6, head + 0.45)
    draw.pin(1, "in", -4.9, head, -3.6, head + 0.45)
    foot = RB_ORIGIN[1] - 0.43
    draw.metal(1, RB_ORIGIN[0] + 0.02, foot - 0.4, RB_ORIGIN[0] + 0.98, foot + 0.3)
    draw.pin(1, "vb", RB_ORIGIN[0] + 0.02, foot - 0.4, RB_ORIGIN[0] + 0.98, foot + 0.3)

    # SUBSTRATE TIE ON THE LOWER RING
    ring_bottom = RING[0]
    for column in range(int((row_right - row_left - 0.3 + 0.2) / 0.36)):
        x = row_left + 0.15 + column * 0.36
        draw.rect(CONT, x, ring_bottom + 0.17, x + 0.16, ring_bottom + 0.33)
    draw.metal(1, row_left, ring_bottom, row_right, RING[1])
    draw.pin(1, "gnd", q1_right + 0.5, ring_bottom, row_right, RING[1])

    # C2 TO THE RIGHT EDGE
    c2_low, c2_high = Q2_Y + COLLECTOR[0], Q2_Y + COLLECTOR[1]
    draw.metal(1, q2_left, c2_low, row_right + 0.2, c2_high)
    draw.stack(1, 2, row_right - 6.0, c2_low - 0.8, row_right + 0.2, c2_high + 0.8)
    draw.pin(2, "c2", row_right - 2.0, c2_low - 0.8, row_right + 0.2, c2_high + 0.8)

    # VCAS: BASE STRIPS TO THE SHEET UNDER THE PLATES
    # A riser at each end of the row feeds the nearer half. A third in the middle added 0.3 fF to
    # c2 and 0.35 fF to mid, because it crosses the collector join and faces both emitter bands.
    base_low, base_high = Q2_Y + BASE[0], Q2_Y + BASE[1]
    draw.metal(1, RISERS[0][0], base_low, RISERS[-1][1], base_high)
    for left, right in RISERS:
        draw.metal(1, left, base_low - 0.35, right, base_high + 0.11)
        draw.vias(1, left, base_low - 0.35, right, base_high + 0.11)
        draw.stack(2, 5, left, base_low - 0.35, right, SHEET[1])
    draw.metal(5, RISERS[0][0], SHEET[0], RISERS[-1][1], SHEET[1])
    draw.metal(6, RISERS[0][0], SHEET[0], RISERS[-1][1], SHEET[1])
    draw.vias(5, RISERS[0][0], SHEET[0], RISERS[-1][1], SHEET[1])
    draw.pin(1, "vcas", RISERS[0][0], base_low - 0.35, RISERS[0][1], base_high + 0.11)

    # DECOUPLING PLATES, XCCAS1 OVER Q2A AND XCCAS2 OVER Q2B
    cas_y = SHEET[1] + 1.2
    centre = (q2_left + q2_right) / 2
    plates = [centre - CAS_GAP / 2 - CAS_SIDE, centre + CAS_GAP / 2]
    margin = (CAS_SIDE - CAS_FEED) / 2
    for x in plates:
        draw.place(ccas, x, cas_y)
        draw.metal(6, x + margin, SHEET[0], x + margin + CAS_FEED, cas_y + 0.7)

    # RETURN BARS ON THE FAR EDGES
    bar_bottom = cas_y + CAS_SIDE + 0.5
    bar_top = bar_bottom + CAS_BAR
    for x in plates:
        draw.metal(5, x + margin, bar_bottom - 0.2, x + margin + CAS_FEED, bar_top)
        draw.stack(1, 5, x + margin, bar_top - CAS_VIAS, x + margin + CAS_FEED, bar_top)
    dec_right = plates[0] + margin + CAS_FEED
    ncas_left = plates[1] + margin
    draw.pin(1, "dec", plates[0] + 14.0, bar_top - CAS_VIAS, plates[0] + 16.0, bar_top)

    # XRCAS ACROSS THE GAP BETWEEN THE BARS
    origin_x = (dec_right + ncas_left) / 2 + 0.25
    draw.place(rcas, origin_x, bar_top - CAS_VIAS, rotation=90)
    draw.metal(1, dec_right, bar_top - CAS_VIAS, origin_x - 0.63, bar_top)
    draw.metal(1, origin_x + 0.13, bar_top - CAS_VIAS, ncas_left, bar_top)

    return cell


# VARSEL_BIAS

# Bipolar row, Nx 1 at a shared-ring pitch. R are reference devices (collector at iref), M mirror devices.
Q_PITCH = 5.8
ROW = ["dummy", "q1r", "q1r", "q1r", "q1r", "q3lr", "q3hr", "q3hr", "dummy",
       *"RMMRRMMRRMMRRMMR", "dummy"]

# Nx 1 terminals, from the instance origin
Q_COLLECTOR = (1.01, 1.25)
Q_BASE = (-1.26, -1.02)
Q_BASE_END = 0.975
Q_EMITTER_BOTTOM = -0.785
Q_RING = (-3.13, -2.63)
Q_RING_END = 3.15
PAD_TOP = 1.75             # collector Metal1 raised clear of the strip for Via1
BASE_PAD = (-1.75, 1.2, 1.7)  # bottom, strap left and right of the device centre
HEAD_TOP = -5.0            # upper heads of the resistors under the row

# Buses on Metal3 between the row and the PMOS, bottom first
BUSES = {"iref": 4.5, "pd": 6.1, "vb1": 7.7, "vb3h": 9.3, "vb3l": 10.9}
BUS_WIDTH_BIAS = 1.0

# Ground rail, and the wide emitter resistors of the replicas under it
RAIL = (-22.6, -20.56)
WIDE_Y = -23.23            # origin of the wide rppd, upper head inside the rail
E_BAR = (-4.6, -3.8)       # replica emitter bars, Metal3
RER1_X = -5.0
RER3H_X = 43.0
E1_STRAP = (16.5, 19.5)
E3H_STRAP = (43.5, 46.5)
GROUND_RISER = (-4.5, -1.5)

# PMOS, 51 gates of 20 um at a 1.38 um pitch, drains on odd strips
PMOS_ORIGIN = (72.5, 14.0)
PMOS_PITCH = 1.38
PMOS_STRIPS = 52
PMOS_GATES = 51
PMOS_HEIGHT = 20.0
# Drain strips left to right, with the diode in the middle and each source split about it.
# The last strip drains only the last gate.
DRAINS = ["vb1"] * 5 + ["vb3h"] * 5 + ["vb3l"] * 2 + ["pd"] + ["vb3l"] * 2 + ["vb3h"] * 5 + ["vb1"] * 5 + ["vb3l"]
DRAIN_VIA_RUN = 3.0
NTAP_ORIGIN = (72.0, 35.0)
NTAP_LOW = 12.0            # second tie under the gate bar, for LU.a at the far side of the fingers
NTAP_JOIN = (143.35, 143.65)

# Decoupling plates, bottom plates on one Metal5 ground sheet
CAP_Y = 16.0
CAPS = {"vb1": -1.0, "vb3h": 21.2, "vb3l": 43.4}
CAP_RISER = {"vb1": (7.0, 11.0), "vb3h": (33.2, 37.2), "vb3l": (51.4, 55.4)}
RISER_PAD = (12.6, 14.4)
CBAL_X = 65.6
PD_RISER = (66.5, 69.5)

# Cascode base feeds above the n-well tie
RCAS_Y = 37.5
RCAS = [("bias_rcas1", "vcas1", 92.0, 18.0), ("bias_rcas2", "vcas2", 100.0, 4.6)]


def draw_bias(devices):
    cell = gdstk.Cell("varsel_bias")
    draw = Drawing(cell)
    q = devices["bias_q"]
    xs = [index * Q_PITCH for index in range(len(ROW))]
    row_left, row_right = -Q_RING_END, xs[-1] + Q_RING_END

    # BIPOLAR ROW
    for x in xs:
        draw.place(q, x, 0)

    # SUBSTRATE TIE ON THE LOWER RING
    for column in range(int((row_right - row_left - 0.3 + 0.2) / 0.36)):
        x = row_left + 0.15 + column * 0.36
        draw.rect(CONT, x, Q_RING[0] + 0.17, x + 0.16, Q_RING[0] + 0.33)
    draw.metal(1, row_left, Q_RING[0], row_right, Q_RING[1])

    # GROUND RAIL
    rail_left = RER1_X
    draw.metal(1, rail_left, RAIL[0], row_right, RAIL[1])
    draw.pin(1, "gnd", row_right - 4.0, RAIL[0], row_right, RAIL[1])

    # BUSES
    for name, bottom in BUSES.items():
        draw.metal(3, row_left, bottom, row_right, bottom + BUS_WIDTH_BIAS)
        if name != "pd":
            draw.pin(3, name, row_right - 3.0, bottom, row_right, bottom + BUS_WIDTH_BIAS)

    def bus(name):
        return BUSES[name], BUSES[name] + BUS_WIDTH_BIAS

    def collector_to(x, name):
        low, high = bus(name)
        draw.metal(1, x - 0.5, Q_COLLECTOR[0], x + 0.5, PAD_TOP)
        draw.vias(1, x - 0.5, Q_COLLECTOR[0], x + 0.5, PAD_TOP)
        draw.metal(2, x - 0.5, Q_COLLECTOR[0], x + 0.5, high)
        draw.vias(2, x - 0.5, low, x + 0.5, high)

    def base_pad(x):
        bottom, left, right = BASE_PAD
        draw.metal(1, x + 0.5, bottom, x + right, Q_BASE[1])
        draw.vias(1, x + left, bottom, x + right, Q_BASE[1])
        return x + left, x + right

    def base_rail(first, last):
        draw.metal(1, xs[first] - Q_BASE_END, Q_BASE[0], xs[last] + Q_BASE_END, Q_BASE[1])

    def head_via(x0, x1, top):
        draw.vias(1, x0, top - 0.30, x1, top)

    # DUMMIES, EVERY TERMINAL TO THE RING AND THE RAIL
    for index, kind in enumerate(ROW):
        if kind == "dummy":
            draw.metal(1, xs[index] - 0.35, RAIL[1] - 0.1, xs[index] + 0.35, Q_COLLECTOR[1])

    # REFERENCE AND MIRROR
    mirror = [index for index, kind in enumerate(ROW) if kind in "RM"]
    base_rail(mirror[0], mirror[-1])
    rdeg = devices["bias_rdeg"]
    for index in mirror:
        x = xs[index]
        collector_to(x, "iref" if ROW[index] == "R" else "pd")
        if ROW[index] == "R":
            left, right = base_pad(x)
            draw.metal(2, left, BASE_PAD[0], right, bus("iref")[1])
            draw.vias(2, left, bus("iref")[0], right, bus("iref")[1])
        draw.place(rdeg, x - 0.25, HEAD_TOP - 15.43)
        draw.metal(2, x - 0.3, HEAD_TOP - 0.3, x + 0.3, Q_EMITTER_BOTTOM + 0.1)
        head_via(x - 0.23, x + 0.23, HEAD_TOP)

    # REPLICAS
    groups = {kind: [i for i, k in enumerate(ROW) if k == kind] for kind in ("q1r", "q3hr", "q3lr")}
    nets = {"q1r": "vb1", "q3hr": "vb3h", "q3lr": "vb3l"}
    feeds = {"q1r": ("bias_rr1", 9.65, 2), "q3hr": ("bias_rr3h", 5.67, 7), "q3lr": ("bias_rr3l", 3.19, 5)}
    for kind, members in groups.items():
        net = nets[kind]
        base_rail(members[0], members[-1])
        for index in members:
            collector_to(xs[index], net)

        # Base feed under one member, from the replica's bus down on Metal4
        name, length, index = feeds[kind]
        left, right = base_pad(xs[index])
        origin_y = HEAD_TOP - length - 0.43
        draw.place(devices[name], left, origin_y)
        draw.metal(2, left, HEAD_TOP - 0.3, right, BASE_PAD[0] + 0.73)
        head_via(left + 0.02, right - 0.02, HEAD_TOP)
        foot = origin_y - 0.43
        draw.metal(1, left + 0.02, foot, right - 0.02, foot + 0.3)
        draw.vias(1, left + 0.02, foot, right - 0.02, foot + 0.3)
        draw.metal(2, left - 0.2, foot - 0.35, right + 0.2, foot + 0.3)
        draw.stack(2, 4, left - 0.2, foot - 0.35, right + 0.2, foot + 0.3)
        draw.metal(4, left - 0.2, foot - 0.35, right + 0.2, bus(net)[1])
        draw.vias(3, left - 0.2, bus(net)[0], right + 0.2, bus(net)[1])

    # Emitters of q1r and q3hr to their bars, q3lr straight to its own rppd
    for kind in ("q1r", "q3hr"):
        members = groups[kind]
        for index in members:
            x = xs[index]
            draw.metal(2, x - 0.3, E_BAR[0], x + 0.3, Q_EMITTER_BOTTOM + 0.1)
            draw.vias(2, x - 0.3, E_BAR[0], x + 0.3, E_BAR[1])
        strap = E1_STRAP if kind == "q1r" else E3H_STRAP
        draw.metal(3, min(xs[members[0]] - 0.3, strap[0]), E_BAR[0], max(xs[members[-1]] + 0.3, strap[1]), E_BAR[1])
    x = xs[groups["q3lr"][0]]
    rer3l = devices["bias_rer3l"]
    origin_y = HEAD_TOP - 0.585 - 0.43
    draw.place(rer3l, x - 0.3375, origin_y)
    draw.metal(2, x - 0.3, HEAD_TOP - 0.3, x + 0.3, Q_EMITTER_BOTTOM + 0.1)
    head_via(x - 0.3, x + 0.3, HEAD_TOP)
    draw.metal(1, x - 0.3, RAIL[1] - 0.1, x + 0.3, origin_y - 0.13)

    # WIDE EMITTER RESISTORS UNDER THE RAIL
    for name, origin_x, width, strap in (("bias_rer1", RER1_X, 45.98, E1_STRAP), ("bias_rer3h", RER3H_X, 68.965, E3H_STRAP)):
        draw.place(devices[name], origin_x, WIDE_Y)
        head = WIDE_Y - 0.43
        draw.metal(2, origin_x + 0.02, head - 2.4, origin_x + width - 0.02, head + 0.3)
        draw.vias(1, origin_x + 0.02, head, origin_x + width - 0.02, head + 0.3)
        draw.metal(3, origin_x + 0.02, head - 2.4, origin_x + width - 0.02, head - 0.4)
        draw.vias(2, origin_x + 0.02, head - 2.4, origin_x + width - 0.02, head - 0.4)
        draw.metal(3, strap[0], head - 2.4, strap[1], E_BAR[1])

    # PMOS MIRROR
    px, py = PMOS_ORIGIN
    draw.place(devices["bias_pmos"], px, py)
    draw.rect(NWELL, px - 0.62, NTAP_LOW - 0.24, NTAP_ORIGIN[0] + 71.6 + 0.24, NTAP_ORIGIN[1] + 1.24)
    draw.place(devices["bias_ntap"], *NTAP_ORIGIN)
    draw.place(devices["bias_ntap"], NTAP_ORIGIN[0], NTAP_LOW)
    draw.metal(1, NTAP_JOIN[0], NTAP_LOW + 0.2, NTAP_JOIN[1], NTAP_ORIGIN[1] + 0.8)
    draw.pin(1, "vcc", NTAP_ORIGIN[0] + 0.3, NTAP_ORIGIN[1] + 0.2, NTAP_ORIGIN[0] + 3.0, NTAP_ORIGIN[1] + 0.8)

    # Gates joined by a contacted poly bar under the active
    bar = (py - 0.48, py - 0.18)
    gates = [px + 0.34 + 0.5 + gate * PMOS_PITCH for gate in range(PMOS_GATES)]
    draw.rect(GATPOLY, gates[0] - 0.5, bar[0], gates[-1] + 0.5, bar[1])
    for xc in gates:
        draw.rect(CONT, xc - 0.08, bar[0] + 0.07, xc + 0.08, bar[0] + 0.23)
    draw.metal(1, gates[0] - 0.5, bar[0] + 0.02, gates[-1] + 0.5, bar[1] - 0.04)

    for strip in range(PMOS_STRIPS):
        xc = px + 0.15 + strip * PMOS_PITCH
        if strip % 2 == 0:
            draw.metal(1, xc - 0.08, py + PMOS_HEIGHT - 1.0, xc + 0.08, NTAP_ORIGIN[1] + 0.5)
            continue
        net = DRAINS[strip // 2]
        draw.metal(1, xc - 0.105, py, xc + 0.105, py + DRAIN_VIA_RUN)
        for via in range(int((DRAIN_VIA_RUN - 0.1) / 0.48)):
            y = py + 0.1 + via * 0.48
            draw.rect(VIA[1], xc - 0.095, y, xc + 0.095, y + 0.19)
        low, high = bus(net)
        draw.metal(2, xc - 0.25, low, xc + 0.25, py + DRAIN_VIA_RUN)
        draw.vias(2, xc - 0.25, low, xc + 0.25, high)
        if net == "pd":
            draw.rect(VIA[1], xc - 0.095, bar[0] + 0.035, xc + 0.095, bar[0] + 0.225)

    # DECOUPLING PLATES
    cb = devices["bias_cb"]
    for net, x0 in CAPS.items():
        draw.place(cb, x0, CAP_Y)
        left, right = CAP_RISER[net]
        low, high = bus(net)
        draw.metal(4, left, low, right, RISER_PAD[1])
        draw.vias(3, left, low, right, high)
        draw.stack(4, 5, left, RISER_PAD[0], right, RISER_PAD[1])
        draw.metal(6, left, RISER_PAD[0], right, CAP_Y + 1.0)
        draw.vias(5, left, RISER_PAD[0], right, RISER_PAD[1])
    sheet_right = CAPS["vb3l"] + 20.6
    draw.metal(5, GROUND_RISER[0], CAP_Y - 0.6, sheet_right, CAP_Y + 20.6)

    # Ground riser from the rail to the sheet
    draw.stack(1, 4, GROUND_RISER[0], RAIL[0], GROUND_RISER[1], RAIL[1])
    draw.metal(4, GROUND_RISER[0], RAIL[0], GROUND_RISER[1], CAP_Y + 2.0)
    draw.vias(4, GROUND_RISER[0], CAP_Y - 0.6, GROUND_RISER[1], CAP_Y + 2.0)

    # Balance plate, bottom on pd, top joined to the vb3l plate on TopMetal1
    draw.place(devices["bias_cbal"], CBAL_X, CAP_Y)
    low, high = bus("pd")
    draw.metal(4, PD_RISER[0], low, PD_RISER[1], CAP_Y)
    draw.vias(3, PD_RISER[0], low, PD_RISER[1], high)
    draw.metal(5, PD_RISER[0], RISER_PAD[0], PD_RISER[1], CAP_Y)
    draw.vias(4, PD_RISER[0], RISER_PAD[0], PD_RISER[1], CAP_Y - 0.6)
    draw.metal(6, CAPS["vb3l"] + 18.6, CAP_Y + 1.0, CBAL_X + 1.5, CAP_Y + 3.5)

    # CASCODE BASE FEEDS
    for name, port, origin_x, length in RCAS:
        draw.place(devices[name], origin_x, RCAS_Y, rotation=90)
        draw.metal(1, origin_x + 0.13, NTAP_ORIGIN[1] + 0.5, origin_x + 0.43, RCAS_Y + 0.48)
        head = origin_x - length - 0.43
        draw.metal(1, head - 1.2, RCAS_Y + 0.02, head + 0.3, RCAS_Y + 0.48)
        draw.pin(1, port, head - 1.2, RCAS_Y + 0.02, head + 0.3, RCAS_Y + 0.48)

    return cell


# VARSEL_GAINMODE

# Both PCells share y = 0 at the bottom of the active, xmnl to the left of xmnh.
MNL_X = -2.0
MNH_FINGER = 2.05          # 14.35 um over 7 gates
MNL_FINGER = 3.9
MNH_STRIPS = 8
MNL_OUTWARD = 0.2          # xmnl's two strips widened beyond the active for its 0.6 mA
GM_STRIP = 0.21
GM_FAN = 0.5               # strip Metal2 beyond the active, where no strip of the other net lies beside it
GM_FAN_GAP = 0.3
GM_VIA_PITCH = 0.41

# Buses on Metal2, widths for the kit's 2 mA/um
VB3H_BUS = (3.3, 5.3)
VB3L_BUS = (4.8, 5.8)
GND_BUS = (-4.5, -1.5)
GM_TIE = (-3.8, -2.2)      # Activ of the substrate tie under the ground bus
GM_LEFT = MNL_X - 3.0
GM_RIGHT = 5.4


def draw_gainmode(devices):
    cell = gdstk.Cell("varsel_gainmode")
    draw = Drawing(cell)

    # DEVICES
    draw.place(devices["gainmode_mnl"], MNL_X, 0)
    draw.place(devices["gainmode_mnh"], 0, 0)

    def strip(xc, height, left, right, bottom, top):
        """Metal1 and Metal2 over a whole strip, a Via1 column, Metal2 on to a bus."""
        draw.metal(1, xc - left, 0, xc + right, height)
        draw.metal(2, xc - left, min(bottom, 0), xc + right, max(top, height))
        for via in range(int((height - 0.17 + 0.22) / GM_VIA_PITCH)):
            y = 0.085 + via * GM_VIA_PITCH
            draw.rect(VIA[1], xc - 0.095, y, xc + 0.095, y + 0.19)

    # XMNH: EVEN STRIPS TO GND BELOW, ODD STRIPS TO VB3H ABOVE
    half = GM_STRIP / 2
    for index in range(MNH_STRIPS):
        xc = STRIP_X + index * STRIP_PITCH
        if index % 2:
            strip(xc, MNH_FINGER, half, half, 0, VB3H_BUS[1])
            draw.metal(2, xc - GM_FAN / 2, MNH_FINGER + GM_FAN_GAP, xc + GM_FAN / 2, VB3H_BUS[1])
        else:
            strip(xc, MNH_FINGER, half, half, GND_BUS[1], MNH_FINGER)
            draw.metal(2, xc - GM_FAN / 2, GND_BUS[1], xc + GM_FAN / 2, -GM_FAN_GAP)
    draw.metal(2, STRIP_X + STRIP_PITCH - GM_FAN / 2, VB3H_BUS[0], GM_RIGHT, VB3H_BUS[1])
    draw.pin(2, "vb3h", GM_RIGHT - 1.0, VB3H_BUS[0], GM_RIGHT, VB3H_BUS[1])

    # XMNL: LEFT STRIP TO GND, RIGHT STRIP TO VB3L
    source_x = MNL_X + STRIP_X
    drain_x = source_x + STRIP_PITCH
    strip(source_x, MNL_FINGER, half + MNL_OUTWARD, half, GND_BUS[1], MNL_FINGER)
    strip(drain_x, MNL_FINGER, half, half + MNL_OUTWARD, 0, VB3L_BUS[1])
    draw.metal(2, GM_LEFT, VB3L_BUS[0], drain_x + half + MNL_OUTWARD, VB3L_BUS[1])
    draw.pin(2, "vb3l", GM_LEFT, VB3L_BUS[0], GM_LEFT + 1.0, VB3L_BUS[1])

    # GATES
    # Each gate row is joined by a contacted poly bar over the far end of the active.
    def gate_bar(x0, height, gates):
        bottom = height + 0.18
        first = x0 + GATE_X
        last = first + (gates - 1) * STRIP_PITCH + GATE_LENGTH
        draw.rect(GATPOLY, first - 0.09, bottom, last + 0.09, bottom + 0.30)
        for gate in range(gates):
            xc = first + GATE_LENGTH / 2 + gate * STRIP_PITCH
            draw.rect(CONT, xc - 0.08, bottom + 0.07, xc + 0.08, bottom + 0.23)
        return first - 0.095, bottom + 0.02, last + 0.095, bottom + 0.28

    # xmnh's gate bar runs left on Metal1 into xmnl's drain strip, which is vb3l.
    x0, y0, x1, y1 = gate_bar(0, MNH_FINGER, 7)
    draw.metal(1, drain_x, y0, x1, y1)

    # MODE from the left edge to xmnl's gate
    x0, y0, x1, y1 = gate_bar(MNL_X, MNL_FINGER, 1)
    draw.metal(1, GM_LEFT, y0, x1, y1)
    draw.metal(1, GM_LEFT, y0 - 0.5, GM_LEFT + 1.0, y1)
    draw.pin(1, "mode", GM_LEFT, y0 - 0.5, GM_LEFT + 1.0, y1)

    # GROUND BUS OVER THE SUBSTRATE TIE
    draw.metal(2, GM_LEFT, GND_BUS[0], GM_RIGHT, GND_BUS[1])
    tie_left, tie_right = GM_LEFT + 0.5, GM_RIGHT - 0.5
    draw.rect(ACTIV, tie_left, GM_TIE[0], tie_right, GM_TIE[1])
    draw.rect(PSD, tie_left - 0.2, GM_TIE[0] - 0.2, tie_right + 0.2, GM_TIE[1] + 0.2)
    for column in range(int((tie_right - tie_left - 0.14) / 0.36)):
        x = tie_left + 0.12 + column * 0.36
        for row in range(3):
            y = GM_TIE[0] + 0.26 + row * 0.42
            draw.rect(CONT, x, y, x + 0.16, y + 0.16)
    draw.metal(1, tie_left, GM_TIE[0], tie_right, GM_TIE[1])
    draw.vias(1, tie_left, GM_TIE[0], tie_right, GM_TIE[1])
    draw.pin(2, "gnd", GM_RIGHT - 1.0, GND_BUS[0], GM_RIGHT, GND_BUS[1])

    return cell


# VARSEL_LNA2

# One row of npn13G2 PCells with shared substrate rings: Q3h, Q3l, Q4, then the bleed (Nx 4).
# Nx 2 units step by 7.65 um (one emitter pitch plus 5.8 um ring to ring).
Q3H_X = [0.0, 7.65, 15.3]
Q3L_X = [22.95, 30.6, 38.25]
Q4_X = [45.9, 53.55]
QBL_X = 61.2
QBL_SPAN = 3 * EMITTER_PITCH
UNIT_SPAN = EMITTER_PITCH
RING_TOP = (3.08, 3.58)
ROW_LEFT = -RING_END
ROW_RIGHT = QBL_X + QBL_SPAN + RING_END

# Nets above the row: mid and c4 on Metal2 bands over the collector strips
BAND_TOP = 2.9
MID_DROP = [(41.3, 43.6), (57.3, 59.5)]   # mid falls to Q4's emitter bands in the gaps beside Q4

# Base exits in the gaps, Metal1 pad, Via1, then Metal2 downward
PAD_BOTTOM = -2.4
PAD_VIA_TOP = -1.3
BL_EXIT = (41.0, 43.6)
VCAS_EXIT = (49.2, 52.1)
BBL_EXIT = (57.2, 59.6)

# Emitter sheets on Metal3 and Rdeg between them in the gap under Q3h and Q3l
E2_BOTTOM = -8.0
EL_BOTTOM = -4.6
RDEG_ORIGIN = (20.4, -8.0)  # turned 90 degrees, the heads are 4 um runs along y

# Low-gain drive under the row
CICH_AT = (0.0, -19.0)
CDRV_AT = (12.0, -16.5)
MDRV_AT = (21.5, -14.5)
MDRV_FINGER = 2.0
MDRV_STRIPS = 11
SW_BUS = (-16.2, -15.5)
SWO_BUS = (-11.3, -10.6)
RDRV_AT = (21.5, -9.5)
RSW_AT = (22.0, -26.5)
RSWO_AT = (29.0, -15.6)
CBLK_AT = (31.0, -20.0)
VBL_RUN = (-12.6, -12.0)   # vbl on Metal2 from the gate of xmdrv to both base feeds
VBH_RUN = (-13.5, -12.9)   # vbh on Metal3 from xrbh to its pin beside vbl's
RBL_AT = (44.2, -10.4)
RBBL_AT = (57.2, -8.8)
RBH_AT = (-8.5, -6.0)
RGL_AT = (42.0, -31.0)     # turned 90 degrees, 70 um along x under the drive
SOUTH_TIE = (-29.6, -28.0)

# Cascode decoupling under Q4 and the bleed
CCAS_AT = [42.0, 63.8]
CCAS_TOP = -14.2
CCAS_SIDE = 20.0
VCAS_SHEET = (-13.0, -11.3)  # TopMetal1
NCAS_BAR = 4.0
NCAS_VIAS = 3.0

# Output match above Q4
C4_RISER = (49.0, 52.3)
C4_STACK = (4.2, 6.0)
COUT1_AT = (49.4, 7.3)
COUT2_AT = (57.0, 6.8)
CDAMP_AT = (33.5, 5.5)
RDAMP_AT = (46.6, 4.72)   # pSD 0.33 um above the ring's
TAP_PAD = (53.6, 55.6)


def rppd_heads(x, y, width, length, rhigh=False):
    """Lower and upper Metal1 heads of an unturned rppd or rhigh at (x, y)."""
    inner, outer = (0.15, 0.41) if rhigh else (0.13, 0.43)
    return ((x + 0.02, y - outer, x + width - 0.02, y - inner),
            (x + 0.02, y + length + inner, x + width - 0.02, y + length + outer))


def draw_lna2(devices):
    cell = gdstk.Cell("varsel_lna2")
    draw = Drawing(cell)
    units = {"q3h": Q3H_X, "q3l": Q3L_X, "q4": Q4_X}

    # DEVICES
    for xs in units.values():
        for x in xs:
            draw.place(devices["lna2_q"], x, 0)
    draw.place(devices["lna2_qbl"], QBL_X, 0)

    def span(x, emitters=UNIT_SPAN):
        return x - STRIP_END, x + emitters + STRIP_END

    # SUBSTRATE TIES ON BOTH SIDES OF THE RING
    for low, high in (RING, RING_TOP):
        for column in range(int((ROW_RIGHT - ROW_LEFT - 0.3 + 0.2) / 0.36)):
            x = ROW_LEFT + 0.15 + column * 0.36
            draw.rect(CONT, x, low + 0.17, x + 0.16, low + 0.33)
        draw.metal(1, ROW_LEFT, low, ROW_RIGHT, high)
    draw.pin(1, "gnd", 20.0, RING[0], 30.0, RING[1])

    # MID: COLLECTORS OF Q3H, Q3L AND THE BLEED, EMITTERS OF Q4
    mid_units = Q3H_X + Q3L_X
    for x in mid_units:
        left, right = span(x)
        draw.vias(1, left, COLLECTOR[0], right, COLLECTOR[1])
    for a, b in zip(mid_units, mid_units[1:]):
        draw.metal(1, span(a)[1] - 0.1, COLLECTOR[0], span(b)[0] + 0.1, COLLECTOR[1])
    left, right = MID_DROP[0]
    draw.metal(2, span(Q3H_X[0])[0], COLLECTOR[0], right, BAND_TOP)
    draw.metal(2, left, EMITTER[0], right, BAND_TOP)
    draw.metal(2, right - 0.1, EMITTER[0], span(Q4_X[0])[0] + 0.1, EMITTER[1])
    draw.metal(2, span(Q4_X[0])[1] - 0.1, EMITTER[0], span(Q4_X[1])[0] + 0.1, EMITTER[1])
    left, right = MID_DROP[1]
    qbl_left, qbl_right = span(QBL_X, QBL_SPAN)
    draw.metal(2, span(Q4_X[1])[1] - 0.1, EMITTER[0], left + 0.1, EMITTER[1])
    draw.metal(2, left, EMITTER[0], right, BAND_TOP)
    draw.metal(2, left, COLLECTOR[0], qbl_right, BAND_TOP)
    draw.vias(1, qbl_left, COLLECTOR[0], qbl_right, COLLECTOR[1])

    # C4: Q4'S COLLECTORS, METAL3 BAND AND RISER TO THE OUTPUT MATCH
    # Metal2 only on the strips, because a Metal2 band beside the emitter bands put 1 fF more on c4.
    c4_left, c4_right = span(Q4_X[0])[0], span(Q4_X[1])[1]
    for x in Q4_X:
        left, right = span(x)
        draw.metal(2, left, COLLECTOR[0], right, COLLECTOR[1])
        draw.vias(1, left, COLLECTOR[0], right, COLLECTOR[1])
        draw.vias(2, left, COLLECTOR[0], right, COLLECTOR[1])
    draw.metal(3, c4_left, COLLECTOR[0], c4_right, BAND_TOP)
    draw.metal(3, C4_RISER[0], COLLECTOR[0], C4_RISER[1], C4_STACK[1])
    draw.pin(3, "c4", C4_RISER[0], COLLECTOR[0], C4_RISER[1], BAND_TOP)

    # EMITTER SHEETS AND RDEG
    for name, xs, bottom in (("e2", Q3H_X, E2_BOTTOM), ("el", Q3L_X, EL_BOTTOM)):
        for x in xs:
            left, right = span(x)
            draw.vias(2, left, EMITTER[0], right, EMITTER[1])
        draw.metal(3, span(xs[0])[0], bottom, span(xs[-1])[1], EMITTER[1])
    draw.pin(3, "e2", 0.0, E2_BOTTOM, 4.0, E2_BOTTOM + 1.0)
    ox, oy = RDEG_ORIGIN
    draw.place(devices["lna2_rdeg"], ox, oy, rotation=90)
    low, high = oy + 0.02, oy + 3.98
    draw.stack(1, 3, ox - 1.6, low, ox - 0.69, high)
    draw.metal(3, span(Q3H_X[-1])[1] - 0.2, low, ox - 0.69, high)
    draw.stack(1, 3, ox + 0.13, low, ox + 1.05, high)
    draw.metal(3, ox + 0.13, low, span(Q3L_X[0])[0] + 0.1, high)

    # BASE EXITS
    def base_exit(x0, x1, bottom):
        draw.metal(1, x0, PAD_BOTTOM, x1, BASE[1])
        draw.vias(1, x0, PAD_BOTTOM, x1, PAD_VIA_TOP)
        draw.metal(2, x0, bottom, x1, PAD_VIA_TOP)

    for xs in units.values():
        draw.metal(1, xs[0] - BASE_END, BASE[0], xs[-1] + UNIT_SPAN + BASE_END, BASE[1])
    base_exit(*BL_EXIT, -11.5)
    base_exit(*VCAS_EXIT, PAD_BOTTOM)
    draw.vias(2, *VCAS_EXIT[:1], PAD_BOTTOM, VCAS_EXIT[1], PAD_VIA_TOP)
    draw.metal(1, BBL_EXIT[0], BASE[0], QBL_X, BASE[1])
    base_exit(*BBL_EXIT, RBBL_AT[1] + 3.19 + 0.13)

    # BH: LEFT END OF THE ROW, DOWN TO XRBH AND XCICH
    spine = (-6.5, -5.5)
    draw.metal(1, spine[0], BASE[0], -BASE_END + 0.05, BASE[1])
    draw.metal(1, spine[0], -11.0, spine[1], BASE[1])
    draw.stack(1, 5, spine[0], -11.0, spine[0] + 2.0, -9.6)
    draw.metal(5, spine[0], -11.0, CICH_AT[0], -9.6)
    ox, oy = RBH_AT
    draw.place(devices["lna2_rb"], ox, oy)
    lower, upper = rppd_heads(ox, oy, 1.0, 3.7)
    draw.metal(1, upper[0], upper[1], spine[1], upper[3])
    draw.metal(1, lower[0], VBH_RUN[0], lower[2], lower[3])
    draw.stack(1, 3, lower[0], VBH_RUN[0], lower[2], VBH_RUN[1])

    # GROUND DOWN THE LEFT EDGE TO THE SOUTH TIE
    draw.metal(1, -4.0, SOUTH_TIE[0], ROW_LEFT + 0.15, RING[1])
    tie_left, tie_right = -30.0, 41.0
    draw.rect(ACTIV, tie_left, SOUTH_TIE[0], tie_right, SOUTH_TIE[1])
    draw.rect(PSD, tie_left - 0.2, SOUTH_TIE[0] - 0.2, tie_right + 0.2, SOUTH_TIE[1] + 0.2)
    for column in range(int((tie_right - tie_left - 0.14) / 0.36)):
        x = tie_left + 0.12 + column * 0.36
        for row in range(3):
            y = SOUTH_TIE[0] + 0.26 + row * 0.42
            draw.rect(CONT, x, y, x + 0.16, y + 0.16)
    draw.metal(1, tie_left, SOUTH_TIE[0], tie_right, SOUTH_TIE[1])

    # COUPLING AND THE LOW-GAIN DRIVE: XCICH, XCDRV, XMDRV, XRDRV, XCBLK
    draw.place(devices["lna2_cich"], *CICH_AT)
    draw.place(devices["lna2_cdrv"], *CDRV_AT)
    draw.metal(6, CICH_AT[0] + 8.5, -15.0, CDRV_AT[0] + 0.8, -13.0)
    pad = (4.0, -23.0, 6.0, -21.0)
    draw.metal(6, pad[0], pad[1], pad[2], CICH_AT[1] + 0.5)
    draw.metal(5, *pad)
    draw.vias(5, *pad)
    draw.pin(5, "in", *pad)

    mx, my = MDRV_AT
    draw.place(devices["lna2_mdrv"], mx, my)
    half = GM_STRIP / 2
    for index in range(MDRV_STRIPS):
        xc = mx + STRIP_X + index * STRIP_PITCH
        draw.metal(1, xc - half, my, xc + half, my + MDRV_FINGER)
        for via in range(int((MDRV_FINGER - 0.17 + 0.22) / GM_VIA_PITCH)):
            y = my + 0.085 + via * GM_VIA_PITCH
            draw.rect(VIA[1], xc - 0.095, y, xc + 0.095, y + 0.19)
        if index % 2:
            draw.metal(2, xc - half, my, xc + half, SWO_BUS[1])
            draw.metal(2, xc - GM_FAN / 2, my + MDRV_FINGER + GM_FAN_GAP, xc + GM_FAN / 2, SWO_BUS[1])
        else:
            draw.metal(2, xc - half, SW_BUS[0], xc + half, my + MDRV_FINGER)
            draw.metal(2, xc - GM_FAN / 2, SW_BUS[0], xc + GM_FAN / 2, my - GM_FAN_GAP)
    draw.metal(2, CDRV_AT[0] + 5.0, SW_BUS[0], mx + 5.8, SW_BUS[1])
    draw.stack(2, 5, CDRV_AT[0] + 5.0, SW_BUS[0], CDRV_AT[0] + 6.6, SW_BUS[0] + 1.6)
    draw.metal(2, mx - 0.2, SWO_BUS[0], RSWO_AT[0] + 0.5, SWO_BUS[1])

    # gate bar over the far end of the fingers, on to vbl
    bottom = my + MDRV_FINGER + 0.18
    first = mx + GATE_X
    last = first + 9 * STRIP_PITCH + GATE_LENGTH
    draw.rect(GATPOLY, first - 0.09, bottom, last + 0.09, bottom + 0.30)
    for gate in range(10):
        xc = first + GATE_LENGTH / 2 + gate * STRIP_PITCH
        draw.rect(CONT, xc - 0.08, bottom + 0.07, xc + 0.08, bottom + 0.23)
    draw.metal(1, first - 0.095, bottom + 0.02, 28.6, bottom + 0.28)
    vbl_pad = (27.6, VBL_RUN[0], 28.6, -11.7)
    draw.metal(1, *vbl_pad)
    draw.vias(1, *vbl_pad)
    draw.metal(2, *vbl_pad)
    draw.metal(2, vbl_pad[0], VBL_RUN[0], RBBL_AT[0] + 2.0, VBL_RUN[1])
    draw.pin(2, "vbl", *vbl_pad)
    draw.metal(3, RBH_AT[0], VBH_RUN[0], vbl_pad[2], VBH_RUN[1])
    draw.pin(3, "vbh", vbl_pad[0], VBH_RUN[0], vbl_pad[2], VBH_RUN[1])

    # swo: xrdrv above the switch, xrswo beside it
    ox, oy = RDRV_AT
    draw.place(devices["lna2_rdrv"], ox, oy)
    lower, upper = rppd_heads(ox, oy, 6.0, 0.5)
    draw.metal(2, lower[0], SWO_BUS[0], mx + 5.8, lower[3])
    draw.vias(1, *lower)
    drv = (28.0, -9.6, 30.0, -7.6)
    draw.metal(1, upper[0], upper[1], drv[2], upper[3])
    draw.stack(1, 5, *drv)
    draw.vias(5, *drv)
    draw.metal(6, drv[0], CBLK_AT[1] + 6.5, CBLK_AT[0] + 2.0, drv[3])
    draw.place(devices["lna2_cblk"], *CBLK_AT)

    ox, oy = RSWO_AT
    draw.place(devices["lna2_rswo"], ox, oy)
    lower, upper = rppd_heads(ox, oy, 0.5, 3.5)
    draw.metal(1, upper[0], upper[1], upper[2], SWO_BUS[1])
    draw.vias(1, upper[0], SWO_BUS[0], upper[2], SWO_BUS[1])
    draw.metal(1, lower[0], SOUTH_TIE[1] - 0.1, lower[2], lower[3])

    ox, oy = RSW_AT
    draw.place(devices["lna2_rsw"], ox, oy)
    lower, upper = rppd_heads(ox, oy, 0.5, 10.0, rhigh=True)
    draw.metal(1, upper[0], upper[1], upper[2], SW_BUS[1])
    draw.vias(1, upper[0], SW_BUS[0], upper[2], SW_BUS[1])
    draw.metal(1, lower[0], SOUTH_TIE[1] - 0.1, lower[2], lower[3])

    # BL: THE GAP BESIDE Q4, DOWN TO XCBLK, XRBL AND XRGL
    bl = (41.3, -11.5, 43.6, -9.5)
    draw.stack(1, 5, *bl)
    draw.metal(5, CBLK_AT[0] + 9.0, bl[1], bl[2], bl[3])
    ox, oy = RBL_AT
    draw.place(devices["lna2_rb"], ox, oy)
    lower, upper = rppd_heads(ox, oy, 1.0, 3.7)
    draw.metal(1, bl[2] - 0.6, upper[1], upper[2], upper[3])
    draw.vias(1, bl[2] - 0.6, upper[1], bl[2], upper[3])
    draw.metal(1, lower[0], VBL_RUN[0], lower[2], lower[3])
    draw.vias(1, lower[0], VBL_RUN[0], lower[2], VBL_RUN[1])

    ox, oy = RGL_AT
    draw.place(devices["lna2_rgl"], ox, oy, rotation=90)
    draw.metal(1, ox, oy + 0.02, ox + 0.6, bl[3])
    draw.metal(1, ox - 70.43, oy + 0.02, ox - 70.13, SOUTH_TIE[1])

    # BLEED: XRBBL UNDER THE GAP, XREBL AT THE RIGHT END OF THE ROW
    ox, oy = RBBL_AT
    draw.place(devices["lna2_rbbl"], ox, oy)
    lower, upper = rppd_heads(ox, oy, 2.0, 3.19)
    draw.vias(1, *upper)
    draw.metal(1, lower[0], VBL_RUN[0], lower[2], lower[3])
    draw.vias(1, lower[0], VBL_RUN[0], lower[2], VBL_RUN[1])

    ox, oy = ROW_RIGHT + 1.1, -2.4
    draw.place(devices["lna2_rebl"], ox, oy)
    lower, upper = rppd_heads(ox, oy, 2.95, 0.585)
    draw.metal(2, qbl_right - 0.1, EMITTER[0], upper[2], EMITTER[1])
    draw.metal(2, upper[0], upper[1], upper[2], EMITTER[1])
    draw.vias(1, *upper)
    draw.metal(1, ROW_RIGHT - 0.5, RING[0], lower[2], lower[3])

    # CASCODE DECOUPLING
    ox, oy = VCAS_EXIT[0], VCAS_SHEET[0]
    draw.metal(3, VCAS_EXIT[0], oy, VCAS_EXIT[1], PAD_VIA_TOP)
    draw.stack(3, 5, VCAS_EXIT[0], oy, VCAS_EXIT[1], VCAS_SHEET[1])
    draw.vias(5, VCAS_EXIT[0], oy, VCAS_EXIT[1], VCAS_SHEET[1])
    draw.pin(3, "vcas", VCAS_EXIT[0], -8.0, VCAS_EXIT[1], -6.5)
    margin = 0.6
    draw.metal(6, CCAS_AT[0] + margin, VCAS_SHEET[0], CCAS_AT[-1] + CCAS_SIDE - margin, VCAS_SHEET[1])
    plate_bottom = CCAS_TOP - CCAS_SIDE
    for x in CCAS_AT:
        draw.place(devices["lna2_ccas"], x, plate_bottom)
        draw.metal(6, x + margin, CCAS_TOP - 1.0, x + CCAS_SIDE - margin, VCAS_SHEET[0] + 0.1)

    # ncas bar under both plates, via stack down to xrcas, dec below it
    bar_top = plate_bottom - 0.6
    draw.metal(5, CCAS_AT[0] - 0.6, bar_top - NCAS_BAR, CCAS_AT[-1] + CCAS_SIDE + 0.6, bar_top + 0.1)
    centre = (CCAS_AT[0] + CCAS_SIDE + CCAS_AT[1]) / 2
    ox = centre - 13.5 / 2
    stack_bottom = bar_top - NCAS_BAR
    draw.stack(1, 5, ox + 0.02, stack_bottom, ox + 13.48, stack_bottom + NCAS_VIAS)
    oy = stack_bottom + 0.3 - 0.93
    draw.place(devices["lna2_rcas"], ox, oy)
    lower, _ = rppd_heads(ox, oy, 13.5, 0.5)
    draw.metal(1, lower[0], lower[1] - 0.8, lower[2], lower[3])
    draw.pin(1, "dec", lower[0], lower[1] - 0.8, lower[2], lower[3])

    # OUTPUT MATCH: XRDAMP, XCDAMP, XCOUT1, XCOUT2
    c4_stack = (C4_RISER[0], C4_STACK[0], C4_RISER[1], C4_STACK[1])
    draw.stack(3, 5, *c4_stack)
    draw.vias(5, *c4_stack)
    draw.metal(6, *c4_stack)
    draw.metal(6, COUT1_AT[0] + 0.02, C4_STACK[1] - 0.1, COUT1_AT[0] + 2.54, COUT1_AT[1] + 0.6)
    draw.place(devices["lna2_cout1"], *COUT1_AT)
    draw.place(devices["lna2_cout2"], *COUT2_AT)
    tap = (TAP_PAD[0], COUT1_AT[1] + 0.5, TAP_PAD[1], COUT1_AT[1] + 2.2)
    draw.metal(5, COUT1_AT[0] + 2.5, tap[1], tap[2], tap[3])
    draw.vias(5, *tap)
    draw.metal(6, tap[0], tap[1], COUT2_AT[0] + 0.6, tap[3])
    draw.pin(5, "tap", *tap)
    draw.pin(5, "out", COUT2_AT[0] + 3.5, COUT2_AT[1] - 0.6, COUT2_AT[0] + 4.96, COUT2_AT[1] + 0.1)

    ox, oy = RDAMP_AT
    draw.place(devices["lna2_rdamp"], ox, oy)
    lower, upper = rppd_heads(ox, oy, 2.0, 3.2)
    draw.metal(1, lower[0], lower[1], C4_RISER[0] + 0.8, lower[3])
    draw.stack(1, 3, C4_RISER[0], lower[1], C4_RISER[0] + 0.8, lower[3])
    damp = (ox - 2.0, upper[1], ox, upper[1] + 1.8)
    draw.metal(1, damp[0], upper[1], upper[2], upper[3])
    draw.stack(1, 5, *damp)
    draw.vias(5, *damp)
    draw.metal(6, CDAMP_AT[0] + 9.5, damp[1], damp[2], damp[3])
    draw.place(devices["lna2_cdamp"], *CDAMP_AT)
    draw.pin(5, "vc", CDAMP_AT[0] - 0.6, 9.5, CDAMP_AT[0] + 0.4, 11.5)

    return cell


LEAVES = {"varsel_trsw": draw_trsw, "varsel_lna1": draw_lna1, "varsel_bias": draw_bias,
          "varsel_gainmode": draw_gainmode, "varsel_lna2": draw_lna2}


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
