import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from varsel import arm, blocks, measure, model, noiseparams  # noqa: E402
from varsel.arm import FREQUENCY, BenchError, at, band, network  # noqa: E402
from varsel.blocks import STAGE1, STAGE2, SWITCH  # noqa: E402

OSDI = ROOT / "build" / "model" / "varsel.osdi"
IN_BAND_WEIGHT = 10.0  # 57 to 64 GHz against the rest of 1 to 110 GHz

# Tone levels in dBm from 50 ohm into each block, 2 to 4 dB apart through its
# knee at every corner, the lowest 10 dB or more below it. The top levels
# reach past a block that expands first, as stage 1 does into a faulted stage 2.
STAGE2_LEVELS = {"hg": (-50, -30, -26, -22, -18, -14, -10, -6), "lg": (-50, -22, -18, -14, -10, -6, -2, 2, 6)}
STAGE1_LEVELS = {"hg": (-50, -32, -28, -24, -20, -16, -12, -8, -4, 0, 4, 8), "lg": (-50, -20, -14, -10, -8, -6, -4, -2, 2)}
SWITCH_LEVELS = (-50, -10, 0)

# Compression at which each block's tanh is matched to its own sweep. Stage
# 2's sweep follows a tanh to 1 dB. Loaded by stage 2, stage 1 compresses
# early and then levels off (about 1 dB from -24 to -12 dBm at tt), so its
# 1 dB point lies far out on that plateau; matched there the composed
# high-gain knee was 1.09 dB above the transistors' at ss_cold (Design
# failures, section The composed knee with stage 2 drawn).
MATCH_DB = {STAGE1.name: 0.5, STAGE2.name: 1.0}

# the composed model's own sweep, fine enough to read its P1dB to a few hundredths of a dB
SWEEP = tuple(range(-50, 6))

# block and state of each fit error, with the six-port run that holds it
FITS = (("switch_rx", SWITCH, "hg"), ("switch_tx", SWITCH, "tx"), ("stage1", STAGE1, "hg"),
        ("stage2_hg", STAGE2, "hg"), ("stage2_lg", STAGE2, "lg"))


def prefixed(parameters, *prefixes):
    return {name: value for name, value in parameters.items() if name.startswith(prefixes)}


def card(name, module, parameters):
    return f".model {name} {module} " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items())


def noise_card(prefix, parameters):
    gu, correlation = parameters.correlation()
    return {f"{prefix}_rn_ohm": parameters.rn_ohm, f"{prefix}_gu_s": max(gu, 0.0),
            f"{prefix}_gcor_s": correlation.real, f"{prefix}_bcor_s": correlation.imag}


def s21_db(net):
    return 20 * np.log10(np.abs(net.s[:, 1, 0]))


# SMALL SIGNAL AND NOISE OF EACH BLOCK

def fit_blocks(folder):
    """Model parameters of the three blocks from their own runs, and the bench networks they follow."""
    nets = {name: blocks.block_network(folder, block, state) for name, block, state in FITS}
    frequency = nets["stage1"].f
    inside = band(nets["stage1"])
    weight = np.where(inside, IN_BAND_WEIGHT, 1.0)

    parameters = {"freq_hz": FREQUENCY}
    parameters.update(model.fit_switch(frequency, nets["switch_rx"].s, nets["switch_tx"].s, weight))
    stages = {"s1": model.fit_stage(frequency, nets["stage1"].y, weight, inside),
              "s2h": model.fit_stage(frequency, nets["stage2_hg"].y, weight, inside),
              "s2l": model.fit_stage(frequency, nets["stage2_lg"].y, weight, inside)}
    for prefix, stage in stages.items():
        parameters.update(stage.card(prefix))

    noise = {"switch": blocks.noise_parameters(folder, f"{SWITCH.name}_hg_noise"),
             "stage1": blocks.noise_parameters(folder, f"{STAGE1.name}_hg_noise"),
             "stage2_hg": blocks.noise_parameters(folder, f"{STAGE2.name}_hg_noise"),
             "stage2_lg": blocks.noise_parameters(folder, f"{STAGE2.name}_lg_noise")}
    parameters.update(noise_card("s1", noise["stage1"]))
    parameters.update(noise_card("s2h", noise["stage2_hg"]))
    parameters.update(noise_card("s2l", noise["stage2_lg"]))
    return parameters, nets, stages, noise


def knee(folder, block, state, levels):
    inputs, gains = blocks.tone_gain(folder, block, state, levels)
    return (model.knee_amplitude(inputs, gains, MATCH_DB[block.name]),
            20 * np.log10(gains[0] / gains[-1]))


# DECKS

