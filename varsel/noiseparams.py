import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from varsel.measure import FREQUENCY_TOLERANCE, MeasureError, read_wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0

# Source reflections for a noise-parameter run: the match and two rings about it,
# spread so that the four unknowns of the fit are well separated.
SOURCE_REFLECTIONS = (0, *(0.4 * np.exp(1j * math.radians(a)) for a in (0, 90, 180, 270)),
                      *(0.6 * np.exp(1j * math.radians(a)) for a in (45, 135, 225, 315)))
TUNER_BLOCK_F = 1e-6  # series capacitor of an inductive source, a short at 60 GHz
TUNER_NO_L_H = 1e-15


@dataclass
class NoiseParameters:
    fmin: float        # linear
    rn_ohm: float
    yopt_s: complex

    @property
    def nfmin_db(self):
        return 10 * math.log10(self.fmin)

    @property
    def zopt(self):
        return 1 / self.yopt_s

    def gamma_opt(self, z0=Z0):
        zopt = 1 / self.yopt_s
        return (zopt - z0) / (zopt + z0)

    def factor(self, ys):
        """Noise factor from a source admittance ys."""
        ys = np.asarray(ys, dtype=complex)
        return self.fmin + self.rn_ohm / ys.real * np.abs(ys - self.yopt_s) ** 2

    def correlation(self):
        """(Gu, Ycor) of the chain representation: en^2 = 4kT0 Rn, in = iu + Ycor en, iu^2 = 4kT0 Gu."""
        gcor = (self.fmin - 1) / (2 * self.rn_ohm) - self.yopt_s.real
        gu = self.rn_ohm * (self.yopt_s.real ** 2 - gcor ** 2)
        return gu, complex(gcor, -self.yopt_s.imag)


@dataclass
class Tuner:
    r_ohm: float
    l_h: float
    c_f: float

    def impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return self.r_ohm + 1j * omega * self.l_h + 1 / (1j * omega * self.c_f)


def tuners(frequency, reflections=SOURCE_REFLECTIONS, z0=Z0):
    """Series R, L and C sources that present each reflection at frequency."""
    omega = 2 * math.pi * frequency
    out = []
    for gamma in reflections:
        z = z0 * (1 + gamma) / (1 - gamma)
        if z.imag >= 0:
            out.append(Tuner(z.real, z.imag / omega + 1 / (omega ** 2 * TUNER_BLOCK_F), TUNER_BLOCK_F))
        else:
            out.append(Tuner(z.real, TUNER_NO_L_H, 1 / (omega * (omega * TUNER_NO_L_H - z.imag))))
    return out


def factor_from_inoise(inoise_v2_per_hz, source_ohms):
    """Noise factor from the input-referred noise of a noiseless source of resistance source_ohms."""
    value = float(inoise_v2_per_hz)
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"input noise {inoise_v2_per_hz!r} is not a power density")
    if not source_ohms > 0:
        raise MeasureError(f"source resistance {source_ohms!r} must be positive")
    return 1 + value / (4 * BOLTZMANN * T0 * source_ohms)


def fit(source_admittances, factors):
    """Noise parameters from noise factors at four or more source admittances.

    Lane's linear form F Gs = A Gs + B |Ys|^2 + C + D Bs, solved in the
    least-squares sense with each row divided by Gs, so the residual is in F.
    """
    ys = np.asarray(source_admittances, dtype=complex)
    f = np.asarray(factors, dtype=float)
    if ys.ndim != 1 or f.shape != ys.shape:
        raise MeasureError("one noise factor is needed for each source admittance")
    if ys.size < 4:
        raise MeasureError(f"a noise-parameter fit needs four source admittances or more, got {ys.size}")
    if not (np.all(np.isfinite(ys)) and np.all(np.isfinite(f))):
        raise MeasureError("a source admittance or noise factor is not finite")
    if np.any(ys.real <= 0):
        raise MeasureError("every source must have a positive conductance")
    if np.any(f < 1):
        raise MeasureError(f"a noise factor below 1 ({f.min():.4g}) is not a noise factor")
    gs, bs = ys.real, ys.imag
    design = np.column_stack([gs, np.abs(ys) ** 2, np.ones_like(gs), bs]) / gs[:, None]
    if np.linalg.matrix_rank(design) < 4:
        raise MeasureError("the source admittances do not separate the four noise parameters")
    (a, b, c, d), *_ = np.linalg.lstsq(design, f, rcond=None)
    if b <= 0:
        raise MeasureError(f"the fit gives Rn = {b:.4g} ohm, not a noise resistance")
    bopt = -d / (2 * b)
    gopt_squared = c / b - bopt ** 2
    if gopt_squared <= 0:
        raise MeasureError("the fit gives no positive optimum source conductance")
    gopt = math.sqrt(gopt_squared)
    fmin = a + 2 * b * gopt
    if fmin < 1:
        raise MeasureError(f"the fit gives Fmin = {fmin:.4g}, below 1")
    return NoiseParameters(float(fmin), float(b), complex(gopt, bopt))


