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
HOLD = 2e-12
CHARGE_MAX = 4e-6
SINK_IDLE = 0.7e-6
SINK_SPAN = 0.6e-6
ARM_TRIP = 20e-3
ARM_CHARGE = 0.2e-6
ARM_DISCHARGE = 0.05e-6
ARM_CAPACITANCE = 60e-15


def hand_set(**changes):
    """A channel with round numbers: 38 dB of gain spread evenly over VC, a stiff detector and an
    ideal integrator whose balance is the given loop filter offset."""
    vc = np.linspace(0.0, 1.2, 41)
    cell = 10 ** ((-4 + 19 * vc / 1.2) / 20)
    overdrive = np.arange(-20e-3, 60.001e-3, 0.25e-3)
    charge = np.clip(overdrive * 0.01, 0.0, CHARGE_MAX)
    release_venv = np.arange(0.70, 1.0001, 1e-3)
    release = np.where(release_venv > 0.82, FAST, BLEED)
    errors = np.concatenate([np.arange(-150e-3, -6e-3, 5e-3), np.arange(-6e-3, 6.001e-3, 0.25e-3),
                             np.arange(10e-3, 150.001e-3, 5e-3)])
    offset = changes.pop("loop_offset", 0.0)
    current = [list(-10e-6 * (errors - offset)) for _ in vc]
    inputs = np.arange(0.0, 0.3001, 0.002)
    sink_error = np.arange(-0.15, 0.15001, 1e-3)
    parameters = Parameters(
        corner="hand", vdd=1.2, vref=0.8, vcm=0.75, input_loss=1.0, vc_grid=list(vc),
        cell1_gain=list(cell), cell2_gain=list(cell), cascade_pole_hz=1e12, output_limit=0.8,
        output_cm_offset=0.0, transfer_vc=[0.0, 1.2], transfer_input=list(inputs),
        transfer_output=[list(10 * inputs), list(10 * inputs)], hold_capacitance=HOLD, charge_overdrive=list(overdrive),
        charge_current=list(charge), release_venv=list(release_venv), release_current=list(release),
        detector_error=0.0, detector_peak=0.05, charge_shift_envelope=0.0, charge_shift_waveform=0.0,
        loop_vc=list(vc), loop_error=list(errors), loop_current=current, loop_capacitance=6e-12,
        sink_error=list(sink_error), sink_current=list(SINK_IDLE + SINK_SPAN * np.tanh(sink_error / 0.03)),
        input_time=1e-9, mirror_time=1e-9, mirror_slew=100.0, sink_charge=20e-15, sink_lead_time=20e-9,
        sink_lag_time=100e-9, sink_knee=5.0, sink_swing=4.0, arm_voltage=[0.0, 1.2], arm_error=list(sink_error),
        arm_current=[list(np.where(sink_error > ARM_TRIP, ARM_CHARGE, -ARM_DISCHARGE))] * 2,
        arm_capacitance=ARM_CAPACITANCE, arm_level=[0.0, 0.5, 0.6, 1.2], arm_gate=[0.0, 0.0, 1.0, 1.0],
        hold_vc=[0.0, 0.3, 0.4, 1.2], hold_current=[6e-6, 3e-6, 0.0, 0.0],
        gate_vc=[0.3, 1.0], gate_capacitance=[0.5e-12, 2e-12], wire_capacitance=0.1e-12,
        r_int=700e3, c_int=5e-12, servo_weight=1e-9, output_offset=0.0, input_noise=8e-9)
    return replace(parameters, **changes)


# settled amplitude

def test_settle_known_answer():
    # VENV = VREF at balance and the stiff detector adds almost no error: 4 (VREF - VCM)
    assert model.settle(hand_set(), 0.08) == pytest.approx(0.2, rel=5e-3)
    assert model.settle(hand_set(), 0.02) == pytest.approx(0.2, rel=5e-3)


def test_settle_catches_factor_and_sign():
    assert model.settle(hand_set(vcm=0.70), 0.08) == pytest.approx(0.4, rel=2e-3)
    assert model.settle(hand_set(loop_offset=5e-3), 0.08) == pytest.approx(0.22, rel=3e-3)
    assert model.settle(hand_set(loop_offset=-5e-3), 0.08) == pytest.approx(0.18, rel=3e-3)


