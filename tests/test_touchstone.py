import numpy as np
import pytest
import skrf

from varsel import measure, touchstone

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


def test_comments_name_the_mode_corner_and_run():
    source = touchstone.runs.Provenance("signoff sim signoff/varsel.toml sp --corner ss_hot", "core extracted", "2026-12-24")
    lines = touchstone.comments("lg", "ss_hot", source)
    assert "low gain, corner ss_hot" in lines[0]
    assert any(line == "Simulated by: signoff sim signoff/varsel.toml sp --corner ss_hot" for line in lines)
    assert "core extracted" in lines[1]
    assert lines[-1].endswith("on 2026-12-24")
