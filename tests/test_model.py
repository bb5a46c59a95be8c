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
    drive = float(re.search(r"/ (0\.\d+);", text).group(1))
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


def test_tanh_misfit_is_zero_for_a_tanh_and_not_for_a_sharper_knee():
    levels = np.array(BENCH_LEVELS, dtype=float)
    record = model.tanh_record(levels, -12.3, 8.6)
    assert model.tanh_misfit_db(levels, record, -12.3) == pytest.approx(0, abs=1e-9)
    sharper = record.copy()
    sharper[levels == -17] += 0.2
    assert model.tanh_misfit_db(levels, sharper, -12.3) == pytest.approx(0.2, abs=1e-6)


# IMPEDANCE AND GAIN SHAPE

def test_series_rlc_recovered():
    frequency = np.linspace(57e9, 64e9, 15)
    element = model.SeriesRLC(32.0, 120e-12, 80e-15)
    fitted = model.fit_series_rlc(frequency, element.impedance(frequency), 60e9)
    assert fitted.r_ohm == pytest.approx(32.0)
    assert fitted.l_h == pytest.approx(120e-12, rel=1e-6)
    assert fitted.c_f == pytest.approx(80e-15, rel=1e-6)


def test_falling_reactance_takes_a_lone_capacitor():
    frequency = np.linspace(57e9, 64e9, 15)
    impedance = 7 - 1j * 30 * (frequency / 60e9) ** 2
    fitted = model.fit_series_rlc(frequency, impedance, 60e9)
    assert fitted.l_h == model.NO_INDUCTOR_H
    assert fitted.impedance([60e9])[0] == pytest.approx(7 - 30j, abs=1e-3)


def test_impedance_fit_needs_the_centre():
    frequency = np.linspace(57e9, 64e9, 7)
    with pytest.raises(ModelError, match="not among the frequencies"):
        model.fit_series_rlc(frequency, np.full(7, 50 + 0j), 60e9)


def test_tanks_follow_a_two_tank_response():
    frequency = np.linspace(52e9, 68e9, 33)
    shape = model.Tanks(25.0, 64.1e9, 2.7, 65.2e9, 6.1)
    fitted = model.fit_tanks(frequency, shape.gain(frequency))
    error = 20 * np.log10(fitted.gain(frequency) / shape.gain(frequency))
    assert np.abs(error).max() < 0.01


# AGREEMENT

def test_worst_error_in_both_orders():
    assert model.worst_error_db([20.0, 21.0, 22.5], [20.1, 21.0, 21.0]) == pytest.approx((1.5, 2))
    assert model.worst_error_db([22.5, 21.0, 20.0], [21.0, 21.0, 20.1]) == pytest.approx((1.5, 0))
    assert model.worst_error_db([20.0, 19.0], [20.3, 20.0]) == pytest.approx((1.0, 1))


def test_worst_error_refuses_unpaired_points():
    with pytest.raises(ModelError, match="3 points and transistors 2"):
        model.worst_error_db([1, 2, 3], [1, 2])


# THE COMPILED MODEL

CARD = ("hg_gain_db=18.5 hg_phase_deg=-120 hg_rin_ohm=30 hg_lin_h=50p hg_cin_f=100f "
        "hg_rout_ohm=7 hg_cout_f=100f hg_tank1_hz=64e9 hg_tank1_q=2.7 hg_tank2_hz=65e9 "
        "hg_tank2_q=6 hg_nf_db=4.5 hg_p1db_dbm=-20")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run(["openvaf", str(ROOT / "model" / "varsel.va"), "-o", str(folder / "varsel.osdi")],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'varsel.osdi'}\n")
    return folder


def ngspice(folder, name, body):
    (folder / name).write_text(f"* {name}\n.model arm varsel {CARD}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, check=False)
    assert result.returncode == 0 and "error" not in result.stdout.lower(), result.stdout + result.stderr
    return result.stdout


FIXTURE = """vsup vcc 0 2
vctl ctl 0 0
vmode mode 0 1.2
iref 0 iref 100u
ndut ant rfout ctl mode vcc 0 iref arm
"""


def test_model_meets_its_gain_phase_and_noise(osdi):
    ngspice(osdi, "sp.sp", FIXTURE + """v1 ant 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
set wr_singlescale
set wr_vecnames
sp lin 3 59e9 61e9
wrdata sp.txt S_2_1
.endc""")
    s21 = measure.read_wrdata(osdi / "sp.txt")["S_2_1"][1]
    assert 20 * math.log10(abs(s21)) == pytest.approx(18.5, abs=0.01)
    assert math.degrees(np.angle(s21)) == pytest.approx(-120, abs=0.1)

    ngspice(osdi, "noise.sp", FIXTURE + """vin src 0 dc 0 ac 1
rsource src ant 50 noisy=0
rload rfout 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
set sqrnoise
noise v(rfout) vin lin 1 60e9 60e9
wrdata noise.txt inoise_spectrum
.endc""")
    density = measure.read_wrdata(osdi / "noise.txt")["inoise_spectrum"][0]
    assert measure.noise_figure_db(density, 50) == pytest.approx(4.5, abs=0.01)


def test_model_compresses_by_one_db_at_its_p1db(osdi):
    gains = []
    for level in (-40, -20):
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        ngspice(osdi, "tone.sp", FIXTURE + f"""vin src 0 sin(0 {emf} 60e9)
rsource src ant 50
rload rfout 0 50
.control
set wr_singlescale
set wr_vecnames
tran 0.1p 1n 0 0.1p
wrdata tone.txt v(rfout)
.endc""")
        data = measure.read_wrdata(osdi / "tone.txt")
        amplitude = measure.tone_amplitude(data["time"], data["v(rfout)"], 60e9, 0.45e-9, 30)
        gains.append(measure.power_gain_db(amplitude, emf))
    # the fine step keeps the trapezoidal rule's frequency warping off the tanks' slope
    assert gains[0] == pytest.approx(18.5, abs=0.05)
    assert gains[0] - gains[1] == pytest.approx(1.0, abs=0.05)
