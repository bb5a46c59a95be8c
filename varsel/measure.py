import math
import numbers
from collections.abc import Mapping
from pathlib import Path

import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN
from scipy.interpolate import CubicSpline

T0 = 290.0  # K, reference temperature of the noise figure
FREQUENCY_TOLERANCE = 1e-6  # relative, sweep point against a requested frequency
MIN_STEPS_PER_PERIOD = 10  # largest transient step is a tenth of a period
GRID_POINTS_PER_PERIOD = 64
NOISE_FIGURE_CEILING_DB = 60.0
FINAL_FRACTION = 0.1  # tail of a record that sets its final value


class MeasureError(Exception):
    """A figure that cannot be measured from the data given."""


# INPUT CHECKS

def _floats(name, values):
    if values is None:
        raise MeasureError(f"{name}: no data")
    if np.iscomplexobj(values):
        raise MeasureError(f"{name}: complex where real values are needed")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not numeric") from None
    if array.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number) or number <= 0:
        raise MeasureError(f"{name}: must be positive and finite, got {value!r}")
    return number


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: must be finite, got {value!r}")
    return number


def _record(time, value):
    time = _floats("time", time)
    value = _floats("value", value)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasureError(
            f"time and value must be 1-D of one length, got {time.shape} and {value.shape}")
    if time.size < 2:
        raise MeasureError("record has fewer than 2 samples")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"time decreases after t = {time[np.argmax(step < 0)]:.6g} s")

    # A repeated time point (a breakpoint printed twice) keeps its last value.
    keep = np.append(step > 0, True)
    return time[keep], value[keep]


