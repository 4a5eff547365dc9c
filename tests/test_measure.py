import math

import numpy as np
import pytest

from lufen import measure
from lufen.measure import MeasureError


def cr_rc(t, t_event, tau, height, baseline, polarity):
    """CR-RC response to a charge step: height * (x/tau) e^(1 - x/tau), peak at tau."""
    x = np.clip(t - t_event, 0, None)
    return baseline + polarity * height * (x / tau) * np.exp(1 - x / tau)


# pulse

@pytest.mark.parametrize("polarity", [1, -1])
def test_pulse_of_cr_rc_gives_height_and_tau(polarity):
    t = np.linspace(0, 10e-6, 20001)
    v = cr_rc(t, 2e-6, 0.9e-6, 0.054, 0.7, polarity)
    found = measure.pulse(t, v, 2e-6, polarity)
    assert found.baseline == pytest.approx(0.7, abs=1e-9)
    assert found.amplitude == pytest.approx(0.054, rel=1e-4)
    assert found.peaking == pytest.approx(0.9e-6, abs=1e-9)
    assert found.extreme == pytest.approx(0.7 + polarity * 0.054, rel=1e-4)


def test_pulse_of_the_wrong_sign_fails():
    t = np.linspace(0, 10e-6, 20001)
    v = cr_rc(t, 2e-6, 0.9e-6, 0.054, 0.7, +1)
    with pytest.raises(MeasureError, match="expected direction"):
        measure.pulse(t, v, 2e-6, -1)


def test_pulse_still_moving_at_window_end_fails():
    t = np.linspace(0, 10e-6, 20001)
    v = 0.5 - 0.01 * np.clip(t - 2e-6, 0, None) / 1e-6
    with pytest.raises(MeasureError, match="end of the window"):
        measure.pulse(t, v, 2e-6, -1)


def test_pulse_peaking_past_its_window_fails():
    # a pulse that peaks 3 us after the event is still rising where the 2.5 us search ends
    t = np.linspace(0, 10e-6, 20001)
    v = cr_rc(t, 2e-6, 3e-6, 0.054, 0.7, -1)
    with pytest.raises(MeasureError, match="end of the window"):
        measure.pulse(t, v, 2e-6, -1)


def test_pulse_needs_the_whole_search_window():
    t = np.linspace(0, 4.4e-6, 8801)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.pulse(t, cr_rc(t, 2e-6, 0.9e-6, 0.054, 0.7, -1), 2e-6, -1)


def test_pulse_needs_the_baseline_window():
    t = np.linspace(1.9e-6, 10e-6, 2001)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.pulse(t, np.zeros_like(t), 2e-6, -1)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_pulse_rejects_values_that_are_not_finite(bad):
    t = np.linspace(0, 10e-6, 101)
    v = np.zeros_like(t)
    v[50] = bad
    with pytest.raises(MeasureError, match="not finite"):
        measure.pulse(t, v, 2e-6, -1)


# decaying step

def test_decay_step_reads_height_and_time_constant():
    t = np.linspace(0, 8e-6, 16001)
    v = 0.24 + 0.05 * (t > 2e-6) * np.exp(-np.clip(t - 2e-6, 0, None) / 4e-6)
    height, constant = measure.decay_step(t, v, 2e-6)
    assert height == pytest.approx(0.05, rel=1e-6)
    assert constant == pytest.approx(4e-6, rel=1e-6)


def test_decay_step_leaves_out_an_early_overshoot():
    t = np.linspace(0, 8e-6, 16001)
    x = np.clip(t - 2e-6, 0, None)
    v = 0.24 + (t > 2e-6) * (0.25 * np.exp(-x / 4e-6) + 0.0125 * np.exp(-x / 20e-9))
    height, _ = measure.decay_step(t, v, 2e-6)
    assert height == pytest.approx(0.25, rel=1e-6)


def test_decay_step_refuses_a_falling_step():
    t = np.linspace(0, 8e-6, 16001)
    v = 0.24 - 0.05 * (t > 2e-6) * np.exp(-np.clip(t - 2e-6, 0, None) / 4e-6)
    with pytest.raises(MeasureError, match="not above its baseline"):
        measure.decay_step(t, v, 2e-6)


