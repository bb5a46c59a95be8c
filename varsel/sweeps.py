import csv
import math
from pathlib import Path

import numpy as np

from varsel import measure
from varsel.measure import MeasureError

SOURCE_OHMS = 50
MODES = ("hg", "lg")
POWER_HEADER = ["mode", "pin_dbm", "pout_dbm"]


# NOISE FIGURE SWEEP

def noise_figure(path):
    """Frequency and noise figure in dB from a wrdata file of a .noise sweep."""
    data = measure.read_wrdata(path)
    if "inoise_spectrum" not in data:
        raise MeasureError(f"{path}: no vector inoise_spectrum")
    frequency = data["frequency"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: expected two or more points of rising frequency")
    return frequency, measure.noise_figure_db(data["inoise_spectrum"], SOURCE_OHMS)


def at(frequency, values, f0):
    """Value at a sweep point, never interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    offset = np.abs(frequency - f0)
    index = int(np.argmin(offset))
    if offset[index] > measure.FREQUENCY_TOLERANCE * f0:
        raise MeasureError(f"{f0:.9g} Hz is not a point of the sweep (nearest {frequency[index]:.9g} Hz)")
    return float(values[index])


def worst_in(frequency, values, f_low, f_high):
    """Largest value from f_low to f_high, both included."""
    frequency = np.asarray(frequency, dtype=float)
    inside = ((frequency >= f_low * (1 - measure.FREQUENCY_TOLERANCE))
              & (frequency <= f_high * (1 + measure.FREQUENCY_TOLERANCE)))
    if not inside.any():
        raise MeasureError(f"no sweep point from {f_low:.6g} to {f_high:.6g} Hz")
    return float(np.max(np.asarray(values)[inside]))


# POWER SWEEP

def read_power(path):
    """Pin and Pout in dBm of each mode from a mode,pin_dbm,pout_dbm file, in rising Pin."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    rows = [(number, row) for number, row in enumerate(csv.reader(text.splitlines()), 1) if row]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    header = [field.strip() for field in rows[0][1]]
    if header != POWER_HEADER:
        raise MeasureError(f"{path}: header is {','.join(header)!r}, expected {','.join(POWER_HEADER)!r}")

    points = {mode: [] for mode in MODES}
    for number, row in rows[1:]:
        if len(row) != len(POWER_HEADER):
            raise MeasureError(f"{path}: line {number} has {len(row)} fields, expected {len(POWER_HEADER)}")
        mode = row[0].strip()
        if mode not in MODES:
            raise MeasureError(f"{path}: line {number}: mode {mode!r} is neither hg nor lg")
        try:
            pin, pout = float(row[1]), float(row[2])
        except ValueError:
            raise MeasureError(f"{path}: line {number}: {row[1]!r} or {row[2]!r} is not a number") from None
        if not (math.isfinite(pin) and math.isfinite(pout)):
            raise MeasureError(f"{path}: line {number}: power is not finite")
        points[mode].append((pin, pout))

    sweeps = {}
    for mode, pairs in points.items():
        pairs.sort()
        pin = np.array([pair[0] for pair in pairs])
        pout = np.array([pair[1] for pair in pairs])
        if pin.size < 2:
            raise MeasureError(f"{path}: {mode} has {pin.size} points, two or more are needed")
        if np.any(np.diff(pin) <= 0):
            raise MeasureError(f"{path}: {mode} repeats an input power")
        sweeps[mode] = (pin, pout)
    return sweeps
