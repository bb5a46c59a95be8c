import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

COMPRESSION_DB = 1.0
SMALL_SIGNAL_MARGIN_DB = 10.0  # lowest level at least this far below P1dB
SMALL_SIGNAL_COMPRESSION_DB = 0.1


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


def _rising(levels, unit):
    if np.any(np.diff(levels) <= 0):
        where = int(np.argmax(np.diff(levels) <= 0))
        raise ModelError(f"input levels must rise: {levels[where]:g} {unit} is followed by {levels[where + 1]:g} {unit}")


def _crossing(levels, compression, upper, at_db, log_above_db):
    """Level at which the compression reaches at_db, between levels upper - 1 and upper.

    The logarithm of the compression is interpolated linearly in level where
    the lower level has compressed by more than log_above_db, because a soft
    limiter's compression grows about as the square of its drive; otherwise
    the compression itself is.
    """
    lower = upper - 1
    low, high = compression[lower], compression[upper]
    if low > log_above_db:
        fraction = math.log(at_db / low) / math.log(high / low)
    else:
        fraction = (at_db - low) / (high - low)
    return float(levels[lower] + fraction * (levels[upper] - levels[lower]))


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
    _rising(pin, "dBm")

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
    p1db = _crossing(pin, compression, upper, COMPRESSION_DB, SMALL_SIGNAL_COMPRESSION_DB)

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


# RATIONAL ADMITTANCE
# An admittance as d + e s plus two second-order sections and one first-order
# section, the form that model/varsel.va realises. Poles come from vector
# fitting with weights, so the fit follows the bench from 1 to 110 GHz with
# more weight where the weights say.

OMEGA_REF = 2 * np.pi * 60e9  # frequency scale of the fit, for conditioning
FIT_ITERATIONS = 15
TANKS = 2
POLES = 2 * TANKS + 1


@dataclass
class Section:
    f_hz: float
    q: float
    a: float   # bandpass part, (a s w0) / (s^2 + s w0/q + w0^2)
    b: float   # lowpass part, (b w0^2) / (s^2 + s w0/q + w0^2)

    def __call__(self, s):
        w0 = 2 * np.pi * self.f_hz
        return (self.a * s * w0 + self.b * w0 ** 2) / (s ** 2 + s * w0 / self.q + w0 ** 2)


@dataclass
class Rational:
    d: float
    e: float
    tanks: list        # two Sections
    pole_hz: float
    g: float           # lowpass part of the real pole, g wr / (s + wr)

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        wr = 2 * np.pi * self.pole_hz
        return self.d + self.e * s + sum(tank(s) for tank in self.tanks) + self.g * wr / (s + wr)

    def card(self, prefix):
        values = {f"{prefix}_d": self.d, f"{prefix}_e": self.e, f"{prefix}_fr": self.pole_hz, f"{prefix}_g": self.g}
        for number, tank in enumerate(self.tanks, 1):
            values.update({f"{prefix}_f{number}": tank.f_hz, f"{prefix}_q{number}": tank.q,
                           f"{prefix}_a{number}": tank.a, f"{prefix}_b{number}": tank.b})
        return values


ZERO_RATIONAL = Rational(0.0, 0.0, [Section(60e9, 1.0, 0.0, 0.0)] * TANKS, 60e9, 0.0)


def _basis(s, poles):
    """Real-valued partial fractions: one column a real pole, two a complex pair (Im > 0)."""
    columns = []
    for pole in poles:
        if pole.imag > 0:
            columns += [1 / (s - pole) + 1 / (s - pole.conjugate()), 1j / (s - pole) - 1j / (s - pole.conjugate())]
        else:
            columns.append(1 / (s - pole.real))
    return np.column_stack(columns)


def _residues(solution, poles):
    residues, index = [], 0
    for pole in poles:
        if pole.imag > 0:
            residues.append(complex(solution[index], solution[index + 1]))
            index += 2
        else:
            residues.append(complex(solution[index]))
            index += 1
    return residues, index


def _solve(design, target, weight):
    rows = design * weight[:, None]
    stacked = np.vstack([rows.real, rows.imag])
    rhs = np.concatenate([(target * weight).real, (target * weight).imag])
    return np.linalg.lstsq(stacked, rhs, rcond=None)[0]


