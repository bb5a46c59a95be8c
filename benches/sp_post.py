import os
import sys

sys.path.insert(0, os.getcwd())
from varsel import measure

FREQUENCY = 60e9
BAND = (57e9, 64e9)
SPAN = (1e9, 110e9)


def network(name):
    data = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], name))
    return measure.two_port(data["frequency"], data["S_1_1"], data["S_2_1"], data["S_1_2"], data["S_2_2"])


figures = {}
networks = {}
for mode in ("hg", "lg"):
    net = network(f"sp_{mode}.txt")
    networks[mode] = net
    figures[f"{mode}_gain_db"] = measure.s21_db_at(net, FREQUENCY)
    figures[f"{mode}_s11_db"] = measure.s11_worst_db(net, *BAND)
    figures[f"{mode}_k_min"] = measure.k_min(net, *SPAN)
    figures[f"{mode}_delta_max"] = measure.delta_max(net, *SPAN)
figures["gain_step_db"] = figures["hg_gain_db"] - figures["lg_gain_db"]

# ACROSS THE BAND
least, greatest = measure.s21_band_db(networks["hg"], *BAND)
figures["hg_band_min_db"] = least
figures["hg_band_max_db"] = greatest
figures["hg_band_spread_db"] = greatest - least
figures["hg_peak_ghz"] = measure.s21_peak_frequency(networks["hg"], *SPAN) / 1e9
least, greatest = measure.gain_step_band_db(networks["hg"], networks["lg"], *BAND)
figures["step_band_min_db"] = least
figures["step_band_max_db"] = greatest
for mode in ("hg", "lg"):
    figures[f"{mode}_s22_db"] = measure.s22_worst_db(networks[mode], *BAND)

for name, value in figures.items():
    print(f"{name} = {value:.4f}")
