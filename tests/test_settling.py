import numpy as np
import pytest

from ravagc import overload, settling
from ravagc.waves import MeasureError


def write_gain_table(path, levels, gains_db, drop_one=False):
    lines = ["vc_v vin vout"]
    for level, gain_db in zip(levels, gains_db):
        gain = 10 ** (gain_db / 20)
        rows = [(-1e-3, -1e-3 * gain + 0.01), (1e-3, 1e-3 * gain + 0.01)]
        if drop_one and level == levels[3]:
            rows = rows[:1]
        for vin, vout in rows:
            lines.append(f"{level:.6e} {vin:.6e} {vout:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_gain_table_reads_the_gain_at_each_level(tmp_path):
    levels = np.linspace(0.3, 1.2, 12)
    gains = 40 * (levels - 0.7)
    write_gain_table(tmp_path / "gain_table.txt", levels, gains)
    vc, gain_db = settling.gain_table(tmp_path)
    assert np.allclose(vc, levels)
    assert np.allclose(gain_db, gains, atol=1e-6)


def test_gain_table_with_a_missing_input_fails(tmp_path):
    levels = np.linspace(0.3, 1.2, 12)
    write_gain_table(tmp_path / "gain_table.txt", levels, 40 * (levels - 0.7), drop_one=True)
    with pytest.raises(MeasureError, match="2 expected"):
        settling.gain_table(tmp_path)


def test_gain_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        settling.gain_table(tmp_path)


def test_vc_for_gain_interpolates_in_db():
    vc = np.array([0.6, 0.7, 0.8, 0.9])
    gain = np.array([-8.0, -4.0, 6.0, 16.0])
    # 0 dB lies 40% of the way from -4 dB at 0.7 V to 6 dB at 0.8 V
    assert settling.vc_for_gain(vc, gain, 0.0) == pytest.approx(0.74)
    assert settling.vc_for_gain(vc, gain, 16.0) == pytest.approx(0.9)


@pytest.mark.parametrize("target", [20.0, -9.0])
def test_vc_for_gain_outside_the_table_fails(target):
    vc = np.array([0.6, 0.7, 0.8, 0.9])
    gain = np.array([-8.0, -4.0, 6.0, 16.0])
    with pytest.raises(MeasureError):
        settling.vc_for_gain(vc, gain, target)


def test_vc_for_gain_on_a_garbled_table_fails():
    with pytest.raises(MeasureError):
        settling.vc_for_gain([0.6, 0.6, 0.8], [-8.0, -4.0, 6.0], 0.0)


def test_settled_start_passes_a_steady_sine_and_fails_a_drift():
    time = np.linspace(0, settling.RELEASE, 4001)
    steady = 0.002 + 0.05 * np.sin(2 * np.pi * 1e6 * time)
    settling.check_settled_start(time, steady, "steady")
    drifting = steady + 40e-3 * time / settling.RELEASE
    with pytest.raises(MeasureError, match="not settled"):
        settling.check_settled_start(time, drifting, "drifting")


def test_floor_drift_reads_the_change_over_the_check_window():
    time = np.linspace(0, 40e-6, 4001)
    vc = 0.7 - 2e3 * np.minimum(time, 30e-6)     # falls 2 mV/us until 30 us, then holds
    assert overload.floor_drift(time, vc, 36e-6) == pytest.approx(0.0, abs=1e-9)
    assert overload.floor_drift(time, vc, 30e-6) == pytest.approx(-6e-3, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_of_each_kind_in_either_order(order):
    results = [(20, 200, 3.25, -0.40, 0.93, 0.1), (200, 20, 6.5, 0.10, 0.74, 0.7),
               (32, 320, 4.75, 0.55, 0.87, 0.2), (320, 32, 5.5, -0.20, 0.68, 0.05)][::order]
    figures = settling.summarize(results)
    assert figures["up_us"] == 4.75
    assert figures["down_us"] == 6.5
    assert figures["level_db"] == 0.55
    assert figures["step_200_20_us"] == 6.5
    assert figures["level_32_db"] == -0.20
    assert figures["tail_swing_db"] == 0.7


def test_summary_keeps_the_sign_of_the_worst_level():
    figures = settling.summarize([(320, 32, 5.0, -0.9, 0.68, 0.1), (20, 200, 3.0, 0.3, 0.93, 0.1)])
    assert figures["level_db"] == -0.9
    assert "up_us" in figures and "down_us" in figures


def test_summary_of_nothing_fails():
    with pytest.raises(MeasureError):
        settling.summarize([])


def test_tail_swing_sees_a_cycle_and_not_a_steady_output():
    time = np.linspace(0, 21e-6, 42001)
    carrier = np.sin(2 * np.pi * 1e6 * time)
    steady = 0.1 * carrier
    assert settling.tail_swing_db(time, steady, 21e-6) == pytest.approx(0.0, abs=0.02)
    # envelope cycling between -9 and -1 dB of 200 mVpp with a 3.5 us period
    level_db = -5 + 4 * np.sin(2 * np.pi * time / 3.5e-6)
    cycling = 0.1 * 10 ** (level_db / 20) * carrier
    assert settling.tail_swing_db(time, cycling, 21e-6) > 6
