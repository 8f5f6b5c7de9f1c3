# Deliberate test bug: a copy of a cell's CDL view with two ports swapped in its .SUBCKT line (the body unchanged), or one device's w or l one step larger or smaller.
# Caught by: the cell's LVS step (flow/cellflow.py lvs_step): the cell placed by position for the ports; the kit's MOS compare, which sets no tolerance on w and l, for a device.
"""A damaged copy of a cell's CDL view (tests/test_lvs_damage.py runs it):

    python3 tests/faults/cdl_damage.py --cdl IN.cdl --cell NAME --out OUT.cdl --swap P Q
        ports P and Q change places in the .SUBCKT NAME line; nothing else changes
    python3 tests/faults/cdl_damage.py --cdl IN.cdl --cell NAME --out OUT.cdl --param w|l --device DEV --step UM
        device DEV's w (or l) grows by UM micrometres, shrinks for a negative UM (one line of the
        body changes)

Prints what it changed as JSON. Stops with an error when there is nothing to change: no
.SUBCKT NAME line, a port or device it does not hold, or a value it cannot read."""
import argparse
import json
import re
import sys
from pathlib import Path


def fail(msg):
    sys.exit(f"cdl_damage: {msg}")


def swap(text, cell, p, q):
    m = re.search(rf"^(\.SUBCKT\s+{re.escape(cell)}\s+)(.*)$", text, re.M | re.I)
    if not m:
        fail(f"no .SUBCKT {cell} line")
    ports = m.group(2).split()
    for x in (p, q):
        if x not in ports:
            fail(f".SUBCKT {cell} has no port {x} ({' '.join(ports)})")
    if p == q:
        fail("two different ports are needed")
    i, j = ports.index(p), ports.index(q)
    ports[i], ports[j] = ports[j], ports[i]
    return text[:m.start(2)] + " ".join(ports) + text[m.end(2):], {"ports": ports}


def grow(text, device, param, step):
    m = re.search(rf"^({re.escape(device)}\s.*\b{param}=)([\d.]+)u\b", text, re.M)
    if not m:
        fail(f"no device line {device} with {param}=...u")
    old = float(m.group(2))
    new = round(old + step, 6)
    return text[:m.start(2)] + f"{new:g}" + text[m.end(2):], {"device": device, "param": param, "from_um": old, "to_um": new}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--swap", nargs=2, metavar=("P", "Q"))
    ap.add_argument("--param", choices=("w", "l"))
    ap.add_argument("--device")
    ap.add_argument("--step", type=float)
    a = ap.parse_args()
    text = Path(a.cdl).read_text()
    if a.swap:
        out, info = swap(text, a.cell, *a.swap)
    elif a.param and a.device and a.step:
        out, info = grow(text, a.device, a.param, a.step)
    else:
        fail("give --swap P Q, or --param, --device and --step")
    if out == text:
        fail("the copy is unchanged")
    Path(a.out).write_text(out)
    print(json.dumps(info))


if __name__ == "__main__":
    main()
