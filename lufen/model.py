"""Model bench: fits the channel's Verilog-A model at one corner and holds it against the transistors."""

import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, post
from .csa_op import RunError, environment, subcircuit
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCE = ROOT / "model" / "lufen_charge.va"
PARAMS = "model_params.txt"

SENSOR = 2e-12

# the lines of an ngspice log that void a run
ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


# netlist of the feedback network

@dataclass
class Legs:
    ground: int
    guard: int
    width: float
    length: float


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with its scale suffix (1.5u, 0.1234m, 2meg)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not found:
        raise MeasureError(f"'{text}' is not a number")
    return float(found.group(1)) * SI.get(found.group(2) or "", 1.0)


def fbnet_legs(netlist):
    """Leg counts and size of Rf from the fbnet subcircuit: the legs are followed from in to out,
    and those nearest in must have their body on vss, the others on out."""
    try:
        lines = subcircuit(netlist, "fbnet")
    except RunError as error:
        raise MeasureError(str(error)) from None
    legs = []
    for line in lines:
        words = line.split()
        if len(words) >= 5 and words[0].lower().startswith("x") and words[4].lower() == "rhigh":
            values = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
            if "w" not in values or "l" not in values:
                raise MeasureError(f"fbnet: {words[0]} has no w or l")
            legs.append((words[1], words[2], words[3], number(values["w"]), number(values["l"])))
    if not legs:
        raise MeasureError("fbnet: no rhigh legs")

    order, node, left = [], "in", list(legs)
    while node != "out":
        found = [leg for leg in left if node in leg[:2]]
        if len(found) != 1:
            raise MeasureError(f"fbnet: {len(found)} legs continue the line at {node}")
        leg = found[0]
        left.remove(leg)
        order.append(leg)
        node = leg[1] if leg[0] == node else leg[0]
    if left:
        raise MeasureError(f"fbnet: {len(left)} legs are not on the line from in to out")

    bodies = [leg[2] for leg in order]
    ground = next((index for index, body in enumerate(bodies) if body != "vss"), len(bodies))
    if ground == 0 or any(body != "out" for body in bodies[ground:]) or ground == len(bodies):
        raise MeasureError(f"fbnet: bodies from in to out are {' '.join(bodies)}, not vss then out")
    sizes = {(leg[3], leg[4]) for leg in order}
    if len(sizes) != 1:
        raise MeasureError("fbnet: legs of different sizes")
    width, length = sizes.pop()
    return Legs(ground, len(bodies) - ground, width, length)


# decks

def deck(name, header, netlist, settings=None, lines=None):
    """A bench deck with the corner's header and the netlist under test after its title line.
    settings replace values on its .param lines; lines replace its `* MODEL:` mark."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    title, _, body = path.read_text().partition("\n")
    settings = dict(settings or {})
    done = set()

    def replace(line):
        if line.lower().startswith(".param"):
            for key, value in settings.items():
                line, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={value}", line)
                if count:
                    done.add(key)
        if lines is not None and line.startswith("* MODEL:"):
            done.add("* MODEL:")
            return "\n".join(lines)
        return line

    body = "\n".join(replace(line) for line in body.splitlines())
    missing = set(settings) - done
    if lines is not None and "* MODEL:" not in done:
        missing.add("the MODEL mark")
    if missing:
        raise RunError(f"{path.name}: no place for {', '.join(sorted(missing))}")
    includes = "".join(f".include {path}\n" for path in (header, netlist) if path)
    return f"{title}\n{includes}{body}\n"


def simulate(folder, text, osdi=None):
    """Runs one deck in its own folder; any error in the log fails the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    if osdi:
        title, _, body = text.partition("\n")
        text = f"{title}\n.control\npre_osdi {osdi}\n.endc\n{body}"
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    found = ERRORS.search((folder / "run.log").read_text())
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {result.returncode}"
        raise RunError(f"ngspice failed in {folder} ({reason})")
    return folder


# fits