# WRDATA FILES

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _layout(path, header):
    """Map each vector of a wrdata header to its one (real) or two (complex) columns."""
    scale = header[0]
    if _is_number(scale):
        raise MeasureError(f"{path}: no header line, the deck must set wr_vecnames")
    layout = {scale: (0,)}
    column = 1
    while column < len(header):
        name = header[column]
        if name == scale:
            raise MeasureError(
                f"{path}: scale '{scale}' repeated in the header, the deck must set wr_singlescale")
        if name in layout:
            raise MeasureError(f"{path}: vector '{name}' appears more than once in the header")
        if column + 1 < len(header) and header[column + 1] == name:
            layout[name] = (column, column + 1)
            column += 2
        else:
            layout[name] = (column,)
            column += 1
    return layout


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale first, then every vector by its name. A complex vector
    fills two columns under the same name (real, then imaginary) and comes back
    complex.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0][1]
    layout = _layout(path, header)
    if len(lines) < 2:
        raise MeasureError(f"{path}: header only, no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} columns, the header has {len(header)}")
        row = []
        for column, field in enumerate(fields):
            try:
                entry = float(field)
            except ValueError:
                raise MeasureError(
                    f"{path}: line {number}, column {column + 1}: '{field}' is not a number") from None
            if not math.isfinite(entry):
                raise MeasureError(
                    f"{path}: line {number}, column {column + 1}: '{field}' is not finite")
            row.append(entry)
        rows.append(row)
    table = np.array(rows)

    vectors = {}
    for name, columns in layout.items():
        if len(columns) == 2:
            vectors[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            vectors[name] = table[:, columns[0]]
    return vectors


# S-PARAMETERS

def two_port(freq, s11, s21, s12, s22, z0=50):
    freq = _floats("freq", freq)
    if freq.ndim != 1:
        raise MeasureError(f"freq must be 1-D, got shape {freq.shape}")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("freq must be positive and strictly increasing")

    terms = {}
    for name, term in (("s11", s11), ("s21", s21), ("s12", s12), ("s22", s22)):
        if term is None:
            raise MeasureError(f"{name}: no data")
        try:
            term = np.asarray(term, dtype=complex)
        except (TypeError, ValueError):
            raise MeasureError(f"{name}: not numeric") from None
        if term.shape != freq.shape:
            raise MeasureError(f"{name} has shape {term.shape}, freq has {freq.shape}")
        if not np.all(np.isfinite(term)):
            raise MeasureError(f"{name}: contains NaN or infinity")
        terms[name] = term

    s = np.empty((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0] = terms["s11"]
    s[:, 1, 0] = terms["s21"]
    s[:, 0, 1] = terms["s12"]
    s[:, 1, 1] = terms["s22"]
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s,
                        z0=_positive("z0", z0))


def _check_two_port(network):
    if not isinstance(network, skrf.Network) or network.nports != 2:
        raise MeasureError("a two-port skrf.Network is needed")


def _band(network, f_low, f_high):
    """Sweep points from f_low to f_high, both included to within 1 ppm."""
    _check_two_port(network)
    f_low = _finite("f_low", f_low)
    f_high = _finite("f_high", f_high)
    if f_low > f_high:
        raise MeasureError(f"band {f_low:.6g} to {f_high:.6g} Hz is reversed")
    frequency = network.f
    inside = ((frequency >= f_low * (1 - FREQUENCY_TOLERANCE))
              & (frequency <= f_high * (1 + FREQUENCY_TOLERANCE)))
    if not inside.any():
        raise MeasureError(f"no sweep point from {f_low:.6g} to {f_high:.6g} Hz")
    return inside


def _db(magnitude):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(magnitude)


def s21_db_at(network, f0):
    """|S21| in dB at a sweep point, never interpolated."""
    _check_two_port(network)
    f0 = _positive("f0", f0)
    offset = np.abs(network.f - f0)
    index = int(np.argmin(offset))
    if offset[index] > FREQUENCY_TOLERANCE * f0:
        raise MeasureError(
            f"{f0:.9g} Hz is not a point of the sweep (nearest {network.f[index]:.9g} Hz)")
    return float(_db(abs(network.s[index, 1, 0])))


def s11_worst_db(network, f_low, f_high):
    inside = _band(network, f_low, f_high)
    return float(_db(np.abs(network.s[inside, 0, 0])).max())


def s22_worst_db(network, f_low, f_high):
    inside = _band(network, f_low, f_high)
    return float(_db(np.abs(network.s[inside, 1, 1])).max())


def s21_band_db(network, f_low, f_high):
    """Least and greatest |S21| in dB over the band."""
    inside = _band(network, f_low, f_high)
    gain = _db(np.abs(network.s[inside, 1, 0]))
    return float(gain.min()), float(gain.max())


def s21_peak_frequency(network, f_low, f_high):
    """Sweep point of greatest |S21| over the span, in Hz. Ties go to the lowest."""
    inside = _band(network, f_low, f_high)
    index = int(np.argmax(np.abs(network.s[inside, 1, 0])))
    return float(network.f[inside][index])


def gain_step_band_db(high, low, f_low, f_high):
    """Least and greatest of high-gain less low-gain |S21| in dB, point by point over the band.

    The two sweeps must share their frequency grid, because the step is never
    interpolated.
    """
    _check_two_port(high)
    _check_two_port(low)
    if high.f.shape != low.f.shape or not np.allclose(high.f, low.f, rtol=FREQUENCY_TOLERANCE, atol=0):
        raise MeasureError(
            f"the two sweeps differ in frequency ({high.f.size} points from {high.f[0]:.6g} Hz "
            f"against {low.f.size} from {low.f[0]:.6g} Hz)")
    inside = _band(high, f_low, f_high)
    step = _db(np.abs(high.s[inside, 1, 0])) - _db(np.abs(low.s[inside, 1, 0]))
    if not np.all(np.isfinite(step)):
        raise MeasureError("S21 is zero at a point of the band, so the step has no value there")
    return float(step.min()), float(step.max())


def k_min(network, f_low, f_high):
    """Least Rollett K over the band. K is infinite where S12 S21 is zero."""
    inside = _band(network, f_low, f_high)
    factor = network.stability[inside]
    if np.any(np.isnan(factor)):
        raise MeasureError("Rollett K is NaN in the band")
    return float(factor.min())


def delta_max(network, f_low, f_high):
    """Greatest |S11 S22 - S12 S21| over the band."""
    inside = _band(network, f_low, f_high)
    return float(np.abs(np.linalg.det(network.s[inside])).max())


# NOISE

def noise_figure_db(inoise_v2_per_hz, source_ohms):
    """Noise figure referred to 290 K from ngspice's input-referred noise.

    The density is V^2/Hz at the input source, which sits in series with a
    noiseless source resistor, whatever temperature the run used.
    """
    density = _floats("inoise_v2_per_hz", inoise_v2_per_hz)
    if np.any(density < 0):
        raise MeasureError("inoise_v2_per_hz: negative noise density")
    source_ohms = _positive("source_ohms", source_ohms)

    figure = 10 * np.log10(1 + density / (4 * BOLTZMANN * T0 * source_ohms))

    # ngspice writes V/sqrt(Hz) unless the deck sets sqrnoise, which puts the
    # figure near 90 dB, so a figure this high is refused rather than reported.
    if np.any(figure > NOISE_FIGURE_CEILING_DB):
        raise MeasureError(
            f"noise figure above {NOISE_FIGURE_CEILING_DB:g} dB: the density looks like "
            "V/sqrt(Hz), the deck must set sqrnoise")
    return float(figure) if figure.ndim == 0 else figure


# TRANSIENT

def tone_amplitude(time, value, frequency, start, periods):
    """Amplitude of the tone at frequency from a DFT over whole periods.

    The samples in the window are resampled by a cubic spline onto a uniform
    grid, because the transient's own steps are not uniform. The largest step
    in the window must not exceed a tenth of the period.
    """
    time, value = _record(time, value)
    frequency = _positive("frequency", frequency)
    start = _finite("start", start)
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods <= 0:
        raise MeasureError(f"periods must be a positive whole number, got {periods!r}")

    # window
    period = 1 / frequency
    stop = start + periods * period
    slack = 1e-6 * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s runs past the record "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    # sampling density
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), time.size - 1)
    largest_step = np.diff(time[first:last + 1]).max()
    if largest_step > period / MIN_STEPS_PER_PERIOD:
        raise MeasureError(
            f"time step of {largest_step:.3g} s in the window is more than 1/"
            f"{MIN_STEPS_PER_PERIOD} of the {period:.3g} s period")

    # uniform resampling and DFT
    local = slice(max(first - 2, 0), min(last + 3, time.size))
    spline = CubicSpline(time[local], value[local])
    count = periods * GRID_POINTS_PER_PERIOD
    phase = np.arange(count) / count
    grid = np.clip(start + periods * period * phase, time[0], time[-1])
    samples = spline(grid)
    phasor = 2 / count * np.sum(samples * np.exp(-2j * np.pi * periods * phase))
    return float(abs(phasor))


