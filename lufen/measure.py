"""Figures of the lufen-charge benches, computed from the waveforms and spectra the decks write."""

import math
from dataclasses import dataclass

import numpy as np

ELECTRON_CHARGE = 1.602176634e-19


class MeasureError(ValueError):
    """A waveform or spectrum that cannot give the figure asked for."""


@dataclass
class Pulse:
    baseline: float
    extreme: float
    amplitude: float
    peaking: float


def _series(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{name}: abscissa and values differ in shape")
    if x.size < 3:
        raise MeasureError(f"{name}: fewer than three points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: values that are not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: abscissa does not increase")
    return x, y


def _window(t, start, stop, name):
    inside = (t >= start) & (t <= stop)
    if t[0] > start or t[-1] < stop or np.count_nonzero(inside) < 3:
        raise MeasureError(f"{name}: waveform does not cover {start:g} s to {stop:g} s")
    return inside


def pulse(t, v, t_event, polarity, settle=0.5e-6, span=2.5e-6):
    """Baseline, extreme and amplitude of an event's pulse, and its peaking time from t_event.

    polarity is +1 for a pulse that rises from the baseline and -1 for one that falls. The baseline
    is the mean over `settle` before the event; the pulse is searched for over `span` after it, about
    twice the longest peaking time that the specification allows.
    """
    if polarity not in (1, -1):
        raise MeasureError("polarity must be +1 or -1")
    t, v = _series(t, v, "pulse")
    before = _window(t, t_event - settle, t_event, "pulse baseline")
    after = _window(t, t_event, t_event + span, "pulse")
    baseline = float(np.mean(v[before]))

    deviation = polarity * (v[after] - baseline)
    index = int(np.argmax(deviation))
    amplitude = float(deviation[index])
    if amplitude <= 0:
        raise MeasureError("pulse: no excursion in the expected direction")
    times = t[after]
    if index == deviation.size - 1:
        raise MeasureError("pulse: still moving at the end of the window")
    return Pulse(baseline, float(v[after][index]), amplitude, float(times[index] - t_event))


def decay_step(t, v, t_event, start=0.3e-6, stop=2e-6, settle=0.5e-6):
    """Height of a step that decays exponentially, extrapolated back to t_event from a fit of its
    logarithm between start and stop after the event; returns (height, time constant).

    Reading the step this way leaves out what settles within `start` (slewing, overshoot). Where
    the decay is not a single exponential (the CSA behind the distributed Rf line), the height is
    not Q/Cf, but two events read the same way still compare their charge gains.
    """
    t, v = _series(t, v, "step")
    before = _window(t, t_event - settle, t_event, "step baseline")
    inside = _window(t, t_event + start, t_event + stop, "step")
    excess = v[inside] - np.mean(v[before])
    if np.any(excess <= 0):
        raise MeasureError("step: the waveform is not above its baseline over the fit")
    slope, intercept = np.polyfit(t[inside] - t_event, np.log(excess), 1)
    if slope >= 0:
        raise MeasureError("step: the waveform does not decay")
    return float(math.exp(intercept)), float(-1.0 / slope)


def best_fit_inl(charges, amplitudes):
    """Largest distance from the least-squares line, in percent of the fitted amplitude at the
    largest charge."""
    q = np.asarray(charges, dtype=float)
    a = np.asarray(amplitudes, dtype=float)
    if q.ndim != 1 or q.shape != a.shape or q.size < 3:
        raise MeasureError("inl: needs three or more events, each with a charge and an amplitude")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(a))):
        raise MeasureError("inl: values that are not finite")
    if np.unique(q).size != q.size:
        raise MeasureError("inl: a charge appears twice")

    slope, offset = np.polyfit(q, a, 1)
    full_scale = slope * q.max() + offset
    if full_scale <= 0:
        raise MeasureError("inl: fitted full-scale amplitude is not positive")
    worst = np.max(np.abs(a - (slope * q + offset)))
    return float(100.0 * worst / full_scale)


def residue_pct(t, v, t_event, baseline, amplitude, start=12e-6, stop=60e-6):
    """Largest deviation from the baseline between start and stop after the event, either sign,
    in percent of the pulse amplitude."""
    t, v = _series(t, v, "residue")
    if amplitude <= 0:
        raise MeasureError("residue: amplitude must be positive")
    inside = _window(t, t_event + start, t_event + stop, "residue")
    return float(100.0 * np.max(np.abs(v[inside] - baseline)) / amplitude)


def step_response(t, v, t_step, settle=0.5e-6, span=8e-6):
    """Largest deviation from the level before t_step, either sign, over span after it, as
    (deviation, time). The level is the mean over settle before the step."""
    t, v = _series(t, v, "step")
    before = _window(t, t_step - settle, t_step, "step baseline")
    after = _window(t, t_step, t_step + span, "step")
    deviation = v[after] - float(np.mean(v[before]))
    index = int(np.argmax(np.abs(deviation)))
    return float(deviation[index]), float(t[after][index])


def rms_from_density(frequency, density):
    """Root of the integral of a noise density squared (V/rtHz) over frequency, trapezoidal."""
    f, d = _series(frequency, density, "noise")
    if f[0] <= 0 or np.any(d < 0):
        raise MeasureError("noise: frequencies must be positive and densities not negative")
    return float(math.sqrt(np.trapezoid(d * d, f)))


def enc_electrons(frequency, density, gain_v_per_c):
    """Equivalent noise charge: output rms noise over the charge gain, in electrons."""
    if not gain_v_per_c > 0:
        raise MeasureError("enc: the charge gain must be positive")
    return rms_from_density(frequency, density) / gain_v_per_c / ELECTRON_CHARGE


