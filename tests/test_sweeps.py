import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from varsel import sweeps
from varsel.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HG_NF = {50e9: 6.0206, 57e9: 3.0103, 60e9: 3.9794, 64e9: 4.7712, 70e9: 6.9897}
LG_NF = {50e9: 9.0309, 57e9: 7.7815, 60e9: 6.0206, 64e9: 6.9897, 70e9: 10.0}


# NOISE FIGURE

@pytest.mark.parametrize("mode, expected", [("hg", HG_NF), ("lg", LG_NF)])
def test_noise_figure_of_each_point(mode, expected):
    frequency, figure = sweeps.noise_figure(CASES / f"nf_sweep_{mode}.txt")
    assert list(frequency) == list(expected)
    np.testing.assert_allclose(figure, list(expected.values()), atol=1e-4)


def test_worst_in_band_at_either_edge():
    frequency, figure = sweeps.noise_figure(CASES / "nf_sweep_hg.txt")
    assert sweeps.worst_in(frequency, figure, 57e9, 64e9) == pytest.approx(4.7712, abs=1e-4)
    frequency, figure = sweeps.noise_figure(CASES / "nf_sweep_lg.txt")
    assert sweeps.worst_in(frequency, figure, 57e9, 64e9) == pytest.approx(7.7815, abs=1e-4)


def test_at_refuses_a_frequency_off_the_sweep():
    frequency, figure = sweeps.noise_figure(CASES / "nf_sweep_hg.txt")
    assert sweeps.at(frequency, figure, 60e9) == pytest.approx(3.9794, abs=1e-4)
    with pytest.raises(MeasureError, match="not a point"):
        sweeps.at(frequency, figure, 61e9)


def test_noise_figure_without_inoise_fails(tmp_path):
    path = tmp_path / "nf_sweep_hg.txt"
    path.write_text(" frequency onoise_spectrum\n 5.7e10 1e-16\n 6e10 2e-16\n")
    with pytest.raises(MeasureError, match="inoise_spectrum"):
        sweeps.noise_figure(path)


def test_noise_figure_of_one_point_fails(tmp_path):
    path = tmp_path / "nf_sweep_hg.txt"
    path.write_text(" frequency inoise_spectrum\n 6e10 8e-19\n")
    with pytest.raises(MeasureError, match="two or more"):
        sweeps.noise_figure(path)


def post(tmp_path, hg="nf_sweep_hg.txt", lg="nf_sweep_lg.txt"):
    for name, case in (("nf_sweep_hg.txt", hg), ("nf_sweep_lg.txt", lg)):
        if case:
            shutil.copy(CASES / case, tmp_path / name)
    return subprocess.run([sys.executable, "benches/nf_sweep_post.py"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)


def test_post_prints_each_mode(tmp_path):
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected = {"hg_nf_57_db": 3.0103, "hg_nf_60_db": 3.9794, "hg_nf_64_db": 4.7712, "hg_nf_max_db": 4.7712,
                "lg_nf_57_db": 7.7815, "lg_nf_60_db": 6.0206, "lg_nf_64_db": 6.9897, "lg_nf_max_db": 7.7815}
    assert {name: float(value) for name, value in figures.items()} == pytest.approx(expected, abs=1e-4)


def test_post_without_low_gain_fails(tmp_path):
    result = post(tmp_path, lg=None)
    assert result.returncode != 0
    assert "nf_sweep_lg.txt" in result.stderr


# POWER SWEEP

def test_read_power_sorts_each_mode():
    sweep = sweeps.read_power(CASES / "power_model.csv")
    assert list(sweep["hg"][0]) == [-30, -25, -20, -17, -14, -10]
    assert list(sweep["hg"][1]) == [-10, -5, 0, 1.5, 3, 4]
    assert list(sweep["lg"][0]) == [-30, -20, -10, -6, 0]
    assert list(sweep["lg"][1]) == [-22, -12, -2, 0, 3]


def test_levels_read_alike():
    levels = sweeps.read_power(CASES / "power_levels.csv")
    assert list(levels["hg"][0]) == [-30, -20, -10]
    assert list(levels["lg"][1]) == [-22.1, -2.2, 2.7]


def test_garbled_power_fails():
    with pytest.raises(MeasureError, match="line 8"):
        sweeps.read_power(CASES / "power_garbled.csv")


def test_missing_power_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        sweeps.read_power(tmp_path / "model_sweep.csv")


@pytest.mark.parametrize("text, match", [
    ("mode,pin,pout\nhg,-30,-10\nhg,-20,0\nlg,-30,-22\nlg,-20,-12\n", "header"),
    ("mode,pin_dbm,pout_dbm\nhg,-30,-10\nhg,-20,0\n", "lg has 0 points"),
    ("mode,pin_dbm,pout_dbm\nhg,-30,-10\nhg,-30,0\nlg,-30,-22\nlg,-20,-12\n", "repeats"),
    ("mode,pin_dbm,pout_dbm\nhg,-30,-10\nhg,-20,0\nmid,-30,-22\nlg,-20,-12\n", "neither"),
    ("mode,pin_dbm,pout_dbm\nhg,-30\n", "2 fields"),
    ("", "empty"),
])
def test_malformed_power_fails(tmp_path, text, match):
    path = tmp_path / "model_sweep.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=match):
        sweeps.read_power(path)
