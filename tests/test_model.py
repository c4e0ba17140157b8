import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ravagc import model, model_bench
from ravagc.model import Parameters, ParameterError
from ravagc.waves import MeasureError

CASES = Path(__file__).parent / "cases" / "model"

BLEED = 40e-9
FAST = 1.0e-6
FAST_LEVEL = 0.82
HOLD = 2e-12
CHARGE_MAX = 4e-6
GM = 10e-6
RELEASE_LEVELS = np.arange(0.70, 1.1001, 5e-3)
PAIR_ERRORS = np.arange(-0.15, 0.15001, 0.01)


def release_tables(mean_sensing=True):
    """Bleed on each node and a fast discharge that senses the nodes' mean, or each node alone."""
    venvp, venvn = np.meshgrid(RELEASE_LEVELS, RELEASE_LEVELS, indexing="ij")
    if mean_sensing:
        fast_p = fast_n = np.where(venvp + venvn > 2 * FAST_LEVEL, FAST, 0.0)
    else:
        fast_p, fast_n = np.where(venvp > FAST_LEVEL, FAST, 0.0), np.where(venvn > FAST_LEVEL, FAST, 0.0)
    return (BLEED + fast_p).tolist(), (BLEED + fast_n).tolist()


def hand_set(mean_sensing=True, **changes):
    """A channel with round numbers: 38 dB of gain spread evenly over VC, a stiff detector on each
    output and an ideal integrator whose balance is the given loop filter offset."""
    vc = np.linspace(0.0, 1.2, 41)
    cell = 10 ** ((-4 + 19 * vc / 1.2) / 20)
    overdrive = np.arange(-20e-3, 60.001e-3, 0.25e-3)
    charge = np.clip(overdrive * 0.01, 0.0, CHARGE_MAX)
    release_p, release_n = release_tables(mean_sensing)
    errors = np.concatenate([np.arange(-150e-3, -6e-3, 5e-3), np.arange(-6e-3, 6.001e-3, 0.25e-3),
                             np.arange(10e-3, 150.001e-3, 5e-3)])
    offset = changes.pop("loop_offset", 0.0)
    gm = changes.pop("gm", GM)
    current = [list(-gm * (errors - offset)) for _ in vc]
    error_p, error_n = np.meshgrid(PAIR_ERRORS, PAIR_ERRORS, indexing="ij")
    pairs = -gm * (0.5 * (error_p + error_n) - offset)
    inputs = np.arange(0.0, 0.3001, 0.002)
    parameters = Parameters(
        corner="hand", vdd=1.2, vref=0.8, vcm=0.75, input_loss=1.0, vc_grid=list(vc),
        cell1_gain=list(cell), cell2_gain=list(cell), cascade_pole_hz=1e12, output_limit=0.8,
        output_cm_offset=0.0, transfer_vc=[0.0, 1.2], transfer_input=list(inputs),
        transfer_output=[list(10 * inputs), list(10 * inputs)],
        hold_capacitance_p=HOLD, hold_capacitance_n=HOLD, charge_overdrive=list(overdrive),
        charge_current_p=list(charge), charge_current_n=list(charge), release_venv=list(RELEASE_LEVELS),
        release_current_p=release_p, release_current_n=release_n,
        detector_error=0.0, detector_peak=0.05, charge_shift_average=0.0, charge_shift_stepped=0.0,
        loop_vc=list(vc), loop_error=list(errors), loop_current=current, loop_pair_vc=0.65,
        loop_pair_error=list(PAIR_ERRORS), loop_pair_current=pairs.tolist(), loop_capacitance=6e-12,
        loop_zero_time=0.0, loop_zero_square=0.0, loop_resonance_hz=100e6, loop_damping=1.0,
        loop_fast_limit=1.0, loop_adapt_time=1e-6,
        gate_vc=[0.3, 1.0], gate_capacitance=[0.5e-12, 2e-12], wire_capacitance=0.1e-12,
        r_int=700e3, c_int=5e-12, servo_weight=1e-9, output_offset=0.0, input_noise=8e-9)
    return replace(parameters, **changes)


def calibrated(parameters, error=8e-3, peak=0.05):
    """Both charge shifts set so that either detector sits at the given error, as the bench does."""
    return replace(parameters, detector_error=error, detector_peak=peak,
                   charge_shift_average=model.average_shift(parameters, peak, error),
                   charge_shift_stepped=model.stepped_shift(parameters, peak, error))


# settled amplitude

def test_settle_known_answer():
    # the nodes' mean at VREF and the stiff detector adds almost no error: 4 (VREF - VCM)
    assert model.settle(hand_set(), 0.08) == pytest.approx(0.2, rel=5e-3)
    assert model.settle(hand_set(), 0.02) == pytest.approx(0.2, rel=5e-3)


def test_settle_catches_factor_and_sign():
    assert model.settle(hand_set(vcm=0.70), 0.08) == pytest.approx(0.4, rel=3e-3)
    assert model.settle(hand_set(loop_offset=5e-3), 0.08) == pytest.approx(0.22, rel=5e-3)
    assert model.settle(hand_set(loop_offset=-5e-3), 0.08) == pytest.approx(0.18, rel=5e-3)


def test_settle_control_voltage():
    # 200 mVpp from 80 mVpp needs 7.96 dB, at (7.96 + 8) / 38 of 1.2 V
    expected = (20 * math.log10(2.5) + 8) / 38 * 1.2
    assert model.settle_vc(hand_set(), 0.08) == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("offset", [16e-3, -16e-3])
def test_output_offset_splits_the_nodes_and_leaves_the_mean(offset):
    # each node follows its own output's peak, half the offset above or below the common one
    parameters = hand_set(output_offset=offset)
    venvp, venvn = model.settled_nodes(parameters, 0.05)
    assert venvp - venvn == pytest.approx(offset, abs=0.5e-3)
    assert 0.5 * (venvp + venvn) == pytest.approx(0.8, abs=0.5e-3)
    assert model.settle(parameters, 0.08) == pytest.approx(0.2, rel=5e-3)


