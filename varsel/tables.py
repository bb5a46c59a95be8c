import csv
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from varsel import kit, noiseparams
from varsel.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
PLOTS = ROOT / "doc" / "plots"

BOLTZMANN = noiseparams.BOLTZMANN
T0 = noiseparams.T0
F_RF = 60e9
OMEGA = 2 * np.pi * F_RF

CORNERS = ("tt", "ss_hot", "ff_cold")
WORKERS = 2

# NMOS SWEEP
MOS_LENGTH = 0.13e-6
MOS_FINGERS = 7
FINGER_WIDTHS = (1e-6, 2e-6, 3e-6)
PLANNED_FINGER = 2e-6
PLANNED_WIDTH = 225e-6
GATE_RESISTOR = 100e3
VGS_STEP = 0.05
VGS_MAX = 1.3
VDS_SAT = 0.6
GMID_STEP = 0.01
RON_PLOT_FROM = 0.7  # V, below it Re(Z) at 60 GHz is set by Coff and its loss

# NPN SWEEP
NX_VALUES = (1, 2, 5, 10)
VCE = 1.0
IC_PER_UNIT = np.array([0.02, 0.03, 0.05, 0.08, 0.12, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0]) * 1e-3
IC_DESIGN = 0.25e-3  # A per unit, must be in IC_PER_UNIT
VB_SEARCH = (0.6, 1.1, 0.005)  # start, stop, step in V
IC_TOLERANCE = 0.03
FT_FREQUENCIES = tuple(np.arange(1, 41) * 1e9)
FT_SPOT = 20e9
FT_FIT_FLOOR = 2.0

# Source impedances for the noise fit, in units of 400 ohm / Nx, which puts
# them around the optimum of every device in the sweep.
SOURCE_GRID = np.array([r + 1j * x for r in (0.3, 1.0, 3.0) for x in (-1.0, 0.0, 1.0, 2.0)])
SOURCE_SCALE = 400.0
SERIES_MARGIN = 5.0  # ohm, least reactance of either series element
OPTIMUM_TOLERANCE = 0.01  # dB


# EXTRACTION

def switch_figures(admittance, width):
    """Ron*W in ohm*mm and C/W in fF/um from the drain admittance at 60 GHz."""
    admittance = np.asarray(admittance, dtype=complex)
    ronw = np.real(1 / admittance) * width * 1e3
    c_per_um = np.imag(admittance) / OMEGA / (width * 1e6) * 1e15
    return ronw, c_per_um


def gm_over_id(vgs, drain_current):
    vgs = np.asarray(vgs, dtype=float)
    drain_current = np.asarray(drain_current, dtype=float)
    if np.any(drain_current <= 0):
        raise ValueError("drain current must be positive for gm/ID")
    return np.gradient(np.log(drain_current), vgs)


