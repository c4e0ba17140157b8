"""Simulation netlist of a drawn cell from Magic's flat extraction of its GDS.

Usage: python3 -m ravagc.extraction CELL.gds SCHEMATIC.spice OUT.spice

Magic writes every gate finger as a device of its own and every coupling it finds, down to a few
attofarads. The channel benches then run about four times slower than on the schematic, mostly
because of the tiny couplings on the resistor segments' inner nodes. Here the fingers that share
their four nets, size and junctions become one instance with m, and each coupling under
COUPLING_FLOOR moves to VSS at both of its nodes, so no node loses capacitance. Devices with every
terminal on one net (the shorted dummies) are left out.

Magic gives each resistor's body a node of its own, which carries the body's capacitance and
touches no device in the SPICE netlist: left as it is, that capacitance loads nothing and the
node has no DC path, so no operating point converges without ngspice's transient fallback. The
body's capacitance is split here in halves onto the resistor's two ends (couplings between two
bodies in quarters), and a node that still touches nothing but capacitors is an error.
Only the standard library is used, so the layout can be rebuilt without the project's venv.
"""

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

COUPLING_FLOOR = 0.5e-15
GROUND = "VSS"
MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

MAGIC_SCRIPT = """drc off
gds readonly true
gds read {gds}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {cell}_flat.spice
quit -noprompt
"""


class ExtractionError(RuntimeError):
    """The extraction could not be run or read."""


def number(text):
    """A SPICE number with an optional scale letter and unit (2.72p, 8.38u, 0.0064f, 38.13u)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumk]?)[a-zA-Z]*", text)
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    scale = 1e6 if match[2] == "meg" else SCALE[match[2]]
    return float(match[1]) * scale


def node(name):
    """Magic's node names (rd.R2_0, a_138_n800#) as plain SPICE names."""
    return re.sub(r"[^\w\[\]]", "_", name)


def logical_lines(text):
    """Lines with continuations joined and comments ('*' lines, '$' to the end) left out."""
    lines = []
    for line in text.splitlines():
        line = line.split(" $", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def read_extraction(text, cell):
    """Devices and capacitors of the flat subcircuit CELL_flat: ([(nodes, model, params)], [(a, b, farads)])."""
    devices, capacitors, inside, found = [], [], False, False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == f"{cell}_flat"
            found = found or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0].startswith("."):
            continue
        if words[0][0] in "Xx":
            fields = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(fields) < 3:
                raise ExtractionError(f"device with too few fields: {line}")
            devices.append(([node(name) for name in fields[:-1]], fields[-1], params))
        elif words[0][0] in "Cc":
            if len(words) != 4:
                raise ExtractionError(f"capacitor not as 'C a b value': {line}")
            capacitors.append((node(words[1]), node(words[2]), number(words[3])))
        else:
            raise ExtractionError(f"element that is neither device nor capacitor: {line}")
    if not found:
        raise ExtractionError(f"no .subckt {cell}_flat in Magic's netlist")
    if not devices:
        raise ExtractionError("Magic's netlist holds no device")
    return devices, capacitors


def resistor_bodies(ext_text):
    """Body node of each resistor in Magic's .ext file, with the resistor's two ends: {body: (a, b)}.

    A resistor is a line 'device rsubckt MODEL x1 y1 x2 y2 params "substrate" "body" ... "end a"
    ... "end b" ...'; its quoted names are the substrate, the body and the two ends.
    """
    bodies = {}
    for line in ext_text.splitlines():
        words = line.split()
        if len(words) < 3 or words[0] != "device" or words[1] != "rsubckt":
            continue
        names = re.findall(r'"([^"]*)"', line)
        if len(names) != 4:
            raise ExtractionError(f"resistor with {len(names)} named terminals in the .ext: {line}")
        _, body, end_a, end_b = (node(name) for name in names)
        if body in (end_a, end_b):
            raise ExtractionError(f"resistor whose body is one of its ends: {line}")
        bodies[body] = (end_a, end_b)
    return bodies


def move_body_capacitance(capacitors, bodies):
    """Each capacitor on a resistor body, split in halves onto the resistor's two ends."""
    moved = []
    for a, b, farads in capacitors:
        ends_a = bodies.get(a, (a,))
        ends_b = bodies.get(b, (b,))
        share = farads / (len(ends_a) * len(ends_b))
        moved += [(end_a, end_b, share) for end_a in ends_a for end_b in ends_b]
    return moved


def check_connected(devices, capacitors, ports):
    """Every node that a capacitor touches must touch a device or be a port."""
    on_devices = {name for nodes, _, _ in devices for name in nodes} | set(ports)
    floating = sorted({name for a, b, _ in capacitors for name in (a, b)} - on_devices)
    if floating:
        raise ExtractionError(f"nodes with only capacitors on them: {' '.join(floating[:8])}"
                              + (f" and {len(floating) - 8} more" if len(floating) > 8 else ""))


