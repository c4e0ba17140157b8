"""logic command bench: test_ctrl in Icarus against the mode table, and its power-up with TEST open."""

import os
import re
import subprocess
import sys
from pathlib import Path

from ravagc.modes import CONTROLS, MODE_TABLE, OPEN_PIN_LEVEL
from ravagc.post import report
from ravagc.waves import MeasureError

SOURCES = ("rtl/test_ctrl.sv", "rtl/tb/test_ctrl_tb.sv")
TOP = "test_ctrl_tb"

# TEST states in the order applied after power-up: None is the open pin. Every change between
# two states occurs at least once.
SEQUENCE = (None, 1, 0, 1, None, 0, None, 1)

SUMMARY = re.compile(r"^summary: vectors (\d+), failures (\d+), unknown (\d+), samples (\d+)$")


def vectors(sequence=SEQUENCE, table=MODE_TABLE):
    """$readmemb lines {drive, level, controls}, the expected controls taken from the table."""
    lines = ["// drive level " + " ".join(CONTROLS)]
    for state in sequence:
        level = OPEN_PIN_LEVEL if state is None else state
        if level not in table:
            raise MeasureError(f"TEST level {level!r} is not in the mode table")
        row = table[level]
        missing = [name for name in CONTROLS if row.get(name) not in (0, 1)]
        if missing:
            raise MeasureError(f"mode table row {level} has no 0 or 1 for {', '.join(missing)}")
        drive = 0 if state is None else 1
        lines.append(f"{drive}{level if drive else 0}" + "".join(str(row[name]) for name in CONTROLS))
    return "\n".join(lines) + "\n"


def parse(text, expected_vectors):
    """failures and unknown from the testbench's log; a log without its summary is an error."""
    summaries = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    summaries = [match for match in summaries if match]
    if len(summaries) != 1:
        raise MeasureError(f"the testbench printed {len(summaries)} summary lines, not 1")
    count, failures, unknown, samples = (int(field) for field in summaries[0].groups())
    if count != expected_vectors:
        raise MeasureError(f"the testbench read {count} vectors of {expected_vectors}")
    if samples < 1:
        raise MeasureError("the testbench sampled no output")
    lines = text.splitlines()
    mismatches = [line for line in lines if line.startswith("mismatch in vector ")]
    unknowns = [line for line in lines if line.startswith("unknown output at ")]
    if len(mismatches) != failures or len(unknowns) != unknown:
        raise MeasureError("the testbench's counts disagree with the lines it printed")
    return {"failures": failures, "unknown": unknown, "vectors": count, "samples": samples}, \
        mismatches + unknowns


def run(command, folder, log_name):
    with open(folder / log_name, "w") as stream:
        try:
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasureError(f"{command[0]}: {error}") from None
    text = (folder / log_name).read_text()
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exit status {result.returncode}: {text.strip()[-400:]}")
    return text


def measure():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise MeasureError("SIGNOFF_DIR is not set: run under a signoff command bench") from None
    root = Path.cwd()

    text = vectors()
    count = len(text.splitlines()) - 1
    (folder / "vectors.mem").write_text(text)

    sources = [str(root / source) for source in SOURCES]
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "test_ctrl_tb.vvp", "-s", TOP, *sources], folder,
        "iverilog.log")
    log = run(["vvp", "-n", "test_ctrl_tb.vvp", "+vectors=vectors.mem", f"+count={count}"],
              folder, "vvp.log")

    figures, problems = parse(log, count)
    for line in problems:
        print(f"logic: {line}", file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(report(measure))
