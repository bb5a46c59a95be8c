import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# layout/ holds the modules that the scripts import, as it does when they run
sys.path.insert(0, str(ROOT / "layout"))
import drawn
from layers import LAYERS


# DRAWN SWITCH CASE

def add(cell, name, x0, y0, x1, y1):
    layer, datatype = LAYERS[name]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def via_array(cell, name, x0, y0, columns, rows, size=0.19, pitch=0.48):
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            add(cell, name, x, y, x + size, y + size)
    return columns * rows


def label(cell, name, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYERS[name][0], texttype=25))


def draw_switch(folder, cell_name="varsel_trsw", plate_sides=(10.0, 10.0), feed=5.0):
    """Two MOS instances of two gates, a source bus on Metal2 to TopMetal1, two plates.

    Strips as drawn in the switch: the device's own 0.16 um Metal1 over the whole
    active, and 0.21 um Metal1 with Metal2 and two Via1 on the strip's own half.
    """
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    device = library.new_cell("case_nmos")
    add(device, "Activ", 0, 0, 1.5, 2.0)
    for gate in range(2):
        add(device, "GatPoly", 0.34 + gate * 0.51, -0.18, 0.47 + gate * 0.51, 2.18)
    for strip in range(3):
        add(device, "Metal1", 0.07 + strip * 0.51, 0, 0.23 + strip * 0.51, 2.0)
    top = library.new_cell(cell_name)

    for instance in range(2):
        x0 = instance * 2.0
        top.add(gdstk.Reference(device, (x0, 0)))
        for strip in range(3):
            xc = x0 + 0.15 + strip * 0.51
            if strip % 2:
                low, high = 1.0, 3.05
            else:
                low, high = -1.05, 1.0
            add(top, "Metal1", xc - 0.105, max(low, 0), xc + 0.105, min(high, 2.0))
            add(top, "Metal2", xc - 0.105, low, xc + 0.105, high)
            for via in range(2):
                y = max(low, 0) + 0.085 + via * 0.41
                add(top, "Via1", xc - 0.095, y, xc + 0.095, y + 0.19)

    # source bus, 6 um wide from y = -7 to -1
    for name in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        add(top, name, -1.0, -7.0, 22.0, -1.0)
    counts = {name: via_array(top, name, 0.0, -6.0, 8, 3) for name in ("Via2", "Via3", "Via4")}
    counts["TopVia1"] = via_array(top, "TopVia1", 0.0, -5.0, 4, 1, size=0.42, pitch=0.84)
    label(top, "Metal2", "src", 20.0, -4.0)

    # ANT bus on Metal2 alone, 4 um above the source bus
    add(top, "Metal2", -1.0, 3.0, 7.0, 9.0)
    label(top, "Metal2", "ant", 1.0, 6.0)

    # plates, feeds and ground bars
    bar_vias = 0
    for plate, side in enumerate(plate_sides):
        cap = library.new_cell(f"case_cap{plate}")
        add(cap, "MIM", 0, 0, side, side)
        add(cap, "Metal5", -0.6, -0.6, side + 0.6, side + 0.6)
        add(cap, "TopMetal1", 0.12, 0.12, side - 0.12, side - 0.12)
        x0 = plate * 11.2
        mim_top = -7.0 - feed
        top.add(gdstk.Reference(cap, (x0, mim_top - side)))
        add(top, "TopMetal1", x0 + 1.0, mim_top - 0.5, x0 + 9.0, -7.0)
        bottom = mim_top - side - 0.6
        add(top, "Metal5", x0 + 1.0, bottom - 3.0, x0 + 9.0, bottom + 0.3)
        add(top, "Metal4", x0 + 1.0, bottom - 3.0, x0 + 9.0, bottom + 0.3)
        bar_vias += via_array(top, "Via4", x0 + 1.2, bottom - 2.8, 10, 4)

    path = folder / f"{cell_name}.gds"
    library.write_gds(str(path))
    return path, counts, bar_vias


def read_case(folder, **options):
    path, counts, bar_vias = draw_switch(folder, **options)
    drawing = drawn.read_switch(drawn.Layout(path, "varsel_trsw"))
    return drawing, counts, bar_vias


# DRAWN DECOUPLING CASE

def draw_decoupling(folder, plates=1, stack_top="Metal5"):
    """Plates of 20 um on one Metal5 bar, 3.9 um beyond the bottom plates, stacked down to dec."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cap = library.new_cell("case_ccas")
    add(cap, "MIM", 0, 0, 20, 20)
    add(cap, "Metal5", -0.6, -0.6, 20.6, 20.6)
    add(cap, "TopMetal1", 0.55, 0.55, 19.45, 19.45)
    top = library.new_cell("varsel_lna1")
    for plate in range(plates):
        x0 = plate * 21.8
        top.add(gdstk.Reference(cap, (x0, 0)))
        add(top, "TopMetal1", x0 + 0.6, -3.0, x0 + 19.4, 0.7)
    width = 18.8 + (plates - 1) * 21.8
    add(top, "Metal5", 0.6, 20.3, 0.6 + width, 24.5)
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    counts = {}
    for lower, via in zip(metals, ["Via1", "Via2", "Via3", "Via4"]):
        if lower == stack_top:
            break
        add(top, lower, 0.6, 21.5, 19.4, 24.5)
        counts[via] = via_array(top, via, 0.8, 21.7, 38, 6)
    label(top, "Metal1", "dec", 10.0, 23.0)
    path = folder / "varsel_lna1.gds"
    library.write_gds(str(path))
    return path, counts


def draw_shared_decoupling(folder, resistor=True):
    """Two plates of 20 um on one Metal5 bar over a 13.5 um stack, an rppd from it to dec."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cap = library.new_cell("case_ccas")
    add(cap, "MIM", 0, 0, 20, 20)
    add(cap, "Metal5", -0.6, -0.6, 20.6, 20.6)
    add(cap, "TopMetal1", 0.55, 0.55, 19.45, 19.45)
    rppd = library.new_cell("case_rppd")
    add(rppd, "PolyRes", 0, 0, 13.5, 0.5)
    add(rppd, "Metal1", 0.02, -0.43, 13.48, -0.13)
    add(rppd, "Metal1", 0.02, 0.63, 13.48, 0.93)
    top = library.new_cell("varsel_lna2")
    for x0 in (0.0, 21.8):
        top.add(gdstk.Reference(cap, (x0, 0)))
        add(top, "TopMetal1", x0 + 0.6, 19.0, x0 + 19.4, 22.0)
    add(top, "Metal5", -0.6, -4.6, 42.4, -0.5)
    counts = {}
    for lower, via in zip(["Metal1", "Metal2", "Metal3", "Metal4"], ["Via1", "Via2", "Via3", "Via4"]):
        add(top, lower, 14.15, -4.6, 27.65, -1.6)
        counts[via] = via_array(top, via, 14.35, -4.4, 28, 6)
    add(top, "Metal5", 14.15, -4.6, 27.65, -1.6)
    if resistor:
        top.add(gdstk.Reference(rppd, (14.15, -5.23)))
    add(top, "Metal1", 14.17, -6.8, 27.63, -5.36)
    label(top, "Metal1", "dec", 20.0, -6.3)
    path = folder / "varsel_lna2.gds"
    library.write_gds(str(path))
    return path, counts
