"""Noise budget of a FET input charge amplifier with CR-RC shaping, from the En-In model.

Densities are one-sided (V^2/Hz, A^2/Hz), other quantities SI, ENC in electrons rms.
"""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19

# CR-RC weights, with e as Euler's number
CRRC_WHITE = math.e ** 2 / 8
CRRC_FLICKER = math.e ** 2 / 2


def _positive(**values):
    for name, value in values.items():
        array = np.asarray(value, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)) or not np.all(array > 0):
            raise ValueError(f"{name} must be positive and finite, got {value!r}")


def _not_negative(**values):
    for name, value in values.items():
        array = np.asarray(value, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)) or not np.all(array >= 0):
            raise ValueError(f"{name} must be zero or positive and finite, got {value!r}")


def _result(value):
    return float(value) if np.ndim(value) == 0 else value


# series noise En

def thermal_en2(gm_s, temperature_k=300.0):
    """Channel thermal noise at the gate, 8kT/(3 gm), in V^2/Hz."""
    _positive(gm_s=gm_s, temperature_k=temperature_k)
    return _result(8 * BOLTZMANN * np.asarray(temperature_k) / (3 * np.asarray(gm_s)))


def noise_resistance_ohm(gm_s):
    """Equivalent series noise resistance Rn = 2/(3 gm) of the channel, in Ohm."""
    _positive(gm_s=gm_s)
    return _result(2 / (3 * np.asarray(gm_s)))


def flicker_id2(frequency_hz, kf, drain_current_a, cox_f_m2, length_m, af=1.0):
    """Drain flicker current KF Id^AF / (f Cox L^2), in A^2/Hz."""
    _positive(frequency_hz=frequency_hz, kf=kf, drain_current_a=drain_current_a, cox_f_m2=cox_f_m2,
              length_m=length_m, af=af)
    frequency = np.asarray(frequency_hz, dtype=float)
    return _result(kf * drain_current_a ** af / (frequency * cox_f_m2 * length_m ** 2))