def amplifier(frequency, v_in, v_out, band=(300e3, 3e6)):
    """DC gain and gain-bandwidth of the CSA as a one-pole amplifier, from the loop's AC run:
    A0 at the lowest frequency, GBW as the median of |A| f over the band where it falls at 20 dB
    per decade."""
    f, gain = measure._series(frequency, -np.asarray(v_out) / np.asarray(v_in), "amplifier")
    a0 = float(np.abs(gain[0]))
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError("amplifier: the sweep does not cover the gain-bandwidth band")
    if np.real(gain[0]) <= 0:
        raise MeasureError("amplifier: the CSA does not invert at the lowest frequency")
    gbw = float(np.median(np.abs(gain[inside]) * f[inside]))
    if not (a0 > 1 and gbw > 0):
        raise MeasureError(f"amplifier: A0 {a0:g} and GBW {gbw:g} Hz")
    return a0, gbw


def input_capacitance(frequency, v_in, v_out, band=(1e6, 30e6)):
    """Feedback and total input capacitance from the current fed into the CSA input. With 1 A in,
    1/(jw v_out) = Cf + Ct/A + G/(jw), A = -v_out/v_in, fitted by least squares over the band."""
    f, v_out = measure._series(frequency, v_out, "input capacitance")
    v_in = np.asarray(v_in)
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 4:
        raise MeasureError("input capacitance: the sweep does not cover the band")
    w = 2 * math.pi * f[inside]
    target = 1 / (1j * w * v_out[inside])
    columns = np.column_stack([np.ones(w.size), -v_in[inside] / v_out[inside], 1 / (1j * w)])
    solution = np.linalg.lstsq(np.vstack([columns.real, columns.imag]),
                               np.concatenate([target.real, target.imag]), rcond=None)[0]
    cf, ct = float(solution[0]), float(solution[1])
    if not (cf > 0 and ct > cf):
        raise MeasureError(f"input capacitance: Cf {cf:g} F and Ct {ct:g} F")
    return cf, ct


def knee(x, y, level, slope):
    """Half-width of the knee of a limit at `level`, for y relative to rest against a drive x that
    moves away from rest with `slope` at first. The model joins line and level with a parabola,
    whose slope is half the first a quarter of its half-width from the level; the transistors'
    curve is read where its slope first halves beyond half the way to the level."""
    x, y = measure._series(x, y, "limit")
    local = np.abs(np.gradient(y, x))
    half = np.nonzero((np.abs(y) > 0.5 * abs(level)) & (local < 0.5 * abs(slope)))[0]
    if slope == 0 or half.size == 0 or half[0] == 0:
        raise MeasureError("limit: the swing does not reach its limit")
    k = half[0]
    share = (local[k - 1] - 0.5 * abs(slope)) / (local[k - 1] - local[k])
    width = 4 * abs(level - (y[k - 1] + share * (y[k] - y[k - 1])))
    if not 0 < width < abs(level):
        raise MeasureError(f"limit: a knee of {width:g} V at {level:g} V from rest would bend the signal at rest")
    return float(width)


