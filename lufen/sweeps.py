"""Pile-up and fine linearity on the channel's model: python3 -m lufen.sweeps {pileup|linearity-fine} PARAMS OUT."""

import math
import sys
from pathlib import Path

import numpy as np

from . import measure, model, post
from .measure import MeasureError

OSDI = model.ROOT / "build" / "model" / "lufen_charge.osdi"
CHARGE = 10e-15
WIDTH = 10e-9
EDGE = 1e-9
START = 5e-6

SPACINGS_US = (0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 15.0, 20.0)
RATES = (10e3, 50e3, 100e3, 200e3)
TRAIN_EVENTS = 200
SEED = 20261225
FINE_CHARGES = tuple(round(0.5 * k, 1) for k in range(1, 101))
CLIPPING_CHARGES = tuple(range(55, 305, 5))


# event trains

def poisson_times(rate, count, seed, start=START):
    """Arrival times of `count` events at a mean rate, from a fixed seed, the first at `start`."""
    if not (rate > 0 and count > 0):
        raise MeasureError("train: rate and count must be positive")
    gaps = np.random.default_rng(seed).exponential(1.0 / rate, count)
    gaps[0] = 0.0
    return start + np.cumsum(gaps)


def pwl(times, charge, width=WIDTH, edge=EDGE):
    """Points of a current made of one trapezoid of `charge` per event, each centred on its time.
    Events closer than one width would overlap, so they fail."""
    times = np.asarray(times, dtype=float)
    if times.size and np.any(np.diff(times) <= width + edge):
        raise MeasureError("train: two events closer than one event width")
    level = charge / width
    points = [(0.0, 0.0)]
    for time in times:
        begin = time - width / 2 - edge / 2
        points += [(begin, 0.0), (begin + edge, level), (begin + width, level), (begin + width + edge, 0.0)]
    return points


def pwl_text(points):
    words = [f"{time:.9g} {value:.6g}" for time, value in points]
    lines = [" ".join(words[index:index + 6]) for index in range(0, len(words), 6)]
    return "PWL(" + "\n+ ".join(lines) + ")"


# measurements

def quiet_baseline(t, v, t_first, settle=2e-6):
    t, v = measure._series(t, v, "baseline")
    before = measure._window(t, t_first - settle, t_first, "baseline")
    return float(np.mean(v[before]))


def peak_after(t, v, start, stop, baseline):
    """Largest excursion below the baseline between start and stop (the pulse is negative going)."""
    inside = measure._window(t, start, stop, "peak")
    return float(baseline - np.min(v[inside]))


def pair_error_pct(t, v, first, second, amplitude, span=3e-6):
    """Apparent amplitude of the second event from the quiet baseline against a lone event's, in
    percent; the search runs from the second event over `span`."""
    baseline = quiet_baseline(t, v, first)
    return 100.0 * (peak_after(t, v, second, second + span, baseline) - amplitude) / amplitude


def tail_pct(t, v, t_event, peaking, amplitude, delay):
    """What a lone event leaves at the peak of a later one `delay` after it, in percent of its
    amplitude (positive below the baseline, the pulse's own sign)."""
    baseline = quiet_baseline(t, v, t_event)
    at = t_event + delay + peaking
    if at > t[-1]:
        raise MeasureError("tail: the waveform ends before the later peak")
    return 100.0 * (baseline - float(np.interp(at, t, v))) / amplitude


def train_figures(t, v, times, amplitude, peaking):
    """Baseline shift and amplitude spread of a random train. Each event is read as a peak-sensing
    converter would: the lowest level from the event to its peaking time plus half, against the
    quiet baseline, and the level at its arrival gives the baseline it rides on."""
    t, v = measure._series(t, v, "train")
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise MeasureError("train: fewer than two events")
    if amplitude <= 0 or peaking <= 0:
        raise MeasureError("train: amplitude and peaking time must be positive")
    baseline = quiet_baseline(t, v, times[0])
    levels, heights = [], []
    for time in times:
        levels.append(baseline - float(np.interp(time, t, v)))
        heights.append(peak_after(t, v, time, time + 1.5 * peaking, baseline))
    levels, heights = np.array(levels), np.array(heights)
    errors = 100.0 * (heights - amplitude) / amplitude
    return {"baseline_shift_mv": 1e3 * float(np.mean(levels)),
            "baseline_shift_pct": 100.0 * float(np.mean(levels)) / amplitude,
            "amplitude_shift_pct": float(np.mean(errors)),
            "amplitude_spread_pct": float(np.std(errors)),
            "within_1pct_share_pct": 100.0 * float(np.mean(np.abs(errors) <= 1.0)),
            "events": float(times.size)}


