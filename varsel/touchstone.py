import math
import sys
from pathlib import Path

import numpy as np
import skrf

from varsel import measure, noiseparams, runs

CONFIG = "signoff/varsel.toml"
NOISE_CONFIG = "sweeps/varsel_sweeps.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MODES = {"hg": "high gain", "lg": "low gain"}
OUT = runs.ROOT / "build" / "touchstone"
Z0 = 50.0
FREQUENCY = 60e9
READ_BACK_TOLERANCE = 1e-6  # relative, scikit-rf's reading of the noise block against what was written


def sp_run(corner):
    return runs.Run(CONFIG, "sp", corner, f"build/signoff/touchstone_{corner}")


def noise_run(corner):
    return runs.Run(NOISE_CONFIG, "noise_params", corner, f"build/signoff/touchstone_noise_{corner}")


def read_sp(path):
    """Two-port network from a wrdata file of S_1_1, S_2_1, S_1_2 and S_2_2."""
    data = measure.read_wrdata(path)
    try:
        terms = [data[name] for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2")]
    except KeyError as missing:
        raise measure.MeasureError(f"{path}: no vector {missing}") from None
    return measure.two_port(data["frequency"], *terms, z0=Z0)


# NOISE BLOCK

def noise_lines(frequency, parameters, z0=Z0):
    """Touchstone 1.0 noise rows: GHz, NFmin in dB, |Gamma_opt|, its angle in degrees, Rn / z0."""
    lines = [f"! NOISE PARAMETERS: GHz, NFmin dB, |Gamma_opt|, angle of Gamma_opt deg, Rn / {z0:g} ohm"]
    for point, values in zip(frequency, parameters):
        gamma = values.gamma_opt(z0)
        row = (point / 1e9, values.nfmin_db, abs(gamma), math.degrees(np.angle(gamma)), values.rn_ohm / z0)
        lines.append(" ".join(f"{number:.10g}" for number in row))
    return lines


def check_nfmin(sources, parameters):
    """NFmin and the noise figure from 50 ohm at 60 GHz, in dB.

    NFmin above the noise figure of the match at any point is refused: the
    least noise figure over all sources cannot exceed that of one of them, so
    such a fit does not describe its own data.
    """
    for index, (point, values) in enumerate(zip(sources.frequency, parameters)):
        match = 10 * math.log10(sources.factors[sources.matched(point), index])
        if values.nfmin_db > match:
            raise measure.MeasureError(
                f"NFmin {values.nfmin_db:.4f} dB at {point / 1e9:.6g} GHz exceeds the "
                f"{match:.4f} dB from {Z0:g} ohm")
    index = sources.point(FREQUENCY)
    return parameters[index].nfmin_db, 10 * math.log10(sources.factors[sources.matched(FREQUENCY), index])


# FILES

def write(network, path, comments, noise=None):
    """Touchstone 1.0 in GHz, real and imaginary, with a '!' line for each comment.

    noise, as (frequency, NoiseParameters of each point), follows the
    S-parameters. A reader finds it where the frequency falls, so it must start
    below the last S-parameter frequency.
    """
    path = Path(path)
    if path.suffix != ".s2p":
        raise measure.MeasureError(f"{path}: a two-port Touchstone file must end in .s2p")
    if noise is not None:
        frequency, parameters = noise
        frequency = np.asarray(frequency, dtype=float)
        if frequency.ndim != 1 or frequency.size == 0 or frequency.size != len(parameters):
            raise measure.MeasureError("the noise block needs one set of noise parameters at each frequency")
        if np.any(np.diff(frequency) <= 0):
            raise measure.MeasureError("the noise block's frequency must rise")
        if frequency[0] >= network.f[-1]:
            raise measure.MeasureError(
                f"the noise block starts at {frequency[0]:.6g} Hz, not below the last S-parameter "
                f"frequency {network.f[-1]:.6g} Hz, so a reader would take it for S-parameters")
    network = network.copy()
    network.frequency.unit = "GHz"
    network.comments = "\n".join(f" {line}" for line in comments)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(str(path.with_suffix("")), form="ri", skrf_comment=True)
    if noise is not None:
        with path.open("a") as file:
            file.write("\n".join(noise_lines(frequency, parameters)) + "\n")
    return path


def read_back(path, frequency):
    """The file as scikit-rf reads it: S21 in dB, and NoiseParameters at frequency."""
    back = skrf.Network(str(path))
    if not back.noisy:
        raise measure.MeasureError(f"{path}: scikit-rf finds no noise parameters")
    offset = np.abs(back.f - frequency)
    index = int(np.argmin(offset))
    if offset[index] > measure.FREQUENCY_TOLERANCE * frequency:
        raise measure.MeasureError(f"{path}: {frequency:.9g} Hz is not a point of the S-parameters")

    # scikit-rf interpolates the noise onto the S-parameter points, NaN outside
    # the noise block, so the one point is cut out first
    point = back[index:index + 1]
    values = noiseparams.NoiseParameters(float(point.nfmin[0]), float(point.rn[0]), complex(point.y_opt[0]))
    return measure.s21_db_at(back, frequency), values


def check_read_back(path, written, read):
    """Refuse a file whose noise parameters scikit-rf reads otherwise than they were written."""
    pairs = (("NFmin", written.fmin, read.fmin), ("Rn", written.rn_ohm, read.rn_ohm),
             ("Yopt", written.yopt_s, read.yopt_s))
    for name, expected, found in pairs:
        if abs(found - expected) > READ_BACK_TOLERANCE * abs(expected):
            raise measure.MeasureError(f"{path}: scikit-rf reads {name} {found:.6g}, written {expected:.6g}")


def comments(mode, corner, source, noise):
    count = len(noiseparams.SOURCE_REFLECTIONS)
    return [
        f"VARSEL receive arm, {MODES[mode]}, corner {corner}, 50 ohm ports (1 antenna, 2 RF output)",
        f"Netlist: {source.netlist}, parasitic estimates of cells/varsel_estimates.sp",
        f"Simulated by: {source.command}",
        f"Noise parameters simulated by: {noise.command}",
        f"Noise parameters fitted at each frequency to the noise from {count} source impedances, "
        "T0 = 290 K, Rn normalised to 50 ohm",
        f"Written by make touchstone (varsel/touchstone.py) from sp_{mode}.txt and "
        f"noise_{mode}_1.txt to noise_{mode}_{count}.txt on {max(source.day, noise.day)}",
    ]


def main(argv=None):
    corners = argv if argv else list(CORNERS)
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise SystemExit(f"touchstone: unknown corner {', '.join(unknown)}")

    runs.simulate_all([sp_run(corner) for corner in corners] + [noise_run(corner) for corner in corners])
    for corner in corners:
        run, noise = sp_run(corner), noise_run(corner)
        source, noise_source = runs.provenance(run), runs.provenance(noise)
        for mode in MODES:
            network = read_sp(run.folder / f"sp_{mode}.txt")
            sources = noiseparams.read_sources(noise.folder, mode)
            parameters = sources.fit()
            path = OUT / f"varsel_{mode}_{corner}.s2p"
            name = path.relative_to(runs.ROOT)
            _, match = check_nfmin(sources, parameters)
            write(network, path, comments(mode, corner, source, noise_source), (sources.frequency, parameters))

            gain, read = read_back(path, FREQUENCY)
            check_read_back(name, parameters[sources.point(FREQUENCY)], read)
            gamma = read.gamma_opt()
            print(f"{name}: S21 at 60 GHz {gain:.2f} dB, NFmin {read.nfmin_db:.2f} dB "
                  f"(|Gamma_opt| {abs(gamma):.3f} at {math.degrees(np.angle(gamma)):.0f} deg, "
                  f"Rn {read.rn_ohm:.1f} ohm), NF from 50 ohm {match:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
