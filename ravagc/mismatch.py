"""Mismatch record at a corner: settled amplitude and settling time over the fixed seeds.

Usage: python3 -m ravagc.mismatch OUT SAMPLES MARKDOWN CORNER...
OUT/CORNER/BENCH is the --out folder of `signoff sim signoff/ravagc.toml BENCH --corner CORNER
--samples SAMPLES` for the bench settling.
"""

import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

COMMAND = "make mismatch-records"

# bench: (row that holds the samples, its figure, every figure with its bounds and unit)
BENCHES = {
    "settling": ("settling_mismatch", "down_us", {"level_db": (-1.0, 1.0, "dB"),
                                                         "up_us": (None, 10.0, "us"),
                                                         "down_us": (None, 10.0, "us")}),
}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NOT_SETTLED = ("not settled", "still moving")


class RecordError(RuntimeError):
    """The inputs of the record are missing or unreadable."""


@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    failure: str = ""


def run_name(corner, sample):
    return f"{corner} sample {sample}" if sample else corner


def read_values(path, row):
    """Sample figures of one row from values.csv; a missing or garbled file raises RecordError."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file (signoff sim did not finish)")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise RecordError(f"{path}: header {header}, expected {VALUES_HEADER}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise RecordError(f"{path}:{number}: {len(fields)} fields")
            if fields[0] != row:
                continue
            try:
                value = float(fields[2])
            except ValueError:
                raise RecordError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: value {fields[2]!r} is not finite")
            values[fields[1]] = value
    return values


def first_error(log):
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError:
        return ""
    for line in lines:
        if "error" in line.lower() or "too small" in line.lower():
            return line.strip()
    return ""


def read_run(folder, names):
    """Figures of one run from its post-processing output, or why there are none."""
    folder = Path(folder)
    if not folder.is_dir():
        return Run(failure="not run")
    post = folder / "command.log"
    if not post.is_file():
        post = folder / "post.log"
    if not post.is_file():
        return Run(failure=f"simulation failed ({first_error(folder / 'run.log') or 'see run.log'})")
    figures = {}
    message = ""
    for line in post.read_text(errors="replace").splitlines():
        if line.startswith("measurement failed: "):
            message = line.removeprefix("measurement failed: ")
        match = FIGURE_LINE.match(line)
        if match and match[1] in names:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                continue
    if not all(name in figures and math.isfinite(figures[name]) for name in names):
        if any(marker in message for marker in NOT_SETTLED):
            return Run(failure=f"did not settle ({message})")
        return Run(failure=f"no figure ({message or 'see post.log'})")
    return Run(figures)


def read_bench(out, corner, bench, samples):
    """The nominal run and every seed of one bench at one corner, checked against values.csv."""
    row, figure, bounds = BENCHES[bench]
    base = Path(out) / corner / bench / "spec"
    listed = read_values(base / "values.csv", row)
    runs = {}
    for sample in range(samples + 1):
        where = run_name(corner, sample)
        run = read_run(base / bench / re.sub(r"[^\w.+-]", "_", where), list(bounds))
        if sample and where in listed:
            if run.failure or not math.isclose(run.figures[figure], listed[where], rel_tol=1e-6, abs_tol=1e-9):
                raise RecordError(f"{base}: {where} {figure} in values.csv disagrees with its run")
        runs[sample] = run
    return runs


def judge(value, bounds):
    low, high, _ = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def plain(value, bounds):
    """Three decimals, or every digit where rounding would change the verdict."""
    text = f"{value:+.3f}" if bounds[2] == "dB" else f"{value:.3f}"
    return text if judge(float(text), bounds) == judge(value, bounds) else repr(value)


def cell(run, name, bounds):
    if run.failure:
        return "**FAILED**"
    value = run.figures[name]
    text = plain(value, bounds)
    return text if judge(value, bounds) else f"**{text} MISSED**"


def bound_text(bounds):
    low, high, unit = bounds
    if low is not None and high is not None:
        return f"{low:+g} to {high:+g} {unit}"
    return f"at most {high:g} {unit}" if high is not None else f"at least {low:g} {unit}"


def summary(runs, name, bounds, samples):
    seeds = [runs[sample] for sample in range(1, samples + 1)]
    values = [run.figures[name] for run in seeds if not run.failure]
    outside = [sample for sample in range(1, samples + 1)
               if not runs[sample].failure and not judge(runs[sample].figures[name], bounds)]
    failed = [sample for sample in range(1, samples + 1) if runs[sample].failure]
    spread = f"{plain(min(values), bounds)} to {plain(max(values), bounds)} {bounds[2]}" if values else "no value"
    text = f"{name}: {spread} over {len(values)} seeds; outside {bound_text(bounds)}: {len(outside)}"
    if outside:
        text += f" (seeds {', '.join(map(str, outside))})"
    text += f"; failed: {len(failed)}"
    if failed:
        text += f" (seeds {', '.join(map(str, failed))})"
    return text


def render(command, corners, results, samples):
    lines = [
        f"Generated by `{COMMAND}` ({command}); rerun it rather than editing this file.",
        "",
        "# Mismatch at the corners that CI does not judge",
        "",
        "The settling testbench ran over the "
        f"{samples} fixed mismatch seeds at each corner below, with the nominal run beside them: the "
        "20 to 200, 200 to 20, 32 to 320 and 320 to 32 mVpp steps, each from a servo settled at the "
        "level before it, the worst time to come within 1.5 dB of 200 mVpp after the step up and after the step down, "
        "and the settled output 11 to 14 us after each step, the one furthest from 200 mVpp (dB). "
        "CI judges the same testbench at tt and ss_cold. Every figure is from ngspice with the kit's "
        "devices: the vga is its extracted layout, as signoff/ravagc.toml gives it, and every other "
        "cell its schematic. The bounds are the specification's regulation and settling limits. A "
        "seed that gave no figure is marked FAILED, with its reason in the list under its table.",
    ]
    for corner in corners:
        for bench, (_, _, bounds) in BENCHES.items():
            runs = results[corner][bench]
            names = list(bounds)
            lines += [
                "",
                f"## {corner}",
                "",
                "| run | " + " | ".join(f"{name} ({bounds[name][2]})" for name in names) + " |",
                "|---" * (len(names) + 1) + "|",
                "| need | " + " | ".join(bound_text(bounds[name]) for name in names) + " |",
            ]
            for sample in range(samples + 1):
                label = f"seed {sample}" if sample else "nominal"
                lines.append(f"| {label} | " + " | ".join(cell(runs[sample], name, bounds[name])
                                                         for name in names) + " |")
            lines.append("")
            lines += [f"- {summary(runs, name, bounds[name], samples)}." for name in names]
            for sample, run in runs.items():
                if run.failure:
                    label = f"seed {sample}" if sample else "nominal run"
                    lines.append(f"- {bench} {label}: {run.failure}.")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 5:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    out, count, markdown, corners = argv[1], argv[2], argv[3], argv[4:]
    try:
        samples = int(count)
        if samples < 2:
            raise ValueError
    except ValueError:
        print(f"record failed: {count!r} is not a sample count of 2 or more", file=sys.stderr)
        return 2
    try:
        results = {corner: {bench: read_bench(out, corner, bench, samples) for bench in BENCHES}
                   for corner in corners}
    except RecordError as error:
        print(f"record failed: {error}", file=sys.stderr)
        return 1
    command = f"python3 -m ravagc.mismatch {out} {samples} {markdown} {' '.join(corners)}"
    text = render(command, corners, results, samples)
    Path(markdown).write_text(text)
    print("\n".join(line for line in text.splitlines() if line.startswith("- ")))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
