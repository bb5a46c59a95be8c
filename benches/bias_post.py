import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from varsel import measure

# settled windows before and after the MODE edge at 4 ns
WINDOWS = {"hg": (3.0e-9, 4.0e-9), "lg": (39.0e-9, 40.0e-9)}

# the devices that carry current in each mode
CASCODE = {
    "hg": {"q1": "vce1", "q2": "vce2", "q3h": "vce3h", "q4": "vce4"},
    "lg": {"q1": "vce1", "q2": "vce2", "q3l": "vce3l", "q4": "vce4"},
}

data = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "bias.txt"))
time = data["time"]


def average(name, window):
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 10:
        raise measure.MeasureError(f"bias.txt: too few samples in {window}")
    return float(np.trapezoid(data[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


figures = {}
for mode, window in WINDOWS.items():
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

for name, value in figures.items():
    print(f"{name} = {value:.4f}")
