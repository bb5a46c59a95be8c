import os
import sys

sys.path.insert(0, os.getcwd())
from varsel import measure

FREQUENCY = 60e9

data = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "iso.txt"))
network = measure.two_port(data["frequency"], data["S_1_1"], data["S_2_1"], data["S_1_2"], data["S_2_2"])
print(f"isolation_db = {-measure.s21_db_at(network, FREQUENCY):.4f}")
