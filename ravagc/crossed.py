"""Crossed-corner record: block testbenches at every crossing, channel testbenches at two.

Usage:
  python3 -m ravagc.crossed blocks CONFIG            corner and bench of every block run
  python3 -m ravagc.crossed channel CONFIG OUT       the same for the channel, at the two picked crossings
  python3 -m ravagc.crossed record CONFIG OUT MARKDOWN
"""

import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

REFERENCE = "tt"

BLOCKS = [
    ("VGA", ["vga_cmfb", "vga_idd"]),
    ("Peak detector", ["det_stability", "det_track", "det_release"]),
    ("Loop filter", ["lf_gain"]),
    ("Offset servo", ["servo_stability"]),
]
CHANNEL = ["settling", "regulation", "agc_loop"]
CHANNEL_CROSSINGS = 2

# Detector error may move 1 mV either way about tt (budget: detector error e spread).
SPREADS = {"det_track.detector_error_mv": 1.0}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
COMMAND = "make crossed-corners"


class RecordError(RuntimeError):
    """The inputs of the record are missing or unreadable."""


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    about: str
    low: float | None
    high: float | None

    @property
    def key(self):
        return f"{self.bench}.{self.figure}"


@dataclass
class Result:
    value: float | None
    failure: str = ""


# Configuration

def read_config(path):
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    corners = config.get("corner", [])
    names = [corner["name"] for corner in corners]
    if REFERENCE not in names or len(names) < 2:
        raise RecordError(f"{path}: needs corner {REFERENCE} and at least one crossing")
    rows = []
    for spec in config.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        rows.append(Row(spec["name"], bench, figure, spec.get("unit", ""), spec.get("about", ""),
                        spec.get("min"), spec.get("max")))
    benches = {bench["name"] for bench in config.get("bench", [])}
    wanted = [bench for _, group in BLOCKS for bench in group] + CHANNEL
    missing = [bench for bench in wanted if bench not in benches or not any(row.bench == bench for row in rows)]
    if missing:
        raise RecordError(f"{path}: no bench or no row for {', '.join(missing)}")
    return corners, rows


def crossings(corners):
    return [corner["name"] for corner in corners if corner["name"] != REFERENCE]


# Run results

