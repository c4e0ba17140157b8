"""overload command bench: the output 6 dB above the span, and the return to the span's bottom.

The channel regulates 20 mVpp from a settled start, takes 640 mVpp from HIGH until LOW, and
20 mVpp again after. The settled output at 640 mVpp is held against 640 mVpp times the minimum
gain, from a test-mode AC run at VFORCE = 0 in the same deck, and the return is the settling
time after LOW.
"""

import sys

import numpy as np

from ravagc import post, settling, spice
from ravagc.measure import REFERENCE_VPP, settling_time
from ravagc.waves import MeasureError, read_table

LOW_MVPP = 20
HIGH_MVPP = 640
RELEASE = 1e-6
HIGH = 6e-6
LOW = 36e-6
WINDOW = 11e-6
# VC must have reached its floor before the return, or the return is not the worst case
FLOOR_DRIFT_V = 5e-3
FLOOR_CHECK = 3e-6


def min_gain(folder):
    gain = read_table(folder / "min_gain.txt", ["frequency", "gain"])["gain"][0]
    if not gain > 0:
        raise MeasureError("minimum gain is not positive")
    return gain


def floor_drift(time, vc, end):
    """Change of VC over the FLOOR_CHECK before end."""
    return float(np.interp(end, time, vc) - np.interp(end - FLOOR_CHECK, time, vc))


def measure():
    folder = spice.run("gain_table", spice.compose("benches/search/gain_table.sp", {}))
    vc, gain_db = settling.gain_table(folder)
    start_vc = settling.vc_for_gain(vc, gain_db, 20 * np.log10(REFERENCE_VPP / (LOW_MVPP * 1e-3)))
    deck = spice.compose("benches/overload.sp", {
        "vforce": start_vc, "release": RELEASE, "high": HIGH, "low": LOW, "stop": LOW + WINDOW})
    spice.run("overload", deck, settled_start=True)
    table = read_table(folder / "out.txt", ["time", "vout", "vc"])
    if table["time"][-1] < (LOW + WINDOW) * (1 - 1e-9):
        raise MeasureError("transient ends before its window does")
    drift = floor_drift(table["time"], table["vc"], LOW)
    if abs(drift) > FLOOR_DRIFT_V:
        raise MeasureError(f"VC still moving by {drift * 1e3:+.1f} mV in the last "
                           f"{FLOOR_CHECK * 1e6:.0f} us of the overload")
    expected_db = 20 * np.log10(HIGH_MVPP * 1e-3 * min_gain(folder) / REFERENCE_VPP)
    overload_db = post.settled_db(table["time"], table["vout"], LOW)
    return_us = settling_time(table["time"], table["vout"], post.CARRIER, LOW, LOW + WINDOW) * 1e6
    return {"excess_db": overload_db - expected_db, "return_us": return_us,
            "overload_db": overload_db, "min_gain_level_db": expected_db,
            "floor_vc_v": float(np.interp(LOW, table["time"], table["vc"])), "start_vc_v": start_vc}


if __name__ == "__main__":
    sys.exit(post.report(measure))
