import importlib.util
import math
import os
import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
GEOMETRY = ROOT / "layout" / "geometry.toml"
GENERATED = ROOT / "cells" / "varsel_estimates.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"

# layout/ holds the layer map that the script imports, as it does when run
sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("estimates", ROOT / "layout" / "estimates.py")
estimates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(estimates)

EPS_OXIDE = 4.1 * 8.8541878e-18  # F/um


def subcircuits(text):
    return {line.split()[1]: line.split()[2:]
            for line in text.splitlines() if line.lower().startswith(".subckt")}


def write_geometry(folder, old, new, *more):
    text = GEOMETRY.read_text()
    edits = [(old, new)] + list(zip(more[::2], more[1::2]))
    for before, after in edits:
        assert before in text
        text = text.replace(before, after, 1)
    path = folder / "geometry.toml"
    path.write_text(text)
    return path


# RF MIM PLATE

def test_plate_against_hand_values():
    plate = estimates.rf_plate(10.0, 10.0, 5.0)

    # kit RF MIM equations worked by hand for w = l = 10 um, wfeed = 5 um
    assert plate.lplate == pytest.approx(4.0173e-12, rel=1e-3)
    assert plate.lfeed == pytest.approx(3.8330e-12, rel=1e-3)
    assert plate.lskin == pytest.approx(1.8809e-12, rel=1e-3)
    assert plate.rmim == pytest.approx(0.27379, rel=1e-3)
    assert plate.rskin == pytest.approx(0.22482, rel=1e-3)
    assert plate.lmim == pytest.approx(9.8025e-12, rel=1e-3)
    assert plate.c == pytest.approx(151.6e-15, rel=1e-3)


def test_plate_skin_branch_at_60_ghz():
    plate = estimates.rf_plate(10.0, 10.0, 5.0)

    # Lskin of 1.8809 pH is 0.70908 ohm at 60 GHz, in parallel with 0.22482 ohm
    x, r = 0.70908, 0.22482
    skin = complex(x * x * r, x * r * r) / (r * r + x * x)
    z = plate.impedance(60e9)
    assert z.real == pytest.approx(0.27379 + skin.real, rel=1e-3)
    assert z.imag == pytest.approx(2 * math.pi * 60e9 * 9.8025e-12 + skin.imag, rel=1e-3)


@pytest.mark.parametrize("w, l, wfeed", [(5.0, 10.0, 3.0), (10.0, 80.0, 3.0),
                                         (10.0, 10.0, 9.0), (40.0, 40.0, 32.0),
                                         (10.0, 10.0, 0.5)])
def test_plate_outside_kit_range_fails(w, l, wfeed):
    with pytest.raises(estimates.GeometryError, match="RF MIM equations"):
        estimates.rf_plate(w, l, wfeed)


def test_plate_equations_match_kit_file():
    text = (KIT / "ngspice" / "models" / "capacitors_mod.lib").read_text()
    body = text[text.index(".subckt cap_rfcmim"):text.index(".ends cap_rfcmim")]
    params = dict(re.findall(r"\.param\s+(\w+)\s*=\s*\{(.+?)\}", body))
    assert {"lplate_val", "lfeed_val", "lskin_val", "rmim_val", "rskin_val"} <= set(params)

    w, l, wfeed = 23.0, 31.0, 12.0
    plate = estimates.rf_plate(w, l, wfeed)
    scope = {"w": w * 1e-6, "l": l * 1e-6, "wfeed": wfeed * 1e-6, "sf": 1e-6, "log": math.log}
    kit = {name: eval(expression, {"__builtins__": {}}, scope)
           for name, expression in params.items() if name.endswith("_val")
           and name not in ("cox_val", "csub_val", "rsub_val")}
    assert plate.lplate == pytest.approx(kit["lplate_val"], rel=1e-9)
    assert plate.lfeed == pytest.approx(kit["lfeed_val"], rel=1e-9)
    assert plate.lskin == pytest.approx(kit["lskin_val"], rel=1e-9)
    assert plate.rmim == pytest.approx(kit["rmim_val"], rel=1e-9)
    assert plate.rskin == pytest.approx(kit["rskin_val"], rel=1e-9)

    assert re.search(r"CJSW=40E-18", text)
    assert re.search(r"R1 PLUS 1 r=55m", text)
    corners = (KIT / "ngspice" / "models" / "cornerCAP.lib").read_text()
    typical = corners[corners.index(".LIB cap_typ"):corners.index(".ENDL cap_typ")]
    assert re.search(r"cap_carea\s*=\s*1\.5E-15", typical)


