import math

import numpy as np
import pytest

from varsel import step_budget
from varsel.measure import MeasureError

FREQUENCY = np.linspace(57e9, 64e9, 15)
HIGH, LOW = step_budget.HIGH_SENSE, step_budget.LOW_SENSE


def sweep(output, high_base, low_base):
    count = FREQUENCY.size
    return {"frequency": FREQUENCY.copy(), "v(rfout)": np.full(count, output, dtype=complex),
            HIGH: np.full(count, high_base, dtype=complex), LOW: np.full(count, low_base, dtype=complex)}


def test_known_ratios():
    # 10 uA into Q3h, 3 uA into Q3l; 2 V out against 0.5 V
    high = sweep(2.0, 10e-6j, 1e-12)
    low = sweep(-0.5j, 1e-12, 3e-6)
    figures = step_budget.figures(high, low)
    for label in ("57", "60", "64"):
        assert figures[f"budget_{label}_db"] == pytest.approx(20 * math.log10(10 / 3), abs=1e-9)
        assert figures[f"step_{label}_db"] == pytest.approx(20 * math.log10(4), abs=1e-9)


def test_modes_swapped_change_sign():
    high = sweep(2.0, 10e-6, 1e-12)
    low = sweep(0.5, 1e-12, 3e-6)
    swapped = step_budget.figures(sweep(0.5, 3e-6, 1e-12), sweep(2.0, 1e-12, 10e-6))
    straight = step_budget.figures(high, low)
    assert swapped["budget_60_db"] == pytest.approx(-straight["budget_60_db"])
    assert swapped["step_60_db"] == pytest.approx(-straight["step_60_db"])


def test_each_point_is_read_at_its_frequency():
    high = sweep(1.0, 1e-6, 1e-12)
    high["v(rfout)"] = np.linspace(1, 8, FREQUENCY.size).astype(complex)
    low = sweep(1.0, 1e-12, 1e-6)
    figures = step_budget.figures(high, low)
    assert figures["step_57_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_64_db"] == pytest.approx(20 * math.log10(8), abs=1e-9)
    assert figures["step_60_db"] == pytest.approx(20 * math.log10(4), abs=1e-9)


def test_refuses_garbled_sweeps():
    good = sweep(1.0, 1e-6, 1e-6)
    with pytest.raises(MeasureError, match="no vector"):
        step_budget.figures({k: v for k, v in good.items() if k != LOW}, good)
    shifted = sweep(1.0, 1e-6, 1e-6)
    shifted["frequency"] = FREQUENCY + 1e8
    with pytest.raises(MeasureError, match="different frequencies"):
        step_budget.figures(good, shifted)
    with pytest.raises(MeasureError, match="zero"):
        step_budget.figures(good, sweep(1.0, 1e-6, 0.0))
    narrow = {k: v[:5] for k, v in good.items()}
    with pytest.raises(MeasureError, match="not a point"):
        step_budget.figures(narrow, narrow)


NETLIST = """.subckt varsel_lna2 in e2 c4 out vbh vbl vcas dec gnd
xq3ha mid bh e2 gnd npn13G2 Nx=2
xq3hb mid bh e2 gnd npn13G2 Nx=2
xq3la mid bl el gnd npn13G2 Nx=2
xrbh vbh bh gnd rppd w=1u l=3.7u
.ends varsel_lna2
"""


def test_probe_moves_only_the_gain_devices_bases():
    text = step_budget.probe(NETLIST)
    assert "xq3ha mid bh_sense e2 gnd npn13G2 Nx=2" in text
    assert "xq3hb mid bh_sense e2 gnd npn13G2 Nx=2" in text
    assert "xq3la mid bl_sense el gnd npn13G2 Nx=2" in text
    assert "xrbh vbh bh gnd rppd w=1u l=3.7u" in text
    assert "vsenseh bh bh_sense 0" in text and "vsensel bl bl_sense 0" in text
    assert text.index("vsensel") < text.index(".ends varsel_lna2")


def test_probe_refuses_a_netlist_without_the_devices():
    with pytest.raises(MeasureError, match="xq3l"):
        step_budget.probe(NETLIST.replace("xq3la mid bl", "xq3la mid bx"))
    with pytest.raises(MeasureError, match=".ends"):
        step_budget.probe(NETLIST.replace(".ends varsel_lna2", ".ends"))


def test_undrawn_takes_out_only_stage_2s_layout():
    text = ('[[cell]]\nname = "varsel_lna1"\nlayout = "build/gds/varsel_lna1.gds"\n\n'
            '[[cell]]\nname = "varsel_lna2"\nlayout = "build/gds/varsel_lna2.gds"\n\n[spice]\n')
    out = step_budget.undrawn(text, "varsel_lna2")
    assert "varsel_lna2" not in out
    assert 'layout = "build/gds/varsel_lna1.gds"' in out


def test_undrawn_refuses_a_configuration_without_the_entry():
    with pytest.raises(MeasureError, match="no single layout entry for varsel_lna2"):
        step_budget.undrawn('[[cell]]\nname = "varsel_lna1"\n', "varsel_lna2")
