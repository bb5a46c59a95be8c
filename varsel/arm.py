import concurrent.futures
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from varsel import measure

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 60e9
BAND = (57e9, 64e9)
SOURCE_OHMS = 50

# transient tone: 1 ns from the operating point, DFT over 30 periods from 0.45 ns
# (the tone is within 0.03 dB of its 4 ns value by then at tt). At 33 points a
# period the trapezoidal rule warps 60 GHz by about 0.3%, which on the arm's
# gain slope reads the tone about 0.2 dB high, so only compression, a ratio
# of two levels, is taken from it.
STOP = 1.0e-9
STEP = 0.5e-12
WINDOW = 0.45e-9
PERIODS = 30
WORKERS = 2

# Transistor levels in dBm, 3 to 4 dB apart through each mode's knee at every
# corner. The lowest stays 10 dB or more below a knee pulled 10 dB lower, as a
# slip in stage 2's cascode can pull it.
LEVELS = {"hg": (-50, -32, -28, -25, -22, -19, -16, -13), "lg": (-50, -24, -20, -17, -14, -11, -8, -5)}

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
    elif ports == "tone":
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


def tone_deck(circuit, vlogic, state, levels, prefix, pre=(), probes=()):
    loop = [f"foreach level {' '.join(str(level) for level in levels)}",
            "  let amplitude = sqrt(8*50*1e-3*10^($level/10))",
            "  alterparam amp = $&amplitude",
            "  reset",
            f"  tran {STEP:g} {STOP:g} 0 {STEP:g}",
            f"  wrdata {prefix}tone_{state}_{{$level}}.txt v(rfout) i(vsup) v(iref) {' '.join(probes)}",
            "  destroy all",
            "end"]
    # trapezoidal integration, as in the arm bench: gear reads the tone further from the S-parameter gain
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


def tone_amplitudes(folder, prefix, state, levels, vector):
    """Amplitude of the tone in one saved vector at each input level."""
    amplitudes = []
    for level in levels:
        data = measure.read_wrdata(folder / f"{prefix}tone_{state}_{level}.txt")
        if vector not in data:
            raise BenchError(f"{prefix}tone_{state}_{level}.txt: no vector {vector}")
        amplitudes.append(measure.tone_amplitude(data["time"], data[vector], FREQUENCY, WINDOW, PERIODS))
    return np.array(amplitudes)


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