def test_settle_control_voltage():
    # 200 mVpp from 80 mVpp needs 7.96 dB, at (7.96 + 8) / 38 of 1.2 V
    expected = (20 * math.log10(2.5) + 8) / 38 * 1.2
    assert model.settle_vc(hand_set(), 0.08) == pytest.approx(expected, abs=2e-3)


def test_detector_error_lowers_the_hold_node():
    parameters = hand_set(charge_current=list(np.clip(np.arange(-20e-3, 60.001e-3, 0.25e-3) * 1e-4, 0, None)))
    venv = model.settled_venv(parameters, 0.05)
    error = parameters.vcm + 0.05 - venv
    assert 0 < error < 0.05
    # a larger error needs a larger output for the same VENV
    assert model.settle(parameters, 0.08) > 0.2


def test_measured_error_is_reproduced():
    parameters = hand_set(charge_current=list(np.clip(np.arange(-20e-3, 60.001e-3, 0.25e-3) * 1e-4, 0, None)))
    shift = model.envelope_shift(parameters, 0.05, 4.5e-3)
    shifted = replace(parameters, charge_shift_envelope=shift)
    assert parameters.vcm + 0.05 - model.settled_venv(shifted, 0.05) == pytest.approx(4.5e-3, abs=1e-5)


# detector slopes in the waveform model

def test_detector_charges_at_its_set_rate():
    times = np.arange(0.0, 40e-9, 1e-9)
    vin = np.full(times.size, 0.5)
    model.run_waveform(hand_set(), times, vin, vc_start=0.0, venv_start=0.60)
    venv = model.run_waveform.last["venv"]
    rate = (venv[-1] - venv[0]) / (times[-1] - times[0])
    assert rate == pytest.approx((CHARGE_MAX - BLEED) / HOLD, rel=0.02)


def test_detector_bleeds_and_discharges_at_its_set_rates():
    times = np.arange(0.0, 2e-6, 10e-9)
    vin = np.zeros(times.size)
    model.run_waveform(hand_set(), times, vin, vc_start=0.5, venv_start=0.81)
    venv = model.run_waveform.last["venv"]
    assert (venv[-1] - venv[0]) / (times[-1] - times[0]) == pytest.approx(-BLEED / HOLD, rel=0.01)

    times = np.arange(0.0, 100e-9, 10e-9)
    model.run_waveform(hand_set(), times, np.zeros(times.size), vc_start=0.5, venv_start=0.95)
    venv = model.run_waveform.last["venv"]
    assert (venv[-1] - venv[0]) / (times[-1] - times[0]) == pytest.approx(-FAST / HOLD, rel=0.01)


# loop filter

def test_loop_filter_sign():
    parameters = hand_set()
    assert model.loop_filter_current(parameters, 10e-3, 0.6) == pytest.approx(-0.1e-6)
    assert model.loop_filter_current(parameters, -10e-3, 0.6) == pytest.approx(0.1e-6)


@pytest.mark.parametrize("start", [0.0, 1.2])
def test_loop_integrates_towards_the_settled_gain(start):
    parameters = hand_set()
    times = np.linspace(0.0, 60e-6, 601)
    output = model.run_envelope(parameters, times, np.full(times.size, 0.08), vc_start=start)
    vc = model.run_envelope.last["vc"]
    target = model.settle_vc(parameters, 0.08)
    assert (vc[20] - vc[0]) * (target - start) > 0
    assert vc[-1] == pytest.approx(target, abs=2e-3)
    assert output[-1] == pytest.approx(model.settle(parameters, 0.08), rel=2e-3)