def test_fast_discharge_holds_both_nodes_at_its_threshold_for_a_large_output():
    # each half charges at most 1.5 uA for half a period, less than the 1 uA pull on both nodes
    weak = list(np.clip(np.arange(-20e-3, 60.001e-3, 0.25e-3) * 0.01, 0, 1.5e-6))
    parameters = hand_set(charge_current_p=weak, charge_current_n=weak)
    venvp, venvn = model.settled_nodes(parameters, 0.3)
    assert venvp == pytest.approx(FAST_LEVEL, abs=5e-3) and venvn == pytest.approx(FAST_LEVEL, abs=5e-3)


def test_detector_error_lowers_the_hold_nodes():
    slow = list(np.clip(np.arange(-20e-3, 60.001e-3, 0.25e-3) * 1e-4, 0, None))
    parameters = hand_set(charge_current_p=slow, charge_current_n=slow)
    venvp, venvn = model.settled_nodes(parameters, 0.05)
    error = parameters.vcm + 0.05 - 0.5 * (venvp + venvn)
    assert 0 < error < 0.05
    # a larger error needs a larger output for the same mean
    assert model.settle(parameters, 0.08) > 0.2


def test_measured_error_is_reproduced_by_both_detectors():
    parameters = calibrated(hand_set(), error=8e-3)
    venvp, venvn = model.settled_nodes(parameters, 0.05)
    assert parameters.vcm + 0.05 - 0.5 * (venvp + venvn) == pytest.approx(8e-3, abs=1e-5)
    # the stepped detector droops by the bleed for a period between peaks, so its shift is smaller
    assert parameters.charge_shift_stepped < parameters.charge_shift_average - 5e-3
    assert model.settle(parameters, 0.08) == pytest.approx(4 * 0.058, rel=2e-3)


# detector slopes in the waveform model

def test_only_the_output_above_its_node_charges_it():
    # OUTP far above VENVP charges it at the set rate; VENVN only bleeds
    times = np.arange(0.0, 40e-9, 1e-9)
    vin = np.full(times.size, 0.5)
    model.run_waveform(hand_set(), times, vin, vc_start=0.0, nodes_start=(0.60, 0.75))
    trace = model.run_waveform.last
    span = times[-1] - times[0]
    assert (trace["venvp"][-1] - trace["venvp"][0]) / span == pytest.approx((CHARGE_MAX - BLEED) / HOLD, rel=0.02)
    assert (trace["venvn"][-1] - trace["venvn"][0]) / span == pytest.approx(-BLEED / HOLD, rel=0.01)

    model.run_waveform(hand_set(), times, -vin, vc_start=0.0, nodes_start=(0.75, 0.60))
    trace = model.run_waveform.last
    assert (trace["venvn"][-1] - trace["venvn"][0]) / span == pytest.approx((CHARGE_MAX - BLEED) / HOLD, rel=0.02)
    assert (trace["venvp"][-1] - trace["venvp"][0]) / span == pytest.approx(-BLEED / HOLD, rel=0.01)


def node_rates(parameters, start, duration=50e-9, run=model.run_waveform):
    # VCM low enough that neither output charges its node
    parameters = replace(parameters, vcm=0.6)
    times = np.arange(0.0, duration, 10e-9)
    if run is model.run_waveform:
        run(parameters, times, np.zeros(times.size), vc_start=0.5, nodes_start=start)
    else:
        run(parameters, times, np.full(times.size, 1e-6), vc_start=0.5, nodes_start=start)
    trace = run.last
    return [(trace[name][-1] - trace[name][0]) / (times[-1] - times[0]) for name in ("venvp", "venvn")]


@pytest.mark.parametrize("run", [model.run_waveform, model.run_envelope])
def test_nodes_bleed_below_the_threshold_and_discharge_together_above(run):
    assert node_rates(hand_set(), (0.81, 0.81), 2e-6, run) == pytest.approx([-BLEED / HOLD] * 2, rel=0.01)
    # the mean is above the threshold, so both nodes are pulled, the low one too
    assert node_rates(hand_set(), (0.95, 0.75), run=run) == pytest.approx([-(BLEED + FAST) / HOLD] * 2, rel=0.01)
    assert node_rates(hand_set(), (0.75, 0.95), run=run) == pytest.approx([-(BLEED + FAST) / HOLD] * 2, rel=0.01)


def test_a_fast_discharge_on_each_node_pulls_only_that_node():
    parameters = hand_set(mean_sensing=False)
    assert node_rates(parameters, (0.95, 0.75)) == pytest.approx([-(BLEED + FAST) / HOLD, -BLEED / HOLD], rel=0.01)
    assert node_rates(parameters, (0.75, 0.95)) == pytest.approx([-BLEED / HOLD, -(BLEED + FAST) / HOLD], rel=0.01)


def test_release_reads_its_table_by_node():
    # a table that is not symmetric: VENVP draws 1 nA per mV of VENVN above 0.7 V
    venvp, venvn = np.meshgrid(RELEASE_LEVELS, RELEASE_LEVELS, indexing="ij")
    table_p = (BLEED + 1e-6 * (venvn - 0.7)).tolist()
    table_n = (BLEED + 2e-6 * (venvp - 0.7)).tolist()
    parameters = hand_set(release_current_p=table_p, release_current_n=table_n)
    assert model.release_current(parameters, 0, 0.80, 0.7525) == pytest.approx(BLEED + 52.5e-9, rel=1e-9)
    assert model.release_current(parameters, 1, 0.7525, 0.80) == pytest.approx(BLEED + 105e-9, rel=1e-9)
    release = model.Release(parameters)
    assert release.fast_sum < 1.5 and release.fast_level < 0.8
    # the waveform model reads the same table in its own loop
    times = np.array([0.0, 1e-9])
    model.run_waveform(replace(parameters, vcm=0.6), times, np.zeros(2), vc_start=0.5, nodes_start=(0.80, 0.7525))
    trace = model.run_waveform.last
    assert (trace["venvp"][1] - 0.80) / 1e-9 == pytest.approx(-(BLEED + 52.5e-9) / HOLD, rel=1e-6)
    assert (trace["venvn"][1] - 0.7525) / 1e-9 == pytest.approx(-(BLEED + 200e-9) / HOLD, rel=1e-6)
    assert model.Release(hand_set(mean_sensing=False)).fast_sum == math.inf
    assert model.Release(hand_set()).fast_sum == pytest.approx(2 * FAST_LEVEL - 0.01, abs=6e-3)


