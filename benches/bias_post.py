import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from varsel import measure

# settled windows before and after the MODE edge at 4 ns
WINDOWS = {"hg": (3.0e-9, 4.0e-9), "lg": (11.0e-9, 12.0e-9)}
CASCODE = {"hg": ("vce1", "vce2", "vce3h", "vce4"), "lg": ("vce1", "vce2", "vce3l", "vce4")}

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
    figures[f"{mode}_vce_min_v"] = min(average(name, window) for name in CASCODE[mode])

for name, value in figures.items():
    print(f"{name} = {value:.4f}")
