"""Figures of the channel benches, from the tables that each deck writes.

Run as `python3 -m ravagc.post BENCH` after the deck, with SIGNOFF_DIR set to the
run folder. Every figure is printed as "name = value"; a missing or unusable
table, or a measurement that cannot be made, exits non-zero and prints nothing.
"""

import os
import sys
from pathlib import Path

import numpy as np

from ravagc.loopgain import phase_margin, tian_loop_gain
from ravagc.measure import db_re_reference, settled_pp
from ravagc.waves import MeasureError, read_complex_table, read_table

CARRIER = 1e6
SETTLED_CYCLES = 3
SETTLED_DRIFT_DB = 0.2

REGULATION_STEPS_US = [0, 30, 45, 60, 75, 90]
REGULATION_INPUTS_MVPP = [20, 40, 80, 160, 320]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def settled_db(time, vout, end):
    """Settled amplitude in dB re 200 mVpp over the cycles before end, checked for drift."""
    last = settled_pp(time, vout, CARRIER, SETTLED_CYCLES, end)
    before = settled_pp(time, vout, CARRIER, SETTLED_CYCLES, end - SETTLED_CYCLES / CARRIER)
    drift = 20 * np.log10(last / before)
    if abs(drift) > SETTLED_DRIFT_DB:
        raise MeasureError(f"output still moving by {drift:+.2f} dB at {end * 1e6:.1f} us")
    return db_re_reference(last)


def transient(folder, *columns):
    table = read_table(folder / "out.txt", ["time", *columns])
    return [table["time"], *(table[name] for name in columns)]


def function(folder):
    time, vout = transient(folder, "vout")
    return {"out_db": settled_db(time, vout, time[-1])}


def regulation(folder):
    time, vout = transient(folder, "vout")
    if time[-1] < REGULATION_STEPS_US[-1] * 1e-6 * (1 - 1e-9):
        raise MeasureError("record ends before the last input level")
    figures = {}
    for level, end in zip(REGULATION_INPUTS_MVPP, REGULATION_STEPS_US[1:]):
        figures[f"in{level}_db"] = settled_db(time, vout, end * 1e-6)
    levels = list(figures.values())
    figures["low_db"] = min(levels)
    figures["high_db"] = max(levels)
    return figures


def supply(folder):
    time, vout, idd = transient(folder, "vout", "idd")
    end = time[-1]
    start = end - 10 / CARRIER
    settled_db(time, vout, end)
    inside = (time >= start) & (time <= end)
    grid = np.linspace(start, end, 20001)
    mean = np.mean(np.interp(grid, time[inside], idd[inside]))
    return {"idd_ma": mean * 1e3}


def loop_margin(folder, name):
    """Phase margin of one loop from the two Tian runs that the deck wrote."""
    frequency, run1 = read_complex_table(folder / f"{name}_v.txt", ["vx", "vy"])
    frequency2, run2 = read_complex_table(folder / f"{name}_i.txt", ["ip"])
    if frequency.shape != frequency2.shape or np.any(frequency != frequency2):
        raise MeasureError(f"{name}: the two probe runs have different frequency axes")
    return phase_margin(frequency, tian_loop_gain(run1["vx"], run1["vy"], run2["ip"], 1.0))


STABILITY_LOOPS = {
    "servo_pm_deg": ["servo"],
    "servo_cmfb_pm_deg": ["servo_cm"],
    "vga1_cmfb_pm_deg": ["vga1_cm"],
    "vga2_cmfb_pm_deg": ["vga2_cm"],
}
DETECTOR_SIDES = ("p", "n")
DETECTOR_LOADS = ("0", "0.3u", "1u", "2u", "4u")


def stability(folder):
    figures = {figure: min(loop_margin(folder, name) for name in names)
               for figure, names in STABILITY_LOOPS.items()}
    for side in DETECTOR_SIDES:
        figures[f"detector_{side}_pm_deg"] = min(loop_margin(folder, f"det_{side}_{load}")
                                                 for load in DETECTOR_LOADS)
    figures["detector_pm_deg"] = min(figures[f"detector_{side}_pm_deg"] for side in DETECTOR_SIDES)
    return figures


SWEEP_POINTS = 30


def gain_sweep(folder):
    """Gain in dB at 1 MHz against VFORCE, from one table for each forced level."""
    points = []
    for path in folder.glob("gain_*.txt"):
        _, data = read_complex_table(path, ["vout", "vforce_v"])
        points.append((data["vforce_v"][0].real, 20 * np.log10(abs(data["vout"][0]))))
    if len(points) != SWEEP_POINTS:
        raise MeasureError(f"{len(points)} sweep points written, {SWEEP_POINTS} expected")
    points.sort()
    vforce, gain = (np.array(column) for column in zip(*points))
    if np.any(np.diff(vforce) <= 0):
        raise MeasureError("two sweep points share one VFORCE")
    return vforce, gain


# the gains that regulation needs: 200 mVpp out of 320 and of 20 mVpp in
SPAN_DB = (20 * np.log10(200 / 320), 20 * np.log10(200 / 20))


