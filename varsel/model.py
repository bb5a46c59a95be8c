import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

COMPRESSION_DB = 1.0
SMALL_SIGNAL_MARGIN_DB = 10.0  # lowest level at least this far below P1dB
SMALL_SIGNAL_COMPRESSION_DB = 0.1
NO_CAPACITOR_F = 1e-9  # stands for a short at 60 GHz (2.7 mohm)
NO_INDUCTOR_H = 1e-15


class ModelError(Exception):
    """A model parameter or figure that cannot be had from the data given."""


# TANH COMPRESSION

_PHASE = np.linspace(0, 2 * np.pi, 4096, endpoint=False)


def tanh_fundamental_ratio(drive):
    """Fundamental of vsat*tanh(a*sin/vsat) over a, for drive = a/vsat.

    This is the describing function of the tanh, so it is 1 for a small drive
    and falls as the peaks are clipped.
    """
    drive = float(drive)
    if not math.isfinite(drive) or drive <= 0:
        raise ModelError(f"drive must be positive and finite, got {drive!r}")
    return float(2 * np.mean(np.tanh(drive * np.sin(_PHASE)) * np.sin(_PHASE)) / drive)


def tanh_compression_db(drive):
    return -20 * math.log10(tanh_fundamental_ratio(drive))


# drive a/vsat at which the fundamental is 1 dB below its small-signal value
TANH_P1DB_DRIVE = brentq(lambda drive: tanh_compression_db(drive) - COMPRESSION_DB, 0.05, 5, xtol=1e-12)


# P1DB FROM A POWER SWEEP

@dataclass
class Compression:
    p1db_dbm: float | None      # input power at 1 dB compression, None when the record has none
    small_signal_gain_db: float  # gain at the lowest level
    note: str


