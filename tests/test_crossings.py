import pytest

from varsel import crossings

OUTPUT = """\
Running 1 corner
sp ff_hot_low: hg_gain_db=18.5, gain_step_db=-3.25, hg_k_min=1.2e+00
row hg_gain, met on the schematic: 18.5 dB (at least 12) at ff_hot_low
row gain_step, missed on the schematic: -3.25 dB (8 to 14) at ff_hot_low
Not a sign-off.
"""


def test_parse_reads_every_figure_and_row():
    figures, rows = crossings.parse("sp", "ff_hot_low", OUTPUT)
    assert figures == {"hg_gain_db": 18.5, "gain_step_db": -3.25, "hg_k_min": 1.2}
    assert set(rows) == {"hg_gain", "gain_step"}
    assert rows["gain_step"].startswith("row gain_step, missed")


def test_parse_ignores_another_corner():
    with pytest.raises(crossings.CrossingError, match="no figure line"):
        crossings.parse("sp", "ff_passive_wcs", OUTPUT)


def test_parse_refuses_a_garbled_figure():
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.parse("sp", "ff_hot_low", OUTPUT.replace("=18.5,", "=18.5dB,"))


def test_parse_refuses_empty_output():
    with pytest.raises(crossings.CrossingError):
        crossings.parse("sp", "ff_hot_low", "")


def test_binding_rows_leave_out_stretch_and_typical_rows():
    binding = crossings.binding_rows()
    assert {"hg_gain", "hg_nf", "tx_isolation", "gain_step"} <= binding
    assert not {"hg_nf_typical", "lg_p1db", "hg_power", "function_typical"} & binding


def test_every_crossing_names_its_passives():
    for corner in crossings.crossings():
        assert {corner["res"], corner["cap"], corner["hbt"]} <= {"bcs", "wcs"}
        assert 1.14 <= corner["params"]["vlogic"] <= 1.26


def test_low_headroom_lists_each_device_below_0p8_v():
    figures = {"hg_vce_q2_v": 0.757, "hg_vce_q1_v": 1.07, "hg_vce_min_v": 0.757, "lg_vce_q4_v": 0.79}
    assert crossings.low_headroom(figures) == {"hg_vce_q2_v": 0.757, "lg_vce_q4_v": 0.79}
    assert crossings.low_headroom({"hg_vce_q2_v": 0.8}) == {}


def test_a_missed_row_is_recorded_not_raised():
    figures, rows = crossings.checked("sp", "ff_hot_low", 1, OUTPUT)
    assert figures["gain_step_db"] == -3.25
    assert rows["gain_step"].startswith("row gain_step, missed")


def test_a_failed_run_is_raised():
    with pytest.raises(crossings.CrossingError, match="exited 1"):
        crossings.checked("sp", "ff_hot_low", 1, OUTPUT.replace("missed", "met"))
    unmeasured = OUTPUT + "row hg_nf, not measured: 1 of 1 runs gave no value\n"
    with pytest.raises(crossings.CrossingError, match="exited 1"):
        crossings.checked("sp", "ff_hot_low", 1, unmeasured)
    with pytest.raises(crossings.CrossingError, match="cannot read figure"):
        crossings.checked("sp", "ff_hot_low", 1, "sp ff_hot_low: the post of bench sp exited with 1\n")
