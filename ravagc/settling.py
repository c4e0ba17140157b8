"""settling command bench: 20 dB input steps within the span, each from a settled servo.

Each step is its own transient. Its operating point is taken in test mode with VC forced to
the value that gives the level before the step 200 mVpp, read from a DC gain table of the
input network and both cells, so the offset servo has settled at that gain; TEST falls at
RELEASE and the input steps at STEP. The settled output at the end of each window is printed
too (level_db is the one furthest from 200 mVpp). Run as `python3 -m ravagc.settling SET` with SET
one of STEP_SETS.
"""

import sys

import numpy as np

from ravagc import post, spice
from ravagc.measure import REFERENCE_VPP, half_cycle_peaks, settling_time
from ravagc.waves import MeasureError, read_table

# (level before, level after) in mVpp
STEP_SETS = {
    "all": [(20, 200), (200, 20), (32, 320), (320, 32)],
}
RELEASE = 1e-6
STEP = 4e-6
WINDOW = 14e-6
# The signal itself shifts the output DC by a few mV (the vga's even-order distortion and the
# detector's charging pulses), so this bound catches only a start far from settled.
START_DRIFT_V = 10e-3
# the end of each window, where a relaxation cycle would still show as a swing of the envelope
TAIL = 3e-6


def gain_table(folder):
    """VC levels and the DC gain in dB at each, from the two input levels of each VC."""
    table = read_table(folder / "gain_table.txt", ["vc_v", "vin", "vout"])
    levels = np.unique(np.round(table["vc_v"], 9))
    if levels.size < 10:
        raise MeasureError(f"gain table holds {levels.size} VC levels, 10 or more expected")
    gains = []
    for level in levels:
        rows = np.nonzero(np.abs(table["vc_v"] - level) < 1e-9)[0]
        if rows.size != 2:
            raise MeasureError(f"gain table holds {rows.size} inputs at VC = {level:.4f} V, 2 expected")
        low, high = rows[np.argsort(table["vin"][rows])]
        step_in = table["vin"][high] - table["vin"][low]
        step_out = table["vout"][high] - table["vout"][low]
        if not (step_in > 0 and step_out > 0):
            raise MeasureError(f"gain at VC = {level:.4f} V is not positive")
        gains.append(20 * np.log10(step_out / step_in))
    return levels, np.array(gains)


def vc_for_gain(vc, gain_db, target_db):
    """The lowest VC at which the gain curve reaches target_db, interpolated in dB."""
    vc = np.asarray(vc, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if vc.ndim != 1 or vc.shape != gain_db.shape or vc.size < 2 or np.any(np.diff(vc) <= 0):
        raise MeasureError("gain table must be increasing VC levels with one gain each")
    above = np.nonzero(gain_db >= target_db)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"the gain curve does not cross {target_db:.2f} dB inside the table")
    upper = above[0]
    lower = upper - 1
    share = (target_db - gain_db[lower]) / (gain_db[upper] - gain_db[lower])
    return float(vc[lower] + share * (vc[upper] - vc[lower]))


def run_step(name, before_mvpp, after_mvpp, vforce):
    deck = spice.compose("benches/settling_step.sp", {
        "vbefore": before_mvpp * 1e-3, "vafter": after_mvpp * 1e-3, "vforce": vforce,
        "release": RELEASE, "step": STEP, "stop": STEP + WINDOW})
    folder = spice.run(name, deck, settled_start=True)
    table = read_table(folder / "out.txt", ["time", "vout", "vc"])
    (folder / "out.txt").rename(folder / f"{name}.txt")
    if table["time"][-1] < (STEP + WINDOW) * (1 - 1e-9):
        raise MeasureError(f"{name}: transient ends before its window does")
    check_settled_start(table["time"], table["vout"], name)
    return table