# BARS, VIAS AND METAL DATA

def test_bar_against_closed_form_and_sheet_resistance():
    # Grover's closed form, l = 100, w = 2, t = 0.49 um: 0.2 l (ln(2l/(w+t)) + 0.5
    # + 0.2235 (w+t)/l) nH with l in mm gives 97.83 pH
    single = estimates.bar(["Metal5"], 100.0, 2.0)
    assert single.l == pytest.approx(97.83e-12, rel=0.01)
    assert single.r == pytest.approx(50 * 0.088, rel=1e-6)

    # Metal4 and Metal5 strapped: 1.52 um tall, 90.95 pH, half the resistance
    stacked = estimates.bar(["Metal4", "Metal5"], 100.0, 2.0)
    assert stacked.l == pytest.approx(90.95e-12, rel=0.01)
    assert stacked.r == pytest.approx(50 * 0.044, rel=1e-6)

    fed = estimates.bar(["Metal4", "Metal5"], 100.0, 2.0, distributed=True)
    assert fed.r == pytest.approx(stacked.r / 3, rel=1e-9)
    assert fed.l == pytest.approx(stacked.l / 3, rel=1e-9)


def test_short_wide_bar_stays_near_closed_form():
    # 10 x 10 um plate of 0.5 um metal, where Grover's form gives 2.758 pH
    assert estimates.bar_inductance(10.0, 10.0, 0.5) == pytest.approx(2.758e-12, rel=0.06)
    assert estimates.bar_inductance(10.0, 10.0, 0.5) == pytest.approx(
        estimates.bar_inductance(10.0, 0.5, 10.0), rel=1e-9)


def test_via_stack_resistance():
    stack = estimates.via_stack(["Via1", "Via2", "TopVia1"], [10, 20, 4], 2.0, 2.0)
    assert stack.r == pytest.approx(0.9 + 0.45 + 0.55, rel=1e-9)
    assert estimates.stack_span(["Via1", "Via2", "TopVia1"]) == pytest.approx(
        0.50 + 0.49 + 0.54 + 0.49 + 0.54 + 0.49 + 0.54 + 0.49 + 0.85, rel=1e-9)


def test_metal_data_match_kit_itf():
    text = (KIT / "parasitics" / "itf" / "sg13g2_typ.itf").read_text()
    items = re.findall(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.M)
    fields = [(kind, name, dict(re.findall(r"(\w+)=(\S+)", body))) for kind, name, body in items]
    conductors = {name: f for kind, name, f in fields if kind == "CONDUCTOR"}
    vias = {name: f for kind, name, f in fields if kind == "VIA"}

    for name, (thickness, sheet) in estimates.METALS.items():
        assert float(conductors[name]["THICKNESS"]) == pytest.approx(thickness)
        assert float(conductors[name]["RPSQ"]) == pytest.approx(sheet)
    for name, (_, per_via) in estimates.VIAS.items():
        assert float(vias[name]["RPV"]) == pytest.approx(per_via)

    # each metal sits in the oxide listed just above it
    order = [(kind, name, f) for kind, name, f in fields if kind != "VIA"]
    for name, (height, _) in estimates.VIAS.items():
        lower = vias[name]["FROM"]
        index = next(i for i, (_, n, _) in enumerate(order) if n == lower)
        oxide = order[index - 1]
        assert oxide[0] == "DIELECTRIC"
        assert float(oxide[2]["THICKNESS"]) - estimates.METALS[lower][0] == pytest.approx(height)


# FACING CAPACITANCE

