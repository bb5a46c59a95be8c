import numpy as np
import pytest

from varsel import linearity, runs

FULL = {"hg_p1db_dbm": -20.8, "lg_p1db_dbm": -12.4, "hg_stage1_compression_db": 0.31,
        "lg_stage1_compression_db": 0.06}
SWEEP = {"hg": (np.array([-40.0, -20.0]), np.array([-19.0, -0.5])),
         "lg": (np.array([-40.0, -10.0]), np.array([-31.0, -3.0]))}


def fitted(hg, lg):
    return {"hg_p1db_dbm": hg, "hg_p1db_transistor_dbm": -20.7,
            "lg_p1db_dbm": lg, "lg_p1db_transistor_dbm": -12.3}


def test_figures_of_the_named_run_only():
    output = ("linearity ss_hot: hg_p1db_dbm=-30\n"
              "linearity tt: hg_p1db_dbm=-20.768, lg_p1db_dbm=-12.377\n")
    assert linearity.figures(linearity.SWEEP, output) == {"hg_p1db_dbm": -20.768, "lg_p1db_dbm": -12.377}


def test_garbled_or_missing_figures_fail():
    with pytest.raises(runs.RunError, match="cannot read figure"):
        linearity.figures(linearity.SWEEP, "linearity tt: hg_p1db_dbm=low\n")
    with pytest.raises(runs.RunError, match="no figure line"):
        linearity.figures(linearity.SWEEP, "model tt: hg_p1db_dbm=-20\n")


def test_a_truncated_summary_fails_and_the_command_log_gives_every_figure(tmp_path, monkeypatch):
    with pytest.raises(runs.RunError, match="cannot read figure"):
        linearity.figures(linearity.MODEL, "model tt: hg_p1db_dbm=-25.36, lg_rn_ohm=81.9 and 14 more\n")
    run = runs.Run("signoff/varsel.toml", "model", "tt", "out")
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    with pytest.raises(runs.RunError, match="no bench output"):
        linearity.command_figures(run)
    run.folder.mkdir(parents=True)
    (run.folder / "command.log").write_text("hg_p1db_dbm = -25.3576\nfitted s1: delay 0.25 ps\n"
                                            "lg_p1db_dbm = -16.3766\n")
    assert linearity.command_figures(run) == {"hg_p1db_dbm": -25.3576, "lg_p1db_dbm": -16.3766}
    (run.folder / "command.log").write_text("hg_p1db_dbm = low\n")
    with pytest.raises(runs.RunError, match="cannot read"):
        linearity.command_figures(run)


def test_record_gives_the_difference_and_flags_more_than_one_db():
    close = linearity.record(FULL, fitted(-20.7, -12.1), SWEEP, "netlists")
    assert "| high gain | -20.80 dBm | -20.70 dBm | -20.70 dBm | +0.10 dB | 0.31 dB |" in close
    assert "within 1 dB of the full sweep's in both modes" in close
    assert "| low gain | -10 | -3.00 | 7.00 | 2.00 |" in close

    apart = linearity.record(FULL, fitted(-20.7, -13.6), SWEEP, "netlists")
    assert "| low gain | -12.40 dBm | -12.30 dBm | -13.60 dBm | -1.20 dB | 0.06 dB |" in apart
    assert "more than 1 dB in low gain" in apart


def test_stage1_table_keeps_corner_and_mode_apart():
    ss = {"hg_p1db_dbm": -22.0, "lg_p1db_dbm": -15.5, "hg_q2_vce_min_v": 0.41, "lg_q2_vce_min_v": 0.25,
          "hg_interstage_12dbm_v": 0.9, "lg_interstage_12dbm_v": 0.47}
    tt = {key: value + 1 for key, value in ss.items()}
    text = "\n".join(linearity.stage1_table({"tt": tt, "ss_cold": ss}))
    assert "| ss_cold | low gain | -15.50 dBm | 0.250 V | 0.470 V peak |" in text
    assert "| ss_cold | high gain | -22.00 dBm | 0.410 V | 0.900 V peak |" in text
    assert "| tt | low gain | -14.50 dBm | 1.250 V | 1.470 V peak |" in text
    assert text.index("| tt |") < text.index("| ss_cold |")


def test_stage1_table_refuses_a_missing_figure():
    with pytest.raises(KeyError):
        linearity.stage1_table({"tt": {"hg_p1db_dbm": -20.0}})


def test_stage1_is_read_at_the_slow_and_fast_corners():
    assert [run.corner for run in linearity.KNEE_SWEEPS] == ["ss_hot", "ss_cold", "ff_cold"]
    stage1 = {"hg_q2_vce_min_v": 0.7, "lg_q2_vce_min_v": 0.5, "hg_interstage_12dbm_v": 0.4,
              "lg_interstage_12dbm_v": 0.6}
    by_corner = {corner: {**FULL, **stage1} for corner in ("tt", "ss_hot", "ss_cold", "ff_cold")}
    text = linearity.record(FULL, fitted(-20.7, -12.1), SWEEP, "netlists", by_corner)
    assert "--corner ss_hot --samples 0 --out build/signoff/linearity_ss_hot` and the same at ss_cold and ff_cold." in text
    assert "| ff_cold | low gain | -12.40 dBm | 0.500 V | 0.600 V peak |" in text
