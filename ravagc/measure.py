"""Amplitude, envelope and settling measurements on transient waveforms."""

import numpy as np

from ravagc.waves import MeasureError

REFERENCE_VPP = 0.2


def _check_record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise MeasureError("time and value must be equal 1-D arrays of 4 points or more")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    return time, value


def cycle_pp(time, value, frequency, start):
    """Peak-to-peak of one whole cycle starting at start, on a fine uniform grid."""
    period = 1.0 / frequency
    if start < time[0] or start + period > time[-1] * (1 + 1e-12):
        raise MeasureError(f"cycle at {start:.4g} s lies outside the record")
    grid = np.linspace(start, start + period, 401)
    samples = np.interp(grid, time, value)
    return samples.max() - samples.min()


def envelope(time, value, frequency, start, stop):
    """Peak-to-peak of each whole cycle from start up to stop.

    Returns the start time of each cycle and its peak-to-peak value.
    """
    time, value = _check_record(time, value)
    period = 1.0 / frequency
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("no whole cycle between start and stop")
    starts = start + period * np.arange(count)
    return starts, np.array([cycle_pp(time, value, frequency, t) for t in starts])


def settled_pp(time, value, frequency, cycles, end=None):
    """Mean peak-to-peak over the last whole cycles that end at end (default: the record's end)."""
    time, value = _check_record(time, value)
    end = time[-1] if end is None else end
    start = end - cycles / frequency
    if start < time[0]:
        raise MeasureError("record is shorter than the cycles asked for")
    _, pp = envelope(time, value, frequency, start, end)
    return float(pp.mean())


def db_re_reference(vpp, reference=REFERENCE_VPP):
    """Amplitude in dB relative to the regulated 200 mVpp."""
    if not vpp > 0:
        raise MeasureError(f"amplitude {vpp!r} is not positive")
    return 20.0 * np.log10(vpp / reference)


def half_cycle_peaks(time, value, frequency, start, stop):
    """Peaks of the full-wave output, one for each half cycle from start up to stop.

    The DC level is the mean of the last whole cycle before stop. Each half
    period is searched on a fine grid and the peak is refined by a parabola;
    a maximum at a window edge belongs to the next window and is dropped.
    Returns the peak times and the peak-to-peak amplitudes (twice each peak).
    """
    time, value = _check_record(time, value)
    period = 1.0 / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12) or stop - start < 2 * period:
        raise MeasureError("peak window lies outside the record or is under two cycles")
    points = 200
    count = int(np.floor((stop - start) / (period / 2) + 1e-9))
    grid = start + (period / 2) * np.arange(count * points + 1) / points
    samples = np.interp(grid, time, value)
    last = (grid >= stop - period) & (grid <= stop)
    level = np.abs(samples - samples[last].mean())
    peak_times, peak_pp = [], []
    for index in range(count):
        window = level[index * points:(index + 1) * points + 1]
        top = int(np.argmax(window))
        if top == 0 or top == points:
            continue
        left, middle, right = window[top - 1:top + 2]
        curvature = left - 2 * middle + right
        shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
        peak = middle - 0.25 * (left - right) * shift
        peak_times.append(grid[index * points + top] + shift * (period / 2) / points)
        peak_pp.append(2 * peak)
    if len(peak_times) < 4:
        raise MeasureError("fewer than four half-cycle peaks found")
    return np.array(peak_times), np.array(peak_pp)


def settling_time(time, value, frequency, step_time, stop, band_db=1.5, reference=REFERENCE_VPP):
    """Time after step_time until the envelope stays within band_db of reference.

    The envelope is read peak by peak on the full-wave output. The entry into
    the band is interpolated between the last peak outside it and the first
    peak after, on the dB scale, so the answer is not quantised to cycles. A
    record whose last peak is still outside the band has not settled and
    raises MeasureError; 0 means every peak after the step lies inside.
    """
    times, pp = half_cycle_peaks(time, value, frequency, step_time, stop)
    level = np.abs(20.0 * np.log10(np.maximum(pp, 1e-12) / reference))
    outside = level > band_db
    if outside[-1]:
        raise MeasureError(f"not settled by {stop:.4g} s: last peak {level[-1]:.2f} dB off")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    share = (level[last] - band_db) / (level[last] - level[last + 1])
    entry = times[last] + share * (times[last + 1] - times[last])
    return float(entry - step_time)


def tone_phasor(time, value, frequency):
    """Complex amplitude of one tone over a record of whole periods (least squares with a DC term)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    basis = np.column_stack([np.ones_like(time), np.cos(2 * np.pi * frequency * time),
                             np.sin(2 * np.pi * frequency * time)])
    coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return coefficients[0], coefficients[1] - 1j * coefficients[2]
