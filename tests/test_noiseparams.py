import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from varsel import noiseparams
from varsel.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "noise_params.sp"
KT0 = 4 * noiseparams.BOLTZMANN * noiseparams.T0
FREQUENCIES = (57e9, 60e9, 64e9)
# lines of the bench that the pad of tests/cases takes the place of
ARM = (".include cells/varsel.sp", ".include cells/varsel_estimates.sp",
       "xdut ant rfout ctl mode iref vcc 0 varsel")


# A MATCHED T PAD
# series R, shunt R, series R between 50 ohm ports; at T0 its noise factor
# from any source is the inverse of its available gain

def t_pad(loss_db, z0=50.0):
    ratio = 10 ** (loss_db / 20)
    return z0 * (ratio - 1) / (ratio + 1), 2 * z0 * ratio / (ratio ** 2 - 1)


def pad_factor(ys, series, shunt, input_x=0.0):
    """1 / available gain of the pad from a source of admittance ys, behind a lossless input reactance."""
    zs = 1 / np.asarray(ys, dtype=complex)
    za = zs + 1j * input_x + series
    divider = shunt / (za + shunt)
    z_out = za * shunt / (za + shunt) + series
    gain = np.abs(divider) ** 2 * zs.real / z_out.real
    return 1 / gain


def pad_rn(series, shunt):
    """Rn from the short-circuit output noise of the pad's three resistors, with both ports shorted.

    Each resistor's noise current divides between the parallel branches from
    the middle node; the output short carries a share of each, and the input
    voltage that would drive the same current through the shorted pad is en.
    """
    conductances = np.array([1 / series, 1 / shunt, 1 / series])  # input, shunt, output branch
    total = conductances.sum()
    share = conductances[2] / total
    own = 1 - share
    output_current = (own ** 2 * conductances[2] + share ** 2 * (conductances[0] + conductances[1])) * KT0
    loaded = 1 / (1 / shunt + 1 / series)
    transfer = loaded / ((series + loaded) * series)  # output short current per volt at the input
    return output_current / transfer ** 2 / KT0


def tuner_admittances(frequency):
    return np.array([1 / tuner.impedance(frequency) for tuner in noiseparams.tuners(60e9)])


@pytest.mark.parametrize("loss_db", [3.0, 6.0])
@pytest.mark.parametrize("frequency", FREQUENCIES)
def test_matched_pad(loss_db, frequency):
    series, shunt = t_pad(loss_db)
    ys = tuner_admittances(frequency)
    result = noiseparams.fit(ys, pad_factor(ys, series, shunt))
    assert result.nfmin_db == pytest.approx(loss_db, abs=1e-9)
    assert abs(result.gamma_opt()) < 1e-9
    assert result.rn_ohm == pytest.approx(pad_rn(series, shunt), rel=1e-9)


def test_pad_rn_by_its_admittances():
    # a passive two-port at T0 has Rn = Re(Y22) / |Y21|^2
    series, shunt = t_pad(6.0)
    y22 = 1 / (series + 1 / (1 / series + 1 / shunt))
    y21 = y22 * shunt / (series + shunt)
    assert pad_rn(series, shunt) == pytest.approx(y22 / y21 ** 2, rel=1e-12)
    assert pad_rn(series, shunt) == pytest.approx(46.62, abs=0.01)


def test_pad_behind_an_inductor():
    # the source that best feeds the pad cancels the 20 ohm of the inductor: 50 - j20
    series, shunt = t_pad(6.0)
    ys = tuner_admittances(60e9)
    result = noiseparams.fit(ys, pad_factor(ys, series, shunt, input_x=20.0))
    assert result.nfmin_db == pytest.approx(6.0, abs=1e-9)
    assert result.gamma_opt() == pytest.approx(-20j / (100 - 20j), abs=1e-9)
    assert 1 / result.yopt_s == pytest.approx(50 - 20j, abs=1e-6)
    other = 1 / (30 + 10j)
    assert result.factor(other) == pytest.approx(pad_factor(other, series, shunt, input_x=20.0), rel=1e-9)


# FIT INPUTS