def test_stretch_capacitance_known_geometry():
    # gap / (gap + width) = 1/sqrt(2) makes K(k') = K(k), so the top-face fringe is eps/2
    width = 0.2
    gap = width / (math.sqrt(2) - 1)
    c = estimates.stretch_capacitance({"Metal1": estimates.Face(gap, width)}, 2.0)
    assert c.plate == pytest.approx(EPS_OXIDE * 0.42 / gap * 2.0, rel=1e-6)
    assert c.fringe == pytest.approx(EPS_OXIDE * 0.5 * 2.0, rel=1e-6)

    # Via1 counted at half its height when vias fill half the stretch
    faces = {"Metal1": estimates.Face(gap, width), "Via1": estimates.Face(gap, width, 0.5),
             "Metal2": estimates.Face(gap, width)}
    c2 = estimates.stretch_capacitance(faces, 2.0)
    assert c2.total == pytest.approx(EPS_OXIDE * ((0.42 + 0.25 + 0.49) / gap + 0.5) * 2.0,
                                     rel=1e-6)


def test_pair_capacitance_takes_each_stretch():
    # Metal1 faces over 2 um, Metal2 over the first 1 um only
    b = estimates.Box
    lower = {"Metal1": [b(0, 2, 0.0, 0.2)], "Metal2": [b(0, 1, 0.0, 0.2)]}
    upper = {"Metal1": [b(0, 2, 0.5, 0.7)], "Metal2": [b(0, 1, 0.5, 0.7), b(1.5, 3, 0.5, 0.7)]}
    c = estimates.pair_capacitance(lower, upper, 0.5)
    both = estimates.stretch_capacitance({"Metal1": estimates.Face(0.3, 0.2),
                                          "Metal2": estimates.Face(0.3, 0.2)}, 1.0)
    alone = estimates.stretch_capacitance({"Metal1": estimates.Face(0.3, 0.2)}, 1.0)
    assert c.total == pytest.approx(both.total + alone.total, rel=1e-9)
    assert c.total < 2 * both.total


# DRAWN SWITCH CASE

def add(cell, name, x0, y0, x1, y1):
    layer, datatype = estimates.LAYERS[name]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def via_array(cell, name, x0, y0, columns, rows, size=0.19, pitch=0.48):
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            add(cell, name, x, y, x + size, y + size)
    return columns * rows


def label(cell, name, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=estimates.LAYERS[name][0], texttype=25))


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
    drawing = estimates.read_switch(estimates.Layout(path, "varsel_trsw"))
    return drawing, counts, bar_vias


