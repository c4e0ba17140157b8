"""Behavioural model of the closed channel, block by block, from block simulations at one corner."""

import bisect
import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from ravagc.modes import MODE_TABLE, OPEN_PIN_LEVEL, controls

__all__ = ["MODE_TABLE", "OPEN_PIN_LEVEL", "controls", "Parameters", "ParameterError", "settle",
           "run_envelope", "run_waveform", "channel_gain", "slope_ratio", "loop_filter_gain_db",
           "loop_filter_response"]

CARRIER = 1e6
REFERENCE_VPP = 0.2

# the channel gains that regulation needs: 200 mVpp out of 320 and of 20 mVpp in
SPAN_DB = (20 * math.log10(200 / 320), 20 * math.log10(200 / 20))

# points over a half period for the cycle-averaged charging current
HALF_PERIOD_POINTS = 64
ENVELOPE_STEP = 50e-9
DETECTOR_STEP = 10e-9
CONTROL_STEP = 100e-9
SINK_STEP = 10e-9
SQUEEZE_STEP = 2.5e-3
SINK_FLOOR = 1e-9


class ParameterError(ValueError):
    """A parameter set that is missing, garbled or physically meaningless."""


@dataclass
class Parameters:
    corner: str
    vdd: float

    # bias
    vref: float                 # VREF at the chip pin
    vcm: float

    # input network and VGA cells
    input_loss: float           # Rfb / (Rs + Rin + Rfb)
    vc_grid: list               # VC levels of the gain table
    cell1_gain: list            # V/V at each level
    cell2_gain: list
    cascade_pole_hz: float      # -3 dB of both cells at maximum gain
    output_limit: float         # differential output peak where the cells saturate
    output_cm_offset: float     # output common mode less VCM
    transfer_vc: list           # VC levels of the large-signal transfer
    transfer_input: list        # differential input peak at the pins
    transfer_output: list       # [VC][input] differential output peak at DC

    # peak detector
    hold_capacitance: float
    charge_overdrive: list      # input above VENV
    charge_current: list        # charging current at that overdrive
    release_venv: list
    release_current: list       # bleed and fast discharge, drawn from VENV
    detector_error: float       # e, measured at detector_peak
    detector_peak: float        # single-ended peak of the measurement
    charge_shift_envelope: float
    charge_shift_waveform: float

    # loop filter
    loop_vc: list
    loop_error: list
    loop_current: list          # [VC][error], sourced into VC
    loop_capacitance: float     # loop filter output with C_loop
    sink_error: list
    sink_current: list          # sink mirror output at that error, DC
    input_time: float           # input pair and mirror nodes, seen by every branch
    mirror_time: float          # PMOS mirror from the VENV side into the sink mirror
    mirror_slew: float          # largest rate of the mirrored current, A/s
    sink_charge: float          # output gate capacitance times the mirror's slope voltage
    sink_lead_time: float       # output gate through the zero device
    sink_lag_time: float        # input diode gate through the zero device
    sink_knee: float            # gate difference, in slope voltages, where the zero device saturates
    sink_swing: float           # largest gate difference, where the PMOS copy runs out of headroom
    arm_voltage: list           # arm node levels of the table below
    arm_error: list
    arm_current: list           # [arm voltage][error], charging the arm node
    arm_capacitance: float
    arm_level: list
    arm_gate: list              # share of the hold current at that arm voltage
    hold_vc: list
    hold_current: list          # armed floor hold, sourced into VC
    gate_vc: list
    gate_capacitance: list      # both cells' shunt gates on VC
    wire_capacitance: float

    # servo
    r_int: float
    c_int: float
    servo_weight: float         # k at the first VGA's gates
    output_offset: float        # differential, held by the servo

    input_noise: float          # V/rtHz at 1 MHz and maximum gain

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: {error}") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path}: not a JSON object")
        names = {field.name for field in fields(cls)}
        missing = names - data.keys()
        unknown = data.keys() - names
        if missing or unknown:
            raise ParameterError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        parameters = cls(**data)
        parameters.check()
        return parameters

    def save(self, path):
        self.check()
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    def check(self):
        """Raise ParameterError unless every value is finite and every table usable."""
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ParameterError("corner must be a name")
                continue
            array = np.asarray(value, dtype=object)
            try:
                numbers = np.asarray(value, dtype=float)
            except (TypeError, ValueError):
                raise ParameterError(f"{field.name} is not numeric") from None
            if array.dtype == object and any(isinstance(item, (bool, str)) for item in array.flat):
                raise ParameterError(f"{field.name} is not numeric")
            if numbers.size == 0 or not np.all(np.isfinite(numbers)):
                raise ParameterError(f"{field.name} is empty or not finite")
        for name in ("vdd", "vref", "vcm", "input_loss", "cascade_pole_hz", "output_limit", "hold_capacitance",
                     "loop_capacitance", "r_int", "c_int", "servo_weight", "detector_peak", "input_time",
                     "mirror_time", "mirror_slew", "sink_charge", "sink_lead_time", "sink_lag_time", "sink_knee",
                     "sink_swing", "arm_capacitance"):
            if not getattr(self, name) > 0:
                raise ParameterError(f"{name} must be positive")
        tables = [("vc_grid", ["cell1_gain", "cell2_gain"]), ("charge_overdrive", ["charge_current"]),
                  ("release_venv", ["release_current"]), ("gate_vc", ["gate_capacitance"]),
                  ("transfer_input", []), ("sink_error", ["sink_current"]), ("arm_error", []), ("arm_voltage", []),
                  ("arm_level", ["arm_gate"]), ("hold_vc", ["hold_current"])]
        for axis, columns in tables:
            grid = np.asarray(getattr(self, axis), dtype=float)
            if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
                raise ParameterError(f"{axis} must be an increasing list of two or more")
            for column in columns:
                if np.shape(getattr(self, column)) != grid.shape:
                    raise ParameterError(f"{column} does not match {axis}")
        if np.any(np.asarray(self.cell1_gain) <= 0) or np.any(np.asarray(self.cell2_gain) <= 0):
            raise ParameterError("cell gains must be positive")
        transfer = np.asarray(self.transfer_output, dtype=float)
        if transfer.shape != (len(self.transfer_vc), len(self.transfer_input)):
            raise ParameterError("transfer_output must be a table of VC rows by input columns")
        if self.transfer_input[0] != 0 or np.any(transfer[:, 1:] <= 0):
            raise ParameterError("the transfer must start at zero input and rise from it")
        for axis in ("transfer_vc", "loop_vc", "loop_error"):
            grid = np.asarray(getattr(self, axis), dtype=float)
            if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
                raise ParameterError(f"{axis} must be an increasing list of two or more")
        if np.shape(self.loop_current) != (len(self.loop_vc), len(self.loop_error)):
            raise ParameterError("loop_current must be a table of VC rows by error columns")
        if np.shape(self.arm_current) != (len(self.arm_voltage), len(self.arm_error)):
            raise ParameterError("arm_current must be a table of arm voltage rows by error columns")


