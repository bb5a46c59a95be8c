import pytest

from varsel import cds_bounds


def test_swap_replaces_exactly_one_line():
    text = "title\n.include cells/varsel_estimates.sp\n.end\n"
    swapped = cds_bounds.swap(text, cds_bounds.INCLUDE, ".include build/low.sp", "deck")
    assert swapped == "title\n.include build/low.sp\n.end\n"


@pytest.mark.parametrize("text", ["title\n.end\n",
                                  ".include cells/varsel_estimates.sp\n" * 2])
def test_swap_refuses_a_missing_or_repeated_line(text):
    with pytest.raises(cds_bounds.BoundsError, match="expected one"):
        cds_bounds.swap(text, cds_bounds.INCLUDE, ".include build/low.sp", "deck")


def test_bench_and_configuration_hold_the_lines_to_swap():
    assert cds_bounds.DECK.read_text().count(cds_bounds.INCLUDE) == 1
    assert cds_bounds.CONFIG.read_text().count(cds_bounds.BENCH_DECK) == 1


def test_header_line_is_required():
    header = ["Cds estimate 22 fF", "ANT to SRC in the extraction 38.08 fF; remainder carried 0 fF"]
    assert cds_bounds.header_line(header, "ANT to SRC").endswith("carried 0 fF")
    with pytest.raises(cds_bounds.BoundsError, match="no line 'ANT to SRC'"):
        cds_bounds.header_line(header[:1], "ANT to SRC")