def outward(x, y):
    """The points of a sweep where the drive x passes every earlier value, from where it leaves zero."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    keep, highest = [], 0.0
    for index, value in enumerate(x):
        if value > highest:
            keep.append(index)
            highest = value
    return x[keep], y[keep]


def swing(x, y, rest):
    """Limit and knee of one direction of a swing from rest, y against a drive x that moves away
    from rest; returns (slope, limit relative to rest, knee). The slope is taken from 10% to 50% of
    the limit, clear of the lag with which a ramp starts."""
    x, y = measure._series(x, y, "swing")
    y = y - rest
    share = np.abs(y) / np.max(np.abs(y))
    linear = (share > 0.1) & (share < 0.5)
    if np.count_nonzero(linear) < 3:
        raise MeasureError("swing: too few points before the limit")
    slope = float(np.polyfit(x[linear], y[linear], 1)[0])
    level = float(y[np.argmax(np.abs(y))])
    return slope, level, knee(x, y, level, slope)


def response(frequency, gain, zeros, poles, pairs=()):
    """K prod(1 + s tz) / prod(1 + s tp) / prod(1 + s t/q + (s t)^2) at each frequency."""
    s = 2j * math.pi * np.asarray(frequency)
    value = np.full(s.shape, gain, dtype=complex)
    for tau in zeros:
        value = value * (1 + s * tau)
    for tau in poles:
        value = value / (1 + s * tau)
    for tau, quality in pairs:
        value = value / (1 + s * tau / quality + (s * tau) ** 2)
    return value


def rational(frequency, h, zeros, poles, rounds=30):
    """Zeros and poles (roots in s) of N(s)/D(s) fitted to a transfer by linear least squares on
    N(s) - H (D(s) - 1) = H, reweighted by 1/|D| each round (Sanathanan-Koerner), and N(0)."""
    scale = 2 * math.pi * math.sqrt(frequency[0] * frequency[-1])
    s = 2j * math.pi * np.asarray(frequency) / scale
    weight = np.ones(s.size)
    for _ in range(rounds):
        columns = [s ** k for k in range(zeros + 1)] + [-h * s ** k for k in range(1, poles + 1)]
        matrix = np.column_stack(columns) * weight[:, None]
        target = h * weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(np.polyval(denominator[::-1], s))
    numerator = solution[:zeros + 1]
    roots = [np.roots(coefficients[::-1]) * scale if len(coefficients) > 1 else np.array([])
             for coefficients in (numerator, denominator)]
    return float(numerator[0]), roots[0], roots[1]


def levenberg(residual, start, rounds=300):
    """Least squares of a residual vector by Levenberg-Marquardt with a numerical Jacobian."""
    p, damping = np.asarray(start, dtype=float), 1e-3
    error = residual(p)
    for _ in range(rounds):
        jacobian = np.empty((error.size, p.size))
        for k in range(p.size):
            step = np.zeros(p.size)
            step[k] = 1e-6
            jacobian[:, k] = (residual(p + step) - residual(p - step)) / 2e-6
        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ error)
        trial = residual(p + move)
        if trial @ trial < error @ error:
            p, error, damping = p + move, trial, damping / 3
            if np.max(np.abs(move)) < 1e-10:
                break
        else:
            damping *= 4
            if damping > 1e12:
                break
    return p, error


def _band(frequency, h, band, unknowns):
    f, h = measure._series(frequency, h, "transfer")
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 2 * unknowns:
        raise MeasureError("transfer: too few points in the band")
    h = np.asarray(h, dtype=complex)[inside]
    if np.any(h == 0):
        raise MeasureError("transfer: a zero response")
    return f[inside], h


def _log_error(model, h):
    ratio = np.log(model / h)
    return np.concatenate([ratio.real, np.angle(np.exp(1j * ratio.imag))])


def _worst(error):
    half = error.size // 2
    return float(np.max(np.abs(np.exp(error[:half] + 1j * error[half:]) - 1)))


def fit_transfer(frequency, h, zeros, poles, band):
    """Gain and real time constants of K prod(1 + s tz) / prod(1 + s tp) fitted to a transfer over a
    band, on the log of their ratio; returns (gain, zeros, poles, worst error)."""
    f, h = _band(frequency, h, band, 1 + zeros + poles)
    gain, zero_roots, pole_roots = rational(f, h, zeros, poles)
    if gain == 0 or np.sign(gain) != np.sign(h[0].real):
        gain = h[0].real
    sign = math.copysign(1.0, gain)
    start = np.log([abs(gain)] + [1 / abs(root) for root in zero_roots] + [1 / abs(root) for root in pole_roots])

    def residual(p):
        return _log_error(response(f, sign * math.exp(p[0]), np.exp(p[1:1 + zeros]), np.exp(p[1 + zeros:])), h)

    p, error = levenberg(residual, start)
    return sign * math.exp(p[0]), sorted(np.exp(p[1:1 + zeros])), sorted(np.exp(p[1 + zeros:])), _worst(error)


def pair(roots):
    """Time constant and quality of 1 + s t/q + (s t)^2 with the two given roots."""
    product, total = np.prod(roots).real, -np.sum(roots).real
    if not (product > 0 and total > 0):
        raise MeasureError("transfer: a pole pair in the right half plane")
    return 1 / math.sqrt(product), math.sqrt(product) / total


def fit_shaper(frequency, h, band):
    """The shaper as -K (1 + s tz) over a slow pole pair (ts, qs) and a fast one (ta, qa) from the
    op-amp; returns the six values and the worst error over the band."""
    f, h = _band(frequency, h, band, 6)
    gain, zero_roots, pole_roots = rational(f, h, 1, 4)
    if gain >= 0 or zero_roots.size != 1:
        raise MeasureError("shaper: the transfer does not invert with one zero")
    ordered = sorted(pole_roots, key=abs)
    slow, fast = pair(ordered[:2]), pair(ordered[2:])
    start = np.log([-gain, 1 / abs(zero_roots[0]), slow[0], slow[1], fast[0], fast[1]])

    def residual(p):
        value = np.exp(p)
        return _log_error(response(f, -value[0], [value[1]], [], [(value[2], value[3]), (value[4], value[5])]), h)

    p, error = levenberg(residual, start)
    value = np.exp(p)
    names = ("shaper_gain", "tz", "ts", "qs", "ta", "qa")
    return dict(zip(names, map(float, value))), _worst(error)


def input_noise(frequency, inoise, onoise, ct):
    """Series white and flicker voltage and parallel white current at the input from the channel's
    input-referred noise current. i^2 = in^2 + (2 pi f Ct)^2 (en^2 + kf/f) is fitted with each point
    weighted by its share of the pad noise power; a term that comes out negative is left out."""
    f, inoise = measure._series(frequency, inoise, "input noise")
    onoise = np.asarray(onoise, dtype=float)
    if onoise.shape != f.shape or np.any(inoise <= 0) or np.any(onoise < 0):
        raise MeasureError("input noise: spectra must be positive and of one length")
    if not ct > 0:
        raise MeasureError("input noise: the input capacitance must be positive")
    weight = (onoise / inoise) ** 2 * np.gradient(f)
    columns = np.column_stack([np.ones(f.size), f, f * f]) * weight[:, None]
    target = inoise ** 2 * weight
    terms = [0, 1, 2]
    while True:
        solution = np.linalg.lstsq(columns[:, terms], target, rcond=None)[0]
        if np.all(solution >= 0) or len(terms) == 1:
            break
        terms.pop(int(np.argmin(solution)))
    coefficients = np.zeros(3)
    coefficients[terms] = np.maximum(solution, 0)
    factor = (2 * math.pi * ct) ** 2
    return {"in_noise": math.sqrt(coefficients[0]), "kf_en": coefficients[1] / factor,
            "en": math.sqrt(coefficients[2] / factor)}


# block benches

def block_csa(folder, header, netlist):
    text = deck("model_csa", header, netlist)
    simulate(folder, text)
    values = post.read_values(folder / "bench.txt")
    post.check_bias(values)
    charge, t_event = post.one(values, "charge"), post.one(values, "t_event")
    rest = post.one(values, "rest_csa")

    step = post.read_table(folder / "csa_step.txt")
    cf = charge / measure.flat_top(post.column(step, "time"), post.column(step, "v(xfe.csa_out)"), t_event)

    ac = post.read_table(folder / "csa_ac.txt")
    frequency = np.real(post.column(ac, "frequency"))
    v_in, v_out = post.column(ac, "v(in)"), post.column(ac, "v(xfe.csa_out)")
    a0, gbw = amplifier(frequency, v_in, v_out)
    cf_ac, ct = input_capacitance(frequency, v_in, v_out)

    ramps = []
    for name, sign in (("csa_up.txt", 1), ("csa_down.txt", -1)):
        ramp = post.read_table(folder / name)
        current, output = post.column(ramp, "i(vramp)"), post.column(ramp, "v(xfe.csa_out)")
        if abs(output[0] - rest) > 5e-3:
            raise MeasureError(f"csa swing: {name} does not start from the operating point")
        ramps.append(swing(*outward(sign * current, output), rest))
    (rf, high, high_knee), (_, low, low_knee) = ramps
    if not (low < 0 < high):
        raise MeasureError(f"csa swing: limits {low:g} V and {high:g} V about rest")
    params = {"cf": cf, "cin": ct - SENSOR - cf_ac, "a0": a0, "gbw": gbw, "csa_low": low, "csa_high": high,
              "csa_low_knee": low_knee, "csa_high_knee": high_knee}
    checks = {"rf_dc": rf, "cf_ac": cf_ac, "rest_in": post.one(values, "rest_in"), "csa_mv_fc": 1e-12 / cf}
    return params, checks


def block_leg(folder, header, netlist, legs, rest):
    settings = {"leg_w": f"{legs.width:.6g}", "leg_l": f"{legs.length:.6g}", "rest": f"{rest:.6g}"}
    simulate(folder, deck("model_leg", header, netlist, settings))
    values = post.read_values(folder / "leg.txt")
    leg = {"rleg": post.one(values, "resistance"), "cleg_ground": post.one(values, "c_ground"),
           "cleg_guard": post.one(values, "c_guard")}
    if not all(value > 0 for value in leg.values()):
        raise MeasureError(f"leg: {leg}")
    return leg


def block_shaper(folder, header, netlist):
    simulate(folder, deck("model_shaper", header, netlist))
    values = post.read_values(folder / "bench.txt")
    post.check_bias(values)
    rest_out = post.one(values, "rest_out")

    ac = post.read_table(folder / "shaper_ac.txt")
    frequency = np.real(post.column(ac, "frequency"))
    sh_in, sh_out, pad = (post.column(ac, name) for name in ("v(sh_in)", "v(sh_out)", "v(out)"))
    shaper, shaper_error = fit_shaper(frequency, sh_out / sh_in, (1e3, 5e6))
    follower, _, (tf, tb), buffer_error = fit_transfer(frequency, pad / sh_out, 0, 2, (1e3, 5e6))

    down = post.read_table(folder / "shaper_down.txt")
    up = post.read_table(folder / "shaper_up.txt")
    for table in (down, up):
        if abs(post.column(table, "v(out)")[0] - rest_out) > 5e-3:
            raise MeasureError("pad swing: the sweep does not start from the operating point")
    _, pad_low, low_knee = swing(post.column(down, "v-sweep"), post.column(down, "v(out)"), rest_out)
    _, pad_high, high_knee = swing(-post.column(up, "v-sweep"), post.column(up, "v(out)"), rest_out)
    if not (pad_low < 0 < pad_high):
        raise MeasureError(f"pad swing: limits {pad_low:g} V and {pad_high:g} V about rest")
    return ({**shaper, "tb": tb, "tf": tf,
             "follower_gain": follower, "baseline": rest_out, "pad_low": pad_low, "pad_high": pad_high,
             "pad_low_knee": low_knee, "pad_high_knee": high_knee},
            {"shaper_fit_pct": 100 * shaper_error, "buffer_fit_pct": 100 * buffer_error})


# the channel on transistors and as the model

@dataclass
class Channel:
    gain_mv_fc: float
    peaking_us: float
    residue_pct: float
    enc_e: float
    csa_mv_fc: float = math.nan


def pulse_gain(table, t_event, charge):
    pad = measure.pulse(post.column(table, "time"), post.column(table, "v(out)"), t_event, -1)
    return pad.amplitude / charge, pad.peaking


def residue(table, t_event):
    time, pad = post.column(table, "time"), post.column(table, "v(out)")
    event = measure.pulse(time, pad, t_event, -1)
    return measure.residue_pct(time, pad, t_event, event.baseline, event.amplitude)


def transistors(folder, header, netlist):
    """The channel's own noise and recovery decks: .noise with the 10 fC pulse, and 50 fC."""
    noise = simulate(folder / "noise", deck("noise", header, netlist))
    values = post.read_values(noise / "bench.txt")
    gain, peaking = pulse_gain(post.read_table(noise / "noise_pulse.txt"), post.one(values, "t_event"),
                               post.one(values, "charge"))
    enc = post.noise_figures(noise)["enc_e"]

    recovery = simulate(folder / "recovery", deck("recovery", header, netlist))
    post.check_bias(post.read_values(recovery / "bench.txt"))
    tail = post.recovery_figures(recovery)["residue_pct"]

    spectra = post.read_raw(noise / "noise.raw")
    return Channel(gain * 1e-12, peaking * 1e6, tail, enc), spectra