def test_drawn_case_is_read(tmp_path):
    drawing, counts, bar_vias = read_case(tmp_path)
    assert drawing.instances == 2
    assert drawing.instance_pitch == pytest.approx(2.0)
    assert drawing.fingers == 2
    assert drawing.finger_pitch == pytest.approx(0.51)
    assert drawing.gate_length == pytest.approx(0.13)
    assert not drawing.mirrored
    assert [s.net for s in drawing.strips] == ["src", "ant", "src"] * 2
    assert drawing.riser == counts == {"Via2": 24, "Via3": 24, "Via4": 24, "TopVia1": 4}
    assert list(drawing.source_bus.layers) == ["Metal2", "Metal3", "Metal4", "Metal5",
                                               "TopMetal1"]
    assert drawing.source_bus.width == pytest.approx(6.0)
    assert drawing.source_bus.length == pytest.approx(23.0)
    assert list(drawing.ant_bus.layers) == ["Metal2"]
    assert len(drawing.plates) == 2
    assert drawing.plate_pitch == pytest.approx(11.2)
    assert (drawing.feed_width, drawing.feed_length) == pytest.approx((8.0, 5.0))
    for bar in drawing.bars:
        assert bar.layers == ["Metal4", "Metal5"]
        assert (bar.width, bar.length) == pytest.approx((8.0, 3.0))
        assert bar.vias == {"Via4": bar_vias // 2}


def test_drawn_case_return_from_the_formulas(tmp_path):
    drawing, _, _ = read_case(tmp_path)
    switch = estimates.switch_estimate(drawing)
    parts = switch.parts

    # four source strips, each two Via1 in series: 9 ohm / 8
    assert parts["source strip vias"].r == pytest.approx(9.0 / 8, rel=1e-6)
    # riser levels in series
    assert parts["source riser"].r == pytest.approx(3 * 9.0 / 24 + 2.2 / 4, rel=1e-6)
    # two bars of Metal4 and Metal5 in parallel, 3 um by 8 um
    assert parts["ground bars"].r == pytest.approx(0.044 * 3.0 / 8.0 / 2, rel=1e-6)
    assert parts["ground bars"].l == pytest.approx(
        estimates.bar_inductance(3.0, 8.0, 0.49 + 0.54 + 0.49) / 2, rel=1e-6)
    # strip: 1 um of Metal2 at full current, then the two halves of the active
    # carrying 7/12 and 1/12 of the squared current over their length
    g_below = 0.21 / 0.088
    g_lower = 0.21 / 0.110 + 0.21 / 0.088
    g_upper = 0.16 / 0.110
    strip = 1.0 / g_below + 7 / 12 / g_lower + 1 / 12 / g_upper
    assert parts["source strips"].r == pytest.approx(strip / 4, rel=1e-6)
    # bus of five metals in parallel, 23 um long, tapped at two plate centres
    sheet = 1.0 / (3 / 0.088 + 1 / 0.088 + 1 / 0.018)
    assert parts["source bus"].r == pytest.approx(sheet * 23.0 / 4 / 6.0 / 3 / 4, rel=1e-6)


def test_drawn_case_cds_from_the_formulas(tmp_path):
    drawing, _, _ = read_case(tmp_path)
    switch = estimates.switch_estimate(drawing)

    # Only Metal1 faces: 0.21 um against the device's 0.16 um strip, 0.325 um apart,
    # over the 2 um active; four pairs, none across the instance boundary.
    assert switch.pairs == 4
    assert switch.facing == pytest.approx({"Metal1": 2.0, "Metal2": 0.0})
    assert switch.widths["Metal1"] == {0.16, 0.21}
    gap, width = 0.51 - 0.105 - 0.08, (0.21 + 0.16) / 2
    pair = (EPS_OXIDE * 0.42 / gap + estimates.coplanar_fringe(gap, width)) * 2.0
    assert switch.cds_fingers.total == pytest.approx(4 * pair, rel=1e-6)
    # the buses face on Metal2 alone over the 8 um ANT bus, 4 um apart
    bus = (EPS_OXIDE * 0.49 / 4.0 + estimates.coplanar_fringe(4.0, 12.0)) * 8.0
    assert switch.cds_buses.total == pytest.approx(bus, rel=1e-6)


def test_feed_longer_than_the_kit_fails(tmp_path):
    drawing, _, _ = read_case(tmp_path, feed=6.0)
    assert drawing.feed_length == pytest.approx(6.0)
    with pytest.raises(estimates.GeometryError, match="longer than the 5.6 um"):
        estimates.switch_estimate(drawing)


@pytest.mark.parametrize("sides", [(10.0, 12.0), (12.0, 10.0)])
def test_unequal_plates_fail(tmp_path, sides):
    with pytest.raises(estimates.GeometryError, match="plate sizes differ"):
        read_case(tmp_path, plate_sides=sides)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(estimates.GeometryError, match="no such GDS"):
        estimates.Layout(tmp_path / "varsel_trsw.gds", "varsel_trsw")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(estimates.GeometryError, match="not a readable GDS"):
        estimates.Layout(garbled, "varsel_trsw")


def test_gds_without_the_cell_fails(tmp_path):
    path, _, _ = draw_switch(tmp_path, cell_name="nokit_switch")
    with pytest.raises(estimates.GeometryError, match="no cell varsel_trsw"):
        estimates.Layout(path, "varsel_trsw")


def test_drawing_without_a_bus_label_fails(tmp_path):
    path, _, _ = draw_switch(tmp_path)
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.cells if cell.name == "varsel_trsw")
    top.remove(*[item for item in top.labels if item.text == "src"])
    library.write_gds(str(path))
    with pytest.raises(estimates.GeometryError, match="0 labels 'src'"):
        estimates.read_switch(estimates.Layout(path, "varsel_trsw"))


