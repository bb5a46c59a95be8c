import os
import sys

sys.path.insert(0, os.getcwd())
from varsel import measure, noise, sweeps

SOURCE_OHMS = 50
FREQUENCY = 60e9
BAND = (57e9, 64e9)
SHOWN = 5  # largest contributions printed, high gain

folder = os.environ["SIGNOFF_DIR"]
for mode in ("hg", "lg"):
    data = measure.read_wrdata(os.path.join(folder, f"nf_{mode}.txt"))
    if data["frequency"].size != 1 or abs(data["frequency"][0] - FREQUENCY) > 1:
        raise measure.MeasureError(f"nf_{mode}.txt: expected one point at 60 GHz")
    print(f"{mode}_nf_db = {measure.noise_figure_db(data['inoise_spectrum'][0], SOURCE_OHMS):.4f}")

# HIGH GAIN ACROSS THE BAND
path = os.path.join(folder, "nf_hg_band.txt")
frequency, figure = sweeps.noise_figure(path)
slack = measure.FREQUENCY_TOLERANCE
if frequency[0] > BAND[0] * (1 + slack) or frequency[-1] < BAND[1] * (1 - slack):
    raise measure.MeasureError(
        f"{path}: sweep from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover the band")
print(f"hg_nf_band_db = {sweeps.worst_in(frequency, figure, *BAND):.4f}")

# Where the high-gain noise goes: each device's share of the noise the arm adds
# at the output (the source and load resistors are noiseless in the deck).
path = os.path.join(folder, "nf_hg_sources.txt")
entries = noise.read_print(path)
frequency = [value for name, value in entries if name == "frequency"]
if len(frequency) != 1 or abs(frequency[0] - FREQUENCY) > 1:
    raise measure.MeasureError(f"{path}: expected one point at 60 GHz")
for rank, (device, share) in enumerate(noise.largest_shares(entries, SHOWN, path), 1):
    print(f"hg_noise{rank}_pct = {share:.2f}")
    print(f"hg noise {rank}: {device} {share:.2f}% of the added noise")
