import math
import re
from pathlib import Path

from varsel.measure import MeasureError

PREFIX = "onoise_"
TOTAL = "onoise_spectrum"
SUM_TOLERANCE = 1e-4  # relative, device totals against onoise_spectrum
# A name may hold spaces (onoise_n.x1.nr1_body 1/f noise); the value is the last field.
_LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")


def parse_print(text, source="noise print"):
    """(name, value) for each `name = value` line, in order. Any other line is refused."""
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = _LINE.match(line)
        if match is None:
            raise MeasureError(f"{source}: line {number} is not 'name = value': {line.strip()!r}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(
                f"{source}: line {number}: '{field}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: line {number}: '{field}' is not finite")
        entries.append((name, value))
    if not entries:
        raise MeasureError(f"{source}: no entries")
    return entries


def read_print(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    return parse_print(text, str(path))


def _owner(name, names):
    """The entry that name is a part of (name = owner + '_' + part), or None."""
    cut = name.rfind("_")
    while cut > len(PREFIX):
        head = name[:cut]
        if head in names and "." not in name[cut:]:
            return head
        cut = name.rfind("_", 0, cut)
    return None


# onoise_DEVICE is a device's total and onoise_DEVICE_PART one of its parts,
# so a device counts once, by its total. The totals must add up to
# onoise_spectrum, which catches a source missed or counted twice.
def device_totals(entries, source="noise print"):
    """Each device's output noise density and onoise_spectrum, as (dict, total).

    Devices are named as ngspice names them, without 'onoise_'
    (q.xdut.xlna1.xq2a.qnpn13g2).
    """
    names = {name for name, _ in entries}
    spectrum = [value for name, value in entries if name == TOTAL]
    if not spectrum:
        raise MeasureError(f"{source}: no {TOTAL}")
    if len(spectrum) > 1:
        raise MeasureError(f"{source}: {TOTAL} appears {len(spectrum)} times")
    total = spectrum[0]
    if total <= 0:
        raise MeasureError(f"{source}: {TOTAL} must be positive, got {total!r}")

    devices = {}
    for name, value in entries:
        if name == TOTAL or not name.startswith(PREFIX) or _owner(name, names):
            continue
        device = name[len(PREFIX):]
        if not device:
            raise MeasureError(f"{source}: an entry named '{PREFIX}' names no device")
        if device in devices:
            raise MeasureError(f"{source}: device '{device}' appears more than once")
        if value < 0:
            raise MeasureError(f"{source}: device '{device}' has a negative density {value!r}")
        devices[device] = value
    if not devices:
        raise MeasureError(f"{source}: no device contributions ({PREFIX}...)")

    added = sum(devices.values())
    if abs(added - total) > SUM_TOLERANCE * total:
        raise MeasureError(
            f"{source}: device totals add up to {added:.6g}, {TOTAL} is {total:.6g}; "
            "a source is missing or counted twice")
    return devices, total


def largest_shares(entries, count=5, source="noise print"):
    """The count largest devices as (device, percent of onoise_spectrum), largest first.

    Equal densities rank by name, so the order does not depend on the input's.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count <= 0:
        raise MeasureError(f"count must be a positive whole number, got {count!r}")
    devices, total = device_totals(entries, source)
    ranked = sorted(devices.items(), key=lambda item: (-item[1], item[0]))
    return [(device, 100 * value / total) for device, value in ranked[:count]]