# loop filter

def test_loop_filter_sign():
    parameters = hand_set()
    assert model.loop_filter_current(parameters, 10e-3, 0.6) == pytest.approx(-0.1e-6)
    assert model.loop_filter_current(parameters, -10e-3, 0.6) == pytest.approx(0.1e-6)


@pytest.mark.parametrize("start", [0.0, 1.2])
def test_loop_integrates_towards_the_settled_gain(start):
    parameters = calibrated(hand_set())
    times = np.linspace(0.0, 60e-6, 601)
    output = model.run_envelope(parameters, times, np.full(times.size, 0.08), vc_start=start)
    vc = model.run_envelope.last["vc"]
    target = model.settle_vc(parameters, 0.08)
    assert (vc[200] - vc[0]) * (target - start) > 0
    assert vc[-1] == pytest.approx(target, abs=3e-3)
    assert output[-1] == pytest.approx(model.settle(parameters, 0.08), rel=5e-3)


def test_waveform_settles_where_the_envelope_does():
    parameters = calibrated(hand_set())
    times = np.arange(0.0, 40e-6, 10e-9)
    vc = model.settle_vc(parameters, 0.08)
    out = model.run_waveform(parameters, times, 0.04 * np.sin(2 * np.pi * 1e6 * times), vc_start=vc,
                             nodes_start=model.settled_nodes(parameters, 0.05))
    last = times >= times[-1] - 2e-6
    assert out[last].max() - out[last].min() == pytest.approx(model.settle(parameters, 0.08), rel=0.01)


def test_loop_filter_matches_its_table_at_rest():
    parameters = hand_set(loop_zero_time=50e-9, loop_zero_square=-2e-15, loop_resonance_hz=1e6, loop_damping=0.4)
    loop = model.LoopFilter(parameters, 0.0, 0.8)
    for _ in range(100):
        loop.advance(2e-3, 0.8, 100e-9)
    assert loop.current() == pytest.approx(model.loop_filter_current(parameters, 2e-3, 0.8), rel=1e-9)


def real_poles(t1, t2, first=0.0, second=0.0):
    """The shape's parameters for (1 + s n1 + s^2 n2) / ((1 + s t1) (1 + s t2))."""
    root = math.sqrt(t1 * t2)
    return {"loop_zero_time": first, "loop_zero_square": second, "loop_resonance_hz": 1 / (2 * math.pi * root),
            "loop_damping": (t1 + t2) / (2 * root)}


@pytest.mark.parametrize("first", [0.0, 100e-9])
def test_loop_filter_step_response_with_real_poles(first):
    # after a step: 1 - ((t1 - n1) e^-t/t1 - (t2 - n1) e^-t/t2) / (t1 - t2)
    t1, t2 = 400e-9, 50e-9
    parameters = hand_set(**real_poles(t1, t2, first))
    loop = model.LoopFilter(parameters, 0.0, 0.6)
    final = model.loop_filter_current(parameters, 10e-3, 0.6)
    for _ in range(30):
        loop.advance(10e-3, 0.6, 10e-9)
    t = 300e-9
    share = 1 - ((t1 - first) * math.exp(-t / t1) - (t2 - first) * math.exp(-t / t2)) / (t1 - t2)
    assert loop.current() == pytest.approx(final * share, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.0, 0.0), (60e-9, -2e-15)])
def test_loop_filter_step_response_with_a_resonance(first, second):
    # g = 1 - e^-at (cos bt + a/b sin bt) and g' = w0^2 / b e^-at sin bt, with a = zeta w0 and
    # b = w0 sqrt(1 - zeta^2); the step response is g + n1 g' + n2 g''
    resonance, damping = 1e6, 0.3
    parameters = hand_set(loop_zero_time=first, loop_zero_square=second, loop_resonance_hz=resonance,
                          loop_damping=damping)
    w0 = 2 * math.pi * resonance
    a, b = damping * w0, w0 * math.sqrt(1 - damping ** 2)
    loop = model.LoopFilter(parameters, 0.0, 0.6)
    final = model.loop_filter_current(parameters, 10e-3, 0.6)
    trace = []
    for _ in range(100):
        loop.advance(10e-3, 0.6, 10e-9)
        trace.append(loop.current())
    t = 10e-9 * np.arange(1, 101)
    g = 1 - np.exp(-a * t) * (np.cos(b * t) + a / b * np.sin(b * t))
    slope = w0 ** 2 / b * np.exp(-a * t) * np.sin(b * t)
    curvature = w0 ** 2 / b * np.exp(-a * t) * (b * np.cos(b * t) - a * np.sin(b * t))
    assert np.array(trace) == pytest.approx(final * (g + first * slope + second * curvature), abs=1e-6 * abs(final))
    # a third of the swing again at the first overshoot, e^(-pi zeta / sqrt(1 - zeta^2))
    if first == 0.0:
        assert min(trace) / final == pytest.approx(1 + math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)),
                                                   rel=2e-3)


