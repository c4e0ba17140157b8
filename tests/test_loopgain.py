import numpy as np
import pytest

from ravagc.loopgain import crossover_margin, envelope_loop_gain, phase_margin, tian_loop_gain
from ravagc.waves import MeasureError


def probe_runs(gain, r_out, r_in):
    """Both Tian runs, solved by hand, for a source -gain*v_y behind r_out driving r_in."""
    # Run 1: v_y = v_x - 1 through the probe; the loop current is v_y / r_in.
    # v_x = -gain v_y - r_out v_y / r_in, so v_y (1 + gain + r_out / r_in) = -1.
    vy = -1.0 / (1 + gain + r_out / r_in)
    vx = vy + 1.0
    # Run 2: 1 A into the joined node: v (1/r_in + (1 + gain)/r_out) = 1.
    v = 1.0 / (1 / r_in + (1 + gain) / r_out)
    into_driver = v * (1 + gain) / r_out
    return vx, vy, -into_driver


@pytest.mark.parametrize("gain, r_out, r_in", [(10, 1e3, 1e3), (100, 5e3, 1e3), (3, 1.0, 1e6)])
def test_tian_known_return_ratio(gain, r_out, r_in):
    vx, vy, iprobe = probe_runs(gain, r_out, r_in)
    loop = tian_loop_gain([vx], [vy], [iprobe], 1.0)
    assert loop[0].real == pytest.approx(gain * r_in / (r_in + r_out), rel=1e-9)
    assert abs(loop[0].imag) < 1e-12


def test_tian_positive_feedback_has_negative_sign():
    vx, vy, iprobe = probe_runs(-0.5, 1e3, 1e3)
    assert tian_loop_gain([vx], [vy], [iprobe], 1.0)[0].real == pytest.approx(-0.25)


def test_tian_mismatched_lengths_fail():
    with pytest.raises(MeasureError):
        tian_loop_gain([1, 2], [1], [1, 2], 1.0)


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_two_pole():
    frequency = np.logspace(0, 9, 2000)
    loop = two_pole(frequency, 1000, 1e3, 1e6)
    # Unity near 0.786 MHz: margin = 180 - atan(f/1e3) - atan(f/1e6).
    crossing = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / 1e6))
    assert phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)
    assert 50 < expected < 54


def crossing_pair(first_margin, second_margin):
    """A return ratio that crosses unity downward twice, with the margins given."""
    frequency = np.array([1.0, 10.0, 20.0, 30.0, 40.0, 50.0])
    magnitude = np.array([10.0, 2.0, 0.5, 2.0, 0.5, 0.1])
    phase = np.array([0.0, first_margin - 180, first_margin - 180, second_margin - 180,
                      second_margin - 180, -200.0])
    return frequency, magnitude * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_the_worst_crossing():
    assert phase_margin(*crossing_pair(40, 70)) == pytest.approx(40)
    assert phase_margin(*crossing_pair(70, 40)) == pytest.approx(40)


def test_phase_margin_positive_feedback_fails():
    frequency = np.logspace(0, 9, 200)
    with pytest.raises(MeasureError):
        phase_margin(frequency, -two_pole(frequency, 1000, 1e3, 1e6))


def test_phase_margin_no_crossing_fails():
    frequency = np.logspace(0, 3, 200)
    with pytest.raises(MeasureError):
        phase_margin(frequency, two_pole(frequency, 1000, 1e3, 1e6))


def agc_record(loop_function, tones, depth=0.05, duration=200e-6, sample=1e-6):
    """Envelopes of a loop with return ratio loop_function driven by tones of log modulation."""
    times = np.arange(0, duration, sample)
    log_in = sum(depth * np.cos(2 * np.pi * tone * times + index) for index, tone in enumerate(tones))
    log_out = np.zeros_like(times)
    for index, tone in enumerate(tones):
        sensitivity = 1 / (1 + loop_function(tone))
        log_out += depth * abs(sensitivity) * np.cos(2 * np.pi * tone * times + index + np.angle(sensitivity))
    return times, 0.1 * np.exp(log_in), 0.2 * np.exp(log_out)


def test_envelope_loop_gain_known_integrator():
    def loop(frequency):
        return 150e3 / (1j * frequency) / (1 + 1j * frequency / 400e3)
    tones = [60e3, 120e3, 250e3]
    times, envelope_in, envelope_out = agc_record(loop, tones, depth=0.01)
    measured = envelope_loop_gain(times, envelope_in, envelope_out, tones)
    for tone, value in zip(tones, measured):
        assert abs(value) == pytest.approx(abs(loop(tone)), rel=0.03)
        assert np.angle(value) == pytest.approx(np.angle(loop(tone)), abs=0.03)
    crossing, margin = crossover_margin(tones, measured)
    exact_margin = 180 - 90 - np.degrees(np.arctan(crossing / 400e3))
    assert margin == pytest.approx(exact_margin, abs=3)
    assert 120e3 < crossing < 160e3


def test_crossover_order_does_not_matter():
    tones = np.array([60e3, 120e3, 250e3])
    loop = 150e3 / (1j * tones)
    forward = crossover_margin(tones, loop)
    backward = crossover_margin(tones[::-1], loop[::-1])
    assert forward == pytest.approx(backward)


def test_crossover_outside_tones_fails():
    tones = np.array([60e3, 120e3, 250e3])
    with pytest.raises(MeasureError):
        crossover_margin(tones, 30e3 / (1j * tones))


def test_envelope_without_modulation_fails():
    times = np.arange(0, 100e-6, 1e-6)
    flat = np.full_like(times, 0.1)
    with pytest.raises(MeasureError):
        envelope_loop_gain(times, flat, flat, [50e3])