def test_fit_refuses_fewer_than_four_sources():
    series, shunt = t_pad(3.0)
    ys = tuner_admittances(60e9)[:3]
    with pytest.raises(MeasureError, match="four source admittances"):
        noiseparams.fit(ys, pad_factor(ys, series, shunt))


@pytest.mark.parametrize("conductance", [0.0, -0.01])
def test_fit_refuses_a_source_without_positive_conductance(conductance):
    ys = tuner_admittances(60e9)
    factors = pad_factor(ys, *t_pad(3.0))
    ys[4] = complex(conductance, ys[4].imag)
    with pytest.raises(MeasureError, match="positive conductance"):
        noiseparams.fit(ys, factors)


def test_fit_refuses_a_factor_below_one():
    ys = tuner_admittances(60e9)
    factors = pad_factor(ys, *t_pad(3.0))
    factors[2] = 0.99
    with pytest.raises(MeasureError, match="below 1"):
        noiseparams.fit(ys, factors)


def test_factor_from_inoise():
    assert noiseparams.factor_from_inoise(KT0 * 50, 50) == pytest.approx(2.0, rel=1e-12)
    assert noiseparams.factor_from_inoise(KT0 * 50, 100) == pytest.approx(1.5, rel=1e-12)
    with pytest.raises(MeasureError, match="power density"):
        noiseparams.factor_from_inoise(-1e-19, 50)
    with pytest.raises(MeasureError, match="positive"):
        noiseparams.factor_from_inoise(1e-19, 0)


# SOURCE TUNERS

def test_tuners_present_their_reflections_at_60_ghz():
    for tuner, gamma in zip(noiseparams.tuners(60e9), noiseparams.SOURCE_REFLECTIONS):
        z = tuner.impedance(60e9)
        assert (z - 50) / (z + 50) == pytest.approx(gamma, abs=1e-12)


def test_bench_sources_are_the_tuners_at_60_ghz():
    values = dict(re.findall(r"^compose (tuner_[rlc]) values (.+)$", DECK.read_text(), re.MULTILINE))
    assert sorted(values) == ["tuner_c", "tuner_l", "tuner_r"]
    columns = [[float(field) for field in values[name].split()] for name in ("tuner_r", "tuner_l", "tuner_c")]
    expected = noiseparams.tuners(60e9)
    assert all(len(column) == len(expected) for column in columns)
    for tuner, r, l, c in zip(expected, *columns):
        assert (r, l, c) == pytest.approx((tuner.r_ohm, tuner.l_h, tuner.c_f), rel=1e-9)


# THE BENCH ON A PAD
# The bench's own deck, with the 6 dB pad of tests/cases in place of the arm.

def pad_values():
    fields = {line.split()[0]: float(line.split()[3]) for line in (CASES / "noise_params_pad.sp").read_text().splitlines()
              if line.startswith("r")}
    assert fields["ra"] == fields["rb"]
    return fields["ra"], fields["rm"]


@pytest.fixture(scope="module")
def pad_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_params_pad")
    deck = DECK.read_text()
    for line in ARM:
        assert deck.count(line + "\n") == 1, line
    deck = deck.replace(ARM[0] + "\n", "").replace(ARM[1] + "\n", "")
    deck = deck.replace(ARM[2] + "\n", (CASES / "noise_params_pad.sp").read_text())
    deck = deck.replace("{vdd}", "1.2").replace("{vlogic}", "1.2")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "noise_params.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "noise_params.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower(), result.stdout
    return folder


def test_bench_records_each_source(pad_run):
    expected = noiseparams.tuners(60e9)
    for mode in noiseparams.MODES:
        run = noiseparams.read_sources(pad_run, mode)
        np.testing.assert_allclose(run.frequency, np.linspace(57e9, 64e9, 15), rtol=1e-12)
        assert len(run.tuners) == 9 and run.factors.shape == (9, 15)
        for found, tuner in zip(run.tuners, expected):
            assert (found.r_ohm, found.l_h, found.c_f) == pytest.approx((tuner.r_ohm, tuner.l_h, tuner.c_f), rel=1e-9)
        assert run.matched(60e9) == 0