def test_waveform_settles_where_the_envelope_does():
    # A large C_loop keeps the VC ripple from favouring one polarity's peaks. The waveform
    # detector's shift is calibrated on the envelope detector's error, as the bench does.
    parameters = hand_set(loop_capacitance=100e-12)
    error = parameters.vcm + 0.05 - model.settled_venv(parameters, 0.05)
    parameters.charge_shift_waveform = model.waveform_shift(parameters, 0.05, error)
    times = np.arange(0.0, 40e-6, 10e-9)
    vc = model.settle_vc(parameters, 0.08)
    out = model.run_waveform(parameters, times, 0.04 * np.sin(2 * np.pi * 1e6 * times), vc_start=vc)
    last = times >= times[-1] - 2e-6
    assert out[last].max() - out[last].min() == pytest.approx(model.settle(parameters, 0.08), rel=0.01)


def test_loop_filter_matches_its_table_at_rest():
    parameters = hand_set()
    loop = model.LoopFilter(parameters, 2e-3)
    for _ in range(100):
        loop.advance(2e-3, 100e-9)
    assert loop.current(0.8) == pytest.approx(model.loop_filter_current(parameters, 2e-3, 0.8), abs=1e-12)


def test_arm_node_charges_and_releases_at_its_set_rates():
    # 0.2 uA into 60 fF reaches 0.6 V in 0.18 us; 50 nA takes it back down in 0.72 us
    loop = model.LoopFilter(hand_set(), 0.0)
    step = 10e-9
    rise = 0
    while loop.arm < 0.6:
        loop.advance(0.2, step)
        rise += 1
    assert rise * step == pytest.approx(0.6 * ARM_CAPACITANCE / ARM_CHARGE, abs=step)
    fall = 0
    while loop.arm > 0.0:
        loop.advance(0.0, step)
        fall += 1
    assert fall * step == pytest.approx(0.6 * ARM_CAPACITANCE / ARM_DISCHARGE, abs=step)


def test_armed_hold_sources_into_vc_below_the_floor_only():
    parameters = hand_set()
    loop = model.LoopFilter(parameters, 0.0)
    rest = model.loop_filter_current(parameters, 0.0, 0.3)
    assert loop.current(0.3) == pytest.approx(rest, abs=1e-12)
    loop.arm = 1.2
    assert loop.current(0.3) - rest == pytest.approx(3e-6, rel=1e-6)
    assert loop.current(0.8) == pytest.approx(model.loop_filter_current(parameters, 0.0, 0.8), abs=1e-12)


def test_arm_node_stops_where_its_trip_point_meets_the_error():
    # the trip point rises from 0 to 40 mV over the arm levels, so 10 mV holds the arm at 0.3 V
    error = np.arange(-0.15, 0.15001, 1e-3)
    rows = [list(1e-6 * (error - trip)) for trip in (0.0, 0.04)]
    loop = model.LoopFilter(hand_set(arm_current=rows), 0.0)
    for _ in range(400):
        loop.advance(10e-3, 100e-9)
    assert loop.arm == pytest.approx(0.3, abs=1e-3)


def test_sink_mirror_overshoots_after_a_rise_and_dips_after_a_fall():
    parameters = hand_set(sink_charge=20e-15, sink_lead_time=100e-9, sink_lag_time=1e-6)
    loop = model.LoopFilter(parameters, 0.0)
    excess = []
    for n in range(300):
        error = 0.1 if n < 50 else 0.0
        excess.append(model.loop_filter_current(parameters, error, 0.8) - loop.current(0.8))
        loop.advance(error, 10e-9)
    excess = np.array(excess)
    # more sink than the DC table while the error is high, less once it has fallen
    assert excess[10:50].max() > 0.5e-6
    assert excess[60:200].min() < -0.1e-6
    assert abs(excess[-1]) < 0.1 * abs(excess).max()


def test_sink_mirror_slews_and_saturates():
    # 0.6 uA of step at 1 uA/us takes 0.6 us; the gate difference stops at the swing
    parameters = hand_set(mirror_slew=1.0, sink_charge=20e-15, sink_lead_time=100e-9, sink_lag_time=1e-6,
                          sink_knee=0.2, sink_swing=1.0)
    loop = model.LoopFilter(parameters, 0.0)
    mirrored = []
    for _ in range(100):
        loop.advance(0.15, 10e-9)
        mirrored.append(loop.mirrored)
        assert loop.difference <= 1.0
    assert mirrored[29] - SINK_IDLE == pytest.approx(0.3e-6, rel=0.02)
    assert loop.difference == pytest.approx(1.0)


