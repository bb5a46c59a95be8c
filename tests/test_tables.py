from pathlib import Path

import numpy as np
import pytest

from varsel import kit, noiseparams, tables

CASES = Path(__file__).parent / "cases"


def single_pole(frequency, ft, beta0):
    return beta0 / (1 + 1j * frequency * beta0 / ft)


# FT

@pytest.mark.parametrize("ft", [125e9, 250e9])
def test_ft_fit_returns_known_ft(ft):
    frequency = np.asarray(tables.FT_FREQUENCIES)
    h21 = single_pole(frequency, ft, beta0=500)
    assert tables.ft_fit(frequency, h21) == pytest.approx(ft, rel=0.01)
    assert tables.ft_spot(20e9, single_pole(20e9, ft, 500)) == pytest.approx(ft, rel=0.02)


def test_ft_fit_drops_points_near_unity():
    frequency = np.asarray(tables.FT_FREQUENCIES)
    h21 = single_pole(frequency, 20e9, beta0=500)
    h21 = np.where(np.abs(h21) < 2, 0.9, h21)
    assert tables.ft_fit(frequency, h21) == pytest.approx(20e9, rel=0.01)


def test_ft_fit_rejects_flat_or_short_data():
    frequency = np.asarray(tables.FT_FREQUENCIES)
    with pytest.raises(ValueError):
        tables.ft_fit(frequency, np.full(len(frequency), 50.0))
    with pytest.raises(ValueError):
        tables.ft_fit(frequency, single_pole(frequency, 5e9, 500))


# NOISE PARAMETERS

def test_noise_factor_of_a_noise_matching_the_source_is_two():
    resistance = np.array([25.0, 50.0])
    inoise = np.sqrt(4 * tables.BOLTZMANN * tables.T0 * 50.0)
    assert tables.noise_factor(inoise, resistance) == pytest.approx([3.0, 2.0])


@pytest.mark.parametrize("zopt", [40 + 55j, 60 - 30j])
def test_noise_fit_returns_known_parameters(zopt):
    known = noiseparams.NoiseParameters(fmin=1.5, rn_ohm=30.0, yopt_s=1 / zopt)
    sources = tables.source_impedances(10)
    fitted = tables.fit_noise_parameters(sources, known.factor(1 / sources))
    assert fitted.fmin == pytest.approx(1.5, rel=1e-9)
    assert fitted.rn_ohm == pytest.approx(30.0, rel=1e-9)
    assert fitted.zopt.real == pytest.approx(zopt.real, rel=1e-9)
    assert fitted.zopt.imag == pytest.approx(zopt.imag, rel=1e-9)
    assert fitted.nfmin_db == pytest.approx(10 * np.log10(1.5))


def test_noise_fit_rejects_data_of_no_two_port():
    sources = tables.source_impedances(10)
    factor = 2 + 0.3 * np.cos(np.arange(len(sources)) * 1.7)
    with pytest.raises(ValueError):
        tables.fit_noise_parameters(sources, factor)
    with pytest.raises(ValueError):
        tables.fit_noise_parameters(sources[:4], factor[:4])


@pytest.mark.parametrize("reactance", [-250.0, -3.0, 0.0, 2.0, 180.0])
def test_series_elements_give_the_reactance(reactance):
    inductance, capacitance = tables.series_elements(reactance)
    omega = tables.OMEGA
    assert omega * inductance - 1 / (omega * capacitance) == pytest.approx(reactance, abs=1e-9)
    assert omega * inductance >= tables.SERIES_MARGIN - 1e-9
    assert 1 / (omega * capacitance) >= tables.SERIES_MARGIN - 1e-9


# SWITCH AND GM/ID

def test_switch_figures_of_a_resistor_and_a_capacitor():
    width = 14e-6
    ronw, _ = tables.switch_figures(1 / 10.0, width)
    assert ronw == pytest.approx(10.0 * 0.014)
    _, c_per_um = tables.switch_figures(1j * tables.OMEGA * 14e-15, width)
    assert c_per_um == pytest.approx(1.0)
    _, inductive = tables.switch_figures(-1j * tables.OMEGA * 14e-15, width)
    assert inductive == pytest.approx(-1.0)


def test_gm_over_id_of_an_exponential():
    vgs = np.linspace(0, 0.3, 31)
    slope = 1 / (1.4 * 0.02585)
    assert tables.gm_over_id(vgs, 1e-9 * np.exp(vgs * slope)) == pytest.approx(np.full(31, slope), rel=1e-6)
    with pytest.raises(ValueError):
        tables.gm_over_id(vgs, np.linspace(0, 1e-6, 31))