# RECORDS OF THE NOISE_PARAMS BENCH

MODES = ("hg", "lg")
SOURCE_COLUMNS = ("inoise_spectrum", "source_r", "source_l", "source_c")
MATCH_TOLERANCE = 1e-3  # |Gamma| of the source taken as the 50 ohm match


@dataclass
class SourceRun:
    frequency: np.ndarray  # Hz, shared by every source
    tuners: list           # Tuner of each source, as ngspice ran it
    factors: np.ndarray    # noise factor, one row for each source

    def admittances(self, index):
        """Source admittances at the index-th frequency point."""
        return np.array([1 / tuner.impedance(self.frequency[index]) for tuner in self.tuners])

    def point(self, frequency):
        """Index of a sweep point, never interpolated."""
        offset = np.abs(self.frequency - frequency)
        index = int(np.argmin(offset))
        if offset[index] > FREQUENCY_TOLERANCE * frequency:
            raise MeasureError(
                f"{frequency:.9g} Hz is not a point of the sweep (nearest {self.frequency[index]:.9g} Hz)")
        return index

    def matched(self, frequency):
        """Index of the source that presents 50 ohm at frequency."""
        reflections = [abs((tuner.impedance(frequency) - Z0) / (tuner.impedance(frequency) + Z0))
                       for tuner in self.tuners]
        index = int(np.argmin(reflections))
        if reflections[index] > MATCH_TOLERANCE:
            raise MeasureError(
                f"no source presents {Z0:g} ohm at {frequency:.6g} Hz (nearest |Gamma| {reflections[index]:.3g})")
        return index

    def fit(self):
        """Noise parameters at each frequency point."""
        return [fit(self.admittances(index), self.factors[:, index]) for index in range(self.frequency.size)]


def _column(path, data, name):
    if name not in data:
        raise MeasureError(f"{path}: no vector {name}")
    return data[name]


def read_sources(folder, mode, count=len(SOURCE_REFLECTIONS)):
    """The noise_params bench's records of one mode, noise_MODE_1.txt to noise_MODE_COUNT.txt."""
    if mode not in MODES:
        raise MeasureError(f"mode {mode!r} is neither hg nor lg")
    frequency = None
    tuners, factors = [], []
    for number in range(1, count + 1):
        path = Path(folder) / f"noise_{mode}_{number}.txt"
        data = read_wrdata(path)
        inoise, *elements = (_column(path, data, name) for name in SOURCE_COLUMNS)
        if frequency is None:
            frequency = data["frequency"]
            if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
                raise MeasureError(f"{path}: expected two or more points of rising frequency")
        elif data["frequency"].shape != frequency.shape or not np.allclose(
                data["frequency"], frequency, rtol=FREQUENCY_TOLERANCE, atol=0):
            raise MeasureError(f"{path}: frequency points differ from noise_{mode}_1.txt")
        for name, values in zip(SOURCE_COLUMNS[1:], elements):
            if np.any(values != values[0]):
                raise MeasureError(f"{path}: {name} changes within the sweep")
        tuner = Tuner(*(float(values[0]) for values in elements))
        if not (tuner.r_ohm > 0 and tuner.l_h > 0 and tuner.c_f > 0):
            raise MeasureError(f"{path}: source R, L and C must be positive, got {tuner}")
        tuners.append(tuner)
        factors.append([factor_from_inoise(value, tuner.r_ohm) for value in inoise])
    return SourceRun(frequency, tuners, np.array(factors))
