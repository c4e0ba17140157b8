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


def settling_time(time, value, frequency, step_time, stop, band_db=1.5, reference=REFERENCE_VPP):
    """Time after step_time until the cycle amplitude stays within band_db of reference.

    The answer is the end of the last cycle that lies outside the band, less
    step_time, or 0 when every cycle is inside. A record whose last cycle is
    still outside the band has not settled and raises MeasureError.
    """
    starts, pp = envelope(time, value, frequency, step_time, stop)
    level = 20.0 * np.log10(np.maximum(pp, 1e-12) / reference)
    outside = np.abs(level) > band_db
    if outside[-1]:
        raise MeasureError(f"not settled by {stop:.4g} s: last cycle at {level[-1]:+.2f} dB")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(starts[last] + 1.0 / frequency - step_time)


def tone_phasor(time, value, frequency):
    """Complex amplitude of one tone over a record of whole periods (least squares with a DC term)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    basis = np.column_stack([np.ones_like(time), np.cos(2 * np.pi * frequency * time),
                             np.sin(2 * np.pi * frequency * time)])
    coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return coefficients[0], coefficients[1] - 1j * coefficients[2]
