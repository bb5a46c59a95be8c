import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from varsel import measure, model, noiseparams

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "varsel.osdi"
FREQUENCY = np.linspace(1e9, 101e9, 11)
Z0 = 50.0

# a 6 dB pi pad matched to 50 ohm, and an amplifier whose ports are not
PAD_SERIES, PAD_SHUNT = 37.35, 150.48
PAD = {"11": (1 / PAD_SHUNT + 1 / PAD_SERIES, 0), "12": (-1 / PAD_SERIES, 0),
       "21": (-1 / PAD_SERIES, 0), "22": (1 / PAD_SHUNT + 1 / PAD_SERIES, 0)}
AMPLIFIER = {"11": (8e-3, 60e-15), "12": (-0.5e-3, -2e-15), "21": (-80e-3, 0), "22": (5e-3, 30e-15)}
SECOND_AMPLIFIER = {"11": (12e-3, 40e-15), "12": (-0.3e-3, 0), "21": (-60e-3, 0), "22": (3e-3, 20e-15)}

# matched amplifiers with known input noise: F = 1 + (Gu + Rn Gs^2) / Gs from 50 ohm
MATCHED = {"11": (1 / Z0, 0), "12": (0, 0), "21": (-0.2, 0), "22": (1 / Z0, 0)}
FIRST_NOISE = {"rn_ohm": 20.0, "gu_s": 2e-3}    # F = 1.5
SECOND_NOISE = {"rn_ohm": 50.0, "gu_s": 5e-3}   # F = 2.25


def stage1_card(name, entries, noise=None):
    values = {f"s1_{entry}_{part}": value for entry, (d, e) in entries.items()
              for part, value in (("d", d), ("e", e))}
    values.update({"s1_knee_hg_v": 10, "s1_knee_lg_v": 10})
    values.update({f"s1_{key}": value for key, value in (noise or {}).items()})
    return f".model {name} varsel_stage1 " + " ".join(f"{key}={value:.12g}" for key, value in values.items())


def stage2_card(name, entries, noise=None):
    values = {}
    for prefix in ("s2h", "s2l"):
        values.update({f"{prefix}_{entry}_{part}": value for entry, (d, e) in entries.items()
                       for part, value in (("d", d), ("e", e))})
        values[f"{prefix}_knee_v"] = 10
        values.update({f"{prefix}_{key}": value for key, value in (noise or {}).items()})
    return f".model {name} varsel_stage2 " + " ".join(f"{key}={value:.12g}" for key, value in values.items())


def y_matrix(entries, frequency):
    s = 2j * np.pi * frequency
    y = np.empty((frequency.size, 2, 2), dtype=complex)
    for (i, j), entry in (((0, 0), "11"), ((0, 1), "12"), ((1, 0), "21"), ((1, 1), "22")):
        d, e = entries[entry]
        y[:, i, j] = d + e * s
    return y


def run(folder, name, lines):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: make test builds it with make model")
    deck = [f"VARSEL block composition, {name}", ".control", f"pre_osdi {OSDI}", ".endc", *lines, ".end"]
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower(), result.stdout