def test_small_signal_response_known_answer():
    # with the sink mirror's poles far out, the current is the table's slope behind the input pole
    parameters = hand_set(input_time=1e-6, mirror_time=1e-12, sink_charge=1e-18, sink_lead_time=1e-12,
                          sink_lag_time=1e-12)
    response = model.loop_filter_response(parameters, np.array([1.0, 1 / (2 * math.pi * 1e-6)]), 0.6)
    assert response[0].real == pytest.approx(-10e-6, rel=1e-4)
    assert abs(response[1]) == pytest.approx(10e-6 / math.sqrt(2), rel=1e-3)
    assert np.angle(-response[1], deg=True) == pytest.approx(-45, abs=0.1)


def test_small_signal_response_of_the_sink_path():
    # well above a slow mirror's pole the sink's DC slope (0.6 uA over 30 mV, the tanh at zero) is
    # no longer taken off the source side: -10 + 20 uA/V
    parameters = hand_set(mirror_time=1e-6)
    response = model.loop_filter_response(parameters, np.array([1e7]), 0.6)
    slope = SINK_SPAN / 0.03
    assert response[0].real == pytest.approx(-10e-6 + slope, rel=0.03)


def test_boost_slews_vc_at_its_current_over_the_capacitance():
    # a 4 uA boost beyond 20 mV of error on the hand table, at VC = 0.9 V
    parameters = hand_set()
    table = np.array(parameters.loop_current)
    errors = np.array(parameters.loop_error)
    table[:, errors > 20e-3] -= 4e-6
    parameters = replace(parameters, loop_current=table.tolist())
    loop = model.LoopFilter(parameters, 0.05)
    capacitance = model.vc_capacitance(parameters, 0.9)
    assert loop.current(0.9) / capacitance == pytest.approx(-(0.5e-6 + 4e-6) / capacitance, rel=1e-6)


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


def test_loop_filter_gain_known_answer():
    vc = np.linspace(0.0, 1.2, 41)
    errors = np.arange(-6e-3, 6.001e-3, 0.25e-3)
    # output conductance: the balance falls by 1 mV for each volt of VC, a DC gain of 60 dB
    table = [list(-10e-6 * (errors + (level - 0.6) / 1000)) for level in vc]
    parameters = hand_set(loop_vc=list(vc), loop_error=list(errors), loop_current=table)
    assert model.loop_filter_balance(parameters, 0.9) == pytest.approx(-0.3e-3, abs=1e-6)
    assert model.loop_filter_gain_db(parameters, 0.6) == pytest.approx(60.0, abs=0.05)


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
    out = model.run_waveform(parameters, times, np.full(times.size, 5e-3), vc_start=0.6, venv_start=0.7)
    assert out[-1] == pytest.approx(1e-3, abs=0.1e-3)


def test_mode_table_is_the_shared_one():
    from ravagc import modes
    assert model.MODE_TABLE is modes.MODE_TABLE
    assert model.MODE_TABLE[1]["s2"] == 1 and model.MODE_TABLE[0]["en"] == 1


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
    lambda data: data.pop("hold_capacitance"),
    lambda data: data.update(vref=float("nan")),
    lambda data: data.update(vref="0.8"),
    lambda data: data.update(vc_grid=list(reversed(data["vc_grid"]))),
    lambda data: data.update(cell1_gain=data["cell1_gain"][:-1]),
    lambda data: data.update(loop_current=data["loop_current"][:-1]),
    lambda data: data.update(extra=1.0),
    lambda data: data.update(transfer_output=data["transfer_output"][:1]),
    lambda data: data.update(sink_charge=-1e-15),
    lambda data: data.update(arm_gate=data["arm_gate"][:-1]),
    lambda data: data.update(hold_current="none"),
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


def write_track(path, venv_drift=0.0, peak=0.05, venv=0.796):
    time = np.arange(3e-6, 8e-6 + 1e-12, 5e-9)
    vcm = 0.75
    inp = vcm + peak * np.sin(2 * np.pi * 1e6 * time)
    inn = vcm - peak * np.sin(2 * np.pi * 1e6 * time)
    hold = venv + venv_drift * (time - time[0]) / (time[-1] - time[0])
    rows = np.column_stack([time, inp, inn, hold, np.full(time.size, 0.797), np.full(time.size, vcm)])
    np.savetxt(path, rows, header="time inp inn venv vref vcm", comments=" ")