def test_decay_step_refuses_a_rising_ramp():
    t = np.linspace(0, 8e-6, 16001)
    v = 0.24 + 0.01 * (t > 2e-6) * (1 + np.clip(t - 2e-6, 0, None) / 1e-6)
    with pytest.raises(MeasureError, match="does not decay"):
        measure.decay_step(t, v, 2e-6)


# integral non-linearity

def test_inl_of_one_raised_point():
    # A bump e at the middle of five equal steps: the fit rises by e/5 everywhere, so the
    # middle point stands 4e/5 above it, against a fitted full scale of 10 + e/5.
    charges = [1, 2, 3, 4, 5]
    amplitudes = [2.0, 4.0, 6.1, 8.0, 10.0]
    assert measure.best_fit_inl(charges, amplitudes) == pytest.approx(100 * 0.08 / 10.02, rel=1e-9)


def test_inl_of_a_straight_line_with_offset_is_zero():
    charges = np.array([0.5, 1, 2, 5, 10, 20, 30, 40, 50])
    assert measure.best_fit_inl(charges, 3e-3 + 5.4e-3 * charges) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("second, fourth, full_scale", [(0.02, -0.05, 9.98), (0.05, -0.02, 9.992)])
def test_inl_takes_the_largest_deviation_in_either_order(second, fourth, full_scale):
    # Deviations a at q = 2 and -b at q = 4 leave (7a + b)/10 and -(a + 7b)/10 after the fit,
    # so the worst is 0.037 whichever of the two is the larger.
    charges = [1, 2, 3, 4, 5]
    amplitudes = [2.0, 4.0 + second, 6.0, 8.0 + fourth, 10.0]
    assert measure.best_fit_inl(charges, amplitudes) == pytest.approx(100 * 0.037 / full_scale, rel=1e-9)


def test_inl_order_of_events_does_not_matter():
    charges = np.array([0.5, 1, 2, 5, 10, 20, 30, 40, 50])
    amplitudes = 5.4 * charges * (1 - 1e-4 * charges)
    shuffled = [4, 0, 8, 2, 6, 1, 7, 3, 5]
    assert measure.best_fit_inl(charges[shuffled], amplitudes[shuffled]) == pytest.approx(
        measure.best_fit_inl(charges, amplitudes), rel=1e-12)


@pytest.mark.parametrize("charges, amplitudes", [
    ([1, 2], [1, 2]),
    ([1, 2, 3], [1, 2]),
    ([1, 1, 2], [1, 1, 2]),
    ([1, 2, 3], [1, np.nan, 3]),
    ([1, 2, 3], [-1, -2, -3]),
])
def test_inl_rejects_unusable_events(charges, amplitudes):
    with pytest.raises(MeasureError):
        measure.best_fit_inl(charges, amplitudes)


# residue after an event

@pytest.mark.parametrize("sign", [1, -1])
def test_residue_reads_a_known_tail_of_either_sign(sign):
    t = np.linspace(0, 80e-6, 80001)
    v = 0.6 + sign * 0.002 * np.exp(-(t - 2e-6 - 12e-6) / 5e-6) * (t > 2e-6 + 12e-6)
    assert measure.residue_pct(t, v, 2e-6, 0.6, 0.27) == pytest.approx(100 * 0.002 / 0.27, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.003, -0.001), (-0.001, 0.003), (0.001, -0.003)])
def test_residue_takes_the_larger_excursion_in_either_order(first, second):
    t = np.linspace(0, 80e-6, 80001)
    v = np.full_like(t, 0.6)
    v[(t > 20e-6) & (t < 21e-6)] += first
    v[(t > 40e-6) & (t < 41e-6)] += second
    expected = 100 * max(abs(first), abs(second)) / 0.3
    assert measure.residue_pct(t, v, 2e-6, 0.6, 0.3) == pytest.approx(expected, rel=1e-9)


def test_residue_ignores_the_pulse_before_12_us():
    t = np.linspace(0, 80e-6, 80001)
    v = cr_rc(t, 2e-6, 0.9e-6, 0.27, 0.6, -1)
    tail = 100 * (12 / 0.9) * math.exp(1 - 12 / 0.9)
    assert measure.residue_pct(t, v, 2e-6, 0.6, 0.27) == pytest.approx(tail, rel=1e-3)