def widest_spacing(rows, limit_pct):
    """Widest spacing at which the second event is read more than limit_pct off; 0 when none is."""
    off = [spacing for spacing, error, _ in rows if abs(error) > limit_pct]
    return max(off) if off else 0.0


def compression_charge(charges, amplitudes, fit_upto, drop_pct=1.0):
    """First charge above fit_upto where the amplitude falls drop_pct below the straight line fitted
    up to fit_upto; None when it never does."""
    q = np.asarray(charges, dtype=float)
    a = np.asarray(amplitudes, dtype=float)
    if q.ndim != 1 or q.shape != a.shape or np.any(np.diff(q) <= 0):
        raise MeasureError("compression: charges must increase, each with an amplitude")
    fitted = q <= fit_upto
    if np.count_nonzero(fitted) < 3:
        raise MeasureError("compression: fewer than three events on the line")
    slope, offset = np.polyfit(q[fitted], a[fitted], 1)
    if slope <= 0:
        raise MeasureError("compression: the line does not rise")
    below = np.nonzero((q > fit_upto) & (a < (1 - drop_pct / 100.0) * (slope * q + offset)))[0]
    return float(q[below[0]]) if below.size else None


# decks

def header(params, title):
    return "\n".join([
        f"lufen-charge model {title}",
        ".control", "set num_threads=1", "set numdgt=12", f"pre_osdi {OSDI}", ".endc",
        ".model channel lufen_charge",
        *model.instance(params),
        "Csensor in 0 2p",
        "Cpad out 0 10p", ""])


def run(folder, text):
    return model.simulate(folder, text)


