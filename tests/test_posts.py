import math
import os
import subprocess
import sys
from collections import namedtuple
from functools import partial
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.9
KT0_50 = 4 * 1.380649e-23 * 290 * 50  # V^2/Hz of 50 ohm at 290 K
Z0 = 50.0
FREQUENCY = 60e9
PERIOD = 1 / FREQUENCY
SOURCE_EMF = 6.3246e-3
SP_FREQUENCIES = np.linspace(1e9, 110e9, 219)

Run = namedtuple("Run", "returncode stdout stderr")


# WRDATA TEXT

def write_wrdata(path, columns):
    """Write vectors as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names, table = [], []
    for name, values in columns.items():
        values = np.atleast_1d(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values)

    with open(path, "w") as file:
        file.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        np.savetxt(file, np.column_stack(table), fmt="% .10e", delimiter=" ")


def figures(stdout, text_prefix=None):
    """The figure lines of a post script; lines starting with text_prefix are words."""
    values = {}
    for line in stdout.splitlines():
        if text_prefix and line.startswith(text_prefix):
            continue
        name, equals, number = line.partition(" = ")
        assert equals and name.isidentifier(), f"not a figure line: {line!r}"
        assert name not in values, f"{name} printed twice"
        values[name] = float(number)
    return values


def db(magnitude):
    return 20 * math.log10(magnitude)


# S-PARAMETERS

def amplifier(gain_db, s11_in_band, peak_ghz, s22_in_band, frequencies=SP_FREQUENCIES):
    """A two-port of gain_db at 60 GHz whose S21 peaks at peak_ghz, with S11 worst in band at 64 GHz.

    S21 is a Gaussian of 40 GHz width, a parabola in dB. S22 is s22_in_band
    at 58 and 63 GHz.
    """
    ghz = frequencies / 1e9
    delay = np.exp(-2j * np.pi * frequencies * 30e-12)
    shape = np.exp(((60 - peak_ghz) / 40) ** 2 - ((ghz - peak_ghz) / 40) ** 2)
    s21 = 10 ** (gain_db / 20) * shape * delay

    # K least at 110 GHz, |Delta| greatest at 1 GHz
    s12 = np.where(np.isclose(ghz, 110), 0.3, 0.01) * delay
    s22 = np.where(np.isclose(ghz, 1), 0.95, 0.2) * np.exp(-0.5j)
    s11 = np.full(ghz.shape, 0.1 * np.exp(0.3j))
    s11[np.isclose(ghz, 1)] = 0.5
    s11[np.isclose(ghz, 59.5)] = 0.8 * s11_in_band
    s11[np.isclose(ghz, 64)] = 1j * s11_in_band
    s22[np.isclose(ghz, 58)] = s22_in_band[0] * np.exp(1j)
    s22[np.isclose(ghz, 63)] = -s22_in_band[1]

    # larger S11 and S22 just outside the band
    s11[np.isclose(ghz, 56.5) | np.isclose(ghz, 64.5)] = -0.6
    s22[np.isclose(ghz, 56.5) | np.isclose(ghz, 64.5)] = 0.6j
    return {"S_1_1": s11, "S_2_1": s21, "S_1_2": s12, "S_2_2": s22}


def gain_at(gain_db, peak_ghz, ghz):
    """|S21| in dB of amplifier() at a frequency, from its parabola."""
    return gain_db + 20 * math.log10(math.e) * (((60 - peak_ghz) / 40) ** 2 - ((ghz - peak_ghz) / 40) ** 2)


def rollett(s):
    delta = s["S_1_1"] * s["S_2_2"] - s["S_1_2"] * s["S_2_1"]
    k = ((1 - abs(s["S_1_1"]) ** 2 - abs(s["S_2_2"]) ** 2 + abs(delta) ** 2)
         / (2 * abs(s["S_1_2"] * s["S_2_1"])))
    return k, abs(delta)


# Each mode as (S21 at 60 GHz in dB, worst |S11| in band, S21 peak in GHz, |S22| at 58 and 63 GHz).
# In the first case the high-gain peak lies above the low-gain one, so the step
# rises across the band, and in the second it falls.
SP_CASES = {
    "sp_hg_above": {"hg": (18.5, 0.3, 61.5, (0.45, 0.3)), "lg": (7.25, 0.25, 58.0, (0.25, 0.4))},
    "sp_lg_above": {"hg": (6.0, 0.2, 58.0, (0.3, 0.45)), "lg": (9.5, 0.35, 61.5, (0.4, 0.25))},
}
# band edges in GHz of the least high-gain S21, the least step and the greatest step
SP_EDGES = {"sp_hg_above": (57, 57, 64), "sp_lg_above": (64, 64, 57)}


def write_sp(folder, case, modes=("hg", "lg"), lg_frequencies=SP_FREQUENCIES):
    for mode in modes:
        frequencies = lg_frequencies if mode == "lg" else SP_FREQUENCIES
        write_wrdata(folder / f"sp_{mode}.txt",
                     {"frequency": frequencies, **amplifier(*SP_CASES[case][mode], frequencies)})


def sp_expected(case):
    expected = {}
    for mode, (gain_db, s11_in_band, peak_ghz, s22_in_band) in SP_CASES[case].items():
        k, delta = rollett(amplifier(gain_db, s11_in_band, peak_ghz, s22_in_band))
        expected[f"{mode}_gain_db"] = gain_db
        expected[f"{mode}_s11_db"] = db(s11_in_band)
        expected[f"{mode}_k_min"] = k.min()
        expected[f"{mode}_delta_max"] = delta.max()
        expected[f"{mode}_s22_db"] = db(max(s22_in_band))
    expected["gain_step_db"] = SP_CASES[case]["hg"][0] - SP_CASES[case]["lg"][0]

    # across the band
    high, low = SP_CASES[case]["hg"], SP_CASES[case]["lg"]
    least_edge, step_least_edge, step_greatest_edge = SP_EDGES[case]
    expected["hg_band_min_db"] = gain_at(high[0], high[2], least_edge)
    expected["hg_band_max_db"] = high[0] + 20 * math.log10(math.e) * ((60 - high[2]) / 40) ** 2
    expected["hg_band_spread_db"] = expected["hg_band_max_db"] - expected["hg_band_min_db"]
    expected["hg_peak_ghz"] = high[2]
    for name, edge in (("step_band_min_db", step_least_edge), ("step_band_max_db", step_greatest_edge)):
        expected[name] = gain_at(high[0], high[2], edge) - gain_at(low[0], low[2], edge)
    return expected


# NOISE

NF_SOURCES = {"q.xdut.xlna1.xq2.qnpn13g2": 4e-16, "n.xdut.xlna1.xr.nr1": 1e-16,
              "r.xdut.xlin.rloss": 3e-16, "q.xdut.xlna1.xq1.qnpn13g2": 2e-16}


# 56 to 65 GHz, with 10 dB outside the band and 3.01 to 6.02 dB inside
NF_BAND_FREQUENCIES = np.arange(56, 65.25, 0.5) * 1e9
NF_BAND_DENSITY = KT0_50 * np.concatenate(([9, 9], np.linspace(1, 3, 15), [9, 9]))


def write_nf(folder, lg_frequency=FREQUENCY, sources=True, sources_frequency=FREQUENCY,
             band=NF_BAND_FREQUENCIES, band_order=1):
    for mode, density, frequency in (("hg", KT0_50, FREQUENCY), ("lg", 3 * KT0_50, lg_frequency)):
        write_wrdata(folder / f"nf_{mode}.txt",
                     {"frequency": frequency, "inoise_spectrum": density, "onoise_spectrum": 1e-15})
    if band is not None:
        density = NF_BAND_DENSITY[::band_order][:band.size]
        write_wrdata(folder / "nf_hg_band.txt",
                     {"frequency": band, "inoise_spectrum": density, "onoise_spectrum": 1e-15 * density / KT0_50})
    if sources:
        # as `print all` writes them, a total and its parts for each device
        lines = [f"frequency = {sources_frequency:.10e}", f"inoise_spectrum = {KT0_50:.10e}",
                 "onoise_spectrum = 1.0000000000e-15"]
        for device, density in NF_SOURCES.items():
            lines += [f"onoise_{device} = {density:.10e}", f"onoise_{device}_thermal = {density:.10e}"]
        (folder / "nf_hg_sources.txt").write_text("\n".join(lines) + "\n")


# ISOLATION

ISO_OHMS = 1.0
ISO_HENRIES = 5e-12


def write_iso(folder):
    """A shunt resistor with its lead inductance between two 50 ohm ports."""
    shunt = ISO_OHMS + 2j * np.pi * SP_FREQUENCIES * ISO_HENRIES
    s21 = 2 * shunt / (2 * shunt + Z0)
    s11 = -Z0 / (2 * shunt + Z0)
    write_wrdata(folder / "iso.txt",
                 {"frequency": SP_FREQUENCIES, "S_1_1": s11, "S_2_1": s21, "S_1_2": s21, "S_2_2": s11})


# WHOLE ARM TRANSIENT

MODE_EDGE = 1e-9
CTL_EDGE = 6e-9
HG_AMPLITUDE = 0.05
LG_AMPLITUDE = 0.01
TX_AMPLITUDE = 0.0025
TAU = 0.25e-9
RING_START = 6.2e-9
RING_HOLD = 0.1e-9
RING_HEIGHT = 0.02
RING_TAU = 0.15e-9


def arm_time():
    """0 to 14 ns in uneven steps of 0.8 to 1 times a 25th of the period."""
    steps = np.random.default_rng(7).uniform(0.8, 1.0, 23400) * PERIOD / 25
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < 14e-9], 14e-9)


def toward(time, edge, start, final, tau):
    return final + (start - final) * np.exp(-(time - edge) / tau)


def arm_envelope(time, mode_tau=TAU, start_tau=None, late_step=None):
    high = np.full(time.shape, HG_AMPLITUDE)
    if start_tau is not None:
        high = HG_AMPLITUDE * (1 - np.exp(-time / start_tau))
    at_mode = np.interp(MODE_EDGE, time, high)
    envelope = np.where(time < MODE_EDGE, high, toward(time, MODE_EDGE, at_mode, LG_AMPLITUDE, mode_tau))

    # low gain stepping again, late
    if late_step is not None:
        envelope = np.where(time < late_step, envelope, 1.2 * envelope)

    at_ctl = np.interp(CTL_EDGE, time, envelope)
    return np.where(time < CTL_EDGE, envelope, toward(time, CTL_EDGE, at_ctl, TX_AMPLITUDE, TAU))


def ring(time):
    """Baseband step after the CTL edge, flat for a while, then falling exponentially."""
    fall = np.exp(-np.clip(time - RING_START - RING_HOLD, 0, None) / RING_TAU)
    return np.where(time < RING_START, 0.0, RING_HEIGHT * fall)


def write_arm(folder, baseband=False, **envelope):
    time = arm_time()
    tone = np.sin(2 * np.pi * FREQUENCY * time)
    out = arm_envelope(time, **envelope) * tone
    if baseband:
        out = out + ring(time)
    write_wrdata(folder / "arm.txt", {"time": time, "v(rfout)": out, "v(src)": SOURCE_EMF * tone})


def tone_gain_db(amplitude):
    return db(amplitude / (SOURCE_EMF / 2))


def settle_ns(before, after, tau, band=0.05):
    return tau * math.log(abs(before - after) / (band * after)) * 1e9


# BIAS

HG_BIAS = {"psupply": 20e-3, "piref": 0.15e-3, "istage1": 4.4e-3, "istage2": 2.9e-3,
           "vce1": 0.9, "vce2": 1.0, "vce3h": 0.8, "vce3l": 0.5, "vce4": 0.95, "vcebl": 0.2,
           "ie2": 2.8e-3, "ibleed": 0.0, "vb3h": 0.85, "vb3l": 0.08}
LG_BIAS = {"psupply": 14e-3, "piref": 0.16e-3, "istage1": 4.3e-3, "istage2": 1.2e-3,
           "vce1": 0.92, "vce2": 0.7, "vce3h": 0.3, "vce3l": 0.85, "vce4": 1.1, "vcebl": 0.65,
           "ie2": 2.0e-3, "ibleed": 1.3e-3, "vb3h": 0.07, "vb3l": 0.98}
RISE_EDGE = 40e-9
# each column returns to its high-gain value with a time constant of its own
RISE_TAU = {"istage2": 1.0e-9, "ie2": 1.5e-9, "ibleed": 0.2e-9, "vb3h": 0.8e-9, "vb3l": 0.4e-9}


def bias_columns(stop=80e-9, stuck=None, moving=None):
    """Constant values in 3 to 4 ns and 39 to 40 ns, half a step wider, others elsewhere.

    After the rising edge at 40 ns every column returns exponentially to its
    high-gain value; the one named stuck stops 5% short of it. The one named
    moving rises by 1% across the low-gain window.
    """
    time = np.arange(round(stop / 5e-12) + 1) * 5e-12
    margin = 2.5e-12
    high = (time >= 3e-9 - margin) & (time <= 4e-9 + margin)
    low = (time >= 39e-9 - margin) & (time <= RISE_EDGE)
    after = time > RISE_EDGE
    columns = {"time": time}
    for name in HG_BIAS:
        elsewhere = 1.3 * HG_BIAS[name] * (1 + time / 40e-9)
        final = HG_BIAS[name] * (1.05 if name == stuck else 1.0)
        tau = RISE_TAU.get(name, 0.5e-9)
        rise = final + (LG_BIAS[name] - final) * np.exp(-np.clip(time - RISE_EDGE, 0, None) / tau)
        low_value = LG_BIAS[name] * (1 + (0.01 * (time - 39e-9) / 1e-9 if name == moving else 0))
        columns[name] = np.where(high, HG_BIAS[name], np.where(low, low_value, np.where(after, rise, elsewhere)))
    return columns


def rise_settle_ns(name, band):
    return RISE_TAU[name] * math.log(abs(LG_BIAS[name] - HG_BIAS[name]) / band) * 1e9


def write_bias(folder, garble=None, **shape):
    write_wrdata(folder / "bias.txt", bias_columns(**shape))
    if garble:
        path = folder / "bias.txt"
        path.write_text(garble(path.read_text()))


def drop_column(name):
    def garble(text):
        rows = [line.split() for line in text.splitlines()]
        index = rows[0].index(name)
        return "\n".join(" " + "  ".join(row[:index] + row[index + 1:]) for row in rows) + "\n"
    return garble


def truncate(text):
    return text[:-30]


def word_in_row(text):
    lines = text.splitlines(keepends=True)
    fields = lines[700].split()
    fields[3] = "1.2e-3mA"
    lines[700] = " " + "  ".join(fields) + "\n"
    return "".join(lines)


# RUNS

RUNS = {
    "sp_hg_above": ("sp_post.py", partial(write_sp, case="sp_hg_above")),
    "sp_lg_above": ("sp_post.py", partial(write_sp, case="sp_lg_above")),
    "sp_no_lg": ("sp_post.py", partial(write_sp, case="sp_hg_above", modes=("hg",))),
    "sp_lg_finer": ("sp_post.py", partial(write_sp, case="sp_hg_above",
                                          lg_frequencies=np.linspace(1e9, 110e9, 437))),
    "nf": ("nf_post.py", write_nf),
    "nf_off_frequency": ("nf_post.py", partial(write_nf, lg_frequency=59.5e9)),
    "nf_no_sources": ("nf_post.py", partial(write_nf, sources=False)),
    "nf_sources_off_frequency": ("nf_post.py", partial(write_nf, sources_frequency=59.5e9)),
    "nf_band_falling": ("nf_post.py", partial(write_nf, band_order=-1)),
    "nf_no_band": ("nf_post.py", partial(write_nf, band=None)),
    "nf_band_short": ("nf_post.py", partial(write_nf, band=NF_BAND_FREQUENCIES[:-3])),
    "iso": ("iso_post.py", write_iso),
    "iso_missing": ("iso_post.py", lambda folder: None),
    "arm": ("arm_post.py", write_arm),
    "arm_ring": ("arm_post.py", partial(write_arm, baseband=True)),
    "arm_slow_low_gain": ("arm_post.py", partial(write_arm, mode_tau=2e-9)),
    "arm_late_step": ("arm_post.py", partial(write_arm, late_step=5.45e-9)),
    "arm_slow_start": ("arm_post.py", partial(write_arm, start_tau=0.3e-9)),
    "bias": ("bias_post.py", write_bias),
    "bias_truncated": ("bias_post.py", partial(write_bias, garble=truncate)),
    "bias_word_in_row": ("bias_post.py", partial(write_bias, garble=word_in_row)),
    "bias_short": ("bias_post.py", partial(write_bias, stop=12e-9)),
    "bias_no_rise": ("bias_post.py", partial(write_bias, stop=40e-9)),
    "bias_stage2_stuck": ("bias_post.py", partial(write_bias, stuck="istage2")),
    "bias_le2_stuck": ("bias_post.py", partial(write_bias, stuck="ie2")),
    "bias_low_gain_moving": ("bias_post.py", partial(write_bias, moving="istage2")),
    "bias_no_bleed": ("bias_post.py", partial(write_bias, garble=drop_column("ibleed"))),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every post script run once, all at the same time, from the project root."""
    processes = {}
    for name, (script, write) in RUNS.items():
        folder = tmp_path_factory.mktemp(name)
        write(folder)
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
        processes[name] = subprocess.Popen(
            [sys.executable, f"benches/{script}"], cwd=ROOT, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    results = {}
    for name, process in processes.items():
        stdout, stderr = process.communicate(timeout=120)
        results[name] = Run(process.returncode, stdout, stderr)
    return results


def passed(run, text_prefix=None):
    assert run.returncode == 0, run.stderr
    return figures(run.stdout, text_prefix)


def passed_text(run):
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


def failed(run):
    assert run.returncode != 0, run.stdout
    return run.stderr


# SP

@pytest.mark.parametrize("case", ["sp_hg_above", "sp_lg_above"])
def test_sp_figures(runs, case):
    assert passed(runs[case]) == pytest.approx(sp_expected(case), abs=1e-4)


def test_sp_gain_step_sign(runs):
    assert passed(runs["sp_hg_above"])["gain_step_db"] == pytest.approx(11.25, abs=1e-4)
    assert passed(runs["sp_lg_above"])["gain_step_db"] == pytest.approx(-3.5, abs=1e-4)


def test_sp_missing_low_gain_file_fails(runs):
    assert "sp_lg.txt" in failed(runs["sp_no_lg"])


def test_sp_band_figures_by_hand(runs):
    # peak at 61.5 GHz, 1.5 GHz above 60 GHz and 4.5 GHz above the least at 57 GHz
    values = passed(runs["sp_hg_above"])
    assert values["hg_band_max_db"] == pytest.approx(18.512215, abs=1e-4)
    assert values["hg_band_min_db"] == pytest.approx(18.402284, abs=1e-4)
    assert values["hg_peak_ghz"] == pytest.approx(61.5, abs=1e-4)
    assert passed(runs["sp_lg_above"])["hg_peak_ghz"] == pytest.approx(58.0, abs=1e-4)


def test_sp_sweeps_on_other_grids_fail(runs):
    assert "differ in frequency" in failed(runs["sp_lg_finer"])


# NF

def test_nf_figures(runs):
    assert passed(runs["nf"], "hg noise ") == pytest.approx(
        {"hg_nf_db": 3.0103, "lg_nf_db": 6.0206, "hg_nf_band_db": 6.0206, "hg_noise1_pct": 40,
         "hg_noise2_pct": 30, "hg_noise3_pct": 20, "hg_noise4_pct": 10}, abs=1e-4)


def test_nf_names_the_largest_sources(runs):
    lines = [line for line in passed_text(runs["nf"]) if line.startswith("hg noise ")]
    assert lines == [
        "hg noise 1: q.xdut.xlna1.xq2.qnpn13g2 40.00% of the added noise",
        "hg noise 2: r.xdut.xlin.rloss 30.00% of the added noise",
        "hg noise 3: q.xdut.xlna1.xq1.qnpn13g2 20.00% of the added noise",
        "hg noise 4: n.xdut.xlna1.xr.nr1 10.00% of the added noise"]


def test_nf_missing_sources_fails(runs):
    assert "nf_hg_sources.txt" in failed(runs["nf_no_sources"])


def test_nf_sources_off_60_ghz_fail(runs):
    assert "nf_hg_sources.txt: expected one point at 60 GHz" in failed(runs["nf_sources_off_frequency"])


def test_nf_point_off_60_ghz_fails(runs):
    assert "nf_lg.txt: expected one point at 60 GHz" in failed(runs["nf_off_frequency"])


def test_nf_band_worst_at_either_edge(runs):
    # rising to 64 GHz in one file and to 57 GHz in the other, with 10 dB just outside
    assert passed(runs["nf"], "hg noise ")["hg_nf_band_db"] == pytest.approx(6.0206, abs=1e-4)
    assert passed(runs["nf_band_falling"], "hg noise ")["hg_nf_band_db"] == pytest.approx(6.0206, abs=1e-4)


def test_nf_missing_band_sweep_fails(runs):
    assert "nf_hg_band.txt" in failed(runs["nf_no_band"])


def test_nf_band_sweep_short_of_64_ghz_fails(runs):
    assert "does not cover the band" in failed(runs["nf_band_short"])


# ISO

def test_iso_figure(runs):
    shunt = ISO_OHMS + 2j * math.pi * FREQUENCY * ISO_HENRIES
    isolation = -db(abs(2 * shunt / (2 * shunt + Z0)))
    assert passed(runs["iso"]) == pytest.approx({"isolation_db": isolation}, abs=1e-4)


def test_iso_missing_output_fails(runs):
    assert "iso.txt" in failed(runs["iso_missing"])


# ARM

ARM_NAMES = {f"{state}_gain_db" for state in ("hg", "lg", "tx")} | {
    f"{edge}_{figure}" for edge in ("mode", "ctl") for figure in ("settle_ns", "ringdown_ns", "ring_peak_mv")} | {
    "tx_settle_ns"}


def test_arm_gains(runs):
    values = passed(runs["arm"])
    assert set(values) == ARM_NAMES
    assert values["hg_gain_db"] == pytest.approx(tone_gain_db(HG_AMPLITUDE), abs=2e-3)
    assert values["lg_gain_db"] == pytest.approx(tone_gain_db(LG_AMPLITUDE), abs=2e-3)
    assert values["tx_gain_db"] == pytest.approx(tone_gain_db(TX_AMPLITUDE), abs=2e-3)


def test_arm_settling(runs):
    # Each envelope point is a one-period DFT stamped with the start of its
    # period, so settling reads up to a period early.
    values = passed(runs["arm"])
    assert values["mode_settle_ns"] == pytest.approx(
        settle_ns(HG_AMPLITUDE, LG_AMPLITUDE, TAU), abs=PERIOD * 1e9)
    assert values["ctl_settle_ns"] == pytest.approx(
        settle_ns(LG_AMPLITUDE, TX_AMPLITUDE, TAU), abs=PERIOD * 1e9)

    # the TX tone falls from above, so it enters 0.5 dB at 1.059 times its final amplitude
    assert values["tx_settle_ns"] == pytest.approx(
        settle_ns(LG_AMPLITUDE, TX_AMPLITUDE, TAU, band=10 ** (0.5 / 20) - 1), abs=PERIOD * 1e9)


def test_arm_ring_after_ctl_edge(runs):
    values = passed(runs["arm_ring"])
    ringdown = (RING_START + RING_HOLD - CTL_EDGE) + RING_TAU * math.log(RING_HEIGHT / (0.01 * TX_AMPLITUDE))
    assert values["ctl_ringdown_ns"] == pytest.approx(ringdown * 1e9, abs=PERIOD * 1e9)
    assert values["ctl_ring_peak_mv"] == pytest.approx(RING_HEIGHT * 1e3, rel=5e-3)

    # the tone alone leaves a far smaller ring, and the ring leaves the gains alone
    assert passed(runs["arm"])["ctl_ring_peak_mv"] < 0.01 * values["ctl_ring_peak_mv"]
    for state in ("hg", "lg", "tx"):
        assert values[f"{state}_gain_db"] == pytest.approx(passed(runs["arm"])[f"{state}_gain_db"], abs=1e-4)


def test_arm_low_gain_moving_in_its_window_fails(runs):
    assert "lg: the tone moves" in failed(runs["arm_late_step"])


def test_arm_low_gain_slow_settling_fails(runs):
    assert settle_ns(HG_AMPLITUDE, LG_AMPLITUDE, 2e-9) > (5.4e-9 - MODE_EDGE) * 1e9
    assert "lg: the tone moves" in failed(runs["arm_slow_low_gain"])


def test_arm_high_gain_unsettled_at_start_fails(runs):
    assert "hg: the tone moves" in failed(runs["arm_slow_start"])


# BIAS

def test_bias_figures(runs):
    expected = {}
    for mode, bias in (("hg", HG_BIAS), ("lg", LG_BIAS)):
        expected[f"{mode}_power_mw"] = (bias["psupply"] + bias["piref"]) * 1e3
        expected[f"{mode}_stage1_ma"] = bias["istage1"] * 1e3
        expected[f"{mode}_stage2_ma"] = bias["istage2"] * 1e3
        expected[f"{mode}_bias_ma"] = (bias["psupply"] / VDD - bias["istage1"] - bias["istage2"]) * 1e3
    # the bleed is lowest in both records, but it carries current only in low gain
    expected["hg_vce_min_v"] = HG_BIAS["vce3h"]
    expected["lg_vce_min_v"] = LG_BIAS["vcebl"]
    for device in ("q1", "q2", "q3h", "q4"):
        expected[f"hg_vce_{device}_v"] = HG_BIAS["vce" + device[1:]]
    for device in ("q1", "q2", "q3l", "q4", "qbl"):
        expected[f"lg_vce_{device}_v"] = LG_BIAS["vce" + device[1:]]
    for mode, bias in (("hg", HG_BIAS), ("lg", LG_BIAS)):
        expected[f"{mode}_le2_ma"] = bias["ie2"] * 1e3
        expected[f"{mode}_bleed_ma"] = bias["ibleed"] * 1e3
    expected["rise_stage2_settle_ns"] = rise_settle_ns("istage2", 0.02 * HG_BIAS["istage2"])
    expected["rise_le2_settle_ns"] = rise_settle_ns("ie2", 0.02 * HG_BIAS["ie2"])
    expected["rise_bleed_off_ns"] = rise_settle_ns("ibleed", 0.02 * LG_BIAS["ibleed"])
    for node in ("vb3h", "vb3l"):
        expected[f"rise_{node}_settle_ns"] = rise_settle_ns(node, 0.02 * abs(LG_BIAS[node] - HG_BIAS[node]))
    assert passed(runs["bias"]) == pytest.approx(expected, abs=1e-3)


def test_bias_rise_known_answers(runs):
    # stage 2 from 1.2 to 2.9 mA with 1 ns enters 2% after ln(29.3) = 3.38 ns, Le2 from 2.0 to 2.8 mA with 1.5 ns after ln(14.3) * 1.5 = 3.99 ns
    values = passed(runs["bias"])
    assert values["rise_stage2_settle_ns"] == pytest.approx(3.378, abs=2e-3)
    assert values["rise_le2_settle_ns"] == pytest.approx(3.989, abs=2e-3)
    assert values["rise_bleed_off_ns"] == pytest.approx(0.782, abs=2e-3)
    assert values["rise_vb3l_settle_ns"] < values["rise_vb3h_settle_ns"] < values["rise_stage2_settle_ns"]


@pytest.mark.parametrize("case", ["bias_stage2_stuck", "bias_le2_stuck"])
def test_bias_current_short_of_high_gain_after_rise_fails(runs, case):
    assert "never settles" in failed(runs[case])


def test_bias_record_ending_at_the_rising_edge_fails(runs):
    assert "no samples after the edge" in failed(runs["bias_no_rise"])


def test_bias_low_gain_window_moving_fails(runs):
    assert "lg: istage2 moves" in failed(runs["bias_low_gain_moving"])


def test_bias_missing_bleed_column_fails(runs):
    assert "ibleed" in failed(runs["bias_no_bleed"])


def test_bias_record_ending_before_low_gain_window_fails(runs):
    assert "too few samples" in failed(runs["bias_short"])


@pytest.mark.parametrize("case", ["bias_truncated", "bias_word_in_row"])
def test_bias_garbled_file_fails(runs, case):
    assert "bias.txt" in failed(runs[case])
