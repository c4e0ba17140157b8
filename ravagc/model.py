"""Behavioural model of the closed channel, block by block, from block simulations at one corner."""

import bisect
import cmath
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
DETECTOR_STEP = 10e-9
RELEASE_STEP = 20e-9
CONTROL_STEP = 100e-9
SQUEEZE_STEP = 2.5e-3

# A release that differs from the node's own row by less than this share of the bleed is taken
# as independent of the other node.
FAST_SHARE = 0.01

LOOP_DYNAMICS = ("loop_zero_time", "loop_zero_square", "loop_resonance_hz", "loop_damping")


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

    # peak detector, one half-wave follower on each output
    hold_capacitance_p: float
    hold_capacitance_n: float
    charge_overdrive: list      # output above its own hold node, evenly spaced
    charge_current_p: list      # into VENVP from the OUTP half
    charge_current_n: list      # into VENVN from the OUTN half
    release_venv: list          # levels of either hold node, evenly spaced
    release_current_p: list     # [VENVP][VENVN], bleed and fast discharge drawn from VENVP
    release_current_n: list     # [VENVP][VENVN], drawn from VENVN
    detector_error: float       # e of the hold nodes' mean, measured at detector_peak
    detector_peak: float        # single-ended peak of the measurement
    charge_shift_average: float     # for the cycle-averaged detector of settle()
    charge_shift_stepped: float     # for the stepped detector of the run functions

    # loop filter
    loop_vc: list
    loop_error: list            # mean of the hold nodes less VREF
    loop_current: list          # [VC][error], sourced into VC
    loop_pair_vc: float         # VC of the table below
    loop_pair_error: list       # each hold node's own error, evenly spaced
    loop_pair_current: list     # [VENVP error][VENVN error], sourced into VC
    loop_capacitance: float     # loop filter output with C_loop
    loop_zero_time: float       # small signal (1 + s n1 + s^2 n2) / (1 + 2 zeta s / w0 + (s / w0)^2)
    loop_zero_square: float     # n2, in s^2
    loop_resonance_hz: float    # w0 / 2 pi
    loop_damping: float         # zeta
    loop_fast_limit: float      # A, current of the quiescent tails, beyond which they must adapt
    loop_adapt_time: float      # s, lag of the adaptive tails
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
        for name in ("vdd", "vref", "vcm", "input_loss", "cascade_pole_hz", "output_limit", "hold_capacitance_p",
                     "hold_capacitance_n", "loop_capacitance", "r_int", "c_int", "servo_weight", "detector_peak",
                     "loop_resonance_hz", "loop_damping", "loop_fast_limit", "loop_adapt_time"):
            if not getattr(self, name) > 0:
                raise ParameterError(f"{name} must be positive")
        tables = [("vc_grid", ["cell1_gain", "cell2_gain"]),
                  ("charge_overdrive", ["charge_current_p", "charge_current_n"]),
                  ("gate_vc", ["gate_capacitance"]), ("transfer_input", []), ("transfer_vc", []),
                  ("release_venv", []), ("loop_vc", []), ("loop_error", []), ("loop_pair_error", [])]
        for axis, columns in tables:
            grid = np.asarray(getattr(self, axis), dtype=float)
            if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
                raise ParameterError(f"{axis} must be an increasing list of two or more")
            for column in columns:
                if np.shape(getattr(self, column)) != grid.shape:
                    raise ParameterError(f"{column} does not match {axis}")
        for axis in ("charge_overdrive", "release_venv", "loop_pair_error"):
            steps = np.diff(getattr(self, axis))
            if not np.allclose(steps, steps[0], rtol=1e-6, atol=0):
                raise ParameterError(f"{axis} must be evenly spaced")
        if np.any(np.asarray(self.cell1_gain) <= 0) or np.any(np.asarray(self.cell2_gain) <= 0):
            raise ParameterError("cell gains must be positive")
        transfer = np.asarray(self.transfer_output, dtype=float)
        if transfer.shape != (len(self.transfer_vc), len(self.transfer_input)):
            raise ParameterError("transfer_output must be a table of VC rows by input columns")
        if self.transfer_input[0] != 0 or np.any(transfer[:, 1:] <= 0):
            raise ParameterError("the transfer must start at zero input and rise from it")
        levels = len(self.release_venv)
        for name in ("release_current_p", "release_current_n"):
            if np.shape(getattr(self, name)) != (levels, levels):
                raise ParameterError(f"{name} must be a table of VENVP rows by VENVN columns")
            if not np.all(np.diag(np.asarray(getattr(self, name))) > 0):
                raise ParameterError(f"{name} must draw current from its node wherever the two nodes are level")
        if np.shape(self.loop_current) != (len(self.loop_vc), len(self.loop_error)):
            raise ParameterError("loop_current must be a table of VC rows by error columns")
        pairs = len(self.loop_pair_error)
        if np.shape(self.loop_pair_current) != (pairs, pairs):
            raise ParameterError("loop_pair_current must be a table of VENVP rows by VENVN columns")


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
        return self.with_slope(x)[0]

    def with_slope(self, x):
        if x <= self.x0:
            return (0.0 if self.zero_below else self.ys[0]), 0.0
        if x >= self.x1:
            return self.ys[-1], 0.0
        i = self.index(x)
        return self.ys[i] + self.slopes[i] * (x - self.xs[i]), self.slopes[i]


