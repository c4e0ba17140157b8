"""Electrical characteristics of the datasheet, from the values of one whole sign-off run.

Usage: python3 -m ravagc.datasheet CONFIG VALUES_CSV PENDING RUN [DATASHEET]
RUN names the run that made VALUES_CSV (for example "CI run of commit 1234abc"). With
DATASHEET, the table replaces the lines between the two characteristics markers of that file;
without it, the table is printed.
"""

import sys
from pathlib import Path

from ravagc.results import ResultsError, limit_text, read_pending, read_rows, read_values

BEGIN = "<!-- characteristics begin -->"
END = "<!-- characteristics end -->"

CHANNEL = "transistors, vga extracted"
ICARUS = "Icarus, RTL"
ROUTED = "OpenROAD, routed logic"

# Sources that run once, with no transistor corner
SINGLE_RUN_SOURCES = (ICARUS, ROUTED)
ONE_RUN = "one run"

# parameter, conditions, rows, source
PARAMETERS = [
    ("Settled output, re 200 mVpp", "80 mVpp in at 1 MHz", ["function"], CHANNEL),
    ("Settled output, re 200 mVpp", "20 mVpp in", ["regulation_low"], CHANNEL),
    ("Settled output, re 200 mVpp", "320 mVpp in", ["regulation_high"], CHANNEL),
    ("Settled output after power-up, re 200 mVpp", "40 us after a 10 us supply ramp, 80 mVpp in",
     ["startup"], CHANNEL),
    ("Gain range", "VFORCE 0 to VDD in test mode, 1 MHz", ["gain_range"], CHANNEL),
    ("Maximum gain", "VFORCE = VDD, 1 MHz", ["gain_max"], CHANNEL),
    ("Gain-control slope, largest over smallest", "over the regulated span", ["slope_ratio"], CHANNEL),
    ("Bandwidth, -3 dB", "maximum gain, 2 pF on each output", ["bandwidth"], CHANNEL),
    ("Passband droop", "gain at 2 MHz less gain at 312.5 kHz, maximum gain", ["flatness"], CHANNEL),
    ("Servo high-pass corner", "maximum gain", ["servo_corner"], CHANNEL),
    ("Settling time, 20 dB step up", "20 to 200 and 32 to 320 mVpp, each from a servo settled at the "
     "level before it, to within 1.5 dB of 200 mVpp", ["settling_up", "settling_up_mismatch"], CHANNEL),
    ("Settling time, 20 dB step down", "200 to 20 and 320 to 32 mVpp, each from a servo settled at the "
     "level before it, to within 1.5 dB of 200 mVpp", ["settling_down", "settling_mismatch"], CHANNEL),
    ("Settled output after a 20 dB step, re 200 mVpp", "20, 200, 32 and 320 mVpp, 11 to 14 us after "
     "the steps above", ["regulation_mismatch"], CHANNEL),
    ("Output above the span, less the minimum gain's", "640 mVpp in, held until VC stops",
     ["overload_level"], CHANNEL),
    ("Return from above the span", "640 to 20 mVpp, to within 1.5 dB of 200 mVpp", ["overload_return"],
     CHANNEL),
    ("Output offset", "maximum gain, servo on, no signal, untrimmed", ["offset"], CHANNEL),
    ("Offset change after a DC step", "5 mV differential at the input, 18 to 20 us after", ["servo_recovery"],
     CHANNEL),
    ("Supply current", "80 mVpp in, test mode off, IBIAS not included", ["supply"], CHANNEL),
    ("Input noise density", "1 MHz, maximum gain", ["noise"], ".noise, vga extracted"),
    ("AGC loop phase margin", "at the steepest point of the gain curve", ["agc_pm"], CHANNEL),
    ("Servo phase margin", "differential loop", ["servo_pm"], CHANNEL),
    ("Servo CMFB phase margin", "", ["servo_cmfb_pm"], CHANNEL),
    ("VGA 1 CMFB phase margin", "loaded by VGA 2", ["vga1_cmfb_pm"], CHANNEL),
    ("VGA 2 CMFB phase margin", "loaded by 2 pF, detector and servo", ["vga2_cmfb_pm"], CHANNEL),
    ("Detector follower phase margin", "", ["detector_pm"], CHANNEL),
    ("ATEST less VENV", "test mode, settled", ["atest_track"], CHANNEL),
    ("ATEST below the output peak", "test mode, two output amplitudes", ["atest_peak"], CHANNEL),
    ("Gain step at test-mode exit", "VFORCE at 0.55 VDD", ["test_exit_step"], CHANNEL),
    ("Model against transistors, settled output", "20 to 320 mVpp in", ["model_agreement"],
     "model and transistors"),
    ("Gain-control slope of the model, largest over smallest", "model gain curve from the block testbenches",
     ["model_slope_ratio"], "model"),
    ("Test logic, bench mismatches", "every TEST level", ["logic_bench"], ICARUS),
    ("Test logic, unknown outputs after power-up", "TEST open", ["logic_reset"], ICARUS),
    ("Test logic, worst slack", "slow corner, 5% derate, 100 ns virtual clock", ["flow_slack_slow"], ROUTED),
    ("Test logic, worst slack", "fast corner, 5% derate, 100 ns virtual clock", ["flow_slack_fast"], ROUTED),
    ("Test logic, routing violations", "", ["flow_violations"], ROUTED),
]