def _levels(name, values):
    if values is None:
        raise ModelError(f"{name}: no data")
    try:
        array = np.array([np.nan if value is None else value for value in values], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{name}: must be a non-empty list of levels")
    missing = np.nonzero(~np.isfinite(array))[0]
    if missing.size:
        raise ModelError(f"{name}: level {int(missing[0]) + 1} is missing or not finite")
    return array


def read_p1db(pin_dbm, pout_dbm):
    """Input P1dB of a power sweep, levels in rising order.

    The small-signal gain is the lowest level's, which must lie at least
    10 dB below the P1dB found. Between the two levels that bracket 1 dB of
    compression, the logarithm of the compression is interpolated linearly
    in input power, because a soft limiter's compression grows about as the
    square of its drive. A record whose gain never falls by 1 dB has no P1dB,
    and the note says how far it went.
    """
    pin = _levels("pin_dbm", pin_dbm)
    pout = _levels("pout_dbm", pout_dbm)
    if pin.shape != pout.shape:
        raise ModelError(f"pin_dbm has {pin.size} levels and pout_dbm {pout.size}")
    if pin.size < 2:
        raise ModelError("a power sweep needs two levels or more")
    if np.any(np.diff(pin) <= 0):
        where = int(np.argmax(np.diff(pin) <= 0))
        raise ModelError(f"input levels must rise: {pin[where]:g} dBm is followed by {pin[where + 1]:g} dBm")

    gain = pout - pin
    compression = gain[0] - gain
    beyond = np.nonzero(compression >= COMPRESSION_DB)[0]
    if beyond.size == 0:
        note = (f"no 1 dB compression up to {pin[-1]:g} dBm: the gain falls by at most "
                f"{compression.max():.3f} dB")
        return Compression(None, float(gain[0]), note)

    upper = int(beyond[0])
    lower = upper - 1
    if lower < 0:
        raise ModelError(f"the lowest level, {pin[0]:g} dBm, is already compressed")
    low, high = compression[lower], compression[upper]
    if low > SMALL_SIGNAL_COMPRESSION_DB:
        fraction = math.log(COMPRESSION_DB / low) / math.log(high / low)
    else:
        fraction = (COMPRESSION_DB - low) / (high - low)
    p1db = float(pin[lower] + fraction * (pin[upper] - pin[lower]))

    if p1db - pin[0] < SMALL_SIGNAL_MARGIN_DB:
        raise ModelError(
            f"the lowest level, {pin[0]:g} dBm, is within {SMALL_SIGNAL_MARGIN_DB:g} dB of the "
            f"P1dB ({p1db:.2f} dBm), so it does not give the small-signal gain")
    return Compression(p1db, float(gain[0]), f"1 dB compression between {pin[lower]:g} and {pin[upper]:g} dBm")


def tanh_record(pin_dbm, p1db_dbm, gain_db):
    """Output power of an ideal tanh limiter of the given P1dB at each input level."""
    pin = _levels("pin_dbm", pin_dbm)
    drive = TANH_P1DB_DRIVE * 10 ** ((pin - float(p1db_dbm)) / 20)
    return pin + float(gain_db) - np.array([tanh_compression_db(value) for value in drive])


def tanh_misfit_db(pin_dbm, pout_dbm, p1db_dbm, up_to_db=3.0):
    """Largest gap between a record's compression and the tanh's, over levels compressed up to up_to_db."""
    pin = _levels("pin_dbm", pin_dbm)
    pout = _levels("pout_dbm", pout_dbm)
    if pin.shape != pout.shape:
        raise ModelError(f"pin_dbm has {pin.size} levels and pout_dbm {pout.size}")
    compression = (pout[0] - pin[0]) - (pout - pin)
    model = tanh_record(pin, p1db_dbm, 0.0)
    model_compression = (model[0] - pin[0]) - (model - pin)
    used = compression <= up_to_db
    return float(np.abs(compression[used] - model_compression[used]).max())


# IMPEDANCE NEAR 60 GHZ

@dataclass
class SeriesRLC:
    r_ohm: float
    l_h: float
    c_f: float

    def impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return self.r_ohm + 1j * (omega * self.l_h - 1 / (omega * self.c_f))


def fit_series_rlc(frequency, impedance, center):
    """Series R, L and C whose impedance follows the given one around center.

    R is the resistance at center. L and 1/C come from a least-squares fit of
    the reactance over the points given. When that asks for a negative element,
    a lone L or C is fitted at center, and the missing element is replaced by
    a short at 60 GHz (1 nF or 1 fH).
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or impedance.shape != frequency.shape or frequency.size < 2:
        raise ModelError("an impedance fit needs two frequencies or more, one value at each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ModelError("impedance or frequency is not finite")
    offset = np.abs(frequency - center)
    at = int(np.argmin(offset))
    if offset[at] > 1e-6 * center:
        raise ModelError(f"{center:.6g} Hz is not among the frequencies given")
    resistance = float(impedance[at].real)
    if resistance <= 0:
        raise ModelError(f"resistance at {center:.6g} Hz is {resistance:.3g} ohm, not a passive port")

    # reactance = (w0 L) x - 1/(w0 C x), with x = f/center to keep the columns alike
    ratio = frequency / center
    design = np.column_stack([ratio, -1 / ratio])
    (inductive, capacitive), *_ = np.linalg.lstsq(design, impedance.imag, rcond=None)
    omega0 = 2 * np.pi * center
    if inductive > 0 and capacitive > 0:
        return SeriesRLC(resistance, float(inductive / omega0), float(1 / (omega0 * capacitive)))

    reactance = float(impedance[at].imag)
    if reactance >= 0:
        return SeriesRLC(resistance, max(reactance / omega0, NO_INDUCTOR_H), NO_CAPACITOR_F)
    return SeriesRLC(resistance, NO_INDUCTOR_H, -1 / (omega0 * reactance))


# GAIN SHAPE NEAR 60 GHZ

TANK_STARTS_HZ = [(f1 * 1e9, f2 * 1e9) for f1 in (58, 62, 66, 70) for f2 in (60, 64, 68)]
TANK_START_Q = 3.0
TANK_BOUNDS = ((30e9, 0.3), (120e9, 50.0))


@dataclass
class Tanks:
    scale: float
    f1_hz: float
    q1: float
    f2_hz: float
    q2: float

    def gain(self, frequency):
        return self.scale * tank_gain(frequency, self.f1_hz, self.q1) * tank_gain(frequency, self.f2_hz, self.q2)


def tank_gain(frequency, center_hz, q):
    """|(w_t/q) s / (s^2 + (w_t/q) s + w_t^2)| at s = j 2 pi frequency, 1 at the centre."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    center = 2 * np.pi * center_hz
    return np.abs(1j * omega * center / q / (center ** 2 - omega ** 2 + 1j * omega * center / q))


def fit_tanks(frequency, gain):
    """Two tanks and a scale whose gain follows the given magnitudes, fitted in dB.

    Least squares from twelve fixed starting points, the best kept. Only the
    magnitude is fitted. The phase is left to the model, which meets it at
    one frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.ndim != 1 or gain.shape != frequency.shape or frequency.size < 6:
        raise ModelError("a tank fit needs six frequencies or more, one gain at each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(gain <= 0):
        raise ModelError("gains must be positive and finite")
    target = 20 * np.log10(gain)

    def residual(parameters):
        scale, f1, q1, f2, q2 = parameters
        return 20 * np.log10(Tanks(scale, f1 * 1e9, q1, f2 * 1e9, q2).gain(frequency)) - target

    lower = [1e-6, TANK_BOUNDS[0][0] / 1e9, TANK_BOUNDS[0][1]] + [TANK_BOUNDS[0][0] / 1e9, TANK_BOUNDS[0][1]]
    upper = [np.inf, TANK_BOUNDS[1][0] / 1e9, TANK_BOUNDS[1][1]] + [TANK_BOUNDS[1][0] / 1e9, TANK_BOUNDS[1][1]]
    best = None
    for f1, f2 in TANK_STARTS_HZ:
        start = [float(np.median(gain)), f1 / 1e9, TANK_START_Q, f2 / 1e9, TANK_START_Q]
        result = least_squares(residual, start, bounds=(lower, upper))
        if best is None or result.cost < best.cost:
            best = result
    scale, f1, q1, f2, q2 = best.x
    return Tanks(float(scale), float(f1 * 1e9), float(q1), float(f2 * 1e9), float(q2))


# AGREEMENT

def worst_error_db(model_db, transistor_db):
    """Largest |model - transistor| over paired points, as (error, index)."""
    model = _levels("model_db", model_db)
    transistor = _levels("transistor_db", transistor_db)
    if model.shape != transistor.shape:
        raise ModelError(f"model has {model.size} points and transistors {transistor.size}")
    errors = np.abs(model - transistor)
    index = int(np.argmax(errors))
    return float(errors[index]), index
