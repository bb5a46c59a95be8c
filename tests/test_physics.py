import math
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"

# layout/ holds the modules that the scripts import, as it does when they run
sys.path.insert(0, str(ROOT / "layout"))
import physics

EPS_OXIDE = 4.1 * 8.8541878e-18  # F/um


# RF MIM PLATE

def test_plate_against_hand_values():
    plate = physics.rf_plate(10.0, 10.0, 5.0)

    # kit RF MIM equations worked by hand for w = l = 10 um, wfeed = 5 um
    assert plate.lplate == pytest.approx(4.0173e-12, rel=1e-3)
    assert plate.lfeed == pytest.approx(3.8330e-12, rel=1e-3)
    assert plate.lskin == pytest.approx(1.8809e-12, rel=1e-3)
    assert plate.rmim == pytest.approx(0.27379, rel=1e-3)
    assert plate.rskin == pytest.approx(0.22482, rel=1e-3)
    assert plate.lmim == pytest.approx(9.8025e-12, rel=1e-3)
    assert plate.c == pytest.approx(151.6e-15, rel=1e-3)


def test_plate_skin_branch_at_60_ghz():
    plate = physics.rf_plate(10.0, 10.0, 5.0)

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
    with pytest.raises(physics.GeometryError, match="RF MIM equations"):
        physics.rf_plate(w, l, wfeed)


def test_plate_equations_match_kit_file():
    text = (KIT / "ngspice" / "models" / "capacitors_mod.lib").read_text()
    body = text[text.index(".subckt cap_rfcmim"):text.index(".ends cap_rfcmim")]
    params = dict(re.findall(r"\.param\s+(\w+)\s*=\s*\{(.+?)\}", body))
    assert {"lplate_val", "lfeed_val", "lskin_val", "rmim_val", "rskin_val"} <= set(params)

    w, l, wfeed = 23.0, 31.0, 12.0
    plate = physics.rf_plate(w, l, wfeed)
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
    single = physics.bar(["Metal5"], 100.0, 2.0)
    assert single.l == pytest.approx(97.83e-12, rel=0.01)
    assert single.r == pytest.approx(50 * 0.088, rel=1e-6)

    # Metal4 and Metal5 strapped: 1.52 um tall, 90.95 pH, half the resistance
    stacked = physics.bar(["Metal4", "Metal5"], 100.0, 2.0)
    assert stacked.l == pytest.approx(90.95e-12, rel=0.01)
    assert stacked.r == pytest.approx(50 * 0.044, rel=1e-6)

    fed = physics.bar(["Metal4", "Metal5"], 100.0, 2.0, distributed=True)
    assert fed.r == pytest.approx(stacked.r / 3, rel=1e-9)
    assert fed.l == pytest.approx(stacked.l / 3, rel=1e-9)


def test_short_wide_bar_stays_near_closed_form():
    # 10 x 10 um plate of 0.5 um metal, where Grover's form gives 2.758 pH
    assert physics.bar_inductance(10.0, 10.0, 0.5) == pytest.approx(2.758e-12, rel=0.06)
    assert physics.bar_inductance(10.0, 10.0, 0.5) == pytest.approx(
        physics.bar_inductance(10.0, 0.5, 10.0), rel=1e-9)


def test_via_stack_resistance():
    stack = physics.via_stack(["Via1", "Via2", "TopVia1"], [10, 20, 4], 2.0, 2.0)
    assert stack.r == pytest.approx(0.9 + 0.45 + 0.55, rel=1e-9)
    assert physics.stack_span(["Via1", "Via2", "TopVia1"]) == pytest.approx(
        0.50 + 0.49 + 0.54 + 0.49 + 0.54 + 0.49 + 0.54 + 0.49 + 0.85, rel=1e-9)


def test_metal_data_match_kit_itf():
    text = (KIT / "parasitics" / "itf" / "sg13g2_typ.itf").read_text()
    items = re.findall(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.M)
    fields = [(kind, name, dict(re.findall(r"(\w+)=(\S+)", body))) for kind, name, body in items]
    conductors = {name: f for kind, name, f in fields if kind == "CONDUCTOR"}
    vias = {name: f for kind, name, f in fields if kind == "VIA"}

    for name, (thickness, sheet) in physics.METALS.items():
        assert float(conductors[name]["THICKNESS"]) == pytest.approx(thickness)
        assert float(conductors[name]["RPSQ"]) == pytest.approx(sheet)
    for name, (_, per_via) in physics.VIAS.items():
        assert float(vias[name]["RPV"]) == pytest.approx(per_via)

    # each metal sits in the oxide listed just above it
    order = [(kind, name, f) for kind, name, f in fields if kind != "VIA"]
    for name, (height, _) in physics.VIAS.items():
        lower = vias[name]["FROM"]
        index = next(i for i, (_, n, _) in enumerate(order) if n == lower)
        oxide = order[index - 1]
        assert oxide[0] == "DIELECTRIC"
        assert float(oxide[2]["THICKNESS"]) - physics.METALS[lower][0] == pytest.approx(height)


# FACING CAPACITANCE

def test_stretch_capacitance_known_geometry():
    # gap / (gap + width) = 1/sqrt(2) makes K(k') = K(k), so the top-face fringe is eps/2
    width = 0.2
    gap = width / (math.sqrt(2) - 1)
    c = physics.stretch_capacitance({"Metal1": physics.Face(gap, width)}, 2.0)
    assert c.plate == pytest.approx(EPS_OXIDE * 0.42 / gap * 2.0, rel=1e-6)
    assert c.fringe == pytest.approx(EPS_OXIDE * 0.5 * 2.0, rel=1e-6)

    # Via1 counted at half its height when vias fill half the stretch
    faces = {"Metal1": physics.Face(gap, width), "Via1": physics.Face(gap, width, 0.5),
             "Metal2": physics.Face(gap, width)}
    c2 = physics.stretch_capacitance(faces, 2.0)
    assert c2.total == pytest.approx(EPS_OXIDE * ((0.42 + 0.25 + 0.49) / gap + 0.5) * 2.0,
                                     rel=1e-6)


def test_pair_capacitance_takes_each_stretch():
    # Metal1 faces over 2 um, Metal2 over the first 1 um only
    b = physics.Box
    lower = {"Metal1": [b(0, 2, 0.0, 0.2)], "Metal2": [b(0, 1, 0.0, 0.2)]}
    upper = {"Metal1": [b(0, 2, 0.5, 0.7)], "Metal2": [b(0, 1, 0.5, 0.7), b(1.5, 3, 0.5, 0.7)]}
    c = physics.pair_capacitance(lower, upper, 0.5)
    both = physics.stretch_capacitance({"Metal1": physics.Face(0.3, 0.2),
                                          "Metal2": physics.Face(0.3, 0.2)}, 1.0)
    alone = physics.stretch_capacitance({"Metal1": physics.Face(0.3, 0.2)}, 1.0)
    assert c.total == pytest.approx(both.total + alone.total, rel=1e-9)
    assert c.total < 2 * both.total