def ft_fit(frequency, h21, floor=FT_FIT_FLOOR):
    """fT from a single-pole fit, 1/|h21|^2 = 1/beta0^2 + (f/fT)^2.

    Only points with |h21| at or above floor are fitted. Closer to unity the
    feed-through of Cbc flattens |h21| and the single pole no longer holds.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(h21))
    kept = magnitude >= floor
    if np.count_nonzero(kept) < 3:
        raise ValueError(f"fewer than three points with |h21| >= {floor:g}, no fT")
    top = np.flatnonzero(kept)[-1]
    slope, _ = np.polyfit(frequency[kept] ** 2, 1 / magnitude[kept] ** 2, 1)
    if slope * frequency[top] ** 2 < 0.5 / magnitude[top] ** 2:
        raise ValueError("|h21| does not fall at 20 dB a decade, no fT")
    return 1 / np.sqrt(slope)


def ft_spot(frequency, h21):
    return frequency * np.abs(h21)


def noise_factor(inoise, source_resistance):
    """Noise factor from the input-referred noise of a noiseless source resistor, in V/sqrt(Hz)."""
    return 1 + np.asarray(inoise) ** 2 / (4 * BOLTZMANN * T0 * np.asarray(source_resistance))


def fit_noise_parameters(source_impedance, factor, rtol=1e-4):
    """Noise parameters from five or more source impedances, refused above a residual of rtol in F."""
    ys = 1 / np.asarray(source_impedance, dtype=complex)
    factor = np.asarray(factor, dtype=float)
    if len(ys) < 5 or len(ys) != len(factor):
        raise ValueError("the noise fit needs at least five source impedances, one F each")
    try:
        parameters = noiseparams.fit(ys, factor)
    except MeasureError as error:
        raise ValueError(str(error)) from None
    residual = np.max(np.abs(parameters.factor(ys) - factor) / factor)
    if residual > rtol:
        raise ValueError(f"noise fit residual {residual:.2e} of F, the data are not a two-port")
    return parameters


def series_elements(reactance):
    """Ideal series L and C that give the reactance at 60 GHz.

    Neither element is allowed to become a near short (a 1 F or 1 aH part),
    because such parts wreck the conditioning of the noise solve and leave
    residuals near 1% in F.
    """
    capacitive = max(-reactance, 0.0) + SERIES_MARGIN
    return (reactance + capacitive) / OMEGA, 1 / (OMEGA * capacitive)


def extremum(x, y, kind):
    """Location and value of the peak (kind 'max') or dip ('min') of y(x), x on a log grid.

    A parabola in log x through the best point and its neighbours refines it.
    An extremum on the edge of the sweep raises, because the sweep missed it.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    sign = 1 if kind == "max" else -1
    best = int(np.argmax(sign * y))
    if best in (0, len(x) - 1):
        raise ValueError(f"the {kind} lies on the edge of the sweep at x = {x[best]:.3g}")
    u = np.log(x[best - 1:best + 2])
    a, b, c = np.polyfit(u, y[best - 1:best + 2], 2)
    vertex = -b / (2 * a)
    return float(np.exp(vertex)), float(np.polyval([a, b, c], vertex))


# NMOS BENCH

def vgs_points(vlogic_levels):
    grid = np.round(np.arange(0, VGS_MAX + VGS_STEP / 2, VGS_STEP), 4)
    return np.unique(np.concatenate([grid, np.round(vlogic_levels, 4)]))


def mos_instance(name, drain, gate, width):
    j = kit.mos_junctions(width, MOS_FINGERS)
    return (f"{name} {drain} {gate} 0 0 sg13_lv_nmos w={width * 1e6:.4g}u l={MOS_LENGTH * 1e6:.4g}u "
            f"ng={MOS_FINGERS} as={j['as']:.6e} ad={j['ad']:.6e} ps={j['ps']:.6e} pd={j['pd']:.6e}")


def nmos_deck(corner, vgs_values):
    lines = [f"sg13_lv_nmos switch tables at {corner}", kit.header(corner)]

    lines.append("* RON AND COFF, DRAIN AND SOURCE AT 0 V, GATE BEHIND THE RESISTOR")
    lines.append("vg g 0 dc 0")
    for k, width in enumerate(FINGER_WIDTHS):
        lines += [
            f"rg{k} g g{k} {GATE_RESISTOR:g}",
            f"vd{k} d{k} 0 dc 0 ac 1",
            mos_instance(f"xm{k}", f"d{k}", f"g{k}", width * MOS_FINGERS),
        ]

    lines.append("* GM/ID IN SATURATION")
    lines.append("vgs gs 0 dc 0")
    for k, width in enumerate(FINGER_WIDTHS):
        lines += [
            f"vds{k} ds{k} 0 dc {VDS_SAT:g}",
            mos_instance(f"xs{k}", f"ds{k}", "gs", width * MOS_FINGERS),
        ]

    lines += [".control", "set wr_singlescale", "set appendwrite"]
    vectors = []
    for k in range(len(FINGER_WIDTHS)):
        vectors += [f"yr{k}", f"yi{k}"]
    for vgs in vgs_values:
        lines += [f"alter vg dc = {vgs:.4f}", f"ac lin 1 {F_RF:g} {F_RF:g}"]
        for k in range(len(FINGER_WIDTHS)):
            lines += [f"let y{k} = -i(vd{k})", f"let yr{k} = real(y{k})", f"let yi{k} = imag(y{k})"]
        lines += [f"wrdata nmos_ac.dat {' '.join(vectors)}", "destroy all"]
    lines.append(f"dc vgs 0 {VGS_MAX:g} {GMID_STEP:g}")
    for k in range(len(FINGER_WIDTHS)):
        lines.append(f"let id{k} = -i(vds{k})")
    currents = " ".join(f"id{k}" for k in range(len(FINGER_WIDTHS)))
    lines += [f"wrdata nmos_dc.dat {currents}", ".endc", ".end", ""]
    return "\n".join(lines)