def charge_curves(parameters):
    """Each half's charging current against its output's overdrive above its own hold node."""
    p = parameters
    return (_Curve(p.charge_overdrive, p.charge_current_p, zero_below=True),
            _Curve(p.charge_overdrive, p.charge_current_n, zero_below=True))


class Release:
    """Bleed and fast discharge drawn from each hold node, bilinear in both nodes' voltages.

    Each node's table is kept as [own level][other level]. Where no grid cell around the two
    levels holds a fast discharge that depends on the other node, the node's row at the other
    node's lowest level is read instead: with the sum of the levels under fast_sum or both under
    fast_level. A fast discharge that senses each node on its own never needs the table.
    """

    def __init__(self, parameters):
        p = parameters
        grid = np.asarray(p.release_venv, dtype=float)
        own_p = np.asarray(p.release_current_p, dtype=float)
        own_n = np.asarray(p.release_current_n, dtype=float).T
        self.x0, self.step, self.top = float(grid[0]), float(grid[1] - grid[0]), grid.size - 2
        self.tables = (own_p.tolist(), own_n.tolist())
        self.rows = (_Curve(grid, own_p[:, 0]), _Curve(grid, own_n[:, 0]))

        bleed = min(np.diag(own_p).min(), np.diag(own_n).min())
        coupled = np.maximum(np.abs(own_p - own_p[:, :1]), np.abs(own_n - own_n[:, :1])) > FAST_SHARE * bleed
        if coupled.any():
            total = (grid[:, None] + grid[None, :])[coupled]
            highest = np.maximum(grid[:, None], grid[None, :])[coupled]
            self.fast_sum = float(total.min() - 2 * self.step)
            self.fast_level = float(highest.min() - self.step)
        else:
            self.fast_sum = self.fast_level = math.inf

    def idle(self, venvp, venvn):
        return venvp + venvn < self.fast_sum or (venvp < self.fast_level and venvn < self.fast_level)

    def drawn(self, node, own, other):
        """Current drawn from node 0 (VENVP) or 1 (VENVN), and its slope against the node's own level."""
        if self.idle(own, other):
            return self.rows[node].with_slope(own)
        table = self.tables[node]
        u = (own - self.x0) / self.step
        w = (other - self.x0) / self.step
        i = min(max(int(u), 0), self.top)
        j = min(max(int(w), 0), self.top)
        u = min(max(u - i, 0.0), 1.0)
        w = min(max(w - j, 0.0), 1.0)
        low = table[i][j] + (table[i][j + 1] - table[i][j]) * w
        high = table[i + 1][j] + (table[i + 1][j + 1] - table[i + 1][j]) * w
        inside = self.x0 < own < self.x0 + self.step * (self.top + 1)
        return low + (high - low) * u, ((high - low) / self.step if inside else 0.0)


def release_current(parameters, node, venvp, venvn, release=None):
    """Bleed plus fast discharge drawn from VENVP (node 0) or VENVN (node 1)."""
    release = release or Release(parameters)
    own, other = (venvp, venvn) if node == 0 else (venvn, venvp)
    return release.drawn(node, own, other)[0]


_SINE = np.sin(np.pi * (np.arange(HALF_PERIOD_POINTS) + 0.5) / HALF_PERIOD_POINTS)


def average_charge(curve, headroom, peak, shift):
    """One half's charging current averaged over a whole period of a sine.

    headroom is its output's peak less its hold node; the output falls short of its peak by
    peak (1 - sin) over the half period in which it charges, and charges nothing in the other.
    """
    overdrive = headroom - peak * (1.0 - _SINE) - shift
    return 0.5 * float(np.mean(np.interp(overdrive, curve.xs, curve.ys, left=0.0, right=curve.ys[-1])))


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


