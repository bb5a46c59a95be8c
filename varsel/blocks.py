import re
from dataclasses import dataclass

import numpy as np
import skrf

from varsel import measure, noiseparams
from varsel.arm import FREQUENCY, PERIODS, ROOT, STEP, STOP, WINDOW, control, fixture

TOP = ROOT / "cells" / "varsel.sp"

# The arm is cut at stage 1's base (in1) and at the interstage (c2). The
# instances named here keep the arm's node; the other side gets a node of its
# own, so each block sees the bias, supply and estimates of the whole arm.
CUTS = (("xlin", "in1", "swo"), ("xlna2", "c2", "s2in"))
PINS = ("swo", "in1", "c2", "s2in")
BLOCK_F = 1e-6  # DC block of a port at a biased node, de-embedded afterwards


class CutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Block:
    name: str
    ports: tuple   # input node, output node
    blocked: tuple  # whether each port sits at a biased node


SWITCH = Block("switch", ("ant", "swo"), (False, False))
STAGE1 = Block("stage1", ("in1", "c2"), (True, True))
STAGE2 = Block("stage2", ("s2in", "rfout"), (False, False))
BLOCKS = (SWITCH, STAGE1, STAGE2)
# (CTL, MODE) of each state: receive in either mode, transmit in high gain as the arm has it
STATES = {"hg": (False, True), "lg": (False, False), "tx": (True, True)}


# THE CUT

