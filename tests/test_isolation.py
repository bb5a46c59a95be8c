import tomllib
from pathlib import Path

import pytest

from varsel import isolation, measure

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "varsel.limits.toml"


def test_corners_follow_the_locked_limits():
    corners = {corner.name: corner for corner in isolation.corners(tomllib.loads(LIMITS.read_text()))}
    assert sorted(corners) == ["ff_cold", "ss_cold", "ss_hot", "tt"]
    assert (corners["ss_hot"].mos, corners["ss_hot"].passive, corners["ss_hot"].temp) == ("ss", "wcs", 85)
    assert (corners["ff_cold"].mos, corners["ff_cold"].passive, corners["ff_cold"].vlogic) == ("ff", "bcs", 1.26)
    assert (corners["tt"].passive, corners["tt"].vdd) == ("typ", 2.0)


def test_mixed_passive_corner_fails():
    limits = {"corner": [{"name": "odd", "process": "ss", "temp": 85, "vdd": 1.9,
                          "res": "wcs", "cap": "bcs", "hbt": "wcs", "params": {"vlogic": 1.14}}]}
    with pytest.raises(measure.MeasureError, match="mixed passive"):
        list(isolation.corners(limits))


def test_corner_without_logic_level_fails():
    limits = {"corner": [{"name": "bare", "process": "tt", "temp": 27, "vdd": 2.0}]}
    with pytest.raises(measure.MeasureError, match="vlogic"):
        list(isolation.corners(limits))


def test_shunt_of_known_isolation(tmp_path):
    # a 2.5 ohm shunt between two 50 ohm ports: S21 = 2Z/(2Z + 50) = 1/11
    lines = [" frequency         S_1_1             S_1_1             S_2_1             S_2_1             "
             "S_1_2             S_1_2             S_2_2             S_2_2            "]
    for frequency in (59e9, 60e9, 61e9):
        lines.append(f" {frequency:.10e} {-10 / 11:.10e} 0 {1 / 11:.10e} 0 {1 / 11:.10e} 0 {-10 / 11:.10e} 0")
    path = tmp_path / "iso.txt"
    path.write_text("\n".join(lines) + "\n")
    assert isolation.isolation_db(path) == pytest.approx(20.8279, abs=1e-3)


def test_missing_output_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        isolation.isolation_db(tmp_path / "iso.txt")
