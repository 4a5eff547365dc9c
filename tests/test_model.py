import math

import numpy as np
import pytest

from lufen import model, sweeps
from lufen.measure import MeasureError


def leg_lines(order, extracted=False):
    """rhigh legs of fbnet from in to out, each with its body; the extracted form has other names,
    other units and the legs out of order."""
    nodes = ["in"] + [f"n[{index}]" for index in range(1, len(order))] + ["out"]
    lines = []
    for index, body in enumerate(order):
        a, b = nodes[index], nodes[index + 1]
        if extracted:
            lines.append(f"X{index} {b} {a} {body} rhigh l=0.1234m w=0.5u")
        else:
            lines.append(f"XR[{index}] {a} {b} {body} rhigh w=0.5e-6 l=123.4e-6 m=1 b=0")
    if extracted:
        lines = lines[1::2] + lines[0::2]
    return ".subckt fbnet in out vss\nXC1 in out cap_cmim w=11.5e-6 l=11.5e-6 m=1\n" + "\n".join(lines) + "\n.ends\n"


DRAWN = ["vss"] * 22 + ["out"] * 28


def test_legs_of_the_schematic():
    legs = model.fbnet_legs(leg_lines(DRAWN))
    assert (legs.ground, legs.guard) == (22, 28)
    assert legs.width == pytest.approx(0.5e-6)
    assert legs.length == pytest.approx(123.4e-6)


def test_legs_of_an_extracted_netlist_out_of_order():
    legs = model.fbnet_legs(leg_lines(DRAWN, extracted=True))
    assert (legs.ground, legs.guard) == (22, 28)
    assert legs.length == pytest.approx(123.4e-6)


def test_guard_nearest_in_fails():
    with pytest.raises(MeasureError, match="not vss then out"):
        model.fbnet_legs(leg_lines(["out"] * 28 + ["vss"] * 22))


def test_a_guarded_leg_among_the_grounded_ones_fails():
    with pytest.raises(MeasureError, match="not vss then out"):
        model.fbnet_legs(leg_lines(["vss"] * 10 + ["out"] + ["vss"] * 11 + ["out"] * 28))


def test_a_broken_line_fails():
    text = leg_lines(DRAWN).replace("XR[30] n[30] n[31]", "XR[30] n[30] n[99]")
    with pytest.raises(MeasureError, match="continue the line"):
        model.fbnet_legs(text)


def test_a_netlist_without_fbnet_fails():
    with pytest.raises(MeasureError, match="no .subckt fbnet"):
        model.fbnet_legs(leg_lines(DRAWN).replace("subckt fbnet", "subckt other"))


def test_spice_numbers():
    assert model.number("0.1234m") == pytest.approx(1.234e-4)
    assert model.number("2meg") == pytest.approx(2e6)
    assert model.number("0.5u") == pytest.approx(5e-7)
    assert model.number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(MeasureError):
        model.number("w")


def test_deck_gets_includes_settings_and_instance():
    text = model.deck("model_leg", "header.spice", "cells.spice", {"leg_l": "100u", "rest": "0.3"})
    title, first, second = text.splitlines()[:3]
    assert title.startswith("lufen-charge model_leg")
    assert (first, second) == (".include header.spice", ".include cells.spice")
    assert ".param leg_w=0.5u leg_l=100u rest=0.3" in text

    text = model.deck("model_channel", None, None, lines=["Nchannel in out 0 channel cf=2e-13"])
    assert "Nchannel in out 0 channel cf=2e-13" in text
    assert "* MODEL:" not in text


def test_deck_setting_without_a_place_fails():
    with pytest.raises(model.RunError, match="no place for width"):
        model.deck("model_leg", "h", "n", {"width": "1u"})
    with pytest.raises(model.RunError, match="MODEL mark"):
        model.deck("model_leg", "h", "n", lines=["N1 a b c"])


def test_a_missing_deck_fails():
    with pytest.raises(model.RunError, match="missing"):
        model.deck("no_such_bench", "h", "n")


def one_pole(frequency, a0, gbw):
    return a0 / (1 + 1j * frequency * a0 / gbw)


def loop(frequency, cf, ct, a0, gbw):
    """Input and output of an amplifier with Cf around it and Ct at its input, 1 A fed in."""
    gain = one_pole(frequency, a0, gbw)
    v_out = 1 / (1j * 2 * math.pi * frequency * (cf + ct / gain))
    return -v_out / gain, v_out


def test_amplifier_gain_and_bandwidth():
    f = np.logspace(1, 8, 141)
    v_in, v_out = loop(f, 200e-15, 3.7e-12, 1.2e4, 380e6)
    a0, gbw = model.amplifier(f, v_in, v_out)
    assert a0 == pytest.approx(1.2e4, rel=1e-3)
    assert gbw == pytest.approx(380e6, rel=0.01)
    with pytest.raises(MeasureError, match="does not invert"):
        model.amplifier(f, -v_in, v_out)