# PEAK AND DIP

def bumps(x):
    u = np.log(x)
    return 300 * np.exp(-((u - np.log(2.5)) ** 2)) + 100 * np.exp(-4 * (u - np.log(0.05)) ** 2)


def test_extremum_finds_the_higher_bump_in_either_order():
    x = np.geomspace(0.01, 10, 31)
    y = bumps(x)
    forward = tables.extremum(x, y, "max")
    backward = tables.extremum(x[::-1], y[::-1], "max")
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(2.5, rel=0.03)
    assert forward[1] == pytest.approx(300, rel=0.01)

    dips = 400 - y
    assert tables.extremum(x, dips, "min")[0] == pytest.approx(2.5, rel=0.03)
    assert tables.extremum(x[::-1], dips[::-1], "min")[0] == pytest.approx(2.5, rel=0.03)


def test_extremum_on_the_edge_raises():
    x = np.geomspace(0.01, 1, 11)
    with pytest.raises(ValueError):
        tables.extremum(x, x, "max")
    with pytest.raises(ValueError):
        tables.extremum(x, x, "min")


# KIT HELPER

def test_header_of_the_slow_hot_corner():
    text = kit.header("ss_hot")
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerHBT.lib hbt_wcs" in text
    assert ".temp 85" in text
    assert "vdd=1.9" in text and "vlogic=1.14" in text


def test_unknown_corner_raises():
    with pytest.raises(kit.SimulationError):
        kit.header("nokit")


def test_junctions_follow_the_kit_formula():
    j = kit.mos_junctions(14e-6, 7)
    assert j["as"] == pytest.approx(2.96e-12)
    assert j["pd"] == pytest.approx(18.96e-6)
    with pytest.raises(ValueError):
        kit.mos_junctions(14e-6, 8)


def test_read_data_of_a_wrdata_file():
    data = kit.read_data(CASES / "tables_wrdata.dat", 5, rows=3)
    assert data[2, 1] == pytest.approx(2.50009664e-04)


@pytest.mark.parametrize("name, columns, rows", [
    ("tables_garbled.dat", 5, None),
    ("tables_truncated.dat", 5, None),
    ("tables_wrdata.dat", 4, None),
    ("tables_wrdata.dat", 5, 4),
    ("tables_missing.dat", 5, None),
])
def test_read_data_rejects_bad_files(name, columns, rows):
    with pytest.raises(kit.SimulationError):
        kit.read_data(CASES / name, columns, rows=rows)


def test_read_data_rejects_empty_and_nan(tmp_path):
    empty = tmp_path / "empty.dat"
    empty.write_text("\n")
    with pytest.raises(kit.SimulationError):
        kit.read_data(empty, 2)
    nan = tmp_path / "nan.dat"
    nan.write_text(" 1.0  nan\n")
    with pytest.raises(kit.SimulationError):
        kit.read_data(nan, 2)


def test_clean_kit_log_passes():
    kit.check_log((CASES / "tables_clean.log").read_text())


@pytest.mark.parametrize("line", [
    "Note: Starting dynamic gmin stepping",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Error: no such vector ic",
    "doAnalyses: TRAN:  Timestep too small",
])
def test_failure_in_the_log_raises(line):
    text = (CASES / "tables_clean.log").read_text() + line + "\n"
    with pytest.raises(kit.SimulationError):
        kit.check_log(text)


# NGSPICE, NO KIT MODELS

DIVIDER = """divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
.control
set wr_singlescale
op
let vb = v(b)
wrdata out.dat vb
.endc
.end
"""


def test_run_of_a_divider(tmp_path):
    kit.run(DIVIDER, tmp_path, outputs=["out.dat"])
    assert kit.read_data(tmp_path / "out.dat", 2, rows=1)[0, 1] == pytest.approx(0.75)


@pytest.mark.parametrize("deck", [
    DIVIDER.replace("r2 b 0 3k", "c2 b c 1p\nc3 c 0 1p"),
    DIVIDER.replace("let vb = v(b)", "let vb = v(nowhere)"),
    DIVIDER.replace("wrdata out.dat vb", "print vb"),
])
def test_run_raises_on_a_failed_deck(tmp_path, deck):
    with pytest.raises(kit.SimulationError):
        kit.run(deck, tmp_path, outputs=["out.dat"])