def nmos_table(corner):
    folder = TABLES / "run" / f"nmos_{corner}"
    vgs_values = vgs_points([c.vlogic for c in kit.CORNERS.values()])
    kit.run(nmos_deck(corner, vgs_values), folder, outputs=["nmos_ac.dat", "nmos_dc.dat"])

    count = len(FINGER_WIDTHS)
    ac = kit.read_data(folder / "nmos_ac.dat", 1 + 2 * count, rows=len(vgs_values))
    gmid_vgs = np.round(np.arange(0, VGS_MAX + GMID_STEP / 2, GMID_STEP), 4)
    dc = kit.read_data(folder / "nmos_dc.dat", 1 + count, rows=len(gmid_vgs))
    if not np.allclose(dc[:, 0], gmid_vgs, atol=1e-6):
        raise kit.SimulationError(f"{folder}/nmos_dc.dat: unexpected Vgs sweep")

    vlogic = kit.corner(corner).vlogic
    off = int(np.argmin(np.abs(vgs_values)))
    on = int(np.argmin(np.abs(vgs_values - vlogic)))
    ron_rows, off_rows, gmid_rows = [], [], []
    for k, finger in enumerate(FINGER_WIDTHS):
        width = finger * MOS_FINGERS
        admittance = ac[:, 1 + 2 * k] + 1j * ac[:, 2 + 2 * k]
        ronw, c_per_um = switch_figures(admittance, width)
        coff = c_per_um[off]
        for vgs, value in zip(vgs_values, ronw):
            ron_rows.append([corner, round(finger * 1e6, 6), round(width * 1e6, 6), vgs, value, value * coff])
        off_rows.append([corner, round(finger * 1e6, 6), round(width * 1e6, 6), coff, vlogic, ronw[on], ronw[on] * coff])

        current = dc[:, 1 + k]
        for vgs, density, ratio in zip(gmid_vgs, current / (width * 1e6) * 1e6, gm_over_id(gmid_vgs, current)):
            gmid_rows.append([corner, round(finger * 1e6, 6), vgs, density, ratio])
    return ron_rows, off_rows, gmid_rows


# NPN BENCH

# The bias is a base voltage behind an ideal 1 mH choke. Every npn13G2
# thermal node gets a nodeset at zero rise, because above about 60 C the
# first Newton step of the self-heating network otherwise goes to NaN and
# ngspice falls back to gmin stepping.

def npn_bias_deck(corner, nx):
    return "\n".join([
        f"npn13G2 Nx={nx} bias search at {corner}", kit.header(corner),
        f"vc c 0 dc {VCE:g}", "vb bb 0 dc 0", "lb bb b 1m", f"xq c b 0 0 npn13G2 Nx={nx}",
        ".nodeset v(xq.t)=0",
        ".control", "set wr_singlescale",
        f"dc vb {VB_SEARCH[0]:g} {VB_SEARCH[1]:g} {VB_SEARCH[2]:g}",
        "let ic = -i(vc)", "wrdata npn_bias.dat ic",
        ".endc", ".end", "",
    ])


def source_impedances(nx):
    return SOURCE_GRID * SOURCE_SCALE / nx


