import pytest

from varsel import runs

CASES = runs.ROOT / "tests" / "cases"
DRAWN = ["varsel_trsw", "varsel_lna1", "varsel_lna2", "varsel_bias", "varsel_gainmode"]


def logged_run(tmp_path, corner="tt"):
    run = runs.Run("signoff/varsel.toml", "sp", corner, str(tmp_path))
    text = (CASES / "sim_sp.log").read_text().replace("OUT", str(tmp_path))
    (tmp_path / runs.LOG).write_text(text)
    return run


def test_drawn_leaves_follow_includes():
    assert runs.drawn_leaves("signoff/varsel.toml") == DRAWN
    assert runs.drawn_leaves("sweeps/varsel_sweeps.toml") == DRAWN
    assert runs.drawn_leaves("signoff/varsel_core.toml") == DRAWN


def test_benches_follow_includes():
    assert runs.benches("sweeps/varsel_sweeps.toml")[-4:] == ["nf_sweep", "noise_params", "linearity", "step_budget"]
    assert not {"nf_sweep", "noise_params"} & set(runs.benches("signoff/varsel.toml"))
    assert {"sp", "nf", "iso"} <= set(runs.benches("sweeps/varsel_sweeps.toml"))


def test_netlist_names_the_schematic_rest():
    text = "Not a sign-off. Schematic of varsel_coil; runs in x/spec\n"
    assert runs.netlist(text, DRAWN) == (
        "varsel_trsw, varsel_lna1, varsel_lna2, varsel_bias, varsel_gainmode extracted (capacitance), "
        "the rest schematic (varsel_coil)")
    assert runs.netlist("Not a sign-off. Extracted netlists; runs in x\n", DRAWN).endswith("extracted (capacitance)")


def test_netlist_refuses_a_drawn_leaf_run_as_schematic():
    text = "Not a sign-off. Schematic of varsel_coil, varsel_lna1; runs in x/spec\n"
    with pytest.raises(runs.RunError, match="varsel_lna1"):
        runs.netlist(text, DRAWN)


def test_netlist_refuses_output_that_does_not_say():
    with pytest.raises(runs.RunError, match="does not say"):
        runs.netlist("sp tt: hg_gain_db=20.686\n", DRAWN)


def test_provenance_reads_the_log(tmp_path):
    run = logged_run(tmp_path)
    source = runs.provenance(run)
    assert source.command == f"signoff sim signoff/varsel.toml sp --corner tt --samples 0 --out {tmp_path}"
    assert "the rest schematic (varsel_coil)" in source.netlist
    assert len(source.day) == 10


def test_provenance_refuses_another_run_log(tmp_path):
    run = logged_run(tmp_path)
    other = runs.Run(run.config, run.bench, "ff_cold", run.out)
    with pytest.raises(runs.RunError, match="not 'signoff sim"):
        runs.provenance(other)


def test_provenance_without_a_log_fails(tmp_path):
    with pytest.raises(runs.RunError, match="cannot be read"):
        runs.provenance(runs.Run("signoff/varsel.toml", "sp", "tt", str(tmp_path)))


MODEL_RUN = runs.Run("signoff/varsel.toml", "model", "tt", "build/x")
FINISHED = """model tt: hg_gain_db=22.016, lg_p1db_dbm=-13.7334
row model_hg_gain, met on the schematic: 0.0625 dB (at most 1) at tt
row lg_knee_lift_ss_hot, missed on the schematic: -13.7334 dBm (at least -10.73) at tt
Not a sign-off. Schematic of varsel_coil; runs in build/x/spec
"""


def test_exit_zero_is_taken():
    runs.check_exit(MODEL_RUN, 0, FINISHED)


def test_exit_one_with_figures_and_a_missed_row_is_taken():
    runs.check_exit(MODEL_RUN, 1, FINISHED)


@pytest.mark.parametrize("returncode, output", [
    (2, FINISHED),
    (1, FINISHED.replace("model tt:", "model ff_cold:")),
    (1, FINISHED.replace("missed on", "met on")),
    (1, FINISHED.replace("met on the schematic", "garbled")),
    (1, "model tt: hg_gain_db=22.016\nTraceback (most recent call last):\n"),
    (1, ""),
])
def test_exit_without_a_finished_record_is_refused(returncode, output):
    with pytest.raises(runs.RunError, match="exited"):
        runs.check_exit(MODEL_RUN, returncode, output)


def test_main_checks_a_logged_run(tmp_path):
    log = tmp_path / "sim_model.log"
    log.write_text(FINISHED)
    runs.main(["finished", "signoff/varsel.toml", "model", "tt", str(log), "1"])
    with pytest.raises(runs.RunError, match="exited 2"):
        runs.main(["finished", "signoff/varsel.toml", "model", "tt", str(log), "2"])
    with pytest.raises(runs.RunError, match="not a number"):
        runs.main(["finished", "signoff/varsel.toml", "model", "tt", str(log), "x"])
    with pytest.raises(OSError):
        runs.main(["finished", "signoff/varsel.toml", "model", "tt", str(tmp_path / "none.log"), "0"])
    with pytest.raises(runs.RunError, match="usage"):
        runs.main(["finished", "model"])
