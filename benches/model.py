import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from varsel import measure, model  # noqa: E402

OSDI = ROOT / "build" / "model" / "varsel.osdi"
FREQUENCY = 60e9
BAND = (57e9, 64e9)
SHAPE_SPAN = (52e9, 68e9)  # gain shape fitted wider than the band, to hold its edges
SOURCE_OHMS = 50
IREF = 100e-6

# transient tone: 1 ns from the operating point, DFT over 30 periods from 0.45 ns
# (the tone is within 0.03 dB of its 4 ns value by then at tt)
STOP = 1.0e-9
STEP = 0.5e-12
WINDOW = 0.45e-9
PERIODS = 30

# Input levels in dBm bracket each mode's compression at every corner. The
# model's own sweep is fine enough to read its P1dB to a few hundredths of a dB.
LEVELS = {"hg": (-40, -26, -23, -20, -17, -14), "lg": (-40, -20, -16, -13, -10, -7, -4)}
SWEEP = tuple(range(-40, 6))
WORKERS = 2

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"^Undefined parameter|Too (few|many) parameters for subcircuit", re.M)


class BenchError(RuntimeError):
    pass


# DECKS

def fixture(state, vlogic, ports):
    """Supply, reference and controls as the other benches have them, and the ports."""
    ctl = vlogic if state == "tx" else 0
    mode = 0 if state == "lg" else vlogic
    lines = [
        "vsup vsrc 0 {vdd}",
        "rgrid vsrc vgrid 0.5",
        "lgrid vgrid vcc 200p",
        f"vctl ctlsrc 0 {ctl}",
        "rctl ctlsrc ctl 1k",
        f"vmode modesrc 0 {mode}",
        "rmode modesrc mode 1k",
        "iref 0 iref 100u",
        "rref iref 0 1meg",
    ]
    if ports == "sp":
        lines += ["v1 ant 0 dc 0 ac 1 portnum 1 z0 50", "v2 rfout 0 dc 0 ac 0 portnum 2 z0 50"]
    elif ports == "noise":
        # noiseless terminations: the source's own 4kT0R is added afterwards at 290 K
        lines += ["vin src 0 dc 0 ac 1", "rsource src ant 50 noisy=0", "rload rfout 0 50 noisy=0"]
    else:
        lines += [".param amp=1m", "vin src 0 sin(0 {amp} 60e9)", "rsource src ant 50", "rload rfout 0 50"]
    return lines


def transistor_circuit(header, netlist):
    return [f".include {header}", f".include {netlist}",
            f".include {ROOT / 'cells' / 'varsel.sp'}", f".include {ROOT / 'cells' / 'varsel_estimates.sp'}",
            "xdut ant rfout ctl mode iref vcc 0 varsel"]


def model_circuit(header, parameters):
    # The header keeps the corner's temperature and vdd; the model reads no kit device.
    card = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return [f".include {header}", f".model arm varsel {card}",
            "ndut ant rfout ctl mode vcc 0 iref arm"]


def control(lines):
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", *lines, ".endc"]


def small_signal_decks(circuit, vlogic, prefix, pre=()):
    decks = {}
    sweep = []
    for state in ("hg", "lg", "tx"):
        sweep += [f"alter vctl dc={vlogic if state == 'tx' else 0}",
                  f"alter vmode dc={0 if state == 'lg' else vlogic}",
                  "sp lin 41 50e9 70e9",
                  f"wrdata {prefix}sp_{state}.txt S_1_1 S_2_1 S_1_2 S_2_2"]
    decks[f"{prefix}sp"] = [f"VARSEL {prefix}S-parameters near 60 GHz, three states", *pre,
                            *fixture("hg", vlogic, "sp"), *circuit, *control(sweep)]

    noise = ["set sqrnoise"]
    for number, state in enumerate(("hg", "lg"), 1):
        noise += [f"alter vmode dc={0 if state == 'lg' else vlogic}",
                  "noise v(rfout) vin lin 1 60e9 60e9",
                  f"setplot noise{number}",
                  f"wrdata {prefix}nf_{state}.txt inoise_spectrum onoise_spectrum"]
    decks[f"{prefix}noise"] = [f"VARSEL {prefix}noise figure at 60 GHz, both modes", *pre,
                               *fixture("hg", vlogic, "noise"), *circuit, *control(noise)]
    return decks


def tone_deck(circuit, vlogic, state, levels, prefix, pre=()):
    loop = [f"foreach level {' '.join(str(level) for level in levels)}",
            "  let amplitude = sqrt(8*50*1e-3*10^($level/10))",
            "  alterparam amp = $&amplitude",
            "  reset",
            f"  tran {STEP:g} {STOP:g} 0 {STEP:g}",
            f"  wrdata {prefix}tone_{state}_{{$level}}.txt v(rfout) i(vsup) v(iref)",
            "  destroy all",
            "end"]
    # trapezoidal integration, as in the arm bench, which reads the tone 0.15 dB
    # above the S-parameter gain where gear reads 0.4 dB above it
    return [f"VARSEL {prefix}60 GHz tone at {len(levels)} levels, {state}", *pre,
            *fixture(state, vlogic, "tone"), *circuit, ".option method=trap", *control(loop)]


# RUNS

def run(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text()
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exited {done.returncode}: {'; '.join(errors[:3])}")
    return text


def run_all(folder, decks):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(run, folder, name, lines) for name, lines in decks.items()}
        return {name: job.result() for name, job in jobs.items()}