def read_values(path, corner, rows):
    """Figures of one run by row name; a missing or garbled values.csv raises RecordError."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file (signoff sim did not finish)")
    known = {row.name for row in rows}
    values = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise RecordError(f"{path}: header {header}, expected {VALUES_HEADER}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise RecordError(f"{path}:{number}: {len(fields)} fields")
            name, where, text = fields[0], fields[1], fields[2]
            if name not in known:
                raise RecordError(f"{path}:{number}: row {name!r} is not in the configuration")
            if where != corner:
                raise RecordError(f"{path}:{number}: run at {where!r}, expected {corner!r}")
            try:
                value = float(text)
            except ValueError:
                raise RecordError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: value {text!r} is not finite")
            values[name] = value
    return values


def last_words(log):
    """The testbench's own last message before ngspice stopped, or ""."""
    try:
        lines = [line.strip() for line in Path(log).read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        return ""
    lines = [line for line in lines if not line.startswith("ngspice-")]
    return lines[-1] if lines else ""


def failure_reason(log, row, corner, run_log):
    """Why signoff gave no value for a row, from the run's console log."""
    marker = f"row {row.name}, not measured: "
    try:
        lines = Path(log).read_text().splitlines()
    except OSError:
        return "no figure, and no log of the run"
    for line in lines:
        if line.startswith(marker):
            reason = line[len(marker):].partition(f"at {corner}, ")[2] or line[len(marker):]
            reason = reason.split("; see ")[0]
            # A deck that gives up says why in its last echo.
            if reason.startswith("ngspice: exit code") and (words := last_words(run_log)):
                reason += f", after '{words}'"
            return reason
    return "no figure"


def read_run(out, corner, bench, rows):
    """Results of every row of one bench at one corner.

    Every run is its own `signoff sim` into OUT/CORNER/BENCH with its console in
    OUT/CORNER/BENCH.log, because signoff leaves a row out of values.csv altogether
    when any one of its runs fails.
    """
    folder = Path(out) / corner
    values = read_values(folder / bench / "spec" / "values.csv", corner, rows)
    results = {}
    for row in rows:
        if row.bench != bench:
            continue
        if row.name in values:
            results[row.name] = Result(values[row.name])
        else:
            run_log = folder / bench / "spec" / bench / corner / "run.log"
            results[row.name] = Result(None, failure_reason(folder / f"{bench}.log", row, corner, run_log))
    return results


def read_results(out, plan, rows):
    results = {}
    for corner, bench in plan:
        for name, result in read_run(out, corner, bench, rows).items():
            results[(name, corner)] = result
    return results


# Judging

def need_text(row):
    if row.key in SPREADS:
        return f"{REFERENCE} +-{SPREADS[row.key]:g}"
    if row.low is not None and row.high is not None:
        return f">= {row.low:g} and <= {row.high:g}"
    if row.low is not None:
        return f">= {row.low:g}"
    if row.high is not None:
        return f"<= {row.high:g}"
    return "none"


def margin(row, value, reference):
    """Distance to the need as a share of it; negative when missed, None with no need."""
    if row.key in SPREADS:
        if reference is None:
            return None
        allowed = SPREADS[row.key]
        return (allowed - abs(value - reference)) / allowed
    shares = []
    if row.low is not None:
        shares.append((value - row.low) / abs(row.low) if row.low else value - row.low)
    if row.high is not None:
        shares.append((row.high - value) / abs(row.high) if row.high else row.high - value)
    return min(shares) if shares else None


def show(value, meets):
    """Four significant digits, or more where rounding would change the verdict."""
    for digits in range(4, 10):
        text = f"{value:.{digits}g}"
        if meets is None or meets(float(text)) == meets(value):
            return text
    return repr(value)


def judge(row, result, reference):
    """The cell text of one result and whether it failed or missed."""
    if result.value is None:
        return "**FAILED**", True
    value = result.value
    share = margin(row, value, reference)
    if share is None:
        return show(value, None), False

    def meets(candidate):
        return margin(row, candidate, reference) >= 0

    text = show(value, meets)
    if share < 0:
        return f"**{text} MISSED**", True
    return text, False


def reference_value(results, row):
    result = results.get((row.name, REFERENCE))
    return result.value if result else None


def nearest(rows, results, corner, benches):
    """The need with the smallest margin at one corner: (margin, row, result)."""
    worst = None
    for row in rows:
        if row.bench not in benches:
            continue
        result = results.get((row.name, corner))
        if result is None:
            continue
        if result.value is None:
            share = -math.inf
        else:
            share = margin(row, result.value, reference_value(results, row))
            if share is None:
                continue
        if worst is None or share < worst[0]:
            worst = (share, row, result)
    return worst


def pick(corners, rows, results):
    """The crossings nearest a block need, nearest first; failed runs count as nearest of all."""
    benches = {bench for _, group in BLOCKS for bench in group}
    ranked = []
    for order, corner in enumerate(crossings(corners)):
        found = nearest(rows, results, corner, benches)
        if found is not None:
            ranked.append((found[0], order, corner, found))
    ranked.sort(key=lambda item: (item[0], item[1]))
    return [(corner, found) for _, _, corner, found in ranked]


# Run plans

def block_plan(corners):
    return [(corner["name"], bench) for corner in corners for _, group in BLOCKS for bench in group]


def channel_plan(corners, rows, results):
    chosen = [corner for corner, _ in pick(corners, rows, results)[:CHANNEL_CROSSINGS]]
    return [(corner, bench) for corner in chosen for bench in CHANNEL]


# Markdown

def bench_table(bench, rows, results, corners):
    columns = [row for row in rows if row.bench == bench]
    head = ["corner"] + [f"{row.figure} ({row.unit})" if row.unit else row.figure for row in columns]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines.append("| need | " + " | ".join(need_text(row) for row in columns) + " |")
    for corner in corners:
        cells = []
        for row in columns:
            text, _ = judge(row, results[(row.name, corner)], reference_value(results, row))
            cells.append(text)
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def problems(rows, results, order):
    """Every failed run and missed need, in corner order; a run with no figure at all is one line."""
    found = []
    for corner in order:
        silent = set()
        for bench in dict.fromkeys(row.bench for row in rows):
            outcomes = [results.get((row.name, corner)) for row in rows if row.bench == bench]
            if outcomes[0] is not None and all(result.value is None for result in outcomes):
                silent.add(bench)
        for row in rows:
            result = results.get((row.name, corner))
            if result is None:
                continue
            text, bad = judge(row, result, reference_value(results, row))
            if not bad:
                continue
            if row.bench in silent:
                line = f"- {row.bench} at {corner}: failed, no figures ({result.failure})."
                if line not in found:
                    found.append(line)
            elif result.value is None:
                found.append(f"- {row.bench} at {corner}: {row.figure} failed ({result.failure}).")
            else:
                unit = f" {row.unit}" if row.unit else ""
                shown = text.strip("*").removesuffix(" MISSED")
                found.append(f"- {row.bench} at {corner}: {row.figure} = {shown}{unit}, "
                             f"need {need_text(row)}{unit}.")
    return found


def passives(corner):
    kinds = {corner.get(key, "typical") for key in ("res", "cap", "hbt")}
    return kinds.pop() if len(kinds) == 1 else ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))