def test_loop_filter_adapts_beyond_its_fast_limit_known_answer():
    # 1.5 uA of table with 0.5 uA from the quiescent tails: they must grow by 2, with a 1 us lag,
    # so after 1 us the current is 0.5 (1 + 2 (1 - 1/e)) = 1.13 uA
    parameters = hand_set(loop_fast_limit=0.5e-6, loop_adapt_time=1e-6)
    loop = model.LoopFilter(parameters, 0.0, 0.6)
    trace = []
    for _ in range(500):
        loop.advance(0.15, 0.6, 10e-9)
        trace.append(loop.current())
    assert trace[0] == pytest.approx(-0.5e-6 * (1 + 2 * (1 - math.exp(-0.01))), rel=0.02)
    assert trace[99] == pytest.approx(-0.5e-6 * (1 + 2 * (1 - math.exp(-1.0))), rel=0.01)
    # the current falls with the error at once, and the boost decays with the same lag
    loop.advance(0.0, 0.6, 10e-9)
    assert abs(loop.current()) < 0.03e-6
    assert loop.boost == pytest.approx(2 * (1 - math.exp(-5.0)) * math.exp(-0.01), rel=1e-6)


def test_loop_filter_fast_limit_leaves_small_signals_alone():
    # 1 mV is 10 nA, under the limit, and settles in a few of the shape's time constants either way
    traces = []
    for limit in (0.5e-6, 1.0):
        parameters = hand_set(loop_fast_limit=limit, loop_adapt_time=1e-6, loop_resonance_hz=2e6, loop_damping=0.5)
        loop = model.LoopFilter(parameters, 0.0, 0.6)
        traces.append([])
        for _ in range(100):
            loop.advance(1e-3, 0.6, 10e-9)
            traces[-1].append(loop.current())
    assert traces[0] == pytest.approx(traces[1], abs=1e-15)


def test_small_signal_response_known_answer():
    # one slow pole, the other far out: -Gm behind a 1 us lag
    parameters = hand_set(**real_poles(1e-6, 1e-12))
    response = model.loop_filter_response(parameters, np.array([1.0, 1 / (2 * math.pi * 1e-6)]), 0.6)
    assert response[0].real == pytest.approx(-GM, rel=1e-4)
    assert abs(response[1]) == pytest.approx(GM / math.sqrt(2), rel=1e-3)
    assert np.angle(-response[1], deg=True) == pytest.approx(-45, abs=0.1)


def test_compression_known_answer():
    # a transfer that saturates as 0.3 tanh(10 A / 0.3) at every VC squeezes 30 mV to tanh(1)
    parameters = hand_set()
    inputs = np.array(parameters.transfer_input)
    row = list(0.3 * np.tanh(10 * inputs / 0.3))
    parameters = replace(parameters, transfer_output=[row, row])
    assert model.compression(parameters, 0.03, 0.5) == pytest.approx(math.tanh(1.0), rel=3e-3)
    linear = 0.06 * model.channel_gain(parameters, 0.5)
    assert model.output_swing(parameters, 0.06, 0.5) == pytest.approx(linear * math.tanh(1.0), rel=3e-3)
    assert model.output_swing(hand_set(), 0.06, 0.5) == pytest.approx(linear, rel=1e-9)


def saturating_pairs(width=0.03):
    """Each pair's current saturates as tanh(error / width) on its own node; the mean table stays linear."""
    error_p, error_n = np.meshgrid(PAIR_ERRORS, PAIR_ERRORS, indexing="ij")
    law = 0.5 * width * (np.tanh(error_p / width) + np.tanh(error_n / width))
    return hand_set(loop_pair_current=(-GM * law).tolist())


@pytest.mark.parametrize("error_p, error_n", [(0.12, -0.07), (-0.07, 0.12), (0.02, 0.02)])
def test_pair_law_known_answer_in_either_order(error_p, error_n):
    # 0.12 and -0.07 V draw what a mean of 0.5 (0.03 tanh 4 - 0.03 tanh 2.33) = 0.48 mV does, not 25 mV
    expected = 0.015 * (math.tanh(error_p / 0.03) + math.tanh(error_n / 0.03))
    assert model.PairLaw(saturating_pairs())(error_p, error_n) == pytest.approx(expected, abs=0.3e-3)
    assert model.PairLaw(hand_set())(error_p, error_n) == pytest.approx(0.5 * (error_p + error_n), abs=1e-9)


def test_pair_law_sets_the_balance_with_the_nodes_apart():
    # with a large output offset the nodes sit 60 mV apart about VREF, where the saturating pairs
    # still balance at their mean
    parameters = replace(saturating_pairs(), output_offset=60e-3)
    venvp, venvn = model.settled_nodes(parameters, 0.05)
    assert venvp - venvn == pytest.approx(0.06, abs=1e-3)
    assert model.settle(parameters, 0.08) == pytest.approx(0.2, rel=5e-3)


def test_pair_law_refuses_a_mean_table_that_does_not_fall():
    vc = np.linspace(0.0, 1.2, 41)
    errors = np.arange(-6e-3, 6.001e-3, 0.25e-3)
    table = [list(np.full(errors.size, 1e-6)) for _ in vc]
    with pytest.raises(ParameterError):
        model.PairLaw(hand_set(loop_vc=list(vc), loop_error=list(errors), loop_current=table))


def test_loop_filter_gain_known_answer():
    vc = np.linspace(0.0, 1.2, 41)
    errors = np.arange(-6e-3, 6.001e-3, 0.25e-3)
    # output conductance: the balance falls by 1 mV for each volt of VC, a DC gain of 60 dB
    table = [list(-10e-6 * (errors + (level - 0.6) / 1000)) for level in vc]
    parameters = hand_set(loop_vc=list(vc), loop_error=list(errors), loop_current=table)
    assert model.loop_filter_balance(parameters, 0.9) == pytest.approx(-0.3e-3, abs=1e-6)
    assert model.loop_filter_gain_db(parameters, 0.6) == pytest.approx(60.0, abs=0.05)