def test_residue_needs_60_us_after_the_event():
    t = np.linspace(0, 50e-6, 5001)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.residue_pct(t, np.zeros_like(t), 2e-6, 0, 0.3)


# noise

def test_rms_of_a_flat_density():
    f = np.linspace(1e3, 1e6, 1001)
    assert measure.rms_from_density(f, np.full_like(f, 10e-9)) == pytest.approx(
        10e-9 * math.sqrt(1e6 - 1e3), rel=1e-12)


def test_enc_of_a_known_spectrum():
    # 100 uV rms over 1 MHz behind a gain of 5 mV/fC is 20 aC, that is 124.8 electrons
    f = np.linspace(0, 1e6, 10001)[1:]
    density = np.full_like(f, 100e-6 / math.sqrt(f[-1] - f[0]))
    assert measure.enc_electrons(f, density, 5e12) == pytest.approx(
        100e-6 / 5e12 / 1.602176634e-19, rel=1e-9)
    assert measure.enc_electrons(f, density, 5e12) == pytest.approx(124.8, abs=0.1)


@pytest.mark.parametrize("gain", [0, -5e12, math.nan])
def test_enc_needs_a_positive_gain(gain):
    f = np.linspace(1, 10, 10)
    with pytest.raises(MeasureError):
        measure.enc_electrons(f, np.ones_like(f), gain)


def test_noise_rejects_negative_density():
    with pytest.raises(MeasureError):
        measure.rms_from_density([1, 2, 3], [1e-9, -1e-9, 1e-9])


# loop gain and phase margin

def probe_readings(loop, driver, load):
    """The double-injection readings of a single loop: a driver with open-circuit gain -a and
    impedance driver, into a load of impedance load (loop gain a * load / (load + driver))."""
    a = loop
    total = load * (1 + a) + driver
    v_driver = -(a * load + driver) / total
    v_load = load / total
    i_probe = -driver / total
    return v_driver, v_load, i_probe


def test_loop_gain_recovers_a_known_loop():
    f = np.logspace(2, 9, 141)
    s = 2j * np.pi * f
    a = 1e4 / (1 + s / (2 * np.pi * 1e3)) / (1 + s / (2 * np.pi * 50e6))
    driver = 5e3 / (1 + s * 5e3 * 1e-12)
    load = 1 / (s * 2e-12) + 1e3
    expected = a * load / (load + driver)
    assert np.allclose(measure.loop_gain(*probe_readings(a, driver, load)), expected, rtol=1e-9)


def test_phase_margin_of_two_poles():
    # T = T0 / ((1 + s/p1)(1 + s/p2)) with p2 at the unity crossing: margin 45 degrees
    f = np.logspace(0, 10, 2001)
    p2 = 10e6
    t0 = 1e5
    p1 = p2 * math.sqrt(2) / t0
    gain = t0 / (1 + 1j * f / p1) / (1 + 1j * f / p2)
    margin, crossing = measure.phase_margin(f, gain)
    assert margin == pytest.approx(45.0, abs=0.1)
    assert crossing == pytest.approx(p2, rel=1e-2)


def test_phase_margin_ignores_a_whole_turn_from_a_sharp_resonance():
    f = np.logspace(0, 9, 361)
    gain = 1e5 / ((1 + 1j * f / 141.421) * (1 + 1j * f / 10e6))
    # a resonance near 19 kHz lags 200 degrees in one step and recovers in two, which unwrapping
    # reads as a lead that leaves the phase a whole turn high
    lag = np.zeros_like(f)
    k = int(np.searchsorted(f, 19e3))
    lag[k], lag[k + 1] = 200.0, 100.0
    margin, crossing = measure.phase_margin(f, gain * np.exp(-1j * np.radians(lag)))
    assert margin == pytest.approx(45.0, abs=0.2)
    assert crossing == pytest.approx(10e6, rel=1e-2)


def test_phase_margin_of_one_pole_is_90():
    f = np.logspace(0, 10, 2001)
    margin, _ = measure.phase_margin(f, 1e4 / (1 + 1j * f / 1e3))
    assert margin == pytest.approx(90.0, abs=0.2)


