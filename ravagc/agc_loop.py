"""agc_loop command bench: AGC loop phase margin at the fastest point of the span.

A test-mode gain sweep finds the control voltage where d(ln G)/dVC is largest;
the closed loop is then run with the input amplitude that settles there, under a
small four-tone amplitude modulation, and the envelope transfer gives T.
"""

import sys

import numpy as np

from ravagc import post, spice
from ravagc.loopgain import crossover_margin, envelope_loop_gain
from ravagc.measure import REFERENCE_VPP, envelope
from ravagc.waves import MeasureError, read_table

TONES = (40e3, 100e3, 200e3, 350e3)
SETTLE = 30e-6
RECORD = 100e-6


def measure():
    folder = spice.run("sweep", spice.compose("benches/gain_range.sp", {}))
    vforce, gain = post.gain_sweep(folder)
    _, fastest_vc, fastest_db = post.slope_ratio(vforce, gain)
    vin_pp = REFERENCE_VPP * 10 ** (-fastest_db / 20)

    spice.run("loop", spice.compose("benches/agc_loop.sp", {"vin_pp": vin_pp}))
    table = read_table(folder / "out.txt", ["time", "vout", "vin"])
    start = SETTLE
    stop = SETTLE + RECORD
    if table["time"][-1] < stop * (1 - 1e-9):
        raise MeasureError("transient ends before the record does")
    times, output = envelope(table["time"], table["vout"], post.CARRIER, start, stop)
    _, reference = envelope(table["time"], table["vin"], post.CARRIER, start, stop)
    loop = envelope_loop_gain(times, reference, output, TONES)
    crossing, margin = crossover_margin(TONES, loop)
    return {"pm_deg": margin, "crossover_khz": crossing / 1e3, "fastest_vc": fastest_vc,
            "input_mvpp": vin_pp * 1e3}


if __name__ == "__main__":
    sys.exit(post.report(measure))
