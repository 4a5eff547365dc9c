"""Draws the noise-budget module's ENC against CR-RC peaking time at each corner, with the noise bench's ENC at 1 us."""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lufen import noise_budget  # noqa: E402
from lufen.measure import MeasureError  # noqa: E402
from lufen.post import read_fingers, read_table, read_values  # noqa: E402

CORNERS = ("slow_cold", "tt", "fast_hot")
OUT = Path(__file__).resolve().parent
VACUUM_PERMITTIVITY = 8.8541878128e-12

DETECTOR_F = 2e-12
FEEDBACK_F = 0.2e-12
FEEDBACK_LEGS = 50
PEAKING_S = 1e-6
LIMIT_E = 300

INPUT_DEVICE = "sg13_lv_nmos l=1u w=250u ng=50 m=1"
CASCODE = "sg13_lv_nmos l=0.3u w=100u ng=10 m=1"
PROBE = "@n.{}.nsg13_lv_nmos[{}]"

# white drain noise at the top of the sweep, flicker a decade above its bottom, slope to 1 kHz
WHITE_HZ = 100e6
FLICKER_HZ = 10.0
SLOPE_HZ = 1e3
LOAD_HZ = 1e6

SWEEP = """lufen-charge enc_peaking: drain current of the input device and its cascode against gate voltage
{header}
Vg g 0 0
Vd d 0 {vds_in}
Xm1 d g 0 0 {input_device}
Vc gc 0 0
Vcs cs 0 {vds_in}
Vcd cd 0 {vd_casc}
Xmc1 cd gc cs 0 {cascode}

.control
set wr_singlescale
set wr_vecnames
dc vg 0 1 1m
let id_in = -i(vd)
wrdata sweep_in.txt id_in
dc vc 0 1.3 1m
let id_casc = -i(vcd)
wrdata sweep_casc.txt id_casc
.endc
.end
"""

DEVICE = """lufen-charge enc_peaking: operating point, capacitances and drain noise of the input device
{header}
Vg g 0 {vg} ac 1
Vd d 0 {vds_in}
Xm1 d g 0 0 {input_device}
Hsense sense 0 Vd 1

* the input pair, to read the load at M1's drain
Vgp gp 0 {vg}
Xm1p nd gp 0 0 {input_device}
Vcas cas 0 {vcas}
Xmc1p pd cas nd 0 {cascode}
Vpd pd 0 {vd_casc}
Itest 0 nd dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
{probes}
let vnd = v(nd)
echo "vnd $&vnd" >> device.txt

noise v(sense) vg dec 20 1 100meg
setplot noise1
wrdata noise.txt onoise_spectrum

ac lin 1 {load_hz} {load_hz}
let zreal = real(v(nd))
let zimag = imag(v(nd))
echo "zreal $&zreal" >> device.txt
echo "zimag $&zimag" >> device.txt
.endc
.end
"""

READ = {"ids": "ids", "gm": "gm", "cgs": "cgs", "cgsol": "cgsol", "cgb": "cgb", "cgd": "cgd",
        "cgdol": "cgdol", "ige": "ige", "leff": "leff", "tox": "lp_tox", "epsrox": "lp_epsrox"}


NOTES = """\
Cgs is the gate's capacitance to source and body, bench_Cgd the csa_op bench's Cgd of the drawn M1.
Rf, gate and M1 are the module's terms (M1 holds thermal, flicker and Miller noise), bench_Rf and
bench_csa the bench's fbnet and csa shares, bench_us the pulse bench's peaking time and module_at
the module at that peaking time. The module is not tuned to the bench. It leaves out the rise of the
distributed Rf's noise current above 4kT/R in the shaper band, Rpz, Rd and Rs, the shaper op-amp,
the folding source, cascode and sink, the buffer, the bias lines, and the correlation of En and In.
It takes an ideal CR-RC shaper at 1 us, while the channel's own shaper peaks at bench_us, and
8kT/(3gm) for the white drain noise, which the kit's model gives white_x times higher.""".splitlines()


class RunError(Exception):
    pass


