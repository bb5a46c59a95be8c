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
        return ["signoff", "sim", self.config, self.bench, "--corner", self.corner,
                "--samples", "0", "--out", self.out]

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


def simulate(run):
    result = subprocess.run(run.command, cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise RunError(f"{run.text} exited {result.returncode}\n{result.stdout[-TAIL:]}")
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
