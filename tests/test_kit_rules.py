import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "kit_rules.py"
CASE_WRITER = ROOT / "tests" / "cases" / "rule_layouts.py"

LAYERS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2")
RULE_LAYER = {"m1e": "metal1", "m1f": "metal1", "mne": "metal2", "mnf": "metal5", "tm2": "topmetal2"}
VARIANTS = ("gap_under", "gap_at", "gap_over", "width_under", "width_at", "width_over",
            "run_under", "run_at", "run_over")
FLAGGED = {"gap_under", "width_over", "run_over"}


def python_with_klayout():
    # the project's venv has no klayout, so the script runs under the tool Python, which must be there
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; it must name a Python with the klayout module")
    probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{python} cannot import klayout.db: {probe.stderr.strip()}")
    return python


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    python = python_with_klayout()
    folder = tmp_path_factory.mktemp("rule_cases")
    written = subprocess.run([python, str(CASE_WRITER), str(folder)], capture_output=True, text=True)
    assert written.returncode == 0, written.stderr

    def run_script(*names):
        paths = [name if name.startswith("--") else str(folder / f"{name}.gds") for name in names]
        return subprocess.run([python, str(SCRIPT), *paths], capture_output=True, text=True)

    return run_script


def figures(run, *names):
    done = run(*names)
    assert done.returncode == 0, done.stderr
    values = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+(?:\.\d+)?)", line)
        assert match, f"unparsed line {line!r}"
        values[match[1]] = float(match[2])
    return values


def expected(lub, areas=1, **counts):
    values = {"lub_max_um": lub, "lub_nplus_areas": areas, "wide_space_violations": sum(counts.values())}
    values.update({f"wide_space_{layer}": counts.get(layer, 0) for layer in LAYERS})
    return values


def check(found, wanted):
    assert found.keys() == wanted.keys()
    assert found.pop("lub_max_um") == pytest.approx(wanted.pop("lub_max_um"), abs=0.0015)
    assert found == wanted


# LU.b

@pytest.mark.parametrize("name, distance, areas", [
    ("lub_19p9", 19.9, 1),
    ("lub_20p1", 20.1, 1),
    ("lub_19p9_half_nm", 19.9, 1),
    ("lub_corner_15", 15.0, 1),
    ("lub_ring_12", 12.0, 1),
    ("lub_far_first", 14.0, 2),
    ("lub_far_last", 14.0, 2),
    ("lub_nwell", 5.0, 1),
    ("lub_pwell_block", 5.0, 1),
    ("lub_nsd_block", 5.0, 1),
    ("lub_tie_in_nwell", 5.0, 1),
    ("lub_rotated", math.sqrt(90), 1),
    ("named_top", 19.9, 1),
])
def test_latchup_distance_is_the_farthest_point_of_nplus(run, name, distance, areas):
    check(figures(run, name), expected(distance, areas))


# wide-line spacing

@pytest.mark.parametrize("rule", RULE_LAYER)
@pytest.mark.parametrize("variant", VARIANTS)
def test_wide_space_either_side_of_each_limit(run, rule, variant):
    counts = {RULE_LAYER[rule]: 1} if variant in FLAGGED else {}
    check(figures(run, f"{rule}_{variant}"), expected(3.0, **counts))


@pytest.mark.parametrize("name, counts", [
    ("m1_both_wide", {"metal1": 1}),
    ("m1_between_two", {"metal1": 2}),
    ("m1_over_m2", {}),
    ("mn_layers", {"metal2": 1, "metal3": 2, "metal4": 3, "metal5": 4}),
    ("mnf_layers", {"metal2": 1, "metal3": 2, "metal4": 3, "metal5": 4}),
    ("tm2_inductor", {}),
    ("tm2_neighbour_in_inductor", {"topmetal2": 1}),
])
def test_wide_space_counts_each_gap_once_on_its_own_layer(run, name, counts):
    check(figures(run, name), expected(3.0, **counts))


# several files

@pytest.mark.parametrize("names", [("lub_20p1", "m1_between_two", "mn_layers"),
                                   ("mn_layers", "m1_between_two", "lub_20p1"),
                                   ("m1_between_two", "lub_20p1", "mn_layers")])
def test_files_give_the_worst_distance_and_summed_counts(run, names):
    counts = {"metal1": 2, "metal2": 1, "metal3": 2, "metal4": 3, "metal5": 4}
    check(figures(run, *names), expected(20.1, 3, **counts))


@pytest.mark.parametrize("names", [("lub_no_nplus", "lub_20p1"), ("lub_20p1", "lub_no_nplus"),
                                   ("metal_only", "lub_19p9"), ("lub_19p9", "metal_only")])
def test_a_file_without_nplus_adds_only_its_metal(run, names):
    with_nplus = [name for name in names if name.startswith("lub_") and name != "lub_no_nplus"]
    alone = figures(run, *with_nplus)
    values = figures(run, *names)
    assert values["lub_max_um"] == alone["lub_max_um"]
    assert values["lub_nplus_areas"] == alone["lub_nplus_areas"]


@pytest.mark.parametrize("names, passes", [(("lub_19p9",), True), (("lub_20p1",), False),
                                           (("lub_19p9", "lub_20p1"), False), (("lub_20p1", "lub_19p9"), False),
                                           (("lub_19p9", "m1_between_two"), False)])
def test_check_fails_over_either_limit(run, names, passes):
    done = run("--check", *names)
    assert (done.returncode == 0) == passes, done.stderr
    assert "lub_max_um = " in done.stdout


# inputs that must fail

@pytest.mark.parametrize("names, message", [
    ((), "usage"),
    (("missing",), "no such file"),
    (("empty",), "empty file"),
    (("garbage",), "unreadable"),
    (("truncated",), "unreadable"),
    (("no_cell",), "no single top cell"),
    (("two_tops",), "no single top cell"),
    (("empty_cell",), "holds no shapes"),
    (("lub_no_nplus",), "no N\\+ area"),
    (("lub_nplus_in_wells",), "no N\\+ area"),
    (("metal_only",), "no N\\+ area"),
    (("lub_no_tie",), "no substrate tie"),
    (("lub_19p9", "garbage"), "garbage.gds: unreadable"),
])
def test_unusable_input_fails_without_figures(run, names, message):
    done = run(*names)
    assert done.returncode != 0
    assert done.stdout == ""
    assert re.search(message, done.stderr)