def instance(params):
    return [f"Nchannel in out 0 channel {' '.join(f'{name}={value:.8g}' for name, value in params.items())}"]


def model_channel(folder, params, osdi):
    simulate(folder, deck("model_channel", None, None, lines=instance(params)), osdi)
    values = post.read_values(folder / "bench.txt")
    charge, t_event = post.one(values, "charge"), post.one(values, "t_event")
    pulse = post.read_table(folder / "model_pulse.txt")
    gain, peaking = pulse_gain(pulse, t_event, charge)
    step = measure.flat_top(post.column(pulse, "time"), post.column(pulse, "nchannel#csa"), t_event) / charge
    spectra = post.read_raw(folder / "model_noise.raw")
    enc = measure.enc_electrons(post.column(spectra, "frequency"), post.column(spectra, "onoise_spectrum"), gain)
    tail = residue(post.read_table(folder / "model_recovery.txt"), t_event)
    return Channel(gain * 1e-12, peaking * 1e6, tail, enc, step * 1e-12)


def compile_model(folder):
    """The model is compiled from its source for each run, so a run never meets a stale build."""
    target = folder / "lufen_charge.osdi"
    try:
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("openvaf is not on PATH") from None
    if result.returncode != 0 or not target.is_file():
        raise RunError(f"openvaf failed on {SOURCE.name}: {result.stdout}{result.stderr}")
    return target


