"""Figures of each bench, from the files its deck wrote in the run folder.

Run as `python3 -m lufen.post BENCH [FOLDER]`; the folder defaults to $SIGNOFF_DIR. Every figure is
printed as `name = value`. A missing or unreadable file, or a waveform that cannot give a figure,
ends with an error and a non-zero exit status.
"""

import math
import os
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

BOLTZMANN = 1.380649e-23
REFERENCE_CHARGE = 10e-15


def read_table(path):
    """Columns of a file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale.

    A complex vector comes as two columns of the same name; it is returned as one complex column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        raise MeasureError(f"{path.name}: fewer than three rows")
    names = lines[0]
    if any(len(line) != len(names) for line in lines[1:]):
        raise MeasureError(f"{path.name}: rows and header differ in length")
    try:
        rows = np.array([[float(x) for x in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path.name}: unreadable number ({error})") from None

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index]
            index += 1
    return columns


def read_raw(path):
    """Vectors of a real ngspice rawfile written with filetype=ascii (one plot). Variable names may
    hold spaces; a repeated name gets '#2', '#3' and so on."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = path.read_text().splitlines()
    header = {}
    names = []
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key] = value.strip()
        index += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path.name}: no variable or point count") from None
    if header.get("Flags") != "real":
        raise MeasureError(f"{path.name}: only real rawfiles are read")

    try:
        start = lines.index("Values:", index)
    except ValueError:
        raise MeasureError(f"{path.name}: no values") from None
    for line in lines[index + 1:start]:
        fields = line.split("\t")
        if len(fields) != 4 or fields[0] != "":
            raise MeasureError(f"{path.name}: unreadable variable line '{line}'")
        name, copy = fields[2], 1
        while name in names:
            copy += 1
            name = f"{fields[2]}#{copy}"
        names.append(name)
    if len(names) != count:
        raise MeasureError(f"{path.name}: variable list cut short")

    values = [line for line in lines[start + 1:] if line.strip()]
    if len(values) != count * points:
        raise MeasureError(f"{path.name}: {len(values)} values where {count * points} were announced")
    try:
        data = np.array([float(line.split("\t")[-1]) for line in values]).reshape(points, count)
    except ValueError:
        raise MeasureError(f"{path.name}: unreadable value") from None
    if points < 3:
        raise MeasureError(f"{path.name}: fewer than three points")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_values(path):
    """Lines of `key value [value ...]`, as the decks echo them; a key may repeat."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    values = defaultdict(list)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise MeasureError(f"{path.name} line {number}: no value")
        try:
            values[words[0]].extend(float(x) for x in words[1:])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: unreadable value") from None
    return values


def device_spectra(table):
    """Output noise spectrum of each device in ngspice's noise plot, leaving out the total and the
    parts of a device (a part's name is its device's name followed by an underscore)."""
    prefix = "onoise_"
    names = [name[len(prefix):] for name in table if name.startswith(prefix) and name != "onoise_spectrum"]
    devices = {}
    for name in names:
        if not any(other != name and name.startswith(other + "_") for other in names):
            devices[name] = table[prefix + name]
    if not devices:
        raise MeasureError("noise: no device spectra")
    return devices


def read_fingers(path, count):
    """Lines of `device finger value ...` with count values, as {device: [values of each finger]}.
    A `*` starts a comment; a finger given twice, or a line that does not read, fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    devices, seen = defaultdict(list), set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != count + 2 or tuple(words[:2]) in seen:
            raise MeasureError(f"{path.name}: unreadable line '{line}'")
        seen.add(tuple(words[:2]))
        try:
            devices[words[0]].append([float(word) for word in words[2:]])
        except ValueError:
            raise MeasureError(f"{path.name}: unreadable line '{line}'") from None
    if not devices:
        raise MeasureError(f"{path.name}: empty")
    return dict(devices)


def one(values, key):
    found = values.get(key, [])
    if len(found) != 1:
        raise MeasureError(f"bench values: expected one '{key}', found {len(found)}")
    return found[0]


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column '{name}' (have {', '.join(table)})")
    return table[name]


