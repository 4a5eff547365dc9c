"""Operating point of the CSA's signal-path devices, on the netlist under test.

Run as `python3 -m lufen.csa_op` from a command bench. An extracted CSA has one renumbered device a
finger, so each device of the schematic is found by the nets on its terminals, and every finger
of it is probed. The figures are printed by lufen.post csa_op.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import post
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "csa_op.sp"
MARK = "* PROBES:"
LEVELS = ("vpc", "vcas", "hz")

# name: kind, drain, gate, source; drain and source of an extracted finger may come either way
DEVICES = {
    "m1": ("nmos", "nd", "in", "vss"),
    "mc1": ("nmos", "fd", "vcas", "nd"),
    "mp1": ("pmos", "fd", "pb", "sp1"),
    "mp3": ("pmos", "fm", "vpc", "fd"),
    "mn1": ("nmos", "fm", "fm", "sn1"),
    "mn2": ("nmos", "mo", "fm", "sn2"),
    "mn4": ("nmos", "hz", "vcas", "mo"),
    "mp2": ("pmos", "pc", "pb", "sp2"),
    "mp4": ("pmos", "hz", "vpc", "pc"),
    "m5": ("nmos", "out", "hz", "vss"),
    "mp5": ("pmos", "out", "ib", "sp5"),
}


class RunError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise RunError(f"{name} is not set")
    return value


def subcircuit(text, name):
    """Lines of one .subckt, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", joined, re.M | re.S | re.I)
    if not found:
        raise RunError(f"no .subckt {name} in the netlist")
    return found.group(0).splitlines()


def fingers(lines):
    """Instance name of every finger of each device in DEVICES."""
    found = {name: [] for name in DEVICES}
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        instance, drain, gate, source, _, model = words[:6]
        for name, (kind, want_drain, want_gate, want_source) in DEVICES.items():
            if (model == f"sg13_lv_{kind}" and gate == want_gate
                    and {drain, source} == {want_drain, want_source}):
                found[name].append(instance.lower())
    missing = [name for name, instances in found.items() if not instances]
    if missing:
        raise RunError(f"no device in the csa netlist for {', '.join(missing)}")
    return found


def probes(found):
    lines = ['echo "* device finger vds vdsat" > csa_sat.txt',
             'echo "* device finger gm gmb cgd" > csa_small.txt']
    for name, instances in found.items():
        kind = DEVICES[name][0]
        for index, instance in enumerate(instances):
            probe = f"@n.xfe.xcsa.{instance}.nsg13_lv_{kind}"
            lines += [f"let vds = abs({probe}[vds])", f"let vdsat = abs({probe}[vdss])",
                      f'echo "{name} {index} $&vds $&vdsat" >> csa_sat.txt']
            if name in ("m1", "mc1"):
                lines += [f"let gm = {probe}[gm]", f"let gmb = {probe}[gmb]",
                          f"let cgd = {probe}[cgdol] + {probe}[cgd]",
                          f'echo "{name} {index} $&gm $&gmb $&cgd" >> csa_small.txt']
    return lines


def levels(path):
    """The cascode gate levels and hz, in volts, from the file the deck echoes them to."""
    try:
        values = post.read_values(path)
    except MeasureError as error:
        raise RunError(str(error)) from None
    found = {}
    for name in LEVELS:
        if len(values.get(name, [])) != 1:
            raise RunError(f"{path.name}: expected one '{name}'")
        found[name] = values[name][0]
        if not 0 < found[name] < 2:
            raise RunError(f"{path.name}: {name} at {found[name]:g} V")
    return found


def deck(header, netlist, found):
    text = DECK.read_text()
    if MARK not in text:
        raise RunError(f"{DECK.name}: no '{MARK}' line")
    title, _, body = text.partition("\n")
    body = "\n".join("\n".join(probes(found)) if line.startswith(MARK) else line for line in body.splitlines())
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def main(argv):
    if argv:
        raise RunError("usage: python3 -m lufen.csa_op (from a command bench)")
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    found = fingers(subcircuit(Path(netlist).read_text(), "csa"))

    (folder / "run.sp").write_text(deck(header, netlist, found))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^Error", text, re.M):
        raise RunError(f"ngspice failed (see {folder / 'run.log'})")
    status = post.main(["csa_op", str(folder)])
    if status == 0:
        for name, value in levels(folder / "csa_levels.txt").items():
            print(f"{name}_v = {value:.6g}")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RunError as error:
        print(f"lufen.csa_op: {error}", file=sys.stderr)
        sys.exit(1)
