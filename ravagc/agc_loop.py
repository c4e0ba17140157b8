"""agc_loop command bench: AGC loop phase margin at the fastest point of the span.

The gain table finds the control voltage where d(ln G)/dVC is largest; the closed loop then
starts settled there, in test mode with VC forced, takes the input amplitude that regulates at
that gain under a small five-tone amplitude modulation, and the envelope transfer gives T.
"""

import sys

import numpy as np

from ravagc import post, settling, spice
from ravagc.loopgain import crossover_margin, envelope_loop_gain
from ravagc.measure import REFERENCE_VPP, envelope
from ravagc.waves import MeasureError, read_table

TONES = (50e3, 100e3, 150e3, 200e3, 300e3)
RELEASE = 1e-6
SETTLE = 10e-6
RECORD = 40e-6


def measure():
    folder = spice.run("gain_table", spice.compose("benches/search/gain_table.sp", {}))
    vc, gain_db = settling.gain_table(folder)
    _, fastest_vc, fastest_db = post.slope_ratio(vc, gain_db)
    vin_pp = REFERENCE_VPP * 10 ** (-fastest_db / 20)

    spice.run("loop", spice.compose("benches/agc_loop.sp", {
        "vin_pp": vin_pp, "vforce": fastest_vc, "release": RELEASE, "stop": SETTLE + RECORD}),
        settled_start=True)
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
