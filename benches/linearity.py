import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from varsel import arm, measure, model  # noqa: E402
from varsel.arm import BenchError  # noqa: E402

STAGE1 = "v(xdut.c2)"  # stage 1's collector, the interstage node
Q2_EMITTER = "v(xdut.xlna1.mid)"
LEVEL_AT = -12  # dBm, where the interstage swing is read

# 1 dB steps through each mode's knee
LEVELS = {
    "hg": (-40, -35, *range(-30, -9)),
    "lg": (-40, -35, -30, -25, *range(-22, 1)),
}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vlogic = float(os.environ["SIGNOFF_VLOGIC"])
    circuit = arm.transistor_circuit(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    arm.run_all(folder, {f"tone_{state}": arm.tone_deck(circuit, vlogic, state, levels, "", probes=[STAGE1, Q2_EMITTER])
                         for state, levels in LEVELS.items()})

    rows = ["mode,pin_dbm,pout_dbm"]
    for state, levels in LEVELS.items():
        power, _, _ = arm.tone_levels(folder, "", state, levels)
        compression = model.read_p1db(levels, power)
        if compression.p1db_dbm is None:
            raise BenchError(f"{state}: {compression.note}")
        print(f"{state}_p1db_dbm = {compression.p1db_dbm:.4f}")
        print(f"{state}_small_signal_gain_db = {compression.small_signal_gain_db:.4f}")

        # stage 1's share of the compression at the arm's P1dB
        swing = arm.tone_amplitudes(folder, "", state, levels, STAGE1)
        gain = 20 * np.log10(swing / swing[0]) - (np.array(levels) - levels[0])
        print(f"{state}_stage1_compression_db = {-np.interp(compression.p1db_dbm, levels, gain):.4f}")

        # Q2's least Vce over the window, at the sweep level nearest the knee
        knee = min(levels, key=lambda level: abs(level - compression.p1db_dbm))
        data = measure.read_wrdata(folder / f"tone_{state}_{knee}.txt")
        window = (data["time"] >= arm.WINDOW) & (data["time"] <= arm.WINDOW + arm.PERIODS / arm.FREQUENCY)
        print(f"{state}_q2_vce_min_v = {np.min(data[STAGE1][window] - data[Q2_EMITTER][window]):.4f}")
        print(f"{state}_interstage_12dbm_v = {swing[levels.index(LEVEL_AT)]:.4f}")
        rows += [f"{state},{level},{value:.4f}" for level, value in zip(levels, power)]
    (folder / "linearity_levels.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, model.ModelError, OSError, KeyError) as error:
        print(f"linearity bench: {error}", file=sys.stderr)
        sys.exit(1)