def check_bias(values, least=1e-6):
    current = one(values, "iref")
    if not current > least:
        raise MeasureError(f"bias did not start: reference current {current:g} A")


def headroom(vdd, shaper, pad):
    """Room under the supply at sh_out and above ground at the pad, at rest and at the pulse extreme."""
    return {"sh_top_rest_v": vdd - shaper.baseline, "sh_top_peak_v": vdd - shaper.extreme,
            "out_rest_v": pad.baseline, "out_peak_v": pad.extreme}


# figures of each bench

def pulse_figures(folder):
    values = read_values(folder / "bench.txt")
    check_bias(values)
    charge, t_event, vdd = one(values, "charge"), one(values, "t_event"), one(values, "vdd")
    table = read_table(folder / "pulse.txt")
    time = column(table, "time")
    pad = measure.pulse(time, column(table, "v(out)"), t_event, -1)
    shaper = measure.pulse(time, column(table, "v(xfe.sh_out)"), t_event, -1)
    csa_step, _ = measure.decay_step(time, column(table, "v(xfe.csa_out)"), t_event)

    # the channel's current at rest, imon included, read before the event
    current = measure.average(time, -column(table, "i(vdd)"), 0.1 * t_event, 0.9 * t_event)
    if not current > 0:
        raise MeasureError(f"pulse: the channel draws {current:.3g} A from the supply at rest")
    return {
        "gain_mv_fc": pad.amplitude * 1e3 / (charge * 1e15),
        "supply_ua": current * 1e6,
        "peaking_us": pad.peaking * 1e6,
        "follower_gain": pad.amplitude / shaper.amplitude,
        "csa_step_mv_fc": csa_step * 1e3 / (charge * 1e15),
        **headroom(vdd, shaper, pad),
    }


def linearity_figures(folder):
    values = read_values(folder / "bench.txt")
    check_bias(values)
    t_event, vdd = one(values, "t_event"), one(values, "vdd")
    charges = values.get("charge", [])
    if len(charges) < 3:
        raise MeasureError("linearity: fewer than three events")
    largest = int(np.argmax(charges))
    found = np.nonzero(np.isclose(charges, REFERENCE_CHARGE, rtol=1e-6, atol=0))[0]
    if found.size != 1:
        raise MeasureError("linearity: no 10 fC event to hold the CSA step against")
    reference_index = int(found[0])
    amplitudes, csa_gain = [], {}
    for index, charge in enumerate(charges):
        table = read_table(folder / f"linearity_{index}.txt")
        time = column(table, "time")
        pad = measure.pulse(time, column(table, "v(out)"), t_event, -1)
        amplitudes.append(pad.amplitude)
        if index == largest:
            full_scale = pad
            shaper = measure.pulse(time, column(table, "v(xfe.sh_out)"), t_event, -1)
        if index in (largest, reference_index):
            step, _ = measure.decay_step(time, column(table, "v(xfe.csa_out)"), t_event)
            csa_gain[index] = step / charge
    reference = csa_gain[reference_index]
    return {
        "inl_pct": measure.best_fit_inl(charges, amplitudes),
        "gain_full_scale_mv_fc": full_scale.amplitude * 1e3 / (charges[largest] * 1e15),
        "csa_gain_spread_pct": 100.0 * abs(csa_gain[largest] - reference) / reference,
        **headroom(vdd, shaper, full_scale),
    }


def recovery_figures(folder):
    values = read_values(folder / "bench.txt")
    check_bias(values)
    t_event = one(values, "t_event")
    table = read_table(folder / "recovery.txt")
    time, pad = column(table, "time"), column(table, "v(out)")
    event = measure.pulse(time, pad, t_event, -1)
    return {
        "residue_pct": measure.residue_pct(time, pad, t_event, event.baseline, event.amplitude),
        "peak_mv": event.amplitude * 1e3,
    }


# signal-path devices of the CSA that must stay in saturation
SATURATED = ("m1", "mc1", "mp1", "mp3", "mn1", "mn2", "mn4", "mp2", "mp4", "m5", "mp5")

