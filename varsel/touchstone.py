import sys
from pathlib import Path

from varsel import measure, runs

CONFIG = "signoff/varsel.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MODES = {"hg": "high gain", "lg": "low gain"}
OUT = runs.ROOT / "build" / "touchstone"
Z0 = 50.0


def sp_run(corner):
    return runs.Run(CONFIG, "sp", corner, f"build/signoff/touchstone_{corner}")


def read_sp(path):
    """Two-port network from a wrdata file of S_1_1, S_2_1, S_1_2 and S_2_2."""
    data = measure.read_wrdata(path)
    try:
        terms = [data[name] for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2")]
    except KeyError as missing:
        raise measure.MeasureError(f"{path}: no vector {missing}") from None
    return measure.two_port(data["frequency"], *terms, z0=Z0)


def write(network, path, comments):
    """Touchstone 1.0 in GHz, real and imaginary, with a '!' line for each comment."""
    path = Path(path)
    if path.suffix != ".s2p":
        raise measure.MeasureError(f"{path}: a two-port Touchstone file must end in .s2p")
    network = network.copy()
    network.frequency.unit = "GHz"
    network.comments = "\n".join(f" {line}" for line in comments)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(str(path.with_suffix("")), form="ri", skrf_comment=True)
    return path


def comments(mode, corner, source):
    return [
        f"VARSEL receive arm, {MODES[mode]}, corner {corner}, 50 ohm ports (1 antenna, 2 RF output)",
        f"Netlist: {source.netlist}, parasitic estimates of cells/varsel_estimates.sp",
        f"Simulated by: {source.command}",
        f"Written by make touchstone (varsel/touchstone.py) from sp_{mode}.txt on {source.day}",
    ]


def main(argv=None):
    corners = argv if argv else list(CORNERS)
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise SystemExit(f"touchstone: unknown corner {', '.join(unknown)}")

    runs.simulate_all([sp_run(corner) for corner in corners])
    for corner in corners:
        run = sp_run(corner)
        source = runs.provenance(run)
        for mode in MODES:
            network = read_sp(run.folder / f"sp_{mode}.txt")
            path = write(network, OUT / f"varsel_{mode}_{corner}.s2p", comments(mode, corner, source))
            print(f"{path.relative_to(runs.ROOT)}: S21 at 60 GHz {measure.s21_db_at(network, 60e9):.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
