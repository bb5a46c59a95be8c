import math
import re
import shutil
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

from varsel import measure
from varsel.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/varsel_sweeps.toml"
BENCH = "step_budget"
CORNERS = ("ss_hot", "ff_cold")
POINTS = (57e9, 60e9, 64e9)
RECORD = ROOT / "runs" / "step_budget.md"
SCRATCH = ROOT / "build" / "step_budget"
SAMPLES = 20

HIGH_SENSE = "v.xdut.xlna2.vsenseh#branch"
LOW_SENSE = "v.xdut.xlna2.vsensel#branch"
OUTPUT = "v(rfout)"

# stage 2's gain devices and the base node that each sense source is put in
BASES = {"xq3h": ("bh", "vsenseh"), "xq3l": ("bl", "vsensel")}


# FIGURES

def _point(frequency, f0):
    offset = np.abs(frequency - f0)
    index = int(np.argmin(offset))
    if offset[index] > measure.FREQUENCY_TOLERANCE * f0:
        raise MeasureError(f"{f0:.9g} Hz is not a point of the sweep")
    return index


def _magnitude(data, vector, index, mode):
    value = abs(data[vector][index])
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{mode}: {vector} is zero or not finite at point {index}")
    return value


def figures(high, low):
    """Base-current ratio and S21 step, high gain over low gain, at 57, 60 and 64 GHz in dB.

    high and low are the wrdata vectors of the budget deck in each mode: the
    output voltage into 50 ohm and the AC current of each base lead.
    """
    for mode, data in (("high gain", high), ("low gain", low)):
        for vector in ("frequency", OUTPUT, HIGH_SENSE, LOW_SENSE):
            if vector not in data:
                raise MeasureError(f"{mode}: no vector {vector}")
    frequency = np.asarray(high["frequency"], dtype=float)
    if frequency.shape != np.shape(low["frequency"]) or not np.allclose(frequency, low["frequency"], rtol=1e-9):
        raise MeasureError("the two modes were swept over different frequencies")

    result = {}
    for f0 in POINTS:
        index = _point(frequency, f0)
        label = f"{f0 / 1e9:.0f}"
        base = (_magnitude(high, HIGH_SENSE, index, "high gain")
                / _magnitude(low, LOW_SENSE, index, "low gain"))
        output = (_magnitude(high, OUTPUT, index, "high gain")
                  / _magnitude(low, OUTPUT, index, "low gain"))
        result[f"budget_{label}_db"] = 20 * math.log10(base)
        result[f"step_{label}_db"] = 20 * math.log10(output)
    return result


# PROBED COPY

def probe(text):
    """Stage 2's netlist with a 0 V sense source in Q3h's and Q3l's base leads."""
    lines = text.splitlines()
    found = {prefix: 0 for prefix in BASES}
    for number, line in enumerate(lines):
        fields = line.split()
        for prefix, (base, _) in BASES.items():
            if fields and fields[0].startswith(prefix) and len(fields) > 4 and fields[2] == base:
                fields[2] = f"{base}_sense"
                lines[number] = " ".join(fields)
                found[prefix] += 1
    missing = [prefix for prefix, count in found.items() if count == 0]
    if missing:
        raise MeasureError(f"no instance {', '.join(missing)}* on its base node in stage 2's netlist")
    try:
        end = next(number for number, line in enumerate(lines) if line.startswith(".ends varsel_lna2"))
    except StopIteration:
        raise MeasureError("stage 2's netlist has no .ends varsel_lna2") from None
    senses = [f"{source} {base} {base}_sense 0" for base, source in BASES.values()]
    return "\n".join(lines[:end] + senses + lines[end:]) + "\n"


# RUN