def two_port(data):
    s = np.empty((data["frequency"].size, 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            s[:, i, j] = data[f"S_{i + 1}_{j + 1}"]
    return skrf.Network(frequency=skrf.Frequency.from_f(data["frequency"], unit="Hz"), s=s, z0=Z0)


# S-PARAMETERS: THE CASCADE IS THE ABCD PRODUCT
# One deck a network: a single sp run with ten ports took minutes.

NETWORKS = {"amplifier": ["namp p1 p2 mode 0 amplifier"], "pad": ["npad p1 p2 mode 0 pad"],
            "second": ["nsecond p1 p2 mode 0 second"],
            "amplifier_pad": ["namp p1 mid mode 0 amplifier", "npad mid p2 mode 0 pad"],
            "amplifier_second": ["namp p1 mid mode 0 amplifier", "nsecond mid p2 mode 0 second"]}


@pytest.fixture(scope="module")
def networks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("composition")
    found = {}
    for name, instances in NETWORKS.items():
        lines = [stage1_card("amplifier", AMPLIFIER), stage2_card("pad", PAD),
                 stage2_card("second", SECOND_AMPLIFIER), "vmode mode 0 1.2", *instances,
                 f"vport1 p1 0 dc 0 ac 1 portnum 1 z0 {Z0:g}", f"vport2 p2 0 dc 0 ac 0 portnum 2 z0 {Z0:g}",
                 ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                 f"sp lin {FREQUENCY.size} {FREQUENCY[0]:g} {FREQUENCY[-1]:g}",
                 f"wrdata {name}.txt S_1_1 S_1_2 S_2_1 S_2_2", ".endc"]
        run(folder, name, lines)
        data = measure.read_wrdata(folder / f"{name}.txt")
        np.testing.assert_allclose(data["frequency"], FREQUENCY, rtol=1e-9)
        found[name] = two_port(data)
    return found


def test_each_block_alone_has_its_stated_y_parameters(networks):
    for name, entries in (("amplifier", AMPLIFIER), ("pad", PAD), ("second", SECOND_AMPLIFIER)):
        assert np.abs(networks[name].s - model.s_from_y(y_matrix(entries, FREQUENCY))).max() < 1e-6
    pad = networks["pad"].s
    assert np.abs(pad[:, 0, 0]).max() < 1e-3 and 20 * np.log10(abs(pad[0, 1, 0])) == pytest.approx(-6.0, abs=0.01)


def test_cascade_of_two_blocks_is_their_abcd_product(networks):
    amplifier = networks["amplifier"]
    for following in ("pad", "second"):
        expected = skrf.Network(frequency=amplifier.frequency, a=amplifier.a @ networks[following].a, z0=Z0)
        assert np.abs(networks[f"amplifier_{following}"].s - expected.s).max() < 1e-6

    # behind the matched pad the product of S21 holds; between mismatched ports it misses by more than 1 dB
    def product_error_db(following):
        found = networks[f"amplifier_{following}"].s[:, 1, 0]
        return np.abs(20 * np.log10(np.abs(found / (amplifier.s[:, 1, 0] * networks[following].s[:, 1, 0])))).max()

    assert product_error_db("pad") < 1e-3
    assert product_error_db("second") > 1.0


# NOISE: A MATCHED CASCADE FOLLOWS FRIIS

def noise_factor(folder, name, lines):
    lines = ["vin src 0 dc 0 ac 1", f"rsource src in {Z0:g} noisy=0", f"rload out 0 {Z0:g} noisy=0",
             "vmode mode 0 1.2", *lines, ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
             "noise v(out) vin lin 1 60e9 60e9", "setplot noise1", f"wrdata {name}.txt inoise_spectrum", ".endc"]
    run(folder, name, lines)
    data = measure.read_wrdata(folder / f"{name}.txt")
    return noiseparams.factor_from_inoise(data["inoise_spectrum"][0], Z0)


def test_noise_of_a_matched_cascade_follows_friis(tmp_path):
    first = noise_factor(tmp_path, "first", [stage1_card("first", MATCHED, FIRST_NOISE), "n1 in out mode 0 first"])
    second = noise_factor(tmp_path, "second",
                          [stage2_card("second", MATCHED, SECOND_NOISE), "n2 in out mode 0 second"])
    both = noise_factor(tmp_path, "both", [stage1_card("first", MATCHED, FIRST_NOISE),
                                           stage2_card("second", MATCHED, SECOND_NOISE),
                                           "n1 in mid mode 0 first", "n2 mid out mode 0 second"])
    assert first == pytest.approx(1.5, rel=1e-5)
    assert second == pytest.approx(2.25, rel=1e-5)
    # S21 of each block is 5, so the first block's available gain is 25
    assert both == pytest.approx(first + (second - 1) / 25, rel=1e-5)
    assert both != pytest.approx(second + (first - 1) / 25, rel=1e-3)
