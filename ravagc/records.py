"""Long records of the channel: the acquisition sweep and the 52-tone input, transistors against the model.

Usage:
  python3 -m ravagc.records source PWL                         write the 52-tone source for the decks
  python3 -m ravagc.records post BENCH                         figures of one run (signoff post)
  python3 -m ravagc.records acquisition OUT MARKDOWN [PNG]     the acquisition record
  python3 -m ravagc.records ofdm OUT MARKDOWN [PNG]            the 52-tone record and the speed benchmark
"""

import math
import os
import re
import subprocess
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ravagc.measure import REFERENCE_VPP, db_re_reference, half_cycle_peaks, settled_pp, settling_time
from ravagc.waves import MeasureError, read_table

CARRIER = 1e6
BAND_DB = 1.5
SETTLE_LIMIT_US = 10.0
AGREEMENT_DB = 0.5
SETTLED_CYCLES = 3
SETTLED_DRIFT_DB = 0.2
WINDOW_GUARD = 0.25 / CARRIER

# A step of at least this size is judged; the smaller ones only move to the next start level.
JUDGED_STEP_DB = 19.9

ACQUISITION_DECK = "benches/records/acquisition.sp"
OFDM_BENCHES = ("ofdm_low", "ofdm_high")
OFDM_DECK = "benches/records/{bench}.sp"
OFDM_SOURCE = "build/records/ofdm_source.spice"
MODEL_PARAMETERS = "model/spec/model/tt/model_parameters.json"
RUN_FOLDER = "{bench}/spec/{bench}/tt"

# 52-tone input: the I path of an OFDM signal, subcarriers -26 to 26 without DC, QPSK on every
# subcarrier, new symbols every 3.2 us from a fixed seed
SUBCARRIERS = np.array([k for k in range(-26, 27) if k])
SPACING = 312.5e3
SYMBOL = 1 / SPACING
SEED = 52
SAMPLE = 5e-9
OFDM_RECORD = 80e-6
OFDM_WINDOW_SYMBOLS = 10
OFDM_DRIFT_DB = 0.5
SPEED_RECORD = 1e-3
SPEED_AIM = 1000

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class RecordError(RuntimeError):
    """The inputs of a record are missing or unreadable."""


# Deck reading

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise RecordError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SPICE_SCALE.get(match[2] or "", 1.0)


def deck_lines(deck):
    path = Path(deck)
    if not path.is_file():
        raise RecordError(f"{path}: no such deck")
    return path, [line.strip() for line in path.read_text().splitlines()]


def transient_stop(deck):
    """Stop time of the deck's tran line."""
    path, lines = deck_lines(deck)
    stops = [spice_number(line.split()[2]) for line in lines if re.match(r"tran\s+\S+\s+\S+", line, re.I)]
    if len(stops) != 1:
        raise RecordError(f"{path}: {len(stops)} tran lines, expected one")
    return stops[0]


SINE = re.compile(r"^vs([pn])(\d+)\s+\S+\s+\S+\s+sin\(\s*0\s+(\S+)\s+1meg(?:\s+(\S+))?\s*\)$", re.I)


@dataclass
class Step:
    time: float
    before: float
    after: float
    stop: float

    @property
    def size_db(self):
        return 20 * math.log10(self.after / self.before)

    @property
    def judged(self):
        return abs(self.size_db) >= JUDGED_STEP_DB

    @property
    def name(self):
        return f"{self.before * 1e3:.1f} to {self.after * 1e3:.1f} mVpp"


def read_levels(deck):
    """Input level in differential Vpp from each step time on, from the deck's chained sine sources.

    The p and n sides must mirror each other, and every step must start at a whole carrier period.
    """
    path, lines = deck_lines(deck)
    sides = {"p": {}, "n": {}}
    for line in lines:
        match = SINE.match(line)
        if match:
            delay = spice_number(match[4]) if match[4] else 0.0
            sides[match[1].lower()][int(match[2])] = (delay, spice_number(match[3]))
    if not sides["p"] or sorted(sides["p"]) != sorted(sides["n"]):
        raise RecordError(f"{path}: the p and n input sources do not pair up")
    levels, total, last = [], 0.0, -1.0
    for index in sorted(sides["p"]):
        (delay, amplitude), (delay_n, amplitude_n) = sides["p"][index], sides["n"][index]
        if delay != delay_n or not math.isclose(amplitude, -amplitude_n, rel_tol=1e-9):
            raise RecordError(f"{path}: source {index} differs between the p and n sides")
        cycles = delay * CARRIER
        if abs(cycles - round(cycles)) > 1e-6 or delay <= last:
            raise RecordError(f"{path}: source {index} does not start at a later whole period")
        total += 4 * amplitude
        if total <= 0:
            raise RecordError(f"{path}: input level {total:g} Vpp after source {index}")
        levels.append((delay, total))
        last = delay
    if levels[0][0] != 0.0:
        raise RecordError(f"{path}: the input starts late")
    return levels


def read_steps(deck):
    """Every level change of the acquisition deck with the end of its window."""
    levels = read_levels(deck)
    stop = transient_stop(deck)
    if stop <= levels[-1][0]:
        raise RecordError(f"{deck}: the record ends before the last step")
    ends = [time for time, _ in levels[1:]] + [stop]
    return [Step(time, levels[index - 1][1], level, ends[index])
            for index, (time, level) in enumerate(levels) if index]


def profile(levels, times):
    """Input Vpp at each time for a level table [(from time, Vpp)]."""
    starts = np.array([time for time, _ in levels])
    values = np.array([level for _, level in levels])
    index = np.searchsorted(starts, np.asarray(times, dtype=float), side="right") - 1
    if np.any(index < 0):
        raise RecordError("a time lies before the first level")
    return values[index]


# Envelope measurements

