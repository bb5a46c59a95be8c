import pytest

from varsel import plots, runs


def test_model_step_fails_loudly_without_its_bench(monkeypatch):
    monkeypatch.setattr(plots, "MODEL_RUN", runs.Run("signoff/varsel_core.toml", "model", "tt", "build/none"))
    with pytest.raises(SystemExit, match="has no bench 'model'"):
        plots.model_sweep()


def test_subtitle_needs_every_run_log(tmp_path):
    run_list = [runs.Run("signoff/varsel.toml", "sp", corner, str(tmp_path / corner)) for corner in ("tt", "ss_hot")]
    with pytest.raises(runs.RunError, match="cannot be read"):
        plots.subtitle(run_list, plots.CORE)


def test_subtitle_names_the_command_corners_and_netlist(tmp_path):
    run_list = []
    for corner in ("tt", "ff_cold"):
        run = runs.Run("signoff/varsel.toml", "sp", corner, str(tmp_path / corner))
        (tmp_path / corner).mkdir()
        (tmp_path / corner / runs.LOG).write_text(
            f"$ {run.text}\nNot a sign-off. Schematic of varsel_coil; runs in x\n")
        run_list.append(run)
    command, netlist = plots.subtitle(run_list, plots.CORE).splitlines()
    assert command == "signoff sim signoff/varsel.toml sp --corner C --samples 0, C = tt, ff_cold"
    assert netlist.startswith(plots.CORE + ", 20")
