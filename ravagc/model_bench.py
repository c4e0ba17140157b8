"""model command bench: block simulations give the model's parameters, and the model is held to the transistors."""

import math
import os
import resource
import sys
import time
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from ravagc import model, post, records, settling, spice
from ravagc.agc_loop import TONES
from ravagc.loopgain import crossover_margin, envelope_loop_gain
from ravagc.measure import envelope, settled_pp
from ravagc.waves import MeasureError, read_complex_table, read_table

DECKS = ("forward", "servo", "detector", "detector_track", "loop_filter", "loop_filter_step")
CURVE_DECKS = ("forward", "servo")
# the transistor levels that agreement compares, each from a settled start, read at the stop
AGREEMENT_LEVELS = (20, 80, 320)
AGREEMENT_STOP = 12e-6
GAIN_LEVELS = 41
GATE_LEVELS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
WIRE_VC = 100e-15
WIRE_VENV = 20e-15
LOOP_FILTER_SPAN = (0.35, 1.0)
LOOP_FILTER_POINTS = (0.5, 0.65, 0.8, 0.95)
DRIFT_LIMIT = 0.2e-3
STEP_VC = 0.65
AC_SPAN = (20e3, 5e6)
SPLIT = 20e-3
CHARGE_SHARE = 0.01
FAST_OFF = 1.0
FAST_LIMITS = np.geomspace(0.2e-6, 5e-6, 15)
ADAPT_TIMES = np.geomspace(50e-9, 10e-6, 12)

# five-tone amplitude modulation of the agc_loop testbench, 2.5 % a tone
MODULATION_DEPTH = 0.025
MODULATION_PHASES = (0.0, 2.0, 4.0, 1.0, 3.0)
MODULATION_SETTLE = 10e-6
MODULATION_RECORD = 40e-6
MODULATION_STEP = 10e-9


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

def charging(folder, node):
    """One half's charging current against its overdrive, with the bleed at the same level taken off."""
    table = read_table(folder / f"charge_{node}.txt", ["overdrive", "sink"])
    overdrive, current = table["overdrive"], table["sink"]
    if np.any(np.diff(overdrive) <= 0) or overdrive[0] > -10e-3 or overdrive[-1] < 40e-3:
        raise MeasureError("charging sweep must rise from -10 mV or below to 40 mV or above")
    charge = np.maximum.accumulate(current - current[0])
    if charge[-1] < 1e-6:
        raise MeasureError(f"the {node} half charges only {charge[-1] * 1e6:.3f} uA")
    # Below a hundredth of the bleed the charging is left out, so the stepped detector can skip
    # the charging path while an output is well below its node.
    return overdrive, np.where(charge > CHARGE_SHARE * -current[0], charge, 0.0)


def releasing(folder):
    """Current drawn from each hold node over the grid of both, as [VENVP][VENVN] tables."""
    table = read_table(folder / "release.txt", ["venvp", "venvn", "sinkp", "sinkn"])
    levels = np.unique(np.round(table["venvp"], 9))
    if levels.size < 3 or not np.array_equal(levels, np.unique(np.round(table["venvn"], 9))):
        raise MeasureError("release sweep must cover one grid of three or more levels on both nodes")
    if table["venvp"].size != levels.size ** 2:
        raise MeasureError(f"release sweep holds {table['venvp'].size} points, {levels.size ** 2} expected")
    rows = np.searchsorted(levels, np.round(table["venvp"], 9))
    columns = np.searchsorted(levels, np.round(table["venvn"], 9))
    if len(set(zip(rows.tolist(), columns.tolist()))) != levels.size ** 2:
        raise MeasureError("release sweep repeats a point of the grid")
    drawn = np.zeros((2, levels.size, levels.size))
    drawn[0, rows, columns] = -table["sinkp"]
    drawn[1, rows, columns] = -table["sinkn"]
    # With the nodes far apart the fast discharge can push current into the low one (ff_hot), so
    # only the level nodes must draw current.
    if np.any(np.diagonal(drawn, axis1=1, axis2=2) <= 0):
        raise MeasureError("a hold node does not draw current where the two nodes are level")
    return levels, drawn[0], drawn[1]


