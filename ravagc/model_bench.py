"""model command bench: block simulations give the model's parameters, and the model is held to the transistors."""

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from ravagc import model, post, spice
from ravagc.measure import settled_pp
from ravagc.waves import MeasureError, read_complex_table, read_table

DECKS = ("forward", "servo", "detector", "loop_filter")
GAIN_LEVELS = 41
GATE_LEVELS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
WIRE_VC = 100e-15
WIRE_VENV = 20e-15
LOOP_FILTER_SPAN = (0.35, 1.0)
LOOP_FILTER_POINTS = (0.5, 0.65, 0.8, 0.95)
DRIFT_LIMIT = 0.2e-3


def _column(path, name):
    return read_table(path, [name])[name]


# forward path

def gain_table(folder):
    """Cell gains at each VC level from the DC sweep at -1 and +1 mV of input."""
    table = read_table(folder / "gain.txt", ["vc_v", "vin", "vgate", "vmid", "vout", "cm_out"])
    levels = np.unique(np.round(table["vc_v"], 9))
    if levels.size != GAIN_LEVELS:
        raise MeasureError(f"gain table holds {levels.size} VC levels, {GAIN_LEVELS} expected")
    cell1, cell2 = [], []
    for level in levels:
        rows = np.nonzero(np.abs(table["vc_v"] - level) < 1e-9)[0]
        if rows.size != 2:
            raise MeasureError(f"gain table holds {rows.size} inputs at VC = {level:.4f} V, 2 expected")
        low, high = rows[np.argsort(table["vin"][rows])]
        gate = table["vgate"][high] - table["vgate"][low]
        middle = table["vmid"][high] - table["vmid"][low]
        output = table["vout"][high] - table["vout"][low]
        if not (gate > 0 and middle > 0 and output > 0):
            raise MeasureError(f"gain at VC = {level:.4f} V is not positive")
        cell1.append(middle / gate)
        cell2.append(output / middle)
    return levels, np.array(cell1), np.array(cell2), float(np.mean(table["cm_out"]))


def gate_capacitance(folder):
    levels, values = [], []
    for level in GATE_LEVELS:
        table = read_table(folder / f"cvc_{level:.1f}.txt", ["vc_level", "cvc"])
        levels.append(table["vc_level"][0])
        values.append(table["cvc"][0])
    values = np.array(values)
    if np.any(values <= 0):
        raise MeasureError("gate capacitance on VC is not positive")
    return np.array(levels), values


def cascade_pole(folder):
    frequency, data = read_complex_table(folder / "cascade.txt", ["cascade"])
    gain = 20 * np.log10(np.abs(data["cascade"]))
    reference = post.at_frequency(frequency, gain, 1e6)
    upper = frequency >= 1e6
    return post.crossing(frequency[upper], gain[upper], reference - 3.0, rising=False)


def output_limit(folder):
    """Largest differential output of the DC transfer at maximum gain."""
    table = read_table(folder / "transfer.txt", ["vin", "vout"])
    top, bottom = table["vout"].max(), -table["vout"].min()
    if not (top > 0 and bottom > 0):
        raise MeasureError("output transfer does not swing both ways")
    return float(min(top, bottom))


# servo

def servo_network(folder):
    """R_int, C_int, the servo weight and the input loss at 1.25 kHz."""
    path = folder / "network.txt"
    header = path.read_text().split("\n", 1)[0].split() if path.is_file() else []
    if header.count("cint") != 2:
        raise MeasureError(f"{path}: complex cint column missing")
    table = read_table(path, ["rint", "weight", "loss"])
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    cint = rows[:, header.index("cint")]
    middle = len(table["rint"]) // 2
    values = [table["rint"][middle], cint[middle], table["weight"][middle], table["loss"][middle]]
    if not all(value > 0 for value in values):
        raise MeasureError("servo network values must be positive")
    return values


def output_offset(folder):
    values = _column(folder / "offset.txt", "offset")
    if values.size != 1:
        raise MeasureError("offset table must hold one operating point")
    return float(values[0])


def input_noise(folder):
    values = _column(folder / "noise.txt", "input_v")
    if values.size != 3 or not np.all(values > 0):
        raise MeasureError("noise table must hold three positive densities")
    return float(values[1])


# detector

def charging(folder):
    """Charging current against overdrive, with the bleed at the same VENV taken off."""
    table = read_table(folder / "charge.txt", ["overdrive", "sink"])
    overdrive, current = table["overdrive"], table["sink"]
    if np.any(np.diff(overdrive) <= 0) or overdrive[0] > -10e-3 or overdrive[-1] < 40e-3:
        raise MeasureError("charging sweep must rise from -10 mV or below to 40 mV or above")
    charge = current - current[0]
    if charge[-1] < 1e-6:
        raise MeasureError(f"charging current reaches only {charge[-1] * 1e6:.3f} uA")
    return overdrive, np.maximum.accumulate(np.maximum(charge, 0.0))


