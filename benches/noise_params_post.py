import math
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from varsel import noiseparams

FREQUENCY = 60e9

folder = os.environ["SIGNOFF_DIR"]
for mode in noiseparams.MODES:
    run = noiseparams.read_sources(folder, mode)
    parameters = run.fit()
    index = run.point(FREQUENCY)
    at = parameters[index]
    gamma = at.gamma_opt()
    match = run.factors[run.matched(FREQUENCY), index]
    print(f"{mode}_nfmin_60_db = {at.nfmin_db:.4f}")
    print(f"{mode}_gamma_opt_60 = {abs(gamma):.4f}")
    print(f"{mode}_gamma_opt_60_deg = {math.degrees(np.angle(gamma)):.2f}")
    print(f"{mode}_rn_60_ohm = {at.rn_ohm:.4f}")
    print(f"{mode}_nf50_60_db = {10 * math.log10(match):.4f}")
    print(f"{mode}_nfmin_max_db = {max(point.nfmin_db for point in parameters):.4f}")

    # largest miss of the fit at any source and point
    fitted = np.array([[point.factor(y) for y in run.admittances(i)] for i, point in enumerate(parameters)]).T
    print(f"{mode}_fit_error_db = {np.max(np.abs(10 * np.log10(fitted / run.factors))):.6f}")