def hold_capacitance(folder, node):
    """Capacitance on one hold node: the detector's own, the loop filter's input and the wire."""
    detector = _column(folder / f"hold_{node}.txt", "chold")[0]
    loop_filter = _column(folder / f"input_{node}.txt", "cin")[0]
    if not (detector > 0 and loop_filter > 0):
        raise MeasureError(f"capacitance on VENV{node.upper()} is not positive")
    return float(detector + loop_filter + WIRE_VENV)


def tracking(folder, cycles=3):
    """VREF, VCM, the single-ended peak and the error e of the hold nodes' mean from the tracking copy."""
    table = read_table(folder / "track.txt", ["time", "inp", "inn", "venvp", "venvn", "vref", "vcm"])
    time = table["time"]
    end = time[-1]
    window = time >= end - cycles / post.CARRIER
    before = (time >= end - 2 * cycles / post.CARRIER) & ~window
    if window.sum() < 50 or before.sum() < 50:
        raise MeasureError("tracking record is too short")
    for name in ("venvp", "venvn"):
        drift = np.mean(table[name][window]) - np.mean(table[name][before])
        if abs(drift) > DRIFT_LIMIT:
            raise MeasureError(f"{name.upper()} still moving by {drift * 1e3:.3f} mV")
    peak = settled_pp(time, table["inp"] - table["inn"], post.CARRIER, cycles) / 4
    common = np.mean((table["inp"][window] + table["inn"][window]) / 2)
    mean = _cycle_mean(time, 0.5 * (table["venvp"] + table["venvn"]), end, cycles)
    error = common + peak - mean
    return (_cycle_mean(time, table["vref"], end, cycles), _cycle_mean(time, table["vcm"], end, cycles),
            peak, error, common)


def _cycle_mean(time, value, end, cycles):
    grid = np.linspace(end - cycles / post.CARRIER, end, 200 * cycles + 1)
    return float(np.mean(np.interp(grid, time, value)))


# loop filter

def loop_table(folder):
    """Output current by VC row and mean error column, from the fine and the coarse sweeps."""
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


def pair_table(folder):
    """Output current at VC = 0.65 V over a grid of both hold nodes' own errors, as [VENVP][VENVN]."""
    table = read_table(folder / "pairs.txt", ["error_p", "error_n", "source"])
    grid = np.unique(np.round(table["error_p"], 6))
    if grid.size < 3 or not np.array_equal(grid, np.unique(np.round(table["error_n"], 6))):
        raise MeasureError("pair sweep must cover one grid of three or more errors on both inputs")
    rows = np.searchsorted(grid, np.round(table["error_p"], 6))
    columns = np.searchsorted(grid, np.round(table["error_n"], 6))
    if table["source"].size != grid.size ** 2 or len(set(zip(rows.tolist(), columns.tolist()))) != grid.size ** 2:
        raise MeasureError(f"pair sweep holds {table['source'].size} points, {grid.size ** 2} expected")
    current = np.zeros((grid.size, grid.size))
    current[rows, columns] = table["source"]
    return grid, current


def loop_capacitance(folder):
    value = _column(folder / "cloop.txt", "cloop")[0]
    if not value > 0:
        raise MeasureError("loop capacitance is not positive")
    return float(value)


def split_shift(folder, parameters):
    """How far the balance moves, in mean error, with VENVP 20 mV above VENVN at VC = 0.65 V."""
    table = read_table(folder / "split.txt", ["split", "error", "source"])
    if np.any(np.abs(table["split"] - SPLIT) > 1e-6):
        raise MeasureError("split sweep does not hold the nodes 20 mV apart")
    current = table["source"]
    change = np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0]
    if change.size != 1:
        raise MeasureError("the split loop filter current does not cross zero once")
    k = change[0]
    share = current[k] / (current[k] - current[k + 1])
    balance = table["error"][k] + share * (table["error"][k + 1] - table["error"][k])
    return balance - model.loop_filter_balance(parameters, STEP_VC)


