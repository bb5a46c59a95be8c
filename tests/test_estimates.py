import importlib.util
import math
import re
import sys
from pathlib import Path

import pytest

from drawn_cases import draw_switch, read_case

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
GEOMETRY = ROOT / "layout" / "geometry.toml"
GENERATED = ROOT / "cells" / "varsel_estimates.sp"

# layout/ holds the modules that the script imports, as it does when run
sys.path.insert(0, str(ROOT / "layout"))
import physics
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


# DRAWN SWITCH CASE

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
        physics.bar_inductance(3.0, 8.0, 0.49 + 0.54 + 0.49) / 2, rel=1e-6)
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
    pair = (EPS_OXIDE * 0.42 / gap + physics.coplanar_fringe(gap, width)) * 2.0
    assert switch.cds_fingers.total == pytest.approx(4 * pair, rel=1e-6)
    # the buses face on Metal2 alone over the 8 um ANT bus, 4 um apart
    bus = (EPS_OXIDE * 0.49 / 4.0 + physics.coplanar_fringe(4.0, 12.0)) * 8.0
    assert switch.cds_buses.total == pytest.approx(bus, rel=1e-6)


def test_feed_longer_than_the_kit_fails(tmp_path):
    drawing, _, _ = read_case(tmp_path, feed=6.0)
    assert drawing.feed_length == pytest.approx(6.0)
    with pytest.raises(estimates.GeometryError, match="longer than the 5.6 um"):
        estimates.switch_estimate(drawing)


# CDS AFTER EXTRACTION

def test_remainder_never_below_zero():
    budget = estimates.CdsBudget(estimate=22e-15, fringe=7e-15, extracted=38e-15)
    assert [budget.remainder(case) for case in estimates.CDS_CASES] == [0.0, 0.0, 0.0]

    budget = estimates.CdsBudget(estimate=40e-15, fringe=5e-15, extracted=38e-15)
    assert budget.remainder() == pytest.approx(2e-15)
    assert budget.remainder("low") == 0.0
    assert budget.remainder("high") == pytest.approx(7e-15)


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
    heavier = physics.Series(switch.ret.r, switch.ret.l + 5e-12)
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