BLOCKS = {"xcsa": "csa", "xfb": "fbnet", "xshaper.xnet": "shaper_net", "xshaper.xamp": "shaper_amp",
          "xbuf": "buffer", "xbias": "bias"}


def block_of(source):
    """The cell that a noise source of ngspice's summary belongs to, by its instance path."""
    name = source.lower()
    for instance, cell in BLOCKS.items():
        if f"xfe.{instance}." in name:
            return cell
    return "bench"


def noise_figures(folder):
    values = read_values(folder / "bench.txt")
    check_bias(values)
    charge, t_event = one(values, "charge"), one(values, "t_event")
    table = read_table(folder / "noise_pulse.txt")
    pad = measure.pulse(column(table, "time"), column(table, "v(out)"), t_event, -1)
    gain = pad.amplitude / charge

    spectra = read_raw(folder / "noise.raw")
    frequency = column(spectra, "frequency")
    figures = {"enc_e": measure.enc_electrons(frequency, column(spectra, "onoise_spectrum"), gain)}

    shares = defaultdict(float)
    for device, density in device_spectra(spectra).items():
        shares[block_of(device)] += measure.rms_from_density(frequency, density) ** 2
    total = sum(shares.values())
    expected = measure.rms_from_density(frequency, column(spectra, "onoise_spectrum")) ** 2
    if not abs(total - expected) <= 0.01 * expected:
        raise MeasureError("noise: the device spectra do not add up to the output noise")
    for block, power in sorted(shares.items()):
        figures[f"share_{block}_pct"] = 100.0 * power / total


    check = read_values(folder / "rhigh_check.txt")
    kelvin = one(check, "temp") + 273.15
    expected = math.sqrt(4 * BOLTZMANN * kelvin * one(check, "resistance"))
    figures["rhigh_noise_ratio"] = one(check, "density") / expected
    return figures


def csa_op_figures(folder):
    check_bias(read_values(folder / "bench.txt"))
    saturation = read_fingers(folder / "csa_sat.txt", 2)
    small = read_fingers(folder / "csa_small.txt", 3)
    missing = sorted(set(SATURATED) - set(saturation)) + sorted({"m1", "mc1"} - set(small))
    if missing:
        raise MeasureError(f"csa_op: no figures for {', '.join(missing)}")

    margins = {}
    for name, rows in saturation.items():
        for vds, vdsat in rows:
            if not (vds >= 0 and vdsat > 0):
                raise MeasureError(f"csa_op: {name} has |Vds| {vds:g} V and |Vdsat| {vdsat:g} V")
        margins[name] = min(vds - vdsat for vds, vdsat in rows)

    gm_in = sum(gm for gm, _, _ in small["m1"])
    gm_casc = sum(gm + gmb for gm, gmb, _ in small["mc1"])
    cgd = sum(cgd for _, _, cgd in small["m1"])
    if not (cgd > 0 and gm_in > 0 and gm_casc > 0):
        raise MeasureError("csa_op: CSA operating point figures must be positive")
    figures = {"cgd_in_ff": cgd * 1e15, "gm_in_ms": gm_in * 1e3, "gm_casc_ms": gm_casc * 1e3,
               "miller_ff": cgd * (1 + gm_in / gm_casc) * 1e15,
               "margin_min_mv": min(margins[name] for name in SATURATED) * 1e3}
    figures.update({f"margin_{name}_mv": margins[name] * 1e3 for name in SATURATED})
    return figures


def _loop(folder, stem):
    voltages = read_table(folder / f"{stem}_v.txt")
    currents = read_table(folder / f"{stem}_i.txt")
    frequency = np.real(column(voltages, "frequency"))
    if not np.allclose(frequency, np.real(column(currents, "frequency"))):
        raise MeasureError(f"{stem}: the two runs have different frequencies")
    gain = measure.loop_gain(column(voltages, "v(probe_driver)"), column(voltages, "v(probe_load)"),
                             column(currents, "i(vprobe)"))
    return frequency, gain


