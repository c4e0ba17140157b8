import numpy as np
import pytest

from ravagc import post
from ravagc.waves import MeasureError

F = 1e6


def write_wave(path, time, **columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def staircase(levels_vpp, edges_us, step=2e-9):
    stop = edges_us[-1] * 1e-6
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    amplitude = np.zeros_like(time)
    for level, start, end in zip(levels_vpp, edges_us[:-1], edges_us[1:]):
        amplitude[(time >= start * 1e-6) & (time <= end * 1e-6)] = level
    return time, amplitude / 2 * np.sin(2 * np.pi * F * time)


def test_function_known_level(tmp_path):
    time, vout = staircase([0.4], [0, 10])
    write_wave(tmp_path / "out.txt", time, vout=vout)
    assert post.function(tmp_path)["out_db"] == pytest.approx(6.0206, abs=0.01)


def test_function_not_settled_fails(tmp_path):
    time = np.linspace(0, 10e-6, 5001)
    vout = (0.1 + 0.02 * time / 1e-6) * np.sin(2 * np.pi * F * time)
    write_wave(tmp_path / "out.txt", time, vout=vout)
    with pytest.raises(MeasureError):
        post.function(tmp_path)


@pytest.mark.parametrize("levels", [[0.19, 0.2, 0.21, 0.22, 0.25], [0.25, 0.22, 0.21, 0.2, 0.19]])
def test_regulation_picks_low_and_high_in_either_order(tmp_path, levels):
    time, vout = staircase(levels, post.REGULATION_STEPS_US)
    write_wave(tmp_path / "out.txt", time, vout=vout)
    figures = post.regulation(tmp_path)
    assert figures["low_db"] == pytest.approx(20 * np.log10(0.19 / 0.2), abs=0.01)
    assert figures["high_db"] == pytest.approx(20 * np.log10(0.25 / 0.2), abs=0.01)


def test_regulation_short_record_fails(tmp_path):
    time, vout = staircase([0.2] * 4, post.REGULATION_STEPS_US[:5])
    write_wave(tmp_path / "out.txt", time, vout=vout)
    with pytest.raises(MeasureError):
        post.regulation(tmp_path)


def test_slope_ratio_known_curve():
    # Two straight segments: 20 dB/V up to 0.6 V, then 40 dB/V; the span lies across both.
    vforce = np.linspace(0, 1.2, 49)
    gain = np.where(vforce < 0.6, -10 + 20 * vforce, 2 + 40 * (vforce - 0.6))
    ratio, fastest_vc, _ = post.slope_ratio(vforce, gain)
    assert ratio == pytest.approx(2.0, rel=1e-6)
    assert fastest_vc > 0.6


def test_slope_ratio_short_span_fails():
    vforce = np.linspace(0, 1.2, 49)
    with pytest.raises(MeasureError):
        post.slope_ratio(vforce, 5 + 5 * vforce)


def write_ac(path, frequency, **vectors):
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    columns = [frequency]
    for value in vectors.values():
        columns += [np.real(value), np.imag(value)]
    rows = np.column_stack(columns)
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in rows]) + "\n")


def one_pole_channel(frequency, gain, low, high):
    s = 1j * frequency
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


def test_bandwidth_and_flatness(tmp_path):
    frequency = np.logspace(3, np.log10(500e6), 400)
    write_ac(tmp_path / "ac.txt", frequency, vout=one_pole_channel(frequency, 17, 70e3, 20e6))
    assert post.bandwidth(tmp_path)["f3db_mhz"] == pytest.approx(20.0, rel=0.03)
    figures = post.flatness(tmp_path)
    assert figures["corner_khz"] == pytest.approx(70.0, rel=0.03)
    droop = 20 * np.log10(abs(one_pole_channel(2e6, 17, 70e3, 20e6) / one_pole_channel(312.5e3, 17, 70e3, 20e6)))
    assert figures["droop_db"] == pytest.approx(droop, abs=0.01)
    assert figures["droop_db"] > 0


def test_bandwidth_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.bandwidth(tmp_path)


def tian_files(folder, name, frequency, gain, r_out=1e3, r_in=1e3):
    """Probe tables of a loop whose driver is -gain(f) v_y behind r_out into r_in."""
    vy = -1.0 / (1 + gain + r_out / r_in)
    vx = vy + 1.0
    node = 1.0 / (1 / r_in + (1 + gain) / r_out)
    iprobe = -node * (1 + gain) / r_out
    write_ac(folder / f"{name}_v.txt", frequency, vx=vx, vy=vy)
    write_ac(folder / f"{name}_i.txt", frequency, ip=iprobe)


def write_stable_loops(folder, frequency, poles):
    s = 1j * frequency
    for name, second_pole in [("servo", 2e6), ("servo_cm", 5e6), ("vga1_cm", 8e6), ("vga2_cm", 3e6)]:
        tian_files(folder, name, frequency, 2000 / ((1 + s / 1e3) * (1 + s / second_pole)))
    for side, side_poles in poles.items():
        for load, second_pole in zip(["0", "0.3u", "1u", "2u", "4u"], side_poles):
            tian_files(folder, f"det_{side}_{load}", frequency,
                       2000 / ((1 + s / 1e3) * (1 + s / second_pole)))


@pytest.mark.parametrize("worst_side", ["p", "n"])
def test_stability_picks_the_worst_detector_follower_and_load(tmp_path, worst_side):
    frequency = np.logspace(0, 9, 900)
    other = "n" if worst_side == "p" else "p"
    write_stable_loops(tmp_path, frequency, {worst_side: [9e6, 4e6, 1e6, 3e6, 8e6],
                                             other: [9e6, 8e6, 2e6, 5e6, 7e6]})
    figures = post.stability(tmp_path)
    # T = 2000 * 0.5 with unequal poles: the 1 MHz second pole gives the lowest margin.
    assert figures["detector_pm_deg"] < figures["vga1_cmfb_pm_deg"]
    assert figures["detector_pm_deg"] == pytest.approx(post.loop_margin(tmp_path, f"det_{worst_side}_1u"))
    assert figures[f"detector_{other}_pm_deg"] == pytest.approx(post.loop_margin(tmp_path, f"det_{other}_1u"))
    assert figures[f"detector_{other}_pm_deg"] > figures["detector_pm_deg"] + 5


def test_stability_missing_detector_step_fails(tmp_path):
    frequency = np.logspace(0, 9, 200)
    s = 1j * frequency
    for name in ["servo", "servo_cm", "vga1_cm", "vga2_cm", "det_p_0", "det_p_0.3u", "det_p_1u",
                 "det_p_2u", "det_p_4u", "det_n_0", "det_n_0.3u", "det_n_1u", "det_n_2u"]:
        tian_files(tmp_path, name, frequency, 2000 / ((1 + s / 1e3) * (1 + s / 1e6)))
    with pytest.raises(MeasureError):
        post.stability(tmp_path)