def releasing(folder):
    table = read_table(folder / "release.txt", ["venv", "sink"])
    release = -table["sink"]
    if np.any(np.diff(table["venv"]) <= 0) or np.any(release <= 0):
        raise MeasureError("release sweep must rise in VENV and draw current throughout")
    return table["venv"], release


def hold_capacitance(folder):
    value = _column(folder / "hold.txt", "chold")[0]
    if not value > 0:
        raise MeasureError("hold capacitance is not positive")
    return float(value)


def tracking(folder, cycles=3):
    """VREF, VCM, the single-ended peak and the detector error e from the tracking copy."""
    table = read_table(folder / "track.txt", ["time", "inp", "inn", "venv", "vref", "vcm"])
    time = table["time"]
    end = time[-1]
    window = time >= end - cycles / post.CARRIER
    before = (time >= end - 2 * cycles / post.CARRIER) & ~window
    if window.sum() < 50 or before.sum() < 50:
        raise MeasureError("tracking record is too short")
    drift = np.mean(table["venv"][window]) - np.mean(table["venv"][before])
    if abs(drift) > DRIFT_LIMIT:
        raise MeasureError(f"VENV still moving by {drift * 1e3:.3f} mV")
    peak = settled_pp(time, table["inp"] - table["inn"], post.CARRIER, cycles) / 4
    common = np.mean((table["inp"][window] + table["inn"][window]) / 2)
    venv = _cycle_mean(time, table["venv"], end, cycles)
    error = common + peak - venv
    return (_cycle_mean(time, table["vref"], end, cycles), _cycle_mean(time, table["vcm"], end, cycles),
            peak, error, common)


def _cycle_mean(time, value, end, cycles):
    grid = np.linspace(end - cycles / post.CARRIER, end, 200 * cycles + 1)
    return float(np.mean(np.interp(grid, time, value)))


# loop filter

def loop_table(folder):
    """Output current by VC row and error column, from the fine and the coarse sweeps."""
    rows = {}
    for name in ("fine.txt", "coarse.txt"):
        table = read_table(folder / name, ["vc_v", "error", "source"])
        for vc, error, current in zip(table["vc_v"], table["error"], table["source"]):
            rows.setdefault(round(vc, 9), {})[round(error, 7)] = current
    levels = sorted(rows)
    if len(levels) != GAIN_LEVELS:
        raise MeasureError(f"loop filter table holds {len(levels)} VC levels, {GAIN_LEVELS} expected")
    errors = sorted(rows[levels[0]])
    if any(sorted(rows[level]) != errors for level in levels):
        raise MeasureError("loop filter sweeps differ in their error points between VC levels")
    table = [[rows[level][error] for error in errors] for level in levels]
    return levels, errors, table


def loop_capacitance(folder):
    value = _column(folder / "cloop.txt", "cloop")[0]
    if not value > 0:
        raise MeasureError("loop capacitance is not positive")
    return float(value)


def extract(folder, corner, vdd):
    """Model parameters from the block simulations' tables in folder."""
    folder = Path(folder)
    levels, cell1, cell2, cm_out = gain_table(folder)
    gate_vc, gate_c = gate_capacitance(folder)
    r_int, c_int, weight, loss = servo_network(folder)
    overdrive, charge = charging(folder)
    release_venv, release = releasing(folder)
    vref, vcm, peak, error, _ = tracking(folder)
    loop_vc, loop_error, loop_current = loop_table(folder)
    parameters = model.Parameters(
        corner=corner, vdd=float(vdd), vref=vref, vcm=vcm, input_loss=loss,
        vc_grid=list(levels), cell1_gain=list(cell1), cell2_gain=list(cell2),
        cascade_pole_hz=cascade_pole(folder), output_limit=output_limit(folder), output_cm_offset=cm_out,
        hold_capacitance=hold_capacitance(folder) + WIRE_VENV,
        charge_overdrive=list(overdrive), charge_current=list(charge),
        release_venv=list(release_venv), release_current=list(release),
        detector_error=error, detector_peak=peak, charge_shift_envelope=0.0, charge_shift_waveform=0.0,
        loop_vc=list(loop_vc), loop_error=list(loop_error), loop_current=loop_current,
        loop_capacitance=loop_capacitance(folder), gate_vc=list(gate_vc), gate_capacitance=list(gate_c),
        wire_capacitance=WIRE_VC, r_int=r_int, c_int=c_int, servo_weight=weight,
        output_offset=output_offset(folder), input_noise=input_noise(folder))
    try:
        parameters.check()
        parameters.charge_shift_envelope = model.envelope_shift(parameters, peak, error)
        parameters.charge_shift_waveform = model.waveform_shift(parameters, peak, error)
    except model.ParameterError as failure:
        raise MeasureError(str(failure)) from None
    return parameters