def _charge_loop(folder, stem):
    """Margin, crossing and gain at 10 kHz of the charge loop with the sensor."""
    frequency, gain = _loop(folder, stem)
    margin, crossing = measure.phase_margin(frequency, gain)
    return {"pm_deg": margin, "unity_mhz": crossing / 1e6, "gain_10k_db": measure.gain_db_at(frequency, gain, 10e3)}


def loop_figures(folder):
    values = read_values(folder / "bench.txt")
    check_bias(values)
    figures = _charge_loop(folder, "loop_sensor")
    bare, bare_crossing = measure.phase_margin(*_loop(folder, "loop_bare"))
    figures.update({"pm_bare_deg": bare, "unity_bare_mhz": bare_crossing / 1e6})

    event = one(values, "event_start"), one(values, "event_end")
    for case, name in (("sensor", "csa_overshoot_pct"), ("bare", "csa_overshoot_bare_pct")):
        table = read_table(folder / f"loop_{case}_step.txt")
        figures[name], _ = measure.step_overshoot(column(table, "time"), column(table, "v(probe_driver)"), *event)
    return figures


def core_loop_figures(folder):
    check_bias(read_values(folder / "bench.txt"))
    return _charge_loop(folder, "core_loop")


def shaper_loop_figures(folder):
    check_bias(read_values(folder / "bench.txt"))
    margin, crossing = measure.phase_margin(*_loop(folder, "shaper_loop"))
    return {"pm_deg": margin, "unity_mhz": crossing / 1e6}


def _settled(table, start, stop, sense_ohm):
    time = column(table, "time")
    reference = measure.average(time, column(table, "i(vmon)"), start, stop)
    kick_volts = column(table, "v(xfe.xbias.kick_p)") - column(table, "v(xfe.xbias.kick_n)")
    kick = measure.average(time, kick_volts, start, stop) / sense_ohm
    return reference, abs(kick), measure.average(time, column(table, "v(in)"), start, stop)


# middle of the input device's Vgs over the corners, where the charge loop holds `in` at rest
IN_MIDDLE = 0.35


def startup_figures(folder):
    values = read_values(folder / "bench.txt")
    sense_ohm = one(values, "kick_sense_ohm")
    results = []
    for ramp in ("fast", "slow"):
        stop = one(values, f"{ramp}_stop")
        results.append(_settled(read_table(folder / f"startup_{ramp}.txt"),
                                stop - one(values, "settle_window"), stop, sense_ohm))
    references = [reference for reference, _, _ in results]
    if min(references) <= 0:
        # no share of a dead reference: the release row goes without its figure and fails
        return {"iref_ua": min(references) * 1e6}
    # A latched charge loop holds `in` near a rail, so the ramp that left it farthest from the
    # middle is the one reported.
    return {
        "iref_ua": min(references) * 1e6,
        "kick_pct": max(100.0 * kick / reference for reference, kick, _ in results),
        "iref_fast_ua": references[0] * 1e6,
        "iref_slow_ua": references[1] * 1e6,
        "csa_in_v": max((level for _, _, level in results), key=lambda level: abs(level - IN_MIDDLE)),
    }


# band of the pad-over-VDD figure; the ac run itself spans more for the rejection curve
SUPPLY_BAND = (1e5, 1e6)


def _supply_gain(folder, values):
    """Pad gain of the steady-supply event, in V/C."""
    charge, t_event = one(values, "charge"), one(values, "t_event")
    table = read_table(folder / "supply_pulse.txt")
    pad = measure.pulse(column(table, "time"), column(table, "v(out)"), t_event, -1)
    return pad.amplitude / charge


def _electrons_per_mv(ratio, gain):
    return ratio * 1e-3 / gain / measure.ELECTRON_CHARGE


def supply_rejection(folder):
    """Pad response to VDD against frequency as charge per mV of supply: (frequency, electrons per mV)."""
    values = read_values(folder / "bench.txt")
    check_bias(values)
    gain = _supply_gain(folder, values)
    table = read_table(folder / "supply_ac.txt")
    return np.real(column(table, "frequency")), _electrons_per_mv(np.abs(column(table, "v(out)")), gain)


