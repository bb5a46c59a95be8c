import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from varsel import arm, measure, model
from varsel.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCH_LEVELS = arm.LEVELS["lg"]


# TANH COMPRESSION

def test_tanh_drive_at_one_db():
    assert model.TANH_P1DB_DRIVE == pytest.approx(0.7127, abs=1e-4)
    assert model.tanh_compression_db(model.TANH_P1DB_DRIVE) == pytest.approx(1.0, abs=1e-9)
    assert model.tanh_fundamental_ratio(1e-3) == pytest.approx(1.0, abs=1e-6)


def test_verilog_a_knee_uses_the_same_drive():
    text = (ROOT / "model" / "varsel.va").read_text()
    drive = float(re.search(r"/ (0\.\d+) \* tanh", text).group(1))
    assert drive == pytest.approx(model.TANH_P1DB_DRIVE, abs=1e-6)


# P1DB READING

@pytest.mark.parametrize("p1db", [-12.3, -20.7, -8.0])
def test_tanh_of_known_p1db_gives_it_on_a_fine_sweep(p1db):
    levels = np.arange(-45.0, 1.0)
    found = model.read_p1db(levels, model.tanh_record(levels, p1db, 9.0))
    assert found.p1db_dbm == pytest.approx(p1db, abs=0.03)
    assert found.small_signal_gain_db == pytest.approx(9.0, abs=0.01)


def test_tanh_of_known_p1db_gives_it_on_the_bench_levels():
    found = model.read_p1db(BENCH_LEVELS, model.tanh_record(BENCH_LEVELS, -12.3, 8.6))
    assert found.p1db_dbm == pytest.approx(-12.3, abs=0.15)


def test_linear_record_has_no_p1db_and_says_so():
    levels = [-40, -30, -20, -10]
    found = model.read_p1db(levels, [level + 10 for level in levels])
    assert found.p1db_dbm is None
    assert "no 1 dB compression up to -10 dBm" in found.note


def test_levels_out_of_order_fail():
    levels = [-40, -20, -16, -13, -10]
    record = model.tanh_record(levels, -12, 9)
    with pytest.raises(ModelError, match="must rise"):
        model.read_p1db([-40, -16, -20, -13, -10], record)


def test_missing_level_fails():
    levels = [-40, -20, -16, -13, -10]
    record = list(model.tanh_record(levels, -12, 9))
    record[2] = None
    with pytest.raises(ModelError, match="level 3 is missing"):
        model.read_p1db(levels, record)
    with pytest.raises(ModelError, match="5 levels and pout_dbm 4"):
        model.read_p1db(levels, record[:2] + record[3:])


def test_lowest_level_near_p1db_fails():
    levels = [-18, -15, -12, -9]
    with pytest.raises(ModelError, match="does not give the small-signal gain"):
        model.read_p1db(levels, model.tanh_record(levels, -12, 9))


def test_worst_error_in_both_orders():
    assert model.worst_error_db([20.0, 21.0, 22.5], [20.1, 21.0, 21.0]) == pytest.approx((1.5, 2))
    assert model.worst_error_db([22.5, 21.0, 20.0], [21.0, 21.0, 20.1]) == pytest.approx((1.5, 0))
    assert model.worst_error_db([20.0, 19.0], [20.3, 20.0]) == pytest.approx((1.0, 1))


def test_worst_error_refuses_unpaired_points():
    with pytest.raises(ModelError, match="3 points and transistors 2"):
        model.worst_error_db([1, 2, 3], [1, 2])




# RATIONAL FITS

FREQUENCY = np.linspace(1e9, 110e9, 219)
INSIDE = (FREQUENCY >= 57e9) & (FREQUENCY <= 64e9)
WEIGHT = np.where(INSIDE, 10.0, 1.0)
KNOWN = model.Rational(0.02, 15e-15, [model.Section(58e9, 6.0, 0.01, -0.004), model.Section(20e9, 0.8, 0.003, 0.002)],
                       5e9, 0.01)


def test_rational_sections_have_their_stated_shape():
    tank = model.Section(60e9, 5.0, 0.01, 0.0)
    assert tank(2j * np.pi * 60e9) == pytest.approx(0.01 * 5.0)  # a q at the centre, real
    lowpass = model.Section(60e9, 5.0, 0.0, 0.02)
    assert lowpass(2j * np.pi * 1e3) == pytest.approx(0.02, rel=1e-6)
    pole = model.Rational(0, 0, [model.Section(60e9, 1, 0, 0)] * 2, 10e9, 0.05)
    assert pole([1e3])[0] == pytest.approx(0.05, rel=1e-6)
    assert abs(pole([10e9])[0]) == pytest.approx(0.05 / math.sqrt(2), rel=1e-9)