def fit_shape(frequency, wanted):
    """n1, n2, resonance and damping of (1 + s n1 + s^2 n2) / (1 + 2 zeta s / w0 + (s / w0)^2) nearest a
    normalized response.

    The squared distance of the complex logarithms is taken over a grid of n1, the resonance and the
    damping with n2 = 0, and the best point is refined by Levenberg-Marquardt steps in all four
    (n1 and n2 scaled, the resonance and the damping by their logarithms). Returns them and the RMS
    distance.
    """
    frequency = np.asarray(frequency, dtype=float)
    wanted = np.asarray(wanted, dtype=complex)
    scales = np.array([1e-8, 1e-15])

    def distance(*values):
        shape = model.loop_filter_shape(frequency[:, None], dict(zip(model.LOOP_DYNAMICS, values)))
        return np.log(shape / wanted[:, None])

    leads = np.geomspace(1e-9, 3e-6, 28)
    firsts = np.concatenate([-leads[::-1], [0.0], leads])
    resonances = np.geomspace(50e3, 50e6, 40)
    dampings = np.geomspace(0.1, 20, 30)
    first, resonance, damping = (axis.ravel() for axis in np.meshgrid(firsts, resonances, dampings, indexing="ij"))
    best = int(np.argmin(np.sum(np.abs(distance(first, 0.0 * first, resonance, damping)) ** 2, axis=0)))

    def unpack(point):
        return (*(point[:2] * scales), *np.exp(point[2:]))

    def residual(point):
        difference = distance(*(np.array([value]) for value in unpack(point)))[:, 0]
        return np.concatenate([difference.real, difference.imag])

    point = np.array([first[best] / scales[0], 0.0, math.log(resonance[best]), math.log(damping[best])])
    error = residual(point)
    lam = 1e-3
    for _ in range(200):
        jacobian = np.column_stack([(residual(point + step) - residual(point - step)) / 2e-6
                                    for step in np.eye(4) * 1e-6])
        normal = jacobian.T @ jacobian
        trial = point - np.linalg.solve(normal + lam * (np.diag(np.diag(normal)) + 1e-12 * np.eye(4)),
                                        jacobian.T @ error)
        trial_error = residual(trial)
        if trial_error @ trial_error < error @ error:
            gain = (error @ error - trial_error @ trial_error) / max(error @ error, 1e-300)
            point, error, lam = trial, trial_error, lam / 3
            if gain < 1e-12:
                break
        else:
            lam *= 4
            if lam > 1e8:
                break
    return dict(zip(model.LOOP_DYNAMICS, (float(value) for value in unpack(point)))), \
        float(math.sqrt(error @ error / frequency.size))


def small_signal(folder):
    """The loop filter's zero and poles, fitted to its AC current from 20 kHz to 5 MHz at zero error."""
    frequency, data = read_complex_table(folder / "step_ac.txt", ["source"])
    measured = data["source"]
    if not measured[0].real < 0:
        raise MeasureError("loop filter AC current does not fall with the error")
    inside = (frequency >= AC_SPAN[0]) & (frequency <= AC_SPAN[1])
    if inside.sum() < 10:
        raise MeasureError("loop filter AC run does not cover 20 kHz to 5 MHz")
    return fit_shape(frequency[inside], measured[inside] / measured[0])


def step_record(folder, step=10e-9):
    """The stepped record's error and output current on an even grid."""
    table = read_table(folder / "step.txt", ["time", "error", "source"])
    time = table["time"]
    if time.size < 100 or np.any(np.diff(time) <= 0):
        raise MeasureError("loop filter step record is too short or not in time order")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, table["error"]), np.interp(grid, time, table["source"])


def step_response(folder, parameters, step=10e-9):
    """The model's loop filter current on the stepped record's error, VC held at 0.65 V, and the record's.

    Returns the time grid, the error, the model's current and the record's.
    """
    grid, errors, record = step_record(folder, step)
    loop = model.LoopFilter(parameters, errors[0], STEP_VC)
    current = np.empty(grid.size)
    for n, error in enumerate(errors):
        current[n] = loop.current()
        loop.advance(error, STEP_VC, step)
    return grid, errors, current, record


