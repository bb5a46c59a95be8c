"""Transmit isolation at every corner of the locked limits, run outside signoff.

signoff cannot judge the tx_isolation row: the switch alone has no supply,
and the row's corners set vdd. This stands in until the row carries a reason.
"""

import re
import sys
import tomllib
from pathlib import Path

from varsel import kit, measure

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "varsel.limits.toml"
DECK = ROOT / "benches" / "iso.sp"
CELLS = ["varsel_coil", "varsel_trsw", "varsel_lna1", "varsel_lna2", "varsel_bias", "varsel_gainmode"]


def corners(limits):
    for entry in limits["corner"]:
        passive = {entry.get(key, "typ") for key in ("res", "cap", "hbt")}
        if len(passive) != 1:
            raise measure.MeasureError(f"corner {entry['name']}: mixed passive corners {sorted(passive)}")
        try:
            vlogic = entry["params"]["vlogic"]
        except KeyError:
            raise measure.MeasureError(f"corner {entry['name']}: no vlogic parameter") from None
        yield kit.Corner(entry["name"], entry["process"], passive.pop(), entry["temp"], entry["vdd"], vlogic)


def deck(corner):
    body = DECK.read_text().splitlines()
    title, rest = body[0], body[1:]
    rest = [re.sub(r"^\.include\s+(\S+)", lambda m: f".include {ROOT / m[1]}", line) for line in rest]
    cells = [f".include {ROOT / 'cells' / (name + '.sp')}" for name in CELLS]
    return "\n".join([title, kit.header(corner), *cells, *rest, ""])


def isolation_db(path):
    """Isolation at 60 GHz, as a positive dB figure, from the iso bench's iso.txt."""
    data = measure.read_wrdata(path)
    network = measure.two_port(data["frequency"], data["S_1_1"], data["S_2_1"], data["S_1_2"], data["S_2_2"])
    return -measure.s21_db_at(network, 60e9)


def main(folder):
    limits = tomllib.loads(LIMITS.read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "tx_isolation")
    failed = []
    for corner in corners(limits):
        run = Path(folder) / corner.name
        kit.run(deck(corner), run, "iso", outputs=["iso.txt"])
        isolation = isolation_db(run / "iso.txt")
        verdict = "met" if isolation >= row["min"] else "MISSED"
        print(f"isolation_db = {isolation:.4f} at {corner.name} ({verdict}, at least {row['min']} dB, schematic)")
        if isolation < row["min"]:
            failed.append(corner.name)
    if failed:
        sys.exit(f"tx_isolation missed at {', '.join(failed)}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "isolation")