def test_vector_fit_recovers_a_known_admittance():
    fitted = model.vector_fit(FREQUENCY, KNOWN(FREQUENCY), WEIGHT)
    assert np.max(np.abs(fitted(FREQUENCY) / KNOWN(FREQUENCY) - 1)) < 1e-6
    card = fitted.card("s1_11")
    assert set(card) == {f"s1_11_{key}" for key in ("d", "e", "fr", "g", "f1", "q1", "a1", "b1", "f2", "q2", "a2", "b2")}


def test_vector_fit_refuses_garbled_input():
    with pytest.raises(ModelError, match="finite"):
        model.vector_fit(FREQUENCY, np.where(INSIDE, np.nan, 1.0), WEIGHT)
    with pytest.raises(ModelError, match="one response"):
        model.vector_fit(FREQUENCY, KNOWN(FREQUENCY)[:-1], WEIGHT)
    with pytest.raises(ModelError, match="frequencies or more"):
        model.vector_fit(FREQUENCY[:5], KNOWN(FREQUENCY[:5]), WEIGHT[:5])


def test_allpass_has_unit_gain_and_its_delay_at_low_frequency():
    response = model.allpass(FREQUENCY, 4e-12)
    assert np.allclose(np.abs(response), 1)
    assert np.angle(model.allpass([1e9], 4e-12))[0] == pytest.approx(-2 * np.pi * 1e9 * 4e-12, rel=1e-3)


def test_transconductance_fit_finds_its_delay():
    y21 = -0.08 * model.allpass(FREQUENCY, 3e-12) * KNOWN(FREQUENCY) / 0.02
    tau, rational = model.fit_transconductance(FREQUENCY, y21, WEIGHT)
    assert tau == pytest.approx(3e-12, abs=1e-15)
    assert np.max(np.abs(model.allpass(FREQUENCY, tau) * rational(FREQUENCY) / y21 - 1)) < 1e-6


def stage_y(reverse):
    y = np.empty((FREQUENCY.size, 2, 2), dtype=complex)
    y[:, 0, 0] = KNOWN(FREQUENCY)
    y[:, 1, 1] = KNOWN(FREQUENCY) / 2
    y[:, 1, 0] = -0.05 * model.allpass(FREQUENCY, 2e-12) * KNOWN(FREQUENCY) / 0.02
    y[:, 0, 1] = reverse * KNOWN(FREQUENCY)
    return y


def test_stage_keeps_a_reverse_term_only_where_it_shows():
    small, large = model.fit_stage(FREQUENCY, stage_y(1e-4), WEIGHT, INSIDE), \
        model.fit_stage(FREQUENCY, stage_y(0.05), WEIGHT, INSIDE)
    assert not small.reverse and large.reverse
    assert np.all(small.y(FREQUENCY)[:, 0, 1] == 0)
    assert np.max(np.abs(large.y(FREQUENCY) - stage_y(0.05))) < 1e-6
    assert large.card("s2h")["s2h_tau_s"] == pytest.approx(2e-12, abs=1e-15)


# SWITCH

SWITCH = {**model.SWITCH_START, **model.SWITCH_TX_START, "sw_l1_h": 61e-12, "sw_c2_f": 120e-15,
          "sw_r3_ohm": 3.2, "sw_c2_tx_f": 2.3e-12}


def test_switch_network_is_reciprocal_and_its_series_arm_is_the_coupling():
    y = model.switch_y(FREQUENCY, SWITCH)
    assert np.allclose(y[:, 0, 1], y[:, 1, 0])
    s = 2j * np.pi * FREQUENCY
    series = 1 / (SWITCH["sw_r3_ohm"] + s * SWITCH["sw_l3_h"] + 1 / (s * SWITCH["sw_c3_f"]))
    assert np.allclose(-y[:, 1, 0], series)
    # the transmit set changes the shunt at ANT only
    transmit = model.switch_y(FREQUENCY, SWITCH, transmit=True)
    assert np.allclose(transmit[:, 1, 1], y[:, 1, 1]) and not np.allclose(transmit[:, 0, 0], y[:, 0, 0])


def test_s_from_y_of_a_matched_load_and_a_through():
    shunt = np.zeros((1, 2, 2), dtype=complex)
    shunt[0] = [[1 / 50, 0], [0, 1 / 50]]
    assert np.allclose(model.s_from_y(shunt)[0], 0)
    series = np.array([[[1e6, -1e6], [-1e6, 1e6]]], dtype=complex)
    assert np.allclose(model.s_from_y(series)[0], [[0, 1], [1, 0]], atol=1e-4)


