import numpy as np
import pytest

from ravagc.measure import (db_re_reference, envelope, half_cycle_peaks, settled_pp, settling_time,
                            tone_phasor)
from ravagc.waves import MeasureError, read_table

F = 1e6


def sine(amplitude_pp, duration=20e-6, offset=0.013, step=2e-9, phase=0.3):
    time = np.arange(0, duration, step)
    return time, offset + amplitude_pp / 2 * np.sin(2 * np.pi * F * time + phase)


def test_settled_pp_known_sine():
    time, value = sine(0.2)
    assert settled_pp(time, value, F, cycles=5) == pytest.approx(0.2, rel=1e-3)


def test_settled_pp_catches_half_and_double():
    time, value = sine(0.1)
    assert settled_pp(time, value, F, cycles=5) == pytest.approx(0.1, rel=1e-3)
    time, value = sine(0.4)
    assert settled_pp(time, value, F, cycles=5) == pytest.approx(0.4, rel=1e-3)


def test_settled_pp_uneven_time_steps():
    rng = np.random.default_rng(5)
    time = np.sort(np.concatenate([[0.0], rng.uniform(0, 20e-6, 8000), [20e-6]]))
    time = np.unique(time)
    value = 0.15 * np.sin(2 * np.pi * F * time)
    assert settled_pp(time, value, F, cycles=8) == pytest.approx(0.3, rel=2e-3)


def test_db_reference_and_sign():
    assert db_re_reference(0.2) == pytest.approx(0.0)
    assert db_re_reference(0.4) == pytest.approx(6.0206, abs=1e-3)
    assert db_re_reference(0.1) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        db_re_reference(0.0)


def test_envelope_follows_a_step():
    time = np.linspace(0, 10e-6, 5001)
    amplitude = np.where(time < 5e-6, 0.1, 0.3)
    value = amplitude * np.sin(2 * np.pi * F * time)
    starts, pp = envelope(time, value, F, 0.0, 10e-6)
    assert len(starts) == 10
    assert pp[:5] == pytest.approx([0.2] * 5, rel=1e-3)
    assert pp[5:] == pytest.approx([0.6] * 5, rel=1e-3)


def settling_record(before, after_start, tau, step=4e-6, stop=30e-6):
    time = np.linspace(0, stop, int(round(stop / 2e-9)) + 1)
    after = 0.2 + (after_start - 0.2) * np.exp(-(time - step) / tau)
    amplitude = np.where(time < step, before, after)
    return time, amplitude / 2 * np.sin(2 * np.pi * F * time)


def test_settling_time_known_decay():
    # Envelope decays from 0.6 to 0.2 Vpp; 1.5 dB above 0.2 is 0.2378, reached at tau ln(0.4/0.0378).
    tau = 2e-6
    time, value = settling_record(0.2, 0.6, tau)
    expected = tau * np.log(0.4 / (0.2 * 10 ** (1.5 / 20) - 0.2))
    measured = settling_time(time, value, F, 4e-6, 30e-6)
    assert measured == pytest.approx(expected, abs=0.05e-6)


def test_settling_time_from_below():
    tau = 1e-6
    time, value = settling_record(0.2, 0.02, tau)
    expected = tau * np.log(0.18 / (0.2 - 0.2 / 10 ** (1.5 / 20)))
    assert settling_time(time, value, F, 4e-6, 30e-6) == pytest.approx(expected, abs=0.05e-6)


def db_ramp_record(entry, start_db, step=5e-6, stop=40e-6, offset=0.004, phase=1.1):
    """Envelope moving linearly in dB from start_db at the step to the 1.5 dB band edge at step + entry."""
    time = np.linspace(0, stop, int(round(stop / 2e-9)) + 1)
    edge = np.copysign(1.5, start_db)
    share = np.clip((time - step) / entry, 0.0, None)
    level = start_db + (edge - start_db) * share
    level = np.where(start_db > 0, np.clip(level, 0.0, None), np.clip(level, None, 0.0))
    level = np.where(time < step, 0.0, level)
    amplitude = 0.2 * 10 ** (level / 20)
    return time, offset + amplitude / 2 * np.sin(2 * np.pi * F * time + phase)


@pytest.mark.parametrize("start_db", [6.0, -6.0])
def test_settling_time_between_cycles(start_db):
    # Enters the band at 10.4 us, where a whole-cycle reading gives 10.0 or 11.0.
    time, value = db_ramp_record(10.4e-6, start_db)
    measured = settling_time(time, value, F, 5e-6, 40e-6)
    assert 10.3e-6 <= measured <= 10.5e-6


def test_settling_time_entry_moves_with_the_envelope():
    early = settling_time(*db_ramp_record(5.2e-6, 6.0), F, 5e-6, 40e-6)
    late = settling_time(*db_ramp_record(7.7e-6, 6.0), F, 5e-6, 40e-6)
    assert early == pytest.approx(5.2e-6, abs=0.1e-6)
    assert late == pytest.approx(7.7e-6, abs=0.1e-6)


def test_half_cycle_peaks_two_per_cycle():
    time, value = sine(0.2, duration=20e-6, offset=0.01)
    times, pp = half_cycle_peaks(time, value, F, 2e-6, 12e-6)
    assert len(times) in (19, 20)
    assert np.diff(times) == pytest.approx(0.5e-6, rel=1e-3)
    assert pp == pytest.approx(0.2, rel=1e-3)


def test_half_cycle_peaks_outside_record_fails():
    time, value = sine(0.2, duration=10e-6)
    with pytest.raises(MeasureError):
        half_cycle_peaks(time, value, F, 5e-6, 12e-6)


def test_settling_time_never_settles():
    time, value = settling_record(0.2, 0.6, 50e-6)
    with pytest.raises(MeasureError):
        settling_time(time, value, F, 4e-6, 30e-6)


def test_tone_phasor_amplitude_and_phase():
    time = np.arange(0, 100e-6, 1e-6)
    value = 2.0 + 0.5 * np.cos(2 * np.pi * 30e3 * time - 0.7)
    dc, phasor = tone_phasor(time, value, 30e3)
    assert dc == pytest.approx(2.0, abs=1e-9)
    assert abs(phasor) == pytest.approx(0.5, rel=1e-9)
    assert np.angle(phasor) == pytest.approx(-0.7, abs=1e-9)


def test_short_record_fails():
    time, value = sine(0.2, duration=3e-6)
    with pytest.raises(MeasureError):
        settled_pp(time, value, F, cycles=5)


def test_garbled_waveform_fails():
    time, value = sine(0.2)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        settled_pp(time, value, F, cycles=5)
    with pytest.raises(MeasureError):
        settled_pp(time[::-1], value, F, cycles=5)


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out)\n 0 1\n 1e-9 2\n")
    table = read_table(path, ["time", "v(out)"])
    assert table["v(out)"].tolist() == [1.0, 2.0]


@pytest.mark.parametrize("text", ["", " time v(out)\n", " time v(out)\n 0 1\n 1e-9\n",
                                  " time v(out)\n 0 nan\n", " time v(out)\n 0 x\n", " time v(in)\n 0 1\n"])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v(out)"])


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", ["time"])
