import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"


class SimulationError(RuntimeError):
    pass


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    mos: str  # mos_tt, mos_ss, mos_ff
    passive: str  # res, cap and hbt section suffix
    temp: float
    vdd: float
    vlogic: float


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "tt", "typ", 27, 2.0, 1.2),
        Corner("ss_hot", "ss", "wcs", 85, 1.9, 1.14),
        Corner("ss_cold", "ss", "wcs", -20, 1.9, 1.14),
        Corner("ff_cold", "ff", "bcs", -20, 2.1, 1.26),
    )
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise SimulationError(f"unknown corner {name!r}, expected one of {sorted(CORNERS)}") from None


def header(name):
    c = name if isinstance(name, Corner) else corner(name)
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{c.mos}",
        f".lib {MODELS}/cornerRES.lib res_{c.passive}",
        f".lib {MODELS}/cornerCAP.lib cap_{c.passive}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c.passive}",
        f".temp {c.temp:g}",
        f".param vdd={c.vdd:g} vlogic={c.vlogic:g}",
        "",
    ])


def spiceinit():
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        f"osdi {OSDI}/psp103.osdi",
        f"osdi {OSDI}/r3_cmc.osdi",
        "",
    ])


def mos_junctions(w, ng):
    """Drain and source areas and perimeters of a multi-finger sg13_lv device, in m and m2.

    This is the kit's own schematic formula for an odd finger count, so the
    values are the ones the subcircuit would compute if as were left at zero.
    """
    if ng % 2 != 1:
        raise ValueError(f"ng={ng}: only odd finger counts are handled")
    z1, z2 = 0.34e-6, 0.38e-6
    finger = w / ng
    area = finger * (z1 + (ng - 1) / 2 * z2)
    perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
    return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}


# RUNNING NGSPICE

# Any of these in the log means the numbers cannot be trusted. The stepping
# and transient-op notes appear when Newton failed at the operating point,
# and ngspice then carries on with whatever point it reached.
FAILURES = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"\berror\b",
        r"\bfatal\b",
        r"transient op",
        r"gmin stepping",
        r"source stepping",
        r"singular matrix",
        r"timestep too small",
        r"aborted",
    )
]


def check_log(text, source="ngspice"):
    bad = [line.strip() for line in text.splitlines() if any(p.search(line) for p in FAILURES)]
    if bad:
        shown = "\n  ".join(bad[:8])
        raise SimulationError(f"{source} failed:\n  {shown}")


def run(deck, folder, name="deck", outputs=()):
    """Run one deck in batch mode in its own folder and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)

    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"],
        cwd=folder,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    log = result.stdout
    (folder / f"{name}.log").write_text(log)

    source = folder / f"{name}.sp"
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {source}, see {name}.log")
    check_log(log, str(source))
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{source} wrote no {output}")
    return log


def read_data(path, columns, rows=None):
    """Read a wrdata file (wr_singlescale) into an array of shape (rows, columns).

    The first column is the plot scale and is kept. A missing, empty or
    ragged file, or one with a non-number in it, raises SimulationError.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing output {path}")
    table = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise SimulationError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(table, dtype=float).reshape(-1, columns)
    if len(data) == 0:
        raise SimulationError(f"{path} holds no data")
    if rows is not None and len(data) != rows:
        raise SimulationError(f"{path}: {len(data)} rows, expected {rows}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite value")
    return data
