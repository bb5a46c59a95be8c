import math

import numpy as np
import pytest
import skrf

from varsel import measure, noiseparams, touchstone

CASES = touchstone.runs.ROOT / "tests" / "cases"
FREQUENCY = np.array([57e9, 60e9, 64e9])
S11 = np.array([-0.25 + 0.1j, -0.3 + 0.05j, -0.15 - 0.2j])
S21 = np.array([6 - 7.5j, 8 - 6j, 7.2 + 3.1j])
S12 = np.array([1.2e-3 + 4e-4j, 1e-3 - 2e-4j, -5e-4 + 9e-4j])
S22 = np.array([0.45 - 0.6j, 0.5 - 0.55j, 0.6 - 0.4j])
COMMENTS = ["VARSEL receive arm, high gain, corner tt", "Simulated by: signoff sim X"]


def test_read_sp_puts_each_term_in_place():
    network = touchstone.read_sp(CASES / "touchstone_sp.txt")
    np.testing.assert_array_equal(network.f, FREQUENCY)
    np.testing.assert_array_equal(network.s[:, 0, 0], S11)
    np.testing.assert_array_equal(network.s[:, 1, 0], S21)
    np.testing.assert_array_equal(network.s[:, 0, 1], S12)
    np.testing.assert_array_equal(network.s[:, 1, 1], S22)
    assert measure.s21_db_at(network, 60e9) == pytest.approx(20.0, abs=1e-9)


def test_written_file_reads_back_the_same(tmp_path):
    network = touchstone.read_sp(CASES / "touchstone_sp.txt")
    path = touchstone.write(network, tmp_path / "varsel_hg_tt.s2p", COMMENTS)
    back = skrf.Network(str(path))
    np.testing.assert_allclose(back.f, FREQUENCY, rtol=1e-12)
    np.testing.assert_allclose(back.s, network.s, rtol=1e-12, atol=0)
    assert back.z0 == pytest.approx(50.0)
    text = path.read_text()
    assert "# GHz S RI R 50" in text
    for line in COMMENTS:
        assert f"! {line}\n" in text


def test_write_refuses_another_suffix(tmp_path):
    network = touchstone.read_sp(CASES / "touchstone_sp.txt")
    with pytest.raises(measure.MeasureError, match="s2p"):
        touchstone.write(network, tmp_path / "varsel_hg_tt.s1p", COMMENTS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot be read"):
        touchstone.read_sp(tmp_path / "sp_hg.txt")


def test_garbled_record_fails():
    with pytest.raises(measure.MeasureError, match="line 3, column 4"):
        touchstone.read_sp(CASES / "touchstone_sp_garbled.txt")


def test_record_without_s22_fails(tmp_path):
    path = tmp_path / "sp_hg.txt"
    lines = (CASES / "touchstone_sp.txt").read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:7]) for line in lines) + "\n")
    with pytest.raises(measure.MeasureError, match="S_2_2"):
        touchstone.read_sp(path)


def test_comments_name_the_mode_corner_and_runs():
    source = touchstone.runs.Provenance("signoff sim signoff/varsel.toml sp --corner ss_hot", "core extracted", "2026-12-23")
    noise = touchstone.runs.Provenance("signoff sim sweeps/varsel_sweeps.toml noise_params --corner ss_hot",
                                       "core extracted", "2026-12-24")
    lines = touchstone.comments("lg", "ss_hot", source, noise)
    assert "low gain, corner ss_hot" in lines[0]
    assert any(line == "Simulated by: signoff sim signoff/varsel.toml sp --corner ss_hot" for line in lines)
    assert any(line == "Noise parameters simulated by: signoff sim sweeps/varsel_sweeps.toml noise_params "
               "--corner ss_hot" for line in lines)
    assert "core extracted" in lines[1]
    assert lines[-1].endswith("from sp_lg.txt and noise_lg_1.txt to noise_lg_9.txt on 2026-12-24")


# NOISE PARAMETERS
# Fmin, Rn and Yopt at 57, 60 and 64 GHz, Gamma_opt in three quadrants

