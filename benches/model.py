import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from varsel import arm, measure, model  # noqa: E402
from varsel.arm import FREQUENCY, SOURCE_OHMS, BenchError, at, band, network  # noqa: E402

OSDI = ROOT / "build" / "model" / "varsel.osdi"
SHAPE_SPAN = (52e9, 68e9)  # gain shape fitted wider than the band, to hold its edges

# the model's own sweep, fine enough to read its P1dB to a few hundredths of a dB
SWEEP = tuple(range(-50, 6))


# FIT

def fit(folder, levels):
    parameters = {"freq_hz": FREQUENCY, "z0_ohm": SOURCE_OHMS}
    fitted = {}
    for state in ("hg", "lg", "tx"):
        net = network(folder, f"sp_{state}.txt")
        index, inside = at(net, FREQUENCY), band(net)
        s21 = net.s[index, 1, 0]
        parameters[f"{state}_gain_db"] = 20 * math.log10(abs(s21))
        parameters[f"{state}_phase_deg"] = math.degrees(np.angle(s21))
        ports = {}
        for port, term in (("in", net.s[:, 0, 0]), ("out", net.s[:, 1, 1])):
            element = model.fit_series_rlc(net.f[inside], arm.impedance(term[inside]), FREQUENCY)
            parameters[f"{state}_r{port}_ohm"] = element.r_ohm
            parameters[f"{state}_l{port}_h"] = element.l_h
            parameters[f"{state}_c{port}_f"] = element.c_f
            ports[port] = element.impedance(net.f)

        # open-circuit gain without the port factors, as the model builds S21
        span = band(net, SHAPE_SPAN)
        source_gain = net.s[:, 1, 0] / (2 * ports["in"] / (SOURCE_OHMS + ports["in"])
                                         * SOURCE_OHMS / (SOURCE_OHMS + ports["out"]))
        tanks = model.fit_tanks(net.f[span], np.abs(source_gain[span]))
        parameters[f"{state}_tank1_hz"] = tanks.f1_hz
        parameters[f"{state}_tank1_q"] = tanks.q1
        parameters[f"{state}_tank2_hz"] = tanks.f2_hz
        parameters[f"{state}_tank2_q"] = tanks.q2

    for state in ("hg", "lg"):
        parameters[f"{state}_nf_db"] = arm.noise_figure(folder, f"nf_{state}.txt")
        power, supply, reference = arm.tone_levels(folder, "", state, levels[state])
        compression = model.read_p1db(levels[state], power)
        if compression.p1db_dbm is None:
            raise BenchError(f"{state}: {compression.note}")
        parameters[f"{state}_p1db_dbm"] = compression.p1db_dbm
        parameters[f"{state}_icc_a"] = supply
        fitted[state] = power
        if state == "hg":
            parameters["iref_v"] = reference
    return parameters, fitted


# MAIN

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vlogic = float(os.environ["SIGNOFF_VLOGIC"])
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: run make model")

    # transistors
    circuit = arm.transistor_circuit(header, netlist)
    decks = arm.small_signal_decks(circuit, vlogic, "")
    for state, levels in arm.LEVELS.items():
        decks[f"tone_{state}"] = arm.tone_deck(circuit, vlogic, state, levels, "")
    arm.run_all(folder, decks)
    parameters, transistor_power = fit(folder, arm.LEVELS)
    card = folder / "model_card.sp"
    card.write_text(".model arm varsel\n" + "".join(f"+ {k}={v:.9g}\n" for k, v in parameters.items()))

    # the model in the same fixture
    pre = [".control", f"pre_osdi {OSDI}", ".endc"]
    circuit = arm.model_circuit(header, parameters)
    decks = arm.small_signal_decks(circuit, vlogic, "model_", pre)
    for state in ("hg", "lg"):
        decks[f"model_tone_{state}"] = arm.tone_deck(circuit, vlogic, state, SWEEP, "model_", pre)
    arm.run_all(folder, decks)

    # AGREEMENT
    figures, model_gain = {}, {}
    for state in ("hg", "lg", "tx"):
        transistor, behaviour = network(folder, f"sp_{state}.txt"), network(folder, f"model_sp_{state}.txt")
        index, inside = at(transistor, FREQUENCY), band(transistor)
        gain_t = 20 * np.log10(np.abs(transistor.s[:, 1, 0]))
        gain_m = 20 * np.log10(np.abs(behaviour.s[:, 1, 0]))
        figures[f"{state}_gain_error_db"] = abs(gain_m[index] - gain_t[index])
        model_gain[state] = gain_m[index]
        figures[f"{state}_band_error_db"] = model.worst_error_db(gain_m[inside], gain_t[inside])[0]
        s11_t = 20 * np.log10(np.abs(transistor.s[:, 0, 0]))
        s11_m = 20 * np.log10(np.abs(behaviour.s[:, 0, 0]))
        figures[f"{state}_s11_error_db"] = abs(s11_m[index] - s11_t[index])
    figures["hg_gain_db"], figures["lg_gain_db"] = model_gain["hg"], model_gain["lg"]
    figures["tx_isolation_db"] = model_gain["hg"] - model_gain["tx"]
    for state in ("hg", "lg"):
        model_nf = arm.noise_figure(folder, f"model_nf_{state}.txt")
        figures[f"{state}_nf_error_db"] = abs(model_nf - parameters[f"{state}_nf_db"])

    # COMPRESSION
    rows = ["mode,pin_dbm,pout_dbm"]
    levels_rows = ["mode,pin_dbm,pout_dbm"]
    for state in ("hg", "lg"):
        power, _, _ = arm.tone_levels(folder, "model_", state, SWEEP)
        compression = model.read_p1db(SWEEP, power)
        if compression.p1db_dbm is None:
            raise BenchError(f"model {state}: {compression.note}")
        figures[f"{state}_p1db_dbm"] = compression.p1db_dbm
        figures[f"{state}_p1db_transistor_dbm"] = parameters[f"{state}_p1db_dbm"]
        figures[f"{state}_tanh_misfit_db"] = model.tanh_misfit_db(
            arm.LEVELS[state], transistor_power[state], parameters[f"{state}_p1db_dbm"])
        rows += [f"{state},{level},{value:.4f}" for level, value in zip(SWEEP, power)]
        levels_rows += [f"{state},{level},{value:.4f}" for level, value in zip(arm.LEVELS[state], transistor_power[state])]
    (folder / "model_sweep.csv").write_text("\n".join(rows) + "\n")
    (folder / "transistor_levels.csv").write_text("\n".join(levels_rows) + "\n")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name in ("hg_gain_db", "lg_gain_db", "tx_gain_db", "hg_nf_db", "lg_nf_db", "hg_icc_a", "lg_icc_a"):
        print(f"fitted {name}: {parameters[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, model.ModelError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