def margin_text(share):
    if share == -math.inf:
        return "failed"
    for digits in range(1, 8):
        text = f"{share * 100:+.{digits}f}"
        if (float(text) < 0) == (share < 0):
            break
    return f"{text} %"


def render(command, corners, rows, results, chosen):
    names = [corner["name"] for corner in corners]
    lines = [
        f"Generated by `{COMMAND}` ({command}); rerun it rather than editing this file.",
        "",
        "# Crossed corners",
        "",
        "The locked corners pair the slow process with the low supply and the fast process with the "
        "high one. The crossings below combine process, supply, temperature and passives in the other "
        "ways that the specification's range allows, to show whether each block still works there. "
        "Each block's short testbench set ran once at every crossing and once at tt for reference, "
        "and the channel's settling, regulation and agc_loop testbenches ran at the two crossings "
        "nearest a block need. Every figure is from ngspice with the kit's devices: the vga is its "
        "extracted layout and every other cell its schematic.",
        "",
        "The short sets are the CMFB loop gain and the idle point for the VGA, the follower margin, "
        "tracking and release for the peak detector, the DC gain sweep for the loop filter and the "
        "servo op-amp's loop gains. The VGA gain sweep (vga_ac) takes about eight times as long as "
        "the VGA's set and is not run here.",
        "",
        "| corner | process | VDD (V) | temperature (C) | passives (res, cap, hbt) |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                     f"| {passives(corner)} |")
    lines += [
        "",
        "A need is the specification's limit where it gives one, else the worst-corner target of the "
        "budget table in the architecture plan (ravagc architecture, section Budgets). The detector "
        f"error may move {SPREADS['det_track.detector_error_mv']:g} mV either way about its tt value. "
        "Figures without a need are shown for reading the others. A run that gave no figure is "
        "marked FAILED, and a figure outside its need MISSED.",
        "",
        "## Failures and missed needs",
        "",
    ]
    found = problems(rows, results, names)
    lines += found if found else ["None."]

    for block, benches in BLOCKS:
        lines += ["", f"## {block}"]
        for bench in benches:
            lines += ["", f"### {bench}", ""]
            lines += bench_table(bench, rows, results, names)

    ranked = pick(corners, rows, results)
    lines += [
        "",
        "## Channel",
        "",
        "The settling, regulation and AGC loop testbenches take minutes each, so they ran at the two crossings "
        "where some block came nearest its need (the smallest margin, as a share of the need, over "
        "every bounded block figure; a failed run counts as nearest of all). These three run through "
        "all four blocks, so a block near its need is where the channel is most likely to miss.",
        "",
        "| crossing | nearest need | figure | margin |",
        "|---|---|---|---|",
    ]
    for corner, (share, row, result) in ranked:
        shown = judge(row, result, reference_value(results, row))[0].strip("*").removesuffix(" MISSED")
        shown = "failed" if result.value is None else shown
        lines.append(f"| {corner} | {row.bench}.{row.figure} {need_text(row)} | {shown} | {margin_text(share)} |")
    lines += ["", f"Channel testbenches ran at {' and '.join(chosen)}."]
    for bench in CHANNEL:
        lines += ["", f"### {bench}", ""]
        lines += bench_table(bench, rows, results, chosen)
    return "\n".join(lines) + "\n"


def record(config_path, out, markdown):
    corners, rows = read_config(config_path)
    results = read_results(out, block_plan(corners), rows)
    plan = channel_plan(corners, rows, results)
    results.update(read_results(out, plan, rows))
    chosen = list(dict.fromkeys(corner for corner, _ in plan))
    command = f"python3 -m ravagc.crossed record {config_path} {out} {markdown}"
    text = render(command, corners, rows, results, chosen)
    Path(markdown).write_text(text)
    return text


def main(argv):
    usage = __doc__.split("Usage:")[1].rstrip()
    try:
        if len(argv) == 3 and argv[1] == "blocks":
            corners, _ = read_config(argv[2])
            plan = block_plan(corners)
        elif len(argv) == 4 and argv[1] == "channel":
            corners, rows = read_config(argv[2])
            plan = channel_plan(corners, rows, read_results(argv[3], block_plan(corners), rows))
        elif len(argv) == 5 and argv[1] == "record":
            text = record(argv[2], argv[3], argv[4])
            print("\n".join(line for line in text.splitlines() if line.startswith("- ")) or "no failures")
            return 0
        else:
            print("usage:" + usage, file=sys.stderr)
            return 2
    except (RecordError, KeyError) as error:
        print(f"crossed record failed: {error}", file=sys.stderr)
        return 1
    for corner, bench in plan:
        print(corner, bench)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