def check_settled_start(time, vout, name):
    """The output's DC over the test-mode cycle must lie near the operating point's."""
    grid = np.linspace(0.0, RELEASE, 2001)
    drift = np.mean(np.interp(grid, time, vout)) - vout[0]
    if abs(drift) > START_DRIFT_V:
        raise MeasureError(f"{name}: output DC moved {drift * 1e3:+.2f} mV in test mode, "
                           "so the servo had not settled at the start")


def tail_swing_db(time, vout, stop):
    """Swing of the envelope, peak by peak, over the last TAIL of a window, in dB."""
    _, peaks = half_cycle_peaks(time, vout, post.CARRIER, stop - TAIL, stop)
    return float(20 * np.log10(peaks.max() / peaks.min()))


def summarize(results):
    """Figures of the steps, each as (before mVpp, after mVpp, settling us, level at the end dB,
    start VC, tail swing dB)."""
    if not results:
        raise MeasureError("no step was run")
    figures = {}
    times = {"up": [], "down": []}
    for before, after, time_us, level, start_vc, swing in results:
        name = f"step_{before}_{after}"
        times["up" if after > before else "down"].append(time_us)
        figures[f"{name}_us"] = time_us
        figures[f"level_{after}_db"] = level
        figures[f"start_vc_{before}_v"] = start_vc
        figures[f"{name}_tail_swing_db"] = swing
    for direction, values in times.items():
        if values:
            figures[f"{direction}_us"] = max(values)
    levels = [result[3] for result in results]
    figures["level_db"] = max(levels, key=abs)
    figures["tail_swing_db"] = max(result[5] for result in results)
    return figures


def measure(step_set):
    if step_set not in STEP_SETS:
        raise MeasureError(f"no step set {step_set!r}; known: {', '.join(STEP_SETS)}")
    folder = spice.run("gain_table", spice.compose("benches/search/gain_table.sp", {}))
    vc, gain_db = gain_table(folder)
    results = []
    for before, after in STEP_SETS[step_set]:
        start_vc = vc_for_gain(vc, gain_db, 20 * np.log10(REFERENCE_VPP / (before * 1e-3)))
        table = run_step(f"step_{before}_{after}", before, after, start_vc)
        level = post.settled_db(table["time"], table["vout"], STEP + WINDOW)
        time_us = settling_time(table["time"], table["vout"], post.CARRIER, STEP, STEP + WINDOW) * 1e6
        swing = tail_swing_db(table["time"], table["vout"], STEP + WINDOW)
        results.append((before, after, time_us, level, start_vc, swing))
    return summarize(results)


def settled_levels(levels_mvpp, stop):
    """Settled output in dB at each input level, each run from its own settled start.

    Each run holds one level: its operating point in test mode at the gain table's VC for the
    level, TEST released at RELEASE, and the output read over the cycles before stop.
    """
    folder = spice.run("gain_table", spice.compose("benches/search/gain_table.sp", {}))
    vc, gain_db = gain_table(folder)
    levels = {}
    for level in levels_mvpp:
        start_vc = vc_for_gain(vc, gain_db, 20 * np.log10(REFERENCE_VPP / (level * 1e-3)))
        deck = spice.compose("benches/settling_step.sp", {
            "vbefore": level * 1e-3, "vafter": level * 1e-3, "vforce": start_vc,
            "release": RELEASE, "step": stop, "stop": stop})
        spice.run(f"level_{level}", deck, settled_start=True)
        table = read_table(folder / "out.txt", ["time", "vout", "vc"])
        (folder / "out.txt").rename(folder / f"level_{level}.txt")
        if table["time"][-1] < stop * (1 - 1e-9):
            raise MeasureError(f"level {level} mVpp: transient ends before {stop * 1e6:.0f} us")
        check_settled_start(table["time"], table["vout"], f"level {level} mVpp")
        levels[level] = post.settled_db(table["time"], table["vout"], stop)
    return levels


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m ravagc.settling SET", file=sys.stderr)
        return 2
    return post.report(lambda: measure(argv[1]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
