import math

import numpy as np
import pytest

from lufen import noise_budget as nb

# Worked examples of "Lecture 6: Noise in field-effect transistors", which takes 4kT = 1.6e-20 J
LECTURE_KELVIN = 1.6e-20 / (4 * nb.BOLTZMANN)

# "Common expressions for FETs" and "Example: find Eni"
GM = 926e-6
DRAIN_CURRENT = 97.2e-6
KF = 3.6e-30
COX = 0.7e-3  # 0.7 fF/um2
LENGTH = 3.235e-6

# "Example: calculation of input conductance"
MILLER = {"gm_s": 500e-6, "cgd_f": 1e-12, "load_ohm": 200e3, "load_f": 3e-12}


def near(expected, rel):
    """pytest.approx without its 1e-12 absolute floor, under which every noise density here would pass."""
    return pytest.approx(expected, rel=rel, abs=0)


def integral(x, y):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def crrc_step(peaking):
    """Step response of one CR and one RC of time constant tau, sampled densely over 40 tau."""
    time = np.linspace(0, 40 * peaking, 400001)
    return time, (time / peaking) * np.exp(-time / peaking)


def crrc_gain(frequency, peaking):
    s = 2j * math.pi * frequency * peaking
    return s / (1 + s) / (1 + s)


# lecture examples

def test_gate_shot_noise_lecture_example():
    # "Example: find Eni": Ing^2 = 2qIdc = 3.2e-32 A^2/Hz for 100 fA
    assert nb.shot_in2(100e-15) == near(3.2e-32, rel=0.005)


def test_channel_thermal_noise_lecture_example():
    # "Example: find Eni": Ind^2 = 8kTgm/3 = 9.88e-24 A^2/Hz, Rn = 2/(3gm) = 720 Ohm
    assert nb.thermal_en2(GM, LECTURE_KELVIN) * GM ** 2 == near(9.88e-24, rel=0.005)
    assert nb.noise_resistance_ohm(GM) == near(720, rel=0.005)


def test_flicker_current_lecture_example():
    # "Example: find Eni": If^2 = 4.77e-23 A^2/Hz at 1 kHz
    assert nb.flicker_id2(1e3, KF, DRAIN_CURRENT, COX, LENGTH) == near(4.77e-23, rel=0.005)
    assert nb.flicker_en2(1e3, GM, KF, DRAIN_CURRENT, COX, LENGTH) * GM ** 2 == near(4.77e-23, rel=0.005)


def test_total_en_lecture_example():
    # "Example: find Eni": Eni = 8.19 nV/rtHz at 1 kHz
    total = nb.en2(1e3, GM, KF, DRAIN_CURRENT, COX, LENGTH, temperature_k=LECTURE_KELVIN)
    assert math.sqrt(total) == near(8.19e-9, rel=0.005)


def test_flicker_corner_lecture_example():
    # "Example: determine the corner frequency": fc = 4.83 kHz
    corner = nb.flicker_corner_hz(GM, KF, DRAIN_CURRENT, COX, LENGTH, temperature_k=LECTURE_KELVIN)
    assert corner == near(4.83e3, rel=0.005)


def test_flicker_corner_is_where_both_parts_are_equal():
    corner = nb.flicker_corner_hz(GM, KF, DRAIN_CURRENT, COX, LENGTH, af=1.2, temperature_k=310)
    flicker = nb.flicker_en2(corner, GM, KF, DRAIN_CURRENT, COX, LENGTH, af=1.2)
    assert flicker == near(nb.thermal_en2(GM, 310), rel=1e-9)


def test_flicker_falls_as_one_over_f():
    low, high = (nb.flicker_en2(frequency, GM, KF, DRAIN_CURRENT, COX, LENGTH) for frequency in (10.0, 1e3))
    assert low / high == near(100, rel=1e-9)


def lecture_drain_noise(frequency):
    return nb.flicker_id2(frequency, KF, DRAIN_CURRENT, COX, LENGTH) + 9.88e-24


def test_equivalent_kf_recovers_the_lecture_kf():
    frequency = np.logspace(0, 8, 161)
    kf = nb.equivalent_kf(frequency, lecture_drain_noise(frequency), DRAIN_CURRENT, COX, LENGTH, 10.0, 1e8)
    assert kf == near(KF, rel=0.002)


