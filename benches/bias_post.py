import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from varsel import measure

# settled windows before the falling MODE edge at 4 ns and the rising one at 40 ns
WINDOWS = {"hg": (3.0e-9, 4.0e-9), "lg": (39.0e-9, 40.0e-9)}
RISE_EDGE = 40.0e-9

# the devices that carry current in each mode
CASCODE = {
    "hg": {"q1": "vce1", "q2": "vce2", "q3h": "vce3h", "q4": "vce4"},
    "lg": {"q1": "vce1", "q2": "vce2", "q3l": "vce3l", "q4": "vce4", "qbl": "vcebl"},
}

# A window counts as settled only when its two halves agree, because a bias
# still moving in its window says nothing about the mode's own figures.
STEADY = 0.002
STEADY_NAMES = ("psupply", "istage1", "istage2")

# after the rising edge: currents within 2% of the high-gain window's values,
# bias nodes within 2% of their step, the bleed under 2% of its low-gain current
RISE_BAND = 0.02

data = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "bias.txt"))
time = data["time"]


def average(name, window):
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 10:
        raise measure.MeasureError(f"bias.txt: too few samples in {window}")
    return float(np.trapezoid(data[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def check_steady(mode, window):
    middle = (window[0] + window[1]) / 2
    for name in STEADY_NAMES:
        first, second = average(name, (window[0], middle)), average(name, (middle, window[1]))
        if abs(second - first) > STEADY * abs(average(name, window)):
            raise measure.MeasureError(f"{mode}: {name} moves by {abs(second - first):.3g} across its window")


def rise_settle_ns(name, final, tolerance):
    return measure.settle_time_to(time, data[name], RISE_EDGE, final, tolerance) * 1e9


figures = {}
levels = {}
for mode, window in WINDOWS.items():
    check_steady(mode, window)
    supply = average("psupply", window)
    reference = average("piref", window)
    stage1 = average("istage1", window)
    stage2 = average("istage2", window)
    total = supply / float(os.environ["SIGNOFF_VDD"])
    figures[f"{mode}_power_mw"] = (supply + reference) * 1e3
    figures[f"{mode}_stage1_ma"] = stage1 * 1e3
    figures[f"{mode}_stage2_ma"] = stage2 * 1e3
    figures[f"{mode}_bias_ma"] = (total - stage1 - stage2) * 1e3
    vce = {device: average(name, window) for device, name in CASCODE[mode].items()}
    figures[f"{mode}_vce_min_v"] = min(vce.values())
    for device, value in vce.items():
        figures[f"{mode}_vce_{device}_v"] = value
    # Le2 carries Q3h's emitters in high gain and, through Rdeg, Q3l's in low gain
    levels[mode] = {name: average(name, window) for name in ("istage2", "ie2", "ibleed", "vb3h", "vb3l")}
    figures[f"{mode}_le2_ma"] = levels[mode]["ie2"] * 1e3
    figures[f"{mode}_bleed_ma"] = levels[mode]["ibleed"] * 1e3

# RISING MODE EDGE, BACK TO HIGH GAIN
high, low = levels["hg"], levels["lg"]
if low["ibleed"] <= 0:
    raise measure.MeasureError(f"lg: the bleed carries {low['ibleed']:.3g} A")
figures["rise_stage2_settle_ns"] = rise_settle_ns("istage2", high["istage2"], RISE_BAND * abs(high["istage2"]))
figures["rise_le2_settle_ns"] = rise_settle_ns("ie2", high["ie2"], RISE_BAND * abs(high["ie2"]))
figures["rise_bleed_off_ns"] = rise_settle_ns("ibleed", high["ibleed"], RISE_BAND * low["ibleed"])
for node in ("vb3h", "vb3l"):
    step = abs(low[node] - high[node])
    figures[f"rise_{node}_settle_ns"] = rise_settle_ns(node, high[node], RISE_BAND * step)

for name, value in figures.items():
    print(f"{name} = {value:.4f}")
