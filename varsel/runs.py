import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORKERS = 2  # simulations at once, because the machine is shared
LOG = "sim.log"
TAIL = 2000  # characters of a failed run's output that are shown

_SCHEMATIC = re.compile(r"^Not a sign-off\. Schematic of (?P<cells>[\w, ]+);", re.MULTILINE)
_EXTRACTED = re.compile(r"^Not a sign-off\. Extracted netlists;", re.MULTILINE)


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    config: str
    bench: str
    corner: str
    out: str

    @property
    def command(self):
        out = ["--out", self.out] if self.out else []  # none: signoff's own folder, as make sim runs it
        return ["signoff", "sim", self.config, self.bench, "--corner", self.corner, "--samples", "0", *out]

    @property
    def text(self):
        return " ".join(self.command)

    @property
    def folder(self):
        return ROOT / self.out / "spec" / self.bench / self.corner


def _files(config):
    """A configuration's TOML tables, the included ones first."""
    data = tomllib.loads((ROOT / config).read_text())
    return (_files(data["include"]) if "include" in data else []) + [data]


def drawn_leaves(config):
    """Cells of a configuration that are simulated from their layout."""
    leaves = []
    for data in _files(config):
        library = data.get("library", {})
        if library.get("layout"):
            leaves += library.get("cells", [])
        leaves += [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    return leaves


def benches(config):
    return [bench["name"] for data in _files(config) for bench in data.get("bench", [])]


def netlist(output, drawn):
    """Which netlists a signoff sim run used, from its output.

    A drawn leaf that ran from its schematic is refused, because every figure
    we publish is of the drawn core.
    """
    match = _SCHEMATIC.search(output)
    if match:
        schematic = [cell.strip() for cell in match["cells"].split(",")]
        fallen = [cell for cell in drawn if cell in schematic]
        if fallen:
            raise RunError(f"drawn leaves ran as schematics: {', '.join(fallen)}")
        return f"{', '.join(drawn)} extracted (capacitance), the rest schematic ({', '.join(schematic)})"
    if _EXTRACTED.search(output):
        return f"{', '.join(drawn)} extracted (capacitance)"
    raise RunError("the output does not say which netlists ran")


_ROW = re.compile(r"^row \w+, (?P<verdict>met|missed) on the \w+: ", re.MULTILINE)


def check_exit(run, returncode, output):
    """Refuse a run that did not finish with its figures.

    signoff sim exits 1 when a row misses, and it judges every row of the
    configuration at the corner asked for, also a row bound to other corners.
    A record run reads figures, not verdicts, so exit 1 is taken when the
    bench printed its figures for the corner and every row line is a met or
    missed verdict with at least one missed. Any other exit, or an exit 1
    without that, is a failure.
    """
    if returncode == 0:
        return
    refused = RunError(f"{run.text} exited {returncode}\n{output[-TAIL:]}")
    if returncode != 1:
        raise refused
    figures = re.search(rf"^{re.escape(run.bench)} {re.escape(run.corner)}: \w+=", output, re.MULTILINE)
    row_lines = [line for line in output.splitlines() if line.startswith("row ")]
    verdicts = [_ROW.match(line) for line in row_lines]
    if not figures or not row_lines or not all(verdicts):
        raise refused
    if not any(verdict["verdict"] == "missed" for verdict in verdicts):
        raise refused


def simulate(run):
    result = subprocess.run(run.command, cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    check_exit(run, result.returncode, result.stdout)
    netlist(result.stdout, drawn_leaves(run.config))
    (ROOT / run.out / LOG).write_text(f"$ {run.text}\n{result.stdout}")
    return result.stdout


def simulate_all(runs):
    """Every run, two at once. All are tried before the first failure is raised."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(run, pool.submit(simulate, run)) for run in runs]
    failures = [future.exception() for run, future in futures if future.exception()]
    if failures:
        raise RunError("\n\n".join(str(error) for error in failures))


@dataclass(frozen=True)
class Provenance:
    command: str
    netlist: str
    day: str


def provenance(run):
    """Command, netlists and date of a finished run, from the log that simulate wrote."""
    path = ROOT / run.out / LOG
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path}: cannot be read ({error.strerror}); run the bench first") from None
    first, _, output = text.partition("\n")
    if first != f"$ {run.text}":
        raise RunError(f"{path}: made by '{first[2:]}', not '{run.text}'")
    day = date.fromtimestamp(path.stat().st_mtime).isoformat()
    return Provenance(run.text, netlist(output, drawn_leaves(run.config)), day)


def main(argv):
    """finished CONFIG BENCH CORNER LOG EXIT: fail unless the logged run finished with its figures."""
    if len(argv) != 6 or argv[0] != "finished":
        raise RunError("usage: python -m varsel.runs finished CONFIG BENCH CORNER LOG EXIT")
    _, config, bench, corner, log, code = argv
    if not code.isdigit():
        raise RunError(f"exit status {code!r} is not a number")
    run = Run(config, bench, corner, "")
    check_exit(run, int(code), Path(log).read_text())


if __name__ == "__main__":
    import sys
    try:
        main(sys.argv[1:])
    except (RunError, OSError) as error:
        print(f"runs: {error}", file=sys.stderr)
        sys.exit(1)