def large_signal(folder, parameters):
    """The fast limit and the adaptation lag that bring the model's current nearest the stepped
    record's, with the small-signal shape held. A limit of FAST_OFF hands the whole table to the
    shape at once."""
    grid, errors, record = step_record(folder)
    best, least = (FAST_OFF, ADAPT_TIMES[0]), math.inf
    for limit in (FAST_OFF, *FAST_LIMITS):
        for lag in (ADAPT_TIMES[:1] if limit == FAST_OFF else ADAPT_TIMES):
            trial = replace(parameters, loop_fast_limit=float(limit), loop_adapt_time=float(lag))
            _, _, current, _ = step_response(folder, trial)
            cost = float(np.mean((current - record) ** 2))
            if cost < least:
                best, least = (float(limit), float(lag)), cost
    return best


def step_charges(grid, errors, model_current, channel_current, threshold=2e-3):
    """Charge into VC after each step of the error, model over transistors, one ratio a step.

    A step runs from where the error leaves the threshold to where the next one starts (or the
    record ends), so the current's tail after the error returns is counted with it.
    """
    active = np.abs(errors) > threshold
    starts = np.nonzero(active[1:] & ~active[:-1])[0] + 1
    if starts.size == 0:
        raise MeasureError("the step record holds no step of the error")
    ends = list(starts[1:]) + [grid.size]
    ratios = []
    for start, end in zip(starts, ends):
        window = slice(start, end)
        channel = np.trapezoid(channel_current[window], grid[window])
        if abs(channel) < 1e-15:
            raise MeasureError(f"no charge from the transistors after the step at {grid[start] * 1e6:.2f} us")
        ratios.append(float(np.trapezoid(model_current[window], grid[window]) / channel))
    return ratios


def extract(folder, corner, vdd):
    """Model parameters from the block simulations' tables in folder."""
    folder = Path(folder)
    levels, cell1, cell2, cm_out = gain_table(folder)
    gate_vc, gate_c = gate_capacitance(folder)
    r_int, c_int, weight, loss = servo_network(folder)
    overdrive, charge_p = charging(folder, "p")
    overdrive_n, charge_n = charging(folder, "n")
    if overdrive.shape != overdrive_n.shape or np.any(np.abs(overdrive - overdrive_n) > 1e-9):
        raise MeasureError("the two halves' charging sweeps differ in their overdrives")
    release_venv, release_p, release_n = releasing(folder)
    vref, vcm, peak, error, _ = tracking(folder)
    loop_vc, loop_error, loop_current = loop_table(folder)
    pair_error, pair_current = pair_table(folder)
    transfer_vc, transfer_input, transfer_output, limit = transfer(folder)
    dynamics, _ = small_signal(folder)
    parameters = model.Parameters(
        corner=corner, vdd=float(vdd), vref=vref, vcm=vcm, input_loss=loss,
        vc_grid=list(levels), cell1_gain=list(cell1), cell2_gain=list(cell2),
        cascade_pole_hz=cascade_pole(folder), output_limit=limit, output_cm_offset=cm_out,
        transfer_vc=list(transfer_vc), transfer_input=list(transfer_input),
        transfer_output=[list(row) for row in transfer_output],
        hold_capacitance_p=hold_capacitance(folder, "p"), hold_capacitance_n=hold_capacitance(folder, "n"),
        charge_overdrive=list(overdrive), charge_current_p=list(charge_p), charge_current_n=list(charge_n),
        release_venv=list(release_venv), release_current_p=release_p.tolist(), release_current_n=release_n.tolist(),
        detector_error=error, detector_peak=peak, charge_shift_average=0.0, charge_shift_stepped=0.0,
        loop_vc=list(loop_vc), loop_error=list(loop_error), loop_current=loop_current, loop_pair_vc=STEP_VC,
        loop_pair_error=list(pair_error), loop_pair_current=pair_current.tolist(),
        loop_capacitance=loop_capacitance(folder), **dynamics, loop_fast_limit=FAST_OFF,
        loop_adapt_time=float(ADAPT_TIMES[0]),
        gate_vc=list(gate_vc), gate_capacitance=list(gate_c),
        wire_capacitance=WIRE_VC, r_int=r_int, c_int=c_int, servo_weight=weight,
        output_offset=output_offset(folder), input_noise=input_noise(folder))
    try:
        parameters.check()
        parameters.loop_fast_limit, parameters.loop_adapt_time = large_signal(folder, parameters)
        parameters.charge_shift_average = model.average_shift(parameters, peak, error)
        parameters.charge_shift_stepped = model.stepped_shift(parameters, peak, error)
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
    """DC gain of the loop filter over the VC range, at the table's levels inside it.

    Near the bottom of the range the output floor turns the sink off and the current no longer
    crosses zero; those levels are left out, and the lowest level with a balance is printed.
    """
    levels, gains = [], []
    for vc in parameters.loop_vc[1:-1]:
        if LOOP_FILTER_SPAN[0] <= vc <= LOOP_FILTER_SPAN[1] + 1e-9:
            try:
                gains.append(model.loop_filter_gain_db(parameters, vc))
                levels.append(vc)
            except model.ParameterError:
                continue
    if len(levels) < 2:
        raise MeasureError("the loop filter balances at fewer than two VC levels of its range")
    figures = {"lf_gain_min_db": min(gains), "lf_gain_min_vc": levels[int(np.argmin(gains))],
               "lf_balance_lowest_vc": levels[0]}
    for point in LOOP_FILTER_POINTS:
        figures[f"lf_gain_{round(point * 100):03d}_db"] = float(np.interp(point, levels, gains))
    return figures


