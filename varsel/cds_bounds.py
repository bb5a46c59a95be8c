import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from varsel.crossings import CrossingError, parse

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "varsel.toml"
DECK = ROOT / "benches" / "sp.sp"
FOLDER = ROOT / "build" / "cds_bounds"
RECORD = ROOT / "runs" / "cds_bounds.md"
CASES = ("low", "high")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIGURES = ("hg_s11_db", "lg_s11_db")
INCLUDE = ".include cells/varsel_estimates.sp"
BENCH_DECK = 'deck = "benches/sp.sp"'


class BoundsError(RuntimeError):
    pass


def swap(text, old, new, where):
    if text.count(old) != 1:
        raise BoundsError(f"{where}: expected one '{old}', found {text.count(old)}")
    return text.replace(old, new)


def variant(case, folder=FOLDER, config=CONFIG, deck=DECK):
    """Estimates, sp deck and configuration of one end; returns the configuration and header."""
    case_folder = folder / case
    case_folder.mkdir(parents=True, exist_ok=True)
    estimates = case_folder / "varsel_estimates.sp"
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "estimates.py"), "--cds", case,
         "--output", str(estimates)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BoundsError(f"estimates --cds {case}: {result.stderr.strip()}")

    relative = estimates.relative_to(ROOT).as_posix()
    bench = case_folder / "sp.sp"
    bench.write_text(swap(deck.read_text(), INCLUDE, f".include {relative}", deck.name))
    text = swap(config.read_text(), BENCH_DECK,
                f'deck = "{bench.relative_to(ROOT).as_posix()}"', config.name)
    text = swap(text, 'include = "signoff/varsel.limits.toml"\n',
                f'include = "signoff/varsel.limits.toml"\nname = "varsel_cds_{case}"\n',
                config.name)
    configuration = folder / f"varsel_cds_{case}.toml"
    configuration.write_text(text)
    lines = estimates.read_text().splitlines()
    header = [line[2:] for line in lines if line.startswith("* ")]
    body = [line for line in lines if not line.startswith("*")]
    return configuration, header, body


def header_line(header, start):
    for line in header:
        if line.startswith(start):
            return line
    raise BoundsError(f"the estimates header has no line '{start}'")


def run(configuration, corner):
    command = ["signoff", "sim", str(configuration.relative_to(ROOT)), "sp",
               "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    # signoff sim exits 1 when a row is missed, and still prints every figure
    if result.returncode not in (0, 1):
        raise BoundsError(f"{' '.join(command)} exited {result.returncode}\n{result.stdout[-2000:]}")
    try:
        figures, _ = parse("sp", corner, result.stdout)
    except CrossingError as error:
        raise BoundsError(f"{' '.join(command)} exited {result.returncode}: {error}\n"
                          f"{result.stdout[-2000:]}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BoundsError(f"{' '.join(command)}: no {', '.join(missing)}")
    return " ".join(command), figures


def main():
    configurations, headers, bodies = {}, {}, {}
    for case in CASES:
        configurations[case], headers[case], bodies[case] = variant(case)

    # the two ends use separate run folders, so each corner runs both at once
    results = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for corner in CORNERS:
            jobs = {case: pool.submit(run, configurations[case], corner) for case in CASES}
            for case, job in jobs.items():
                results[case, corner] = job.result()

    lines = [
        "# S11 at both ends of the Cds remainder",
        "",
        f"Made by `make cds-bounds` (varsel/cds_bounds.py) on {date.today().isoformat()}: "
        "extracted switch, schematic rest, no mismatch samples.",
        "Each end's estimates are written by `layout/estimates.py --cds low` or `--cds high` "
        "into build/cds_bounds/, and the sp bench runs with them through a copy of "
        "signoff/varsel.toml whose sp deck includes them. The low and high ends move the "
        "Cds estimate down and up by its own top-face fringe term, since the method leaves "
        "out a bottom-face fringe of about the same size and may overstate the top one.",
        "",
        f"- {header_line(headers['low'], 'Cds estimate')}",
        f"- {header_line(headers['low'], 'ANT to SRC in the extraction')}",
        "",
    ]
    if bodies["low"] == bodies["high"]:
        lines += ["Both ends carry the same Cds, so the two estimates differ only in their "
                  "comments and each corner gives the same figures twice.", ""]
    lines += [
        "| Corner | Cds end | hg_s11_db | lg_s11_db |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        for case in CASES:
            _, figures = results[case, corner]
            lines.append(f"| {corner} | {case} | {figures['hg_s11_db']:.3f} | "
                         f"{figures['lg_s11_db']:.3f} |")
    lines += ["", "Commands:", ""]
    lines += [f"- `{results[case, corner][0]}`" for corner in CORNERS for case in CASES]
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print(RECORD.read_text())


if __name__ == "__main__":
    try:
        main()
    except BoundsError as error:
        sys.exit(f"cds_bounds: {error}")