# input network and VGA cells

def vga_gain(parameters, vc):
    """Both cells' gain from the first VGA's gates to the output, at DC."""
    grid = parameters.vc_grid
    return float(np.interp(vc, grid, parameters.cell1_gain) * np.interp(vc, grid, parameters.cell2_gain))


def channel_gain(parameters, vc, frequency=CARRIER):
    """Pin-to-pin gain at one frequency: input network, both cells, their pole and the servo."""
    cascade = vga_gain(parameters, vc)
    pole = 1 / math.hypot(1.0, frequency / parameters.cascade_pole_hz)
    corner = servo_corner(parameters, cascade)
    servo = frequency / math.hypot(frequency, corner)
    return parameters.input_loss * cascade * pole * servo


def compression_table(parameters):
    """The DC transfer over its own small-signal slope, by VC row and input column."""
    inputs = np.asarray(parameters.transfer_input, dtype=float)
    transfer = np.asarray(parameters.transfer_output, dtype=float)
    slope = transfer[:, 1:2] / inputs[1]
    table = np.ones_like(transfer)
    table[:, 1:] = transfer[:, 1:] / (slope * inputs[1:])
    return table


def compression_row(parameters, vc, table=None):
    """Compression against the input peak at one VC, between the table's rows."""
    table = compression_table(parameters) if table is None else table
    levels = parameters.transfer_vc
    row = min(max(bisect.bisect_right(levels, vc) - 1, 0), len(levels) - 2)
    share = min(max((vc - levels[row]) / (levels[row + 1] - levels[row]), 0.0), 1.0)
    return table[row] * (1 - share) + table[row + 1] * share


def compression(parameters, input_peak, vc):
    """Large-signal output over the small-signal one for a differential input peak at the pins."""
    return float(np.interp(input_peak, parameters.transfer_input, compression_row(parameters, vc)))