def printed(path, name):
    """One figure printed as `name = value` in a signoff log."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise RunError(f"{path}: expected one '{name} = ...', found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise RunError(f"{path}: unreadable {name} '{found[0]}'") from None


def single(values, key, path):
    found = values.get(key, [])
    if len(found) != 1:
        raise RunError(f"{path}: expected one '{key}', found {len(found)}")
    return found[0]


def header_of(path):
    if not Path(path).is_file():
        raise RunError(f"{path}: missing")
    text = Path(path).read_text()
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.M)
    if not re.search(r"^\.lib\s.*cornerMOSlv\.lib", text, re.M) or not temperature:
        raise RunError(f"{path}: no MOS corner or temperature")
    return text, float(temperature.group(1)) + 273.15


def mean_vds(devices, name, path):
    if name not in devices:
        raise RunError(f"{path}: no {name}")
    return float(np.mean([vds for vds, _ in devices[name]]))


def bench(spec, corner):
    """What the signoff run gives at one corner: the model header, the channel's figures for M1 and
    MC1, one rhigh leg, and the noise bench's ENC."""
    operating = spec / "csa_op" / corner
    noise = spec / "noise" / corner
    header, kelvin = header_of(operating / "header.spice")
    saturation = read_fingers(operating / "csa_sat.txt", 2)
    leg = read_values(noise / "rhigh_check.txt")
    enc = printed(noise / "post.log", "enc_e")
    return {
        "header": header,
        "kelvin": kelvin,
        "vds_in": mean_vds(saturation, "m1", operating / "csa_sat.txt"),
        "vds_casc": mean_vds(saturation, "mc1", operating / "csa_sat.txt"),
        "gm_in": printed(operating / "command.log", "gm_in_ms") * 1e-3,
        "gm_casc": printed(operating / "command.log", "gm_casc_ms") * 1e-3,
        "cgd_in": printed(operating / "command.log", "cgd_in_ff") * 1e-15,
        "feedback_ohm": FEEDBACK_LEGS * single(leg, "resistance", noise / "rhigh_check.txt"),
        "enc_e": enc,
        "peaking_s": printed(spec / "pulse" / corner / "post.log", "peaking_us") * 1e-6,
        "fbnet_e": enc * math.sqrt(printed(noise / "post.log", "share_fbnet_pct") / 100),
        "csa_e": enc * math.sqrt(printed(noise / "post.log", "share_csa_pct") / 100),
    }


def spice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("PDK_ROOT"):
        raise RunError("PDK_ROOT is not set")
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {osdi / model}" for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    text = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M | re.I):
        raise RunError(f"ngspice failed on {folder / name}.sp (see its log)")


