import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from varsel.measure import (
    MeasureError, delta_max, gain_step_band_db, k_min, noise_figure_db, power_gain_db, read_wrdata,
    s11_worst_db, s21_band_db, s21_db_at, s21_peak_frequency, s22_worst_db, settle_time,
    settle_time_db, tone_amplitude, two_port, worst)

CASES = Path(__file__).parent / "cases"
SERIES_CAP = CASES / "measure_series_cap.txt"
KT0_50 = 4 * 1.380649e-23 * 290 * 50  # V^2/Hz of 50 ohm at 290 K


def run_ngspice(folder, deck, text=None):
    """Run one deck of tests/cases in its own folder and return that folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / deck).write_text(text if text is not None else (CASES / deck).read_text())
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                            text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


# WRDATA FORMAT

def test_series_cap_example():
    data = read_wrdata(SERIES_CAP)

    assert list(data) == ["frequency", "S_1_1", "s21_db", "S_2_1"]
    assert np.allclose(data["frequency"], [0.5e9, 1e9, 1.5e9], rtol=1e-12, atol=0)
    assert np.iscomplexobj(data["S_1_1"]) and np.iscomplexobj(data["S_2_1"])
    assert not np.iscomplexobj(data["s21_db"])

    # -j200, -j100 and -j66.7 ohm in series between 50 ohm ports
    assert np.allclose(data["S_1_1"][:2], [0.8 - 0.4j, 0.5 - 0.5j], atol=1e-9)
    assert np.allclose(data["S_2_1"][:2], [0.2 + 0.4j, 0.5 + 0.5j], atol=1e-9)
    assert data["s21_db"][1] == pytest.approx(-3.0103000, abs=1e-6)


def test_series_cap_deck_writes_example_format(tmp_path):
    folder = run_ngspice(tmp_path, "measure_series_cap.cir")
    fresh = read_wrdata(folder / "measure_series_cap.txt")
    example = read_wrdata(SERIES_CAP)

    assert list(fresh) == list(example)
    for name in example:
        assert np.allclose(fresh[name], example[name], rtol=1e-9, atol=1e-12), name


def _drop_first_line(text):
    return text.split("\n", 1)[1]


def _drop_last_column(text):
    lines = text.splitlines()
    lines[2] = lines[2].rsplit(None, 1)[0]
    return "\n".join(lines) + "\n"


def _extra_name(text):
    header, rest = text.split("\n", 1)
    return header + " S_2_2\n" + rest


def _repeat_scale(text):
    lines = text.splitlines()
    lines = [line + " " + line.split()[0] for line in lines]
    return "\n".join(lines) + "\n"


GARBLED = {
    "empty": (lambda text: "", "empty"),
    "blank": (lambda text: "\n  \n", "empty"),
    "header only": (lambda text: text.splitlines()[0] + "\n", "no data"),
    "no header": (_drop_first_line, "wr_vecnames"),
    "short row": (_drop_last_column, "line 3 has 5 columns"),
    "extra name": (_extra_name, "columns, the header has 7"),
    "text entry": (lambda text: text.replace("-4.0000000000e-01", "abc", 1), "'abc' is not a number"),
    "nan entry": (lambda text: text.replace("-3.0102999567e+00", "nan", 1), "not finite"),
    "repeated scale": (_repeat_scale, "wr_singlescale"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_read_wrdata_refuses_garbled(tmp_path, case):
    edit, problem = GARBLED[case]
    path = tmp_path / "garbled.txt"
    path.write_text(edit(SERIES_CAP.read_text()))

    with pytest.raises(MeasureError, match=problem) as caught:
        read_wrdata(path)
    assert "garbled.txt" in str(caught.value)


def test_read_wrdata_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt"):
        read_wrdata(tmp_path / "absent.txt")


# S-PARAMETERS OF A 10 DB PAD

@pytest.fixture(scope="module")
def pad(tmp_path_factory):
    folder = run_ngspice(tmp_path_factory.mktemp("pad_sp"), "measure_pad_sp.cir")
    data = read_wrdata(folder / "measure_pad_sp.txt")
    return two_port(data["frequency"], data["S_1_1"], data["S_2_1"], data["S_1_2"],
                    data["S_2_2"])


def test_pad_loss(pad):
    assert pad.f.size == 110
    assert s21_db_at(pad, 60e9) == pytest.approx(-10.0, abs=1e-6)
    assert s21_db_at(pad, 1e9) == pytest.approx(-10.0, abs=1e-6)


def test_pad_match(pad):
    assert s11_worst_db(pad, 57e9, 64e9) < -100


def test_pad_stability(pad):
    # matched pad of voltage ratio N: K = (N^2 + 1/N^2) / 2 and |Delta| = 1/N^2, N^2 = 10
    assert k_min(pad, 1e9, 110e9) == pytest.approx(5.05, abs=1e-6)
    assert delta_max(pad, 1e9, 110e9) == pytest.approx(0.1, abs=1e-8)


def test_s21_needs_a_sweep_point(pad):
    assert s21_db_at(pad, 60e9 * (1 + 0.5e-6)) == pytest.approx(-10.0, abs=1e-6)
    for frequency in (60.5e9, 60e9 * (1 + 2e-6), 200e9, 0, -60e9, float("nan")):
        with pytest.raises(MeasureError):
            s21_db_at(pad, frequency)


# WORST OVER A BAND

GHZ = 1e9
BAND_F = np.array([50, 57, 60, 64, 70]) * GHZ


def _network(s11, s21, s12, s22, freq=BAND_F):
    return two_port(freq, np.array(s11), np.array(s21), np.array(s12), np.array(s22))


@pytest.mark.parametrize("in_band", [[0.5, 0.2, 0.1], [0.1, 0.2, 0.5]])
def test_s11_worst_both_orders(in_band):
    s11 = np.array([0.9] + in_band + [0.9]) * np.exp(1j)
    network = _network(s11, np.full(5, 0.3), np.full(5, 0.3), np.zeros(5))

    assert s11_worst_db(network, 57 * GHZ, 64 * GHZ) == pytest.approx(-6.020600, abs=1e-6)
    assert s11_worst_db(network, 50 * GHZ, 70 * GHZ) == pytest.approx(-0.915150, abs=1e-6)


def test_band_must_hold_a_point():
    network = _network(np.zeros(5), np.full(5, 0.3), np.full(5, 0.3), np.zeros(5))
    for low, high in ((61 * GHZ, 63 * GHZ), (64 * GHZ, 57 * GHZ), (80 * GHZ, 90 * GHZ)):
        with pytest.raises(MeasureError):
            s11_worst_db(network, low, high)
        with pytest.raises(MeasureError):
            k_min(network, low, high)
        with pytest.raises(MeasureError):
            delta_max(network, low, high)


# Points as (S11, S21, S12, S22) with K and |Delta| worked by hand
#   inside A: 0.5, 2, 0.1, 0.5   K = 1.25625, |Delta| = 0.05
#   inside B: 0,   2, 0.1, 0     K = 2.6,     |Delta| = 0.2
#   below:    0.9, 3, 0.3, 0.9   K = -0.33994, |Delta| = 0.09
#   above:    0,   3, 0.5, 0     K = 1.08333, |Delta| = 1.5
POINT_A = (0.5, 2, 0.1, 0.5)
POINT_B = (0, 2, 0.1, 0)
BELOW = (0.9, 3, 0.3, 0.9)
ABOVE = (0, 3, 0.5, 0)


@pytest.mark.parametrize("inside", [[POINT_A, POINT_B, POINT_B], [POINT_B, POINT_B, POINT_A]])
def test_k_and_delta_both_orders(inside):
    points = [BELOW] + inside + [ABOVE]
    network = _network(*zip(*points))

    assert k_min(network, 57 * GHZ, 64 * GHZ) == pytest.approx(1.25625, abs=1e-9)
    assert delta_max(network, 57 * GHZ, 64 * GHZ) == pytest.approx(0.2, abs=1e-12)
    assert k_min(network, 50 * GHZ, 70 * GHZ) == pytest.approx(-0.3399444, abs=1e-6)
    assert delta_max(network, 50 * GHZ, 70 * GHZ) == pytest.approx(1.5, abs=1e-12)


def test_two_port_term_order():
    network = _network(np.full(5, 0.1), np.full(5, 2.0), np.full(5, 0.05), np.full(5, 0.4j))

    assert s21_db_at(network, 60 * GHZ) == pytest.approx(6.020600, abs=1e-6)
    assert s11_worst_db(network, 57 * GHZ, 64 * GHZ) == pytest.approx(-20.0, abs=1e-9)
    assert s22_worst_db(network, 57 * GHZ, 64 * GHZ) == pytest.approx(-7.958800, abs=1e-6)
    assert network.s[2] == pytest.approx(np.array([[0.1, 0.05], [2.0, 0.4j]]))


def test_two_port_refuses_garbled():
    good = np.full(5, 0.1)
    with pytest.raises(MeasureError):
        two_port(BAND_F, good, good[:4], good, good)
    with pytest.raises(MeasureError):
        two_port(BAND_F, good, np.array([0.1, np.nan, 0.1, 0.1, 0.1]), good, good)
    with pytest.raises(MeasureError):
        two_port(BAND_F[::-1], good, good, good, good)
    with pytest.raises(MeasureError):
        two_port(BAND_F, good, None, good, good)
    with pytest.raises(MeasureError):
        two_port([], [], [], [], [])


# S21 AND S22 ACROSS THE BAND

@pytest.mark.parametrize("in_band", [[2.0, 4.0, 1.0], [1.0, 4.0, 2.0]])
def test_s21_band_both_orders(in_band):
    s21 = np.array([8.0] + in_band + [0.5]) * np.exp(-1j)
    network = _network(np.zeros(5), s21, np.full(5, 0.01), np.zeros(5))

    assert s21_band_db(network, 57 * GHZ, 64 * GHZ) == pytest.approx((0.0, 12.041200), abs=1e-6)
    assert s21_band_db(network, 50 * GHZ, 70 * GHZ) == pytest.approx((-6.020600, 18.061800), abs=1e-6)


@pytest.mark.parametrize("in_band", [[0.5, 0.2, 0.1], [0.1, 0.2, 0.5]])
def test_s22_worst_both_orders(in_band):
    s22 = np.array([0.95] + in_band + [0.95]) * np.exp(2j)
    network = _network(np.full(5, 0.9), np.full(5, 0.3), np.full(5, 0.3), s22)

    assert s22_worst_db(network, 57 * GHZ, 64 * GHZ) == pytest.approx(-6.020600, abs=1e-6)
    assert s22_worst_db(network, 50 * GHZ, 70 * GHZ) == pytest.approx(-0.445528, abs=1e-6)


SPAN_F = np.linspace(1, 110, 219) * GHZ


def _resonator(f0):
    """Series LC of 2 nH resonant at f0 with 5 ohm of loss, between 50 ohm ports."""
    omega = 2 * np.pi * SPAN_F
    inductance = 2e-9
    capacitance = 1 / ((2 * np.pi * f0) ** 2 * inductance)
    impedance = 5 + 1j * (omega * inductance - 1 / (omega * capacitance))
    s21 = 100 / (100 + impedance)
    s11 = impedance / (100 + impedance)
    return two_port(SPAN_F, s11, s21, s21, s11)


@pytest.mark.parametrize("f0", [58.5 * GHZ, 62 * GHZ])
def test_peak_at_resonance(f0):
    network = _resonator(f0)

    assert s21_peak_frequency(network, 1 * GHZ, 110 * GHZ) == pytest.approx(f0, rel=1e-9)
    assert s21_band_db(network, 57 * GHZ, 64 * GHZ)[1] == pytest.approx(-0.423786, abs=1e-6)

    # spans wholly below and wholly above the resonance peak at their nearer edge
    assert s21_peak_frequency(network, 1 * GHZ, f0 - 3 * GHZ) == pytest.approx(f0 - 3 * GHZ, rel=1e-9)
    assert s21_peak_frequency(network, f0 + 3 * GHZ, 110 * GHZ) == pytest.approx(f0 + 3 * GHZ, rel=1e-9)


def test_peak_of_a_flat_s21_is_the_lowest_point():
    network = _network(np.zeros(5), np.full(5, 0.3), np.full(5, 0.3), np.zeros(5))
    assert s21_peak_frequency(network, 57 * GHZ, 64 * GHZ) == 57 * GHZ


# Step of S21 = 10, 4, 5, 8, 1 over 1, 2, 1, 2, 1: 20, 6.0206, 13.9794, 12.0412 and 0 dB
HIGH_S21 = [10.0, 4.0, 5.0, 8.0, 1.0]
LOW_S21 = [1.0, 2.0, 1.0, 2.0, 1.0]


def _gain(s21, freq=BAND_F):
    s21 = np.array(s21) * np.exp(0.7j)
    return _network(np.zeros(len(s21)), s21, np.full(len(s21), 0.01), np.zeros(len(s21)), freq)


@pytest.mark.parametrize("order", [1, -1])
def test_gain_step_both_orders(order):
    high = _gain(HIGH_S21[::order])
    low = _gain(LOW_S21[::order])

    assert gain_step_band_db(high, low, 57 * GHZ, 64 * GHZ) == pytest.approx((6.0206, 13.9794), abs=1e-6)
    assert gain_step_band_db(high, low, 50 * GHZ, 70 * GHZ) == pytest.approx((0.0, 20.0), abs=1e-9)
    assert gain_step_band_db(low, high, 57 * GHZ, 64 * GHZ) == pytest.approx((-13.9794, -6.0206), abs=1e-6)


def test_gain_step_refuses_another_grid():
    high = _gain(HIGH_S21)
    within = _gain(LOW_S21, BAND_F * (1 + 1e-7))
    assert gain_step_band_db(high, within, 57 * GHZ, 64 * GHZ) == pytest.approx((6.0206, 13.9794), abs=1e-6)
    for freq in (np.array([50, 57, 60, 64, 71]) * GHZ, BAND_F * (1 + 1e-5)):
        with pytest.raises(MeasureError, match="differ in frequency"):
            gain_step_band_db(high, _gain(LOW_S21, freq), 57 * GHZ, 64 * GHZ)
    with pytest.raises(MeasureError, match="differ in frequency"):
        gain_step_band_db(high, _gain(LOW_S21[:4], BAND_F[:4]), 57 * GHZ, 64 * GHZ)


def test_gain_step_refuses_a_null_in_band():
    low = _gain([1.0, 2.0, 0.0, 2.0, 1.0])
    with pytest.raises(MeasureError, match="zero"):
        gain_step_band_db(_gain(HIGH_S21), low, 57 * GHZ, 64 * GHZ)
    assert gain_step_band_db(_gain(HIGH_S21), low, 64 * GHZ, 70 * GHZ) == pytest.approx((0.0, 12.0412), abs=1e-6)


def test_gain_step_refuses_a_missing_network():
    for high, low in ((None, _gain(LOW_S21)), (_gain(HIGH_S21), np.array(LOW_S21))):
        with pytest.raises(MeasureError):
            gain_step_band_db(high, low, 57 * GHZ, 64 * GHZ)


@pytest.mark.parametrize("measure", [
    s21_band_db, s21_peak_frequency, s22_worst_db,
    lambda network, low, high: gain_step_band_db(network, network, low, high),
])
def test_band_figures_refuse_garbled(measure):
    network = _gain(HIGH_S21)
    for low, high in ((61 * GHZ, 63 * GHZ), (64 * GHZ, 57 * GHZ), (80 * GHZ, 90 * GHZ),
                      (float("nan"), 64 * GHZ), ("abc", 64 * GHZ)):
        with pytest.raises(MeasureError):
            measure(network, low, high)
    for garbled in (None, np.array(HIGH_S21)):
        with pytest.raises(MeasureError):
            measure(garbled, 57 * GHZ, 64 * GHZ)


# NOISE FIGURE

def _pad_noise(folder, temperature):
    deck = (CASES / "measure_pad_noise.cir").read_text()
    assert deck.count(".temp 16.85\n") == 1
    deck = deck.replace(".temp 16.85\n", f".temp {temperature}\n")
    run_ngspice(folder, "measure_pad_noise.cir", deck)
    data = read_wrdata(folder / "measure_pad_noise.txt")
    assert data["frequency"].size == 3
    return noise_figure_db(data["inoise_spectrum"], 50)


def test_pad_noise_figure_at_290k(tmp_path):
    figure = _pad_noise(tmp_path, 16.85)
    assert figure == pytest.approx(np.full(3, 10.0), abs=1e-4)


def test_pad_noise_figure_at_85c(tmp_path):
    # F = 1 + (L - 1) T / T0 = 1 + 9 * 358.15 / 290 = 12.115
    figure = _pad_noise(tmp_path, 85)
    assert figure == pytest.approx(np.full(3, 10.833234), abs=1e-4)


def test_noise_figure_known_densities():
    assert noise_figure_db(KT0_50, 50) == pytest.approx(3.010300, abs=1e-6)
    assert noise_figure_db(KT0_50, 100) == pytest.approx(1.760913, abs=1e-6)
    assert noise_figure_db(0.0, 50) == 0.0
    assert noise_figure_db([0.0, 9 * KT0_50], 50) == pytest.approx([0.0, 10.0], abs=1e-9)


@pytest.mark.parametrize("density, ohms", [
    (-KT0_50, 50), (float("nan"), 50), ([KT0_50, float("nan")], 50), (None, 50), ([], 50),
    ("abc", 50), (KT0_50, 0), (KT0_50, -50), (KT0_50, float("nan")),
    (2.6845874316e-09, 50),  # the pad's density as V/sqrt(Hz), written without sqrnoise
])
def test_noise_figure_refuses_garbled(density, ohms):
    with pytest.raises(MeasureError):
        noise_figure_db(density, ohms)


# TONE AMPLITUDE

TONE_F = 60e9
PERIOD = 1 / TONE_F


def _uneven_time(periods, largest_fraction, seed=11):
    rng = np.random.default_rng(seed)
    largest = PERIOD * largest_fraction
    count = int(periods / largest_fraction / 0.6) + 10
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.3, 1.0, count) * largest)))
    return time[time <= periods * PERIOD]


def _tone(time, second=0.0):
    return (0.3 + 0.25 * np.sin(2 * np.pi * TONE_F * time + 0.4)
            + second * np.cos(2 * np.pi * 2 * TONE_F * time + 1.1))


def test_tone_on_uneven_steps():
    time = _uneven_time(60, 1 / 25)
    value = _tone(time)

    assert tone_amplitude(time, value, TONE_F, 5 * PERIOD, 40) == pytest.approx(0.25, rel=1e-5)
    assert tone_amplitude(time, value, TONE_F, 5.5 * PERIOD, 40) == pytest.approx(0.25, rel=1e-5)
    assert tone_amplitude(time, value, TONE_F, 0.0, 1) == pytest.approx(0.25, rel=1e-4)


def test_tone_ignores_another_harmonic():
    time = _uneven_time(60, 1 / 25)
    value = _tone(time, second=0.1)

    assert tone_amplitude(time, value, TONE_F, 5 * PERIOD, 40) == pytest.approx(0.25, rel=1e-5)
    assert tone_amplitude(time, value, 2 * TONE_F, 5 * PERIOD, 80) == pytest.approx(0.1, rel=1e-4)


@pytest.mark.parametrize("start, periods", [
    (30 * PERIOD, 40), (-PERIOD, 10), (5 * PERIOD, 2.5), (5 * PERIOD, 0), (5 * PERIOD, -3),
    (5 * PERIOD, 10.0), (5 * PERIOD, True), (float("nan"), 10),
])
def test_tone_refuses_wrong_window(start, periods):
    time = _uneven_time(60, 1 / 25)
    with pytest.raises(MeasureError):
        tone_amplitude(time, _tone(time), TONE_F, start, periods)


def test_tone_refuses_sparse_or_garbled_record():
    coarse = _uneven_time(60, 1 / 5)
    with pytest.raises(MeasureError, match="period"):
        tone_amplitude(coarse, _tone(coarse), TONE_F, 5 * PERIOD, 40)

    time = _uneven_time(60, 1 / 25)
    value = _tone(time)
    broken = value.copy()
    broken[len(broken) // 2] = np.nan
    for arguments in ((time, broken, TONE_F), (time, value[:-1], TONE_F), (time[::-1], value, TONE_F),
                      (time, value, 0.0), (time, value, -TONE_F), (None, value, TONE_F)):
        with pytest.raises(MeasureError):
            tone_amplitude(*arguments, 5 * PERIOD, 40)


# POWER GAIN

def test_power_gain():
    assert power_gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert power_gain_db(1.0, 0.2) == pytest.approx(20.0, abs=1e-12)
    assert power_gain_db(0.1, 1.0) == pytest.approx(-13.979400, abs=1e-6)


@pytest.mark.parametrize("output, emf", [(0, 1), (1, 0), (-0.5, 1), (0.5, -1), (float("nan"), 1),
                                         (None, 1), (0.5, "abc")])
def test_power_gain_refuses_garbled(output, emf):
    with pytest.raises(MeasureError):
        power_gain_db(output, emf)


# WORST CORNER

def test_worst_both_orders():
    corners = {"tt": 14.1, "ss_hot": 12.4, "ff_cold": 15.0}
    backwards = dict(reversed(list(corners.items())))
    for values in (corners, backwards):
        assert worst(values, "min") == (12.4, "ss_hot")
        assert worst(values, "max") == (15.0, "ff_cold")

    assert worst([3.0, -1.0, 2.0], "min") == (-1.0, 1)
    assert worst([2.0, -1.0, 3.0], "max") == (3.0, 2)
    assert worst([3.0, 2.0, -1.0], "min") == (-1.0, 2)
    assert worst((-1.0, 2.0, 3.0), "max") == (3.0, 2)
    assert worst(np.array([5.0, 1.0, 5.0]), "max") == (5.0, 0)


@pytest.mark.parametrize("values, sense", [
    ({"tt": 1.0, "ss_hot": float("nan")}, "min"), ([1.0, None], "max"), ({}, "min"), ([], "max"),
    ([1.0, 2.0], "lowest"), (None, "min"), ("12", "max"), ([1.0, "abc"], "max"),
])
def test_worst_refuses_garbled(values, sense):
    with pytest.raises(MeasureError):
        worst(values, sense)


# SETTLING

TAU = 1e-9
EDGE = 5e-9


def _settle_record(start_level, end_level, stop=40e-9, seed=3):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.2, 1.0, 2000) * 0.05 * TAU)))
    time = time[time <= stop]
    rise = np.where(time > EDGE, 1 - np.exp(-(time - EDGE) / TAU), 0.0)
    return time, start_level + (end_level - start_level) * rise


def test_settle_exponential():
    time, value = _settle_record(0.0, 1.0)
    assert settle_time(time, value, EDGE, 0.01) == pytest.approx(4.605170 * TAU, rel=1e-3)
    assert settle_time(time, value, EDGE, 0.1) == pytest.approx(2.302585 * TAU, rel=1e-3)


def test_settle_falling_step():
    time, value = _settle_record(2.0, 1.5)
    assert settle_time(time, value, EDGE, 0.005) == pytest.approx(4.605170 * TAU, rel=1e-3)


def test_settle_takes_the_last_exit():
    # step to 1.0 at 5 ns, then a bump to 1.1 from 11 to 13 ns that leaves 1 +/- 0.01 until 12.9 ns
    time = np.array([0, 5, 5.001, 11, 12, 13, 40]) * 1e-9
    value = np.array([0, 0, 1.0, 1.0, 1.1, 1.0, 1.0])
    assert settle_time(time, value, EDGE, 0.01) == pytest.approx(7.9e-9, rel=1e-9)


def test_settle_inside_from_the_edge():
    time, value = _settle_record(1.0, 1.0)
    assert settle_time(time, value, EDGE, 0.01) == 0.0


def test_settle_refuses_a_record_that_never_settles():
    time, _ = _settle_record(0.0, 1.0)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(time, time / time[-1], EDGE, 0.01)

    slow = np.where(time > EDGE, 1 - np.exp(-(time - EDGE) / (30 * TAU)), 0.0)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(time, slow, EDGE, 0.001)


@pytest.mark.parametrize("edge, tolerance", [
    (40e-9, 0.01), (50e-9, 0.01), (37e-9, 0.01), (-1e-9, 0.01), (EDGE, 0.0), (EDGE, -0.01),
    (float("nan"), 0.01),
])
def test_settle_refuses_wrong_edge_or_band(edge, tolerance):
    time, value = _settle_record(0.0, 1.0)
    with pytest.raises(MeasureError):
        settle_time(time, value, edge, tolerance)


def test_settle_refuses_garbled_record():
    time, value = _settle_record(0.0, 1.0)
    broken = value.copy()
    broken[100] = np.nan
    for arguments in ((time, broken), (time, value[:-1]), (time[::-1], value), ([0.0], [1.0]),
                      (time, None)):
        with pytest.raises(MeasureError):
            settle_time(*arguments, EDGE, 0.01)


# SETTLING IN DB

def _amplitude_record(start, end, stop=40e-9):
    time = np.linspace(0, stop, 40001)
    level_db = np.where(time < EDGE, start, end + (start - end) * np.exp(-(time - EDGE) / TAU))
    return time, 10 ** (level_db / 20)


@pytest.mark.parametrize("start, end", [(0.0, -20.0), (-20.0, 0.0)])
def test_settle_db_either_way(start, end):
    # 20 dB decaying exponentially in dB enters 0.5 dB after ln(40) time constants
    time, amplitude = _amplitude_record(start, end)
    assert settle_time_db(time, amplitude, EDGE, 0.5) == pytest.approx(math.log(40) * TAU, rel=1e-3)


def test_settle_db_band_is_in_db_not_ratio():
    time, amplitude = _amplitude_record(0.0, -20.0)
    assert settle_time_db(time, amplitude, EDGE, 1.0) == pytest.approx(math.log(20) * TAU, rel=1e-3)


def test_settle_db_refuses_a_zero_amplitude():
    time, amplitude = _amplitude_record(0.0, -20.0)
    amplitude[-5] = 0.0
    with pytest.raises(MeasureError, match="positive"):
        settle_time_db(time, amplitude, EDGE, 0.5)


def test_settle_db_refuses_a_missing_record():
    with pytest.raises(MeasureError):
        settle_time_db(None, None, EDGE, 0.5)
