import os
import sys

sys.path.insert(0, os.getcwd())
from varsel import sweeps

POINTS = (57e9, 60e9, 64e9)
BAND = (57e9, 64e9)

folder = os.environ["SIGNOFF_DIR"]
for mode in ("hg", "lg"):
    frequency, figure = sweeps.noise_figure(os.path.join(folder, f"nf_sweep_{mode}.txt"))
    for point in POINTS:
        print(f"{mode}_nf_{point / 1e9:.0f}_db = {sweeps.at(frequency, figure, point):.4f}")
    print(f"{mode}_nf_max_db = {sweeps.worst_in(frequency, figure, *BAND):.4f}")