@pytest.mark.parametrize("frequency, density, flicker_hz, white_hz", [
    (np.logspace(0, 8, 161), np.full(161, 1e-23), 10.0, 1e8),
    (np.logspace(0, 8, 161), lecture_drain_noise(np.logspace(0, 8, 161)), 10.0, 1e9),
    (np.logspace(0, 8, 161), lecture_drain_noise(np.logspace(0, 8, 161)), 1e8, 10.0),
    (np.logspace(0, 8, 161), lecture_drain_noise(np.logspace(0, 8, 160)), 10.0, 1e8),
    (np.logspace(8, 0, 161), lecture_drain_noise(np.logspace(8, 0, 161)), 10.0, 1e8),
    (np.logspace(0, 8, 161), np.zeros(161), 10.0, 1e8),
])
def test_equivalent_kf_refuses_an_unusable_spectrum(frequency, density, flicker_hz, white_hz):
    with pytest.raises(ValueError):
        nb.equivalent_kf(frequency, density, DRAIN_CURRENT, COX, LENGTH, flicker_hz, white_hz)


def test_miller_capacitance_lecture_example():
    # "Example: calculation of input conductance" with Ceq = Cgd (1 + gm RL) of "Modified model for
    # somewhat higher frequencies": 101 pF, where gm and Cgd swapped would give about 0.5 mF
    assert nb.miller_capacitance_f(**MILLER) == near(101e-12, rel=0.005)


def test_miller_capacitance_falls_to_half_plus_cgd_at_the_load_pole():
    pole = 1 / (2 * math.pi * MILLER["load_ohm"] * MILLER["load_f"])
    assert nb.miller_capacitance_f(**MILLER, frequency_hz=pole) == near(51e-12, rel=1e-9)


def test_miller_conductance_of_the_lecture_example():
    # Re Y1 is symmetric in gm and Cgd, so these cases cannot tell the two apart
    low = 1e3
    omega = 2 * math.pi * low
    expected = omega ** 2 * 500e-6 * 200e3 ** 2 * 1e-12 * 3e-12
    assert nb.miller_conductance_s(low, **MILLER) == near(expected, rel=1e-4)

    pole = 1 / (2 * math.pi * MILLER["load_ohm"] * MILLER["load_f"])
    assert nb.miller_conductance_s(pole, **MILLER) == near(500e-6 * 1e-12 / (2 * 3e-12), rel=1e-9)
    assert nb.miller_conductance_s(1e12, **MILLER) == near(500e-6 * 1e-12 / 3e-12, rel=1e-6)

    noise = nb.miller_in2(pole, **MILLER, temperature_k=LECTURE_KELVIN)
    assert noise == near(1.6e-20 * 500e-6 / 6, rel=1e-9)


# CR-RC weighting against a numerical integration

def test_white_weights_match_the_shaper_in_time():
    peaking, capacitance = 1e-6, 3e-12
    series, parallel = 4e-18, 1e-27
    time, step = crrc_step(peaking)
    peak = step.max()
    impulse = np.gradient(step, time)

    # white density S one-sided gives an output variance of S/2 times the integral of h^2
    series_charge = capacitance * math.sqrt(series / 2 * integral(time, impulse ** 2)) / peak
    parallel_charge = capacitance * math.sqrt(parallel / 2 * integral(time, (step / capacitance) ** 2)) / peak

    assert nb.enc_series_e(series, capacitance, peaking) == near(series_charge / nb.ELEMENTARY_CHARGE, rel=0.002)
    assert nb.enc_parallel_e(parallel, peaking) == near(parallel_charge / nb.ELEMENTARY_CHARGE, rel=0.002)


def test_flicker_weight_matches_the_shaper_in_frequency():
    peaking, capacitance, coefficient = 2e-6, 3e-12, 1e-12
    _, step = crrc_step(peaking)
    frequency = np.logspace(-6, 8, 200001) / peaking
    density = coefficient / frequency * np.abs(crrc_gain(frequency, peaking)) ** 2
    charge = capacitance * math.sqrt(integral(frequency, density)) / step.max()
    assert nb.enc_flicker_e(coefficient, capacitance) == near(charge / nb.ELEMENTARY_CHARGE, rel=0.002)


@pytest.mark.parametrize("load_f", [3e-12, 3e-9])
def test_miller_enc_matches_the_shaper_in_frequency(load_f):
    peaking, capacitance = 1e-6, 3e-12
    miller = dict(MILLER, load_f=load_f)
    _, step = crrc_step(peaking)
    frequency = np.logspace(-4, 10, 200001) / peaking
    current = nb.miller_in2(frequency, **miller)
    density = current * np.abs(crrc_gain(frequency, peaking) / (2j * math.pi * frequency * capacitance)) ** 2
    charge = capacitance * math.sqrt(integral(frequency, density)) / step.max()
    assert nb.enc_miller_e(peaking, **miller) == near(charge / nb.ELEMENTARY_CHARGE, rel=0.002)


def test_feedback_resistor_floor():
    # 4kT/R of a lumped 20 MOhm at 300 K, 1 us peaking
    assert nb.resistor_floor_e(20e6, 1e-6) == near(172.6, rel=0.003)
    assert nb.resistor_floor_e(20e6, 4e-6) == near(2 * 172.6, rel=0.003)


