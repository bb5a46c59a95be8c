import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "kit_rules.py"
KLAYOUT_PYTHON = Path(os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"))

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def draw(folder, shapes, name="case", cell="case"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path


def measure(*args):
    assert KLAYOUT_PYTHON.is_file(), f"{KLAYOUT_PYTHON} is missing; the measure needs the klayout module"
    result = subprocess.run([str(KLAYOUT_PYTHON), str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def line_pair(layer, wide, narrow, gap, run, offset=0.0):
    """A wide line and a narrow one side by side, facing over run."""
    return [(layer, 0, 0, wide, run), (layer, wide + gap, offset, wide + gap + narrow, offset + run)]


def closest(output, rule):
    match = re.search(rf"{re.escape(rule)}: \d+ violations \(closest wide facing pair ([0-9.]+) um", output)
    assert match, output
    return float(match.group(1))


# WIDE-LINE SPACING

@pytest.mark.parametrize("rule, layer, wide, space", [
    ("M1.e", METAL1, 0.35, 0.22),
    ("M2.e", METAL2, 0.45, 0.24),
    ("M5.e", METAL5, 0.45, 0.24),
])
def test_space_beside_wide_line(tmp_path, rule, layer, wide, space):
    meets = draw(tmp_path, line_pair(layer, wide, 0.2, space, 5.0), "meets")
    code, output = measure(meets)
    assert code == 0, output
    assert closest(output, rule) == pytest.approx(space, abs=1e-6)

    breaks = draw(tmp_path, line_pair(layer, wide, 0.2, space - 0.005, 5.0), "breaks")
    code, output = measure(breaks)
    assert code == 1, output
    assert f"{rule} at" in output
    assert f"space {space - 0.005:.3f} um" in output


def test_run_must_pass_one_micron(tmp_path):
    # The narrow line is shifted so that exactly the run given faces the wide one.
    exact = draw(tmp_path, line_pair(METAL2, 0.45, 0.2, 0.22, 3.0, offset=2.0), "exact")
    code, output = measure(exact)
    assert code == 0, output

    longer = draw(tmp_path, line_pair(METAL2, 0.45, 0.2, 0.22, 3.0, offset=1.95), "longer")
    code, output = measure(longer)
    assert code == 1, output
    assert "over 1.050 um" in output


def test_width_must_pass_limit(tmp_path):
    at_limit = draw(tmp_path, line_pair(METAL2, 0.39, 0.39, 0.22, 5.0), "at_limit")
    code, output = measure(at_limit)
    assert code == 0, output

    wider = draw(tmp_path, line_pair(METAL2, 0.40, 0.39, 0.22, 5.0), "wider")
    code, output = measure(wider)
    assert code == 1, output
    assert "M2.e at" in output


def test_wide_and_long_lines_need_six_tenths(tmp_path):
    meets = draw(tmp_path, line_pair(METAL5, 10.5, 10.5, 0.6, 12.0), "meets")
    code, output = measure(meets)
    assert code == 0, output
    assert closest(output, "M5.f") == pytest.approx(0.6, abs=1e-6)

    breaks = draw(tmp_path, line_pair(METAL5, 10.5, 10.5, 0.55, 12.0), "breaks")
    code, output = measure(breaks)
    assert code == 1, output
    assert "M5.f at" in output and "M5.e at" not in output


def test_topmetal2(tmp_path):
    meets = draw(tmp_path, line_pair(TOPMETAL2, 5.5, 2.0, 5.0, 60.0), "meets")
    code, output = measure(meets)
    assert code == 0, output

    breaks = draw(tmp_path, line_pair(TOPMETAL2, 5.5, 2.0, 4.9, 60.0), "breaks")
    code, output = measure(breaks)
    assert code == 1, output
    assert "TM2.bR at" in output


@pytest.mark.parametrize("order", [(0.30, 0.26), (0.26, 0.30)])
def test_closest_pair_in_either_order(tmp_path, order):
    left, right = order
    shapes = [(METAL2, 0, 0, 1.0, 5.0),
              (METAL2, -left - 0.2, 0, -left, 5.0),
              (METAL2, 1.0 + right, 0, 1.0 + right + 0.2, 5.0)]
    code, output = measure(draw(tmp_path, shapes))
    assert code == 0, output
    assert closest(output, "M2.e") == pytest.approx(0.26, abs=1e-6)


# SUBSTRATE TIES

def tie_and_nplus(x0, y0, size=1.0, well=False):
    shapes = [(ACTIV, 0, 0, 1.0, 1.0), (PSD, -0.2, -0.2, 1.2, 1.2), (ACTIV, x0, y0, x0 + size, y0 + size)]
    if well:
        shapes.append((NWELL, x0 - 1, y0 - 1, x0 + size + 1, y0 + size + 1))
    return shapes


def test_nplus_within_reach(tmp_path):
    # The far edge of the N+ square lies 19.95 um from the tie's edge.
    code, output = measure(draw(tmp_path, tie_and_nplus(19.95, 0.0)))
    assert code == 0, output
    assert "LU.b: 0 violations (1 N+ areas, 1 ties)" in output


def test_nplus_beyond_reach(tmp_path):
    code, output = measure(draw(tmp_path, tie_and_nplus(20.05, 0.0)))
    assert code == 1, output
    assert "LU.b at" in output


def test_reach_is_a_distance_not_a_square(tmp_path):
    # The far corner is 14.5 um across and up from the tie's corner, 20.5 um away.
    code, output = measure(draw(tmp_path, tie_and_nplus(15.0, 15.0, size=0.5)))
    assert code == 1, output
    assert "LU.b at" in output


def test_every_part_of_an_area(tmp_path):
    shapes = [(ACTIV, 0, 0, 1.0, 1.0), (PSD, -0.2, -0.2, 1.2, 1.2), (ACTIV, 3.0, 0, 25.0, 1.0)]
    code, output = measure(draw(tmp_path, shapes))
    assert code == 1, output
    assert "LU.b at (21." in output


def test_nplus_in_a_well_is_not_counted(tmp_path):
    code, output = measure(draw(tmp_path, tie_and_nplus(40.0, 0.0, well=True)))
    assert code == 0, output
    assert "no N+ area outside a well" in output


def test_nplus_with_no_tie(tmp_path):
    code, output = measure(draw(tmp_path, [(ACTIV, 0, 0, 1.0, 1.0)]))
    assert code == 1, output
    assert "no substrate tie" in output


# INPUTS THAT MUST FAIL

def test_missing_file(tmp_path):
    code, output = measure(tmp_path / "absent.gds")
    assert code != 0
    assert "no such file" in output


def test_unreadable_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 8)
    code, output = measure(path)
    assert code != 0
    assert "cannot read" in output


def test_truncated_file(tmp_path):
    whole = draw(tmp_path, line_pair(METAL2, 0.45, 0.2, 0.24, 5.0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, output = measure(path)
    assert code != 0
    assert "cannot read" in output


def test_cell_not_found(tmp_path):
    path = draw(tmp_path, line_pair(METAL2, 0.45, 0.2, 0.24, 5.0))
    code, output = measure(path, "--cell", "varsel_absent")
    assert code != 0
    assert "no cell named varsel_absent" in output


def test_one_bad_file_among_good_ones(tmp_path):
    good = draw(tmp_path, line_pair(METAL2, 0.45, 0.2, 0.24, 5.0))
    code, output = measure(good, tmp_path / "absent.gds")
    assert code != 0
    assert "M2.e: 0 violations" in output