def test_phase_margin_rejects_positive_feedback():
    f = np.logspace(0, 10, 2001)
    with pytest.raises(MeasureError, match="negative feedback"):
        measure.phase_margin(f, -1e4 / (1 + 1j * f / 1e3))


def test_phase_margin_needs_a_crossing():
    f = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(f, 1e4 / (1 + 1j * f / 1e9))


# averages

def test_average_of_a_ramp():
    t = np.linspace(0, 1e-3, 1001)
    assert measure.average(t, 1e-3 * t / 1e-3, 0.2e-3, 0.6e-3) == pytest.approx(0.4e-3, rel=1e-9)


def test_average_window_outside_the_run_fails():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.average(t, t, 0.5e-3, 2e-3)


# supply step

@pytest.mark.parametrize("sign", [1, -1])
def test_step_response_keeps_the_sign_and_time_of_the_largest_deviation(sign):
    t = np.linspace(0, 12e-6, 24001)
    v = 0.7 + sign * cr_rc(t, 2e-6, 50e-9, 1.3e-3, 0, 1) - sign * cr_rc(t, 2e-6, 3e-6, 0.4e-3, 0, 1)
    deviation, when = measure.step_response(t, v, 2e-6)
    assert deviation == pytest.approx(sign * 1.3e-3, rel=0.02)
    assert when == pytest.approx(2.05e-6, abs=5e-9)


@pytest.mark.parametrize("first, second", [(1.3e-3, -2.1e-3), (-2.1e-3, 1.3e-3)])
def test_step_response_takes_the_larger_of_two_excursions_in_either_order(first, second):
    t = np.linspace(0, 12e-6, 24001)
    v = 0.5 + cr_rc(t, 2e-6, 0.2e-6, first, 0, 1) + cr_rc(t, 5e-6, 0.2e-6, second, 0, 1)
    deviation, _ = measure.step_response(t, v, 2e-6)
    assert deviation == pytest.approx(-2.1e-3, rel=1e-3)


def test_step_response_needs_the_level_before_the_step():
    t = np.linspace(1.8e-6, 12e-6, 20001)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.step_response(t, np.zeros_like(t), 2e-6)


# gain at one frequency

def test_gain_at_one_frequency_of_one_pole():
    f = np.logspace(3, 7, 161)
    gain = 1e4 / (1 + 1j * f / 1e3)
    # 10 kHz is a decade above the pole: 80 dB less 20 dB, and the 0.04 dB of the pole's corner
    assert measure.gain_db_at(f, gain, 10e3) == pytest.approx(60.0 - 10 * math.log10(1.01), abs=1e-6)
    assert measure.gain_db_at(f, gain, 14e3) == pytest.approx(80 - 10 * math.log10(1 + 14**2), abs=0.02)


def test_gain_outside_the_sweep_fails():
    f = np.logspace(4, 7, 31)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.gain_db_at(f, np.ones_like(f), 1e3)


# flat top

def test_flat_top_of_a_step():
    t = np.linspace(0, 1e-6, 2001)
    v = 0.3 + np.where(t > 0.5e-6, 0.05 * (1 - np.exp(-(t - 0.5e-6) / 5e-9)), 0.0)
    assert measure.flat_top(t, v, 0.5e-6) == pytest.approx(0.05, rel=1e-4)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.flat_top(t, 0.6 - v, 0.5e-6)


# step overshoot

def ringing_step(t, start, end, height, overshoot, droop=4e-6):
    """A step that ramps up between start and end and rings once about its top, decaying slowly."""
    x = np.clip(t - end, 0, None)
    ramp = np.clip((t - start) / (end - start), 0, 1)
    ring = overshoot * np.sin(2 * np.pi * x / 20e-9) * (x < 10e-9)
    return 0.35 + height * (ramp + ring) * np.exp(-x / droop)


def test_overshoot_of_one_ring_against_the_flat_top():
    t = np.linspace(0, 1e-6, 10001)
    v = ringing_step(t, 0.5e-6, 0.511e-6, 0.05, 0.2, droop=1.0)
    overshoot, step = measure.step_overshoot(t, v, 0.5e-6, 0.511e-6)
    assert overshoot == pytest.approx(20.0, abs=0.01)
    assert step == pytest.approx(0.05, rel=1e-6)


