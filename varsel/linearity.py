import sys
from datetime import date

from varsel import runs, sweeps
from varsel.crossings import CrossingError, parse
from varsel.datasheet import DatasheetError, read_post

RECORD = runs.ROOT / "runs" / "linearity.md"
SWEEP = runs.Run("sweeps/varsel_sweeps.toml", "linearity", "tt", "build/signoff/linearity_tt")
# the slow corners of the knee's headroom and the fast corner of the lowest
# P1dB, where stage 1's swing is read too
KNEE_SWEEPS = [runs.Run("sweeps/varsel_sweeps.toml", "linearity", corner, f"build/signoff/linearity_{corner}")
               for corner in ("ss_hot", "ss_cold", "ff_cold")]
MODEL = runs.Run("signoff/varsel.toml", "model", "tt", "build/signoff/linearity_model_tt")
MODES = {"hg": "high gain", "lg": "low gain"}
AGREEMENT_DB = 1.0


def figures(run, output):
    """The name = value figures of one signoff sim run, from its output."""
    try:
        return parse(run.bench, run.corner, output)[0]
    except CrossingError as error:
        raise runs.RunError(f"{run.text}: {error}") from None


def command_figures(run):
    """Every figure of a command bench, from the log in its run folder.

    signoff's own summary line names only the first few of the model bench's
    figures and then says how many more there are.
    """
    try:
        return read_post(run.folder / "command.log")
    except DatasheetError as error:
        raise runs.RunError(f"{run.text}: {error}") from None


def stage1_table(by_corner):
    """Q2's least Vce at each knee and the interstage swing at -12 dBm, by corner and mode."""
    lines = ["| Corner | Mode | Input P1dB, transistors | Q2's least Vce at the knee | Interstage at -12 dBm |",
             "|---|---|---|---|---|"]
    for corner, full in by_corner.items():
        for mode, name in MODES.items():
            lines.append(f"| {corner} | {name} | {full[f'{mode}_p1db_dbm']:.2f} dBm "
                         f"| {full[f'{mode}_q2_vce_min_v']:.3f} V | {full[f'{mode}_interstage_12dbm_v']:.3f} V peak |")
    return lines


def record(full, fitted, sweep, netlist, by_corner=None):
    lines = [
        "# Linearity at 60 GHz",
        "",
        f"Made by `make linearity` (varsel/linearity.py) on {date.today().isoformat()}, at tt, with {netlist}.",
        f"The transistor arm ran through a full power sweep (`{SWEEP.text}`), and the model bench ran",
        f"once (`{MODEL.text}`), as CI runs it. The model's P1dB is read from its own power sweep. It is",
        "the composition of the block models, each block's knee fitted from its own tone run with the rest",
        "of the arm after its cut as its load; no knee is read from the transistor arm.",
        "",
        "| Mode | Transistors, full sweep | Transistors, model bench levels | Model | Model less full sweep "
        "| Stage 1's compression at the full sweep's P1dB |",
        "|---|---|---|---|---|---|",
    ]
    apart = []
    for mode, name in MODES.items():
        transistor = full[f"{mode}_p1db_dbm"]
        model = fitted[f"{mode}_p1db_dbm"]
        lines.append(f"| {name} | {transistor:.2f} dBm | {fitted[f'{mode}_p1db_transistor_dbm']:.2f} dBm "
                     f"| {model:.2f} dBm | {model - transistor:+.2f} dB | {full[f'{mode}_stage1_compression_db']:.2f} dB |")
        if abs(model - transistor) > AGREEMENT_DB:
            apart.append(name)
    lines += [""]
    if apart:
        lines += [f"The model's input P1dB differs from the full sweep's by more than {AGREEMENT_DB:g} dB in "
                  f"{' and '.join(apart)}.", ""]
    else:
        lines += [f"The model's input P1dB is within {AGREEMENT_DB:g} dB of the full sweep's in both modes.", ""]

    if by_corner:
        lines += ["## Stage 1 at the knee", "",
                  "Q2's least Vce is read over the DFT window at the sweep level nearest each knee. The "
                  "interstage is the tone amplitude at stage 1's collector with -12 dBm into the arm. "
                  f"The other corners ran as `{KNEE_SWEEPS[0].text}` and the same at "
                  f"{' and '.join(run.corner for run in KNEE_SWEEPS[1:])}.", "",
                  *stage1_table(by_corner), ""]

    lines += ["## Full sweep", "",
              "Gain is output less input power. Compression is taken from the lowest level's gain.", "",
              "| Mode | Input (dBm) | Output (dBm) | Gain (dB) | Compression (dB) |", "|---|---|---|---|---|"]
    for mode, name in MODES.items():
        pin, pout = sweep[mode]
        gain = pout - pin
        lines += [f"| {name} | {a:g} | {b:.2f} | {g:.2f} | {gain[0] - g:.2f} |" for a, b, g in zip(pin, pout, gain)]
    return "\n".join(lines) + "\n"


def main():
    runs.simulate_all([SWEEP, MODEL, *KNEE_SWEEPS])
    outputs = {run: (runs.ROOT / run.out / runs.LOG).read_text() for run in (SWEEP, MODEL, *KNEE_SWEEPS)}
    full = figures(SWEEP, outputs[SWEEP])
    fitted = command_figures(MODEL)
    by_corner = {"tt": full, **{run.corner: figures(run, outputs[run]) for run in KNEE_SWEEPS}}
    sweep = sweeps.read_power(SWEEP.folder / "linearity_levels.csv")
    netlist = runs.provenance(SWEEP).netlist
    RECORD.write_text(record(full, fitted, sweep, netlist, by_corner))
    print(RECORD.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