def test_tracking_known_error(tmp_path):
    write_track(tmp_path / "track.txt")
    vref, vcm, peak, error, common = model_bench.tracking(tmp_path)
    assert vref == pytest.approx(0.797)
    assert peak == pytest.approx(0.05, rel=1e-4)
    # VENV 4 mV under the 0.80 V peak
    assert error == pytest.approx(4e-3, abs=1e-5)


def test_tracking_above_the_peak_reads_negative(tmp_path):
    write_track(tmp_path / "track.txt", venv=0.803)
    assert model_bench.tracking(tmp_path)[3] == pytest.approx(-3e-3, abs=1e-5)


def test_tracking_still_moving_fails(tmp_path):
    write_track(tmp_path / "track.txt", venv_drift=5e-3)
    with pytest.raises(MeasureError):
        model_bench.tracking(tmp_path)


def test_charging_without_current_fails(tmp_path):
    overdrive = np.arange(-20e-3, 60.001e-3, 0.25e-3)
    np.savetxt(tmp_path / "charge.txt", np.column_stack([overdrive, overdrive, np.full(overdrive.size, -4e-8)]),
               header="v-sweep overdrive sink", comments=" ")
    with pytest.raises(MeasureError):
        model_bench.charging(tmp_path)


def test_charging_known_answer(tmp_path):
    overdrive = np.arange(-20e-3, 60.001e-3, 0.25e-3)
    sink = -4e-8 + np.clip(overdrive, 0, None) * 50e-6
    np.savetxt(tmp_path / "charge.txt", np.column_stack([overdrive, overdrive, sink]),
               header="v-sweep overdrive sink", comments=" ")
    x, charge = model_bench.charging(tmp_path)
    assert charge[-1] == pytest.approx(60e-3 * 50e-6, rel=1e-3)
    assert charge[0] == 0.0


def test_test_mode_holds_vforce_and_routes_the_hold_node():
    parameters = hand_set()
    times = np.linspace(0.0, 20e-6, 201)
    output = model.run_envelope(parameters, times, np.full(times.size, 0.08), test=1, vforce=0.9)
    trace = model.run_envelope.last
    assert np.all(trace["vc"] == 0.9)
    assert np.array_equal(trace["atest"], trace["venv"])
    assert output[-1] == pytest.approx(0.08 * model.channel_gain(parameters, 0.9), rel=1e-9)
    model.run_envelope(parameters, times, np.full(times.size, 0.08))
    assert np.all(np.isnan(model.run_envelope.last["atest"]))


# loop filter dynamics from the block testbenches

def write_table(path, header, *columns):
    np.savetxt(path, np.column_stack(columns), header=header, comments=" ")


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


def test_floor_hold_known_answer(tmp_path):
    vc = np.linspace(0.0, 1.2, 41)
    off = 1e-7 * (0.8 - vc)
    on = off + np.clip(20e-6 * (0.67 - vc), 0.0, 7e-6)
    write_table(tmp_path / "hold_off.txt", "v-sweep vc_v source", vc, vc, off)
    write_table(tmp_path / "hold_on.txt", "v-sweep vc_v source", vc, vc, on)
    arm = np.arange(0.0, 1.2001, 0.01)
    write_table(tmp_path / "hold_gate.txt", "v-sweep arm source", arm, arm, 5e-6 * np.clip((arm - 0.5) / 0.2, 0, 1))
    levels, hold, arm_level, share = model_bench.floor_hold(tmp_path)
    assert np.interp(0.57, levels, hold) == pytest.approx(2e-6, rel=1e-3)
    assert np.interp(0.8, levels, hold) == 0.0
    assert np.interp(0.6, arm_level, share) == pytest.approx(0.5, abs=1e-6)
    assert share[-1] == 1.0