def test_overshoot_of_a_drooping_step_without_ringing_is_its_small_droop():
    # the peak at the event's end stands 75 ns of a 4 us decay above the flat top's mean
    t = np.linspace(0, 1e-6, 10001)
    v = ringing_step(t, 0.5e-6, 0.511e-6, 0.05, 0.0)
    overshoot, step = measure.step_overshoot(t, v, 0.5e-6, 0.511e-6)
    assert overshoot == pytest.approx(100 * (math.exp(75e-9 / 4e-6) - 1), rel=1e-3)
    assert step == pytest.approx(0.05 * math.exp(-75e-9 / 4e-6), rel=1e-3)


def test_overshoot_refuses_a_falling_step():
    t = np.linspace(0, 1e-6, 10001)
    v = 0.7 - ringing_step(t, 0.5e-6, 0.511e-6, 0.05, 0.2)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.step_overshoot(t, v, 0.5e-6, 0.511e-6)


def test_overshoot_needs_the_flat_top():
    t = np.linspace(0, 0.58e-6, 5801)
    with pytest.raises(MeasureError, match="flat top"):
        measure.step_overshoot(t, ringing_step(t, 0.5e-6, 0.511e-6, 0.05, 0.2), 0.5e-6, 0.511e-6)


# settling and drift

@pytest.mark.parametrize("sign", [1, -1])
def test_drift_of_an_exponential_tail_keeps_its_sign(sign):
    t = np.linspace(0, 3e-3, 10001)
    v = 0.54 - sign * 0.1 * np.exp(-t / 270e-6)
    expected = sign * 0.1 * (math.exp(-2.9e-3 / 270e-6) - math.exp(-3e-3 / 270e-6))
    assert measure.drift(t, v, 2.9e-3, 3e-3) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_of_an_exponential_from_either_side(sign):
    # 540 mV away at 0, within 1 mV after 270 us times ln(540)
    t = np.linspace(0, 3e-3, 10001)
    v = 0.54 - sign * 0.54 * np.exp(-t / 270e-6)
    assert measure.settling_time(t, v, 0.54, 1e-3) == pytest.approx(270e-6 * math.log(540), rel=1e-3)


def test_settling_time_takes_the_last_excursion():
    t = np.linspace(0, 3e-3, 10001)
    v = np.full_like(t, 0.54)
    v[(t > 0.2e-3) & (t < 0.3e-3)] -= 0.01
    v[(t > 1.2e-3) & (t < 1.5e-3)] += 0.002
    assert measure.settling_time(t, v, 0.54, 1e-3) == pytest.approx(1.5e-3, abs=0.3e-6)


def test_settling_time_fails_outside_the_band_at_the_end():
    t = np.linspace(0, 3e-3, 10001)
    v = 0.54 - 0.54 * np.exp(-t / 600e-6)
    with pytest.raises(MeasureError, match="at its end"):
        measure.settling_time(t, v, 0.54, 1e-3)


def test_settling_time_fails_for_a_waveform_that_never_moved():
    t = np.linspace(0, 3e-3, 10001)
    with pytest.raises(MeasureError, match="never leaves"):
        measure.settling_time(t, np.full_like(t, 0.54), 0.54, 1e-3)


# ratio at DC from an ac sweep

@pytest.mark.parametrize("sign", [1, -1])
def test_low_frequency_ratio_keeps_the_sign(sign):
    f = np.array([0.01, 0.1, 1.0])
    ratio = sign * 0.8 / (1 + 1j * f / 600)
    assert measure.low_frequency_ratio(f, ratio, 1.0) == pytest.approx(sign * 0.8, rel=1e-5)


def test_low_frequency_ratio_refuses_a_response_that_still_moves():
    f = np.array([0.01, 0.1, 1.0])
    with pytest.raises(MeasureError, match="not flat"):
        measure.low_frequency_ratio(f, 0.8 / (1 + 1j * f / 10), 1.0)


def test_low_frequency_ratio_needs_its_frequency():
    f = np.array([0.01, 0.1, 10.0])
    with pytest.raises(MeasureError, match="needs 1 Hz"):
        measure.low_frequency_ratio(f, np.full(3, 0.8 + 0j), 1.0)
