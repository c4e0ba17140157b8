"""Results table of a whole sign-off run, for the README.

Usage: python3 -m ravagc.results CONFIG VALUES_CSV PENDING
CONFIG is the project's sign-off configuration (its include is read too), VALUES_CSV
the spec values of one whole `signoff run CONFIG`, PENDING the pending list. Prints one
Markdown line for each row: its limit, the worst figure and where, the range over the
runs and the drawn cells that the configuration simulates from their extraction (signoff's
own netlist column names a channel of drawn and undrawn cells "schematic"), or "no transistors"
for a bench that simulates none. The worst is the
figure nearest its limit, or furthest past it. A row with no value must stand on the pending
list.
"""

import csv
import math
import sys
import tomllib
from pathlib import Path


class ResultsError(RuntimeError):
    """An input is missing, unreadable or disagrees with the rows."""


def read_rows(config):
    """Rows of the configuration and its include, in order: (name, figure, min, max, unit)."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{config}: {error}") from None
    specs = []
    if "include" in data:
        included = Path(data["include"])
        if not included.is_file():
            included = config.parent.parent / data["include"]
        specs += read_rows(included)
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise ResultsError(f"{config}: a [[spec]] without name or figure")
        specs.append((spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return specs


def read_extracted(config):
    """Names of the cells that the configuration simulates from an extracted netlist."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{config}: {error}") from None
    return [cell["name"] for cell in data.get("cell", []) if "extracted" in cell]


def read_unsimulated(config):
    """Benches that run no transistor simulation (no_corners commands such as Icarus or the flow)."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{config}: {error}") from None
    return {bench["name"] for bench in data.get("bench", []) if "no_corners" in bench}


def read_values(path):
    """Values of each row: a list of (where, value, netlist)."""
    values = {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise ResultsError(f"{path}: not a values table (header {reader.fieldnames})")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise ResultsError(f"{path}: unreadable value {line['value']!r} for {line['row']}") from None
                if not math.isfinite(value):
                    raise ResultsError(f"{path}: value {line['value']} for {line['row']}")
                values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    except OSError as error:
        raise ResultsError(str(error)) from None
    return values


def read_pending(path):
    names = set()
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResultsError(str(error)) from None
    for line in text.splitlines():
        if line.strip():
            names.add(line.split()[0].split(":")[-1])
    return names


def margin(value, low, high):
    """Distance inside the nearer bound; negative outside."""
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    if not sides:
        raise ResultsError("a row without a bound")
    return min(sides)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def table(rows, values, pending, extracted=(), unsimulated=()):
    lines = [
        "| row | figure | limit | worst (where) | range over the runs | unit | extracted cells |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, figure, low, high, unit in rows:
        runs = values.get(name)
        if not runs:
            if name not in pending:
                raise ResultsError(f"row {name} has no value and is not pending")
            lines.append(f"| {name} | {figure} | {limit_text(low, high)} | not built | | {unit} | |")
            continue
        where, worst, _ = min(runs, key=lambda run: margin(run[1], low, high))
        numbers = [run[1] for run in runs]
        spread = f"{min(numbers):.3g} to {max(numbers):.3g}" if len(runs) > 1 else ""
        drawn = ", ".join(extracted) if extracted else "none"
        if figure.split(".")[0] in unsimulated:
            drawn = "no transistors"
        lines.append(f"| {name} | {figure} | {limit_text(low, high)} | {worst:.3g} ({where}) | {spread} | {unit} | {drawn} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        print(table(read_rows(argv[1]), read_values(argv[2]), read_pending(argv[3]), read_extracted(argv[1]),
                    read_unsimulated(argv[1])))
    except ResultsError as error:
        print(f"results failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