def loop_gain(v_driver, v_load, i_probe):
    """Loop gain from a double injection at one break point.

    The probe is a 0 V source from the driver side to the load side (v_load - v_driver = injected
    voltage) and a current source into the driver side. v_driver and v_load come from the run with
    1 V injected; i_probe is the current through the voltage source, from load to driver side, in
    the run with 1 A injected.
    """
    v_driver = np.asarray(v_driver, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if np.any(v_load == 0) or np.any(i_probe == 0):
        raise MeasureError("loop gain: a probe reading is zero")
    voltage_ratio = -v_driver / v_load
    current_ratio = -(1 + i_probe) / i_probe
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of a loop gain that starts above one
    with negative feedback (phase near zero at the lowest frequency)."""
    f, g = _series(frequency, gain, "phase margin")
    magnitude = np.abs(g)
    phase = np.unwrap(np.angle(g))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError("phase margin: the loop is not negative feedback at the lowest frequency")
    if magnitude[0] <= 1:
        raise MeasureError("phase margin: loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("phase margin: loop gain never falls below one")

    k = int(below[0])
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = y0 / (y0 - y1)
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    crossing = math.exp(x0 + share * (x1 - x0))
    # a sharp resonance can leave the unwrapped phase a whole turn off
    margin = (180.0 + math.degrees(crossing_phase) + 180.0) % 360.0 - 180.0
    return float(margin), crossing


def gain_db_at(frequency, gain, at):
    """Magnitude of a gain in dB at one frequency, interpolated on log axes."""
    f, g = _series(frequency, gain, "gain")
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"gain: {at:g} Hz is outside the sweep")
    magnitude = np.abs(g)
    if np.any(magnitude == 0):
        raise MeasureError("gain: a zero magnitude")
    return float(20 * np.interp(math.log(at), np.log(f), np.log10(magnitude)))


def average(t, values, start, stop):
    """Time average of a waveform between start and stop, trapezoidal."""
    t, values = _series(t, values, "average")
    _window(t, start, stop, "average")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, values)], values[inside], [np.interp(stop, t, values)]))
    return float(np.trapezoid(samples, times) / (stop - start))


def _step_levels(t, v, before, after, label, top_label):
    """Mean level of a rising step over the window `after` and before it over `before`."""
    baseline = float(np.mean(v[_window(t, *before, f"{label} baseline")]))
    top = float(np.mean(v[_window(t, *after, top_label)]))
    if top - baseline <= 0:
        raise MeasureError(f"{label}: the step does not rise")
    return baseline, top


def flat_top(t, v, t_event, start=50e-9, stop=100e-9, settle=0.3e-6):
    """Mean height of a step over start to stop after the event, against the level before it."""
    t, v = _series(t, v, "flat top")
    baseline, top = _step_levels(t, v, (t_event - settle, t_event), (t_event + start, t_event + stop),
                                 "flat top", "flat top")
    return top - baseline


def step_overshoot(t, v, start, end, settle=0.3e-6, top=(50e-9, 100e-9)):
    """Overshoot of a rising step in percent of the step, and the step, for an event from start to end.

    The baseline is the mean over `settle` before start and the flat top the mean over `top` after
    end. The peak is the largest value from start to the end of the flat top, so a step that droops
    without ringing reads a small positive share.
    """
    t, v = _series(t, v, "overshoot")
    baseline, level = _step_levels(t, v, (start - settle, start), (end + top[0], end + top[1]),
                                   "overshoot", "overshoot flat top")
    step = level - baseline
    peak = float(np.max(v[(t >= start) & (t <= end + top[1])]))
    return 100.0 * (peak - level) / step, step


def drift(t, v, start, stop):
    """Change of a waveform across a window, from the least-squares line through it."""
    t, v = _series(t, v, "drift")
    inside = _window(t, start, stop, "drift")
    slope, _ = np.polyfit(t[inside], v[inside], 1)
    return float(slope * (stop - start))


def settling_time(t, v, final, tolerance):
    """Last time at which a waveform is more than tolerance away from final, interpolated between
    the samples around it. A waveform still outside at its end, or never outside, fails."""
    t, v = _series(t, v, "settling")
    if not tolerance > 0:
        raise MeasureError("settling: the tolerance must be positive")
    distance = np.abs(v - final)
    outside = np.nonzero(distance > tolerance)[0]
    if outside.size == 0:
        raise MeasureError("settling: the waveform never leaves the band")
    k = int(outside[-1])
    if k == t.size - 1:
        raise MeasureError("settling: the waveform is outside the band at its end")
    share = (distance[k] - tolerance) / (distance[k] - distance[k + 1])
    return float(t[k] + share * (t[k + 1] - t[k]))


def low_frequency_ratio(frequency, ratio, at, spread=0.01):
    """Signed ratio of an ac response at a frequency low enough to stand for DC.

    Every point of the sweep up to `at` must agree with the reading there, and its imaginary part
    must be small, both within `spread` of its magnitude; otherwise the response is not flat yet and
    the reading fails.
    """
    f, r = _series(frequency, np.asarray(ratio, dtype=complex), "low-frequency ratio")
    below = f <= at * (1 + 1e-9)
    if np.count_nonzero(below) < 2 or not np.isclose(f[below][-1], at, rtol=1e-6):
        raise MeasureError(f"low-frequency ratio: the sweep needs {at:g} Hz and a point below it")
    value = r[below][-1]
    if value == 0 or max(np.max(np.abs(r[below] - value)), abs(value.imag)) > spread * abs(value):
        raise MeasureError(f"low-frequency ratio: the response is not flat up to {at:g} Hz")
    return float(value.real)