def _split(values, top):
    """Poles of one side: complex ones with Im > 0 first, then the real ones, all made stable."""
    values = np.where(values.real > 0, -values.conjugate(), values)
    pairs = sorted((v for v in values if v.imag > 1e-9 * top), key=lambda v: v.imag)
    reals = sorted((complex(v.real, 0) for v in values if abs(v.imag) <= 1e-9 * top), key=lambda v: v.real)
    return pairs + reals


def vector_fit(frequency, response, weight):
    """The Rational that follows response at frequency in the weighted least-squares sense."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    weight = np.asarray(weight, dtype=float)
    if frequency.ndim != 1 or response.shape != frequency.shape or weight.shape != frequency.shape:
        raise ModelError("a rational fit needs one response and one weight at each frequency")
    if frequency.size < 2 * (POLES + 2):
        raise ModelError(f"a rational fit needs {2 * (POLES + 2)} frequencies or more, got {frequency.size}")
    if not (np.all(np.isfinite(response)) and np.all(np.isfinite(frequency))) or np.any(weight <= 0):
        raise ModelError("responses must be finite and weights positive")

    s = 2j * np.pi * frequency / OMEGA_REF
    top = s.imag.max()
    poles = [complex(-beta / 100, beta) for beta in np.linspace(top / 3, 2 * top / 3, TANKS)] + [complex(-top / 2, 0)]
    fixed = np.column_stack([np.ones_like(s), s])
    for _ in range(FIT_ITERATIONS):
        phi = _basis(s, poles)
        solution = _solve(np.hstack([phi, fixed, -response[:, None] * phi]), response, weight)
        sigma, _ = _residues(solution[phi.shape[1] + 2:], poles)
        full, residues = [], []
        for pole, residue in zip(poles, sigma):
            full += [pole, pole.conjugate()] if pole.imag > 0 else [pole]
            residues += [residue, residue.conjugate()] if pole.imag > 0 else [residue]
        zeros = np.linalg.eigvals(np.diag(full) - np.outer(np.ones(len(full)), residues))
        poles = _split(zeros, top)

    phi = _basis(s, poles)
    solution = _solve(np.hstack([phi, fixed]), response, weight)
    residues, index = _residues(solution, poles)
    return _rational(poles, residues, solution[index], solution[index + 1])


def _rational(poles, residues, d, e):
    """Group normalised poles and residues into the model's sections."""
    pairs = [(p * OMEGA_REF, r * OMEGA_REF) for p, r in zip(poles, residues) if p.imag > 0]
    reals = [(p.real * OMEGA_REF, r.real * OMEGA_REF) for p, r in zip(poles, residues) if p.imag <= 0]
    tanks = []
    for pole, residue in pairs:
        w0 = abs(pole)
        tanks.append(Section(w0 / (2 * np.pi), w0 / (-2 * pole.real), 2 * residue.real / w0,
                             -2 * (residue * pole.conjugate()).real / w0 ** 2))
    while len(tanks) < TANKS:
        (p1, r1), (p2, r2) = reals.pop(0), reals.pop(0)
        w0 = math.sqrt(p1 * p2)
        tanks.append(Section(w0 / (2 * np.pi), w0 / -(p1 + p2), (r1 + r2) / w0, -(r1 * p2 + r2 * p1) / w0 ** 2))
    (pole, residue), = reals
    return Rational(float(d), float(e / OMEGA_REF), tanks, -pole / (2 * np.pi), residue / -pole)


# DELAY

DELAY_SCAN_S = np.arange(0, 12.01e-12, 0.25e-12)