def modulated_input(vin_pp, times):
    """The agc_loop testbench's input: 1 MHz whose amplitude carries the five tones."""
    depth = 1 + MODULATION_DEPTH * sum(np.cos(2 * np.pi * tone * times + phase)
                                       for tone, phase in zip(TONES, MODULATION_PHASES))
    return vin_pp / 2 * depth * np.sin(2 * np.pi * model.CARRIER * times)


def agc_loop(parameters):
    """The model's AGC crossover and phase margin at the fastest point of its gain curve.

    As in the agc_loop testbench, the input is the amplitude that the gain there brings to 200 mVpp,
    the loop starts settled on it, and the envelope transfer of the five tones gives T.
    """
    vc, gain_db = model.gain_curve(parameters)
    _, fastest_vc, fastest_db = post.slope_ratio(vc, gain_db)
    vin_pp = model.REFERENCE_VPP * 10 ** (-fastest_db / 20)
    times = np.arange(0.0, MODULATION_SETTLE + MODULATION_RECORD + MODULATION_STEP / 2, MODULATION_STEP)
    vin = modulated_input(vin_pp, times)
    start = model.settle_vc(parameters, vin_pp)
    nodes = model.settled_nodes(parameters, model.output_swing(parameters, vin_pp, start) / 4)
    vout = model.run_waveform(parameters, times, vin, vc_start=start, nodes_start=nodes)
    stop = MODULATION_SETTLE + MODULATION_RECORD
    starts, output = envelope(times, vout, model.CARRIER, MODULATION_SETTLE, stop)
    _, reference = envelope(times, vin, model.CARRIER, MODULATION_SETTLE, stop)
    loop = envelope_loop_gain(starts, reference, output, TONES)
    crossing, margin = crossover_margin(TONES, loop)
    return {"agc_crossover_khz": crossing / 1e3, "agc_pm_deg": margin, "agc_fastest_vc": fastest_vc,
            "agc_input_mvpp": vin_pp * 1e3}