def lone_and_pairs(folder, params):
    first = START
    lines = [header(params, "pile-up: two 10 fC events against their spacing"),
             f"Ifirst in 0 PULSE(0 {CHARGE / WIDTH:.6g} {first - WIDTH / 2 - EDGE / 2:.9g} 1n 1n 9n 1)",
             "Isecond in 0 PULSE(0 0 1 1n 1n 9n 1)",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 2n {first + 30e-6:.9g} 0 10n", "wrdata pair_lone.txt v(out)"]
    for index, spacing in enumerate(SPACINGS_US):
        begin = first + spacing * 1e-6 - WIDTH / 2 - EDGE / 2
        lines += [f"alter @isecond[pulse] = [ 0 {CHARGE / WIDTH:.6g} {begin:.9g} 1n 1n 9n 1 ]",
                  f"tran 2n {first + spacing * 1e-6 + 6e-6:.9g} 0 10n", f"wrdata pair_{index}.txt v(out)"]
    lines += [".endc", ".end", ""]
    run(folder, "\n".join(lines))

    lone = post.read_table(folder / "pair_lone.txt")
    time, pad = post.column(lone, "time"), post.column(lone, "v(out)")
    single = measure.pulse(time, pad, first, -1)
    rows = []
    for index, spacing in enumerate(SPACINGS_US):
        table = post.read_table(folder / f"pair_{index}.txt")
        error = pair_error_pct(post.column(table, "time"), post.column(table, "v(out)"), first,
                               first + spacing * 1e-6, single.amplitude)
        tail = tail_pct(time, pad, first, single.peaking, single.amplitude, spacing * 1e-6)
        rows.append((spacing, error, tail))
    return single, rows


def trains(folder, params, single):
    rows = []
    for index, rate in enumerate(RATES):
        times = poisson_times(rate, TRAIN_EVENTS, SEED + index)
        stop = times[-1] + 10e-6
        lines = [header(params, f"pile-up: random train of 10 fC events at {rate:g}/s"),
                 f"Itrain in 0 {pwl_text(pwl(times, CHARGE))}",
                 ".control", "set wr_singlescale", "set wr_vecnames",
                 f"tran 10n {stop:.9g} 0 40n", f"wrdata train_{index}.txt v(out)", ".endc", ".end", ""]
        run(folder / f"train_{index}", "\n".join(lines))
        table = post.read_table(folder / f"train_{index}" / f"train_{index}.txt")
        figures = train_figures(post.column(table, "time"), post.column(table, "v(out)"), times,
                                single.amplitude, single.peaking)
        rows.append((rate, figures))
        np.savetxt(folder / f"train_{index}_times.txt", times)
    return rows


def pileup(params, folder):
    single, pairs = lone_and_pairs(folder, params)
    train_rows = trains(folder, params, single)
    with open(folder / "pairs.txt", "w") as out:
        out.write("spacing_us second_error_pct first_tail_pct\n")
        for row in pairs:
            out.write(" ".join(f"{value:.6g}" for value in row) + "\n")
    with open(folder / "trains.txt", "w") as out:
        out.write("rate_per_s baseline_shift_mv baseline_shift_pct amplitude_shift_pct amplitude_spread_pct "
                  "within_1pct_share_pct events\n")
        for rate, figures in train_rows:
            out.write(f"{rate:g} " + " ".join(f"{figures[name]:.6g}" for name in
                                               ("baseline_shift_mv", "baseline_shift_pct", "amplitude_shift_pct",
                                                "amplitude_spread_pct", "within_1pct_share_pct", "events")) + "\n")

    figures = {"gain_mv_fc": single.amplitude * 1e3 / (CHARGE * 1e15), "peaking_us": single.peaking * 1e6}
    for spacing, error, tail in pairs:
        label = f"{spacing:g}".replace(".", "p")
        figures[f"pair_{label}us_error_pct"] = error
        figures[f"pair_{label}us_tail_pct"] = tail
    figures["pair_spacing_1pct_us"] = widest_spacing(pairs, 1.0)
    for rate, train in train_rows:
        label = f"{rate / 1e3:g}k"
        for name in ("baseline_shift_mv", "amplitude_shift_pct", "amplitude_spread_pct", "within_1pct_share_pct"):
            figures[f"train_{label}_{name}"] = train[name]
    return figures


def linearity_fine(params, folder):
    charges = FINE_CHARGES + CLIPPING_CHARGES
    t_event = 2e-6
    lines = [header(params, "fine linearity: peak amplitude from 0.5 fC into clipping"),
             f"Ievent in 0 PULSE(0 0 {t_event - WIDTH / 2 - EDGE / 2:.9g} 1n 1n 9n 1)",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    begin = t_event - WIDTH / 2 - EDGE / 2
    for index, charge in enumerate(charges):
        lines += [f"alter @ievent[pulse] = [ 0 {charge * 1e-15 / WIDTH:.6g} {begin:.9g} 1n 1n 9n 1 ]",
                  "tran 2n 10u 0 10n", f"wrdata fine_{index}.txt v(out)"]
    lines += [".endc", ".end", ""]
    run(folder, "\n".join(lines))

    amplitudes = []
    for index, _ in enumerate(charges):
        table = post.read_table(folder / f"fine_{index}.txt")
        pad = measure.pulse(post.column(table, "time"), post.column(table, "v(out)"), t_event, -1)
        amplitudes.append(pad.amplitude)
    q = np.array(charges, dtype=float)
    a = np.array(amplitudes)
    fine = q <= 50
    with open(folder / "linearity.txt", "w") as out:
        out.write("charge_fc amplitude_mv\n")
        for charge, amplitude in zip(q, a):
            out.write(f"{charge:g} {amplitude * 1e3:.6g}\n")
    compressed = compression_charge(q, a, 50.0)
    if compressed is None:
        raise MeasureError(f"linearity-fine: no compression up to {q[-1]:g} fC")
    return {"inl_pct": measure.best_fit_inl(q[fine], a[fine]),
            "points": float(np.count_nonzero(fine)),
            "gain_mv_fc": float(np.polyfit(q[fine], a[fine], 1)[0]) * 1e3,
            "compression_1pct_fc": compressed,
            "largest_fc": float(q[-1]),
            "largest_gain_share_pct": 100.0 * a[-1] / (q[-1] * float(np.polyfit(q[fine], a[fine], 1)[0]))}


TARGETS = {"pileup": pileup, "linearity-fine": linearity_fine}


def main(argv):
    if len(argv) != 3 or argv[0] not in TARGETS:
        print(f"usage: python3 -m lufen.sweeps {{{'|'.join(TARGETS)}}} MODEL_PARAMS OUT_FOLDER", file=sys.stderr)
        return 2
    if not OSDI.is_file():
        print(f"lufen.sweeps: {OSDI} is missing (make model)", file=sys.stderr)
        return 1
    folder = Path(argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params = model.read_params(Path(argv[1]))
        figures = TARGETS[argv[0]](params, folder)
    except (MeasureError, model.RunError) as error:
        print(f"lufen.sweeps {argv[0]}: {error}", file=sys.stderr)
        return 1
    text = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
    if not all(math.isfinite(value) for value in figures.values()):
        print(f"lufen.sweeps {argv[0]}: a figure is not finite", file=sys.stderr)
        return 1
    (folder / "results.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