# comparison

def agreement(model_db, channel_db):
    """Largest |model - transistors| over the levels; both must hold the same levels."""
    if set(model_db) != set(channel_db) or not model_db:
        raise MeasureError(f"levels differ: model {sorted(model_db)}, transistors {sorted(channel_db)}")
    differences = [abs(model_db[level] - channel_db[level]) for level in model_db]
    if not all(np.isfinite(differences)):
        raise MeasureError("a settled amplitude is not finite")
    return max(differences)


def model_levels(parameters):
    return {level: float(20 * np.log10(model.settle(parameters, level * 1e-3) / model.REFERENCE_VPP))
            for level in post.REGULATION_INPUTS_MVPP}


def loop_filter_figures(parameters):
    """DC gain of the loop filter over the VC range, at the table's levels inside it."""
    levels = [vc for vc in parameters.loop_vc[1:-1] if LOOP_FILTER_SPAN[0] <= vc <= LOOP_FILTER_SPAN[1] + 1e-9]
    gains = [model.loop_filter_gain_db(parameters, vc) for vc in levels]
    figures = {"lf_gain_min_db": min(gains), "lf_gain_min_vc": levels[int(np.argmin(gains))]}
    for point in LOOP_FILTER_POINTS:
        figures[f"lf_gain_{round(point * 100):03d}_db"] = float(np.interp(point, levels, gains))
    return figures


def waveform_speed(parameters, duration=1e-3, step=20e-9):
    """Seconds the model takes for a 1 ms record of a 1 MHz input at 80 mVpp."""
    times = np.arange(0.0, duration, step)
    vin = 0.04 * np.sin(2 * np.pi * model.CARRIER * times)
    start = time.perf_counter()
    model.run_waveform(parameters, times, vin)
    return time.perf_counter() - start


def measure():
    folder, _, _ = spice.signoff_paths()
    corner = _environment("SIGNOFF_CORNER")
    vdd = float(_environment("SIGNOFF_VDD"))
    for deck in DECKS:
        spice.run(deck, spice.compose(f"benches/model/{deck}.sp", {}))
    # The model runs on the saved file, as the long records do.
    extract(folder, corner, vdd).save(folder / "model_parameters.json")
    try:
        parameters = model.Parameters.load(folder / "model_parameters.json")
    except model.ParameterError as failure:
        raise MeasureError(str(failure)) from None

    try:
        start = time.perf_counter()
        predicted = model_levels(parameters)
        settle_s = time.perf_counter() - start
        vc, gain_db = model.gain_curve(parameters)
        ratio = model.slope_ratio(vc, gain_db)
        lf = loop_filter_figures(parameters)
        speed_s = waveform_speed(parameters)
    except model.ParameterError as failure:
        raise MeasureError(f"model: {failure}") from None

    spice.run("regulation", spice.compose("benches/regulation.sp", {}))
    channel = post.regulation(folder)
    measured = {level: channel[f"in{level}_db"] for level in post.REGULATION_INPUTS_MVPP}

    figures = {"agreement_db": agreement(predicted, measured), "slope_ratio": ratio}
    for level in post.REGULATION_INPUTS_MVPP:
        figures[f"model_in{level}_db"] = predicted[level]
        figures[f"channel_in{level}_db"] = measured[level]
    figures.update(lf)
    figures.update({
        "detector_error_mv": parameters.detector_error * 1e3,
        "setpoint_mv": (parameters.vref - parameters.vcm) * 1e3,
        "vcm_v": parameters.vcm,
        "max_gain_db": float(gain_db[-1]),
        "servo_corner_khz": model.servo_corner(parameters, model.vga_gain(parameters, vdd)) / 1e3,
        "input_nv": parameters.input_noise * 1e9,
        "model_settle_s": settle_s,
        "model_1ms_s": speed_s,
        "ngspice_cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
        "bench_cpu_s": (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
                        + resource.getrusage(resource.RUSAGE_SELF).ru_utime),
    })
    return figures


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run under a signoff command bench")
    return value


if __name__ == "__main__":
    sys.exit(post.report(measure))