def test_optimum_peaking_is_the_white_minimum():
    capacitance, series, parallel = 4e-12, 1.2e-18, 8e-28
    best = nb.optimum_peaking_s(capacitance, series, parallel)
    assert best == near(capacitance * math.sqrt(series / parallel), rel=1e-12)
    assert nb.enc_series_e(series, capacitance, best) == near(nb.enc_parallel_e(parallel, best), rel=1e-9)

    grid = np.logspace(-8, -4, 4001)
    curve = nb.enc_e(grid, capacitance, series, parallel, flicker_v2=1e-13)
    assert grid[np.argmin(curve)] == near(best, rel=0.005)


def test_enc_takes_arrays_of_peaking_time():
    grid = np.array([0.5e-6, 1e-6, 2e-6])
    curve = nb.enc_e(grid, 4e-12, 1e-18, 1e-27, 1e-13)
    assert curve == near([nb.enc_e(t, 4e-12, 1e-18, 1e-27, 1e-13) for t in grid], rel=1e-12)


# a whole front end

def front_end(**changes):
    values = dict(gm_s=4e-3, drain_current_a=200e-6, cgs_f=1.2e-12, cgd_f=0.1e-12, load_ohm=250,
                  load_f=0.5e-12, kf=1e-31, cox_f_m2=15e-3, length_m=1e-6, detector_f=2e-12, feedback_f=0.2e-12,
                  feedback_ohm=20e6, gate_current_a=40e-12, temperature_k=300)
    values.update(changes)
    return nb.FrontEnd(**values)


def test_front_end_capacitance_holds_the_miller_cgd():
    stage = front_end()
    assert stage.capacitance_f() == near(2e-12 + 0.2e-12 + 1.2e-12 + 0.1e-12 * (1 + 4e-3 * 250), rel=1e-12)


def test_front_end_terms_add_in_quadrature():
    stage = front_end()
    terms = stage.terms_e(1e-6)
    assert terms["feedback"] == near(nb.resistor_floor_e(20e6, 1e-6), rel=1e-12)
    assert stage.enc_e(1e-6) == near(math.sqrt(sum(value ** 2 for value in terms.values())), rel=1e-12)
    assert stage.corner_hz() == near(nb.flicker_corner_hz(4e-3, 1e-31, 200e-6, 15e-3, 1e-6), rel=1e-12)


def test_front_end_without_kf_or_gate_current_has_no_such_terms():
    stage = front_end(kf=1e-60, gate_current_a=0.0)
    terms = stage.terms_e(1e-6)
    assert terms["gate"] == 0
    assert terms["flicker"] < 1e-9


def test_front_end_optimum_is_near_the_curve_minimum():
    stage = front_end(kf=1e-60)
    grid = np.logspace(-8, -4, 4001)
    assert grid[np.argmin(stage.enc_e(grid))] == near(stage.optimum_peaking_s(), rel=0.01)


# bad input

@pytest.mark.parametrize("call", [
    lambda: nb.thermal_en2(-1e-3),
    lambda: nb.thermal_en2(0.0),
    lambda: nb.thermal_en2(float("nan")),
    lambda: nb.flicker_en2(1e3, -1e-3, KF, DRAIN_CURRENT, COX, LENGTH),
    lambda: nb.flicker_en2(0.0, GM, KF, DRAIN_CURRENT, COX, LENGTH),
    lambda: nb.flicker_en2(np.array([1.0, 0.0]), GM, KF, DRAIN_CURRENT, COX, LENGTH),
    lambda: nb.flicker_id2(1e3, KF, DRAIN_CURRENT, 0.0, LENGTH),
    lambda: nb.en2(0.0, GM, KF, DRAIN_CURRENT, COX, LENGTH),
    lambda: nb.flicker_corner_hz(-GM, KF, DRAIN_CURRENT, COX, LENGTH),
    lambda: nb.shot_in2(-1e-12),
    lambda: nb.resistor_in2(0.0),
    lambda: nb.miller_conductance_s(0.0, **MILLER),
    lambda: nb.miller_conductance_s(1e3, **dict(MILLER, gm_s=-500e-6)),
    lambda: nb.miller_capacitance_f(500e-6, 0.0, 200e3),
    lambda: nb.enc_series_e(1e-18, 0.0, 1e-6),
    lambda: nb.enc_series_e(1e-18, 3e-12, 0.0),
    lambda: nb.enc_parallel_e(-1e-27, 1e-6),
    lambda: nb.enc_flicker_e(1e-13, 0.0),
    lambda: nb.optimum_peaking_s(0.0, 1e-18, 1e-27),
    lambda: front_end(detector_f=0.0).capacitance_f(),
    lambda: front_end(gm_s=-4e-3).enc_e(1e-6),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()