def allpass(frequency, tau):
    """(1 - s tau/2) / (1 + s tau/2), the model's delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (1 - s * tau / 2) / (1 + s * tau / 2)


def fit_transconductance(frequency, y21, weight):
    """(tau, Rational) with y21 = allpass(tau) Rational, tau the scanned delay that fits best."""
    best = None
    for tau in DELAY_SCAN_S:
        shaped = np.asarray(y21) / allpass(frequency, tau)
        rational = vector_fit(frequency, shaped, weight)
        error = float(np.sum((weight * np.abs(rational(frequency) - shaped)) ** 2))
        if best is None or error < best[0]:
            best = (error, float(tau), rational)
    return best[1], best[2]


# ACTIVE STAGE

REVERSE_SHARE = 0.01  # a reverse term is kept when it moves the input by more than this in band


@dataclass
class StageFit:
    y11: Rational
    y12: Rational
    y21: Rational
    y22: Rational
    tau_s: float
    reverse: bool

    def y(self, frequency):
        y = np.empty((len(frequency), 2, 2), dtype=complex)
        y[:, 0, 0] = self.y11(frequency)
        y[:, 0, 1] = self.y12(frequency)
        y[:, 1, 0] = allpass(frequency, self.tau_s) * self.y21(frequency)
        y[:, 1, 1] = self.y22(frequency)
        return y

    def card(self, prefix):
        values = {f"{prefix}_tau_s": self.tau_s}
        for name in ("11", "12", "21", "22"):
            values.update(getattr(self, f"y{name}").card(f"{prefix}_{name}"))
        return values


def reverse_share(frequency, y, inside, z0=50.0):
    """Largest |Y12 Y21| / |(Y11 + 1/z0)(Y22 + 1/z0)| in band: how far the output reaches the input."""
    share = np.abs(y[:, 0, 1] * y[:, 1, 0]) / np.abs((y[:, 0, 0] + 1 / z0) * (y[:, 1, 1] + 1 / z0))
    return float(share[inside].max())


def fit_stage(frequency, y, weight, inside):
    """Each Y-parameter of an active stage as a Rational, the transconductance with its delay."""
    y = np.asarray(y, dtype=complex)
    entries = {}
    for name, (i, j) in (("y11", (0, 0)), ("y22", (1, 1)), ("y12", (0, 1))):
        entries[name] = vector_fit(frequency, y[:, i, j], weight / np.maximum(np.abs(y[:, i, j]), 1e-6))
    tau, entries["y21"] = fit_transconductance(frequency, y[:, 1, 0], weight / np.maximum(np.abs(y[:, 1, 0]), 1e-6))
    reverse = reverse_share(frequency, y, inside) > REVERSE_SHARE
    if not reverse:
        entries["y12"] = ZERO_RATIONAL
    return StageFit(tau_s=tau, reverse=reverse, **entries)


# SWITCH: PI NETWORK

SWITCH_RECEIVE = ("sw_g0_s", "sw_c0_f", "sw_r1_ohm", "sw_l1_h", "sw_c1_f", "sw_r2_ohm", "sw_l2_h", "sw_c2_f",
                  "sw_r3_ohm", "sw_l3_h", "sw_c3_f", "sw_c4_f")
SWITCH_TRANSMIT = ("sw_g0_tx_s", "sw_c0_tx_f", "sw_r2_tx_ohm", "sw_l2_tx_h", "sw_c2_tx_f")
# starting values: Lsh and Csh, the off switch and its return, Cdc and Lin
SWITCH_START = {"sw_g0_s": 1e-5, "sw_c0_f": 25e-15, "sw_r1_ohm": 1.5, "sw_l1_h": 58e-12, "sw_c1_f": 1e-12,
                "sw_r2_ohm": 4, "sw_l2_h": 10e-12, "sw_c2_f": 150e-15, "sw_r3_ohm": 2.9, "sw_l3_h": 114e-12,
                "sw_c3_f": 600e-15, "sw_c4_f": 10e-15}
# the on switch with Cres and its return resonate near 60 GHz
SWITCH_TX_START = {"sw_g0_tx_s": 1e-3, "sw_c0_tx_f": 25e-15, "sw_r2_tx_ohm": 4, "sw_l2_tx_h": 3e-12,
                   "sw_c2_tx_f": 2.5e-12}
SWITCH_STARTS = 6


def _branch(s, r, l, c):
    return 1 / (r + s * l + 1 / (s * c))


def switch_y(frequency, values, transmit=False):
    """Y-parameters of the switch's pi network for a set of element values."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    v = dict(values)
    if transmit:
        v.update({"sw_g0_s": v["sw_g0_tx_s"], "sw_c0_f": v["sw_c0_tx_f"], "sw_r2_ohm": v["sw_r2_tx_ohm"],
                  "sw_l2_h": v["sw_l2_tx_h"], "sw_c2_f": v["sw_c2_tx_f"]})
    shunt = (v["sw_g0_s"] + s * v["sw_c0_f"] + _branch(s, v["sw_r1_ohm"], v["sw_l1_h"], v["sw_c1_f"])
             + _branch(s, v["sw_r2_ohm"], v["sw_l2_h"], v["sw_c2_f"]))
    series = _branch(s, v["sw_r3_ohm"], v["sw_l3_h"], v["sw_c3_f"])
    y = np.empty((s.size, 2, 2), dtype=complex)
    y[:, 0, 0] = shunt + series
    y[:, 1, 1] = series + s * v["sw_c4_f"]
    y[:, 0, 1] = y[:, 1, 0] = -series
    return y


