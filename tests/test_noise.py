from pathlib import Path

import pytest

from varsel.measure import MeasureError
from varsel.noise import device_totals, largest_shares, parse_print, read_print

CASES = Path(__file__).parent / "cases"

# Three devices with parts, as `print all` writes them after a summarised .noise:
# a transistor (total 6, parts 4 + 2), a kit resistor whose part names hold
# spaces and repeat, and a plain resistor (total 1, parts 1 + 0).
KNOWN = """\
frequency = 6.0000000000e+10
inoise_spectrum = 1.0000000000e-18
onoise_spectrum = 1.0000000000e-16
onoise_q.xdut.x1.xq1.qnpn13g2 = 6.0000000000e-17
onoise_q.xdut.x1.xq1.qnpn13g2_ic = 4.0000000000e-17
onoise_q.xdut.x1.xq1.qnpn13g2_rbi = 2.0000000000e-17
onoise_n.xdut.x1.xr1.nr1 = 3.0000000000e-17
onoise_n.xdut.x1.xr1.nr1_body 1/f noise = 0.0000000000e+00
onoise_n.xdut.x1.xr1.nr1_body 1/f noise = 0.0000000000e+00
onoise_n.xdut.x1.xr1.nr1_thermal = 3.0000000000e-17
onoise_r.xdut.xl.rloss = 1.0000000000e-17
onoise_r.xdut.xl.rloss_thermal = 1.0000000000e-17
onoise_r.xdut.xl.rloss_1overf = 0.0000000000e+00
"""


def lines_without(text, start):
    return "".join(line + "\n" for line in text.splitlines() if not line.startswith(start))


def test_known_answer():
    entries = parse_print(KNOWN)
    devices, total = device_totals(entries)
    assert total == pytest.approx(1e-16)
    assert devices == pytest.approx({"q.xdut.x1.xq1.qnpn13g2": 6e-17,
                                     "n.xdut.x1.xr1.nr1": 3e-17, "r.xdut.xl.rloss": 1e-17})
    assert largest_shares(entries, 3) == [
        ("q.xdut.x1.xq1.qnpn13g2", pytest.approx(60)),
        ("n.xdut.x1.xr1.nr1", pytest.approx(30)),
        ("r.xdut.xl.rloss", pytest.approx(10))]


def test_fewer_devices_than_asked():
    assert [device for device, _ in largest_shares(parse_print(KNOWN), 5)] == [
        "q.xdut.x1.xq1.qnpn13g2", "n.xdut.x1.xr1.nr1", "r.xdut.xl.rloss"]


@pytest.mark.parametrize("first, second", [(7e-17, 3e-17), (3e-17, 7e-17)])
def test_unequal_values_in_both_orders(first, second):
    text = ("onoise_spectrum = 1e-16\n"
            f"onoise_r.a = {first}\nonoise_r.a_thermal = {first}\n"
            f"onoise_r.b = {second}\nonoise_r.b_thermal = {second}\n")
    ranked = largest_shares(parse_print(text), 2)
    large = "r.a" if first > second else "r.b"
    small = "r.b" if first > second else "r.a"
    assert ranked == [(large, pytest.approx(70)), (small, pytest.approx(30))]


def test_equal_values_rank_by_name():
    text = "onoise_spectrum = 2e-16\nonoise_q.xb = 1e-16\nonoise_q.xa = 1e-16\n"
    assert [device for device, _ in largest_shares(parse_print(text), 2)] == ["q.xa", "q.xb"]


def test_part_name_with_dot_is_a_device():
    # r.x1_b.r2 is not a part of r.x1: a part's suffix holds no hierarchy
    text = "onoise_spectrum = 3e-16\nonoise_r.x1 = 1e-16\nonoise_r.x1_b.r2 = 2e-16\n"
    assert device_totals(parse_print(text))[0] == pytest.approx({"r.x1": 1e-16, "r.x1_b.r2": 2e-16})


def test_bench_print_of_the_first_cut():
    # nf bench at tt, first cut: Q2's halves, the cascode base damping, Lsh, Lin
    entries = read_print(CASES / "noise_hg_sources.txt")
    devices, total = device_totals(entries)
    assert total == pytest.approx(6.4756165342e-17)
    assert len(devices) == 196
    ranked = largest_shares(entries, 5)
    assert [device for device, _ in ranked] == [
        "q.xdut.xlna1.xq2a.qnpn13g2", "q.xdut.xlna1.xq2b.qnpn13g2", "n.xdut.xlna1.xrcas.nr1",
        "r.xdut.xlsh.rloss", "r.xdut.xlin.rloss"]
    assert [share for _, share in ranked] == pytest.approx([20.29, 20.29, 11.01, 6.22, 6.01], abs=0.01)


GARBLED = {
    "empty": ("", "no entries"),
    "no total": (lines_without(KNOWN, "onoise_spectrum"), "no onoise_spectrum"),
    "total twice": (KNOWN + "onoise_spectrum = 1e-16\n", "onoise_spectrum appears 2 times"),
    "zero total": (KNOWN.replace("onoise_spectrum = 1.0000000000e-16", "onoise_spectrum = 0"),
                   "must be positive"),
    "missing device": (lines_without(KNOWN, "onoise_r.xdut.xl.rloss"), "add up to 9e-17"),
    "device twice": (KNOWN + "onoise_r.xdut.xl.rloss = 1e-17\n", "appears more than once"),
    "no devices": ("onoise_spectrum = 1e-16\n", "no device contributions"),
    "negative device": (KNOWN.replace("onoise_r.xdut.xl.rloss = 1.0000000000e-17",
                                      "onoise_r.xdut.xl.rloss = -1.0000000000e-17"), "negative"),
    "no equals": (KNOWN.replace("onoise_r.xdut.xl.rloss = ", "onoise_r.xdut.xl.rloss "),
                  "line 11 is not 'name = value'"),
    "word for number": (KNOWN.replace("= 3.0000000000e-17", "= abc", 1), "line 7: 'abc' is not a number"),
    "nan": (KNOWN.replace("= 3.0000000000e-17", "= nan", 1), "not finite"),
    "vector not scalar": (KNOWN.replace("= 6.0000000000e-17", "=", 1), "line 4 is not"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_fails(case):
    text, problem = GARBLED[case]
    with pytest.raises(MeasureError, match=problem):
        largest_shares(parse_print(text, "garbled.txt"), 5, "garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt"):
        read_print(tmp_path / "absent.txt")


@pytest.mark.parametrize("count", [0, -1, 2.5, True, None])
def test_count_must_be_a_positive_whole_number(count):
    with pytest.raises(MeasureError, match="count"):
        largest_shares(parse_print(KNOWN), count)