# EXTRACTED COUPLING

def test_extracted_coupling_sums_both_node_orders():
    total = estimates.extracted_coupling(CASES / "estimates_extracted.spice")
    assert total == pytest.approx(10e-15 + 2.5e-15, rel=1e-9)


def test_extracted_coupling_without_a_capacitor_fails(tmp_path):
    netlist = tmp_path / "none.spice"
    netlist.write_text(".subckt varsel_trsw ant src gnd\nC1 ant gnd 5f\nC2 src gnd 5f\n.ends\n")
    with pytest.raises(estimates.GeometryError, match="no capacitor between ant and src"):
        estimates.extracted_coupling(netlist)
    with pytest.raises(estimates.GeometryError, match="cannot read"):
        estimates.extracted_coupling(tmp_path / "absent.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt varsel_trsw ant src gnd\nC1 ant src lots\n.ends\n")
    with pytest.raises(estimates.GeometryError, match="no readable value"):
        estimates.extracted_coupling(garbled)


def test_remainder_never_below_zero():
    budget = estimates.CdsBudget(estimate=22e-15, fringe=7e-15, extracted=38e-15)
    assert [budget.remainder(case) for case in estimates.CDS_CASES] == [0.0, 0.0, 0.0]

    budget = estimates.CdsBudget(estimate=40e-15, fringe=5e-15, extracted=38e-15)
    assert budget.remainder() == pytest.approx(2e-15)
    assert budget.remainder("low") == 0.0
    assert budget.remainder("high") == pytest.approx(7e-15)


# LOOP RESONANCE

def test_loop_resonance_of_plain_lc():
    def impedance(frequency):
        omega = 2 * math.pi * frequency
        return 0.1 + 1j * omega * 10e-12 + 1 / (1j * omega * 1e-12)
    assert estimates.loop_resonance(impedance) == pytest.approx(50.329e9, rel=1e-4)


def test_drawn_loop_resonates_near_60_ghz():
    switch, _, _ = estimates.build()
    assert switch.resonance() == pytest.approx(60e9, rel=0.02)
    assert switch.recommended() == pytest.approx(switch.plate.w, abs=0.5)

    # the recommendation must move the right way with more return inductance
    heavier = estimates.Series(switch.ret.r, switch.ret.l + 5e-12)
    assert estimates.recommend_plate(switch.plates, heavier) < switch.recommended()


# GENERATED NETLIST

def test_generated_file_names_and_ports(tmp_path):
    output = tmp_path / "estimates.sp"
    assert estimates.main(["--output", str(output)]) == 0
    text = output.read_text()

    assert text.splitlines()[0].startswith("* generated by layout/estimates.py")
    assert subcircuits(text) == {
        "varsel_est_switch": ["ant", "src", "ret1", "ret2", "ret3", "ret4", "gnd"],
        "varsel_est_cas1": ["a", "gnd"],
        "varsel_est_cas2": ["a", "gnd"],
        "varsel_est_vcc": ["a", "gnd"],
    }
    assert text.count(".subckt") == text.count(".ends") == 4

    again = tmp_path / "again.sp"
    assert estimates.main(["--output", str(again)]) == 0
    assert again.read_bytes() == output.read_bytes()
    assert GENERATED.read_bytes() == output.read_bytes(), "cells/varsel_estimates.sp is stale"


def test_plate_count_sets_ports(tmp_path):
    drawn = tmp_path / "drawn"
    drawn.mkdir()
    draw_switch(drawn)
    _, _, text = estimates.build(drawn, CASES / "estimates_extracted.spice")
    ports = subcircuits(text)["varsel_est_switch"]
    assert ports == ["ant", "src", "ret1", "ret2", "gnd"]
    assert "from build/" not in text.splitlines()[0]


def test_unreadable_drawn_leaf_fails(tmp_path):
    draw_switch(tmp_path)
    (tmp_path / "varsel_lna1.gds").write_bytes(b"")
    with pytest.raises(estimates.GeometryError, match="varsel_lna1.gds"):
        estimates.build(tmp_path, CASES / "estimates_extracted.spice")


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