# parameter file

def write_params(path, params):
    path.write_text("".join(f"{name} {value:.10g}\n" for name, value in params.items()))


def read_params(path):
    """Parameters as model_params.txt holds them, one `name value` line each."""
    values = post.read_values(path)
    params = {}
    for name, found in values.items():
        if len(found) != 1:
            raise MeasureError(f"{Path(path).name}: '{name}' needs one value")
        params[name] = found[0]
    missing = sorted(set(NAMES) - set(params))
    unknown = sorted(set(params) - set(NAMES))
    if missing or unknown:
        raise MeasureError(f"{Path(path).name}: missing {missing}, unknown {unknown}")
    return {name: params[name] for name in NAMES}


NAMES = ("cf", "cin", "a0", "gbw", "csa_low", "csa_high", "csa_low_knee", "csa_high_knee", "rleg", "cleg_ground", "cleg_guard",
         "ground_legs", "guard_legs", "shaper_gain", "tz", "ts", "qs", "ta", "qa", "tb", "tf", "follower_gain",
         "baseline", "pad_low", "pad_high", "pad_low_knee", "pad_high_knee", "en", "kf_en", "in_noise")

# parameters printed as figures, in the units of doc/model.rst
SHOWN = {"cf": ("cf_ff", 1e15), "cin": ("cin_pf", 1e12), "a0": ("a0", 1), "gbw": ("gbw_mhz", 1e-6),
         "csa_high": ("csa_high_v", 1), "csa_low": ("csa_low_v", 1), "rleg": ("rleg_kohm", 1e-3),
         "cleg_ground": ("cleg_ground_ff", 1e15), "cleg_guard": ("cleg_guard_ff", 1e15),
         "shaper_gain": ("shaper_gain", 1), "tz": ("tz_us", 1e6), "ts": ("ts_us", 1e6), "qs": ("qs", 1),
         "ta": ("ta_ns", 1e9), "qa": ("qa", 1), "tb": ("tb_ns", 1e9), "tf": ("tf_ns", 1e9),
         "follower_gain": ("follower_gain", 1),
         "baseline": ("baseline_v", 1), "pad_low": ("pad_low_v", 1), "pad_high": ("pad_high_v", 1),
         "en": ("en_nv_rthz", 1e9), "kf_en": ("kf_en_v2", 1), "in_noise": ("in_fa_rthz", 1e15)}