def crossing(x, y, target):
    """First x where y rises through target, linearly interpolated."""
    above = np.nonzero(y >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise RunError(f"the sweep never rises through {target:g}")
    index = above[0]
    return float(np.interp(target, y[index - 1:index + 1], x[index - 1:index + 1]))


def bias(folder, figures):
    """Gate voltages that give the channel's gm_in on M1 and the same current through MC1."""
    vd_casc = figures["vds_in"] + figures["vds_casc"]
    spice(folder, "sweep", SWEEP.format(header=figures["header"], vds_in=figures["vds_in"], vd_casc=vd_casc,
                                        input_device=INPUT_DEVICE, cascode=CASCODE))
    sweep = read_table(folder / "sweep_in.txt")
    gate, current = sweep["v-sweep"], sweep["id_in"]
    vg = crossing(gate, np.gradient(current, gate), figures["gm_in"])
    drain_current = float(np.interp(vg, gate, current))
    sweep = read_table(folder / "sweep_casc.txt")
    vcas = crossing(sweep["v-sweep"], sweep["id_casc"], drain_current)
    return vg, vcas, vd_casc


def device(folder, figures):
    vg, vcas, vd_casc = bias(folder, figures)
    probes = []
    for name, parameter in READ.items():
        probes += [f"let {name} = {PROBE.format('xm1', parameter)}", f'echo "{name} $&{name}" >> device.txt']
    (folder / "device.txt").unlink(missing_ok=True)
    spice(folder, "device", DEVICE.format(header=figures["header"], vg=vg, vcas=vcas, vds_in=figures["vds_in"],
                                          vd_casc=vd_casc, input_device=INPUT_DEVICE, cascode=CASCODE,
                                          probes="\n".join(probes), load_hz=LOAD_HZ))
    values = read_values(folder / "device.txt")
    read = {name: single(values, name, folder / "device.txt") for name in list(READ) + ["vnd", "zreal", "zimag"]}

    if abs(read["gm"] / figures["gm_in"] - 1) > 0.01:
        raise RunError(f"{folder}: gm {read['gm']:g} S misses the channel's {figures['gm_in']:g} S")
    if abs(read["vnd"] / figures["vds_in"] - 1) > 0.05:
        raise RunError(f"{folder}: the pair sets M1's drain at {read['vnd']:g} V, not {figures['vds_in']:g} V")

    # equivalent KF and flicker slope
    spectrum = read_table(folder / "noise.txt")
    frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"] ** 2
    cox = read["epsrox"] * VACUUM_PERMITTIVITY / read["tox"]
    kf = noise_budget.equivalent_kf(frequency, density, read["ids"], cox, read["leff"], FLICKER_HZ, WHITE_HZ)
    upper = noise_budget.equivalent_kf(frequency, density, read["ids"], cox, read["leff"], SLOPE_HZ, WHITE_HZ)
    white = float(np.interp(WHITE_HZ, frequency, density))

    # load at M1's drain, with M1's own Cgd taken out because the Miller terms hold it
    admittance = 1 / complex(read["zreal"], read["zimag"])
    cgd = read["cgd"] + read["cgdol"]
    load_f = admittance.imag / (2 * math.pi * LOAD_HZ) - cgd
    if not (admittance.real > 0 and load_f > 0):
        raise RunError(f"{folder}: no resistive and capacitive load at M1's drain ({admittance:g} S)")

    stage = noise_budget.FrontEnd(
        gm_s=read["gm"], drain_current_a=read["ids"], cgs_f=read["cgs"] + read["cgsol"] + read["cgb"], cgd_f=cgd,
        load_ohm=1 / admittance.real, load_f=load_f, kf=kf,
        cox_f_m2=cox, length_m=read["leff"], detector_f=DETECTOR_F, feedback_f=FEEDBACK_F,
        feedback_ohm=figures["feedback_ohm"], gate_current_a=abs(read["ige"]), temperature_k=figures["kelvin"])
    extra = {"white_ratio": white / (8 * noise_budget.BOLTZMANN * figures["kelvin"] * read["gm"] / 3),
             "flicker_slope": 1 + math.log(kf / upper) / math.log(SLOPE_HZ / FLICKER_HZ)}
    return stage, extra


def draw(curves, points):
    peaking = np.logspace(-7, -5, 121)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        line, = axis.loglog(peaking * 1e6, curves[corner].enc_e(peaking), label=f"{corner}, module")
        axis.plot(PEAKING_S * 1e6, points[corner]["enc_e"], "o", color=line.get_color(), label=f"{corner}, bench")
    axis.axhline(LIMIT_E, color="grey", linestyle=":", label="specification")
    axis.set(xlabel="peaking time (us)", ylabel="ENC (e- rms)", title="ENC against CR-RC peaking time",
             ylim=(80, 1200))
    for scale in (axis.xaxis, axis.yaxis):
        scale.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(OUT / "enc_peaking.png", dpi=80)


def table(names, rows):
    lines = [" ".join(f"{name:>10}" for name in names)]
    for row in rows:
        lines.append(" ".join(f"{value:>10}" if isinstance(value, str) else f"{value:>10.4g}" for value in row))
    return lines


def shown(path):
    """A path as the project sees it: relative to its root where it lies inside."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def report(curves, extras, points, command, spec):
    lines = [f"Generated by doc/enc_peaking.py on {datetime.date.today().isoformat()} ({command}); do not edit.",
             f"Bench figures: the csa_op, noise and pulse benches of the signoff run in {shown(spec)} (extracted core).",
             "Module figures: lufen/noise_budget.py, CR-RC, with the input device (gate current included)",
             "and Rf alone, from one device of M1's size biased at the channel's gm and Vds.", "",
             "Input device at each corner"]
    rows = []
    for corner in CORNERS:
        stage, extra = curves[corner], extras[corner]
        rows.append((corner, stage.gm_s * 1e3, stage.drain_current_a * 1e6, stage.cgs_f * 1e12,
                     stage.cgd_f * 1e15, points[corner]["cgd_in"] * 1e15, stage.miller_f() * 1e15,
                     stage.capacitance_f() * 1e12, stage.feedback_ohm * 1e-6, stage.kf, stage.corner_hz() * 1e-3,
                     extra["white_ratio"], extra["flicker_slope"]))
    lines += table(("corner", "gm_mS", "Id_uA", "Cgs_pF", "Cgd_fF", "bench_Cgd", "Miller_fF", "C_in_pF",
                    "Rf_MOhm", "KF", "fc_kHz", "white_x", "slope"), rows)

    lines += ["", "ENC at 1 us peaking, e- rms"]
    rows = []
    for corner in CORNERS:
        stage, bench_values = curves[corner], points[corner]
        terms = stage.terms_e(PEAKING_S)
        module = stage.enc_e(PEAKING_S)
        device = math.sqrt(terms["thermal"] ** 2 + terms["flicker"] ** 2 + terms["miller"] ** 2)
        rows.append((corner, terms["feedback"], terms["gate"], device, module, bench_values["fbnet_e"],
                     bench_values["csa_e"], bench_values["enc_e"], bench_values["enc_e"] - module,
                     bench_values["peaking_s"] * 1e6, stage.enc_e(bench_values["peaking_s"]),
                     stage.optimum_peaking_s() * 1e6))
    lines += table(("corner", "Rf", "gate", "M1", "module", "bench_Rf", "bench_csa", "bench", "difference",
                    "bench_us", "module_at", "optimum_us"), rows)
    lines += ["", *NOTES]
    text = "\n".join(lines) + "\n"
    (OUT / "enc_peaking.txt").write_text(text)
    print(text, end="")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default=str(ROOT / "build" / "signoff" / "lufen_charge" / "spec"),
                        help="spec folder of a signoff run, with csa_op, noise and pulse runs at each corner")
    parser.add_argument("--work", default=str(ROOT / "build" / "enc_peaking"), help="folder for the device decks")
    arguments = parser.parse_args(argv)
    spec, work = Path(arguments.spec).resolve(), Path(arguments.work).resolve()

    curves, extras, points = {}, {}, {}
    for corner in CORNERS:
        figures = bench(spec, corner)
        curves[corner], extras[corner] = device(work / corner, figures)
        points[corner] = figures
    draw(curves, points)
    command = " ".join(["python3", "doc/enc_peaking.py"] + argv)
    report(curves, extras, points, command, spec)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RunError, MeasureError, ValueError) as error:
        print(f"enc_peaking: {error}", file=sys.stderr)
        sys.exit(1)