def cut(text=None):
    """The arm's top cell as varsel_blocks, with the two cuts as pins of their own."""
    text = TOP.read_text() if text is None else text
    lines = text.splitlines()
    header = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+varsel\s", line, re.I)]
    ends = [i for i, line in enumerate(lines) if re.match(r"\.ends\s+varsel\s*$", line, re.I)]
    if len(header) != 1 or len(ends) != 1:
        raise CutError("the top cell must hold exactly one .subckt varsel and one .ends varsel")
    lines[header[0]] = lines[header[0]].replace("varsel", "varsel_blocks", 1) + " " + " ".join(PINS)
    lines[ends[0]] = ".ends varsel_blocks"
    for instance, node, new in CUTS:
        found = [i for i, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(found) != 1:
            raise CutError(f"instance {instance} appears {len(found)} times in the top cell")
        fields = lines[found[0]].split()
        if node not in fields[1:]:
            raise CutError(f"instance {instance} does not reach node {node}")
        fields[fields.index(node, 1)] = new
        lines[found[0]] = " ".join(fields)
    return "\n".join(lines) + "\n"


def circuit(header, netlist, folder):
    (folder / "varsel_blocks.sp").write_text(cut())
    return [f".include {header}", f".include {netlist}", f".include {folder / 'varsel_blocks.sp'}",
            f".include {ROOT / 'cells' / 'varsel_estimates.sp'}",
            "xdut ant rfout ctl mode iref vcc 0 " + " ".join(PINS) + " varsel_blocks"]


def controls(state, vlogic):
    ctl, mode = STATES[state]
    return [f"alter vctl dc={vlogic if ctl else 0}", f"alter vmode dc={vlogic if mode else 0}"]


def nodes():
    """Every node of the cut with the block it belongs to, in port order."""
    return [(block, node, blocked) for block in BLOCKS for node, blocked in zip(block.ports, block.blocked)]


# S-PARAMETERS OF THE THREE BLOCKS AT ONCE
# Six ports, one at each side of each block; a block's two-port is read with
# the others' ports as their 50 ohm terminations.

def sp_deck(header, netlist, folder, vlogic):
    lines = ["VARSEL blocks, S-parameters from 1 to 110 GHz, three states",
             *fixture("hg", vlogic, "none")]
    for number, (_, node, blocked) in enumerate(nodes(), 1):
        pin = f"p{number}" if blocked else node
        lines.append(f"vport{number} {pin} 0 dc 0 ac {1 if number == 1 else 0} portnum {number} z0 50")
        if blocked:
            lines.append(f"cport{number} {pin} {node} {BLOCK_F:g}")
    lines += circuit(header, netlist, folder)
    sweep = []
    names = " ".join(f"S_{i}_{j}" for i in range(1, 7) for j in range(1, 7))
    for state in STATES:
        sweep += [*controls(state, vlogic), "sp lin 219 1e9 110e9", f"wrdata blocks_sp_{state}.txt {names}"]
    return lines + control(sweep)


# NOISE AT SEVERAL SOURCE ADMITTANCES
# A noiseless tuner drives the block's input and a noiseless 50 ohm loads its
# output; every other cut node is closed in a noiseless 50 ohm.

def noise_deck(header, netlist, folder, vlogic, block, state):
    tuners = noiseparams.tuners(FREQUENCY)
    source, load = block.ports
    lines = [f"VARSEL {block.name} noise at 60 GHz from {len(tuners)} source admittances, {state}",
             *fixture("hg", vlogic, "none"),
             "vin src 0 dc 0 ac 1", "rtune src t1 50 noisy=0", "ltune t1 t2 1p", f"ctune t2 {source} 1p"]
    if not block.blocked[0]:
        # the tuner's capacitor leaves an input such as the interstage with no DC path
        lines.append(f"rhold {source} 0 1meg noisy=0")
    for number, (other, node, blocked) in enumerate(nodes(), 1):
        if node == source:
            continue
        pin = node
        if blocked:
            lines.append(f"cterm{number} {node} q{number} {BLOCK_F:g}")
            pin = f"q{number}"
        lines.append(f"rterm{number} {pin} 0 50 noisy=0")
    lines += circuit(header, netlist, folder)
    output = f"q{[node for _, node, _ in nodes()].index(load) + 1}" if block.blocked[1] else load
    run = ["set sqrnoise", *controls(state, vlogic)]
    for number, tuner in enumerate(tuners, 1):
        run += [f"alter rtune {tuner.r_ohm:.9g}", f"alter ltune {tuner.l_h:.9g}", f"alter ctune {tuner.c_f:.9g}",
                f"noise v({output}) vin lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"setplot noise{number}",
                f"wrdata {block.name}_{state}_noise_{number}.txt inoise_spectrum onoise_spectrum"]
    return lines + control(run)


# TONE WITH THE NEXT BLOCK AS THE LOAD

def tone_deck(header, netlist, folder, vlogic, block, state, levels):
    """A 60 GHz tone from 50 ohm into the block's input at each level, the rest of the arm after it as its load.

    Each cut after the block is joined again by a 0 V source, so the block
    drives the next block's own input, whose admittance moves with the swing as
    the transistors' does, and RFOUT sees 50 ohm. The cut nodes before the
    block close in 50 ohm.
    """
    source = block.ports[0]
    position = BLOCKS.index(block)
    lines = [f"VARSEL {block.name} 60 GHz tone at {len(levels)} levels, {state}",
             *fixture(state, vlogic, "none"), ".param amp=1m", "vin src 0 sin(0 {amp} 60e9)"]
    if block.blocked[0]:
        lines += ["rsource src s1 50", f"csource s1 {source} {BLOCK_F:g}"]
    else:
        lines.append(f"rsource src {source} 50")
    for number, (owner, node, blocked) in enumerate(nodes(), 1):
        if BLOCKS.index(owner) >= position:
            continue
        if blocked:
            lines += [f"cterm{number} {node} q{number} {BLOCK_F:g}", f"rterm{number} q{number} 0 50"]
        else:
            lines.append(f"rterm{number} {node} 0 50")
    for earlier, later in zip(BLOCKS[position:], BLOCKS[position + 1:]):
        lines.append(f"vjoin_{later.name} {earlier.ports[1]} {later.ports[0]} dc 0")
    lines.append(f"rload {BLOCKS[-1].ports[1]} 0 50")
    lines += circuit(header, netlist, folder)
    loop = [f"foreach level {' '.join(str(level) for level in levels)}",
            "  let amplitude = sqrt(8*50*1e-3*10^($level/10))",
            "  alterparam amp = $&amplitude",
            "  reset",
            f"  tran {STEP:g} {STOP:g} 0 {STEP:g}",
            f"  wrdata {block.name}_tone_{state}_{{$level}}.txt v({source}) v({block.ports[1]}) i(vsup) v(iref)",
            "  destroy all",
            "end"]
    return lines + [".option method=trap"] + control(loop)


# READING

def six_port(folder, state, prefix=""):
    data = measure.read_wrdata(folder / f"{prefix}blocks_sp_{state}.txt")
    frequency = data["frequency"]
    s = np.empty((frequency.size, 6, 6), dtype=complex)
    for i in range(6):
        for j in range(6):
            name = f"S_{i + 1}_{j + 1}"
            if name not in data:
                raise measure.MeasureError(f"{prefix}blocks_sp_{state}.txt: no vector {name}")
            s[:, i, j] = data[name]
    return frequency, s


def _series(impedance):
    abcd = np.zeros((impedance.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = impedance
    return abcd


def block_network(folder, block, state, prefix="", blocked=True):
    """A block's two-port from a six-port run, with the DC blocks of its ports taken out where it has them."""
    frequency, s = six_port(folder, state, prefix)
    first = 2 * BLOCKS.index(block)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           s=s[:, first:first + 2, first:first + 2], z0=50)
    blocking = _series(1 / (2j * np.pi * frequency * BLOCK_F))
    abcd = network.a
    if blocked and block.blocked[0]:
        abcd = np.linalg.solve(blocking, abcd)
    if blocked and block.blocked[1]:
        abcd = abcd @ np.linalg.inv(blocking)
    return skrf.Network(frequency=network.frequency, a=abcd, z0=50)


def noise_parameters(folder, stem):
    """Noise parameters at 60 GHz from the tuner runs STEM_1.txt, STEM_2.txt and on."""
    tuners = noiseparams.tuners(FREQUENCY)
    admittances, factors = [], []
    for number, tuner in enumerate(tuners, 1):
        data = measure.read_wrdata(folder / f"{stem}_{number}.txt")
        if data["frequency"].size != 1 or abs(data["frequency"][0] - FREQUENCY) > 1:
            raise measure.MeasureError(f"{stem}_{number}.txt: expected one point at 60 GHz")
        impedance = tuner.impedance(FREQUENCY)
        admittances.append(1 / impedance)
        factors.append(noiseparams.factor_from_inoise(data["inoise_spectrum"][0], impedance.real))
    return noiseparams.fit(admittances, factors)


def tone_gain(folder, block, state, levels):
    """Input node amplitude and output over input at each level, from the block's tone run."""
    source, load = block.ports
    inputs, gains = [], []
    for level in levels:
        name = f"{block.name}_tone_{state}_{level}.txt"
        data = measure.read_wrdata(folder / name)
        for node in (source, load):
            if f"v({node})" not in data:
                raise measure.MeasureError(f"{name}: no vector v({node})")
        amplitude = [measure.tone_amplitude(data["time"], data[f"v({node})"], FREQUENCY, WINDOW, PERIODS)
                     for node in (source, load)]
        inputs.append(amplitude[0])
        gains.append(amplitude[1] / amplitude[0])
    return np.array(inputs), np.array(gains)


def tone_supply(folder, block, state, level):
    """Supply current and IREF voltage over the DFT window at one level of a tone run."""
    data = measure.read_wrdata(folder / f"{block.name}_tone_{state}_{level}.txt")
    inside = (data["time"] >= WINDOW) & (data["time"] <= WINDOW + PERIODS / FREQUENCY)
    return -float(np.mean(data["i(vsup)"][inside])), float(np.mean(data["v(iref)"][inside]))