def settled_nodes(parameters, peak, shift=None):
    """Mean VENVP and VENVN for a steady sine of single-ended peak `peak` (volts above the common mode).

    The output offset lifts OUTP's peaks by half of it and lowers OUTN's by as much. Each node
    balances its half's cycle-averaged charge against its release. The two are first solved tied
    together, because a fast discharge on their mean holds both down at large outputs, and then
    in turn from there.
    """
    p = parameters
    shift = p.charge_shift_average if shift is None else shift
    curves = charge_curves(p)
    release = Release(p)
    middle = p.vcm + p.output_cm_offset + peak
    tops = (middle + p.output_offset / 2, middle - p.output_offset / 2)
    low, high = p.vcm - 0.2, max(tops) + 0.1

    def excess(node, venvp, venvn):
        own = venvp if node == 0 else venvn
        return release_current(p, node, venvp, venvn, release) - average_charge(curves[node], tops[node] - own,
                                                                                 peak, shift)

    def solve(balance):
        if balance(low) > 0 or balance(high) < 0:
            raise ParameterError("the detector's charge and release currents do not balance")
        return _bisect(balance, low, high, tolerance=1e-9)

    tied = solve(lambda level: excess(0, level, level) + excess(1, level, level))
    nodes = [tied, tied]
    for _ in range(6):
        before = list(nodes)
        nodes[0] = solve(lambda level: excess(0, level, nodes[1]))
        nodes[1] = solve(lambda level: excess(1, nodes[0], level))
        if max(abs(nodes[0] - before[0]), abs(nodes[1] - before[1])) < 1e-7:
            break
    return tuple(nodes)


def average_shift(parameters, peak, error):
    """Charge shift that puts the cycle-averaged detector's mean at its measured error."""
    p = parameters
    level = p.vcm + p.output_cm_offset + peak - error
    curves = charge_curves(p)
    release = Release(p)

    def excess(shift):
        drawn = sum(release_current(p, node, level, level, release) for node in (0, 1))
        return drawn - sum(average_charge(curves[node], error, peak, shift) for node in (0, 1))

    return _bisect(excess, -0.1, 0.1, tolerance=1e-9)


class Detector:
    """Both hold nodes, stepped on the instantaneous outputs.

    Each node charges from its own half at the output's overdrive above it and releases through
    its bleed and the fast discharge, linearly implicit in the node, and a charging step stops
    where its half's charging current turns on. In test mode (joined) S3 ties the two nodes, and
    they share their charge after every step.
    """

    def __init__(self, parameters, venvp, venvn, joined=False):
        p = parameters
        self.curves = charge_curves(p)
        self.onsets = tuple(curve.onset() for curve in self.curves)
        self.capacitances = (p.hold_capacitance_p, p.hold_capacitance_n)
        self.release = Release(p)
        self.joined = joined
        self.nodes = [venvp, venvn]
        if joined:
            self.share()

    def share(self):
        cp, cn = self.capacitances
        self.nodes = [(cp * self.nodes[0] + cn * self.nodes[1]) / (cp + cn)] * 2

    def step(self, tops, h):
        """Move both nodes on by h, with each output at tops[node] (charge shift taken off)."""
        moved = []
        for node in (0, 1):
            own, other = self.nodes[node], self.nodes[1 - node]
            drain, drain_slope = self.release.drawn(node, own, other)
            current, slope = self.curves[node].with_slope(tops[node] - own)
            level = own + h * (current - drain) / (self.capacitances[node] + h * (max(slope, 0.0)
                                                                                + max(drain_slope, 0.0)))
            if current > drain:
                level = min(level, tops[node] - self.onsets[node])
            moved.append(level)
        self.nodes = moved
        if self.joined:
            self.share()

    @property
    def mean(self):
        return 0.5 * (self.nodes[0] + self.nodes[1])


def stepped_shift(parameters, peak, error, duration=12e-6):
    """Charge shift that puts the stepped detector's mean at its measured error on a sine."""
    p = parameters
    times = np.arange(0.0, duration, DETECTOR_STEP)
    base = p.vcm + p.output_cm_offset
    level = (peak * np.sin(2 * np.pi * CARRIER * times)).tolist()
    last = times >= duration - 5 / CARRIER

    def mean_error(shift):
        detector = Detector(p, base + peak - error, base + peak - error)
        trace = np.empty(times.size)
        for n, value in enumerate(level):
            detector.step((base + value - shift, base - value - shift), DETECTOR_STEP)
            trace[n] = detector.mean
        return base + peak - float(np.mean(trace[last]))

    return _bisect(lambda shift: mean_error(shift) - error, -0.1, 0.1, iterations=30, tolerance=1e-7)


# loop filter