def slope_ratio(vforce, gain):
    """Largest over smallest d(ln G)/dVC where the gain lies inside the regulated span."""
    middle = 0.5 * (vforce[1:] + vforce[:-1])
    slope = np.diff(gain) / np.diff(vforce)
    level = 0.5 * (gain[1:] + gain[:-1])
    inside = (level >= SPAN_DB[0]) & (level <= SPAN_DB[1])
    if inside.sum() < 3:
        raise MeasureError("fewer than three sweep steps inside the regulated span")
    if gain.min() > SPAN_DB[0] or gain.max() < SPAN_DB[1]:
        raise MeasureError("the gain curve does not cover the regulated span")
    if np.any(slope[inside] <= 0):
        raise MeasureError("gain is not monotonic in VC inside the span")
    fastest = np.argmax(np.where(inside, slope, -np.inf))
    return slope[inside].max() / slope[inside].min(), middle[fastest], level[fastest]


def gain_range(folder):
    vforce, gain = gain_sweep(folder)
    ratio, fastest_vc, fastest_db = slope_ratio(vforce, gain)
    return {"range_db": gain[-1] - gain[0], "max_db": gain[-1], "min_db": gain[0],
            "slope_ratio": ratio, "fastest_vc": fastest_vc, "fastest_gain_db": fastest_db}


def ac_gain(folder):
    frequency, data = read_complex_table(folder / "ac.txt", ["vout"])
    return frequency, 20 * np.log10(np.abs(data["vout"]))


def crossing(frequency, gain_db, level, rising):
    """First frequency where the gain crosses level, interpolated on a log axis."""
    above = gain_db >= level
    change = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if change.size == 0:
        raise MeasureError(f"gain does not cross {level:.2f} dB")
    index = change[0]
    share = (level - gain_db[index]) / (gain_db[index + 1] - gain_db[index])
    log_f = np.log10(frequency[index:index + 2])
    return 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))


def at_frequency(frequency, gain_db, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:.4g} Hz is outside the sweep")
    return float(np.interp(np.log10(target), np.log10(frequency), gain_db))


def bandwidth(folder):
    frequency, gain = ac_gain(folder)
    reference = at_frequency(frequency, gain, 2e6)
    upper = frequency >= 2e6
    f3db = crossing(frequency[upper], gain[upper], reference - 3.0, rising=False)
    return {"f3db_mhz": f3db / 1e6, "gain_2mhz_db": reference}


def flatness(folder):
    frequency, gain = ac_gain(folder)
    reference = at_frequency(frequency, gain, 2e6)
    droop = reference - at_frequency(frequency, gain, 312.5e3)
    lower = frequency <= 2e6
    corner = crossing(frequency[lower], gain[lower], reference - 3.0, rising=True)
    return {"droop_db": droop, "corner_khz": corner / 1e3}


def offset(folder):
    time, vout = transient(folder, "vout")
    window = time >= time[-1] - 5e-6
    if window.sum() < 10:
        raise MeasureError("too few points in the last 5 us")
    first, second = np.array_split(vout[window], 2)
    if abs(first.mean() - second.mean()) > 0.2e-3:
        raise MeasureError("output offset still moving")
    return {"out_mv": abs(vout[window].mean()) * 1e3}


ATEST_LEVELS_US = (20, 40)


def atest(folder):
    """ATEST against the joined hold nodes and against the larger output peak that they follow."""
    table = read_table(folder / "out.txt", ["time", "outp", "outn", "atest", "venvp", "venvn"])
    time = table["time"]
    track, peak_error = [], []
    for end in ATEST_LEVELS_US:
        end *= 1e-6
        if time[-1] < end * (1 - 1e-9):
            raise MeasureError("record ends before the last input level")
        window = (time >= end - 2 / CARRIER) & (time <= end)
        if window.sum() < 20:
            raise MeasureError("too few points in the last two cycles")
        grid = np.linspace(end - 2 / CARRIER, end, 2001)
        atest_mean = np.mean(np.interp(grid, time, table["atest"]))
        venv_mean = 0.5 * (np.mean(np.interp(grid, time, table["venvp"]))
                           + np.mean(np.interp(grid, time, table["venvn"])))
        peak = max(np.interp(grid, time, table["outp"]).max(), np.interp(grid, time, table["outn"]).max())
        track.append(abs(atest_mean - venv_mean) * 1e3)
        peak_error.append(abs(atest_mean - peak) * 1e3)
    return {"track_mv": max(track), "peak_error_mv": max(peak_error)}


BENCHES = {
    "function": function,
    "startup": function,
    "regulation": regulation,
    "supply": supply,
    "stability": stability,
    "gain_range": gain_range,
    "bandwidth": bandwidth,
    "flatness": flatness,
    "offset": offset,
    "atest": atest,
}


def report(measure, *arguments):
    """Print the figures of one measurement, or its failure; returns the exit status."""
    try:
        figures = measure(*arguments)
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m ravagc.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = run_folder()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return report(BENCHES[argv[1]], folder)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