def npn_deck(corner, nx, base_voltages, sources):
    lines = [f"npn13G2 Nx={nx} fT and noise tables at {corner}", kit.header(corner)]

    lines += [
        "* H21, COLLECTOR AT AC GROUND",
        f"vca ca 0 dc {VCE:g}",
        "vba bba 0 dc 0",
        "lba bba ba 1m",
        "iba 0 ba dc 0 ac 1",
        f"xqa ca ba 0 0 npn13G2 Nx={nx}",
    ]

    # The load is noiseless and F does not depend on it, so its value only
    # sets the gain that ngspice divides out.
    lines += [
        "* NOISE, SOURCE IS A NOISELESS R WITH IDEAL SERIES L AND C",
        f"vcb vcb 0 dc {VCE:g}",
        "lcb vcb cb 1m",
        "cob cb out 1u",
        "rload out 0 50 noisy=0",
        "vbb bbb 0 dc 0",
        "lbb bbb bb 1m",
        "vs in 0 dc 0 ac 1",
        "rs in n1 50 noisy=0",
        "ls n1 n2 1p",
        "cs n2 bb 1p",
        f"xqb cb bb 0 0 npn13G2 Nx={nx}",
        ".nodeset v(xqa.t)=0 v(xqb.t)=0",
    ]

    lines += [".control", "set wr_singlescale", "set appendwrite"]
    realised = []
    for z in sources:
        inductance, capacitance = series_elements(z.imag)
        realised.append((z.real, float(f"{inductance:.9e}"), float(f"{capacitance:.9e}")))
    frequencies = np.asarray(FT_FREQUENCIES)
    if not np.allclose(np.diff(frequencies), frequencies[1] - frequencies[0]):
        raise ValueError("FT_FREQUENCIES must be evenly spaced")

    for voltage in base_voltages:
        lines += [
            f"alter vba dc = {voltage:.6f}",
            f"alter vbb dc = {voltage:.6f}",
            "op",
            "let ica = -i(vca)",
            "let icb = -i(vcb)",
            "let vbe = v(ba)",
            "let rise = v(xqa.t)",
            "wrdata npn_op.dat ica icb vbe rise",
            "destroy all",
            f"ac lin {len(frequencies)} {frequencies[0]:g} {frequencies[-1]:g}",
            "let h21 = -i(vca)",
            "let hr = real(h21)",
            "let hi = imag(h21)",
            "wrdata npn_h21.dat hr hi",
            "destroy all",
        ]
        for resistance, inductance, capacitance in realised:
            lines += [
                f"alter rs = {resistance:.9e}",
                f"alter ls = {inductance:.9e}",
                f"alter cs = {capacitance:.9e}",
                f"noise v(out) vs lin 1 {F_RF:g} {F_RF:g}",
                "wrdata npn_noise.dat inoise_spectrum",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    impedance = np.array([r + 1j * (OMEGA * l - 1 / (OMEGA * c)) for r, l, c in realised])
    return "\n".join(lines), impedance


def base_voltages_for(corner, nx, folder):
    kit.run(npn_bias_deck(corner, nx), folder, name="bias", outputs=["npn_bias.dat"])
    start, stop, step = VB_SEARCH
    points = int(round((stop - start) / step)) + 1
    search = kit.read_data(folder / "npn_bias.dat", 2, rows=points)
    voltage, collector = search[:, 0], search[:, 1]
    if np.any(collector <= 0) or np.any(np.diff(collector) <= 0):
        raise kit.SimulationError(f"{folder}: Ic does not rise with Vbe")
    targets = IC_PER_UNIT * nx
    if targets[0] < collector[0] or targets[-1] > collector[-1]:
        raise kit.SimulationError(f"{folder}: the Vbe search covers {collector[0]:.3g} to {collector[-1]:.3g} A only")
    return np.interp(np.log(targets), np.log(collector), voltage)


def check_optimum(corner, nx, voltage, parameters, folder):
    """Simulate F with the source at the fitted Zopt, which must give NFmin."""
    folder = Path(folder)
    deck, impedance = npn_deck(corner, nx, [voltage], [parameters.zopt])
    kit.run(deck, folder, name="optimum", outputs=["npn_op.dat", "npn_h21.dat", "npn_noise.dat"])
    inoise = kit.read_data(folder / "npn_noise.dat", 2, rows=1)[:, 1]
    nf = 10 * np.log10(noise_factor(inoise, impedance.real)[0])
    if abs(nf - parameters.nfmin_db) > OPTIMUM_TOLERANCE:
        raise kit.SimulationError(
            f"{folder}: NF at the fitted Zopt is {nf:.3f} dB against NFmin {parameters.nfmin_db:.3f} dB")


def npn_table(corner, nx):
    folder = TABLES / "run" / f"npn_{corner}_nx{nx}"
    base = base_voltages_for(corner, nx, folder)
    deck, impedance = npn_deck(corner, nx, base, source_impedances(nx))
    kit.run(deck, folder, outputs=["npn_op.dat", "npn_h21.dat", "npn_noise.dat"])

    points = len(base)
    op = kit.read_data(folder / "npn_op.dat", 5, rows=points)
    h21 = kit.read_data(folder / "npn_h21.dat", 3, rows=points * len(FT_FREQUENCIES))
    noise = kit.read_data(folder / "npn_noise.dat", 2, rows=points * len(impedance))

    targets = IC_PER_UNIT * nx
    for name, column in (("h21 bench", 1), ("noise bench", 2)):
        error = np.abs(op[:, column] / targets - 1)
        if np.any(error > IC_TOLERANCE):
            raise kit.SimulationError(f"{folder}: {name} Ic off target by {error.max():.1%}")

    rows = []
    spot = int(np.argmin(np.abs(np.asarray(FT_FREQUENCIES) - FT_SPOT)))
    design = int(np.argmin(np.abs(IC_PER_UNIT - IC_DESIGN)))
    for i in range(points):
        block = h21[i * len(FT_FREQUENCIES):(i + 1) * len(FT_FREQUENCIES)]
        gain = block[:, 1] + 1j * block[:, 2]
        ft = ft_fit(block[:, 0], gain)
        ft_at_spot = ft_spot(block[spot, 0], gain[spot])

        inoise = noise[i * len(impedance):(i + 1) * len(impedance), 1]
        parameters = fit_noise_parameters(impedance, noise_factor(inoise, impedance.real))
        if i == design:
            check_optimum(corner, nx, base[i], parameters, folder / "optimum")
        rows.append([
            corner, nx, op[i, 2] / nx * 1e3, op[i, 2] * 1e3, op[i, 3], op[i, 4], ft / 1e9, ft_at_spot / 1e9,
            parameters.nfmin_db, parameters.rn_ohm, parameters.zopt.real, parameters.zopt.imag,
        ])
    return rows


# OUTPUT

NMOS_RON_HEADER = ["corner", "finger_width_um", "width_um", "vgs_v", "ronw_ohm_mm", "ron_coff_ps"]
NMOS_OFF_HEADER = ["corner", "finger_width_um", "width_um", "coff_ff_per_um", "vlogic_v", "ronw_ohm_mm", "ron_coff_ps"]
NMOS_GMID_HEADER = ["corner", "finger_width_um", "vgs_v", "id_per_w_ua_per_um", "gm_over_id_per_v"]
NPN_HEADER = ["corner", "nx", "ic_per_unit_ma", "ic_ma", "vbe_v", "self_heating_k", "ft_ghz", "ft_spot_ghz",
              "nfmin_db", "rn_ohm", "ropt_ohm", "xopt_ohm"]
SUMMARY_HEADER = ["quantity", "corner", "device", "value", "unit"]


def write_csv(name, header, rows):
    TABLES.mkdir(parents=True, exist_ok=True)
    with open(TABLES / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{v:.6g}" if isinstance(v, float) else v for v in row])


def column(rows, header, name):
    index = header.index(name)
    return np.array([row[index] for row in rows], dtype=float)


def select(rows, header, **match):
    keys = [(header.index(k), v) for k, v in match.items()]
    return [row for row in rows if all(row[i] == v for i, v in keys)]


def summary(off_rows, npn_rows):
    planned = round(PLANNED_FINGER * 1e6, 6)
    lines = []
    for corner in CORNERS:
        row = select(off_rows, NMOS_OFF_HEADER, corner=corner, finger_width_um=planned)[0]
        _, _, _, coff, vlogic, ronw, product = row
        device = f"sg13_lv_nmos l=0.13u w/ng={planned:g}u at vgs={vlogic:g} V"
        lines += [
            ["ronw", corner, device, ronw, "ohm*mm"],
            ["coff_per_um", corner, f"sg13_lv_nmos l=0.13u w/ng={planned:g}u at vgs=0", coff, "fF/um"],
            ["ron_coff", corner, device, product, "ps"],
            ["ron_225um", corner, device, ronw / (PLANNED_WIDTH * 1e3), "ohm"],
            ["coff_225um", corner, "sg13_lv_nmos intrinsic, no layout Cds", coff * PLANNED_WIDTH * 1e6, "fF"],
        ]

    for corner in CORNERS:
        for nx in NX_VALUES:
            rows = select(npn_rows, NPN_HEADER, corner=corner, nx=nx)
            density = column(rows, NPN_HEADER, "ic_per_unit_ma")
            device = f"npn13G2 Nx={nx} Vce={VCE:g} V"
            peak_current, peak_ft = extremum(density, column(rows, NPN_HEADER, "ft_ghz"), "max")
            dip_current, dip_nf = extremum(density, column(rows, NPN_HEADER, "nfmin_db"), "min")
            at_design = {
                name: float(np.interp(np.log(IC_DESIGN * 1e3), np.log(density), column(rows, NPN_HEADER, name)))
                for name in ("nfmin_db", "ropt_ohm", "xopt_ohm", "ft_ghz")
            }
            lines += [
                ["ic_per_unit_at_peak_ft", corner, device, peak_current, "mA"],
                ["peak_ft", corner, device, peak_ft, "GHz"],
                ["ic_per_unit_at_least_nfmin", corner, device, dip_current, "mA"],
                ["least_nfmin", corner, device, dip_nf, "dB"],
                ["nfmin_at_0p25ma", corner, device, at_design["nfmin_db"], "dB"],
                ["ropt_at_0p25ma", corner, device, at_design["ropt_ohm"], "ohm"],
                ["xopt_at_0p25ma", corner, device, at_design["xopt_ohm"], "ohm"],
                ["ft_at_0p25ma", corner, device, at_design["ft_ghz"], "GHz"],
            ]
    return lines


# PLOTS

COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
NX_STYLES = {1: ":", 2: "-.", 5: "--", 10: "-"}


def figure(columns=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, columns, figsize=(8, 5), dpi=100, squeeze=False)
    return plt, fig, axes[0]


def save(plt, fig, name):
    from PIL import Image

    PLOTS.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.canvas.draw()
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    plt.close(fig)

    # A 64-colour palette keeps every plot well under 100 kB for the repository.
    image.quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(PLOTS / name, optimize=True)


def plot_nmos(ron_rows, off_rows, gmid_rows):
    planned = round(PLANNED_FINGER * 1e6, 6)
    plt, fig, (left, right) = figure(2)
    for corner in CORNERS:
        rows = select(ron_rows, NMOS_RON_HEADER, corner=corner, finger_width_um=planned)
        vgs = column(rows, NMOS_RON_HEADER, "vgs_v")
        shown = vgs >= RON_PLOT_FROM
        coff = select(off_rows, NMOS_OFF_HEADER, corner=corner, finger_width_um=planned)[0][3]
        label = f"{corner}, Coff {coff:.3f} fF/um"
        left.plot(vgs[shown], column(rows, NMOS_RON_HEADER, "ronw_ohm_mm")[shown], color=COLOURS[corner], label=label)
        right.plot(vgs[shown], column(rows, NMOS_RON_HEADER, "ron_coff_ps")[shown], color=COLOURS[corner], label=corner)
        vlogic = kit.corner(corner).vlogic
        product = select(off_rows, NMOS_OFF_HEADER, corner=corner, finger_width_um=planned)[0][6]
        right.plot([vlogic], [product], "o", color=COLOURS[corner])
    right.axhline(0.6, color="grey", linestyle="--", label="0.6 ps plan")
    left.set(xlabel="Vgs (V)", ylabel="Ron*W at 60 GHz (ohm*mm)", ylim=(0, None), title=f"sg13_lv_nmos L=0.13u, w/ng={planned:g}u, ng={MOS_FINGERS}")
    right.set(xlabel="Vgs (V)", ylabel="Ron*Coff (ps)", ylim=(0, 1.2), title="Ron(Vgs) * Coff(0), dots at vlogic")
    for axis in (left, right):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    save(plt, fig, "nmos_ron_coff.png")

    plt, fig, (axis,) = figure()
    for corner in CORNERS:
        rows = select(gmid_rows, NMOS_GMID_HEADER, corner=corner, finger_width_um=planned)
        density = column(rows, NMOS_GMID_HEADER, "id_per_w_ua_per_um")
        shown = density > 1e-3
        axis.semilogx(density[shown], column(rows, NMOS_GMID_HEADER, "gm_over_id_per_v")[shown], color=COLOURS[corner], label=corner)
    axis.set(xlabel="ID/W (uA/um)", ylabel="gm/ID (1/V)", title=f"sg13_lv_nmos L=0.13u, w/ng={planned:g}u, Vds={VDS_SAT:g} V")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(plt, fig, "nmos_gmid.png")


def plot_npn(npn_rows):
    plt, fig, (axis,) = figure()
    for corner in CORNERS:
        for nx in NX_VALUES:
            rows = select(npn_rows, NPN_HEADER, corner=corner, nx=nx)
            axis.semilogx(column(rows, NPN_HEADER, "ic_per_unit_ma"), column(rows, NPN_HEADER, "ft_ghz"),
                          color=COLOURS[corner], linestyle=NX_STYLES[nx], label=f"{corner} Nx={nx}")
    axis.set(xlabel="Ic per Nx unit (mA)", ylabel="fT (GHz)", title=f"npn13G2, Vce={VCE:g} V, single-pole fit of |h21| >= {FT_FIT_FLOOR:g} up to 40 GHz")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    save(plt, fig, "npn_ft.png")

    plt, fig, (left, right) = figure(2)
    for corner in CORNERS:
        for nx in NX_VALUES:
            rows = select(npn_rows, NPN_HEADER, corner=corner, nx=nx)
            density = column(rows, NPN_HEADER, "ic_per_unit_ma")
            style = dict(color=COLOURS[corner], linestyle=NX_STYLES[nx])
            left.semilogx(density, column(rows, NPN_HEADER, "nfmin_db"), label=f"{corner} Nx={nx}", **style)
            right.semilogx(density, column(rows, NPN_HEADER, "ropt_ohm") * nx, **style)
    left.set(xlabel="Ic per Nx unit (mA)", ylabel="NFmin at 60 GHz (dB)", title="npn13G2, Vce=1 V")
    right.set(xlabel="Ic per Nx unit (mA)", ylabel="Ropt * Nx at 60 GHz (ohm)", title="Ropt scaled to one unit")
    for axis in (left, right):
        axis.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=6, ncol=2)
    save(plt, fig, "npn_nfmin.png")


# MAIN

def main():
    start = time.monotonic()
    jobs = [("nmos", corner) for corner in CORNERS] + [("npn", corner, nx) for corner in CORNERS for nx in NX_VALUES]

    def work(job):
        return nmos_table(job[1]) if job[0] == "nmos" else npn_table(job[1], job[2])

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(work, jobs))

    ron_rows, off_rows, gmid_rows, npn_rows = [], [], [], []
    for job, result in zip(jobs, results):
        if job[0] == "nmos":
            ron_rows += result[0]
            off_rows += result[1]
            gmid_rows += result[2]
        else:
            npn_rows += result

    summary_rows = summary(off_rows, npn_rows)
    write_csv("nmos_ron.csv", NMOS_RON_HEADER, ron_rows)
    write_csv("nmos_off.csv", NMOS_OFF_HEADER, off_rows)
    write_csv("nmos_gmid.csv", NMOS_GMID_HEADER, gmid_rows)
    write_csv("npn.csv", NPN_HEADER, npn_rows)
    write_csv("summary.csv", SUMMARY_HEADER, summary_rows)
    plot_nmos(ron_rows, off_rows, gmid_rows)
    plot_npn(npn_rows)

    for row in summary_rows:
        print(f"{row[0]:28s} {row[1]:8s} {row[2]:44s} {row[3]:10.4g} {row[4]}")
    print(f"tables written to {TABLES.relative_to(ROOT)} and {PLOTS.relative_to(ROOT)} in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