def power_gain_db(output_amplitude, source_emf_amplitude):
    """Transducer gain from a 50 ohm source into an equal 50 ohm load."""
    output_amplitude = _positive("output_amplitude", output_amplitude)
    source_emf_amplitude = _positive("source_emf_amplitude", source_emf_amplitude)
    return 20 * math.log10(output_amplitude / (source_emf_amplitude / 2))


def settle_time(time, value, edge_time, tolerance):
    """Time from edge_time until value last enters final +/- tolerance.

    The final value is the time-weighted mean of the last 10% of the record.
    A value already inside the band at the edge, and inside ever after,
    settles in zero time.
    """
    time, value = _record(time, value)
    edge_time = _finite("edge_time", edge_time)

    # final value
    tail_start = time[-1] - FINAL_FRACTION * (time[-1] - time[0])
    if edge_time >= tail_start and edge_time < time[-1]:
        raise MeasureError(
            f"edge at {edge_time:.6g} s lies in the last 10% of the record, "
            "which sets the final value")
    tail = time > tail_start
    tail_time = np.concatenate(([tail_start], time[tail]))
    tail_value = np.concatenate(([np.interp(tail_start, time, value)], value[tail]))
    final = np.trapezoid(tail_value, tail_time) / (tail_time[-1] - tail_time[0])
    return settle_time_to(time, value, edge_time, final, tolerance)


def settle_time_to(time, value, edge_time, final, tolerance):
    """Time from edge_time until value last enters a given final +/- tolerance.

    The record must end inside the band, or the value is taken as never
    settling.
    """
    time, value = _record(time, value)
    edge_time = _finite("edge_time", edge_time)
    final = _finite("final", final)
    tolerance = _positive("tolerance", tolerance)
    if edge_time >= time[-1]:
        raise MeasureError(f"no samples after the edge at {edge_time:.6g} s")
    if edge_time < time[0]:
        raise MeasureError(f"edge at {edge_time:.6g} s comes before the record starts")

    # last entry into the band
    after = time > edge_time
    sample_time = np.concatenate(([edge_time], time[after]))
    sample_value = np.concatenate(([np.interp(edge_time, time, value)], value[after]))
    outside = np.nonzero(np.abs(sample_value - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    if index == sample_time.size - 1:
        raise MeasureError(
            f"value never settles: {sample_value[-1]:.6g} at the end of the record is outside "
            f"{final:.6g} +/- {tolerance:.3g}")
    boundary = final + math.copysign(tolerance, sample_value[index] - final)
    fraction = ((sample_value[index] - boundary)
                / (sample_value[index] - sample_value[index + 1]))
    crossing = sample_time[index] + fraction * (sample_time[index + 1] - sample_time[index])
    return float(crossing - edge_time)


def settle_time_db(time, amplitude, edge_time, band_db):
    """Time from edge_time until a tone amplitude last enters its final value +/- band_db.

    The band is taken on the amplitude in dB, so a step down and a step up of
    the same ratio settle alike.
    """
    time, amplitude = _record(time, amplitude)
    if np.any(amplitude <= 0):
        raise MeasureError("amplitude must be positive to be read in dB")
    return settle_time(time, 20 * np.log10(amplitude), edge_time, _positive("band_db", band_db))


# WORST CASE

def worst(values, sense):
    """Worst of values for sense "min" or "max", as (value, key).

    The key is the mapping's key or the sequence index. Ties go to the first.
    """
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', got {sense!r}")
    if isinstance(values, Mapping):
        items = list(values.items())
    elif isinstance(values, (str, bytes)) or values is None:
        raise MeasureError(f"values must be a mapping or a sequence, got {values!r}")
    else:
        try:
            items = list(enumerate(values))
        except TypeError:
            raise MeasureError(f"values must be a mapping or a sequence, got {values!r}") from None
    if not items:
        raise MeasureError("no values to pick a worst from")

    checked = []
    for key, value in items:
        if value is None:
            raise MeasureError(f"value for {key!r} is missing")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"value for {key!r} is not a number ({value!r})") from None
        if math.isnan(number):
            raise MeasureError(f"value for {key!r} is NaN")
        checked.append((number, key))

    pick = min if sense == "min" else max
    return pick(checked, key=lambda pair: pair[0])