def equivalent_kf(frequency_hz, drain_a2_hz, drain_current_a, cox_f_m2, length_m, flicker_hz, white_hz, af=1.0):
    """KF of the form KF Id^AF / (f Cox L^2) that matches a drain-noise spectrum, in A F.

    The white density is read at white_hz and taken off the density at flicker_hz, so white_hz must
    lie far above the flicker corner. Both are interpolated on a log frequency scale.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(drain_a2_hz, dtype=float)
    _positive(frequency_hz=frequency, drain_a2_hz=density, flicker_hz=flicker_hz, white_hz=white_hz)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the spectrum needs two or more rising frequencies, one density each")
    if not frequency[0] <= flicker_hz < white_hz <= frequency[-1]:
        raise ValueError(f"{flicker_hz:g} Hz and {white_hz:g} Hz must lie in order within the spectrum")
    white, low = np.interp(np.log([white_hz, flicker_hz]), np.log(frequency), density)
    if not low > white:
        raise ValueError(f"the spectrum has no flicker part at {flicker_hz:g} Hz")
    _positive(drain_current_a=drain_current_a, cox_f_m2=cox_f_m2, length_m=length_m, af=af)
    return float((low - white) * flicker_hz * cox_f_m2 * length_m ** 2 / drain_current_a ** af)


def flicker_coefficient_v2(gm_s, kf, drain_current_a, cox_f_m2, length_m, af=1.0):
    """Af of the gate-referred flicker noise En^2 = Af / f, in V^2."""
    _positive(gm_s=gm_s)
    return flicker_id2(1.0, kf, drain_current_a, cox_f_m2, length_m, af) / gm_s ** 2


def flicker_en2(frequency_hz, gm_s, kf, drain_current_a, cox_f_m2, length_m, af=1.0):
    """Flicker noise at the gate, KF Id^AF / (f Cox L^2 gm^2), in V^2/Hz."""
    _positive(gm_s=gm_s)
    return _result(flicker_id2(frequency_hz, kf, drain_current_a, cox_f_m2, length_m, af) / gm_s ** 2)


def en2(frequency_hz, gm_s, kf, drain_current_a, cox_f_m2, length_m, af=1.0, temperature_k=300.0):
    """Total series noise at the gate, thermal and flicker, in V^2/Hz."""
    return _result(thermal_en2(gm_s, temperature_k)
                   + flicker_en2(frequency_hz, gm_s, kf, drain_current_a, cox_f_m2, length_m, af))


def flicker_corner_hz(gm_s, kf, drain_current_a, cox_f_m2, length_m, af=1.0, temperature_k=300.0):
    """Frequency where flicker and thermal series noise are equal, 3 KF Id^AF / (8kT gm Cox L^2), in Hz."""
    return (flicker_coefficient_v2(gm_s, kf, drain_current_a, cox_f_m2, length_m, af)
            / thermal_en2(gm_s, temperature_k))


# input current noise In

def shot_in2(current_a):
    """Shot noise 2qI of a leakage or gate current, in A^2/Hz."""
    _not_negative(current_a=current_a)
    return _result(2 * ELEMENTARY_CHARGE * np.asarray(current_a, dtype=float))


def resistor_in2(resistance_ohm, temperature_k=300.0):
    """Thermal noise current 4kT/R of a resistor at the input, in A^2/Hz."""
    _positive(resistance_ohm=resistance_ohm, temperature_k=temperature_k)
    return _result(4 * BOLTZMANN * np.asarray(temperature_k) / np.asarray(resistance_ohm))


def miller_conductance_s(frequency_hz, gm_s, cgd_f, load_ohm, load_f):
    """Re Y1 of the gate through Cgd with a drain load RL || CL, in S:
    w^2 gm RL^2 Cgd CL / (1 + w^2 RL^2 CL^2)."""
    _positive(frequency_hz=frequency_hz, gm_s=gm_s, cgd_f=cgd_f, load_ohm=load_ohm, load_f=load_f)
    omega = 2 * math.pi * np.asarray(frequency_hz, dtype=float)
    return _result(omega ** 2 * gm_s * load_ohm ** 2 * cgd_f * load_f / (1 + (omega * load_ohm * load_f) ** 2))


def miller_in2(frequency_hz, gm_s, cgd_f, load_ohm, load_f, temperature_k=300.0):
    """Noise current 4kT Re Y1 of the Miller input conductance, in A^2/Hz."""
    _positive(temperature_k=temperature_k)
    return _result(4 * BOLTZMANN * temperature_k * miller_conductance_s(frequency_hz, gm_s, cgd_f, load_ohm, load_f))


def miller_capacitance_f(gm_s, cgd_f, load_ohm, load_f=0.0, frequency_hz=0.0):
    """Equivalent input capacitance of Cgd, in F: Cgd (1 + gm RL) at low frequency, with the
    w^2 RL^2 CL^2 terms of the capacitive load where load_f and frequency_hz are given."""
    _positive(gm_s=gm_s, cgd_f=cgd_f, load_ohm=load_ohm)
    _not_negative(load_f=load_f, frequency_hz=frequency_hz)
    pole = (2 * math.pi * np.asarray(frequency_hz, dtype=float) * load_ohm * load_f) ** 2
    return _result((cgd_f * (1 + gm_s * load_ohm) + pole * cgd_f) / (1 + pole))


# ENC of a CR-RC shaper

def enc_parallel_e(in2_a2_hz, peaking_s):
    """ENC of white parallel noise, sqrt(e^2/8 In^2 tau) / q, in electrons."""
    _not_negative(in2_a2_hz=in2_a2_hz)
    _positive(peaking_s=peaking_s)
    return _result(np.sqrt(CRRC_WHITE * in2_a2_hz * np.asarray(peaking_s)) / ELEMENTARY_CHARGE)


def enc_series_e(en2_v2_hz, capacitance_f, peaking_s):
    """ENC of white series noise, sqrt(e^2/8 En^2 C^2 / tau) / q, in electrons."""
    _not_negative(en2_v2_hz=en2_v2_hz)
    _positive(capacitance_f=capacitance_f, peaking_s=peaking_s)
    return _result(capacitance_f * np.sqrt(CRRC_WHITE * en2_v2_hz / np.asarray(peaking_s)) / ELEMENTARY_CHARGE)


def enc_flicker_e(flicker_v2, capacitance_f):
    """ENC of series noise Af / f, sqrt(e^2/2 Af) C / q, in electrons; it does not depend on tau."""
    _not_negative(flicker_v2=flicker_v2)
    _positive(capacitance_f=capacitance_f)
    return capacitance_f * math.sqrt(CRRC_FLICKER * flicker_v2) / ELEMENTARY_CHARGE


def enc_miller_e(peaking_s, gm_s, cgd_f, load_ohm, load_f, temperature_k=300.0):
    """ENC of the Miller noise current 4kT Re Y1, in electrons.

    With In^2 = b w^2 / (1 + w^2 a^2), b = 4kT gm RL^2 Cgd CL and a = RL CL, the CR-RC integral
    gives ENC^2 = e^2 b tau / (8 (tau + a)^2) q^-2, which is white series noise b / C^2 where a << tau.
    """
    _positive(peaking_s=peaking_s, gm_s=gm_s, cgd_f=cgd_f, load_ohm=load_ohm, load_f=load_f,
              temperature_k=temperature_k)
    peaking = np.asarray(peaking_s, dtype=float)
    slope = 4 * BOLTZMANN * temperature_k * gm_s * load_ohm ** 2 * cgd_f * load_f
    pole = load_ohm * load_f
    return _result(np.sqrt(CRRC_WHITE * slope * peaking / (peaking + pole) ** 2) / ELEMENTARY_CHARGE)


def enc_e(peaking_s, capacitance_f, en2_v2_hz, in2_a2_hz, flicker_v2=0.0):
    """ENC of white series, white parallel and 1/f series noise in quadrature, in electrons."""
    return _result(np.sqrt(enc_parallel_e(in2_a2_hz, peaking_s) ** 2
                           + enc_series_e(en2_v2_hz, capacitance_f, peaking_s) ** 2
                           + enc_flicker_e(flicker_v2, capacitance_f) ** 2))


def optimum_peaking_s(capacitance_f, en2_v2_hz, in2_a2_hz):
    """Peaking time where white series and parallel ENC are equal, C En / In, in s."""
    _positive(capacitance_f=capacitance_f, en2_v2_hz=en2_v2_hz, in2_a2_hz=in2_a2_hz)
    return capacitance_f * math.sqrt(en2_v2_hz / in2_a2_hz)


def resistor_floor_e(resistance_ohm, peaking_s, temperature_k=300.0):
    """ENC that a lumped feedback resistor alone sets, in electrons."""
    return enc_parallel_e(resistor_in2(resistance_ohm, temperature_k), peaking_s)


# a whole front end

@dataclass
class FrontEnd:
    """A FET input charge amplifier: its input device, drain load, detector and feedback pair."""

    gm_s: float
    drain_current_a: float
    cgs_f: float
    cgd_f: float
    load_ohm: float
    load_f: float
    kf: float
    cox_f_m2: float
    length_m: float
    detector_f: float
    feedback_f: float
    feedback_ohm: float
    gate_current_a: float = 0.0
    af: float = 1.0
    temperature_k: float = 300.0

    def miller_f(self):
        return miller_capacitance_f(self.gm_s, self.cgd_f, self.load_ohm)

    def capacitance_f(self):
        """Total capacitance at the input: detector, feedback, Cgs and the Miller Cgd."""
        _positive(cgs_f=self.cgs_f, detector_f=self.detector_f, feedback_f=self.feedback_f)
        return self.detector_f + self.feedback_f + self.cgs_f + self.miller_f()

    def flicker_v2(self):
        return flicker_coefficient_v2(self.gm_s, self.kf, self.drain_current_a, self.cox_f_m2, self.length_m,
                                      self.af)

    def corner_hz(self):
        return flicker_corner_hz(self.gm_s, self.kf, self.drain_current_a, self.cox_f_m2, self.length_m,
                                 self.af, self.temperature_k)

    def parallel_in2(self):
        """White input current noise, feedback resistor and gate current, in A^2/Hz."""
        return resistor_in2(self.feedback_ohm, self.temperature_k) + shot_in2(self.gate_current_a)

    def terms_e(self, peaking_s):
        """ENC of each source, in electrons."""
        capacitance = self.capacitance_f()
        return {
            "feedback": resistor_floor_e(self.feedback_ohm, peaking_s, self.temperature_k),
            "gate": enc_parallel_e(shot_in2(self.gate_current_a), peaking_s),
            "thermal": enc_series_e(thermal_en2(self.gm_s, self.temperature_k), capacitance, peaking_s),
            "flicker": enc_flicker_e(self.flicker_v2(), capacitance),
            "miller": enc_miller_e(peaking_s, self.gm_s, self.cgd_f, self.load_ohm, self.load_f,
                                   self.temperature_k),
        }

    def enc_e(self, peaking_s):
        """Total ENC, in electrons."""
        return _result(np.sqrt(sum(np.asarray(term) ** 2 for term in self.terms_e(peaking_s).values())))

    def optimum_peaking_s(self):
        """Peaking time of the white minimum, in s. The Miller current counts as the white series
        noise b / C^2 that it becomes where RL CL is much shorter than tau."""
        capacitance = self.capacitance_f()
        miller = (4 * BOLTZMANN * self.temperature_k * self.gm_s * self.load_ohm ** 2 * self.cgd_f * self.load_f
                  / capacitance ** 2)
        return optimum_peaking_s(capacitance, thermal_en2(self.gm_s, self.temperature_k) + miller,
                                 self.parallel_in2())
