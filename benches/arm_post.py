import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from varsel import measure

FREQUENCY = 60e9
PERIOD = 1 / FREQUENCY
SOURCE_EMF = 6.3246e-3
MODE_EDGE = 1.0e-9
CTL_EDGE = 6.0e-9
# DFT windows, 30 whole periods each, ending before the next edge
WINDOWS = {"hg": 0.5e-9, "lg": 5.4e-9, "tx": 13.4e-9}
PERIODS = 30

data = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "arm.txt"))
time, out = data["time"], data["v(rfout)"]

# A state counts as settled only when both halves of its window agree, because
# the tail of a record that is still moving says nothing about its final value.
STEADY = {"hg": 0.005, "lg": 0.005, "tx": 0.005}
TX_BAND_DB = 0.5

figures = {}
for state, start in WINDOWS.items():
    amplitude = measure.tone_amplitude(time, out, FREQUENCY, start, PERIODS)
    first = measure.tone_amplitude(time, out, FREQUENCY, start, PERIODS // 2)
    second = measure.tone_amplitude(time, out, FREQUENCY, start + PERIODS // 2 * PERIOD, PERIODS // 2)
    if abs(second - first) > STEADY[state] * amplitude:
        raise measure.MeasureError(
            f"{state}: the tone moves by {abs(second - first) / amplitude:.1%} across its DFT window at {start:.3g} s")
    figures[f"{state}_gain_db"] = measure.power_gain_db(amplitude, SOURCE_EMF)

# ENVELOPE AND BASEBAND, ONE PERIOD AT A TIME
# each point is stamped at the middle of its period
starts = np.arange(time[0], time[-1] - PERIOD, PERIOD)
middles = starts + PERIOD / 2
envelope = np.array([measure.tone_amplitude(time, out, FREQUENCY, t, 1) for t in starts])
baseband = np.array([np.mean(np.interp(np.linspace(t, t + PERIOD, 32, endpoint=False), time, out)) for t in starts])


def segment(edge, stop):
    inside = (starts >= edge - 2 * PERIOD) & (starts + PERIOD <= stop)
    return middles[inside], envelope[inside], baseband[inside]


# SETTLING AND RING-DOWN AFTER EACH EDGE
# settle: the tone's envelope within 5% of its final value
# ring-down: the output's one-period mean back within 1% of the final tone amplitude
for name, edge, stop, window in (("mode", MODE_EDGE, CTL_EDGE, WINDOWS["lg"]),
                                 ("ctl", CTL_EDGE, time[-1], WINDOWS["tx"])):
    t, env, base = segment(edge, stop)
    final = env[-max(len(env) // 10, 1):].mean()
    settle = measure.settle_time(t, env, edge, 0.05 * final)
    ring = measure.settle_time(t, base, edge, 0.01 * final)
    if edge + max(settle, ring) > window:
        raise measure.MeasureError(f"{name} edge: not settled before its DFT window at {window:.3g} s")
    figures[f"{name}_settle_ns"] = settle * 1e9
    figures[f"{name}_ringdown_ns"] = ring * 1e9
    figures[f"{name}_ring_peak_mv"] = np.abs(base[t >= edge] - base[-max(len(base) // 10, 1):].mean()).max() * 1e3

# TX TONE WITHIN 0.5 DB
t, env, _ = segment(CTL_EDGE, time[-1])
figures["tx_settle_ns"] = measure.settle_time_db(t, env, CTL_EDGE, TX_BAND_DB) * 1e9

for name, value in figures.items():
    print(f"{name} = {value:.4f}")