def waveform_speed(parameters, duration=1e-3, step=20e-9):
    """CPU seconds the model takes for 1 ms of a 1 MHz input at 80 mVpp, and of the 52-tone input
    at the bottom of the span on its 5 ns grid, as the 52-tone record times it."""
    times = np.arange(0.0, duration, step)
    vin = 0.04 * np.sin(2 * np.pi * model.CARRIER * times)
    start = time.process_time()
    model.run_waveform(parameters, times, vin)
    sine = time.process_time() - start
    times, vin = records.ofdm_record(duration)
    vin *= 0.010 / np.max(np.abs(vin))
    start = time.process_time()
    model.run_waveform(parameters, times, vin)
    return sine, time.process_time() - start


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
        # The crossover is a print, not a row: outside the tones it is reported and left out.
        try:
            loop = agc_loop(parameters)
        except MeasureError as failure:
            # no '=' may reach the output, which is read for figures
            print(f"model AGC loop not measured: {str(failure).replace('=', 'is')}", file=sys.stderr)
            loop = {}
        speed_s, ofdm_s = waveform_speed(parameters)
        _, fit_rms = small_signal(folder)
        grid, errors, model_current, channel_current = step_response(folder, parameters)
        charges = step_charges(grid, errors, model_current, channel_current)
        split = split_shift(folder, parameters)
    except model.ParameterError as failure:
        raise MeasureError(f"model: {failure}") from None

    measured = channel_levels()
    figures = {"agreement_db": agreement({level: predicted[level] for level in measured}, measured),
               "slope_ratio": ratio}
    for level in measured:
        figures[f"model_in{level}_db"] = predicted[level]
        figures[f"channel_in{level}_db"] = measured[level]
    figures.update(lf)
    figures.update(loop)
    figures.update({
        "lf_ac_fit_rms": fit_rms,
        "lf_zero_ns": parameters.loop_zero_time * 1e9,
        "lf_zero_square_ns2": parameters.loop_zero_square * 1e18,
        "lf_resonance_khz": parameters.loop_resonance_hz / 1e3,
        "lf_damping": parameters.loop_damping,
        "lf_fast_limit_ua": parameters.loop_fast_limit * 1e6,
        "lf_adapt_us": parameters.loop_adapt_time * 1e6,
        "lf_step_rms_ua": float(np.sqrt(np.mean((model_current - channel_current) ** 2))) * 1e6,
        "lf_step_peak_ua": float(-channel_current.min()) * 1e6,
        "lf_step_model_peak_ua": float(-model_current.min()) * 1e6,
        **{f"lf_step{number}_charge_ratio": ratio for number, ratio in enumerate(charges, 1)},
        "lf_split_shift_mv": split * 1e3,
        "hold_pf": 0.5 * (parameters.hold_capacitance_p + parameters.hold_capacitance_n) * 1e12,
        "detector_error_mv": parameters.detector_error * 1e3,
        "setpoint_mv": (parameters.vref - parameters.vcm) * 1e3,
        "vcm_v": parameters.vcm,
        "max_gain_db": float(gain_db[-1]),
        "servo_corner_khz": model.servo_corner(parameters, model.vga_gain(parameters, vdd)) / 1e3,
        "input_nv": parameters.input_noise * 1e9,
        "model_settle_s": settle_s,
        "model_1ms_s": speed_s,
        "model_ofdm_1ms_s": ofdm_s,
        "ngspice_cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
        "bench_cpu_s": (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
                        + resource.getrusage(resource.RUSAGE_SELF).ru_utime),
    })
    return figures


def channel_levels():
    """Settled output of the transistors at each of AGREEMENT_LEVELS, each from a settled start."""
    return settling.settled_levels(AGREEMENT_LEVELS, AGREEMENT_STOP)


def curve():
    """The model's slope ratio from the forward path's block runs alone."""
    for deck in CURVE_DECKS:
        spice.run(deck, spice.compose(f"benches/model/{deck}.sp", {}))
    folder, _, _ = spice.signoff_paths()
    levels, cell1, cell2, _ = gain_table(folder)
    r_int, c_int, weight, loss = servo_network(folder)
    forward = SimpleNamespace(vdd=float(_environment("SIGNOFF_VDD")), vc_grid=list(levels),
                              cell1_gain=list(cell1), cell2_gain=list(cell2), input_loss=loss,
                              cascade_pole_hz=cascade_pole(folder), r_int=r_int, c_int=c_int,
                              servo_weight=weight)
    try:
        vc, gain_db = model.gain_curve(forward)
        ratio = model.slope_ratio(vc, gain_db)
    except model.ParameterError as failure:
        raise MeasureError(f"model: {failure}") from None
    return {"slope_ratio": ratio, "max_gain_db": float(gain_db[-1]), "min_gain_db": float(gain_db[0])}


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run under a signoff command bench")
    return value


def main(argv):
    if len(argv) == 1:
        return post.report(measure)
    if argv[1:] == ["curve"]:
        return post.report(curve)
    print("usage: python3 -m ravagc.model_bench [curve]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
