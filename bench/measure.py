# ==============================================================================
# measure.py : edges, phase error, frequency error, settling and power
# ==============================================================================

import warnings

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the figure asked of it."""


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """ngspice wrdata columns (time, value) for each name in order, as {name: (t, v)}."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: (table[:, 2 * k], table[:, 2 * k + 1]) for k, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def _checked(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds values that are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated; edge is rise or fall."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    t, v = _checked(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    step = np.where(v1 != v0, v1 - v0, 1.0)
    return t0 + (level - v0) / step * (t1 - t0)


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges):
    """(t_ref, t_fb - t_ref) for each reference edge, paired with the nearest feedback edge.

    Positive error means the feedback edge is late. A reference edge with no
    feedback edge within half a reference period is left out at the ends of
    the record and is an error in its middle.
    """
    ref, fb = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if ref.size < 3 or fb.size < 3:
        raise MeasureError(f"{ref.size} reference and {fb.size} feedback edges: too few to pair")
    period = float(np.median(np.diff(ref)))
    nearest = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    before, after = fb[nearest - 1], fb[nearest]
    match = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    error = match - ref
    good = np.abs(error) < period / 2
    first, last = np.argmax(good), good.size - np.argmax(good[::-1])
    if not good.any() or not good[first:last].all():
        raise MeasureError("a reference edge in the record has no feedback edge within half a period")
    return ref[first:last], error[first:last]


def freq_err_ppm(ref_times, errors, periods=20):
    """Phase drift over the last periods reference periods, as ppm of frequency."""
    ref_times, errors = np.asarray(ref_times, float), np.asarray(errors, float)
    if errors.size < periods + 1 or ref_times.size != errors.size:
        raise MeasureError(f"{errors.size} phase errors: the last {periods} periods need {periods + 1}")
    drift = errors[-1] - errors[-1 - periods]
    span = ref_times[-1] - ref_times[-1 - periods]
    return abs(drift) / span * 1e6


def settle_time(ref_times, errors, band, periods=20):
    """Time from the first reference edge until the phase error stays within band of its final value.

    The final value is the mean over the last periods reference periods.
    """
    ref_times, errors = np.asarray(ref_times, float), np.asarray(errors, float)
    if errors.size < periods + 1 or ref_times.size != errors.size:
        raise MeasureError(f"{errors.size} phase errors: too few to judge settling")
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    final = errors[-periods:].mean()
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if outside.size and outside[-1] >= errors.size - periods:
        raise MeasureError("the phase error is still outside the band in the final periods")
    settled = 0 if not outside.size else outside[-1] + 1
    return ref_times[settled] - ref_times[0]


def window_mean(t, v, start, stop):
    """Time average of v between start and stop."""
    t, v = _checked(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start)


def average_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply between start and stop.

    current is ngspice's branch current of the supply source, which is negative
    while the source delivers power.
    """
    return -vdd * window_mean(t, current, start, stop)


# ------------------------------------------------------------------------------
# Clock phases
# ------------------------------------------------------------------------------

def shortest_phases(t, v, level, start=0.0):
    """Shortest whole high phase and shortest whole low phase after start.

    Only phases with both edges inside the record count.
    """
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    rise, fall = rise[rise > start], fall[fall > start]
    high = [after - edge for edge in rise for after in fall[fall > edge][:1]]
    low = [after - edge for edge in fall for after in rise[rise > edge][:1]]
    if not high or not low:
        raise MeasureError(f"{len(rise)} rising and {len(fall)} falling edges after {start:g} s: no whole high and low phase")
    return min(high), min(low)


# ------------------------------------------------------------------------------
# Loss of reference
# ------------------------------------------------------------------------------

def missing_edge(ref_rises):
    """Time of the first missing reference edge: the last rising edge plus the median period before it."""
    rises = np.asarray(ref_rises, float)
    if rises.ndim != 1 or rises.size < 3 or not np.all(np.isfinite(rises)):
        raise MeasureError(f"{rises.size} reference edges: three or more are needed to find the missing one")
    gaps = np.diff(rises)
    if np.any(gaps <= 0):
        raise MeasureError("the reference edges do not rise in time")
    return float(rises[-1] + np.median(gaps))


def flag_periods(ref_rises, flag_rises, fb_rises):
    """Feedback periods from the first missing reference edge to the flag's first rising edge.

    The feedback period is the median over the feedback edges before the
    missing reference edge. A flag raised while the reference still ran, or
    never raised, is an error.
    """
    missing = missing_edge(ref_rises)
    flags, fb = np.asarray(flag_rises, float), np.asarray(fb_rises, float)
    early = flags[flags <= ref_rises[-1]]
    if early.size:
        raise MeasureError(f"the flag rose at {early[0] * 1e9:.3f} ns, while the reference still ran")
    if not flags.size:
        raise MeasureError("the flag never rose")
    before = fb[fb < missing]
    if before.size < 3:
        raise MeasureError(f"{before.size} feedback edges before the missing reference edge: too few for a period")
    period = float(np.median(np.diff(before)))
    if period <= 0:
        raise MeasureError("the feedback edges do not rise in time")
    return (float(flags[0]) - missing) / period


def phase_widths(t, v, level, start, stop):
    """Widths of the whole high phases and whole low phases between start and stop."""
    if not start < stop:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    rise, fall = rise[(rise >= start) & (rise <= stop)], fall[(fall >= start) & (fall <= stop)]
    high = np.array([after - edge for edge in rise for after in fall[fall > edge][:1]])
    low = np.array([after - edge for edge in fall for after in rise[rise > edge][:1]])
    if not high.size or not low.size:
        raise MeasureError(f"{rise.size} rising and {fall.size} falling edges from {start:g} to {stop:g} s: "
                           "no whole high and low phase")
    return high, low


def shortest_pulse(waves, level, start, stop):
    """Shortest whole high or low phase of any of waves, each (t, v), between start and stop."""
    if not waves:
        raise MeasureError("no waveform to measure")
    return float(min(min(high.min(), low.min()) for high, low in
                     (phase_widths(t, v, level, start, stop) for t, v in waves)))


def clock_running(rises, after, period, count=3, tolerance=0.05):
    """Whether count whole periods of a clock of the given period follow after, each within tolerance."""
    rises = np.asarray(rises, float)
    rises = rises[rises > after]
    if rises.size < count + 1:
        return False
    return bool(np.all(np.abs(np.diff(rises[:count + 1]) / period - 1) <= tolerance))