def fit(folder, header, netlist):
    legs = fbnet_legs(Path(netlist).read_text())
    csa, csa_checks = block_csa(folder / "csa", header, netlist)
    leg = block_leg(folder / "leg", header, netlist, legs, csa_checks["rest_in"])
    shaper, shaper_checks = block_shaper(folder / "shaper", header, netlist)
    params = {**csa, **leg, "ground_legs": legs.ground, "guard_legs": legs.guard, **shaper}
    checks = {"csa_mv_fc": csa_checks["csa_mv_fc"], "rf_dc_mohm": csa_checks["rf_dc"] * 1e-6,
              "rf_legs_mohm": (legs.ground + legs.guard) * leg["rleg"] * 1e-6,
              "cf_ac_ff": csa_checks["cf_ac"] * 1e15,
              "shaper_fit_pct": shaper_checks["shaper_fit_pct"],
              "buffer_fit_pct": shaper_checks["buffer_fit_pct"]}
    return params, checks


def figures(model, transistor, params, checks):
    error = 100.0 * abs(model.gain_mv_fc - transistor.gain_mv_fc) / transistor.gain_mv_fc
    result = {"gain_error_pct": error,
              "model_gain_mv_fc": model.gain_mv_fc, "transistor_gain_mv_fc": transistor.gain_mv_fc,
              "model_peaking_us": model.peaking_us, "transistor_peaking_us": transistor.peaking_us,
              "residue_pct": model.residue_pct, "transistor_residue_pct": transistor.residue_pct,
              "model_enc_e": model.enc_e, "transistor_enc_e": transistor.enc_e,
              "model_csa_mv_fc": model.csa_mv_fc, "transistor_csa_mv_fc": checks["csa_mv_fc"]}
    result.update({label: params[name] * scale for name, (label, scale) in SHOWN.items()})
    result.update({name: value for name, value in checks.items() if name != "csa_mv_fc"})
    return result


def main(argv):
    if argv:
        raise RunError("usage: python3 -m lufen.model (from a command bench)")
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    osdi = compile_model(folder)

    params, checks = fit(folder, header, netlist)
    transistor, spectra = transistors(folder, header, netlist)
    cin_total = SENSOR + params["cin"] + checks["cf_ac_ff"] * 1e-15
    params.update(input_noise(post.column(spectra, "frequency"), post.column(spectra, "inoise_spectrum"),
                              post.column(spectra, "onoise_spectrum"), cin_total))
    write_params(folder / PARAMS, params)

    # By the flat top the line and the loop's finite gain have already taken a little of the step,
    # in the model as on the transistors, so Q / flat top overstates Cf by 0.2 to 0.9%. One run of
    # the model measures its own flat top, and Cf is scaled so that it equals the transistors'.
    first = model_channel(folder / "model_first", params, osdi)
    params["cf"] *= first.csa_mv_fc / checks["csa_mv_fc"]
    write_params(folder / PARAMS, params)
    model = model_channel(folder / "model", params, osdi)
    for name, value in figures(model, transistor, params, checks).items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RunError, MeasureError) as error:
        print(f"lufen.model: {error}", file=sys.stderr)
        sys.exit(1)
