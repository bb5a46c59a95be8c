import sys
from pathlib import Path

import gdstk
import pytest

from drawn_cases import draw_decoupling, draw_shared_decoupling, draw_switch, read_case

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# layout/ holds the modules that the scripts import, as it does when they run
sys.path.insert(0, str(ROOT / "layout"))
import drawn
import physics


# DRAWN SWITCH CASE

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


@pytest.mark.parametrize("sides", [(10.0, 12.0), (12.0, 10.0)])
def test_unequal_plates_fail(tmp_path, sides):
    with pytest.raises(drawn.GeometryError, match="plate sizes differ"):
        read_case(tmp_path, plate_sides=sides)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(drawn.GeometryError, match="no such GDS"):
        drawn.Layout(tmp_path / "varsel_trsw.gds", "varsel_trsw")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(drawn.GeometryError, match="not a readable GDS"):
        drawn.Layout(garbled, "varsel_trsw")


def test_gds_without_the_cell_fails(tmp_path):
    path, _, _ = draw_switch(tmp_path, cell_name="nokit_switch")
    with pytest.raises(drawn.GeometryError, match="no cell varsel_trsw"):
        drawn.Layout(path, "varsel_trsw")


def test_drawing_without_a_bus_label_fails(tmp_path):
    path, _, _ = draw_switch(tmp_path)
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.cells if cell.name == "varsel_trsw")
    top.remove(*[item for item in top.labels if item.text == "src"])
    library.write_gds(str(path))
    with pytest.raises(drawn.GeometryError, match="0 labels 'src'"):
        drawn.read_switch(drawn.Layout(path, "varsel_trsw"))


# DRAWN DECOUPLING CASE

def test_drawn_decoupling_from_the_formulas(tmp_path):
    path, counts = draw_decoupling(tmp_path)
    item = drawn.read_cas1(drawn.Layout(path, "varsel_lna1"))
    metal = (physics.bar(["Metal5"], 3.9, 18.8)
             + physics.via_stack(list(counts), list(counts.values()), 18.8, 3.0))
    assert item.plates == 1
    assert item.plate == physics.rf_plate(20, 20, 18.8)
    assert item.metal.r == pytest.approx(metal.r, rel=1e-6)
    assert item.metal.l == pytest.approx(metal.l, rel=1e-6)


def test_two_plates_on_one_bar_share_its_return(tmp_path):
    one = drawn.read_cas1(drawn.Layout(draw_decoupling(tmp_path)[0], "varsel_lna1"))
    folder = tmp_path / "two"
    folder.mkdir()
    two = drawn.read_cas1(drawn.Layout(draw_decoupling(folder, plates=2)[0], "varsel_lna1"))
    assert two.plates == 2
    assert two.impedance(60e9).imag < 0.75 * one.impedance(60e9).imag


def test_decoupling_stack_short_of_metal5_fails(tmp_path):
    path, _ = draw_decoupling(tmp_path, stack_top="Metal3")
    with pytest.raises(drawn.GeometryError, match="does not reach Metal5"):
        drawn.read_cas1(drawn.Layout(path, "varsel_lna1"))


def test_shared_decoupling_from_the_formulas(tmp_path):
    path, counts = draw_shared_decoupling(tmp_path)
    item = drawn.read_cas2(drawn.Layout(path, "varsel_lna2"))
    metal = (physics.bar(["Metal5"], 4.0, 13.5)
             + physics.via_stack(list(counts), list(counts.values()), 13.5, 3.0))
    assert item.plates == 2
    assert item.plate == physics.rf_plate(20, 20, 18.8)
    assert item.metal.r == pytest.approx(metal.r, rel=1e-6)
    assert item.metal.l == pytest.approx(metal.l, rel=1e-6)


def test_dec_pin_without_its_resistor_fails(tmp_path):
    path, _ = draw_shared_decoupling(tmp_path, resistor=False)
    with pytest.raises(drawn.GeometryError, match="0 resistors end on the 'dec' pin"):
        drawn.read_cas2(drawn.Layout(path, "varsel_lna2"))


# EXTRACTED COUPLING

def test_extracted_coupling_sums_both_node_orders():
    total = drawn.extracted_coupling(CASES / "estimates_extracted.spice")
    assert total == pytest.approx(10e-15 + 2.5e-15, rel=1e-9)


def test_extracted_coupling_without_a_capacitor_fails(tmp_path):
    netlist = tmp_path / "none.spice"
    netlist.write_text(".subckt varsel_trsw ant src gnd\nC1 ant gnd 5f\nC2 src gnd 5f\n.ends\n")
    with pytest.raises(drawn.GeometryError, match="no capacitor between ant and src"):
        drawn.extracted_coupling(netlist)
    with pytest.raises(drawn.GeometryError, match="cannot read"):
        drawn.extracted_coupling(tmp_path / "absent.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt varsel_trsw ant src gnd\nC1 ant src lots\n.ends\n")
    with pytest.raises(drawn.GeometryError, match="no readable value"):
        drawn.extracted_coupling(garbled)