def number(value):
    return f"{value:.3g}"


def runs_text(wheres):
    corners = sorted({where.split()[0] for where in wheres if "sample" not in where})
    samples = [where for where in wheres if "sample" in where]
    parts = []
    if corners:
        parts.append(f"{len(corners)} corner" + ("s" if len(corners) > 1 else ""))
    if samples:
        counts = {}
        for where in samples:
            counts[where.split()[0]] = counts.get(where.split()[0], 0) + 1
        def seeds(count):
            return f"{count} seed" + ("s" if count != 1 else "")
        if len(set(counts.values())) == 1:
            (count,) = set(counts.values())
            parts.append(f"{seeds(count)} at " + " and ".join(sorted(counts)))
        else:
            parts.append(", ".join(f"{seeds(counts[corner])} at {corner}" for corner in sorted(counts)))
    return ", ".join(parts)


def characteristics(rows, values, pending, run):
    """Markdown table: min, typ (tt, nominal) and max of each parameter over every run of its rows."""
    limits = {name: (low, high, unit) for name, _, low, high, unit in rows}
    lines = [
        f"Printed by `python3 -m ravagc.datasheet` from the {run}.",
        "",
        "| parameter | conditions | min | typ | max | limit | unit | runs | source |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for parameter, conditions, names, source in PARAMETERS:
        unknown = [name for name in names if name not in limits]
        if unknown:
            raise ResultsError(f"{parameter}: no row named {', '.join(unknown)}")
        low, high, unit = limits[names[0]]
        runs = []
        for name in names:
            if name in values:
                runs += values[name]
            elif name not in pending:
                raise ResultsError(f"row {name} has no value and is not pending")
        if not runs:
            lines.append(f"| {parameter} | {conditions} | | not built | | {limit_text(low, high)} | {unit} | | {source} |")
            continue
        numbers = [value for _, value, _ in runs]
        typical = [value for where, value, _ in runs if where == "tt"]
        typ = number(typical[0]) if typical else ""
        low_text, high_text = (number(min(numbers)), number(max(numbers))) if len(runs) > 1 else ("", "")
        label = ONE_RUN if source in SINGLE_RUN_SOURCES else runs_text([where for where, _, _ in runs])
        lines.append(f"| {parameter} | {conditions} | {low_text} | {typ} | {high_text} | "
                     f"{limit_text(low, high)} | {unit} | {label} | {source} |")
    return "\n".join(lines)


def replace_section(path, text):
    path = Path(path)
    try:
        content = path.read_text()
    except OSError as error:
        raise ResultsError(str(error)) from None
    if content.count(BEGIN) != 1 or content.count(END) != 1 or content.index(BEGIN) > content.index(END):
        raise ResultsError(f"{path}: needs one '{BEGIN}' line before one '{END}' line")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv):
    if len(argv) not in (5, 6):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    config, values, pending, run = argv[1:5]
    try:
        text = characteristics(read_rows(config), read_values(values), read_pending(pending), run)
        if len(argv) == 6:
            replace_section(argv[5], text)
        else:
            print(text)
    except ResultsError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