def prepare():
    """A scratch copy of the project with the probed stage 2, sharing the venv and the drawn GDS."""
    tree = SCRATCH / "tree"
    shutil.rmtree(tree, ignore_errors=True)
    tree.mkdir(parents=True)
    for folder in ("cells", "benches", "signoff", "sweeps", "varsel"):
        shutil.copytree(ROOT / folder, tree / folder)
    (tree / "build").mkdir()
    (tree / "build" / "gds").symlink_to(ROOT / "build" / "gds")
    (tree / ".venv").symlink_to(ROOT / ".venv")
    cell = tree / "cells" / "varsel_lna2.sp"
    cell.write_text(probe(cell.read_text()))
    # The probe lives in stage 2's schematic, so the copy simulates stage 2
    # from it and not from its drawing, which has no sense sources.
    config = tree / "signoff" / "varsel.toml"
    config.write_text(undrawn(config.read_text(), "varsel_lna2"))
    return tree


def undrawn(text, cell):
    """The configuration with the [[cell]] entry that gives cell its layout taken out."""
    entry = f'[[cell]]\nname = "{cell}"\nlayout = "build/gds/{cell}.gds"\n'
    if text.count(entry) != 1:
        raise MeasureError(f"signoff/varsel.toml: no single layout entry for {cell}")
    return text.replace(entry, "")


def read_post(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, equals, number = line.partition(" = ")
        if not equals:
            raise MeasureError(f"{path}: not a figure line: {line!r}")
        values[name] = float(number)
    return values


def collect(folder):
    """Figures of every run of the bench, by corner, nominal first."""
    runs = {}
    for corner in CORNERS:
        paths = [folder / corner] + [folder / f"{corner}_sample_{number}" for number in range(1, SAMPLES + 1)]
        missing = [path.name for path in paths if not (path / "post.log").is_file()]
        if missing:
            raise MeasureError(f"{folder}: no figures from {', '.join(missing)}")
        runs[corner] = [read_post(path / "post.log") for path in paths]
    return runs


def table(runs):
    rows = ["| Corner | Frequency | Base-current ratio, nominal | Least of the samples | S21 step, nominal | Least of the samples | Greatest of the samples |",
            "|---|---|---|---|---|---|---|"]
    for corner, values in runs.items():
        for f0 in POINTS:
            label = f"{f0 / 1e9:.0f}"
            budget = [run[f"budget_{label}_db"] for run in values]
            step = [run[f"step_{label}_db"] for run in values]
            rows.append(f"| {corner} | {label} GHz | {budget[0]:.2f} dB | {min(budget[1:]):.2f} dB "
                        f"| {step[0]:.2f} dB | {min(step[1:]):.2f} dB | {max(step[1:]):.2f} dB |")
    return rows


def main():
    tree = prepare()
    out = "build/signoff/step_budget"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(CORNERS), "--out", out]
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    (SCRATCH / "sim.log").write_text(done.stdout + done.stderr)
    runs = collect(tree / out / "spec" / BENCH)
    samples = len(runs[CORNERS[0]]) - 1
    lines = [
        "# Gain step budget",
        "",
        f"Made by `make step-budget` (varsel/step_budget.py) on {date.today().isoformat()}, with "
        "the drawn leaves but stage 2 extracted (capacitance), stage 2 from its probed schematic "
        "with no wire loads, and the coils schematic. "
        f"It ran `{' '.join(command)}` on a scratch copy of the project whose stage 2 has a 0 V "
        "sense source in Q3h's and Q3l's base leads, the only change. "
        f"Each corner has its nominal run and {samples} bias-mismatch samples.",
        "",
        "The base-current ratio is Q3h's AC base current in high gain over Q3l's in low gain, with "
        "the arm driven from a 50 ohm source, so stage 1's tank is the source and both branches and "
        "their feeds load it. The S21 step is the same run's output in high gain over low gain.",
        "",
        *table(runs),
        "",
    ]
    RECORD.write_text("\n".join(lines))
    print("\n".join(lines))

    # The rows of the bench only make signoff run the samples, so a missed
    # one is a figure of the record. Any other failure has left a run
    # without figures, which collect refuses.
    if done.returncode != 0:
        print(f"signoff sim exited {done.returncode} (rows below 9 dB); see {SCRATCH / 'sim.log'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError) as error:
        print(f"step budget: {error}", file=sys.stderr)
        sys.exit(1)