def test_drawn_decoupling_from_the_formulas(tmp_path):
    path, counts = draw_decoupling(tmp_path)
    item = estimates.read_cas1(estimates.Layout(path, "varsel_lna1"))
    metal = (estimates.bar(["Metal5"], 3.9, 18.8)
             + estimates.via_stack(list(counts), list(counts.values()), 18.8, 3.0))
    assert item.plates == 1
    assert item.plate == estimates.rf_plate(20, 20, 18.8)
    assert item.metal.r == pytest.approx(metal.r, rel=1e-6)
    assert item.metal.l == pytest.approx(metal.l, rel=1e-6)


def test_two_plates_on_one_bar_share_its_return(tmp_path):
    one = estimates.read_cas1(estimates.Layout(draw_decoupling(tmp_path)[0], "varsel_lna1"))
    folder = tmp_path / "two"
    folder.mkdir()
    two = estimates.read_cas1(estimates.Layout(draw_decoupling(folder, plates=2)[0], "varsel_lna1"))
    assert two.plates == 2
    assert two.impedance(60e9).imag < 0.75 * one.impedance(60e9).imag


def test_decoupling_stack_short_of_metal5_fails(tmp_path):
    path, _ = draw_decoupling(tmp_path, stack_top="Metal3")
    with pytest.raises(estimates.GeometryError, match="does not reach Metal5"):
        estimates.read_cas1(estimates.Layout(path, "varsel_lna1"))


def test_remainder_is_what_the_netlist_carries(tmp_path):
    draw_switch(tmp_path)
    extracted = tmp_path / "small.spice"
    extracted.write_text(".subckt varsel_trsw ant src gnd\nC1 ant src 0.1f\n.ends\n")
    switch, budget, text = estimates.build(tmp_path, extracted)
    line = next(line for line in text.splitlines() if line.startswith("cds "))
    assert float(line.split()[3].rstrip("f")) * 1e-15 == pytest.approx(
        switch.cds - 0.1e-15, rel=1e-5)
    _, _, none = estimates.build(tmp_path, CASES / "estimates_extracted.spice", case="low")
    assert not any(line.startswith("cds ") for line in none.splitlines())


# PLANNED DECOUPLING

def planned(path, name="cas1"):
    return estimates.planned_decoupling(estimates.Geometry.load(path), name)


def test_missing_key_fails(tmp_path):
    geometry = write_geometry(tmp_path, "wfeed = 18.8\n", "\n")
    with pytest.raises(estimates.GeometryError, match=r"missing key 'decoupling\.cas1\.wfeed'"):
        planned(geometry)


@pytest.mark.parametrize("old, new, key", [
    ("l = 20.0", 'l = "twenty"', "decoupling.cas1.l"),
    ("plates = 2", "plates = 2.5", "decoupling.cas1.plates"),
    ("length = 4.0", "length = -4.0", "decoupling.cas1.bar.length"),
    ('layers = ["Metal5"]', 'layers = ["Metal9"]', "decoupling.cas1.bar.layers"),
    ("counts = [200, 200, 200, 200]", "counts = [200, 200, 200]", "decoupling.cas1.vias.counts"),
])
def test_garbled_value_fails(tmp_path, old, new, key):
    with pytest.raises(estimates.GeometryError, match=re.escape(f"'{key}'")):
        planned(write_geometry(tmp_path, old, new))


def test_geometry_outside_kit_rules_fails(tmp_path):
    with pytest.raises(estimates.GeometryError, match="RF MIM equations"):
        planned(write_geometry(tmp_path, "wfeed = 18.8", "wfeed = 19.9"))
    with pytest.raises(estimates.GeometryError, match="do not fit"):
        planned(write_geometry(tmp_path, "counts = [200, 200, 200, 200]",
                               "counts = [2000, 200, 200, 200]"))


def test_unreadable_geometry_fails(tmp_path):
    with pytest.raises(estimates.GeometryError, match="not valid TOML"):
        estimates.Geometry.load(CASES / "estimates_garbled.toml")
    with pytest.raises(estimates.GeometryError, match="cannot read"):
        estimates.Geometry.load(tmp_path / "absent.toml")