def blocks_model_deck(header, vlogic, pre, parameters):
    """The three block models alone, each between the ports of its own cut, as the six-port run has them."""
    lines = ["VARSEL block models, S-parameters from 1 to 110 GHz, three states", *pre,
             *arm.fixture("hg", vlogic, "none"), f".include {header}",
             card("switch", "varsel_switch", prefixed(parameters, "freq_hz", "sw_")),
             card("stage1", "varsel_stage1", prefixed(parameters, "freq_hz", "s1_")),
             card("stage2", "varsel_stage2", prefixed(parameters, "freq_hz", "s2h_", "s2l_")),
             "nswitch ant swo ctl 0 switch", "nstage1 in1 c2 mode 0 stage1", "nstage2 s2in rfout mode 0 stage2"]
    for number, (_, node, _) in enumerate(blocks.nodes(), 1):
        lines.append(f"vport{number} {node} 0 dc 0 ac {1 if number == 1 else 0} portnum {number} z0 50")
    names = " ".join(f"S_{i}_{j}" for i in range(1, 7) for j in range(1, 7))
    sweep = []
    for state in blocks.STATES:
        sweep += [*blocks.controls(state, vlogic), "sp lin 219 1e9 110e9", f"wrdata model_blocks_sp_{state}.txt {names}"]
    return lines + arm.control(sweep)


def model_tuner_deck(circuit, vlogic, pre):
    """The composed model's noise at 60 GHz from every tuner, both modes."""
    tuners = noiseparams.tuners(FREQUENCY)
    lines = ["VARSEL model noise parameters at 60 GHz, both modes", *pre, *arm.fixture("hg", vlogic, "none"),
             "vin src 0 dc 0 ac 1", "rtune src t1 50 noisy=0", "ltune t1 t2 1p", "ctune t2 ant 1p",
             "rload rfout 0 50 noisy=0", *circuit]
    run, number = ["set sqrnoise"], 0
    for mode in ("hg", "lg"):
        run.append(f"alter vmode dc={vlogic if mode == 'hg' else 0}")
        for index, tuner in enumerate(tuners, 1):
            number += 1
            run += [f"alter rtune {tuner.r_ohm:.9g}", f"alter ltune {tuner.l_h:.9g}", f"alter ctune {tuner.c_f:.9g}",
                    f"noise v(rfout) vin lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"setplot noise{number}",
                    f"wrdata model_{mode}_noise_{index}.txt inoise_spectrum onoise_spectrum"]
    return lines + arm.control(run)