def loop_filter_current(parameters, error, vc):
    """DC current sourced into VC for a mean error (VENVP + VENVN) / 2 - VREF, bilinear in the table."""
    vcs, errors, table = parameters.loop_vc, parameters.loop_error, parameters.loop_current
    row = min(max(bisect.bisect_right(vcs, vc) - 1, 0), len(vcs) - 2)
    column = min(max(bisect.bisect_right(errors, error) - 1, 0), len(errors) - 2)
    u = min(max((vc - vcs[row]) / (vcs[row + 1] - vcs[row]), 0.0), 1.0)
    w = min(max((error - errors[column]) / (errors[column + 1] - errors[column]), 0.0), 1.0)
    low = table[row][column] * (1 - w) + table[row][column + 1] * w
    high = table[row + 1][column] * (1 - w) + table[row + 1][column + 1] * w
    return low * (1 - u) + high * u


class PairLaw:
    """The mean error that draws the same current as the two hold nodes' own errors.

    The two pairs saturate each on its own node, so with the nodes far apart (each refreshed at
    its own peak and pulled down by the fast discharge between) the current is much less than at
    their mean. The pair table at loop_pair_vc is mapped through the mean table's row at the same
    VC to an effective mean error, which the mean table then reads at any VC.
    """

    def __init__(self, parameters):
        p = parameters
        grid = np.asarray(p.loop_pair_error, dtype=float)
        errors = np.asarray(p.loop_error, dtype=float)
        row = np.array([loop_filter_current(p, error, p.loop_pair_vc) for error in errors])
        if not row[0] > 0 > row[-1]:
            raise ParameterError(f"the loop filter does not source below and sink above its balance at "
                                 f"VC = {p.loop_pair_vc} V")
        # a flat stretch where the current saturates is read at its first error
        falling = np.minimum.accumulate(row) - 1e-18 * np.arange(row.size)
        effective = np.interp(-np.asarray(p.loop_pair_current, dtype=float), -falling, errors)
        self.x0, self.step, self.top = float(grid[0]), float(grid[1] - grid[0]), grid.size - 2
        self.table = effective.tolist()

    def __call__(self, error_p, error_n):
        u = min(max((error_p - self.x0) / self.step, 0.0), self.top + 1.0)
        w = min(max((error_n - self.x0) / self.step, 0.0), self.top + 1.0)
        i, j = min(int(u), self.top), min(int(w), self.top)
        u, w = u - i, w - j
        table = self.table
        low = table[i][j] + (table[i][j + 1] - table[i][j]) * w
        high = table[i + 1][j] + (table[i + 1][j + 1] - table[i + 1][j]) * w
        return low + (high - low) * u


def loop_filter_balance(parameters, vc):
    """Mean error at which the loop filter holds VC: its offset and finite-gain term.

    The falling crossing nearest zero error is taken, in case the output floor lets the current
    cross again far from the balance.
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


def loop_filter_shape(frequency, dynamics):
    """(1 + s n1 + s^2 n2) / (1 + 2 zeta s / w0 + (s / w0)^2); the four may be arrays of one shape."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    first, second, resonance, damping = (dynamics[name] for name in LOOP_DYNAMICS)
    x = s / (2 * math.pi * np.asarray(resonance))
    return (1 + s * first + s * s * second) / (1 + 2 * damping * x + x * x)


def loop_filter_response(parameters, frequency, vc, dynamics=None):
    """Small-signal current into VC per volt of mean error at zero error, complex."""
    p = parameters
    dynamics = dynamics or {name: getattr(p, name) for name in LOOP_DYNAMICS}
    delta = 1e-4
    slope = (loop_filter_current(p, delta, vc) - loop_filter_current(p, -delta, vc)) / (2 * delta)
    return slope * loop_filter_shape(frequency, dynamics)