def supply_figures(folder):
    values = read_values(folder / "bench.txt")
    check_bias(values)
    t_step, step = one(values, "t_step"), one(values, "step")
    if not step > 0:
        raise MeasureError(f"supply: step of {step:g} V")
    gain = _supply_gain(folder, values)

    table = read_table(folder / "supply_step.txt")
    moved, _ = measure.step_response(column(table, "time"), column(table, "v(out)"), t_step)

    table = read_table(folder / "supply_ac.txt")
    frequency = np.real(column(table, "frequency"))
    ratio = np.abs(column(table, "v(out)"))
    low, high = SUPPLY_BAND
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasureError("supply: the ac run does not cover 100 kHz to 1 MHz")
    band = (frequency >= low * 0.999) & (frequency <= high * 1.001)

    table = read_table(folder / "supply_dc.txt")
    baseline = measure.low_frequency_ratio(np.real(column(table, "frequency")),
                                           column(table, "v(out)") / column(table, "v(vdd)"), 1.0)
    return {
        "step_e": abs(moved) / gain / measure.ELECTRON_CHARGE,
        "step_mv": abs(moved) * 1e3,
        "gain_mv_fc": gain * 1e-12,
        "pad_vdd_db": 20 * math.log10(float(np.max(ratio[band]))),
        "rejection_e_mv": float(np.max(_electrons_per_mv(ratio[band], gain))),
        "baseline_mv_v": baseline * 1e3,
    }


# largest pad drift over the quiet window for a baseline that settling can be read against
BASELINE_DRIFT = 0.2e-3

# supply source of each block in the power bench; the bias block's includes imon
SUPPLIES = {"bias": "i(vbias)", "csa": "i(vcsa)", "shaper_amp": "i(vamp)", "buffer": "i(vbuf)"}


def power_figures(folder):
    values = read_values(folder / "bench.txt")
    table = read_table(folder / "power.txt")
    time, window = column(table, "time"), (one(values, "quiet_start"), one(values, "quiet_stop"))
    check_bias({"iref": [measure.average(time, column(table, "i(vmon)"), *window)]})
    current = measure.average(time, -column(table, "i(vdd)"), *window)
    blocks = {block: measure.average(time, column(table, source), *window) for block, source in SUPPLIES.items()}
    if not all(block_current > 0 for block_current in blocks.values()):
        raise MeasureError(f"power: a block draws no current from the supply ({blocks})")
    if not abs(sum(blocks.values()) - current) <= 0.01 * current:
        raise MeasureError("power: the blocks' currents do not add up to the supply current")

    # settling is counted from 0, where the deck starts the supply ramp
    pad = column(table, "v(out)")
    final = measure.average(time, pad, *window)
    drift = abs(measure.drift(time, pad, *window))
    if drift > BASELINE_DRIFT:
        raise MeasureError(f"power: the pad drifts by {drift * 1e3:.3g} mV over the quiet window")
    settle = measure.settling_time(time, pad, final, 1e-3)
    if settle >= window[0]:
        raise MeasureError("power: the pad settles within 1 mV only inside the quiet window")
    figures = {"supply_mw": one(values, "vdd") * current * 1e3, "supply_ua": current * 1e6}
    figures.update({f"{block}_ua": block_current * 1e6 for block, block_current in blocks.items()})
    figures.update({"settle_ms": settle * 1e3, "baseline_drift_mv": drift * 1e3})
    return figures


BENCHES = {
    "pulse": pulse_figures,
    "linearity": linearity_figures,
    "recovery": recovery_figures,
    "noise": noise_figures,
    "csa_op": csa_op_figures,
    "loop": loop_figures,
    "shaper_loop": shaper_loop_figures,
    "core_loop": core_loop_figures,
    "startup": startup_figures,
    "supply": supply_figures,
    "power": power_figures,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python3 -m lufen.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1]) if len(argv) == 2 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("lufen.post: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"lufen.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"lufen.post {argv[0]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