# MAIN

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vlogic = float(os.environ["SIGNOFF_VLOGIC"])
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: run make model")
    pre = [".control", f"pre_osdi {OSDI}", ".endc"]

    # SMALL SIGNAL AND NOISE ON TRANSISTORS, THE WHOLE ARM AND EACH BLOCK
    circuit = arm.transistor_circuit(header, netlist)
    decks = arm.small_signal_decks(circuit, vlogic, "")
    decks["blocks_sp"] = blocks.sp_deck(header, netlist, folder, vlogic)
    for block, state in ((SWITCH, "hg"), (STAGE1, "hg"), (STAGE2, "hg"), (STAGE2, "lg")):
        decks[f"{block.name}_{state}_noise"] = blocks.noise_deck(header, netlist, folder, vlogic, block, state)
    arm.run_all(folder, decks)
    parameters, nets, stages, noise = fit_blocks(folder)

    # TONES, EACH BLOCK DRIVING THE REST OF THE ARM
    # Stage 2's input draws more current as its swing grows, which compresses
    # the interstage; a linear load in its place put the composed knee 1 dB
    # high at ss_cold (Design failures).
    decks = {}
    for state, levels in arm.LEVELS.items():
        decks[f"tone_{state}"] = arm.tone_deck(circuit, vlogic, state, levels, "")
        decks[f"stage2_tone_{state}"] = blocks.tone_deck(header, netlist, folder, vlogic, STAGE2, state,
                                                         STAGE2_LEVELS[state])
        decks[f"stage1_tone_{state}"] = blocks.tone_deck(header, netlist, folder, vlogic, STAGE1, state,
                                                         STAGE1_LEVELS[state])
    decks["switch_tone_hg"] = blocks.tone_deck(header, netlist, folder, vlogic, SWITCH, "hg", SWITCH_LEVELS)
    arm.run_all(folder, decks)

    figures = {}
    for state in ("hg", "lg"):
        parameters[f"s2{state[0]}_knee_v"], figures[f"stage2_{state}_compression_db"] = knee(
            folder, STAGE2, state, STAGE2_LEVELS[state])
        parameters[f"s1_knee_{state}_v"], figures[f"stage1_{state}_compression_db"] = knee(
            folder, STAGE1, state, STAGE1_LEVELS[state])
        parameters[f"{state}_icc_a"], reference = blocks.tone_supply(folder, STAGE2, state, STAGE2_LEVELS[state][0])
        if state == "hg":
            parameters["iref_v"] = reference
    _, gains = blocks.tone_gain(folder, SWITCH, "hg", SWITCH_LEVELS)
    figures["switch_compression_db"] = float(20 * np.log10(gains[0] / gains[-1]))
    (folder / "model_card.sp").write_text(".model arm varsel\n" + "".join(
        f"+ {key}={value:.9g}\n" for key, value in parameters.items()))

    # THE COMPOSED MODEL, AND EACH BLOCK MODEL ON ITS OWN
    composed = arm.model_circuit(header, parameters)
    decks = arm.small_signal_decks(composed, vlogic, "model_", pre)
    for state in ("hg", "lg"):
        decks[f"model_tone_{state}"] = arm.tone_deck(composed, vlogic, state, SWEEP, "model_", pre)
    decks["model_blocks_sp"] = blocks_model_deck(header, vlogic, pre, parameters)
    decks["model_tuners"] = model_tuner_deck(composed, vlogic, pre)
    arm.run_all(folder, decks)

    # BLOCK FITS
    for name, block, state in FITS:
        fitted = blocks.block_network(folder, block, state, prefix="model_", blocked=False)
        inside = band(fitted)
        figures[f"{name}_fit_error_db"] = model.worst_error_db(s21_db(fitted)[inside], s21_db(nets[name])[inside])[0]

    # COMPOSITION AGAINST THE ARM
    model_gain = {}
    for state in ("hg", "lg", "tx"):
        transistor, behaviour = network(folder, f"sp_{state}.txt"), network(folder, f"model_sp_{state}.txt")
        index, inside = at(transistor, FREQUENCY), band(transistor)
        gain_t, gain_m = s21_db(transistor), s21_db(behaviour)
        figures[f"{state}_gain_error_db"] = abs(gain_m[index] - gain_t[index])
        model_gain[state] = gain_m[index]
        figures[f"{state}_band_error_db"] = model.worst_error_db(gain_m[inside], gain_t[inside])[0]
        s11_t = 20 * np.log10(np.abs(transistor.s[:, 0, 0]))
        s11_m = 20 * np.log10(np.abs(behaviour.s[:, 0, 0]))
        figures[f"{state}_s11_error_db"] = model.worst_error_db(s11_m[inside], s11_t[inside])[0]
    figures["hg_gain_db"], figures["lg_gain_db"] = model_gain["hg"], model_gain["lg"]
    figures["tx_isolation_db"] = model_gain["hg"] - model_gain["tx"]
    for state in ("hg", "lg"):
        transistor_nf = arm.noise_figure(folder, f"nf_{state}.txt")
        figures[f"{state}_nf_error_db"] = abs(arm.noise_figure(folder, f"model_nf_{state}.txt") - transistor_nf)
        figures[f"{state}_nf_transistor_db"] = transistor_nf
        composed_noise = blocks.noise_parameters(folder, f"model_{state}_noise")
        figures[f"{state}_nfmin_db"] = composed_noise.nfmin_db
        figures[f"{state}_gamma_opt_mag"] = abs(composed_noise.gamma_opt())
        figures[f"{state}_gamma_opt_deg"] = float(np.degrees(np.angle(composed_noise.gamma_opt())))
        figures[f"{state}_rn_ohm"] = composed_noise.rn_ohm
    for name, parameters_at in noise.items():
        figures[f"{name}_nfmin_db"] = parameters_at.nfmin_db

    # COMPRESSION
    rows = ["mode,pin_dbm,pout_dbm"]
    levels_rows = ["mode,pin_dbm,pout_dbm"]
    for state in ("hg", "lg"):
        transistor_power, _, _ = arm.tone_levels(folder, "", state, arm.LEVELS[state])
        transistor_knee = model.read_p1db(arm.LEVELS[state], transistor_power)
        power, _, _ = arm.tone_levels(folder, "model_", state, SWEEP)
        composed_knee = model.read_p1db(SWEEP, power)
        for label, found in (("transistor", transistor_knee), ("model", composed_knee)):
            if found.p1db_dbm is None:
                raise BenchError(f"{label} {state}: {found.note}")
        figures[f"{state}_p1db_dbm"] = composed_knee.p1db_dbm
        figures[f"{state}_p1db_transistor_dbm"] = transistor_knee.p1db_dbm
        figures[f"{state}_p1db_error_db"] = abs(composed_knee.p1db_dbm - transistor_knee.p1db_dbm)
        rows += [f"{state},{level},{value:.4f}" for level, value in zip(SWEEP, power)]
        levels_rows += [f"{state},{level},{value:.4f}" for level, value in zip(arm.LEVELS[state], transistor_power)]
    (folder / "model_sweep.csv").write_text("\n".join(rows) + "\n")
    (folder / "transistor_levels.csv").write_text("\n".join(levels_rows) + "\n")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for prefix, stage in stages.items():
        print(f"fitted {prefix}: delay {stage.tau_s * 1e12:.2f} ps, reverse term {'kept' if stage.reverse else 'none'}")
    for name in ("s1_knee_hg_v", "s1_knee_lg_v", "s2h_knee_v", "s2l_knee_v", "hg_icc_a", "lg_icc_a"):
        print(f"fitted {name}: {parameters[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, model.ModelError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
