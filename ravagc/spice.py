"""Running ngspice decks from a command bench."""

import os
import subprocess
from pathlib import Path

from ravagc.waves import MeasureError

ERROR_MARKERS = ("error", "simulation interrupted", "timestep too small", "aborted")

# ngspice falls back to a transient operating point when gmin and source stepping fail, and the
# state it leaves is not settled: a slow loop such as the offset servo is then still moving.
FALLBACK_MARKER = "transient op started"


def signoff_paths():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set: run under a signoff command bench") from None


def compose(template, parameters):
    """A runnable deck from a bench template: kit header, cells, parameters, then the body."""
    folder, header, netlist = signoff_paths()
    lines = Path(template).read_text().splitlines()
    if not lines:
        raise MeasureError(f"{template} is empty")
    body = [lines[0], f".include {header}", f".include {netlist}"]
    body += [f".param {name}={float(value):.9g}" for name, value in parameters.items()]
    return "\n".join(body + lines[1:]) + "\n"


def run(name, deck, timeout=1800, settled_start=False):
    """Run one deck in the run folder; any error in its log raises MeasureError.

    With settled_start, an operating point that ngspice reached only through its transient
    fallback raises MeasureError too.
    """
    folder, _, _ = signoff_paths()
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name}: ngspice ran past {timeout} s") from None
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exit status {result.returncode}, see {log}")
    for line in log.read_text().splitlines():
        lowered = line.lower()
        if any(marker in lowered for marker in ERROR_MARKERS) and "warning" not in lowered:
            raise MeasureError(f"{name}: {line.strip()}")
        if settled_start and FALLBACK_MARKER in lowered:
            raise MeasureError(f"{name}: the operating point fell back to a transient one, so the start is not settled")
    return folder