def write_arm_table(path, trips):
    levels = np.linspace(0.0, 1.2, len(trips))
    error = np.arange(-0.15, 0.15001, 2e-3)
    rows = np.array([(level, value, 1e-6 * (value - trip)) for level, trip in zip(levels, trips) for value in error])
    write_table(path, "v-sweep arm_v error arm_source", rows[:, 1], *rows.T)


def test_arm_table_known_answer(tmp_path):
    write_arm_table(tmp_path / "arm_table.txt", [0.0, 0.01, 0.02])
    levels, errors, current = model_bench.arm_table(tmp_path)
    assert levels == pytest.approx([0.0, 0.6, 1.2])
    assert np.interp(0.03, errors, current[2]) == pytest.approx(10e-9, rel=1e-6)
    assert np.interp(0.0, errors, current[1]) == pytest.approx(-10e-9, rel=1e-6)


def test_arm_that_never_trips_fails(tmp_path):
    write_arm_table(tmp_path / "arm_table.txt", [0.2, 0.2, 0.2])
    with pytest.raises(MeasureError):
        model_bench.arm_table(tmp_path)
    write_arm_table(tmp_path / "arm_table.txt", [0.0, 0.01])
    with pytest.raises(MeasureError):
        model_bench.arm_table(tmp_path)


def test_small_signal_fit_recovers_its_own_parameters(tmp_path):
    # an AC table made by the model's own response with parameters on the fitting grid
    parameters = hand_set(sink_lag_time=1e-6)
    wanted = {"input_time": float(np.geomspace(5e-9, 1e-6, 12)[6]),
              "mirror_time": float(np.geomspace(5e-9, 2e-6, 14)[4]),
              "sink_charge": float(np.geomspace(3e-15, 3e-12, 16)[4]),
              "sink_lead_time": float(np.geomspace(20e-9, 2e-6, 14)[5]),
              "sink_lag_time": float(np.geomspace(30e-9, 30e-6, 16)[9])}
    frequency = np.geomspace(1e3, 1e8, 51)
    current = model.loop_filter_response(parameters, frequency, model_bench.STEP_VC, wanted)
    write_table(tmp_path / "sink_ac.txt", "frequency source source", frequency, current.real, current.imag)
    fit = model_bench.small_signal(tmp_path, parameters)
    for name, value in wanted.items():
        assert fit[name] == pytest.approx(value, rel=1e-6), name


def test_small_signal_fit_refuses_a_rising_current(tmp_path):
    frequency = np.geomspace(1e3, 1e8, 51)
    write_table(tmp_path / "sink_ac.txt", "frequency source source", frequency, np.full(51, 1e-5), np.zeros(51))
    with pytest.raises(MeasureError):
        model_bench.small_signal(tmp_path, hand_set())


def test_large_signal_fit_recovers_its_own_parameters(tmp_path):
    # a record made by the model's own mirror with parameters on the fitting grid
    parameters = hand_set(input_time=50e-9, mirror_time=20e-9, sink_charge=10e-15, sink_lead_time=50e-9,
                          sink_lag_time=1e-6, mirror_slew=float(np.geomspace(0.3, 30, 14)[4]),
                          sink_knee=float(np.geomspace(0.02, 5, 16)[6]), sink_swing=float(np.geomspace(0.3, 4, 14)[8]))
    time = np.arange(0.0, 6e-6, model.SINK_STEP)
    error = np.where((time > 1e-6) & (time < 1.4e-6), 0.2, np.where(time > 3e-6, 0.02, 0.0))
    loop = model.LoopFilter(parameters, 0.0)
    sink = []
    for value in error:
        sink.append(loop.diode * math.exp(loop.difference))
        loop.advance(value, model.SINK_STEP)
    write_table(tmp_path / "sink_step.txt", "time error sink source", time, error, sink, np.zeros(time.size))
    fit = model_bench.large_signal(tmp_path, parameters)
    assert fit["mirror_slew"] == pytest.approx(parameters.mirror_slew, rel=1e-6)
    assert fit["sink_knee"] == pytest.approx(parameters.sink_knee, rel=1e-6)
    assert fit["sink_swing"] == pytest.approx(parameters.sink_swing, rel=1e-6)