class LoopFilter:
    """The loop filter's output current: its DC table at the mean error and VC, behind its small-signal shape.

    The quiescent tails carry the table's current up to loop_fast_limit; beyond it the tails must
    grow by |table| / limit - 1, and that boost follows through a lag of loop_adapt_time. The
    current into the shape is the limited table current times one plus the boost, so it falls
    with the error at once while the boost decays, and small signals never reach the limit. With
    the shape written as d + (c1 s + c0) / (s^2 + a1 s + a0), its input x is that current, the
    states z1 and z2 = z1' follow z2' = x - a0 z1 - a1 z2 and the output is c0 z1 + c1 z2 + d x.
    Each step advances them exactly with x held, through exp(A dt) = k0 I + k1 A from the two
    roots of s^2 + a1 s + a0.
    """

    def __init__(self, parameters, error, vc):
        p = parameters
        self.p = p
        w0 = 2 * math.pi * p.loop_resonance_hz
        self.a0, self.a1 = w0 * w0, 2 * p.loop_damping * w0
        self.feedthrough = self.a0 * p.loop_zero_square
        self.c0 = self.a0 * (1 - self.feedthrough)
        self.c1 = self.a0 * p.loop_zero_time - self.feedthrough * self.a1
        root = cmath.sqrt(self.a1 * self.a1 - 4 * self.a0)
        self.roots = ((-self.a1 + root) / 2, (-self.a1 - root) / 2)
        self.steps = {}
        self.target = loop_filter_current(p, error, vc)
        self.boost = max(abs(self.target) / p.loop_fast_limit - 1.0, 0.0)
        self.states = [self.target / self.a0, 0.0]

    def _step(self, dt):
        """exp(A dt) and the held input's gain over dt, by rows."""
        key = round(dt * 1e15)
        if key not in self.steps:
            first, second = self.roots
            if abs(first - second) < 1e-6 * abs(first):
                growth = cmath.exp(first * dt)
                k1, k0 = (dt * growth).real, ((1 - first * dt) * growth).real
            else:
                one, two = cmath.exp(first * dt), cmath.exp(second * dt)
                k1 = ((one - two) / (first - second)).real
                k0 = ((first * two - second * one) / (first - second)).real
            a0, a1 = self.a0, self.a1
            transition = ((k0, k1), (-a0 * k1, k0 - a1 * k1))
            # A^-1 (exp(A dt) - I) applied to the input, which enters z2 only
            gain = ((-a1 * k1 - (transition[1][1] - 1)) / a0, k1)
            self.steps[key] = (transition, gain)
        return self.steps[key]

    def current(self):
        return self.c0 * self.states[0] + self.c1 * self.states[1] + self.feedthrough * self.target

    def advance(self, error, vc, dt):
        p = self.p
        table = loop_filter_current(p, error, vc)
        limited = min(max(table, -p.loop_fast_limit), p.loop_fast_limit)
        demand = max(abs(table) / p.loop_fast_limit - 1.0, 0.0)
        self.boost += (demand - self.boost) * (1.0 - math.exp(-dt / p.loop_adapt_time))
        self.target = target = limited * (1.0 + self.boost)
        (row1, row2), gain = self._step(dt)
        z1, z2 = self.states
        self.states = [row1[0] * z1 + row1[1] * z2 + gain[0] * target, row2[0] * z1 + row2[1] * z2 + gain[1] * target]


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

    pairs = PairLaw(parameters)

    def sinking(vc):
        venvp, venvn = settled_nodes(parameters, output_swing(parameters, input_vpp, vc) / 4)
        return loop_filter_current(parameters, pairs(venvp - parameters.vref, venvn - parameters.vref), vc) < 0

    # Plain halving, because where the output floor has turned the sink off the current is zero
    # over a range of VC. A falling VC stops at the top of that range, which is the root found.
    low, high = 0.0, parameters.vdd
    if sinking(low):
        return low
    if not sinking(high):
        return high
    while high - low > 1e-9:
        middle = 0.5 * (low + high)
        if sinking(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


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


def _start(parameters, input_vpp, vc_start, nodes_start):
    """VC and both hold nodes settled on an input level, or the given start values."""
    p = parameters
    if vc_start is None:
        vc_start = settle_vc(p, input_vpp) if input_vpp > 0 else p.vdd
    if nodes_start is None:
        output = output_swing(p, input_vpp, vc_start)
        nodes_start = settled_nodes(p, output / 4) if output > 0 else (p.vcm, p.vcm)
    venvp, venvn = (float(level) for level in nodes_start)
    return float(vc_start), venvp, venvn


def run_envelope(parameters, times, input_vpp, vc_start=None, nodes_start=None, test=OPEN_PIN_LEVEL,
                 vforce=0.0):
    """Output Vpp against time for a 1 MHz input whose Vpp is held from each sample to the next.

    The cells' gain and compression act on the input's amplitude, and the detector sees the
    output as a sine of that amplitude in phase with sin(2 pi 1 MHz t), stepped every 10 ns, so
    each hold node is refreshed once per period as on the chip. The loop filter follows every
    100 ns on each node's mean over the interval, through the pair law. The loop starts settled on
    the first input level unless vc_start or nodes_start (VENVP, VENVN) are given. In test mode
    (test = 1) the loop filter is off, VC is VFORCE and the joined hold nodes are on ATEST. Returns
    the output Vpp at each of times; the VC, VENVP, VENVN and ATEST traces are in run_envelope.last.
    """
    times, input_vpp = _check_times(times, input_vpp)
    p = parameters
    mode = controls(test)
    if mode["s2"]:
        vc_start = vforce
    vc, venvp, venvn = _start(p, input_vpp[0], vc_start, nodes_start)
    count = max(int(math.ceil((times[-1] - times[0]) / DETECTOR_STEP)), 1)
    grid = np.linspace(times[0], times[-1], count + 1)
    amplitude = _held(times, input_vpp, grid)
    dt = grid[1] - grid[0]
    carrier = np.sin(2 * np.pi * CARRIER * grid).tolist()
    interval = max(int(round(CONTROL_STEP / dt)), 1)

    gain_levels = np.asarray(p.vc_grid)
    gain = _Curve(gain_levels, [channel_gain(p, level) for level in gain_levels])
    squeeze = compression_table(p)
    inputs = p.transfer_input
    limit = 2 * p.output_limit
    detector = Detector(p, venvp, venvn, joined=bool(mode["s3"]))
    base = p.vcm + p.output_cm_offset - p.charge_shift_stepped
    tops = (base + p.output_offset / 2, base - p.output_offset / 2)
    pairs = PairLaw(p)
    loop = LoopFilter(p, pairs(venvp - p.vref, venvn - p.vref), vc)

    out = np.empty(count + 1)
    vc_trace = np.empty(count + 1)
    node_trace = np.empty((count + 1, 2))
    areas = [0.0, 0.0]
    for n in range(count + 1):
        factor = float(np.interp(amplitude[n] / 2, inputs, compression_row(p, vc, squeeze)))
        output = min(amplitude[n] * gain(vc) * factor, limit)
        out[n], vc_trace[n], node_trace[n] = output, vc, detector.nodes
        if n == count:
            break

        # detector on the output at the end of the step
        level = 0.25 * output * carrier[n + 1]
        detector.step((tops[0] + level, tops[1] - level), dt)
        areas[0] += detector.nodes[0]
        areas[1] += detector.nodes[1]

        # loop filter on VC
        if (n + 1) % interval == 0:
            if mode["en"]:
                elapsed = interval * dt
                vc += elapsed * loop.current() / vc_capacitance(p, vc)
                vc = min(max(vc, 0.0), p.vdd)
                loop.advance(pairs(areas[0] / interval - p.vref, areas[1] / interval - p.vref), vc, elapsed)
            areas = [0.0, 0.0]
    mean = node_trace.mean(axis=1)
    run_envelope.last = {"time": grid, "vc": vc_trace, "venvp": node_trace[:, 0], "venvn": node_trace[:, 1],
                         "atest": mean if mode["s3"] else np.full(grid.size, np.nan)}
    return np.interp(times, grid, out)


def run_waveform(parameters, times, vin, vc_start=0.0, nodes_start=None, noise_seed=None,
                 test=OPEN_PIN_LEVEL, vforce=0.0):
    """Differential output waveform for a sampled differential input.

    The loop starts from VC = 0 with both hold nodes at VCM, as after power-up, unless vc_start
    and nodes_start (VENVP, VENVN) are given. Each hold node follows its own output, stepped at
    10 ns or finer within each input step while either output is near its node; the loop filter
    and the cells' gain follow VC every 100 ns on each node's mean over the interval. In test mode
    (test = 1) the loop filter is off, VC is VFORCE and the joined hold nodes are on ATEST. With
    noise_seed, white input noise of the .noise density is added over the Nyquist band of the
    input steps. The VC, VENVP, VENVN and ATEST traces are in run_waveform.last.
    """
    times, vin = _check_times(times, vin)
    p = parameters
    mode = controls(test)
    if mode["s2"]:
        vc_start = vforce
    loop_on = bool(mode["en"])
    joined = bool(mode["s3"])
    if noise_seed is not None:
        rng = np.random.default_rng(noise_seed)
        step = float(np.median(np.diff(times)))
        vin = vin + rng.normal(0.0, p.input_noise / math.sqrt(2 * step), vin.size)
    vc = float(vc_start)
    venvp, venvn = (p.vcm, p.vcm) if nodes_start is None else (float(level) for level in nodes_start)

    # cells
    gain = _Curve(p.vc_grid, np.asarray(p.cell1_gain) * np.asarray(p.cell2_gain))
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
    pole = 2 * math.pi * p.cascade_pole_hz
    loss, weight, offset, limit = (float(value) for value in
                                   (p.input_loss, p.servo_weight, p.output_offset, p.output_limit))
    servo_rate = 1.0 / (p.r_int * p.c_int)

    # detector
    charge_p, charge_n = charge_curves(p)
    charge_x0, charge_step, charge_top = charge_p.x0, charge_p.step, len(charge_p.ys) - 2
    charge_yp, charge_sp, charge_yn, charge_sn = charge_p.ys, charge_p.slopes, charge_n.ys, charge_n.slopes
    onset_p, onset_n = charge_p.onset(), charge_n.onset()
    release = Release(p)
    row_p, row_n = release.rows
    release_x0, release_step, release_cells = release.x0, release.step, len(row_p.ys) - 1
    release_scale = 1.0 / release_step
    bleed_p, bleed_sp, bleed_n, bleed_sn = row_p.ys, row_p.slopes, row_n.ys, row_n.slopes
    fast_sum, fast_level = release.fast_sum, release.fast_level
    table_p, table_n = release.tables
    c_p, c_n = float(p.hold_capacitance_p), float(p.hold_capacitance_n)
    base = float(p.vcm + p.output_cm_offset - p.charge_shift_stepped)

    def drawn(node, own, other):
        current, slope = release.drawn(node, own, other)
        return current, (slope if slope > 0.0 else 0.0)

    # loop filter
    gates = _Curve(p.gate_vc, p.gate_capacitance)
    fixed_capacitance = p.loop_capacitance + p.wire_capacitance
    pairs = PairLaw(p)
    loop = LoopFilter(p, pairs(venvp - p.vref, venvn - p.vref), vc)
    vref, vdd = float(p.vref), float(p.vdd)

    gates_in = (loss * vin).tolist()
    squeeze_scale = 1.0 / (loss * squeeze_step)
    reach_p, reach_n = onset_p - base, onset_n - base
    steps = np.diff(times).tolist()
    follow = [1 - math.exp(-pole * dt) for dt in steps]
    size = len(gates_in)
    out = [0.0] * size
    vc_trace = [0.0] * size
    p_trace = [0.0] * size
    n_trace = [0.0] * size
    servo = 0.0
    forward = gain(vc)
    vout = min(max(forward * gates_in[0], -limit), limit)
    elapsed = waited = 0.0
    area_p = area_n = 0.0
    for n in range(size - 1):
        out[n] = vout
        vc_trace[n] = vc
        p_trace[n] = venvp
        n_trace[n] = venvn
        dt = steps[n]
        if dt <= 0:
            continue

        # cells, one pole towards the compressed and clipped target
        gate = gates_in[n + 1] + weight * servo
        level = abs(gate) * squeeze_scale
        i = int(level)
        if i > squeeze_top:
            target = forward * gate * squeeze_row[-1]
        else:
            target = forward * gate * (squeeze_row[i] + (squeeze_row[i + 1] - squeeze_row[i]) * (level - i))
        target = limit if target > limit else (-limit if target < -limit else target)
        next_out = vout + (target - vout) * follow[n]

        # detector; while both outputs are below their nodes and the fast discharge is idle, the
        # release alone is applied once every RELEASE_STEP
        if vout > next_out:
            near = 0.5 * vout - venvp > reach_p or -0.5 * next_out - venvn > reach_n
        else:
            near = 0.5 * next_out - venvp > reach_p or -0.5 * vout - venvn > reach_n
        if not near and waited + dt < RELEASE_STEP and (
                venvp + venvn < fast_sum or (venvp < fast_level and venvn < fast_level)):
            waited += dt
        else:
            if venvp + venvn < fast_sum or (venvp < fast_level and venvn < fast_level):
                u = (venvp - release_x0) * release_scale
                if 0.0 < u < release_cells:
                    i = int(u)
                    slope_p = bleed_sp[i]
                    drain_p = bleed_p[i] + slope_p * (venvp - release_x0 - i * release_step)
                else:
                    drain_p, slope_p = (bleed_p[0] if u <= 0.0 else bleed_p[-1]), 0.0
                u = (venvn - release_x0) * release_scale
                if 0.0 < u < release_cells:
                    i = int(u)
                    slope_n = bleed_sn[i]
                    drain_n = bleed_n[i] + slope_n * (venvn - release_x0 - i * release_step)
                else:
                    drain_n, slope_n = (bleed_n[0] if u <= 0.0 else bleed_n[-1]), 0.0
            else:
                # both tables, bilinear, each as [own level][other level]
                u = (venvp - release_x0) * release_scale
                w = (venvn - release_x0) * release_scale
                u = 0.0 if u < 0.0 else (release_cells if u > release_cells else u)
                w = 0.0 if w < 0.0 else (release_cells if w > release_cells else w)
                i = int(u) if u < release_cells else release_cells - 1
                j = int(w) if w < release_cells else release_cells - 1
                u -= i
                w -= j
                row, next_row = table_p[i], table_p[i + 1]
                low = row[j] + (row[j + 1] - row[j]) * w
                high = next_row[j] + (next_row[j + 1] - next_row[j]) * w
                drain_p, slope_p = low + (high - low) * u, (high - low) * release_scale
                row, next_row = table_n[j], table_n[j + 1]
                low = row[i] + (row[i + 1] - row[i]) * u
                high = next_row[i] + (next_row[i + 1] - next_row[i]) * u
                drain_n, slope_n = low + (high - low) * w, (high - low) * release_scale
            slope_p = slope_p if slope_p > 0.0 else 0.0
            slope_n = slope_n if slope_n > 0.0 else 0.0
            if not near:
                waited += dt
                venvp -= waited * drain_p / (c_p + waited * slope_p)
                venvn -= waited * drain_n / (c_n + waited * slope_n)
                waited = 0.0
            else:
                if waited > 0.0:
                    venvp -= waited * drain_p / (c_p + waited * slope_p)
                    venvn -= waited * drain_n / (c_n + waited * slope_n)
                    waited = 0.0
                count = int(dt / DETECTOR_STEP - 1e-9) + 1
                h = dt / count
                for k in range(1, count + 1):
                    if k > 1:
                        drain_p, slope_p = drawn(0, venvp, venvn)
                        drain_n, slope_n = drawn(1, venvn, venvp)
                    level = next_out if k == count else vout + (next_out - vout) * k / count

                    top = base + 0.5 * level
                    overdrive = top - venvp
                    if overdrive > onset_p:
                        i = int((overdrive - charge_x0) / charge_step)
                        if i > charge_top:
                            current, slope = charge_yp[-1], 0.0
                        else:
                            slope = charge_sp[i]
                            current = charge_yp[i] + slope * (overdrive - charge_x0 - i * charge_step)
                        moved_p = venvp + h * (current - drain_p) / (c_p + h * ((slope if slope > 0.0 else 0.0)
                                                                               + slope_p))
                        if current > drain_p and moved_p > top - onset_p:
                            moved_p = top - onset_p
                    else:
                        moved_p = venvp - h * drain_p / (c_p + h * slope_p)

                    top = base - 0.5 * level
                    overdrive = top - venvn
                    if overdrive > onset_n:
                        i = int((overdrive - charge_x0) / charge_step)
                        if i > charge_top:
                            current, slope = charge_yn[-1], 0.0
                        else:
                            slope = charge_sn[i]
                            current = charge_yn[i] + slope * (overdrive - charge_x0 - i * charge_step)
                        moved_n = venvn + h * (current - drain_n) / (c_n + h * ((slope if slope > 0.0 else 0.0)
                                                                               + slope_n))
                        if current > drain_n and moved_n > top - onset_n:
                            moved_n = top - onset_n
                    else:
                        moved_n = venvn - h * drain_n / (c_n + h * slope_n)
                    venvp, venvn = moved_p, moved_n
        if joined:
            venvp = venvn = (c_p * venvp + c_n * venvn) / (c_p + c_n)

        # servo every step, loop filter on the interval's mean error
        servo -= dt * servo_rate * (next_out - offset)
        vout = next_out
        elapsed += dt
        area_p += venvp * dt
        area_n += venvn * dt
        if elapsed >= CONTROL_STEP and loop_on:
            vc += elapsed * loop.current() / (fixed_capacitance + gates(vc))
            vc = min(max(vc, 0.0), vdd)
            loop.advance(pairs(area_p / elapsed - vref, area_n / elapsed - vref), vc, elapsed)
            forward = gain(vc)
            squeeze_row = squeeze_rows[min(int(vc / SQUEEZE_STEP + 0.5), squeeze_last)]
            elapsed = 0.0
            area_p = area_n = 0.0
    if waited > 0.0:
        drain_p, slope_p = drawn(0, venvp, venvn)
        drain_n, slope_n = drawn(1, venvn, venvp)
        venvp -= waited * drain_p / (c_p + waited * slope_p)
        venvn -= waited * drain_n / (c_n + waited * slope_n)
    out[-1], vc_trace[-1], p_trace[-1], n_trace[-1] = vout, vc, venvp, venvn
    p_trace, n_trace = np.array(p_trace), np.array(n_trace)
    run_waveform.last = {"time": times, "vc": np.array(vc_trace), "venvp": p_trace, "venvn": n_trace,
                         "atest": 0.5 * (p_trace + n_trace) if joined else np.full(p_trace.size, np.nan)}
    return np.array(out)