def s_from_y(y, z0=50.0):
    identity = np.eye(2)
    return np.linalg.solve((identity + z0 * y).transpose(0, 2, 1), (identity - z0 * y).transpose(0, 2, 1)).transpose(0, 2, 1)


def fit_switch(frequency, s_receive, s_transmit, weight):
    """Element values of the pi network: receive first, then the transmit set with the rest held."""
    values = {}

    def solve(names, start, s_bench, transmit):
        def residual(logs):
            trial = {**values, **dict(zip(names, np.exp(logs)))}
            error = (s_from_y(switch_y(frequency, trial, transmit)) - s_bench) * np.sqrt(weight)[:, None, None]
            return np.concatenate([error.real.ravel(), error.imag.ravel()])

        origin = np.log([start[name] for name in names])
        generator = np.random.default_rng(1)
        best = None
        for attempt in range(SWITCH_STARTS):
            spread = generator.normal(0, 0.3, origin.size) if attempt else 0
            with np.errstate(over="ignore", invalid="ignore"):
                result = least_squares(residual, origin + spread, max_nfev=4000)
            if best is None or result.cost < best.cost:
                best = result
        values.update(dict(zip(names, (float(x) for x in np.exp(best.x)))))

    solve(SWITCH_RECEIVE, SWITCH_START, s_receive, False)
    solve(SWITCH_TRANSMIT, SWITCH_TX_START, s_transmit, True)
    return values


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


# KNEE OF A BLOCK

LEAST_COMPRESSION_DB = 0.1  # below this at the top level a knee is not read


def knee_amplitude(inputs, gains, match_db=COMPRESSION_DB):
    """Input amplitude of the 1 dB knee of the tanh that compresses match_db where the block does.

    The block's match_db point lies between the two levels around it, read
    with the compression growing as a power of the amplitude (the square, for
    a small drive), or linearly from a level that has not compressed. Where
    the sweep stops short of match_db, the tanh that gives the top level's
    compression is taken, once that compression is at least 0.1 dB; below
    that no knee is read.
    """
    if not 0 < match_db <= 3:
        raise ModelError(f"a knee is matched between 0 and 3 dB of compression, got {match_db!r}")
    match_drive = brentq(lambda drive: tanh_compression_db(drive) - match_db, 0.01, 5, xtol=1e-12)
    inputs = _levels("inputs", inputs)
    gains = _levels("gains", gains)
    if inputs.shape != gains.shape:
        raise ModelError(f"{inputs.size} input amplitudes and {gains.size} gains")
    if np.any(inputs <= 0) or np.any(gains <= 0):
        raise ModelError("amplitudes and gains must be positive")
    level = 20 * np.log10(inputs)
    _rising(level, "dB")
    compression = 20 * np.log10(gains[0] / gains)
    beyond = np.nonzero(compression >= match_db)[0]
    if beyond.size:
        at = _crossing(level, compression, int(beyond[0]), match_db, 0.0)
        return float(10 ** (at / 20) * TANH_P1DB_DRIVE / match_drive)
    top = float(compression[-1])
    if top < LEAST_COMPRESSION_DB:
        raise ModelError(f"the gain falls by {top:.3f} dB at the top level, too little to place a knee")
    drive = brentq(lambda x: tanh_compression_db(x) - top, 1e-3, match_drive, xtol=1e-12)
    return float(inputs[-1] * TANH_P1DB_DRIVE / drive)
