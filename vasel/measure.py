# =============================================================================
# measure.py : waveform and loop-gain measurements
# =============================================================================

import math
import pathlib

import numpy as np


class MeasurementError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Simulation output
# -----------------------------------------------------------------------------

def read_vectors(path):
    """A wrdata file written with wr_vecnames and wr_singlescale, as named arrays."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing simulation output {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number row") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")

    # ngspice can write a time point twice at a breakpoint; the later row stands.
    if names[0] == "time" and len(data) > 1:
        step = np.diff(data[:, 0])
        if np.any(step < 0):
            raise MeasurementError(f"{path}: time runs backwards")
        data = data[np.concatenate((step > 0, [True]))]
    return {name: data[:, index] for index, name in enumerate(names)}


def _check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and value must be equal-length vectors of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    return t, v


# -----------------------------------------------------------------------------
# Whole chopper periods
# -----------------------------------------------------------------------------

def whole_periods(start, stop, period):
    """The latest window of whole periods that ends at `stop` and begins at or after `start`."""
    if period <= 0:
        raise MeasurementError("period must be positive")
    count = math.floor((stop - start) / period * (1 + 1e-9))
    if count < 1:
        raise MeasurementError(f"window {start:g} to {stop:g} s holds no whole period of {period:g} s")
    return stop - count * period, stop


def _resample(t, v, start, stop, points_per_period, period):
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the waveform "
                               f"({t[0]:g} to {t[-1]:g} s)")
    count = int(round((stop - start) / period * points_per_period))
    grid = np.linspace(start, stop, count + 1)
    return grid, np.interp(grid, t, v)


def period_mean(t, v, period, start, stop):
    """Mean of v over whole periods between start and stop, exact for a piecewise-linear wave."""
    t, v = _check_wave(t, v)
    start, stop = whole_periods(start, stop, period)
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(values, times) / (stop - start))


def tone(t, v, frequency, start, stop, points_per_period=2000):
    """Peak amplitude and phase (rad, cosine reference at t = 0) of one frequency over whole cycles."""
    t, v = _check_wave(t, v)
    period = 1.0 / frequency
    start, stop = whole_periods(start, stop, period)
    grid, values = _resample(t, v, start, stop, points_per_period, period)
    values = values - values.mean()
    phasor = np.exp(-2j * np.pi * frequency * grid)
    weights = np.full(grid.size, 1.0)
    weights[0] = weights[-1] = 0.5
    coefficient = 2.0 * np.sum(weights * values * phasor) / (grid.size - 1)
    return float(abs(coefficient)), float(np.angle(coefficient))


def peak_to_peak(t, v, start, stop):
    t, v = _check_wave(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"window {start:g} to {stop:g} s holds fewer than two points")
    return float(v[inside].max() - v[inside].min())


# -----------------------------------------------------------------------------
# Folding over the chopper period
# -----------------------------------------------------------------------------

def fold(t, v, period, start, stop, origin, points=1000):
    """Mean waveform over the whole periods of a window, phase zero at `origin` (a reference
    edge, anywhere in time), its mean removed. The window need not start on the edge."""
    t, v = _check_wave(t, v)
    if points < 8:
        raise MeasurementError("a fold needs at least 8 points per period")
    start, stop = whole_periods(start, stop, period)
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the waveform")
    count = int(round((stop - start) / period))
    phase = np.arange(points) * period / points
    first = start + (origin + phase - start) % period
    times = first[None, :] + period * np.arange(count)[:, None]
    folded = np.interp(times, t, v).mean(axis=0)
    return phase, folded - folded.mean()


def edge_steps(phase, folded, period, guard):
    """Jumps of a folded wave at phase 0 and half a period, each from straight lines fitted
    to the quarter period on either side of the edge, `guard` seconds away from it."""
    phase = np.asarray(phase, dtype=float)
    folded = np.asarray(folded, dtype=float)
    span = period / 4 - guard
    if span <= guard:
        raise MeasurementError("the guard leaves no ramp to fit beside the edge")
    steps = []
    for edge in (0.0, period / 2):
        offset = (phase - edge + period / 2) % period - period / 2
        before = (offset > -span) & (offset < -guard)
        after = (offset > guard) & (offset < span)
        if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
            raise MeasurementError("too few points beside an edge")
        left = np.polyfit(offset[before], folded[before], 1)
        right = np.polyfit(offset[after], folded[after], 1)
        steps.append(float(right[1] - left[1]))
    return steps


# -----------------------------------------------------------------------------
# Settling and crossings
# -----------------------------------------------------------------------------

def settle_time(t, v, final, tolerance, after):
    """First time after `after` from which v stays within `tolerance` of `final`."""
    t, v = _check_wave(t, v)
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")
    window = t >= after
    if not np.any(window):
        raise MeasurementError(f"waveform ends before {after:g} s")
    times, values = t[window], v[window]
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return float(after)
    last = outside[-1]
    if last == values.size - 1:
        raise MeasurementError("waveform is still outside its tolerance at the end")
    return float(times[last + 1])


def crossing(t, v, level, rising=True, after=None):
    """Time of the first crossing of `level` in the given direction, by linear interpolation."""
    t, v = _check_wave(t, v)
    start = 0 if after is None else int(np.searchsorted(t, after))
    above = v[start:] > level
    edges = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    if edges.size == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    index = start + edges[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def chopper_slips(t, phase, period, level, start=0.0, tolerance=0.01):
    """Count the chopper periods that slipped: rising edges after `start` that do not
    follow the one before by one period. A phase with no regular edge at all counts
    as a slip of every expected period."""
    t, phase = _check_wave(t, phase)
    edges = []
    after = start
    while True:
        try:
            edge = crossing(t, phase, level, rising=True, after=after)
        except MeasurementError:
            break
        edges.append(edge)
        after = edge + period / 4
    expected = max(1, int((t[-1] - start) / period) - 1)
    if len(edges) < 2:
        return expected
    gaps = np.diff(edges)
    slips = int(np.count_nonzero(np.abs(gaps - period) > tolerance * period))
    missing = max(0, expected - len(edges) - 1)
    return slips + missing


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

def phase_margin(frequency, loop_gain, rhp_poles=0):
    """Phase margin and crossover of a loop gain T, with closed loop A / (1 + T).

    With no open-loop pole in the right half plane, T must be positive at the lowest
    frequency, so a loop wired for positive feedback is refused rather than read as a
    margin. With one such pole (another loop of the circuit that is unstable while this
    one is open), T starts near -180 degrees and its phase must rise toward the
    crossover, which is the Nyquist count of one counterclockwise encirclement.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 3:
        raise MeasurementError("frequency and loop gain must be equal-length vectors of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise MeasurementError("loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequency must be positive and increasing")
    if rhp_poles is None:
        rhp_poles = 0 if abs(np.angle(loop_gain[0])) <= np.pi / 2 else 1
    if rhp_poles not in (0, 1):
        raise MeasurementError("only zero or one open-loop right-half-plane pole is handled")

    magnitude = np.abs(loop_gain)
    phase = np.angle(loop_gain)
    if rhp_poles:
        phase = np.where(phase > 0, phase - 2 * np.pi, phase)
    phase = np.unwrap(phase)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain is {magnitude[0]:.3g} at the lowest frequency, not above one")
    start = math.degrees(phase[0])
    if rhp_poles == 0 and abs(start) > 90 + 1e-9:
        raise MeasurementError(f"loop gain phase is {start:.1f} deg at the lowest frequency, "
                               "so the loop feeds back positively")

    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain does not fall to one within the sweep")
    index = below[0]
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    crossover = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])

    if rhp_poles:
        if not -180 - 60 < start < -90:
            raise MeasurementError(f"loop gain phase is {start:.1f} deg at the lowest frequency, "
                                   "which one right-half-plane pole does not explain")
        if not math.degrees(phase_at) > start:
            raise MeasurementError("loop gain phase does not rise from its start toward the crossover, "
                                   "so the encirclement that one right-half-plane pole needs is missing")
    return float(180.0 + math.degrees(phase_at)), float(crossover)


# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

def worst(values, bound):
    """The value nearest failing: the largest for a 'max' bound, the smallest for a 'min' bound."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values to choose from")
    if any(not math.isfinite(value) for value in values):
        raise MeasurementError("a value is not finite")
    if bound == "max":
        return max(values)
    if bound == "min":
        return min(values)
    raise MeasurementError(f"bound must be 'max' or 'min', not {bound!r}")


def reduction_db(off, on):
    """Ratio of two ripple amplitudes in dB, off over on."""
    if not (off > 0 and on > 0):
        raise MeasurementError(f"ripple amplitudes must be positive (off {off:g}, on {on:g})")
    return 20.0 * math.log10(off / on)
