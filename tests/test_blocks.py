import numpy as np
import pytest
import skrf

from varsel import blocks, measure
from varsel.blocks import BLOCK_F, STAGE1, STAGE2, SWITCH, CutError

TOP = """* top cell
.subckt varsel ant rfout ctl mode iref vcc gnd
xsw ant ctl gnd vcc varsel_trsw
xlin ant in1 varsel_coil
xlna1 in1 c2 vcc gnd varsel_lna1
xlna2 c2 rfout mode vcc gnd varsel_lna2
.ends varsel
"""


# THE CUT

def test_cut_gives_each_side_of_a_cut_a_node_of_its_own():
    text = blocks.cut(TOP)
    assert ".subckt varsel_blocks ant rfout ctl mode iref vcc gnd swo in1 c2 s2in" in text
    assert "xlin ant swo varsel_coil" in text
    assert "xlna1 in1 c2 vcc gnd varsel_lna1" in text
    assert "xlna2 s2in rfout mode vcc gnd varsel_lna2" in text
    assert text.rstrip().endswith(".ends varsel_blocks")


@pytest.mark.parametrize("text, message", [
    (TOP.replace("xlin ant in1 varsel_coil\n", ""), "xlin appears 0 times"),
    (TOP.replace("xlna2 c2 rfout", "xlna2 c3 rfout"), "does not reach node c2"),
    (TOP + TOP, "exactly one"),
])
def test_a_top_cell_that_cannot_be_cut_fails(text, message):
    with pytest.raises(CutError, match=message):
        blocks.cut(text)


# TONE DECKS: EACH BLOCK DRIVES THE REST OF THE ARM

def deck_lines(tmp_path, block):
    return blocks.tone_deck("header.spice", "cells.spice", tmp_path, 1.2, block, "hg", (-50, -20))


def test_stage1_tone_drives_stage2_and_closes_the_switch_ports(tmp_path):
    lines = deck_lines(tmp_path, STAGE1)
    assert "vjoin_stage2 c2 s2in dc 0" in lines
    assert "rterm1 ant 0 50" in lines and "rterm2 swo 0 50" in lines
    assert f"csource s1 in1 {BLOCK_F:g}" in lines
    assert "rload rfout 0 50" in lines
    assert not any(line.startswith(("rterm3", "rterm4", "rterm5", "rterm6", "vjoin_stage1")) for line in lines)
    assert any("wrdata stage1_tone_hg_{$level}.txt v(in1) v(c2)" in line for line in lines)


def test_switch_tone_drives_both_stages(tmp_path):
    lines = deck_lines(tmp_path, SWITCH)
    assert "vjoin_stage1 swo in1 dc 0" in lines and "vjoin_stage2 c2 s2in dc 0" in lines
    assert "rsource src ant 50" in lines and "rload rfout 0 50" in lines
    assert not any(line.startswith(("rterm", "cterm")) for line in lines)


def test_stage2_tone_closes_every_port_before_it(tmp_path):
    lines = deck_lines(tmp_path, STAGE2)
    assert "rterm1 ant 0 50" in lines and "rterm2 swo 0 50" in lines
    assert f"cterm3 in1 q3 {BLOCK_F:g}" in lines and "rterm3 q3 0 50" in lines
    assert f"cterm4 c2 q4 {BLOCK_F:g}" in lines and "rterm4 q4 0 50" in lines
    assert "rsource src s2in 50" in lines and "rload rfout 0 50" in lines
    assert not any(line.startswith("vjoin") for line in lines)


# READING A TONE RUN

