"""Loop gain from Tian probes and from the AGC loop's envelope response."""

import numpy as np

from ravagc.measure import tone_phasor
from ravagc.waves import MeasureError


def tian_loop_gain(vx, vy, iprobe, iinject):
    """Return ratio T of a loop broken by a Tian probe.

    x is the driving side of the break and y the driven side. The probe is a
    voltage source from x to y with a current source injecting into y. Run 1
    injects the voltage only and gives the node voltages vx and vy; run 2
    injects the current iinject only and gives iprobe, the current through the
    voltage source from x to y. For a differential probe pass the difference
    of the two lines. T is positive at low frequency for negative feedback.
    """
    vx, vy, iprobe = (np.asarray(array, dtype=complex) for array in (vx, vy, iprobe))
    if not (vx.shape == vy.shape == iprobe.shape):
        raise MeasureError("probe vectors differ in length")
    if np.any(vy == 0):
        raise MeasureError("driven-side voltage is zero: the probe is not in the loop")
    voltage_ratio = -vx / vy
    into_driver = -iprobe
    into_load = iinject + iprobe
    if np.any(into_load == 0):
        raise MeasureError("no injected current reaches the driven side")
    current_ratio = into_driver / into_load
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain):
    """Lowest phase margin in degrees over the unity-gain crossings of a return ratio.

    The phase is unwrapped from the lowest frequency, where it must start near
    0 deg (negative feedback). A loop with no crossing raises MeasureError.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 3 or frequency.shape != loop_gain.shape:
        raise MeasureError("loop gain needs three points or more")
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 150:
        raise MeasureError(f"loop phase at {frequency[0]:.3g} Hz is {phase[0]:.0f} deg: not negative feedback")
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain at {frequency[0]:.3g} Hz is {magnitude[0]:.3g}, below unity")
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise MeasureError("loop gain does not cross unity in the band simulated")
    margins = []
    for index in crossings:
        log_f = np.log10(frequency[index:index + 2])
        log_m = np.log10(magnitude[index:index + 2])
        share = (0 - log_m[0]) / (log_m[1] - log_m[0])
        margins.append(180.0 + phase[index] + share * (phase[index + 1] - phase[index]))
    return float(min(margins))


def envelope_loop_gain(times, input_envelope, output_envelope, tones):
    """AGC return ratio at each modulation tone from sampled envelopes.

    The closed loop passes a log-amplitude modulation of the input to the
    output as E = 1/(1 + T); E is the ratio of the output's relative
    modulation phasor to the input's at each tone.
    """
    times = np.asarray(times, dtype=float)
    result = []
    for tone in tones:
        input_dc, input_ac = tone_phasor(times, input_envelope, tone)
        output_dc, output_ac = tone_phasor(times, output_envelope, tone)
        if input_dc <= 0 or output_dc <= 0:
            raise MeasureError(f"tone {tone:.4g} Hz: no envelope")
        if abs(input_ac) < 1e-6 * input_dc or abs(output_ac) < 1e-9 * output_dc:
            raise MeasureError(f"tone {tone:.4g} Hz: no modulation to measure")
        ratio = (output_ac / output_dc) / (input_ac / input_dc)
        result.append(1.0 / ratio - 1.0)
    return np.array(result)


def crossover_margin(tones, loop_gain):
    """Phase margin at the unity crossing of |T| found between measured tones.

    |T| is interpolated on log axes between the two tones that bracket unity;
    a crossing outside the tones is not extrapolated and raises MeasureError.
    """
    tones = np.asarray(tones, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    order = np.argsort(tones)
    tones, loop_gain = tones[order], loop_gain[order]
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    for index in range(len(tones) - 1):
        if magnitude[index] > 1 >= magnitude[index + 1]:
            log_f = np.log10(tones[index:index + 2])
            log_m = np.log10(magnitude[index:index + 2])
            share = -log_m[0] / (log_m[1] - log_m[0])
            crossing = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
            margin = 180.0 + phase[index] + share * (phase[index + 1] - phase[index])
            return float(crossing), float(margin)
    raise MeasureError(f"|T| = {np.round(magnitude, 3).tolist()} does not cross unity between the tones")