NOISE = [noiseparams.NoiseParameters(2.1, 18.0, complex(0.012, -0.009)),
         noiseparams.NoiseParameters(2.3, 22.5, complex(0.031, 0.004)),
         noiseparams.NoiseParameters(2.6, 27.0, complex(0.016, 0.011))]


def noisy_file(tmp_path, noise=(FREQUENCY, NOISE)):
    network = touchstone.read_sp(CASES / "touchstone_sp.txt")
    return touchstone.write(network, tmp_path / "varsel_hg_tt.s2p", COMMENTS, noise)


def test_noise_reads_back_in_scikit_rf(tmp_path):
    back = skrf.Network(str(noisy_file(tmp_path)))
    assert back.noisy
    np.testing.assert_allclose(back.f_noise.f, FREQUENCY, rtol=1e-12)
    np.testing.assert_allclose(back.nfmin_db, [value.nfmin_db for value in NOISE], rtol=1e-9)
    np.testing.assert_allclose(back.g_opt, [value.gamma_opt() for value in NOISE], rtol=1e-9)
    np.testing.assert_allclose(back.rn, [value.rn_ohm for value in NOISE], rtol=1e-9)
    np.testing.assert_allclose(back.s, touchstone.read_sp(CASES / "touchstone_sp.txt").s, rtol=1e-12)


def test_noise_rows_in_touchstone_units(tmp_path):
    rows = noisy_file(tmp_path).read_text().splitlines()[-3:]
    fields = [float(field) for field in rows[1].split()]
    gamma = (1 - 50 * NOISE[1].yopt_s) / (1 + 50 * NOISE[1].yopt_s)
    assert fields == pytest.approx([60.0, 10 * math.log10(2.3), abs(gamma), math.degrees(np.angle(gamma)), 0.45],
                                   rel=1e-9)
    assert -180 < fields[3] < -90


def test_read_back_at_60_ghz(tmp_path):
    path = noisy_file(tmp_path)
    gain, read = touchstone.read_back(path, 60e9)
    assert gain == pytest.approx(20.0, abs=1e-9)
    touchstone.check_read_back(path, NOISE[1], read)
    with pytest.raises(measure.MeasureError, match="reads Rn"):
        touchstone.check_read_back(path, noiseparams.NoiseParameters(2.3, 45.0, complex(0.031, 0.004)), read)


def test_read_back_without_noise_fails(tmp_path):
    path = noisy_file(tmp_path, None)
    with pytest.raises(measure.MeasureError, match="no noise parameters"):
        touchstone.read_back(path, 60e9)


def test_noise_block_must_start_below_the_last_s_parameter_point(tmp_path):
    with pytest.raises(measure.MeasureError, match="take it for S-parameters"):
        noisy_file(tmp_path, (FREQUENCY + 7e9, NOISE))


def test_noise_block_needs_a_point_for_each_frequency(tmp_path):
    with pytest.raises(measure.MeasureError, match="at each frequency"):
        noisy_file(tmp_path, (FREQUENCY, NOISE[:2]))
    with pytest.raises(measure.MeasureError, match="must rise"):
        noisy_file(tmp_path, (FREQUENCY[::-1], NOISE))


def sources(parameters, match_factor=None):
    """A SourceRun whose factors follow parameters at the nine tuners of 60 GHz."""
    tuners = noiseparams.tuners(60e9)
    factors = np.array([[values.factor(1 / tuner.impedance(point)) for point, values in zip(FREQUENCY, parameters)]
                        for tuner in tuners])
    if match_factor is not None:
        factors[0, 1] = match_factor
    return noiseparams.SourceRun(FREQUENCY.copy(), tuners, factors)


def test_nfmin_against_the_match():
    nfmin, match = touchstone.check_nfmin(sources(NOISE), NOISE)
    assert nfmin == pytest.approx(10 * math.log10(2.3), abs=1e-12)
    assert match == pytest.approx(10 * math.log10(NOISE[1].factor(1 / 50)), abs=1e-9)
    assert nfmin < match


def test_nfmin_above_the_match_fails():
    with pytest.raises(measure.MeasureError, match="NFmin 3.6173 dB at 60 GHz exceeds the 3.5218 dB from 50 ohm"):
        touchstone.check_nfmin(sources(NOISE, match_factor=2.25), NOISE)