def test_input_capacitance_of_the_loop():
    f = np.logspace(1, 8, 141)
    v_in, v_out = loop(f, 200e-15, 3.7e-12, 1.2e4, 380e6)
    cf, ct = model.input_capacitance(f, v_in, v_out)
    assert cf == pytest.approx(200e-15, rel=1e-3)
    assert ct == pytest.approx(3.7e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        model.input_capacitance(f, v_in, -v_out)


def limited(x, level, knee):
    """The model's limit toward one positive level, with a parabolic knee of half-width knee."""
    inside = np.clip(x - level + knee, 0, 2 * knee)
    return np.minimum(x - inside ** 2 / (4 * knee), level)


def test_swing_limit_and_knee():
    x = np.linspace(0, 1e-7, 4001)
    level, knee, rest = 0.9, 0.05, 0.3
    y = rest + limited(2e7 * x, level, knee)
    slope, found, width = model.swing(x, y, rest)
    assert slope == pytest.approx(2e7, rel=1e-3)
    assert found == pytest.approx(level, abs=1e-4)
    assert width == pytest.approx(knee, rel=0.02)

    _, found, width = model.swing(x, rest - (y - rest), rest)
    assert found == pytest.approx(-level, abs=1e-4)
    assert width == pytest.approx(knee, rel=0.02)


def test_knee_that_reaches_rest_fails():
    x = np.linspace(0, 1, 1001)
    with pytest.raises(MeasureError, match="bend the signal at rest"):
        model.swing(x, 0.2 * np.tanh(x / 0.2), 0.0)


def test_swing_without_a_limit_fails():
    x = np.linspace(0, 1, 50)
    with pytest.raises(MeasureError, match="does not reach"):
        model.swing(x, 0.2 + 0.5 * x, 0.2)


def test_outward_keeps_each_new_extreme():
    x, y = model.outward([0, 0, 1, 2, 2, 1, 3], [5, 6, 7, 8, 9, 10, 11])
    assert list(x) == [1, 2, 3]
    assert list(y) == [7, 8, 11]


def test_transfer_fit_finds_a_pole_zero_pair():
    f = np.logspace(2, 8, 121)
    h = model.response(f, -0.64, [4e-6], [0.8e-6, 0.1e-6])
    gain, zeros, poles, worst = model.fit_transfer(f, h, 1, 2, (1e3, 1e7))
    assert gain == pytest.approx(-0.64, rel=1e-4)
    assert zeros[0] == pytest.approx(4e-6, rel=1e-4)
    assert poles == pytest.approx([0.1e-6, 0.8e-6], rel=1e-4)
    assert worst < 1e-4


def test_shaper_fit_with_two_pole_pairs():
    f = np.logspace(2, 8, 121)
    h = model.response(f, -0.63, [4e-6], [], [(0.8e-6, 0.51), (15e-9, 0.75)])
    shaper, worst = model.fit_shaper(f, h, (1e3, 5e6))
    assert shaper["shaper_gain"] == pytest.approx(0.63, rel=1e-4)
    assert shaper["tz"] == pytest.approx(4e-6, rel=1e-4)
    assert shaper["ts"] == pytest.approx(0.8e-6, rel=1e-3)
    assert shaper["qs"] == pytest.approx(0.51, rel=1e-3)
    assert shaper["ta"] == pytest.approx(15e-9, rel=0.02)
    assert worst < 1e-3


def test_shaper_that_does_not_invert_fails():
    f = np.logspace(2, 8, 121)
    h = model.response(f, 0.63, [4e-6], [], [(0.8e-6, 0.51), (15e-9, 0.75)])
    with pytest.raises(MeasureError, match="does not invert"):
        model.fit_shaper(f, h, (1e3, 5e6))


def test_input_noise_terms():
    f = np.logspace(0, 8, 161)
    ct, en, kf, current = 4e-12, 2e-9, 1.7e-11, 30e-15
    inoise = np.sqrt(current ** 2 + (2 * math.pi * f * ct) ** 2 * (en ** 2 + kf / f))
    gain = 1e10 / (1 + (f / 2e5) ** 2)
    fitted = model.input_noise(f, inoise, inoise * gain, ct)
    assert fitted["en"] == pytest.approx(en, rel=1e-3)
    assert fitted["kf_en"] == pytest.approx(kf, rel=1e-3)
    assert fitted["in_noise"] == pytest.approx(current, rel=1e-3)


def test_input_noise_leaves_out_a_negative_term():
    f = np.logspace(0, 8, 161)
    inoise = np.full(f.size, 30e-15) * (1 - 1e-3 * np.log10(f))
    fitted = model.input_noise(f, inoise, inoise * 1e10 / (1 + (f / 2e5) ** 2), 4e-12)
    assert all(value >= 0 for value in fitted.values())
    with pytest.raises(MeasureError):
        model.input_noise(f, -inoise, inoise, 4e-12)


def test_params_round_trip(tmp_path):
    params = {name: float(index + 1) for index, name in enumerate(model.NAMES)}
    model.write_params(tmp_path / "p.txt", params)
    assert model.read_params(tmp_path / "p.txt") == params


def test_params_missing_or_garbled_fail(tmp_path):
    params = {name: 1.0 for name in model.NAMES}
    del params["tz"]
    model.write_params(tmp_path / "p.txt", params)
    with pytest.raises(MeasureError, match="missing"):
        model.read_params(tmp_path / "p.txt")
    (tmp_path / "q.txt").write_text("cf two\n")
    with pytest.raises(MeasureError, match="unreadable"):
        model.read_params(tmp_path / "q.txt")
    with pytest.raises(MeasureError, match="missing"):
        model.read_params(tmp_path / "none.txt")


def test_gain_error_either_way():
    transistor = model.Channel(5.38, 0.98, 0.04, 250)
    params = {name: 1.0 for name in model.NAMES}
    checks = {"csa_mv_fc": 4.96}
    low = model.figures(model.Channel(5.327, 0.98, 0.03, 249, 4.96), transistor, params, checks)
    high = model.figures(model.Channel(5.433, 0.98, 0.03, 249, 4.96), transistor, params, checks)
    assert low["gain_error_pct"] == pytest.approx(0.985, abs=1e-3)
    assert high["gain_error_pct"] == pytest.approx(0.985, abs=1e-3)
    assert low["residue_pct"] == 0.03 and low["transistor_residue_pct"] == 0.04


# sweeps

def test_poisson_times_are_seeded_and_at_the_rate():
    times = sweeps.poisson_times(100e3, 20001, 7)
    assert np.array_equal(times, sweeps.poisson_times(100e3, 20001, 7))
    assert times[0] == sweeps.START
    assert (times.size - 1) / (times[-1] - times[0]) == pytest.approx(100e3, rel=0.03)
    assert not np.array_equal(times, sweeps.poisson_times(100e3, 20001, 8))


def test_pwl_carries_the_charge_of_each_event():
    points = np.array(sweeps.pwl([5e-6, 8e-6], 10e-15))
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(20e-15, rel=1e-9)
    with pytest.raises(MeasureError, match="closer"):
        sweeps.pwl([5e-6, 5.005e-6], 10e-15)


def pulses(t, times, amplitude, peaking, baseline=0.7):
    """Negative CR-RC pulses of one amplitude, peaking `peaking` after each time."""
    v = np.full(t.size, baseline)
    for time in times:
        x = np.clip((t - time) / peaking, 0, None)
        v -= amplitude * x * np.exp(1 - x)
    return v


def test_pair_error_and_tail():
    t = np.linspace(0, 40e-6, 40001)
    lone = pulses(t, [5e-6], 0.05, 1e-6)
    pair = pulses(t, [5e-6, 7e-6], 0.05, 1e-6)
    tail = 100 * 3 * math.exp(-2)
    assert sweeps.tail_pct(t, lone, 5e-6, 1e-6, 0.05, 2e-6) == pytest.approx(tail, rel=1e-3)
    # the pair peaks before the second event's own peak, where the first one's tail is larger
    x = np.linspace(0, 3, 300001)
    both = x * np.exp(1 - x) + (x + 2) * np.exp(-1 - x)
    error = sweeps.pair_error_pct(t, pair, 5e-6, 7e-6, 0.05)
    assert error == pytest.approx(100 * (both.max() - 1), rel=2e-3)
    assert error > tail


def test_train_figures_of_lone_and_piled_events():
    t = np.linspace(0, 60e-6, 60001)
    apart = pulses(t, [5e-6, 25e-6, 45e-6], 0.05, 1e-6)
    figures = sweeps.train_figures(t, apart, [5e-6, 25e-6, 45e-6], 0.05, 1e-6)
    assert figures["amplitude_spread_pct"] < 0.01
    assert figures["within_1pct_share_pct"] == 100
    assert abs(figures["baseline_shift_mv"]) < 0.01

    close = pulses(t, [5e-6, 7e-6, 45e-6], 0.05, 1e-6)
    figures = sweeps.train_figures(t, close, [5e-6, 7e-6, 45e-6], 0.05, 1e-6)
    assert figures["within_1pct_share_pct"] == pytest.approx(200 / 3)
    assert figures["baseline_shift_mv"] > 0
    with pytest.raises(MeasureError):
        sweeps.train_figures(t, close, [5e-6], 0.05, 1e-6)


def test_compression_charge():
    q = np.arange(1.0, 201.0)
    a = 5.4e-3 * q * np.where(q > 120, 1 - 0.002 * (q - 120), 1.0)
    assert sweeps.compression_charge(q, a, 50) == 126
    assert sweeps.compression_charge(q, 5.4e-3 * q, 50) is None
    with pytest.raises(MeasureError):
        sweeps.compression_charge(q[::-1], a[::-1], 50)


def test_widest_spacing_off_by_more_than_a_limit_in_either_order():
    rows = [(0.5, 90.0, 86.0), (4.0, 1.9, 1.9), (5.0, 0.4, 0.36), (20.0, 0.03, 0.0)]
    assert sweeps.widest_spacing(rows, 1.0) == 4.0
    assert sweeps.widest_spacing(rows[::-1], 1.0) == 4.0
    assert sweeps.widest_spacing([(1.0, -2.0, 0.0), (3.0, 0.5, 0.0)], 1.0) == 1.0
    assert sweeps.widest_spacing([(3.0, 0.5, 0.0)], 1.0) == 0.0
