import importlib.util
import math
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
GEOMETRY = ROOT / "layout" / "geometry.toml"
GENERATED = ROOT / "cells" / "varsel_estimates.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"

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


# FINGER CAPACITANCE

def test_facing_capacitance_known_geometry():
    # gap / (gap + width) = 1/sqrt(2) makes K(k') = K(k), so the top-face fringe is eps/2
    width = 0.2
    gap = width / (math.sqrt(2) - 1)
    c = estimates.facing_capacitance(["Metal1"], 0.0, gap, width, 2.0)
    assert c == pytest.approx(EPS_OXIDE * (0.42 / gap + 0.5) * 2.0, rel=1e-6)

    # Via1 counted at half its height when half the run holds via bars
    c2 = estimates.facing_capacitance(["Metal1", "Metal2"], 0.5, gap, width, 2.0)
    assert c2 == pytest.approx(EPS_OXIDE * ((0.42 + 0.25 + 0.49) / gap + 0.5) * 2.0, rel=1e-6)


def test_switch_cds_counts_every_facing_pair(tmp_path):
    planned = estimates.switch_estimate(estimates.Geometry.load(GEOMETRY))
    assert planned.pairs == 16 * 7

    flat = estimates.switch_estimate(estimates.Geometry.load(
        write_geometry(tmp_path, "mirrored = true", "mirrored = false")))
    assert flat.pairs == 16 * 7 + 15
    assert flat.cds_fingers > planned.cds_fingers * 1.05

    half = estimates.switch_estimate(estimates.Geometry.load(
        write_geometry(tmp_path, "instances = 16", "instances = 8",
                       "counts = [1500, 1500, 1500, 500]", "counts = [750, 750, 750, 250]")))
    assert half.cds_fingers == pytest.approx(planned.cds_fingers / 2, rel=1e-9)


# LOOP RESONANCE

def test_loop_resonance_of_plain_lc():
    def impedance(frequency):
        omega = 2 * math.pi * frequency
        return 0.1 + 1j * omega * 10e-12 + 1 / (1j * omega * 1e-12)
    assert estimates.loop_resonance(impedance) == pytest.approx(50.329e9, rel=1e-4)


def test_planned_loop_resonates_near_60_ghz():
    switch = estimates.switch_estimate(estimates.Geometry.load(GEOMETRY))
    assert switch.resonance() == pytest.approx(60e9, rel=0.02)
    assert switch.recommended() == pytest.approx(switch.plate.w, abs=0.3)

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
    geometry = write_geometry(tmp_path, "plates = 4                      # cap_cmim",
                              "plates = 6                      # cap_cmim")
    _, _, text = estimates.build(geometry)
    ports = subcircuits(text)["varsel_est_switch"]
    assert ports == ["ant", "src"] + [f"ret{k}" for k in range(1, 7)] + ["gnd"]


# BAD GEOMETRY

def test_missing_key_fails(tmp_path, capsys):
    geometry = write_geometry(tmp_path, "wfeed = 19.2", "")
    with pytest.raises(estimates.GeometryError, match=r"missing key 'cres\.wfeed'"):
        estimates.build(geometry)
    assert estimates.main(["--geometry", str(geometry), "--output",
                           str(tmp_path / "out.sp")]) == 1
    assert "missing key 'cres.wfeed'" in capsys.readouterr().err
    assert not (tmp_path / "out.sp").exists()


@pytest.mark.parametrize("old, new, key", [
    ("l = 20.4", 'l = "twenty"', "cres.l"),
    ("instances = 16", "instances = 16.5", "switch.instances"),
    ("finger_pitch = 0.51", "finger_pitch = -0.51", "switch.finger_pitch"),
    ('layers = ["Metal1", "Metal2"]   # drain', 'layers = ["Metal1", "Metal9"]   # drain',
     "switch.finger_metal.layers"),
    ("counts = [200, 200, 200, 200]", "counts = [200, 200, 200]", "decoupling.cas1.vias.counts"),
    ("mirrored = true", "mirrored = 1", "switch.mirrored"),
])
def test_garbled_value_fails(tmp_path, old, new, key):
    with pytest.raises(estimates.GeometryError, match=re.escape(f"'{key}'")):
        estimates.build(write_geometry(tmp_path, old, new))


def test_geometry_outside_kit_rules_fails(tmp_path):
    with pytest.raises(estimates.GeometryError, match="cres: plate"):
        estimates.build(write_geometry(tmp_path, "wfeed = 19.2", "wfeed = 19.9"))
    with pytest.raises(estimates.GeometryError, match="do not fit"):
        estimates.build(write_geometry(tmp_path, "counts = [1500, 1500, 1500, 500]",
                                       "counts = [1500, 1500, 1500, 5000]"))
    with pytest.raises(estimates.GeometryError, match="kit minimum"):
        estimates.build(write_geometry(tmp_path, "width = 0.21", "width = 0.15"))


def test_unreadable_geometry_fails(tmp_path):
    with pytest.raises(estimates.GeometryError, match="not valid TOML"):
        estimates.build(CASES / "estimates_garbled.toml")
    with pytest.raises(estimates.GeometryError, match="cannot read"):
        estimates.build(tmp_path / "absent.toml")