# READING

def network(folder, name):
    data = measure.read_wrdata(folder / name)
    return measure.two_port(data["frequency"], data["S_1_1"], data["S_2_1"], data["S_1_2"], data["S_2_2"])


def at(net, frequency):
    index = int(np.argmin(np.abs(net.f - frequency)))
    if abs(net.f[index] - frequency) > 1e-6 * frequency:
        raise BenchError(f"{frequency:.6g} Hz is not a point of the sweep")
    return index


def band(net, span=BAND):
    return (net.f >= span[0] * (1 - 1e-6)) & (net.f <= span[1] * (1 + 1e-6))


def impedance(reflection):
    return SOURCE_OHMS * (1 + reflection) / (1 - reflection)


def noise_figure(folder, name):
    data = measure.read_wrdata(folder / name)
    if data["frequency"].size != 1 or abs(data["frequency"][0] - FREQUENCY) > 1:
        raise BenchError(f"{name}: expected one point at 60 GHz")
    return measure.noise_figure_db(data["inoise_spectrum"][0], SOURCE_OHMS)


def tone_levels(folder, prefix, state, levels):
    """Output power at each input level, and the supply current and IREF voltage of the lowest."""
    power, supply, reference = [], None, None
    for level in levels:
        data = measure.read_wrdata(folder / f"{prefix}tone_{state}_{level}.txt")
        time = data["time"]
        source = math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (level / 10))
        amplitude = measure.tone_amplitude(time, data["v(rfout)"], FREQUENCY, WINDOW, PERIODS)
        power.append(level + measure.power_gain_db(amplitude, source))
        if supply is None:
            inside = (time >= WINDOW) & (time <= WINDOW + PERIODS / FREQUENCY)
            supply = -float(np.mean(data["i(vsup)"][inside]))
            reference = float(np.mean(data["v(iref)"][inside]))
    return np.array(power), supply, reference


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
            element = model.fit_series_rlc(net.f[inside], impedance(term[inside]), FREQUENCY)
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
        parameters[f"{state}_nf_db"] = noise_figure(folder, f"nf_{state}.txt")
        power, supply, reference = tone_levels(folder, "", state, levels[state])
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
    circuit = transistor_circuit(header, netlist)
    decks = small_signal_decks(circuit, vlogic, "")
    for state, levels in LEVELS.items():
        decks[f"tone_{state}"] = tone_deck(circuit, vlogic, state, levels, "")
    run_all(folder, decks)
    parameters, transistor_power = fit(folder, LEVELS)
    card = folder / "model_card.sp"
    card.write_text(".model arm varsel\n" + "".join(f"+ {k}={v:.9g}\n" for k, v in parameters.items()))

    # the model in the same fixture
    pre = [".control", f"pre_osdi {OSDI}", ".endc"]
    circuit = model_circuit(header, parameters)
    decks = small_signal_decks(circuit, vlogic, "model_", pre)
    for state in ("hg", "lg"):
        decks[f"model_tone_{state}"] = tone_deck(circuit, vlogic, state, SWEEP, "model_", pre)
    run_all(folder, decks)

    # AGREEMENT
    figures = {}
    for state in ("hg", "lg", "tx"):
        transistor, behaviour = network(folder, f"sp_{state}.txt"), network(folder, f"model_sp_{state}.txt")
        index, inside = at(transistor, FREQUENCY), band(transistor)
        gain_t = 20 * np.log10(np.abs(transistor.s[:, 1, 0]))
        gain_m = 20 * np.log10(np.abs(behaviour.s[:, 1, 0]))
        figures[f"{state}_gain_error_db"] = abs(gain_m[index] - gain_t[index])
        figures[f"{state}_band_error_db"] = model.worst_error_db(gain_m[inside], gain_t[inside])[0]
        s11_t = 20 * np.log10(np.abs(transistor.s[:, 0, 0]))
        s11_m = 20 * np.log10(np.abs(behaviour.s[:, 0, 0]))
        figures[f"{state}_s11_error_db"] = abs(s11_m[index] - s11_t[index])
    for state in ("hg", "lg"):
        figures[f"{state}_nf_error_db"] = abs(noise_figure(folder, f"model_nf_{state}.txt") - parameters[f"{state}_nf_db"])

    # COMPRESSION
    rows = ["mode,pin_dbm,pout_dbm"]
    levels_rows = ["mode,pin_dbm,pout_dbm"]
    for state in ("hg", "lg"):
        power, _, _ = tone_levels(folder, "model_", state, SWEEP)
        compression = model.read_p1db(SWEEP, power)
        if compression.p1db_dbm is None:
            raise BenchError(f"model {state}: {compression.note}")
        figures[f"{state}_p1db_dbm"] = compression.p1db_dbm
        figures[f"{state}_p1db_transistor_dbm"] = parameters[f"{state}_p1db_dbm"]
        figures[f"{state}_tanh_misfit_db"] = model.tanh_misfit_db(
            LEVELS[state], transistor_power[state], parameters[f"{state}_p1db_dbm"])
        rows += [f"{state},{level},{value:.4f}" for level, value in zip(SWEEP, power)]
        levels_rows += [f"{state},{level},{value:.4f}" for level, value in zip(LEVELS[state], transistor_power[state])]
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