def test_settle_above_the_span_stops_at_the_output_floor():
    # the sink is off below 0.35 V, so 2 Vpp in (far above the span) leaves VC there
    vc = np.linspace(0.0, 1.2, 41)
    errors = np.array(hand_set().loop_error)
    table = [list(np.where(errors > 0, -GM * errors * min(max((level - 0.3) / 0.05, 0.0), 1.0), -GM * errors))
             for level in vc]
    parameters = hand_set(loop_current=table)
    assert model.settle_vc(parameters, 2.0) == pytest.approx(0.3, abs=0.03)


def test_loop_filter_without_balance_fails():
    vc = np.linspace(0.0, 1.2, 41)
    errors = np.arange(-6e-3, 6.001e-3, 0.25e-3)
    table = [list(np.full(errors.size, 1e-6)) for _ in vc]
    with pytest.raises(ParameterError):
        model.loop_filter_balance(hand_set(loop_vc=list(vc), loop_error=list(errors), loop_current=table), 0.6)


# gain curve and servo

def test_slope_ratio_known_answer_both_orders():
    vc = np.linspace(0.0, 1.2, 41)
    steep_first = np.where(vc < 0.45, -10 + 40 * vc, 8 + 20 * (vc - 0.45))
    steep_last = np.where(vc < 0.6, -10 + 20 * vc, 2 + 40 * (vc - 0.6))
    assert model.slope_ratio(vc, steep_first) == pytest.approx(2.0, rel=1e-9)
    assert model.slope_ratio(vc, steep_last) == pytest.approx(2.0, rel=1e-9)
    assert model.slope_ratio(*model.gain_curve(hand_set())) == pytest.approx(1.0, rel=1e-6)


def test_slope_ratio_refuses_a_short_curve():
    vc = np.linspace(0.0, 1.2, 41)
    with pytest.raises(ParameterError):
        model.slope_ratio(vc, 5 + 5 * vc)


def test_servo_corner_scales_with_gain():
    parameters = hand_set(servo_weight=0.052)
    corner = model.servo_corner(parameters, 17)
    assert corner == pytest.approx(17 * 0.052 / (2 * math.pi * 700e3 * 5e-12))
    assert model.servo_corner(parameters, 34) == pytest.approx(2 * corner)


def test_servo_removes_output_offset():
    parameters = hand_set(servo_weight=0.052, output_offset=1e-3)
    times = np.arange(0.0, 40e-6, 20e-9)
    out = model.run_waveform(parameters, times, np.full(times.size, 5e-3), vc_start=0.6, nodes_start=(0.7, 0.7))
    assert out[-1] == pytest.approx(1e-3, abs=0.1e-3)


def test_mode_table_is_the_shared_one():
    from ravagc import modes
    assert model.MODE_TABLE is modes.MODE_TABLE
    assert model.MODE_TABLE[1]["s2"] == 1 and model.MODE_TABLE[0]["en"] == 1


@pytest.mark.parametrize("run", [model.run_envelope, model.run_waveform])
def test_test_mode_holds_vforce_and_joins_the_hold_nodes_on_atest(run):
    parameters = calibrated(hand_set())
    times = np.arange(0.0, 20e-6, 10e-9)
    vin = np.full(times.size, 0.08) if run is model.run_envelope else 0.04 * np.sin(2 * np.pi * 1e6 * times)
    output = run(parameters, times, vin, test=1, vforce=0.9, nodes_start=(0.85, 0.75))
    trace = run.last
    assert np.all(trace["vc"] == 0.9)
    assert np.array_equal(trace["venvp"][1:], trace["venvn"][1:])
    assert np.array_equal(trace["atest"], 0.5 * (trace["venvp"] + trace["venvn"]))
    # the joined nodes take the charge of both from the first step on
    assert trace["venvp"][1] == pytest.approx(0.80, abs=1e-3)
    if run is model.run_envelope:
        assert output[-1] == pytest.approx(0.08 * model.channel_gain(parameters, 0.9), rel=1e-9)
    run(parameters, times, vin, vc_start=0.5)
    assert np.all(np.isnan(run.last["atest"]))


# parameter files

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    hand_set().save(path)
    loaded = Parameters.load(path)
    assert loaded == hand_set()


def test_parameters_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "none.json")


def test_parameters_garbled_file_fails():
    with pytest.raises(ParameterError):
        Parameters.load(CASES / "garbled_parameters.json")