# ngspice's Boltzmann constant, 1.38064852e-23, lies 0.35 ppm below the SI one,
# which puts the pad's NFmin 1.1e-6 dB low.
def test_bench_fit_of_the_pad(pad_run):
    series, shunt = pad_values()
    for mode in noiseparams.MODES:
        run = noiseparams.read_sources(pad_run, mode)
        for values in run.fit():
            assert values.nfmin_db == pytest.approx(6.0, abs=1e-5)
            assert abs(values.gamma_opt()) < 1e-6
            assert values.rn_ohm == pytest.approx(pad_rn(series, shunt), rel=1e-5)
        index = run.point(60e9)
        assert run.factors[:, index] == pytest.approx(pad_factor(run.admittances(index), series, shunt), rel=1e-5)


def post(folder):
    return subprocess.run([sys.executable, "benches/noise_params_post.py"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def test_post_figures_of_the_pad(pad_run):
    series, shunt = pad_values()
    result = post(pad_run)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    expected = {}
    for mode in noiseparams.MODES:
        expected.update({f"{mode}_nfmin_60_db": 6.0, f"{mode}_gamma_opt_60": 0.0,
                         f"{mode}_rn_60_ohm": pad_rn(series, shunt), f"{mode}_nf50_60_db": 6.0,
                         f"{mode}_nfmin_max_db": 6.0, f"{mode}_fit_error_db": 0.0})
    figures = {name: value for name, value in figures.items() if not name.endswith("_deg")}
    assert figures == pytest.approx(expected, abs=1e-4)


# RECORDS THAT MUST FAIL

def copy_run(source, target):
    target.mkdir()
    for path in source.glob("noise_*.txt"):
        (target / path.name).write_text(path.read_text())
    return target


def test_missing_source_fails(pad_run, tmp_path):
    folder = copy_run(pad_run, tmp_path / "run")
    (folder / "noise_lg_9.txt").unlink()
    noiseparams.read_sources(folder, "hg")
    with pytest.raises(MeasureError, match="noise_lg_9.txt: cannot be read"):
        noiseparams.read_sources(folder, "lg")
    result = post(folder)
    assert result.returncode != 0 and "noise_lg_9.txt" in result.stderr


def rewrite(path, row, column, text):
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_garbled_record_fails(pad_run, tmp_path):
    folder = copy_run(pad_run, tmp_path / "run")
    rewrite(folder / "noise_hg_4.txt", 3, 1, "7.1e-1q")
    with pytest.raises(MeasureError, match="line 4, column 2"):
        noiseparams.read_sources(folder, "hg")


def test_source_changing_within_a_record_fails(pad_run, tmp_path):
    folder = copy_run(pad_run, tmp_path / "run")
    rewrite(folder / "noise_hg_2.txt", 5, 2, "1.2e+02")
    with pytest.raises(MeasureError, match="source_r changes"):
        noiseparams.read_sources(folder, "hg")


def test_record_without_its_source_fails(pad_run, tmp_path):
    folder = copy_run(pad_run, tmp_path / "run")
    path = folder / "noise_hg_3.txt"
    path.write_text("".join(" ".join(line.split()[:4]) + "\n" for line in path.read_text().splitlines()))
    with pytest.raises(MeasureError, match="no vector source_c"):
        noiseparams.read_sources(folder, "hg")


def test_records_on_other_grids_fail(pad_run, tmp_path):
    folder = copy_run(pad_run, tmp_path / "run")
    path = folder / "noise_lg_6.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(MeasureError, match="differ from noise_lg_1.txt"):
        noiseparams.read_sources(folder, "lg")


def test_no_source_at_the_match_fails(pad_run):
    run = noiseparams.read_sources(pad_run, "hg")
    run.tuners[0] = noiseparams.Tuner(55.0, run.tuners[0].l_h, run.tuners[0].c_f)
    with pytest.raises(MeasureError, match="no source presents 50 ohm"):
        run.matched(60e9)


def test_point_off_the_sweep_fails(pad_run):
    run = noiseparams.read_sources(pad_run, "hg")
    assert run.frequency[run.point(60e9)] == pytest.approx(60e9)
    with pytest.raises(MeasureError, match="not a point"):
        run.point(60.2e9)