def test_switch_fit_recovers_known_elements():
    receive = model.s_from_y(model.switch_y(FREQUENCY, SWITCH))
    transmit = model.s_from_y(model.switch_y(FREQUENCY, SWITCH, transmit=True))
    fitted = model.fit_switch(FREQUENCY, receive, transmit, WEIGHT)
    assert np.max(np.abs(model.s_from_y(model.switch_y(FREQUENCY, fitted)) - receive)) < 1e-4
    assert np.max(np.abs(model.s_from_y(model.switch_y(FREQUENCY, fitted, transmit=True)) - transmit)) < 1e-4


# KNEE OF A BLOCK

def tanh_gains(inputs, knee):
    drive = model.TANH_P1DB_DRIVE * np.asarray(inputs) / knee
    return 3.0 * np.array([model.tanh_fundamental_ratio(value) for value in drive])


def test_knee_of_a_tanh_block_is_found():
    inputs = 0.3 * 10 ** (np.array([-40, -12, -8, -4, -2, 0, 2, 4]) / 20)
    for match_db in (1.0, 0.5):
        assert model.knee_amplitude(inputs, tanh_gains(inputs, 0.3), match_db) == pytest.approx(0.3, rel=0.01)
        assert model.knee_amplitude(inputs, tanh_gains(inputs, 0.6), match_db) == pytest.approx(0.6, rel=0.01)
    # short of the match (0.42 dB at the top), the knee comes from the top level's compression
    below = inputs[:4]
    assert model.knee_amplitude(below, tanh_gains(below, 0.3), 0.5) == pytest.approx(0.3, rel=1e-3)
    assert model.knee_amplitude(below, tanh_gains(below, 0.3)) == pytest.approx(0.3, rel=1e-3)


def test_knee_of_a_block_that_levels_off_follows_the_match():
    # a block that follows a tanh with its knee at 0.3 V up to 0.65 dB and
    # then levels off at 0.7 dB: matched at 0.5 dB the knee is 0.3 V, and at
    # 1 dB it comes from the top level's 0.7 dB, well above
    inputs = 0.3 * 10 ** (np.array([-40, -12, -8, -4, -2, 0, 2, 4]) / 20)
    gains = tanh_gains(inputs, 0.3)
    gains[5:] = gains[0] * 10 ** (-0.7 / 20)
    assert model.knee_amplitude(inputs, gains, 0.5) == pytest.approx(0.3, rel=0.01)
    assert model.knee_amplitude(inputs, gains) > 0.3 * 10 ** (4 / 20)
    # 0.5 dB already at -8 dB re 0.3 V puts the knee where a tanh has 0.5 dB there
    early = np.array(gains)
    early[2:] = gains[0] * 10 ** (-np.array([0.5, 0.6, 0.65, 0.7, 0.7, 0.7]) / 20)
    expected = 0.3 * 10 ** (-8 / 20) * model.TANH_P1DB_DRIVE / 0.49162683
    assert model.knee_amplitude(inputs, early, 0.5) == pytest.approx(expected, rel=1e-4)


def test_knee_after_an_expansion_is_read_linearly():
    # compression 0, -0.086 and 0.915 dB at -20, -10 and 0 dB re 1 V: the
    # 0.5 dB point lies 0.585 of the way from -10 to 0 dB
    inputs = 10 ** (np.array([-20.0, -10.0, 0.0]) / 20)
    gains = 3.0 * 10 ** (-np.array([0.0, -0.086, 0.915]) / 20)
    at = -10 + 10 * (0.5 + 0.086) / (0.915 + 0.086)
    expected = 10 ** (at / 20) * model.TANH_P1DB_DRIVE / 0.49162683
    assert model.knee_amplitude(inputs, gains, 0.5) == pytest.approx(expected, rel=1e-6)


def test_knee_needs_compression_and_sane_input():
    inputs = np.array([0.001, 0.01, 0.02])
    with pytest.raises(ModelError, match="too little"):
        model.knee_amplitude(inputs, [2.0, 2.0, 1.999])
    with pytest.raises(ModelError, match="positive"):
        model.knee_amplitude(inputs, [2.0, -2.0, 1.0])
    with pytest.raises(ModelError, match="missing"):
        model.knee_amplitude(inputs, [2.0, None, 1.0])
    with pytest.raises(ModelError, match="between 0 and 3 dB"):
        model.knee_amplitude(inputs, [2.0, 1.5, 1.0], 0.0)
    with pytest.raises(ModelError, match="must rise"):
        model.knee_amplitude([0.001, 0.02, 0.01], [2.0, 1.5, 1.0])