def merge_fingers(devices):
    """One MOS instance with m for each set of fingers alike in nets, size and junctions; others as they are.

    Fingers are turned so that the higher-named net is the drain. Junction sums under ng would
    not do: the kit's model then reads the areas differently and the drain capacitance of a
    two-finger device came out 15% low, while m copies of one finger are exact.
    """
    groups, others = defaultdict(int), []
    for nodes, model, params in devices:
        if not MOS.fullmatch(model):
            others.append((nodes, model, params))
            continue
        if len(nodes) != 4:
            raise ExtractionError(f"{model} with {len(nodes)} terminals")
        drain, gate, source, body = nodes
        if len({drain, gate, source, body}) == 1:
            continue
        size = {key: round(number(params[key]) * scale, 4)
                for key, scale in (("w", 1e6), ("l", 1e6), ("ad", 1e12), ("as", 1e12), ("pd", 1e6), ("ps", 1e6))}
        if drain < source:
            drain, source = source, drain
            size["ad"], size["as"], size["pd"], size["ps"] = size["as"], size["ad"], size["ps"], size["pd"]
        groups[(drain, gate, source, body, model, *size.values())] += 1
    merged = []
    for (drain, gate, source, body, model, width, length, ad, as_, pd, ps), count in groups.items():
        merged.append(([drain, gate, source, body], model, {
            "w": f"{width:g}u", "l": f"{length:g}u", "ad": f"{ad:g}p", "as": f"{as_:g}p",
            "pd": f"{pd:g}u", "ps": f"{ps:g}u", "m": str(count), "pre_layout": "0"}))
    return merged + others


def reduce_capacitors(capacitors, ground=GROUND, floor=COUPLING_FLOOR):
    """Sum the capacitors of each node pair; couplings under floor go to ground at both ends."""
    total = defaultdict(float)
    for a, b, farads in capacitors:
        if farads < 0:
            raise ExtractionError(f"negative capacitor {a} {b} {farads}")
        if a == b or farads == 0:
            continue
        if ground not in (a, b) and farads < floor:
            total[tuple(sorted((a, ground)))] += farads
            total[tuple(sorted((b, ground)))] += farads
        else:
            total[tuple(sorted((a, b)))] += farads
    return sorted((a, b, farads) for (a, b), farads in total.items() if a != b)


def schematic_ports(path, cell):
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractionError(f"{path}: no .subckt {cell}")


def write_netlist(cell, ports, devices, capacitors):
    used = {name for nodes, _, _ in devices for name in nodes} | {name for a, b, _ in capacitors for name in (a, b)}
    missing = [port for port in ports if port not in used]
    if missing:
        raise ExtractionError(f"ports with nothing on them in the extraction: {' '.join(missing)}")
    lines = [f"* {cell}, extracted by the project (python3 -m ravagc.extraction): Magic's flat extraction with",
             f"* parallel fingers merged, resistor body capacitance on the resistor ends and couplings under",
             f"* {COUPLING_FLOOR * 1e15:g} fF moved to {GROUND}",
             f".subckt {cell} {' '.join(ports)}"]
    for number_, (nodes, model, params) in enumerate(devices):
        values = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"X{number_} {' '.join(nodes)} {model} {values}")
    lines += [f"C{number_} {a} {b} {farads:.6g}" for number_, (a, b, farads) in enumerate(capacitors)]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


def run_magic(gds, cell, folder):
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise ExtractionError(f"{rc}: no such file")
    script = (Path(folder) / "extract.tcl").resolve()
    script.write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve(), cell=cell))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (Path(folder) / "extract.log").write_text(result.stdout + result.stderr)
    netlist = Path(folder) / f"{cell}_flat.spice"
    ext = Path(folder) / f"{cell}_flat.ext"
    if result.returncode != 0 or not netlist.is_file() or not ext.is_file():
        raise ExtractionError(f"Magic's extraction failed; see {Path(folder) / 'extract.log'}")
    return netlist.read_text(), ext.read_text()


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    gds, schematic, out = (Path(arg) for arg in argv[1:])
    cell = gds.stem
    try:
        if not gds.is_file():
            raise ExtractionError(f"{gds}: no such file")
        ports = schematic_ports(schematic, cell)
        folder = out.parent / f"{cell}.extract"
        folder.mkdir(parents=True, exist_ok=True)
        netlist, ext = run_magic(gds, cell, folder)
        devices, capacitors = read_extraction(netlist, cell)
        capacitors = move_body_capacitance(capacitors, resistor_bodies(ext))
        check_connected(devices, capacitors, ports)
        text = write_netlist(cell, ports, merge_fingers(devices), reduce_capacitors(capacitors))
    except (ExtractionError, OSError, subprocess.TimeoutExpired) as error:
        print(f"extraction failed: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