@pytest.mark.parametrize("change", [
    lambda data: data.pop("hold_capacitance_p"),
    lambda data: data.update(vref=float("nan")),
    lambda data: data.update(vref="0.8"),
    lambda data: data.update(vc_grid=list(reversed(data["vc_grid"]))),
    lambda data: data.update(cell1_gain=data["cell1_gain"][:-1]),
    lambda data: data.update(loop_current=data["loop_current"][:-1]),
    lambda data: data.update(extra=1.0),
    lambda data: data.update(transfer_output=data["transfer_output"][:1]),
    lambda data: data.update(release_current_n=data["release_current_n"][:-1]),
    lambda data: data.update(release_current_p=[[0.0] * len(row) for row in data["release_current_p"]]),
    lambda data: data.update(charge_current_n="none"),
    lambda data: data.update(charge_overdrive=data["charge_overdrive"][:-2] + [data["charge_overdrive"][-1]] * 0
                             + [data["charge_overdrive"][-2] + 1e-6, data["charge_overdrive"][-1] + 1e-3]),
    lambda data: data.update(loop_resonance_hz=0.0),
    lambda data: data.update(loop_damping=-0.5),
])
def test_parameters_bad_values_fail(tmp_path, change):
    path = tmp_path / "parameters.json"
    hand_set().save(path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(path)


# the bench's measurements

def test_agreement_picks_the_largest_difference_both_orders():
    channel = {20: 0.0, 40: 0.1, 80: 0.0}
    assert model_bench.agreement({20: 0.3, 40: 0.1, 80: -0.1}, channel) == pytest.approx(0.3)
    assert model_bench.agreement({20: -0.1, 40: 0.1, 80: 0.3}, channel) == pytest.approx(0.3)
    assert model_bench.agreement({20: 0.0, 40: -0.35, 80: 0.0}, channel) == pytest.approx(0.45)


def test_agreement_refuses_unequal_levels():
    with pytest.raises(MeasureError):
        model_bench.agreement({20: 0.0, 40: 0.0}, {20: 0.0})
    with pytest.raises(MeasureError):
        model_bench.agreement({}, {})


def write_gain_table(path, gains, duplicate_missing=False):
    lines = ["v-sweep vc_v vin vgate vmid vout cm_out"]
    for index, (level, (cell1, cell2)) in enumerate(gains.items()):
        for vin in (-1e-3, 1e-3):
            if duplicate_missing and index == 3 and vin > 0:
                continue
            gate = 0.95 * vin
            lines.append(f"{vin:.6e} {level:.6e} {vin:.6e} {gate:.6e} {gate * cell1:.6e} "
                         f"{gate * cell1 * cell2:.6e} 1e-4")
    path.write_text("\n".join(lines) + "\n")


def test_gain_table_known_answer(tmp_path):
    levels = np.linspace(0.0, 1.2, 41)
    gains = {level: (0.5 + level, 2.0 * (0.5 + level)) for level in levels}
    write_gain_table(tmp_path / "gain.txt", gains)
    vc, cell1, cell2, cm = model_bench.gain_table(tmp_path)
    assert vc == pytest.approx(levels)
    assert cell1 == pytest.approx(0.5 + levels, rel=1e-5)
    assert cell2 == pytest.approx(2 * (0.5 + levels), rel=1e-5)
    assert cm == pytest.approx(1e-4)


def test_gain_table_with_a_missing_input_fails(tmp_path):
    gains = {level: (1.0, 1.0) for level in np.linspace(0.0, 1.2, 41)}
    write_gain_table(tmp_path / "gain.txt", gains, duplicate_missing=True)
    with pytest.raises(MeasureError):
        model_bench.gain_table(tmp_path)


def test_gain_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.gain_table(tmp_path)
    (tmp_path / "gain.txt").write_text((CASES / "gain_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        model_bench.gain_table(tmp_path)


def write_table(path, header, *columns):
    np.savetxt(path, np.column_stack(columns), header=header, comments=" ")


def write_track(path, drift_p=0.0, drift_n=0.0, peak=0.05, venvp=0.806, venvn=0.786):
    time = np.arange(4e-6, 10e-6 + 1e-12, 5e-9)
    vcm = 0.75
    inp = vcm + peak * np.sin(2 * np.pi * 1e6 * time)
    inn = vcm - peak * np.sin(2 * np.pi * 1e6 * time)
    ramp = (time - time[0]) / (time[-1] - time[0])
    # each node droops 10 mV over a period about its own mean
    sawtooth = 0.01 * (0.5 - ((time * 1e6) % 1.0))
    write_table(path, "time inp inn venvp venvn vref vcm", time, inp, inn, venvp + sawtooth + drift_p * ramp,
                venvn + sawtooth + drift_n * ramp, np.full(time.size, 0.797), np.full(time.size, vcm))


def test_tracking_known_error(tmp_path):
    write_track(tmp_path / "track.txt")
    vref, vcm, peak, error, common = model_bench.tracking(tmp_path)
    assert vref == pytest.approx(0.797)
    assert peak == pytest.approx(0.05, rel=1e-4)
    # the nodes' mean 4 mV under the 0.80 V peak
    assert error == pytest.approx(4e-3, abs=1e-4)


def test_tracking_above_the_peak_reads_negative(tmp_path):
    write_track(tmp_path / "track.txt", venvp=0.813, venvn=0.793)
    assert model_bench.tracking(tmp_path)[3] == pytest.approx(-3e-3, abs=1e-4)


@pytest.mark.parametrize("drifts", [(5e-3, 0.0), (0.0, -5e-3)])
def test_tracking_with_either_node_still_moving_fails(tmp_path, drifts):
    write_track(tmp_path / "track.txt", *drifts)
    with pytest.raises(MeasureError):
        model_bench.tracking(tmp_path)


def test_tracking_missing_a_node_fails(tmp_path):
    write_track(tmp_path / "track.txt")
    text = (tmp_path / "track.txt").read_text().replace("venvn", "venv")
    (tmp_path / "track.txt").write_text(text)
    with pytest.raises(MeasureError):
        model_bench.tracking(tmp_path)


def write_charge(folder, node, slope=50e-6, bleed=4e-8):
    overdrive = np.arange(-20e-3, 60.001e-3, 0.25e-3)
    sink = -bleed + np.clip(overdrive, 0, None) * slope + 1e-12 * (overdrive + 0.02)
    write_table(folder / f"charge_{node}.txt", "v-sweep overdrive sink", overdrive, overdrive, sink)


def test_charging_known_answer_for_each_half(tmp_path):
    write_charge(tmp_path, "p")
    write_charge(tmp_path, "n", slope=25e-6)
    _, charge_p = model_bench.charging(tmp_path, "p")
    x, charge_n = model_bench.charging(tmp_path, "n")
    assert charge_p[-1] == pytest.approx(60e-3 * 50e-6, rel=1e-3)
    assert charge_n[-1] == pytest.approx(60e-3 * 25e-6, rel=1e-3)
    # the sub-nanoampere creep below the onset is left out
    assert np.all(charge_p[x <= 0] == 0.0) and charge_p[x > 0.1e-3][0] > 0


def test_charging_without_current_or_file_fails(tmp_path):
    write_charge(tmp_path, "p", slope=0.0)
    with pytest.raises(MeasureError):
        model_bench.charging(tmp_path, "p")
    with pytest.raises(MeasureError):
        model_bench.charging(tmp_path, "n")


def write_release(folder, levels, skip=False):
    rows = []
    for venvn in levels:
        for venvp in levels:
            if skip and venvn == levels[2] and venvp == levels[1]:
                continue
            rows.append((venvp, venvp, venvn, -(BLEED + 1e-6 * (venvn - 0.7)), -(BLEED + 2e-6 * (venvp - 0.7))))
    write_table(folder / "release.txt", "v-sweep venvp venvn sinkp sinkn", *np.array(rows).T)


def test_releasing_known_answer_keeps_the_axes(tmp_path):
    levels = np.round(np.arange(0.70, 0.8001, 0.01), 4)
    write_release(tmp_path, levels)
    grid, table_p, table_n = model_bench.releasing(tmp_path)
    assert grid == pytest.approx(levels)
    # rows are VENVP, columns VENVN
    assert table_p[0][5] == pytest.approx(BLEED + 50e-9, rel=1e-6)
    assert table_p[5][0] == pytest.approx(BLEED, rel=1e-6)
    assert table_n[5][0] == pytest.approx(BLEED + 100e-9, rel=1e-6)


def test_releasing_takes_current_into_a_low_node_but_not_into_level_nodes(tmp_path):
    levels = np.round(np.arange(0.70, 0.8001, 0.01), 4)
    rows = [(venvp, venvp, venvn, 0.5e-6 if venvn - venvp > 0.05 else -BLEED, -BLEED)
            for venvn in levels for venvp in levels]
    write_table(tmp_path / "release.txt", "v-sweep venvp venvn sinkp sinkn", *np.array(rows).T)
    _, table_p, _ = model_bench.releasing(tmp_path)
    assert table_p[0][10] == pytest.approx(-0.5e-6)
    rows = [(venvp, venvp, venvn, -BLEED if venvp < 0.75 else 0.0, -BLEED) for venvn in levels for venvp in levels]
    write_table(tmp_path / "release.txt", "v-sweep venvp venvn sinkp sinkn", *np.array(rows).T)
    with pytest.raises(MeasureError):
        model_bench.releasing(tmp_path)


def test_releasing_with_a_missing_point_fails(tmp_path):
    write_release(tmp_path, np.round(np.arange(0.70, 0.8001, 0.01), 4), skip=True)
    with pytest.raises(MeasureError):
        model_bench.releasing(tmp_path)


def write_pairs(folder, skip=False):
    grid = np.round(np.arange(-0.2, 0.3001, 0.05), 4)
    rows = [(error_p, error_p, error_n, -GM * error_p - 2 * GM * error_n) for error_n in grid for error_p in grid
            if not (skip and error_p == grid[1] and error_n == grid[3])]
    write_table(folder / "pairs.txt", "v-sweep error_p error_n source", *np.array(rows).T)
    return grid


def test_pair_table_known_answer_keeps_the_axes(tmp_path):
    grid = write_pairs(tmp_path)
    errors, current = model_bench.pair_table(tmp_path)
    assert errors == pytest.approx(grid)
    # rows are VENVP, columns VENVN
    assert current[0][10] == pytest.approx(GM * 0.2 - 2 * GM * 0.3)
    assert current[10][0] == pytest.approx(-GM * 0.3 + 2 * GM * 0.2)


def test_pair_table_with_a_missing_point_fails(tmp_path):
    write_pairs(tmp_path, skip=True)
    with pytest.raises(MeasureError):
        model_bench.pair_table(tmp_path)
    with pytest.raises(MeasureError):
        model_bench.pair_table(tmp_path / "missing")


def test_hold_capacitance_adds_the_loop_filter_input_and_the_wire(tmp_path):
    write_table(tmp_path / "hold_p.txt", "frequency chold", [200e3], [1.5e-12])
    write_table(tmp_path / "input_p.txt", "frequency cin", [200e3], [0.3e-12])
    assert model_bench.hold_capacitance(tmp_path, "p") == pytest.approx(1.8e-12 + model_bench.WIRE_VENV)
    with pytest.raises(MeasureError):
        model_bench.hold_capacitance(tmp_path, "n")
    write_table(tmp_path / "hold_n.txt", "frequency chold", [200e3], [1.5e-12])
    write_table(tmp_path / "input_n.txt", "frequency cin", [200e3], [-0.3e-12])
    with pytest.raises(MeasureError):
        model_bench.hold_capacitance(tmp_path, "n")


def test_transfer_known_answer(tmp_path):
    vin = np.arange(-0.3, 0.3001, 0.005)
    levels = [0.0, 0.6, 1.2]
    rows = []
    for level in levels:
        for value in vin:
            rows.append((value, level, value, 0.8 * np.tanh((1 + 10 * level) * value / 0.8) + 1e-3))
    rows = np.array(rows)
    write_table(tmp_path / "transfer.txt", "v-sweep vc_v vin vout", *rows.T)
    vc, inputs, table, limit = model_bench.transfer(tmp_path)
    assert vc == pytest.approx(levels)
    assert inputs[0] == 0.0 and inputs[-1] == pytest.approx(0.3)
    # the output offset cancels between the polarities
    assert table[2][20] == pytest.approx(0.8 * np.tanh(13 * 0.1 / 0.8), rel=1e-6)
    assert limit == pytest.approx(0.8 * np.tanh(13 * 0.3 / 0.8) - 1e-3, rel=1e-6)


# loop filter dynamics from the block testbenches

WANTED = {"loop_zero_time": 53e-9, "loop_zero_square": -1.8e-15, "loop_resonance_hz": 1.2e6, "loop_damping": 0.46}


def write_ac(folder, dynamics, gm=GM):
    frequency = np.geomspace(1e3, 1e8, 51)
    current = -gm * model.loop_filter_shape(frequency, dynamics)
    write_table(folder / "step_ac.txt", "frequency source source", frequency, current.real, current.imag)


def test_small_signal_fit_recovers_its_own_times(tmp_path):
    # times off the fitting grid, found by its refinement
    write_ac(tmp_path, WANTED)
    fit, rms = model_bench.small_signal(tmp_path)
    for name, value in WANTED.items():
        assert fit[name] == pytest.approx(value, rel=0.02), name
    assert rms < 0.01


def test_small_signal_fit_of_a_single_pole():
    frequency = np.geomspace(20e3, 5e6, 30)
    fit, rms = model_bench.fit_shape(frequency, 1 / (1 + 2j * np.pi * frequency * 300e-9))
    shape = model.loop_filter_shape(frequency, fit)
    assert np.max(np.abs(shape * (1 + 2j * np.pi * frequency * 300e-9) - 1)) < 0.01


def test_small_signal_fit_refuses_a_rising_current(tmp_path):
    frequency = np.geomspace(1e3, 1e8, 51)
    write_table(tmp_path / "step_ac.txt", "frequency source source", frequency, np.full(51, 1e-5), np.zeros(51))
    with pytest.raises(MeasureError):
        model_bench.small_signal(tmp_path)


def test_step_response_follows_the_record(tmp_path):
    t1, t2 = 410e-9, 53e-9
    parameters = hand_set(**real_poles(t1, t2))
    time = np.arange(0.0, 5e-6 + 1e-12, 5e-9)
    error = np.where(time >= 1e-6 - 1e-12, 0.1, 0.0)
    write_table(tmp_path / "step.txt", "time error source", time, error, -GM * error)
    grid, errors, current, record = model_bench.step_response(tmp_path, parameters)
    assert record[-1] == pytest.approx(-GM * 0.1) and errors[-1] == pytest.approx(0.1)
    age = np.maximum(grid - 1e-6, 0.0)
    share = 1 - (t1 * np.exp(-age / t1) - t2 * np.exp(-age / t2)) / (t1 - t2)
    assert current == pytest.approx(-GM * 0.1 * share, abs=1e-3 * GM * 0.1)


@pytest.mark.parametrize("first, second", [(2.0, 0.5), (0.5, 2.0)])
def test_step_charges_by_step_in_either_order(first, second):
    grid = np.arange(0.0, 10e-6, 10e-9)
    errors = np.where((grid > 1e-6) & (grid < 2e-6), 0.25, np.where((grid > 5e-6) & (grid < 6e-6), -0.04, 0.0))
    record = -GM * errors
    current = np.where(grid < 4e-6, first, second) * record
    assert model_bench.step_charges(grid, errors, current, record) == pytest.approx([first, second], rel=1e-6)


def test_step_charges_need_a_step():
    grid = np.arange(0.0, 10e-6, 10e-9)
    with pytest.raises(MeasureError):
        model_bench.step_charges(grid, np.zeros(grid.size), np.zeros(grid.size), np.zeros(grid.size))


def test_large_signal_fit_recovers_its_own_limit_and_lag(tmp_path):
    limit, lag = float(model_bench.FAST_LIMITS[4]), float(model_bench.ADAPT_TIMES[6])
    parameters = hand_set(loop_fast_limit=limit, loop_adapt_time=lag, loop_resonance_hz=2e6, loop_damping=0.5)
    time = np.arange(0.0, 8e-6, 10e-9)
    error = np.where((time > 1e-6) & (time < 4e-6), 0.15, np.where(time > 5e-6, -0.04, 0.0))
    loop = model.LoopFilter(parameters, 0.0, model_bench.STEP_VC)
    current = []
    for value in error:
        current.append(loop.current())
        loop.advance(value, model_bench.STEP_VC, 10e-9)
    write_table(tmp_path / "step.txt", "time error source", time, error, current)
    fit = model_bench.large_signal(tmp_path, replace(parameters, loop_fast_limit=1.0))
    assert fit == pytest.approx((limit, lag), rel=1e-6)
    # a record that follows the table at once needs no limit
    write_table(tmp_path / "step.txt", "time error source", time, error, -GM * error)
    assert model_bench.large_signal(tmp_path, hand_set())[0] == model_bench.FAST_OFF


def test_split_shift_known_answer_and_sign(tmp_path):
    parameters = hand_set()
    error = np.arange(-6e-3, 6.001e-3, 0.25e-3)
    for shift in (0.5e-3, -0.5e-3):
        write_table(tmp_path / "split.txt", "v-sweep split error source", error, np.full(error.size, 20e-3), error,
                    -GM * (error - shift))
        assert model_bench.split_shift(tmp_path, parameters) == pytest.approx(shift, abs=1e-6)


def test_split_shift_refuses_the_wrong_split(tmp_path):
    error = np.arange(-6e-3, 6.001e-3, 0.25e-3)
    write_table(tmp_path / "split.txt", "v-sweep split error source", error, np.zeros(error.size), error, -GM * error)
    with pytest.raises(MeasureError):
        model_bench.split_shift(tmp_path, hand_set())


def test_agc_loop_known_crossover():
    # crossover Gm A d(ln G)/dVC / (2 pi C): 40 uS, 50 mV of peak, 38 dB over 1.2 V (3.65 /V)
    # and about 7.1 pF on VC put it at 164 kHz
    parameters = calibrated(hand_set(gm=40e-6))
    figures = model_bench.agc_loop(parameters)
    capacitance = model.vc_capacitance(parameters, figures["agc_fastest_vc"])
    expected = 40e-6 * 0.05 * 38 / 1.2 / 8.686 / (2 * math.pi * capacitance)
    assert figures["agc_crossover_khz"] * 1e3 == pytest.approx(expected, rel=0.15)
    # half a period of delay on a pure integrator costs about 30 deg at this crossover
    assert 50 < figures["agc_pm_deg"] < 75
