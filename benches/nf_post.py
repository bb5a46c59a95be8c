import os
import sys

sys.path.insert(0, os.getcwd())
from varsel import measure

SOURCE_OHMS = 50

for mode in ("hg", "lg"):
    data = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], f"nf_{mode}.txt"))
    if data["frequency"].size != 1 or abs(data["frequency"][0] - 60e9) > 1:
        raise measure.MeasureError(f"nf_{mode}.txt: expected one point at 60 GHz")
    print(f"{mode}_nf_db = {measure.noise_figure_db(data['inoise_spectrum'][0], SOURCE_OHMS):.4f}")