def output_swing(parameters, input_vpp, vc):
    """Output Vpp of a 1 MHz input, compressed as the cells' DC transfer and held at their saturation."""
    linear = input_vpp * channel_gain(parameters, vc) * compression(parameters, input_vpp / 2, vc)
    return min(linear, 2 * parameters.output_limit)


def gain_curve(parameters, points=41):
    """Channel gain in dB at 1 MHz over VC from 0 to VDD, on the gain_range testbench's grid."""
    vc = np.linspace(0.0, parameters.vdd, points)
    return vc, np.array([20 * math.log10(channel_gain(parameters, level)) for level in vc])


def slope_ratio(vc, gain_db):
    """Largest over smallest d(ln G)/dVC where the gain lies inside the regulated span."""
    vc = np.asarray(vc, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if vc.ndim != 1 or vc.shape != gain_db.shape or np.any(np.diff(vc) <= 0):
        raise ParameterError("gain curve needs an increasing VC axis and one gain per level")
    slope = np.diff(gain_db) / np.diff(vc)
    level = 0.5 * (gain_db[1:] + gain_db[:-1])
    inside = (level >= SPAN_DB[0]) & (level <= SPAN_DB[1])
    if gain_db.min() > SPAN_DB[0] or gain_db.max() < SPAN_DB[1]:
        raise ParameterError("the gain curve does not cover the regulated span")
    if inside.sum() < 3:
        raise ParameterError("fewer than three gain steps inside the regulated span")
    if np.any(slope[inside] <= 0):
        raise ParameterError("gain is not monotonic in VC inside the span")
    return float(slope[inside].max() / slope[inside].min())


# servo

def servo_corner(parameters, cascade_gain):
    """High-pass corner in Hz, A k / (2 pi R_int C_int), for a VGA gain A."""
    return cascade_gain * parameters.servo_weight / (2 * math.pi * parameters.r_int * parameters.c_int)


# peak detector

def charge_current(parameters, overdrive):
    """Charging current into the hold node with the larger output overdrive above VENV."""
    return np.interp(overdrive, parameters.charge_overdrive, parameters.charge_current,
                     left=0.0, right=parameters.charge_current[-1])


def release_current(parameters, venv):
    """Bleed plus fast discharge drawn from the hold node."""
    return float(np.interp(venv, parameters.release_venv, parameters.release_current))


_SINE = np.sin(np.pi * (np.arange(HALF_PERIOD_POINTS) + 0.5) / HALF_PERIOD_POINTS)


def average_charge(parameters, headroom, peak, shift):
    """Charging current averaged over a half period of a full-wave sine.

    headroom is the output peak less VENV; the output falls short of its peak by
    peak (1 - sin) over the half period.
    """
    overdrive = headroom - peak * (1.0 - _SINE) - shift
    return float(np.mean(charge_current(parameters, overdrive)))


def _bisect(function, low, high, iterations=60, tolerance=1e-12):
    """Root of a function that rises from low to high (values of opposite sign at the ends).

    Regula falsi with the Illinois step, which keeps the bracket and converges in a few tens of
    evaluations on the smooth curves here; it stops once the bracket is under tolerance.
    """
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    side = 0
    for _ in range(iterations):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if f_middle == 0:
            return middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
            if side == -1:
                f_high /= 2
            side = -1
        else:
            high, f_high = middle, f_middle
            if side == 1:
                f_low /= 2
            side = 1
        if high - low < tolerance:
            break
    return (low * f_high - high * f_low) / (f_high - f_low)


def settled_venv(parameters, peak):
    """Mean VENV for a steady sine of single-ended peak `peak` (volts above the common mode)."""
    top = parameters.vcm + parameters.output_cm_offset + peak + abs(parameters.output_offset) / 2

    def balance(venv):
        return release_current(parameters, venv) - average_charge(
            parameters, top - venv, peak, parameters.charge_shift_envelope)

    low, high = parameters.vcm - 0.1, top + 0.1
    if balance(low) > 0 or balance(high) < 0:
        raise ParameterError("the detector's charge and release currents do not balance")
    return _bisect(balance, low, high, tolerance=1e-9)


def envelope_shift(parameters, peak, error):
    """Charge shift that puts the cycle-averaged detector at its measured error."""
    top = parameters.vcm + parameters.output_cm_offset + peak + abs(parameters.output_offset) / 2
    venv = top - error
    target = release_current(parameters, venv)

    def excess(shift):
        return target - average_charge(parameters, error, peak, shift)

    return _bisect(excess, -0.1, 0.1, tolerance=1e-9)


# loop filter

def loop_filter_current(parameters, error, vc):
    """Current sourced into VC for an input error VENV - VREF, bilinear in the table."""
    vcs, errors, table = parameters.loop_vc, parameters.loop_error, parameters.loop_current
    row = min(max(bisect.bisect_right(vcs, vc) - 1, 0), len(vcs) - 2)
    column = min(max(bisect.bisect_right(errors, error) - 1, 0), len(errors) - 2)
    u = min(max((vc - vcs[row]) / (vcs[row + 1] - vcs[row]), 0.0), 1.0)
    w = min(max((error - errors[column]) / (errors[column + 1] - errors[column]), 0.0), 1.0)
    low = table[row][column] * (1 - w) + table[row][column + 1] * w
    high = table[row + 1][column] * (1 - w) + table[row + 1][column + 1] * w
    return low * (1 - u) + high * u


def loop_filter_balance(parameters, vc):
    """Input error at which the loop filter holds VC: its offset and finite-gain term.

    Far above the balance the armed floor hold can source current again below the floor, so the
    falling crossing nearest zero error is the balance.
    """
    errors = np.asarray(parameters.loop_error)
    currents = np.array([loop_filter_current(parameters, error, vc) for error in errors])
    change = np.nonzero((currents[:-1] > 0) & (currents[1:] <= 0))[0]
    if change.size == 0:
        raise ParameterError(f"loop filter current does not cross zero at VC = {vc:.3f} V")
    share = currents[change] / (currents[change] - currents[change + 1])
    crossings = errors[change] + share * (errors[change + 1] - errors[change])
    return float(crossings[np.argmin(np.abs(crossings))])


def loop_filter_gain_db(parameters, vc, step=None):
    """DC gain from the slope of the balance error against VC."""
    step = step or parameters.vdd / 40
    slope = (loop_filter_balance(parameters, vc - step) - loop_filter_balance(parameters, vc + step)) / (2 * step)
    if not slope > 0:
        raise ParameterError(f"loop filter balance does not fall with VC at {vc:.3f} V")
    return 20 * math.log10(1 / slope)


def loop_filter_response(parameters, frequency, vc, dynamics=None):
    """Small-signal current into VC per volt of error at zero error, from the LoopFilter equations.

    dynamics, if given, holds input_time, mirror_time, sink_charge, sink_lead_time and
    sink_lag_time in place of the parameters' own; any of them may be arrays of one shape.
    """
    p = parameters
    d = dynamics or {name: getattr(p, name) for name in
                     ("input_time", "mirror_time", "sink_charge", "sink_lead_time", "sink_lag_time")}
    delta = 1e-4
    table = (loop_filter_current(p, delta, vc) - loop_filter_current(p, -delta, vc)) / (2 * delta)
    sink = _Curve(p.sink_error, p.sink_current)
    slope = (sink(delta) - sink(-delta)) / (2 * delta)
    diode = max(sink(0.0), SINK_FLOOR)
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    lag = s * d["sink_lag_time"]
    mirror = diode * (1 + 1 / lag) / (d["sink_charge"] * (s + 1 / d["sink_lead_time"]) + diode / lag)
    mirror = mirror / (1 + s * d["mirror_time"])
    return (table + slope - slope * mirror) / (1 + s * d["input_time"])


class LoopFilter:
    """The loop filter's output current with its slow internal nodes.

    The DC table holds the OTA and the boost with the floor hold disarmed, and every branch sees the
    error one pole late. The current mirrored from the VENV side into the sink mirror follows with
    one more pole and a slew limit. The sink mirror's output gate (sink_in) charges with the excess
    of the mirrored current over what the input diode carries, and the diode's own gate follows it
    through the zero device, whose current saturates beyond sink_knee. The output current is the
    diode's current times exp(w), w being the gate difference over the mirror's slope voltage, and
    w stops at sink_swing, where the PMOS copy feeding sink_in runs out of headroom. In
    small signals the poles sit near 1 MHz, and after a large step the diode gate slews on the
    zero device's saturated current, so the sink overshoots three times its tail. The arm node
    integrates its comparator current, which depends on the arm node's own voltage as well as on
    the error, on its capacitance, and the hold sources its current into VC by the arm node's
    share.
    """

    def __init__(self, parameters, error=0.0):
        p = parameters
        self.p = p
        self.sink = _Curve(p.sink_error, p.sink_current)
        self.arm_rows = [_Curve(p.arm_error, row) for row in p.arm_current]
        self.gate = _Curve(p.arm_level, p.arm_gate)
        self.hold = _Curve(p.hold_vc, p.hold_current)
        self.seen = error
        self.static = self.sink(error)
        self.mirrored = self.diode = max(self.static, SINK_FLOOR)
        self.difference = 0.0
        self.arm = 0.0
        self.input = math.exp(-SINK_STEP / p.input_time)
        self.mirror = 1.0 - math.exp(-SINK_STEP / p.mirror_time)
        self.slew = p.mirror_slew * SINK_STEP
        self.charge_gain = SINK_STEP / p.sink_charge
        self.lead = SINK_STEP / p.sink_lead_time
        self.follow = SINK_STEP / p.sink_lag_time
        self.knee = p.sink_knee
        self.swing = p.sink_swing

    def current(self, vc):
        """Current sourced into VC in the present state."""
        output = self.diode * math.exp(self.difference)
        current = loop_filter_current(self.p, self.seen, vc) - (output - self.static)
        if self.arm > 0.0:
            current += self.gate(self.arm) * self.hold(vc)
        return current

    def advance(self, error, dt):
        """Move the internal nodes on by dt with the error held."""
        count = int(dt / SINK_STEP + 0.5) or 1
        seen, static = self.seen, self.static
        end = error + (seen - error) * self.input ** count
        static_end = self.sink(end)

        # the sink mirror's input follows the lagged error between its ends
        rate = (static_end - static) / (end - seen) if end != seen else 0.0
        mirrored, difference, diode = self.mirrored, self.difference, self.diode
        follow_input, mirror, slew = self.input, self.mirror, self.slew
        gain, lead, follow, knee, swing = self.charge_gain, self.lead, self.follow, self.knee, self.swing
        for _ in range(count):
            seen = error + (seen - error) * follow_input
            change = (static + rate * (seen - self.seen) - mirrored) * mirror
            mirrored += slew if change > slew else (-slew if change < -slew else change)

            # zero device current, in the units of w, and the gates it moves
            zero = knee * math.tanh(difference / knee)
            difference += (mirrored - diode) * gain - zero * lead
            if difference > swing:
                difference = swing
            elif difference < -swing:
                difference = -swing
            diode *= math.exp(zero * follow)
            if diode < SINK_FLOOR:
                diode = SINK_FLOOR
        self.seen, self.static = end, static_end
        self.mirrored, self.difference, self.diode = mirrored, difference, diode
        arm = self.arm + dt * self.arm_source(self.arm, error) / self.p.arm_capacitance
        self.arm = 0.0 if arm < 0.0 else (self.p.vdd if arm > self.p.vdd else arm)

    def arm_source(self, arm, error):
        """Arm comparator current, between the table's arm voltage rows."""
        levels = self.p.arm_voltage
        row = min(max(bisect.bisect_right(levels, arm) - 1, 0), len(levels) - 2)
        share = min(max((arm - levels[row]) / (levels[row + 1] - levels[row]), 0.0), 1.0)
        return self.arm_rows[row](error) * (1 - share) + self.arm_rows[row + 1](error) * share


def vc_capacitance(parameters, vc):
    gates = float(np.interp(vc, parameters.gate_vc, parameters.gate_capacitance))
    return parameters.loop_capacitance + gates + parameters.wire_capacitance


# the closed loop

def settle(parameters, input_vpp):
    """Settled differential output in Vpp for a steady 1 MHz input of input_vpp."""
    return output_swing(parameters, input_vpp, settle_vc(parameters, input_vpp))


def settle_vc(parameters, input_vpp):
    """VC where the loop filter's current is zero for a steady 1 MHz input."""
    if not input_vpp > 0:
        raise ValueError("input amplitude must be positive")

    def current(vc):
        venv = settled_venv(parameters, output_swing(parameters, input_vpp, vc) / 4)
        return -loop_filter_current(parameters, venv - parameters.vref, vc)

    if current(0.0) > 0:
        return 0.0
    if current(parameters.vdd) < 0:
        return parameters.vdd
    return _bisect(current, 0.0, parameters.vdd, tolerance=1e-9)


def _held(times, values, grid):
    """Values held from each sample to the next, read on grid."""
    index = np.searchsorted(times, grid, side="right") - 1
    return values[np.clip(index, 0, len(values) - 1)]


def _check_times(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise ValueError("times and values must be equal 1-D arrays of two or more")
    if np.any(np.diff(times) < 0) or not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise ValueError("times must not decrease and every value must be finite")
    return times, values


class _Curve:
    """A sampled curve for the per-step loops: linear between points, held beyond the ends."""

    def __init__(self, xs, ys, zero_below=False):
        self.xs = [float(x) for x in xs]
        self.ys = [float(y) for y in ys]
        self.x0, self.x1 = self.xs[0], self.xs[-1]
        steps = np.diff(self.xs)
        self.uniform = bool(np.allclose(steps, steps[0], rtol=1e-6, atol=0))
        self.step = float(steps[0])
        self.slopes = [float(v) for v in np.diff(self.ys) / steps]
        self.zero_below = zero_below

    def onset(self):
        """The last point below which the curve is zero: charging stops there."""
        start = 0
        for i, y in enumerate(self.ys):
            if y > 0:
                break
            start = i
        return self.xs[start]

    def index(self, x):
        if self.uniform:
            return min(int((x - self.x0) / self.step), len(self.xs) - 2)
        return min(bisect.bisect_right(self.xs, x) - 1, len(self.xs) - 2)

    def __call__(self, x):
        if x <= self.x0:
            return 0.0 if self.zero_below else self.ys[0]
        if x >= self.x1:
            return self.ys[-1]
        i = self.index(x)
        return self.ys[i] + self.slopes[i] * (x - self.xs[i])

    def with_slope(self, x):
        if x <= self.x0:
            return (0.0 if self.zero_below else self.ys[0]), 0.0
        if x >= self.x1:
            return self.ys[-1], 0.0
        i = self.index(x)
        return self.ys[i] + self.slopes[i] * (x - self.xs[i]), self.slopes[i]


def run_envelope(parameters, times, input_vpp, vc_start=None, venv_start=None, test=OPEN_PIN_LEVEL,
                 vforce=0.0):
    """Output Vpp against time for a 1 MHz input whose Vpp is held from each sample to the next.

    The loop starts settled on the first input level unless vc_start or venv_start are given.
    In test mode (test = 1) the loop filter is off and VC is VFORCE. Returns the output Vpp at
    each of times; the VC, VENV and ATEST traces are in run_envelope.last.
    """
    times, input_vpp = _check_times(times, input_vpp)
    p = parameters
    mode = controls(test)
    if mode["s2"]:
        vc_start = vforce
        if venv_start is None:
            output = output_swing(p, input_vpp[0], vforce)
            venv_start = settled_venv(p, output / 4) if output > 0 else p.vcm
    count = max(int(math.ceil((times[-1] - times[0]) / ENVELOPE_STEP)), 1)
    grid = np.linspace(times[0], times[-1], count + 1)
    amplitude = _held(times, input_vpp, grid)
    dt = grid[1] - grid[0]
    vc, venv = _start(p, amplitude[0], vc_start, venv_start)

    # 1 MHz gain over VC, servo and pole included, and the other curves
    gain_levels = np.asarray(p.vc_grid)
    gain = _Curve(gain_levels, [channel_gain(p, level) for level in gain_levels])
    release = _Curve(p.release_venv, p.release_current)
    gates = _Curve(p.gate_vc, p.gate_capacitance)
    charge_x = np.asarray(p.charge_overdrive)
    charge_y = np.asarray(p.charge_current)
    fixed_capacitance = p.loop_capacitance + p.wire_capacitance
    base = p.vcm + p.output_cm_offset + abs(p.output_offset) / 2
    droop = 1.0 - _SINE
    onset = _Curve(charge_x, charge_y, zero_below=True).onset()
    limit = 2 * p.output_limit
    shift = p.charge_shift_envelope

    squeeze = compression_table(p)
    inputs = p.transfer_input
    loop = LoopFilter(p, venv - p.vref)

    out = np.empty(count + 1)
    vc_trace = np.empty(count + 1)
    venv_trace = np.empty(count + 1)
    for n in range(count + 1):
        peak_in = amplitude[n] / 2
        factor = float(np.interp(peak_in, inputs, compression_row(p, vc, squeeze)))
        output = min(amplitude[n] * gain(vc) * factor, limit)
        out[n], vc_trace[n], venv_trace[n] = output, vc, venv
        if n == count:
            break

        # detector, averaged over the half period and linearly implicit in VENV
        peak = output / 4
        overdrive = base + peak - venv - shift - peak * droop
        charge = np.interp(overdrive, charge_x, charge_y, left=0.0).mean()
        lower = np.interp(overdrive - 1e-4, charge_x, charge_y, left=0.0).mean()
        slope = max((charge - lower) / 1e-4, 0.0)
        drain = release(venv)
        venv += dt * (charge - drain) / (p.hold_capacitance + dt * slope)
        if charge > drain:
            venv = min(venv, base + peak - shift - onset)

        # loop filter on VC
        if mode["en"]:
            error = venv - p.vref
            capacitance = fixed_capacitance + gates(vc)
            vc += dt * loop.current(vc) / capacitance
            vc = min(max(vc, 0.0), p.vdd)
            loop.advance(error, dt)
    run_envelope.last = {"time": grid, "vc": vc_trace, "venv": venv_trace,
                         "atest": venv_trace if mode["s3"] else np.full(grid.size, np.nan)}
    return np.interp(times, grid, out)


def _start(parameters, input_vpp, vc_start, venv_start):
    """VC and VENV settled on an input level, or the given start values."""
    p = parameters
    if vc_start is None:
        vc_start = settle_vc(p, input_vpp) if input_vpp > 0 else p.vdd
    if venv_start is None:
        output = output_swing(p, input_vpp, vc_start)
        venv_start = settled_venv(p, output / 4) if output > 0 else p.vcm
    return vc_start, venv_start


def run_waveform(parameters, times, vin, vc_start=0.0, venv_start=None, noise_seed=None,
                 test=OPEN_PIN_LEVEL, vforce=0.0):
    """Differential output waveform for a sampled differential input.

    The loop starts from VC = 0 with the hold node at VCM, as after power-up, unless vc_start
    and venv_start are given. The detector acts on the instantaneous outputs and is stepped at
    10 ns or finer within each input step; the loop filter and the cells' gain follow VC every
    100 ns on the mean VENV of that interval. In test mode (test = 1) the loop filter is off and
    VC is VFORCE. With noise_seed, white input noise of the .noise density is added over the
    Nyquist band of the input steps. The VC, VENV and ATEST traces are in run_waveform.last.
    """
    times, vin = _check_times(times, vin)
    p = parameters
    mode = controls(test)
    if mode["s2"]:
        vc_start = vforce
    loop_on = bool(mode["en"])
    if noise_seed is not None:
        rng = np.random.default_rng(noise_seed)
        step = float(np.median(np.diff(times)))
        vin = vin + rng.normal(0.0, p.input_noise / math.sqrt(2 * step), vin.size)
    vc = float(vc_start)
    venv = p.vcm if venv_start is None else float(venv_start)

    gain = _Curve(p.vc_grid, np.asarray(p.cell1_gain) * np.asarray(p.cell2_gain))
    gates = _Curve(p.gate_vc, p.gate_capacitance)
    charge = _Curve(p.charge_overdrive, p.charge_current, zero_below=True)
    release = _Curve(p.release_venv, p.release_current)
    if not (charge.uniform and release.uniform):
        raise ParameterError("the detector's curves must be sampled evenly")
    charge_x0, charge_step, charge_y, charge_slope = charge.x0, charge.step, charge.ys, charge.slopes
    charge_top, charge_last = len(charge_y) - 2, charge_y[-1]
    charge_on = charge.onset()
    release_x0, release_step, release_y, release_slope = release.x0, release.step, release.ys, release.slopes
    release_top = len(release_y) - 2
    fixed_capacitance = p.loop_capacitance + p.wire_capacitance
    squeeze = compression_table(p)
    inputs = _Curve(p.transfer_input, squeeze[0])
    if not inputs.uniform:
        raise ParameterError("the transfer must be sampled evenly")
    squeeze_step, squeeze_top = inputs.step, len(p.transfer_input) - 2
    # compression rows on a 2.5 mV grid of VC, looked up by the nearest level
    squeeze_levels = np.arange(0.0, p.vdd + SQUEEZE_STEP, SQUEEZE_STEP)
    squeeze_rows = [compression_row(p, level, squeeze).tolist() for level in squeeze_levels]
    squeeze_last = len(squeeze_rows) - 1
    squeeze_row = squeeze_rows[min(max(int(vc / SQUEEZE_STEP + 0.5), 0), squeeze_last)]
    loop = LoopFilter(p, venv - p.vref)
    base = p.vcm + p.output_cm_offset - p.charge_shift_waveform
    pole = 2 * math.pi * p.cascade_pole_hz
    servo_rate = 1.0 / (p.r_int * p.c_int)
    base = float(base)
    vref, vdd, c_hold = float(p.vref), float(p.vdd), float(p.hold_capacitance)
    loss, weight, offset, limit = (float(value) for value in
                                   (p.input_loss, p.servo_weight, p.output_offset, p.output_limit))
    vin = vin.tolist()
    steps = np.diff(times).tolist()
    follow = [1 - math.exp(-pole * dt) for dt in steps]

    out = [0.0] * len(vin)
    vc_trace = [0.0] * len(vin)
    venv_trace = [0.0] * len(vin)
    servo = 0.0
    forward = gain(vc)
    vout = min(max(forward * loss * vin[0], -limit), limit)
    elapsed = 0.0
    venv_area = 0.0
    last = len(vin) - 1
    for n in range(len(vin)):
        out[n] = vout
        vc_trace[n] = vc
        venv_trace[n] = venv
        if n == last:
            break
        dt = steps[n]
        if dt <= 0:
            continue

        # cells, one pole towards the compressed and clipped target
        gate = loss * vin[n + 1] + weight * servo
        level = abs(gate) / loss / squeeze_step
        i = int(level)
        if i > squeeze_top:
            target = forward * gate * squeeze_row[-1]
        else:
            target = forward * gate * (squeeze_row[i] + (squeeze_row[i + 1] - squeeze_row[i]) * (level - i))
        target = limit if target > limit else (-limit if target < -limit else target)
        next_out = vout + (target - vout) * follow[n]

        # detector; the charging path is substepped only while an output is near the hold node
        top = base + 0.5 * max(abs(vout), abs(next_out))
        if top - venv <= charge_x0:
            i = int((venv - release_x0) / release_step)
            i = 0 if i < 0 else (release_top if i > release_top else i)
            venv -= dt * (release_y[i] + release_slope[i] * (venv - release_x0 - i * release_step)) / c_hold
        else:
            count = int(dt / DETECTOR_STEP - 1e-9) + 1
            h = dt / count
            for k in range(1, count + 1):
                level = vout + (next_out - vout) * k / count
                overdrive = base + 0.5 * abs(level) - venv
                i = int((overdrive - charge_x0) / charge_step)
                if overdrive <= charge_x0:
                    current, slope = 0.0, 0.0
                elif i > charge_top:
                    current, slope = charge_last, 0.0
                else:
                    slope = charge_slope[i]
                    current = charge_y[i] + slope * (overdrive - charge_x0 - i * charge_step)
                j = int((venv - release_x0) / release_step)
                j = 0 if j < 0 else (release_top if j > release_top else j)
                drain = release_y[j] + release_slope[j] * (venv - release_x0 - j * release_step)
                venv += h * (current - drain) / (c_hold + h * (slope if slope > 0 else 0.0))
                if current > drain:
                    venv = min(venv, base + 0.5 * abs(level) - charge_on)

        # servo every step, loop filter on the interval's mean VENV
        servo -= dt * servo_rate * (next_out - offset)
        vout = next_out
        elapsed += dt
        venv_area += venv * dt
        if elapsed >= CONTROL_STEP and loop_on:
            error = venv_area / elapsed - vref
            vc += elapsed * loop.current(vc) / (fixed_capacitance + gates(vc))
            vc = min(max(vc, 0.0), vdd)
            loop.advance(error, elapsed)
            forward = gain(vc)
            squeeze_row = squeeze_rows[min(int(vc / SQUEEZE_STEP + 0.5), squeeze_last)]
            elapsed = 0.0
            venv_area = 0.0
    venv_trace = np.array(venv_trace)
    run_waveform.last = {"time": times, "vc": np.array(vc_trace), "venv": venv_trace,
                         "atest": venv_trace if mode["s3"] else np.full(venv_trace.size, np.nan)}
    return np.array(out)


def waveform_shift(parameters, peak, error, duration=20e-6):
    """Charge shift that puts the instantaneous detector at its measured mean error on a sine."""
    p = parameters
    times = np.arange(0.0, duration, DETECTOR_STEP)
    base = p.vcm + p.output_cm_offset
    level = (peak * np.abs(np.sin(2 * np.pi * CARRIER * times))).tolist()
    last = times >= duration - 5 / CARRIER
    charge = _Curve(p.charge_overdrive, p.charge_current, zero_below=True)
    release = _Curve(p.release_venv, p.release_current)
    onset = charge.onset()
    h = DETECTOR_STEP

    def mean_error(shift):
        venv = base + peak - error
        trace = np.empty(times.size)
        for n, value in enumerate(level):
            current, slope = charge.with_slope(base + value - shift - venv)
            drain = release(venv)
            venv += h * (current - drain) / (p.hold_capacitance + h * max(slope, 0.0))
            if current > drain:
                venv = min(venv, base + value - shift - onset)
            trace[n] = venv
        return base + peak - float(np.mean(trace[last]))

    return _bisect(lambda shift: mean_error(shift) - error, -0.1, 0.1, iterations=30, tolerance=1e-7)
