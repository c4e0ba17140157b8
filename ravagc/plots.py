"""Plots of the main job: settled output, gain curve and frequency response at the typical corner.

Usage: python3 -m ravagc.plots BUILD_SIGNOFF_DIR OUTPUT_DIR
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ravagc import post  # noqa: E402
from ravagc.measure import envelope  # noqa: E402
from ravagc.waves import MeasureError, read_table  # noqa: E402


def run_dir(build, bench):
    return Path(build) / f"ravagc.sim.{bench}" / "spec" / bench / "tt"


def settled_output(build, target):
    function = read_table(run_dir(build, "function") / "out.txt", ["time", "vout"])
    regulation = read_table(run_dir(build, "regulation") / "out.txt", ["time", "vout"])
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))

    time, vout = function["time"], function["vout"]
    last = time >= time[-1] - 3e-6
    left.plot((time[last] - time[-1]) * 1e6, vout[last] * 1e3)
    left.set_xlabel("time before end (us)")
    left.set_ylabel("OUTP - OUTN (mV)")
    left.set_title("80 mVpp in, tt, extracted vga")
    left.grid(True)

    starts, pp = envelope(regulation["time"], regulation["vout"], post.CARRIER, 0.0,
                          regulation["time"][-1])
    right.plot(starts * 1e6, pp * 1e3)
    for edge in post.REGULATION_STEPS_US[1:-1]:
        right.axvline(edge, color="0.7", linewidth=0.8)
    right.axhline(200, color="k", linewidth=0.8)
    right.set_ylim(0, 400)
    right.set_xlabel("time (us)")
    right.set_ylabel("output (mVpp)")
    right.set_title("input 20, 40, 80, 160, 320 mVpp")
    right.grid(True)
    figure.tight_layout()
    figure.savefig(target / "settled_output.png", dpi=90)
    plt.close(figure)


def gain_curve(build, target):
    vforce, gain = post.gain_sweep(run_dir(build, "gain_range"))
    figure, left = plt.subplots(figsize=(5, 3.2))
    left.plot(vforce, gain, marker=".")
    for level in post.SPAN_DB:
        left.axhline(level, color="0.6", linewidth=0.8)
    left.set_xlabel("VC forced through test mode (V)")
    left.set_ylabel("gain at 1 MHz (dB)")
    left.set_title("channel gain curve, tt, extracted vga")
    left.grid(True)
    figure.tight_layout()
    figure.savefig(target / "gain_curve.png", dpi=90)
    plt.close(figure)


def frequency_response(build, target):
    frequency, gain = post.ac_gain(run_dir(build, "bandwidth"))
    figures = post.bandwidth(run_dir(build, "bandwidth"))
    figure, left = plt.subplots(figsize=(5, 3.2))
    left.semilogx(frequency, gain)
    left.axhline(figures["gain_2mhz_db"] - 3, color="0.6", linewidth=0.8)
    left.axvline(figures["f3db_mhz"] * 1e6, color="0.6", linewidth=0.8)
    left.set_ylim(figures["gain_2mhz_db"] - 30, figures["gain_2mhz_db"] + 5)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("gain (dB)")
    left.set_title("maximum gain, 2 pF loads, tt, extracted vga")
    left.text(figures["f3db_mhz"] * 1.1e6, figures["gain_2mhz_db"] - 8, f"-3 dB at {figures['f3db_mhz']:.1f} MHz")
    left.grid(True, which="both", linewidth=0.4)
    figure.tight_layout()
    figure.savefig(target / "frequency_response.png", dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    target = Path(argv[2])
    target.mkdir(parents=True, exist_ok=True)
    try:
        settled_output(argv[1], target)
        gain_curve(argv[1], target)
        frequency_response(argv[1], target)
    except MeasureError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
