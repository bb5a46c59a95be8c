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
for mode in ("hg", "lg"):
    net = network(f"sp_{mode}.txt")
    figures[f"{mode}_gain_db"] = measure.s21_db_at(net, FREQUENCY)
    figures[f"{mode}_s11_db"] = measure.s11_worst_db(net, *BAND)
    figures[f"{mode}_k_min"] = measure.k_min(net, *SPAN)
    figures[f"{mode}_delta_max"] = measure.delta_max(net, *SPAN)
figures["gain_step_db"] = figures["hg_gain_db"] - figures["lg_gain_db"]

for name, value in figures.items():
    print(f"{name} = {value:.4f}")
