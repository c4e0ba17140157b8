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

DECKS = ("forward", "servo", "detector", "loop_filter", "loop_filter_step")
GAIN_LEVELS = 41
GATE_LEVELS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
WIRE_VC = 100e-15
WIRE_VENV = 20e-15
LOOP_FILTER_SPAN = (0.35, 1.0)
LOOP_FILTER_POINTS = (0.5, 0.65, 0.8, 0.95)
DRIFT_LIMIT = 0.2e-3
STEP_VC = 0.65
STEP_TIME = 50e-9
STEP_CHARGE = 30e-15
AC_SPAN = (20e3, 5e6)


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


def transfer(folder):
    """Output peak against input peak at each VC level, the two polarities averaged, and the limit."""
    table = read_table(folder / "transfer.txt", ["vc_v", "vin", "vout"])
    levels = np.unique(np.round(table["vc_v"], 9))
    if levels.size < 2:
        raise MeasureError("transfer table holds fewer than two VC levels")
    inputs, rows = None, []
    for level in levels:
        index = np.nonzero(np.abs(table["vc_v"] - level) < 1e-9)[0]
        vin, vout = table["vin"][index], table["vout"][index]
        order = np.argsort(vin)
        vin, vout = vin[order], vout[order]
        peaks = vin[vin >= -1e-12]
        if inputs is None:
            inputs = peaks
        if peaks.size < 3 or peaks.shape != inputs.shape or np.any(np.abs(peaks - inputs) > 1e-9):
            raise MeasureError(f"transfer at VC = {level:.3f} V is not swept over the same inputs")
        middle = np.interp(0.0, vin, vout)
        row = (np.interp(inputs, vin, vout) - np.interp(-inputs, vin, vout)) / 2
        if np.any(row[1:] <= 0) or not np.isfinite(middle):
            raise MeasureError(f"transfer at VC = {level:.3f} V does not rise with the input")
        rows.append(np.maximum.accumulate(row))
    rows = np.array(rows)
    inputs = np.abs(inputs)
    inputs[0] = 0.0
    rows[:, 0] = 0.0
    top, bottom = table["vout"].max(), -table["vout"].min()
    if not (top > 0 and bottom > 0):
        raise MeasureError("output transfer does not swing both ways")
    return levels, inputs, rows, float(min(top, bottom))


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


def sink_mirror(folder):
    """Sink mirror output against the error, DC."""
    table = read_table(folder / "arm.txt", ["error", "sink"])
    error = table["error"]
    if np.any(np.diff(error) <= 0) or error[0] > -0.1 or error[-1] < 0.1:
        raise MeasureError("sink sweep must rise from -100 mV or below to 100 mV or above")
    if np.any(table["sink"] < 0):
        raise MeasureError("sink mirror current is negative")
    return error, table["sink"]