def write_tone(path, input_amplitude, output_amplitude, columns=("v(in1)", "v(c2)")):
    time = np.arange(0, 1.0e-9 + 1e-16, 0.5e-12)
    phase = 2 * np.pi * 60e9 * time
    values = {"v(in1)": 0.85 + input_amplitude * np.sin(phase),
              "v(c2)": 1.8 + output_amplitude * np.sin(phase + 2.0),
              "i(vsup)": np.full(time.size, -0.0105), "v(iref)": np.full(time.size, 0.83)}
    values["v(c3)"] = values["v(c2)"]
    names = [*columns, "i(vsup)", "v(iref)"]
    rows = [" time " + " ".join(names)]
    rows += [f"{t:.12e} " + " ".join(f"{values[name][i]:.12e}" for name in names) for i, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def test_tone_gain_is_output_over_input_at_each_level(tmp_path):
    write_tone(tmp_path / "stage1_tone_hg_-50.txt", 1e-3, 8e-3)
    write_tone(tmp_path / "stage1_tone_hg_-20.txt", 30e-3, 0.2)
    inputs, gains = blocks.tone_gain(tmp_path, STAGE1, "hg", (-50, -20))
    assert inputs == pytest.approx([1e-3, 30e-3], rel=1e-3)
    assert gains == pytest.approx([8, 0.2 / 30e-3], rel=1e-3)
    assert blocks.tone_supply(tmp_path, STAGE1, "hg", -50) == pytest.approx((0.0105, 0.83))


def test_a_missing_tone_level_or_vector_fails(tmp_path):
    write_tone(tmp_path / "stage1_tone_hg_-50.txt", 1e-3, 8e-3)
    with pytest.raises(measure.MeasureError, match="cannot be read"):
        blocks.tone_gain(tmp_path, STAGE1, "hg", (-50, -20))
    write_tone(tmp_path / "stage1_tone_hg_-20.txt", 30e-3, 0.2, columns=("v(in1)", "v(c3)"))
    with pytest.raises(measure.MeasureError, match=r"no vector v\(c2\)"):
        blocks.tone_gain(tmp_path, STAGE1, "hg", (-50, -20))


# A BLOCK'S TWO-PORT FROM THE SIX-PORT RUN

FREQUENCY = np.linspace(1e9, 110e9, 12)


def two_port(s21, s12, s11, s22):
    s = np.zeros((FREQUENCY.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="Hz"), s=s, z0=50)


def series_block():
    abcd = np.zeros((FREQUENCY.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = 1 / (2j * np.pi * FREQUENCY * BLOCK_F)
    return abcd


def write_six_port(path, networks):
    s = np.zeros((FREQUENCY.size, 6, 6), dtype=complex)
    for index, network in enumerate(networks):
        s[:, 2 * index:2 * index + 2, 2 * index:2 * index + 2] = network.s
    names = [f"S_{i}_{j}" for i in range(1, 7) for j in range(1, 7)]
    rows = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for k, f in enumerate(FREQUENCY):
        cells = [f"{f:.12e}"]
        for i in range(6):
            for j in range(6):
                cells += [f"{s[k, i, j].real:.15e}", f"{s[k, i, j].imag:.15e}"]
        rows.append(" ".join(cells))
    path.write_text("\n".join(rows) + "\n")


def test_each_block_is_read_from_its_own_ports_with_its_dc_blocks_taken_out(tmp_path):
    switch = two_port(0.7, 0.7, 0.1, 0.2)
    stage1 = two_port(0.5, 0.0, 0.0, 0.0)           # a matched 6 dB pad
    stage2 = two_port(4.0, 0.01, 0.3, -0.2)         # an amplifier whose ports are mismatched
    blocked = skrf.Network(frequency=stage1.frequency, a=series_block() @ stage1.a @ series_block(), z0=50)
    write_six_port(tmp_path / "blocks_sp_hg.txt", [switch, blocked, stage2])

    read = blocks.block_network(tmp_path, STAGE1, "hg")
    assert np.abs(read.s - stage1.s).max() < 1e-9
    as_run = blocks.block_network(tmp_path, STAGE1, "hg", blocked=False)
    assert np.abs(as_run.s - blocked.s).max() < 1e-12
    assert np.abs(as_run.s - stage1.s).max() > 1e-7   # the blocks are there, small as they are

    amplifier = blocks.block_network(tmp_path, STAGE2, "hg")
    assert amplifier.s[:, 1, 0] == pytest.approx(np.full(FREQUENCY.size, 4.0))
    assert amplifier.s[:, 0, 1] == pytest.approx(np.full(FREQUENCY.size, 0.01))
    assert blocks.block_network(tmp_path, SWITCH, "hg").s[:, 0, 0] == pytest.approx(np.full(FREQUENCY.size, 0.1))


def test_a_six_port_run_without_a_vector_fails(tmp_path):
    path = tmp_path / "blocks_sp_hg.txt"
    write_six_port(path, [two_port(0.5, 0.5, 0, 0)] * 3)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    keep = [i for i, name in enumerate(header) if name != "S_6_6"]
    path.write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in lines) + "\n")
    with pytest.raises(measure.MeasureError, match="no vector S_6_6"):
        blocks.block_network(tmp_path, STAGE2, "hg")
