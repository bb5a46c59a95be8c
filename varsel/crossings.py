import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/varsel_crossings.toml"
LIMITS = ROOT / "signoff" / "varsel.limits.toml"
HEADROOM_V = 0.8
RECORD = ROOT / "runs" / "crossings.md"

# shortest bench of each block
BENCHES = {
    "iso": "varsel_trsw",
    "sp": "varsel_lna1, varsel_lna2, varsel_gainmode",
    "nf": "the whole arm in high gain",
    "bias": "varsel_bias, varsel_gainmode",
}

FIGURES = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<figures>.+)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>met|missed)\b.*$")


class CrossingError(RuntimeError):
    pass


def parse(bench, corner, text):
    """The figures and row verdicts of one signoff sim run, from its output."""
    figures, rows = None, {}
    for line in text.splitlines():
        match = FIGURES.match(line)
        if match and match["bench"] == bench and match["corner"] == corner:
            figures = {}
            for pair in match["figures"].split(", "):
                name, equals, value = pair.partition("=")
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise CrossingError(f"{bench} {corner}: cannot read figure {pair!r}") from None
                if not equals or not name.isidentifier():
                    raise CrossingError(f"{bench} {corner}: cannot read figure {pair!r}")
        match = ROW.match(line)
        if match:
            rows[match["row"]] = line
    if figures is None:
        raise CrossingError(f"{bench} {corner}: no figure line in the output")
    return figures, rows


def binding_rows():
    """Rows that bind at every corner; stretch rows and rows of the typical corner alone do not."""
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    return {spec["name"] for spec in specs if not spec.get("stretch") and spec.get("corners") != ["tt"]}


def drawn_leaves():
    config = tomllib.loads((ROOT / "signoff" / "varsel.toml").read_text())
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def low_headroom(figures):
    return {name: value for name, value in figures.items()
            if "_vce_" in name and not name.endswith("_min_v") and value < HEADROOM_V}


def crossings():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return [corner for corner in config["corner"]]


def checked(bench, corner, returncode, output):
    """Figures and rows of a run. A run that exits non-zero counts only when every
    row it judged was measured, so that a missed row is recorded and a failed
    run is not."""
    figures, rows = parse(bench, corner, output)
    if returncode != 0:
        unmeasured = [line for line in output.splitlines()
                      if line.startswith("row ") and not ROW.match(line)]
        if unmeasured or not any(" missed" in text for text in rows.values()):
            raise CrossingError(f"{bench} {corner}: signoff sim exited {returncode}\n{output[-2000:]}")
    return figures, rows


def run(bench, corner):
    result = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
        cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return checked(bench, corner, result.returncode, result.stdout)


def corner_text(corner):
    return (f"{corner['process']} transistors, hbt {corner['hbt']}, res {corner['res']}, "
            f"cap {corner['cap']}, {corner['vdd']} V, {corner['temp']} C, vlogic {corner['params']['vlogic']} V")


def main():
    lines = [
        "# Crossings",
        "",
        f"Made by `make crossings` (varsel/crossings.py) on {date.today().isoformat()}, with the drawn leaves",
        f"extracted ({', '.join(drawn_leaves())}), the rest schematic, the parasitic estimates, and no",
        "mismatch samples. Each block's shortest bench runs once at each crossing. Rows are judged against",
        "the specification's limits as if the crossing were a corner. Vce below the 0.8 V headroom rule",
        "of the design is listed too, although no row bounds it.",
        "",
    ]
    missed, beyond, low = [], [], []
    binding = binding_rows()
    locked = {spec["name"] for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    for corner in crossings():
        lines += [f"## {corner['name']}", "", corner_text(corner), ""]
        for bench, blocks in BENCHES.items():
            figures, rows = run(bench, corner["name"])
            lines.append(f"- {bench} ({blocks}): " + ", ".join(f"{k} = {v:g}" for k, v in figures.items()))
            for row, text in rows.items():
                own = row not in binding and row not in locked
                note = ("" if row in binding else " (beyond the specification)" if own
                        else " (not bound here: stretch or typical only)")
                lines.append(f"  - {text}{note}")
                if text.startswith(f"row {row}, missed"):
                    if row in binding:
                        missed.append(f"{corner['name']} {row}")
                    elif own:
                        beyond.append(f"{corner['name']} {row}")
            low += [f"{corner['name']} {name} = {value:g} V"
                    for name, value in low_headroom(figures).items()]
        lines.append("")
    lines += ["## Misses", ""]
    lines += [f"- {item}" for item in missed] or ["None."]
    lines += ["", "## Misses of the rows beyond the specification", ""]
    lines += [f"- {item}" for item in beyond] or ["None."]
    lines += ["", "## Below the headroom rule", ""]
    lines += [f"- {item}" for item in low] or ["None."]
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print(RECORD.read_text())


if __name__ == "__main__":
    sys.exit(main())