def envelope_settling(times, vpp, step_time, stop, band_db=BAND_DB, reference=REFERENCE_VPP):
    """Time after step_time until an envelope stays within band_db of reference.

    The band entry is interpolated on the dB scale between the last sample outside
    and the next one, as the transistor testbench does with its half-cycle peaks.
    """
    times = np.asarray(times, dtype=float)
    vpp = np.asarray(vpp, dtype=float)
    if times.ndim != 1 or times.shape != vpp.shape or np.any(np.diff(times) <= 0):
        raise MeasureError("envelope times and values must be equal 1-D arrays, times increasing")
    if not np.all(np.isfinite(vpp)):
        raise MeasureError("envelope holds a value that is not finite")
    # The model interpolates its output across the next step, so the last quarter cycle is left
    # out, as the transistor's last half-cycle peak is.
    inside = (times > step_time) & (times < stop - WINDOW_GUARD)
    if inside.sum() < 2:
        raise MeasureError("fewer than two envelope samples after the step")
    times, vpp = times[inside], vpp[inside]
    level = np.abs(20 * np.log10(np.maximum(vpp, 1e-12) / reference))
    outside = level > band_db
    if outside[-1]:
        raise MeasureError(f"not settled by {stop:.4g} s: last sample {level[-1]:.2f} dB off")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    share = (level[last] - band_db) / (level[last] - level[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - step_time)


def envelope_settled_db(times, vpp, end, span=SETTLED_CYCLES / CARRIER):
    """Mean envelope over the span before end in dB re 200 mVpp, checked for drift like the testbenches."""
    times = np.asarray(times, dtype=float)
    vpp = np.asarray(vpp, dtype=float)

    def mean(stop):
        window = (times >= stop - span - WINDOW_GUARD) & (times < stop - WINDOW_GUARD)
        if window.sum() < 2:
            raise MeasureError(f"fewer than two envelope samples before {stop:.4g} s")
        return float(vpp[window].mean())

    last, before = mean(end), mean(end - span)
    drift = 20 * math.log10(last / before) if last > 0 and before > 0 else math.inf
    if abs(drift) > SETTLED_DRIFT_DB:
        raise MeasureError(f"envelope still moving by {drift:+.2f} dB at {end * 1e6:.1f} us")
    return db_re_reference(last)


def settled_db(time, vout, end):
    """Settled amplitude of a waveform, as the channel testbenches read it."""
    last = settled_pp(time, vout, CARRIER, SETTLED_CYCLES, end)
    before = settled_pp(time, vout, CARRIER, SETTLED_CYCLES, end - SETTLED_CYCLES / CARRIER)
    drift = 20 * math.log10(last / before)
    if abs(drift) > SETTLED_DRIFT_DB:
        raise MeasureError(f"output still moving by {drift:+.2f} dB at {end * 1e6:.1f} us")
    return db_re_reference(last)


def difference_db(model, transistor):
    """Model less transistors in dB."""
    if not (model > 0 and transistor > 0):
        raise MeasureError(f"amplitudes {model!r} and {transistor!r} must be positive")
    return 20 * math.log10(model / transistor)


def worst(values):
    """The value furthest from zero, sign kept; None when there is none."""
    values = [value for value in values if value is not None]
    return max(values, key=abs) if values else None


# Acquisition

@dataclass
class Figure:
    value: float | None = None
    failure: str = ""


def attempt(measure, *arguments):
    try:
        return Figure(measure(*arguments))
    except MeasureError as error:
        return Figure(None, str(error))


@dataclass
class StepResult:
    step: Step
    transistor_us: Figure
    transistor_db: Figure
    model_us: Figure = field(default_factory=Figure)
    model_db: Figure = field(default_factory=Figure)
    envelope_db: Figure = field(default_factory=Figure)


def transistor_envelope(time, vout, steps, start=2e-6):
    """Half-cycle peaks of the output from start on, window by window, as one envelope."""
    times, values = [], []
    edges = [start] + [step.time for step in steps] + [steps[-1].stop]
    for first, last in zip(edges[:-1], edges[1:]):
        peak_times, peak_pp = half_cycle_peaks(time, vout, CARRIER, first, last)
        times.append(peak_times)
        values.append(peak_pp)
    return np.concatenate(times), np.concatenate(values)


def measure_transistor_steps(time, vout, steps):
    results = []
    for step in steps:
        if not step.judged:
            continue
        settle = attempt(lambda: settling_time(time, vout, CARRIER, step.time, step.stop) * 1e6)
        level = attempt(settled_db, time, vout, step.stop)
        results.append(StepResult(step, settle, level))
    return results


def envelope_gap(transistor_times, transistor_pp, model_times, model_pp, start, stop):
    """Model less transistor envelope in dB at the transistor's peaks from start to stop; the worst one."""
    inside = (transistor_times > start) & (transistor_times <= stop)
    if inside.sum() < 2:
        raise MeasureError("fewer than two transistor peaks in the window")
    if transistor_times[inside][0] < model_times[0] or transistor_times[inside][-1] > model_times[-1]:
        raise MeasureError("the model's envelope does not cover the window")
    model = np.interp(transistor_times[inside], model_times, model_pp)
    if np.any(model <= 0) or np.any(transistor_pp[inside] <= 0):
        raise MeasureError("an envelope sample is not positive")
    gap = 20 * np.log10(model / transistor_pp[inside])
    return float(gap[np.argmax(np.abs(gap))])


def measure_model_steps(results, model_times, model_pp, transistor_times, transistor_pp):
    for result in results:
        step = result.step
        result.model_us = attempt(lambda: envelope_settling(model_times, model_pp, step.time, step.stop) * 1e6)
        result.model_db = attempt(envelope_settled_db, model_times, model_pp, step.stop)
        result.envelope_db = attempt(envelope_gap, transistor_times, transistor_pp, model_times, model_pp,
                                     step.time, step.stop)


# 52-tone input

def ofdm_symbols(count, seed=SEED):
    """QPSK data on every subcarrier, one row per symbol."""
    rng = np.random.default_rng(seed)
    return np.exp(1j * (np.pi / 4 + np.pi / 2 * rng.integers(0, 4, size=(count, SUBCARRIERS.size))))


def ofdm_waveform(times, symbols, amplitude=1.0):
    """I path of the OFDM signal at the given times: the real part of every subcarrier's phasor."""
    times = np.asarray(times, dtype=float)
    if np.any(times < 0):
        raise MeasureError("the 52-tone record starts at t = 0")
    index = np.floor(times / SYMBOL + 1e-9).astype(int)
    if index.size and index.max() >= len(symbols):
        raise MeasureError(f"{index.max() + 1} symbols needed, {len(symbols)} given")
    value = np.zeros_like(times)
    for number in np.unique(index):
        here = index == number
        local = times[here] - number * SYMBOL
        phasors = symbols[number] * np.exp(2j * np.pi * SPACING * np.outer(local, SUBCARRIERS))
        value[here] = amplitude * phasors.sum(axis=1).real
    return value


def ofdm_record(duration, step=SAMPLE, seed=SEED):
    """Times and the unit-per-tone 52-tone input over a record of the given length."""
    count = int(round(duration / step))
    times = np.arange(count + 1) * step
    symbols = ofdm_symbols(int(math.ceil(duration / SYMBOL + 1e-9)) + 1, seed)
    value = ofdm_waveform(times, symbols)

    # The operating point takes the source's value at t = 0 as a DC input, and the offset servo
    # would hold it for tens of microseconds at low gain, so the record starts at zero.
    value[0] = 0.0
    return times, value


def rms(times, value):
    """RMS about the mean over a sampled record, integrated piece by piece."""
    times = np.asarray(times, dtype=float)
    value = np.asarray(value, dtype=float)
    if times.size < 2 or times[-1] <= times[0]:
        raise MeasureError("a record of two points or more is needed")
    span = times[-1] - times[0]
    mean = np.trapezoid(value, times) / span
    return float(math.sqrt(np.trapezoid((value - mean) ** 2, times) / span))


def peak(value):
    value = np.asarray(value, dtype=float)
    return float(np.max(np.abs(value - value.mean())))


def write_source(path, duration=OFDM_RECORD):
    """The 52-tone input as a PWL source of 1 V peak over the transistor record."""
    times, value = ofdm_record(duration)
    value /= np.max(np.abs(value))
    lines = [f"* 52-tone input, 1 V peak over {duration * 1e6:g} us, subcarriers -26 to 26 at 312.5 kHz,",
             f"* QPSK seed {SEED}. Generated by `python3 -m ravagc.records source`; do not edit.",
             "vofdm ofdm 0 pwl("]
    lines += [f"+ {t:.4e} {v:.7e}" for t, v in zip(times, value)]
    lines.append("+ )")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def ofdm_gain(deck):
    """Differential input peak in volts from the deck's two controlled sources on the 1 V source."""
    path, lines = deck_lines(deck)
    gains = {}
    for line in lines:
        match = re.match(r"^es([pn])\s+\S+\s+\S+\s+ofdm\s+0\s+(\S+)$", line, re.I)
        if match:
            gains[match[1].lower()] = spice_number(match[2])
    if set(gains) != {"p", "n"} or not math.isclose(gains["p"], -gains["n"], rel_tol=1e-9) or gains["p"] <= 0:
        raise RecordError(f"{path}: the two input sources on the 52-tone source do not mirror")
    return 2 * gains["p"]


def ofdm_input(deck, duration):
    """The differential input that the deck applies, on the 5 ns grid."""
    times, value = ofdm_record(OFDM_RECORD)
    value *= ofdm_gain(deck) / np.max(np.abs(value))
    if duration > OFDM_RECORD * (1 + 1e-9):
        raise RecordError(f"the source covers {OFDM_RECORD * 1e6:g} us only")
    return times, value


def symbol_gains_db(input_times, vin, times, vout, start, stop):
    """Output over input RMS in dB for each whole symbol from start to stop."""
    gains = []
    edges = np.arange(start, stop + SYMBOL / 2, SYMBOL)
    for first, last in zip(edges[:-1], edges[1:]):
        grid = np.linspace(first, last, 641)
        out = rms(grid, np.interp(grid, times, vout))
        reference = rms(grid, np.interp(grid, input_times, vin))
        gains.append(20 * math.log10(out / reference))
    return np.array(gains)


@dataclass
class OfdmFigures:
    rms: float
    peak: float
    vc_mean: float | None
    vc_low: float | None
    vc_high: float | None
    drift_db: float


def ofdm_figures(times, vin, vout, vc=None, symbols=OFDM_WINDOW_SYMBOLS, input_times=None):
    """Settled output RMS and peak over the last whole symbols, with VC over the same window.

    The output counts as settled when the mean gain per symbol of the window's two halves
    agrees within OFDM_DRIFT_DB.
    """
    times = np.asarray(times, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if times.ndim != 1 or times.shape != vout.shape or times.size < 4 or np.any(np.diff(times) <= 0):
        raise MeasureError("time and output must be equal 1-D arrays, time increasing")
    if not np.all(np.isfinite(vout)):
        raise MeasureError("output holds a value that is not finite")
    stop = math.floor(times[-1] / SYMBOL + 1e-6) * SYMBOL
    start = stop - symbols * SYMBOL
    if start < 0 or symbols < 2:
        raise MeasureError(f"the record holds fewer than {symbols} whole symbols")
    input_times = times if input_times is None else np.asarray(input_times, dtype=float)
    per_symbol = symbol_gains_db(input_times, vin, times, vout, start, stop)
    half = symbols // 2
    drift = float(np.mean(per_symbol[half:]) - np.mean(per_symbol[:half]))
    if abs(drift) > OFDM_DRIFT_DB:
        raise MeasureError(f"gain still moving by {drift:+.2f} dB over the last {symbols} symbols")
    window = (times >= start) & (times <= stop)
    vc_mean = vc_low = vc_high = None
    if vc is not None:
        vc = np.asarray(vc, dtype=float)[window]
        vc_mean, vc_low, vc_high = float(vc.mean()), float(vc.min()), float(vc.max())
    return OfdmFigures(rms(times[window], vout[window]), peak(vout[window]), vc_mean, vc_low, vc_high, drift)


# Run folders

def analysis_seconds(folder):
    """ngspice's own analysis time of one run, from its log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise RecordError(f"{log}: no such file")
    found = re.findall(r"^\s*Total analysis time \(seconds\) = (\S+)\s*$", log.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise RecordError(f"{log}: {len(found)} analysis times, expected one")
    try:
        seconds = float(found[0])
    except ValueError:
        raise RecordError(f"{log}: analysis time {found[0]!r} is not a number") from None
    if not seconds > 0:
        raise RecordError(f"{log}: analysis time {seconds!r}")
    return seconds


def load_average(folder):
    """The 1, 5 and 15 minute load averages that the deck wrote when its transient ended."""
    path = Path(folder) / "loadavg.txt"
    try:
        fields = path.read_text().split()
        return tuple(float(field) for field in fields[:3])
    except (OSError, ValueError, IndexError):
        raise RecordError(f"{path}: no load averages") from None


def read_transient(folder, *columns):
    try:
        table = read_table(Path(folder) / "out.txt", ["time", *columns])
    except MeasureError as error:
        raise RecordError(str(error)) from None
    return [table["time"], *(table[name] for name in columns)]


# signoff post-processing

def post_acquisition(folder):
    time, vout = read_transient(folder, "vout")
    figures = {}
    for number, result in enumerate(measure_transistor_steps(time, vout, read_steps(ACQUISITION_DECK)), 1):
        for name, figure in ((f"step{number}_us", result.transistor_us), (f"step{number}_db", result.transistor_db)):
            if figure.value is None:
                raise MeasureError(f"{result.step.name}: {figure.failure}")
            figures[name] = figure.value
    figures["analysis_s"] = analysis_seconds(folder)
    return figures


def post_ofdm(folder, bench):
    time, vout, vc = read_transient(folder, "vout", "vc")
    input_times, vin = ofdm_input(OFDM_DECK.format(bench=bench), time[-1])
    result = ofdm_figures(time, vin, vout, vc, input_times=input_times)
    return {"rms_mv": result.rms * 1e3, "peak_mv": result.peak * 1e3, "vc_mean": result.vc_mean,
            "drift_db": result.drift_db, "analysis_s": analysis_seconds(folder)}


def post(bench):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    if bench == "acquisition":
        return post_acquisition(folder)
    if bench in OFDM_BENCHES:
        return post_ofdm(folder, bench)
    raise RecordError(f"no post-processing for {bench!r}")


# Model

def load_model(out):
    """The model module and its parameters from the model bench's run at tt."""
    try:
        from ravagc import model
    except ImportError as error:
        raise RecordError(f"the model cannot be imported ({error})") from None
    path = Path(out) / MODEL_PARAMETERS
    if not path.is_file():
        raise RecordError(f"{path}: no such file (the model bench did not finish)")
    try:
        parameters = model.Parameters.load(path)
    except Exception as error:  # the model's own loader decides what is garbled
        raise RecordError(f"{path}: {error}") from None
    return model, parameters


def finite_array(value, shape, what):
    value = np.asarray(value, dtype=float)
    if value.shape != shape or not np.all(np.isfinite(value)):
        raise RecordError(f"the model's {what} has shape {value.shape} or a value that is not finite")
    return value


def model_envelope(model, parameters, times, input_vpp):
    return finite_array(model.run_envelope(parameters, times, input_vpp), times.shape, "envelope")


def model_waveform(model, parameters, times, vin, vc_start=None):
    """Output waveform and VC; the model keeps its VC trace in run_waveform.last."""
    options = {} if vc_start is None else {"vc_start": vc_start}
    vout = finite_array(model.run_waveform(parameters, times, vin, **options), times.shape, "output")
    last = getattr(model.run_waveform, "last", None)
    if not isinstance(last, dict) or "vc" not in last:
        raise RecordError("the model keeps no VC trace")
    return vout, finite_array(last["vc"], times.shape, "VC")


# Run description

def commit():
    def git(*arguments):
        return subprocess.run(["git", *arguments], capture_output=True, text=True).stdout.strip()

    # The records and plots that these targets rewrite do not count as changes.
    name = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/records", ":!doc/plots")
    return name + (" with uncommitted changes" if changed else "")


def text(value, digits=3, signed=False):
    if value is None:
        return "n/a"
    return f"{value:+.{digits}f}" if signed else f"{value:.{digits}f}"


def figure_text(figure, digits=3, signed=False, limit=None):
    if figure.value is None:
        return "not run" if figure.failure.startswith("not run") else "**FAILED**"
    shown = text(figure.value, digits, signed)
    if limit is not None and abs(figure.value) > limit:
        return f"**{shown} MISSED**"
    return shown


def subtract(first, second):
    if first.value is None or second.value is None:
        failures = [first.failure, second.failure]
        return Figure(None, next((failure for failure in failures if failure.startswith("not run")),
                                 first.failure or second.failure))
    return Figure(first.value - second.value)


# Acquisition record

@dataclass
class AcquisitionRecord:
    steps: list
    transistor_failure: str = ""
    model_failure: str = ""
    whole_gap_db: float | None = None
    whole_gap_rms_db: float | None = None
    analysis_s: float | None = None
    data: dict = field(default_factory=dict)


def acquisition(out):
    """Transistor and model figures of every judged step; a run that is missing is stated, not skipped."""
    steps = read_steps(ACQUISITION_DECK)
    levels = read_levels(ACQUISITION_DECK)
    stop = transient_stop(ACQUISITION_DECK)
    folder = Path(out) / RUN_FOLDER.format(bench="acquisition")
    record = AcquisitionRecord([])
    try:
        time, vout, vc, venvp, venvn = read_transient(folder, "vout", "vc", "venvp", "venvn")
        if time[-1] < stop * (1 - 1e-9):
            raise RecordError(f"{folder}: the transient ends at {time[-1] * 1e6:.2f} us")
        record.analysis_s = analysis_seconds(folder)
    except RecordError as error:
        record.transistor_failure = str(error)
        record.steps = [StepResult(step, Figure(None, str(error)), Figure(None, str(error)))
                        for step in steps if step.judged]
        return record
    record.steps = measure_transistor_steps(time, vout, steps)
    peak_times, peak_pp = transistor_envelope(time, vout, steps)
    record.data.update(time=time, vout=vout, vc=vc, venvp=venvp, venvn=venvn, peak_times=peak_times,
                       peak_pp=peak_pp)

    model_times = np.arange(int(round(stop / 10e-9)) + 1) * 10e-9
    input_vpp = profile(levels, model_times)
    record.data.update(model_times=model_times, input_vpp=input_vpp)
    try:
        model, parameters = load_model(out)
        model_pp = model_envelope(model, parameters, model_times, input_vpp)
    except RecordError as error:
        record.model_failure = str(error)
        for result in record.steps:
            result.model_us = result.model_db = result.envelope_db = Figure(None, f"not run: {error}")
        return record
    record.data["model_pp"] = model_pp
    trace = getattr(model.run_envelope, "last", None)
    if isinstance(trace, dict) and {"time", "vc", "venvp", "venvn"} <= set(trace):
        record.data.update(model_trace_time=trace["time"], model_vc=trace["vc"], model_venvp=trace["venvp"],
                           model_venvn=trace["venvn"])
    measure_model_steps(record.steps, model_times, model_pp, peak_times, peak_pp)
    after = peak_times > steps[0].time
    gap = 20 * np.log10(np.interp(peak_times[after], model_times, model_pp) / peak_pp[after])
    record.whole_gap_db = float(gap[np.argmax(np.abs(gap))])
    record.whole_gap_rms_db = float(np.sqrt(np.mean(gap ** 2)))
    return record


def acquisition_markdown(record, command, revision):
    lines = [
        f"Generated by `make acquisition-record` ({command}); rerun it rather than editing this file.",
        "",
        "# Acquisition sweep",
        "",
        "The input steps at a zero crossing through every 20 dB step up and down that fits in the "
        "20 to 320 mVpp span from the start levels 20, 25.2 and 31.7 mVpp, and through the whole "
        "24 dB span both ways, at 1 MHz. Between the judged steps it moves by 2 or 4 dB to the next "
        "start level. Each step gets 15 us, and the settling time is the time until the output "
        "envelope stays within 1.5 dB of 200 mVpp (the specification's settling limit is 10 us). "
        "The settled amplitude is read over the last three cycles before the next step, in dB "
        "relative to 200 mVpp, and the specification's model agreement limit is 0.5 dB on it.",
        "",
        "The transistor figures are from ngspice with the kit's devices at tt (deck "
        f"benches/records/acquisition.sp, commit {revision}), with the vga extracted from its "
        "layout and every other cell from its schematic. Their envelope is read peak by peak on the "
        "full-wave output and the band entry is interpolated, as in the settling testbench. The model "
        "figures are from ravagc.model's run_envelope over the same input profile on a 10 ns grid, with "
        "the parameters that the model bench extracted at tt from its block simulations, starting "
        "settled on the first level. The envelope "
        "difference is the model less the transistor envelope at each transistor peak within the "
        "step's window, the one furthest from zero.",
        "",
        "| step | transistor settling (us) | model settling (us) | model less transistor (us) "
        "| transistor settled (dB) | model settled (dB) | model less transistor (dB) | envelope difference (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in record.steps:
        lines.append(
            f"| {result.step.name} | {figure_text(result.transistor_us, limit=SETTLE_LIMIT_US)} "
            f"| {figure_text(result.model_us, limit=SETTLE_LIMIT_US)} "
            f"| {figure_text(subtract(result.model_us, result.transistor_us), signed=True)} "
            f"| {figure_text(result.transistor_db, signed=True)} | {figure_text(result.model_db, signed=True)} "
            f"| {figure_text(subtract(result.model_db, result.transistor_db), signed=True, limit=AGREEMENT_DB)} "
            f"| {figure_text(result.envelope_db, 2, signed=True)} |")
    lines += ["", "## Summary", ""] + acquisition_summary(record)
    return "\n".join(lines) + "\n"


def acquisition_summary(record):
    def values(name):
        return [getattr(result, name).value for result in record.steps]

    lines = []
    transistor, model = values("transistor_us"), values("model_us")
    if None not in transistor:
        slowest = max(record.steps, key=lambda result: result.transistor_us.value)
        lines.append(f"- Slowest transistor step: {slowest.step.name}, {slowest.transistor_us.value:.3f} us.")
    if None not in model:
        slowest = max(record.steps, key=lambda result: result.model_us.value)
        lines.append(f"- Slowest model step: {slowest.step.name}, {slowest.model_us.value:.3f} us.")
    gaps = [subtract(result.model_db, result.transistor_db).value for result in record.steps]
    if None not in gaps:
        gap = worst(gaps)
        lines.append(f"- Largest settled amplitude difference, model less transistor: {gap:+.3f} dB "
                     f"(limit {AGREEMENT_DB:g} dB).")
    if record.whole_gap_db is not None:
        lines.append(f"- Envelope difference from the first step to the end: {record.whole_gap_db:+.2f} dB at "
                     f"its largest, {record.whole_gap_rms_db:.2f} dB RMS.")
    if record.analysis_s is not None:
        lines.append(f"- ngspice analysis time of the transistor run: {record.analysis_s:.0f} s.")
    misses = acquisition_misses(record)
    lines += ["", "## Misses and failures", ""] + (misses or ["None."])
    return lines


def acquisition_misses(record):
    found = []
    if record.transistor_failure:
        found.append(f"- Transistor run: no figures ({record.transistor_failure}).")
    if record.model_failure:
        found.append(f"- Model: not run ({record.model_failure}).")
    if found:
        return found
    for result in record.steps:
        for label, figure in (("transistor settling", result.transistor_us), ("model settling", result.model_us),
                              ("transistor settled amplitude", result.transistor_db),
                              ("model settled amplitude", result.model_db),
                              ("envelope difference", result.envelope_db)):
            if figure.value is None:
                found.append(f"- {result.step.name}: {label} failed ({figure.failure}).")
        for label, figure in (("transistor", result.transistor_us), ("model", result.model_us)):
            if figure.value is not None and figure.value > SETTLE_LIMIT_US:
                found.append(f"- {result.step.name}: {label} settling {figure.value:.3f} us, "
                             f"beyond {SETTLE_LIMIT_US:g} us.")
        gap = subtract(result.model_db, result.transistor_db).value
        if gap is not None and abs(gap) > AGREEMENT_DB:
            found.append(f"- {result.step.name}: settled amplitude of the model {gap:+.3f} dB from the "
                         f"transistors, beyond {AGREEMENT_DB:g} dB.")
    return found



# 52-tone record

@dataclass
class OfdmRun:
    bench: str
    input_peak: float
    input_rms: float
    transistor: OfdmFigures | None = None
    transistor_failure: str = ""
    model: OfdmFigures | None = None
    model_failure: str = ""
    analysis_s: float | None = None
    simulated_s: float | None = None
    load: tuple | None = None


@dataclass
class Speed:
    model_cpu_s: float
    model_wall_s: float
    points: int
    load: tuple
    ngspice_per_us: dict

    @property
    def ngspice_s(self):
        """ngspice's analysis time for 1 ms, scaled from the slowest 52-tone run."""
        return max(self.ngspice_per_us.values()) * SPEED_RECORD * 1e6

    @property
    def ratio(self):
        return self.ngspice_s / self.model_cpu_s


def ofdm_run(out, bench, model=None, parameters=None, model_failure=""):
    deck = OFDM_DECK.format(bench=bench)
    stop = transient_stop(deck)
    times, vin = ofdm_input(deck, stop)
    run = OfdmRun(bench, peak(vin), rms(times, vin), model_failure=model_failure)
    data = {"times": times, "vin": vin}
    folder = Path(out) / RUN_FOLDER.format(bench=bench)
    try:
        time, vout, vc, venvp, venvn, ocm = read_transient(folder, "vout", "vc", "venvp", "venvn", "ocm")
        if time[-1] < stop * (1 - 1e-9):
            raise RecordError(f"{folder}: the transient ends at {time[-1] * 1e6:.2f} us")
        run.analysis_s = analysis_seconds(folder)
        run.simulated_s = float(time[-1])
        try:
            run.load = load_average(folder)
        except RecordError:
            run.load = None
        data.update(transistor_time=time, transistor_vout=vout, transistor_vc=vc, transistor_venvp=venvp,
                    transistor_venvn=venvn, transistor_ocm=ocm)
        run.transistor = ofdm_figures(time, vin, vout, vc, input_times=times)
    except (RecordError, MeasureError) as error:
        run.transistor_failure = str(error)
    if model is not None:
        try:
            start = float(data["transistor_vc"][0]) if "transistor_vc" in data else None
            model_vout, model_vc = model_waveform(model, parameters, times, vin, start)
            data.update(model_vout=model_vout)
            data.update(model_vc=model_vc, model_venvp=model.run_waveform.last.get("venvp"),
                        model_venvn=model.run_waveform.last.get("venvn"))
            run.model = ofdm_figures(times, vin, model_vout, model_vc)
        except (RecordError, MeasureError) as error:
            run.model_failure = str(error)
    return run, data


def speed(model, parameters, runs):
    """Model CPU time for a 1 ms 52-tone record against ngspice's, scaled from the transistor runs."""
    per_us = {run.bench: run.analysis_s / (run.simulated_s * 1e6) for run in runs if run.analysis_s}
    if not per_us:
        raise RecordError("no transistor run gave its analysis time")
    times, vin = ofdm_record(SPEED_RECORD)
    vin *= 0.010 / np.max(np.abs(vin))
    load = os.getloadavg()
    wall, cpu = clock.perf_counter(), clock.process_time()
    model_waveform(model, parameters, times, vin)
    cpu, wall = clock.process_time() - cpu, clock.perf_counter() - wall
    return Speed(cpu, wall, times.size, load, per_us)


def ofdm(out):
    try:
        model, parameters = load_model(out)
        failure = ""
    except RecordError as error:
        model, parameters, failure = None, None, str(error)
    runs, data = [], {}
    for bench in OFDM_BENCHES:
        run, arrays = ofdm_run(out, bench, model, parameters, failure)
        runs.append(run)
        data.update({f"{bench}_{name}": value for name, value in arrays.items()})
    result = None
    if model is not None:
        try:
            result = speed(model, parameters, runs)
        except (RecordError, MeasureError) as error:
            failure = f"speed benchmark: {error}"
    return runs, result, failure, data


def db_text(model, transistor, limit=None):
    if model is None or transistor is None:
        return "n/a"
    return figure_text(Figure(difference_db(model, transistor)), signed=True, limit=limit)


def level_text(figures, name, scale=1e3, digits=2):
    if figures is None:
        return "**FAILED**"
    value = getattr(figures, name)
    return text(None if value is None else value * scale, digits)


def ofdm_markdown(runs, result, failure, command, revision):
    lines = [
        f"Generated by `make ofdm-record` ({command}); rerun it rather than editing this file.",
        "",
        "# 52-tone input",
        "",
        "The input is the I path of an OFDM signal: subcarriers -26 to 26 on the 312.5 kHz grid, DC "
        f"left empty, QPSK data on every subcarrier, new data every 3.2 us symbol from the fixed seed {SEED}, "
        "and no cyclic prefix. `python3 -m ravagc.records source` writes it as a PWL source on a 5 ns grid "
        "under build/records, and each deck scales it so that its peak over the record matches one end "
        "of the span: the peak of a 20 mVpp sine in ofdm_low and of a 320 mVpp sine in ofdm_high. The "
        "detector follows the output peaks, so the loop regulates the output's peaks rather than its RMS.",
        "",
        "| record | input peak (mV) | input RMS (mV) | peak over RMS (dB) |",
        "|---|---|---|---|",
    ]
    for run in runs:
        lines.append(f"| {run.bench} | {run.input_peak * 1e3:.3f} | {run.input_rms * 1e3:.3f} "
                     f"| {20 * math.log10(run.input_peak / run.input_rms):.2f} |")
    lines += [
        "",
        f"Each transistor run is an 80 us ngspice transient at tt with a 5 ns maximum step (decks "
        f"benches/records/ofdm_low.sp and ofdm_high.sp, commit {revision}), with the vga extracted from its "
        "layout and every other cell from its schematic. The model figures are from ravagc.model's "
        "run_waveform on the same samples, with the parameters that the model bench extracted at tt, "
        "starting from the transistor run's VC at t = 0 (maximum gain, where the operating point puts it). "
        f"Output RMS (about the mean) and peak are differential and read over the last {OFDM_WINDOW_SYMBOLS} "
        "whole symbols. The output counts as settled when the mean gain per symbol of the first and "
        f"second half of that window agree within {OFDM_DRIFT_DB:g} dB. VC is the loop filter's output over "
        "the same window. The model agreement limit of 0.5 dB is the specification's, for a sine input, and "
        "is shown here for reference only.",
        "",
        "| record | output RMS transistor (mV) | model (mV) | model less transistor (dB) "
        "| output peak transistor (mV) | model (mV) | model less transistor (dB) "
        "| VC mean transistor (V) | model (V) | VC range transistor (V) | model (V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        transistor, model = run.transistor, run.model

        def vc_range(figures):
            if figures is None or figures.vc_low is None:
                return "n/a"
            return f"{figures.vc_low:.3f} to {figures.vc_high:.3f}"

        lines.append(
            f"| {run.bench} | {level_text(transistor, 'rms')} | {level_text(model, 'rms')} "
            f"| {db_text(model and model.rms, transistor and transistor.rms, AGREEMENT_DB)} "
            f"| {level_text(transistor, 'peak')} | {level_text(model, 'peak')} "
            f"| {db_text(model and model.peak, transistor and transistor.peak, AGREEMENT_DB)} "
            f"| {level_text(transistor, 'vc_mean', 1, 3)} | {level_text(model, 'vc_mean', 1, 3)} "
            f"| {vc_range(transistor)} | {vc_range(model)} |")
    lines += ["", "## Speed", ""]
    if result is None:
        lines.append("The speed benchmark was not run" + (f" ({failure})." if failure else "."))
    else:
        per_us = ", ".join(f"{value:.3f} s in {bench}" for bench, value in result.ngspice_per_us.items())
        lines += [
            f"The model ran a 1 ms 52-tone record ({result.points} samples at 5 ns, the ofdm_low level) in "
            f"{result.model_cpu_s:.3f} s of CPU time ({result.model_wall_s:.3f} s elapsed), with a load "
            f"average of {result.load[0]:.2f} on the machine's {os.cpu_count()} cores when it started. ngspice's own "
            f"analysis time for each simulated microsecond was {per_us}, so the slower of the two scales to "
            f"{result.ngspice_s:.0f} s for 1 ms. The model is {result.ratio:.0f} times faster "
            f"(the aim is {SPEED_AIM} times).",
        ]
        loads = [f"{run.bench} {run.load[0]:.2f}" for run in runs if run.load]
        if loads:
            lines.append("")
            lines.append(f"The load average as each transistor run ended was {', '.join(loads)}; "
                         "at most two simulations of these records ran at once.")
    misses = ofdm_misses(runs, result, failure)
    lines += ["", "## Misses and failures", ""] + (misses or ["None."])
    return "\n".join(lines) + "\n"


def ofdm_misses(runs, result, failure):
    found = []
    for run in runs:
        if run.transistor_failure:
            found.append(f"- {run.bench}, transistors: no figures ({run.transistor_failure}).")
        if run.model_failure:
            found.append(f"- {run.bench}, model: no figures ({run.model_failure}).")
        if run.transistor and run.model:
            for name in ("rms", "peak"):
                gap = difference_db(getattr(run.model, name), getattr(run.transistor, name))
                if abs(gap) > AGREEMENT_DB:
                    found.append(f"- {run.bench}: output {name.upper() if name == 'rms' else name} of the model "
                                 f"{gap:+.2f} dB from the transistors, beyond {AGREEMENT_DB:g} dB.")
    if result is not None and result.ratio < SPEED_AIM:
        found.append(f"- Speed: the model is {result.ratio:.0f} times faster than ngspice, short of "
                     f"{SPEED_AIM} times.")
    if failure and result is None and not any(run.model_failure for run in runs):
        found.append(f"- {failure}.")
    return found


# Plotted data

def save_data(path, data):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **{name: np.asarray(value) for name, value in data.items() if value is not None})


def plotting():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def acquisition_plot(record, path):
    data = record.data
    if "peak_times" not in data:
        raise RecordError("no transistor envelope to plot")
    plt = plotting()
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(8, 5.4))
    for axis, (start, stop), top in ((whole, (0, data["time"][-1]), 1300), (detail, (20e-6, 55e-6), 600)):
        shown = (data["peak_times"] >= start) & (data["peak_times"] <= stop)
        axis.plot(data["peak_times"][shown] * 1e6, data["peak_pp"][shown] * 1e3, ".", markersize=2,
                  label="transistors, half-cycle peaks")
        if "model_pp" in data:
            shown = (data["model_times"] >= start) & (data["model_times"] <= stop)
            axis.plot(data["model_times"][shown] * 1e6, data["model_pp"][shown] * 1e3, label="model envelope")
        for level in (-BAND_DB, BAND_DB):
            axis.axhline(200 * 10 ** (level / 20), color="0.6", linewidth=0.8)
        axis.set_ylim(0, top)
        axis.set_xlim(start * 1e6, stop * 1e6)
        axis.set_ylabel("output (mVpp)")
        axis.grid(True)
    detail.plot(data["time"][(data["time"] >= 20e-6) & (data["time"] <= 55e-6)] * 1e6,
                np.abs(data["vout"][(data["time"] >= 20e-6) & (data["time"] <= 55e-6)]) * 2e3,
                color="0.8", linewidth=0.4, zorder=0, label="transistors, 2 |OUTP - OUTN|")
    whole.set_title("acquisition sweep at tt, extracted vga, and the model")
    whole.legend(loc="upper right", fontsize=8)
    detail.legend(loc="upper right", fontsize=8)
    detail.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def ofdm_plot(data, path):
    plt = plotting()
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.4))
    for column, bench in enumerate(OFDM_BENCHES):
        top, bottom = axes[0][column], axes[1][column]
        stop = OFDM_RECORD
        start = stop - SYMBOL
        if f"{bench}_transistor_time" in data:
            time = data[f"{bench}_transistor_time"]
            shown = time >= start
            top.plot(time[shown] * 1e6, data[f"{bench}_transistor_vout"][shown] * 1e3, linewidth=0.7,
                     label="transistors")
            bottom.plot(time * 1e6, data[f"{bench}_transistor_vc"], linewidth=0.7, label="transistors")
        times = data[f"{bench}_times"]
        if f"{bench}_model_vout" in data:
            shown = times >= start
            top.plot(times[shown] * 1e6, data[f"{bench}_model_vout"][shown] * 1e3, linewidth=0.7, label="model")
        if f"{bench}_model_vc" in data:
            bottom.plot(times * 1e6, data[f"{bench}_model_vc"], linewidth=0.7, label="model")
        top.set_title(f"{bench}: OUTP - OUTN, last symbol", fontsize=9)
        top.set_xlim(start * 1e6, stop * 1e6)
        top.set_ylabel("mV")
        bottom.set_title(f"{bench}: VC", fontsize=9)
        bottom.set_xlim(0, stop * 1e6)
        bottom.set_ylabel("V")
        bottom.set_xlabel("time (us)")
        for axis in (top, bottom):
            axis.grid(True)
            if axis.get_legend_handles_labels()[0]:
                axis.legend(loc="upper right", fontsize=7)
    figure.suptitle("52-tone input at tt, extracted vga, and the model", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# Command line

def write_acquisition(out, markdown, png=None):
    record = acquisition(out)
    command = " ".join(["python3 -m ravagc.records acquisition", str(out), str(markdown)] + ([str(png)] if png else []))
    text_out = acquisition_markdown(record, command, commit())
    Path(markdown).write_text(text_out)
    save_data(Path(out) / "acquisition.npz", record.data)
    if png and record.data.get("peak_times") is not None:
        acquisition_plot(record, png)
    print("\n".join(line for line in text_out.splitlines() if line.startswith("- ")))
    figures = [getattr(result, name) for result in record.steps
               for name in ("transistor_us", "transistor_db", "model_us", "model_db", "envelope_db")]
    return 1 if any(figure.value is None for figure in figures) else 0


def write_ofdm(out, markdown, png=None):
    runs, result, failure, data = ofdm(out)
    command = " ".join(["python3 -m ravagc.records ofdm", str(out), str(markdown)] + ([str(png)] if png else []))
    text_out = ofdm_markdown(runs, result, failure, command, commit())
    Path(markdown).write_text(text_out)
    save_data(Path(out) / "ofdm.npz", data)
    if png:
        ofdm_plot(data, png)
    print("\n".join(line for line in text_out.splitlines() if line.startswith("- ")))
    broken = failure or any(run.transistor_failure or run.model_failure for run in runs)
    return 1 if broken else 0


def main(argv):
    usage = __doc__.split("Usage:")[1].rstrip()
    try:
        if len(argv) == 3 and argv[1] == "source":
            write_source(argv[2])
            return 0
        if len(argv) == 3 and argv[1] == "post":
            for name, value in post(argv[2]).items():
                print(f"{name} = {value:.6g}")
            return 0
        if len(argv) in (4, 5) and argv[1] == "acquisition":
            return write_acquisition(*argv[2:])
        if len(argv) in (4, 5) and argv[1] == "ofdm":
            return write_ofdm(*argv[2:])
    except (RecordError, MeasureError) as error:
        print(f"record failed: {error}", file=sys.stderr)
        return 1
    print("usage:" + usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