def arm_table(folder):
    """The arm node's charging current by arm voltage row and error column.

    The comparator's trip point rises with the arm node's voltage (at ss_cold from 4 mV at 0.2 V
    to 22 mV at 1.0 V), so one row at mid-rail would hold the arm high where the transistors
    release it.
    """
    table = read_table(folder / "arm_table.txt", ["arm_v", "error", "arm_source"])
    rows = {}
    for level, error, current in zip(table["arm_v"], table["error"], table["arm_source"]):
        rows.setdefault(round(level, 9), {})[round(error, 7)] = current
    levels = sorted(rows)
    errors = sorted(rows[levels[0]])
    if len(levels) < 3 or any(sorted(rows[level]) != errors for level in levels):
        raise MeasureError("arm sweeps differ in their error points or hold fewer than three levels")
    if errors[0] > -0.1 or errors[-1] < 0.1:
        raise MeasureError("arm sweep must rise from -100 mV or below to 100 mV or above")
    current = [[rows[level][error] for error in errors] for level in levels]
    middle = current[len(levels) // 2]
    if not (middle[-1] > 0 > middle[0]):
        raise MeasureError("the arm node does not charge above its trip point and discharge below it")
    return levels, errors, current


def arm_capacitance(folder):
    value = _column(folder / "carm.txt", "carm")[0]
    if not value > 0:
        raise MeasureError("arm node capacitance is not positive")
    return float(value)


def floor_hold(folder):
    """Armed less disarmed current into VC against VC, and the share by the arm node's voltage."""
    on = read_table(folder / "hold_on.txt", ["vc_v", "source"])
    off = read_table(folder / "hold_off.txt", ["vc_v", "source"])
    if on["vc_v"].shape != off["vc_v"].shape or np.any(np.abs(on["vc_v"] - off["vc_v"]) > 1e-9):
        raise MeasureError("hold sweeps differ in their VC points")
    hold = on["source"] - off["source"]
    if not hold.max() > 0:
        raise MeasureError("the armed floor hold sources no current")
    gate = read_table(folder / "hold_gate.txt", ["arm", "source"])
    current = gate["source"] - gate["source"][0]
    if not current[-1] > 0:
        raise MeasureError("the hold does not open with the arm node")
    share = np.clip(np.maximum.accumulate(current / current[-1]), 0.0, 1.0)
    return on["vc_v"], np.maximum(hold, 0.0), gate["arm"], share


def small_signal(folder, parameters):
    """The loop filter's four time constants and the sink mirror's charge, fitted to its AC current.

    The model's linearized current (model.loop_filter_response) at VC = STEP_VC is held to the AC
    run's, each over its own low-frequency value, from 20 kHz to 5 MHz, over a grid of the five. Sets whose
    sink mirror rings faster than the model's 10 ns step can follow are left out.
    """
    frequency, data = read_complex_table(folder / "sink_ac.txt", ["source"])
    measured = data["source"]
    if not measured[0].real < 0:
        raise MeasureError("loop filter AC current does not fall with the error")
    inside = (frequency >= AC_SPAN[0]) & (frequency <= AC_SPAN[1])
    if inside.sum() < 10:
        raise MeasureError("loop filter AC run does not cover 20 kHz to 5 MHz")
    wanted = measured[inside] / measured[0]
    axes = np.meshgrid(np.geomspace(5e-9, 1e-6, 12), np.geomspace(5e-9, 2e-6, 14), np.geomspace(3e-15, 3e-12, 16),
                       np.geomspace(20e-9, 2e-6, 14), np.geomspace(30e-9, 30e-6, 16), indexing="ij")
    names = ("input_time", "mirror_time", "sink_charge", "sink_lead_time", "sink_lag_time")
    grid = {name: axis.ravel() for name, axis in zip(names, axes)}
    diode = max(float(np.interp(0.0, parameters.sink_error, parameters.sink_current)), model.SINK_FLOOR)
    ringing = np.sqrt(diode / (grid["sink_charge"] * grid["sink_lag_time"])) * model.SINK_STEP
    base = model.loop_filter_response(parameters, np.array([1.0]), STEP_VC, grid)
    cost = np.zeros(ringing.size)
    for point, target in zip(frequency[inside], wanted):
        response = model.loop_filter_response(parameters, np.array([point]), STEP_VC, grid) / base
        cost += np.abs(np.log(response / target)) ** 2
    cost[ringing > 0.3] = np.inf
    best = int(np.argmin(cost))
    return {name: float(values[best]) for name, values in grid.items()}


def large_signal(folder, parameters):
    """The mirrored current's slew limit, the zero device's knee and the gates' largest difference,
    fitted to the stepped sink mirror output with the small-signal dynamics held.

    The sink mirror of model.LoopFilter is run on the record's error over a grid of the three, and
    the set with the least squared difference from the output current is kept.
    """
    step = model.SINK_STEP
    table = read_table(folder / "sink_step.txt", ["time", "error", "sink", "source"])
    time, measured = table["time"], table["sink"]
    if time.size < 100 or np.any(np.diff(time) <= 0):
        raise MeasureError("sink step record is too short or not in time order")
    grid = np.arange(time[0], time[-1], step)
    errors = np.interp(grid, time, table["error"])
    target = np.interp(grid, time, measured)
    p = parameters
    # slew from 0.3 to 30 uA/us, which is A/s
    knees, slews, swings = (axis.ravel() for axis in np.meshgrid(
        np.geomspace(0.02, 5, 16), np.geomspace(0.3, 30, 14), np.geomspace(0.3, 4, 14), indexing="ij"))
    limit = slews * step
    follow_input = np.exp(-step / p.input_time)
    mirror = 1 - np.exp(-step / p.mirror_time)
    seen = errors[0]
    mirrored = np.full(knees.size, max(float(np.interp(seen, p.sink_error, p.sink_current)), model.SINK_FLOOR))
    diode = mirrored.copy()
    difference = np.zeros(knees.size)
    cost = np.zeros(knees.size)
    for error, wanted in zip(errors, target):
        cost += (diode * np.exp(difference) - wanted) ** 2
        seen = error + (seen - error) * follow_input
        static = float(np.interp(seen, p.sink_error, p.sink_current))
        mirrored += np.clip((static - mirrored) * mirror, -limit, limit)
        zero = knees * np.tanh(difference / knees)
        difference = np.clip(difference + (mirrored - diode) * step / p.sink_charge - zero * step / p.sink_lead_time,
                             -swings, swings)
        diode = np.maximum(diode * np.exp(zero * step / p.sink_lag_time), model.SINK_FLOOR)
    best = int(np.argmin(cost))
    return {"mirror_slew": float(slews[best]), "sink_knee": float(knees[best]), "sink_swing": float(swings[best])}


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
    transfer_vc, transfer_input, transfer_output, limit = transfer(folder)
    sink_error, sink = sink_mirror(folder)
    arm_voltage, arm_error, arm = arm_table(folder)
    hold_vc, hold, arm_level, arm_gate = floor_hold(folder)
    parameters = model.Parameters(
        corner=corner, vdd=float(vdd), vref=vref, vcm=vcm, input_loss=loss,
        vc_grid=list(levels), cell1_gain=list(cell1), cell2_gain=list(cell2),
        cascade_pole_hz=cascade_pole(folder), output_limit=limit, output_cm_offset=cm_out,
        transfer_vc=list(transfer_vc), transfer_input=list(transfer_input),
        transfer_output=[list(row) for row in transfer_output],
        hold_capacitance=hold_capacitance(folder) + WIRE_VENV,
        charge_overdrive=list(overdrive), charge_current=list(charge),
        release_venv=list(release_venv), release_current=list(release),
        detector_error=error, detector_peak=peak, charge_shift_envelope=0.0, charge_shift_waveform=0.0,
        loop_vc=list(loop_vc), loop_error=list(loop_error), loop_current=loop_current,
        loop_capacitance=loop_capacitance(folder), sink_error=list(sink_error), sink_current=list(sink),
        input_time=STEP_TIME, mirror_time=STEP_TIME, mirror_slew=1.0, sink_charge=STEP_CHARGE,
        sink_lead_time=STEP_TIME, sink_lag_time=STEP_TIME, sink_knee=1.0, sink_swing=1.0,
        arm_voltage=list(arm_voltage), arm_error=list(arm_error), arm_current=arm,
        arm_capacitance=arm_capacitance(folder),
        arm_level=list(arm_level), arm_gate=list(arm_gate), hold_vc=list(hold_vc), hold_current=list(hold),
        gate_vc=list(gate_vc), gate_capacitance=list(gate_c),
        wire_capacitance=WIRE_VC, r_int=r_int, c_int=c_int, servo_weight=weight,
        output_offset=output_offset(folder), input_noise=input_noise(folder))
    try:
        parameters.check()
        for name, value in small_signal(folder, parameters).items():
            setattr(parameters, name, value)
        for name, value in large_signal(folder, parameters).items():
            setattr(parameters, name, value)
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
