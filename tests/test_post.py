import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lufen import measure, post
from lufen.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    """A file as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    text = " " + " ".join(f"{n:<15}" for n in names) + "\n"
    text += "".join(" " + " ".join(f"{x: .8e}" for x in row) + " \n" for row in rows)
    Path(path).write_text(text)


def write_values(path, lines):
    Path(path).write_text("".join(f"{key} {value}\n" for key, value in lines))


def cr_rc(t, t_event, tau, height, baseline, polarity):
    x = np.clip(t - t_event, 0, None)
    return baseline + polarity * height * (x / tau) * np.exp(1 - x / tau)


TIME = np.linspace(0, 8e-6, 16001)


# file readers

def test_read_table_joins_complex_columns(tmp_path):
    write_table(tmp_path / "a.txt", {"frequency": [1.0, 2.0, 3.0], "v(x)": np.array([1 + 2j, 3 - 1j, 0.5j])})
    table = post.read_table(tmp_path / "a.txt")
    assert np.allclose(table["v(x)"], [1 + 2j, 3 - 1j, 0.5j])
    assert np.allclose(table["frequency"], [1, 2, 3])


@pytest.mark.parametrize("text, message", [
    (" time v(out)\n 0 1\n 1 2\n", "fewer than three rows"),
    (" time v(out)\n 0 1\n 1 2\n 2 x\n", "unreadable number"),
    (" time v(out)\n 0 1\n 1 2\n 2 3 4\n", "differ in length"),
])
def test_read_table_refuses_garbled_files(tmp_path, text, message):
    (tmp_path / "a.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        post.read_table(tmp_path / "a.txt")


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        post.read_table(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["iref\n", "iref 1u\n", "iref 1e-6 x\n"])
def test_read_values_refuses_garbled_lines(tmp_path, text):
    (tmp_path / "b.txt").write_text(text)
    with pytest.raises(MeasureError):
        post.read_values(tmp_path / "b.txt")


def test_one_value_must_be_there_once(tmp_path):
    write_values(tmp_path / "b.txt", [("charge", 1e-15), ("charge", 2e-15)])
    values = post.read_values(tmp_path / "b.txt")
    assert values["charge"] == [1e-15, 2e-15]
    with pytest.raises(MeasureError, match="expected one 'charge'"):
        post.one(values, "charge")
    with pytest.raises(MeasureError, match="expected one 'vdd'"):
        post.one(values, "vdd")


def write_raw(path, vectors):
    """A real ngspice rawfile in ascii, one plot."""
    names = list(vectors)
    points = len(vectors[names[0]])
    text = ("Title: test\nDate: today\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n")
    text += "".join(f"\t{i}\t{name.split('#')[0]}\tvoltage-density\n" for i, name in enumerate(names))
    text += "Values:\n"
    for point in range(points):
        for i, name in enumerate(names):
            text += (f" {point}" if i == 0 else "") + f"\t{vectors[name][point]:.15e}\n"
        text += "\n"
    Path(path).write_text(text)


def test_read_raw_keeps_names_with_spaces_and_repeats(tmp_path):
    write_raw(tmp_path / "n.raw", {"frequency": [1.0, 2.0, 3.0], "a_body thermal noise": [1.0, 2.0, 3.0],
                                   "a_flicker": [4.0, 5.0, 6.0], "a_flicker#2": [7.0, 8.0, 9.0]})
    table = post.read_raw(tmp_path / "n.raw")
    assert list(table) == ["frequency", "a_body thermal noise", "a_flicker", "a_flicker#2"]
    assert np.allclose(table["a_flicker#2"], [7, 8, 9])
    assert np.allclose(table["a_body thermal noise"], [1, 2, 3])


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("No. Points: 3", "No. Points: 4"), "values where"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "only real"),
    (lambda text: text.replace("\t1\ta\tvoltage-density\n", ""), "cut short"),
    (lambda text: text.replace("2.000000000000000e+00", "2.0x"), "unreadable value"),
    (lambda text: text.replace("No. Variables: 2\n", ""), "no variable or point count"),
])
def test_read_raw_refuses_damaged_files(tmp_path, damage, message):
    write_raw(tmp_path / "n.raw", {"frequency": [1.0, 2.0, 3.0], "a": [1.0, 2.0, 3.0]})
    (tmp_path / "n.raw").write_text(damage((tmp_path / "n.raw").read_text()))
    with pytest.raises(MeasureError, match=message):
        post.read_raw(tmp_path / "n.raw")


def test_device_spectra_leave_out_total_and_parts():
    flat = np.ones(3)
    table = {
        "frequency": flat, "onoise_spectrum": flat, "inoise_spectrum": flat,
        "onoise_n.xfe.xcsa.xm1.nsg13_lv_nmos": 3 * flat,
        "onoise_n.xfe.xcsa.xm1.nsg13_lv_nmos_flicker": flat,
        "onoise_n.xfe.xcsa.xm1.nsg13_lv_nmos_flicker#2": flat,
        "onoise_n.xfe.xfb.xrg[3].nr1": 4 * flat,
        "onoise_n.xfe.xfb.xrg[3].nr1_body thermal noise": flat,
        "onoise_n.xfe.xshaper.xamp.xm1.nsg13_lv_nmos": flat,
    }
    devices = post.device_spectra(table)
    assert list(devices) == ["n.xfe.xcsa.xm1.nsg13_lv_nmos", "n.xfe.xfb.xrg[3].nr1",
                             "n.xfe.xshaper.xamp.xm1.nsg13_lv_nmos"]
    assert [post.block_of(name) for name in devices] == ["csa", "fbnet", "shaper_amp"]


def test_device_spectra_need_a_device():
    with pytest.raises(MeasureError, match="no device spectra"):
        post.device_spectra({"frequency": np.ones(3), "onoise_spectrum": np.ones(3)})


# figures of the benches, from files with known answers

def pulse_run(folder, iref=8e-6):
    write_values(folder / "bench.txt", [("iref", iref), ("vdd", 1.2), ("charge", 10e-15), ("t_event", 2e-6)])
    write_table(folder / "pulse.txt", {
        "time": TIME,
        "v(out)": cr_rc(TIME, 2e-6, 0.95e-6, 0.054, 0.55, -1),
        "v(xfe.sh_out)": cr_rc(TIME, 2e-6, 0.95e-6, 0.060, 1.0, -1),
        "v(xfe.csa_out)": 0.24 + 0.05 * (TIME > 2e-6) * np.exp(-np.clip(TIME - 2e-6, 0, None) / 4e-6),
        "i(vdd)": np.where(TIME < 1.9e-6, -420e-6, -600e-6),
    })


def test_pulse_figures(tmp_path):
    pulse_run(tmp_path)
    figures = post.pulse_figures(tmp_path)
    assert figures["gain_mv_fc"] == pytest.approx(5.4, rel=1e-4)
    assert figures["peaking_us"] == pytest.approx(0.95, abs=1e-3)
    assert figures["follower_gain"] == pytest.approx(0.9, rel=1e-4)
    assert figures["csa_step_mv_fc"] == pytest.approx(5.0, rel=1e-3)
    assert figures["sh_top_rest_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["sh_top_peak_v"] == pytest.approx(0.26, abs=1e-5)
    assert figures["out_rest_v"] == pytest.approx(0.55, abs=1e-6)
    assert figures["out_peak_v"] == pytest.approx(0.496, abs=1e-5)
    assert figures["supply_ua"] == pytest.approx(420, rel=1e-3)


def test_pulse_figures_refuse_a_supply_that_sources_no_current(tmp_path):
    pulse_run(tmp_path)
    table = post.read_table(tmp_path / "pulse.txt")
    table["i(vdd)"] = -table["i(vdd)"]
    write_table(tmp_path / "pulse.txt", table)
    with pytest.raises(MeasureError, match="draws"):
        post.pulse_figures(tmp_path)


def test_pulse_figures_need_the_supply_current(tmp_path):
    pulse_run(tmp_path)
    table = post.read_table(tmp_path / "pulse.txt")
    del table["i(vdd)"]
    write_table(tmp_path / "pulse.txt", table)
    with pytest.raises(MeasureError):
        post.pulse_figures(tmp_path)


def test_pulse_figures_refuse_a_dead_bias(tmp_path):
    pulse_run(tmp_path, iref=2e-9)
    with pytest.raises(MeasureError, match="bias did not start"):
        post.pulse_figures(tmp_path)


def test_pulse_figures_refuse_a_pad_pulse_of_the_wrong_sign(tmp_path):
    pulse_run(tmp_path)
    table = post.read_table(tmp_path / "pulse.txt")
    table["v(out)"] = 1.1 - table["v(out)"]
    write_table(tmp_path / "pulse.txt", table)
    with pytest.raises(MeasureError, match="expected direction"):
        post.pulse_figures(tmp_path)


def csa_step(charge, gain):
    return 0.24 + gain * charge * (TIME > 2e-6) * np.exp(-np.clip(TIME - 2e-6, 0, None) / 4e-6)


def linearity_run(folder, charges, bump_index, csa_droop=0.0):
    lines = [("iref", 8e-6), ("vdd", 1.2), ("t_event", 2e-6)]
    for index, charge in enumerate(charges):
        height = 5.4e12 * charge * (1.005 if index == bump_index else 1.0)
        write_table(folder / f"linearity_{index}.txt", {
            "time": TIME,
            "v(out)": cr_rc(TIME, 2e-6, 0.95e-6, height, 0.55, -1),
            "v(xfe.sh_out)": cr_rc(TIME, 2e-6, 0.95e-6, height / 0.9, 1.0, -1),
            "v(xfe.csa_out)": csa_step(charge, 5e12 * (1 - csa_droop * charge / 50e-15)),
        })
        lines.append(("charge", charge))
    write_values(folder / "bench.txt", lines)


@pytest.mark.parametrize("order", [1, -1])
def test_linearity_figures_in_either_order_of_events(tmp_path, order):
    charges = (np.array([0.5, 1, 2, 5, 10, 20, 30, 40, 50]) * 1e-15)[::order]
    bump = 6 if order == 1 else 2
    linearity_run(tmp_path, charges, bump)
    amplitudes = 5.4e12 * charges * np.where(np.arange(9) == bump, 1.005, 1.0)
    slope, offset = np.polyfit(charges, amplitudes, 1)
    expected = 100 * np.max(np.abs(amplitudes - slope * charges - offset)) / (slope * 50e-15 + offset)
    figures = post.linearity_figures(tmp_path)
    assert figures["inl_pct"] == pytest.approx(expected, rel=1e-3)
    assert 0.2 < figures["inl_pct"] < 0.3
    assert figures["out_peak_v"] == pytest.approx(0.55 - 0.27, abs=1e-5)
    assert figures["sh_top_peak_v"] == pytest.approx(0.2 + 0.3, abs=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_linearity_reads_the_csa_gain_spread_in_either_order(tmp_path, order):
    # the CSA gives 4% less per fC at 50 fC than at 0 fC, so 3.2% less than at 10 fC
    charges = (np.array([0.5, 1, 2, 5, 10, 20, 30, 40, 50]) * 1e-15)[::order]
    linearity_run(tmp_path, charges, None, csa_droop=0.04)
    assert post.linearity_figures(tmp_path)["csa_gain_spread_pct"] == pytest.approx(100 * 0.032 / 0.992, rel=1e-3)


def test_linearity_needs_a_10_fc_event(tmp_path):
    linearity_run(tmp_path, np.array([1, 2, 5, 20]) * 1e-15, None)
    with pytest.raises(MeasureError, match="no 10 fC event"):
        post.linearity_figures(tmp_path)


def test_linearity_needs_every_event_file(tmp_path):
    linearity_run(tmp_path, np.array([1, 2, 5, 10]) * 1e-15, None)
    (tmp_path / "linearity_2.txt").unlink()
    with pytest.raises(MeasureError, match="linearity_2.txt: missing"):
        post.linearity_figures(tmp_path)


def test_recovery_figures(tmp_path):
    t = np.linspace(0, 64e-6, 32001)
    v = cr_rc(t, 2e-6, 0.95e-6, 0.27, 0.55, -1) + 0.0027 * np.exp(-(t - 2e-6) / 20e-6) * (t > 2e-6)
    write_values(tmp_path / "bench.txt", [("iref", 8e-6), ("t_event", 2e-6)])
    write_table(tmp_path / "recovery.txt", {"time": t, "v(out)": v})
    figures = post.recovery_figures(tmp_path)
    # the slow tail is 1% of the peak at the event and e^(-12/20) of that at 12 us
    assert figures["residue_pct"] == pytest.approx(100 * 0.0027 * math.exp(-0.6) / 0.27, rel=2e-2)


def test_recovery_refuses_a_short_run(tmp_path):
    t = np.linspace(0, 40e-6, 4001)
    write_values(tmp_path / "bench.txt", [("iref", 8e-6), ("t_event", 2e-6)])
    write_table(tmp_path / "recovery.txt", {"time": t, "v(out)": cr_rc(t, 2e-6, 0.95e-6, 0.27, 0.55, -1)})
    with pytest.raises(MeasureError, match="does not cover"):
        post.recovery_figures(tmp_path)


def test_noise_figures(tmp_path):
    write_values(tmp_path / "bench.txt", [("iref", 8e-6), ("charge", 10e-15), ("t_event", 2e-6)])
    write_table(tmp_path / "noise_pulse.txt", {"time": TIME, "v(out)": cr_rc(TIME, 2e-6, 0.95e-6, 0.05, 0.55, -1)})
    frequency = np.linspace(1, 1e6 + 1, 10001)
    flat = np.ones_like(frequency)
    write_raw(tmp_path / "noise.raw", {
        "frequency": frequency,
        "onoise_spectrum": 200e-6 / 1e3 * flat,
        "inoise_spectrum": flat,
        "onoise_n.xfe.xfb.xrg[0].nr1": 160e-6 / 1e3 * flat,
        "onoise_n.xfe.xcsa.xm1.nsg13_lv_nmos": 120e-6 / 1e3 * flat,
        "onoise_n.xfe.xcsa.xm1.nsg13_lv_nmos_idid": 100e-6 / 1e3 * flat,
    })
    density = math.sqrt(4 * post.BOLTZMANN * 300.15 * 400e3)
    write_values(tmp_path / "rhigh_check.txt", [("temp", 27), ("resistance", 400e3), ("density", 1.02 * density)])
    figures = post.noise_figures(tmp_path)
    # 200 uV rms behind 5 mV/fC is 40 aC, 249.7 electrons
    assert figures["enc_e"] == pytest.approx(249.66, rel=1e-3)
    assert figures["share_fbnet_pct"] == pytest.approx(64.0, rel=1e-9)
    assert figures["share_csa_pct"] == pytest.approx(36.0, rel=1e-9)
    assert figures["rhigh_noise_ratio"] == pytest.approx(1.02, rel=1e-9)


def test_noise_figures_refuse_sources_that_miss_the_total(tmp_path):
    test_noise_figures(tmp_path)
    table = post.read_raw(tmp_path / "noise.raw")
    del table["onoise_n.xfe.xcsa.xm1.nsg13_lv_nmos"]
    write_raw(tmp_path / "noise.raw", table)
    with pytest.raises(MeasureError, match="do not add up"):
        post.noise_figures(tmp_path)


def startup_run(folder, references, kicks, levels=(0.30, 0.32)):
    lines = [("kick_sense_ohm", 50e3), ("fast_stop", 300e-6), ("slow_stop", 1.3e-3), ("settle_window", 50e-6)]
    write_values(folder / "bench.txt", lines)
    for ramp, stop, reference, kick, level in zip(("fast", "slow"), (300e-6, 1.3e-3), references, kicks, levels):
        t = np.linspace(0, stop, 2001)
        write_table(folder / f"startup_{ramp}.txt", {
            "time": t, "i(vmon)": np.full_like(t, reference),
            "v(xfe.xbias.kick_p)": np.full_like(t, 0.5 + kick * 50e3),
            "v(xfe.xbias.kick_n)": np.full_like(t, 0.5),
            # `in` settles from 0 V within the first tenth of the run
            "v(in)": level * (1 - np.exp(-t / (stop / 50))),
        })


@pytest.mark.parametrize("references, kicks, iref, kick", [
    ((8e-6, 6e-6), (40e-9, 12e-9), 6.0, 0.5),
    ((6e-6, 8e-6), (12e-9, 40e-9), 6.0, 0.5),
])
def test_startup_takes_the_smaller_current_and_the_larger_kick(tmp_path, references, kicks, iref, kick):
    startup_run(tmp_path, references, kicks)
    figures = post.startup_figures(tmp_path)
    assert figures["iref_ua"] == pytest.approx(iref, rel=1e-9)
    assert figures["kick_pct"] == pytest.approx(kick, rel=1e-6)


@pytest.mark.parametrize("levels, level", [
    ((0.30, 0.02), 0.02),
    ((0.02, 0.30), 0.02),
    ((0.28, 1.15), 1.15),
    ((1.15, 0.28), 1.15),
    ((0.40, 0.31), 0.40),
])
def test_startup_reports_the_input_level_farthest_from_rest(tmp_path, levels, level):
    startup_run(tmp_path, (8e-6, 8e-6), (40e-9, 40e-9), levels)
    assert post.startup_figures(tmp_path)["csa_in_v"] == pytest.approx(level, rel=1e-6)


def test_startup_needs_the_input_level(tmp_path):
    startup_run(tmp_path, (8e-6, 8e-6), (40e-9, 40e-9))
    table = post.read_table(tmp_path / "startup_slow.txt")
    del table["v(in)"]
    write_table(tmp_path / "startup_slow.txt", table)
    with pytest.raises(MeasureError, match="v\\(in\\)"):
        post.startup_figures(tmp_path)


def test_startup_with_a_dead_reference_gives_no_kick_figure(tmp_path):
    startup_run(tmp_path, (8e-6, 0.0), (40e-9, 0.0))
    figures = post.startup_figures(tmp_path)
    assert figures == {"iref_ua": 0.0}


BLOCK_CURRENTS = {"i(vbias)": 40e-6, "i(vcsa)": 290e-6, "i(vamp)": 80e-6, "i(vbuf)": 40e-6}


def power_run(folder, tau=270e-6, blocks=None):
    """A pad that rises from 0 towards 0.54 V with time constant tau after the supply ramp, and
    blocks that draw 1 mA together during the ramp and 450 uA at rest."""
    blocks = BLOCK_CURRENTS if blocks is None else blocks
    t = np.linspace(0, 3e-3, 10001)
    ramp = t < 100e-6
    columns = {"time": t, "i(vdd)": -np.where(ramp, 1e-3, sum(blocks.values())),
               "i(vmon)": np.full_like(t, 8e-6), "v(out)": 0.54 * (1 - np.exp(-t / tau))}
    for source, current in blocks.items():
        columns[source] = np.where(ramp, 0.25e-3, current)
    write_values(folder / "bench.txt", [("vdd", 1.2), ("quiet_start", 2.9e-3), ("quiet_stop", 3e-3)])
    write_table(folder / "power.txt", columns)


def test_power_figures(tmp_path):
    power_run(tmp_path)
    figures = post.power_figures(tmp_path)
    assert figures["supply_mw"] == pytest.approx(0.54, rel=1e-9)
    assert figures["supply_ua"] == pytest.approx(450.0, rel=1e-9)
    assert figures["bias_ua"] == pytest.approx(40.0, rel=1e-9)
    assert figures["csa_ua"] == pytest.approx(290.0, rel=1e-9)
    assert figures["shaper_amp_ua"] == pytest.approx(80.0, rel=1e-9)
    assert figures["buffer_ua"] == pytest.approx(40.0, rel=1e-9)
    # 540 mV away at the ramp, within 1 mV of the quiet window's mean (10 uV short of the end) after
    # 270 us times ln(540 / 1.01)
    residue = 540 * 0.27 / 0.1 * (math.exp(-2.9 / 0.27) - math.exp(-3 / 0.27))
    assert figures["settle_ms"] == pytest.approx(0.270 * math.log(540 / (1 + residue)), rel=1e-4)
    assert figures["baseline_drift_mv"] == pytest.approx(
        540 * (math.exp(-2.9e-3 / 270e-6) - math.exp(-3e-3 / 270e-6)), rel=0.01)


def test_power_reads_each_block_from_its_own_source(tmp_path):
    power_run(tmp_path, blocks={"i(vbias)": 40e-6, "i(vcsa)": 80e-6, "i(vamp)": 290e-6, "i(vbuf)": 40e-6})
    figures = post.power_figures(tmp_path)
    assert figures["csa_ua"] == pytest.approx(80.0, rel=1e-9)
    assert figures["shaper_amp_ua"] == pytest.approx(290.0, rel=1e-9)


def test_power_figures_refuse_blocks_that_miss_the_supply(tmp_path):
    power_run(tmp_path)
    table = post.read_table(tmp_path / "power.txt")
    table["i(vdd)"] = table["i(vdd)"] - 20e-6
    write_table(tmp_path / "power.txt", table)
    with pytest.raises(MeasureError, match="do not add up"):
        post.power_figures(tmp_path)


def test_power_figures_refuse_a_block_that_draws_nothing(tmp_path):
    power_run(tmp_path, blocks={"i(vbias)": 40e-6, "i(vcsa)": 290e-6, "i(vamp)": 0.0, "i(vbuf)": 40e-6})
    with pytest.raises(MeasureError, match="draws no current"):
        post.power_figures(tmp_path)


def test_power_figures_refuse_a_pad_still_drifting_at_the_end(tmp_path):
    # 0.3 mV of drift over the quiet window
    power_run(tmp_path, tau=500e-6)
    with pytest.raises(MeasureError, match="drifts by 0.29"):
        post.power_figures(tmp_path)


@pytest.mark.parametrize("name", ["v(out)", "i(vamp)"])
def test_power_figures_need_the_pad_and_every_block(tmp_path, name):
    power_run(tmp_path)
    table = post.read_table(tmp_path / "power.txt")
    del table[name]
    write_table(tmp_path / "power.txt", table)
    with pytest.raises(MeasureError, match=f"no column '{re.escape(name)}'"):
        post.power_figures(tmp_path)


# the probe arithmetic against the simulator, on a loop with a known margin

@pytest.fixture
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH")
    return path


def test_double_injection_on_a_simulated_two_pole_loop(tmp_path, ngspice):
    subprocess.run([ngspice, "-b", str(CASES / "two_pole_loop.sp")], cwd=tmp_path, check=True,
                   capture_output=True)
    frequency, gain = post._loop(tmp_path, "two_pole")
    margin, crossing = measure.phase_margin(frequency, gain)
    assert margin == pytest.approx(45.0, abs=0.2)
    assert crossing == pytest.approx(10e6, rel=1e-2)
    # 1e5 over the first pole's 70.7 at 10 kHz
    assert measure.gain_db_at(frequency, gain, 10e3) == pytest.approx(63.01, abs=0.02)


def write_loop_steps(folder, sensor, bare):
    """CSA steps of 50 mV for an event from 0.5 to 0.511 us, each ringing once by the share given."""
    with open(folder / "bench.txt", "a") as bench:
        bench.write("event_start 0.5e-6\nevent_end 0.511e-6\n")
    t = np.linspace(0, 1e-6, 10001)
    x = np.clip(t - 0.511e-6, 0, None)
    for case, overshoot in (("sensor", sensor), ("bare", bare)):
        ring = overshoot * np.sin(2 * np.pi * x / 20e-9) * (x < 10e-9)
        step = 0.35 + 0.05 * (np.clip((t - 0.5e-6) / 11e-9, 0, 1) + ring)
        write_table(folder / f"loop_{case}_step.txt", {"time": t, "v(probe_driver)": step})


@pytest.mark.parametrize("bench, stems", [("loop", ["loop_sensor", "loop_bare"]), ("core_loop", ["core_loop"])])
def test_loop_benches_read_the_simulated_two_pole_loop(tmp_path, ngspice, bench, stems):
    subprocess.run([ngspice, "-b", str(CASES / "two_pole_loop.sp")], cwd=tmp_path, check=True,
                   capture_output=True)
    for stem in stems:
        for side in ("v", "i"):
            shutil.copy(tmp_path / f"two_pole_{side}.txt", tmp_path / f"{stem}_{side}.txt")
    if bench == "loop":
        write_loop_steps(tmp_path, 0.05, 0.3)
    figures = post.BENCHES[bench](tmp_path)
    assert figures["pm_deg"] == pytest.approx(45.0, abs=0.2)
    assert figures["unity_mhz"] == pytest.approx(10.0, rel=1e-2)
    assert figures["gain_10k_db"] == pytest.approx(63.01, abs=0.02)


@pytest.mark.parametrize("sensor, bare", [(0.05, 0.3), (0.3, 0.05)])
def test_loop_reads_each_overshoot_from_its_own_step(tmp_path, ngspice, sensor, bare):
    subprocess.run([ngspice, "-b", str(CASES / "two_pole_loop.sp")], cwd=tmp_path, check=True,
                   capture_output=True)
    for stem in ("loop_sensor", "loop_bare"):
        for side in ("v", "i"):
            shutil.copy(tmp_path / f"two_pole_{side}.txt", tmp_path / f"{stem}_{side}.txt")
    write_loop_steps(tmp_path, sensor, bare)
    figures = post.loop_figures(tmp_path)
    assert figures["csa_overshoot_pct"] == pytest.approx(100 * sensor, abs=0.01)
    assert figures["csa_overshoot_bare_pct"] == pytest.approx(100 * bare, abs=0.01)

    (tmp_path / "loop_bare_step.txt").unlink()
    with pytest.raises(MeasureError, match="loop_bare_step.txt: missing"):
        post.loop_figures(tmp_path)


def test_core_loop_refuses_a_missing_current_run(tmp_path, ngspice):
    subprocess.run([ngspice, "-b", str(CASES / "two_pole_loop.sp")], cwd=tmp_path, check=True,
                   capture_output=True)
    shutil.copy(tmp_path / "two_pole_v.txt", tmp_path / "core_loop_v.txt")
    with pytest.raises(MeasureError, match="core_loop_i.txt: missing"):
        post.core_loop_figures(tmp_path)


# the command

def test_main_prints_figures(tmp_path, capsys):
    pulse_run(tmp_path)
    assert post.main(["pulse", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "gain_mv_fc = 5.4\n" in out
    assert "peaking_us = 0.95\n" in out


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    pulse_run(tmp_path)
    (tmp_path / "pulse.txt").unlink()
    assert post.main(["pulse", str(tmp_path)]) == 1
    assert "pulse.txt: missing" in capsys.readouterr().err


def test_main_refuses_an_unknown_bench_and_folder(tmp_path):
    assert post.main(["nothing", str(tmp_path)]) == 2
    assert post.main(["pulse", str(tmp_path / "absent")]) == 2


SATURATION = [(name, 0.30, 0.10) for name in post.SATURATED]


def write_csa_op(folder, rows, gm_casc=2e-3):
    """Two fingers of every device, the second with the given figures and the first with 10 mV more room."""
    write_values(folder / "bench.txt", [("iref", 8e-6)])
    (folder / "csa_small.txt").write_text(
        "* device finger gm gmb cgd\n"
        f"m1 0 2e-3 0.3e-3 40e-15\nm1 1 2e-3 0.3e-3 60e-15\nmc1 0 {gm_casc} 0 1e-15\n")
    (folder / "csa_sat.txt").write_text("* device finger vds vdsat\n" + "".join(
        f"{n} 0 {float(v) + 0.01} {s}\n{n} 1 {v} {s}\n" if not isinstance(v, str) else f"{n} 0 {v} {s}\n"
        for n, v, s in rows))


def test_csa_op_figures(tmp_path):
    write_csa_op(tmp_path, SATURATION)
    figures = post.csa_op_figures(tmp_path)
    # the cascode halves the input's gm, so the drain swings twice the gate: Cgd (1 + 2)
    assert figures["miller_ff"] == pytest.approx(300.0, rel=1e-9)
    assert figures["cgd_in_ff"] == pytest.approx(100.0, rel=1e-9)
    assert figures["gm_in_ms"] == pytest.approx(4.0, rel=1e-9)
    assert figures["gm_casc_ms"] == pytest.approx(2.0, rel=1e-9)
    assert figures["margin_min_mv"] == pytest.approx(200.0, rel=1e-9)
    assert figures["margin_mp2_mv"] == pytest.approx(200.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [("m1", "mp2"), ("mp2", "m1")])
def test_csa_op_takes_the_smallest_margin_in_either_order(tmp_path, first, second):
    rows = [(n, v, s) for n, v, s in SATURATION if n not in (first, second)]
    rows = [(first, 0.25, 0.20), (second, 0.33, 0.30)] + rows
    write_csa_op(tmp_path, rows)
    figures = post.csa_op_figures(tmp_path)
    assert figures["margin_min_mv"] == pytest.approx(30.0, rel=1e-9)
    assert figures[f"margin_{first}_mv"] == pytest.approx(50.0, rel=1e-9)
    assert figures[f"margin_{second}_mv"] == pytest.approx(30.0, rel=1e-9)


def test_csa_op_reads_a_device_in_triode_as_negative(tmp_path):
    write_csa_op(tmp_path, [("mn4", 0.05, 0.12)] + [row for row in SATURATION if row[0] != "mn4"])
    assert post.csa_op_figures(tmp_path)["margin_min_mv"] == pytest.approx(-70.0, rel=1e-9)


@pytest.mark.parametrize("rows, message", [
    (SATURATION[1:], "no figures for m1"),
    ([("m1", "0.3", "n/a")] + SATURATION[1:], "unreadable line"),
    ([("m1", 0.3, 0.0)] + SATURATION[1:], "Vdsat"),
])
def test_csa_op_refuses_missing_or_garbled_devices(tmp_path, rows, message):
    write_csa_op(tmp_path, rows)
    with pytest.raises(MeasureError, match=message):
        post.csa_op_figures(tmp_path)


def test_csa_op_refuses_a_finger_given_twice(tmp_path):
    write_csa_op(tmp_path, SATURATION)
    with open(tmp_path / "csa_sat.txt", "a") as extra:
        extra.write("m1 1 0.3 0.1\n")
    with pytest.raises(MeasureError, match="unreadable line"):
        post.csa_op_figures(tmp_path)


def test_csa_op_refuses_a_negative_transconductance(tmp_path):
    write_csa_op(tmp_path, SATURATION, gm_casc=-2e-3)
    with pytest.raises(MeasureError, match="must be positive"):
        post.csa_op_figures(tmp_path)


@pytest.mark.parametrize("name", ["csa_sat.txt", "csa_small.txt"])
def test_csa_op_refuses_a_missing_file(tmp_path, name):
    write_csa_op(tmp_path, SATURATION)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.csa_op_figures(tmp_path)


def write_supply(folder, moved=1.2e-3, ratio=(0.05, 0.2, 0.1), baseline=0.85):
    write_values(folder / "bench.txt", [("iref", 8e-6), ("vdd", 1.2), ("charge", 10e-15), ("t_event", 2e-6),
                                        ("t_step", 2e-6), ("step", 0.01)])
    pulse_time = np.linspace(0, 8e-6, 16001)
    write_table(folder / "supply_pulse.txt", {"time": pulse_time,
                                              "v(out)": cr_rc(pulse_time, 2e-6, 1e-6, 0.054, 0.7, -1)})
    step_time = np.linspace(0, 10e-6, 20001)
    write_table(folder / "supply_step.txt", {"time": step_time,
                                             "v(out)": cr_rc(step_time, 2e-6, 50e-9, moved, 0.7, 1)})
    frequency = np.array([1e5, 3e5, 1e6])
    write_table(folder / "supply_ac.txt", {"frequency": frequency + 0j, "v(out)": np.array(ratio) * (1 + 1j) / math.sqrt(2)})
    frequency = np.array([0.01, 0.1, 1.0])
    write_table(folder / "supply_dc.txt", {"frequency": frequency + 0j,
                                           "v(out)": baseline / (1 + 1j * frequency / 600),
                                           "v(vdd)": np.ones(3) + 0j})


def test_supply_figures(tmp_path):
    write_supply(tmp_path)
    figures = post.supply_figures(tmp_path)
    # 1.2 mV against 5.4 mV/fC is 0.222 fC, 1387 electrons
    assert figures["gain_mv_fc"] == pytest.approx(5.4, rel=1e-4)
    assert figures["step_mv"] == pytest.approx(1.2, rel=1e-3)
    assert figures["step_e"] == pytest.approx(1387.1, rel=1e-3)
    assert figures["pad_vdd_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-6)
    assert figures["baseline_mv_v"] == pytest.approx(850.0, rel=1e-5)


def test_supply_figures_print_a_fall_as_its_size(tmp_path):
    write_supply(tmp_path, moved=-0.6e-3, ratio=(0.3, 0.2, 0.1), baseline=-0.12)
    figures = post.supply_figures(tmp_path)
    assert figures["step_mv"] == pytest.approx(0.6, rel=1e-3)
    assert figures["pad_vdd_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    assert figures["baseline_mv_v"] == pytest.approx(-120.0, rel=1e-5)


def test_supply_figures_read_the_band_alone(tmp_path):
    write_supply(tmp_path)
    frequency = np.array([1e3, 1e5, 3e5, 1e6, 1e7])
    write_table(tmp_path / "supply_ac.txt", {"frequency": frequency + 0j,
                                             "v(out)": np.array([0.9, 0.05, 0.2, 0.1, 0.8]) + 0j})
    figures = post.supply_figures(tmp_path)
    assert figures["pad_vdd_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-6)


def test_supply_rejection_as_electrons_per_mv(tmp_path):
    write_supply(tmp_path)
    frequency, rejection = post.supply_rejection(tmp_path)
    # 0.2 mV per mV of VDD against 5.4 mV/fC is 0.037 fC, 231.1 electrons
    assert frequency == pytest.approx([1e5, 3e5, 1e6])
    assert rejection == pytest.approx([57.78, 231.1, 115.6], rel=1e-3)
    assert post.supply_figures(tmp_path)["rejection_e_mv"] == pytest.approx(231.1, rel=1e-3)


def test_supply_rejection_needs_the_event(tmp_path):
    write_supply(tmp_path)
    (tmp_path / "supply_pulse.txt").unlink()
    with pytest.raises(MeasureError, match="supply_pulse.txt: missing"):
        post.supply_rejection(tmp_path)


def test_supply_figures_refuse_a_short_ac_run(tmp_path):
    write_supply(tmp_path)
    write_table(tmp_path / "supply_ac.txt", {"frequency": np.array([1e5, 2e5, 5e5]) + 0j,
                                             "v(out)": np.array([0.1, 0.1, 0.1]) + 0j})
    with pytest.raises(MeasureError, match="does not cover"):
        post.supply_figures(tmp_path)


@pytest.mark.parametrize("name", ["supply_step.txt", "supply_dc.txt"])
def test_supply_figures_refuse_a_missing_run(tmp_path, name):
    write_supply(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match=f"{name}: missing"):
        post.supply_figures(tmp_path)


def test_supply_figures_refuse_a_garbled_dc_run(tmp_path):
    write_supply(tmp_path)
    text = (tmp_path / "supply_dc.txt").read_text().splitlines(keepends=True)
    (tmp_path / "supply_dc.txt").write_text("".join(text[:-1]))
    with pytest.raises(MeasureError, match="fewer than three rows|needs 1 Hz"):
        post.supply_figures(tmp_path)
