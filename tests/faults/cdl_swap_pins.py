# Deliberate test bug: a copy of a block's CDL with the nets on pins A and Y of one named instance swapped.
# Caught by: the block LVS (flow/signoff.py lvs, deep, top ports checked), which must not match.
"""A damaged copy of a routed block's CDL (block subcircuit first, then the cells'): the nets
on pins A and Y of one instance swapped, pin positions from its master's .SUBCKT line in the
same CDL. The test names the instance; the layout is left as it is, so LVS of the block's GDS
against this copy must fail. Plain Python (no klayout module):

    cdl_swap_pins.py --cdl B.cdl --inst u3 --out D.cdl

Prints {"instance", "master", "swapped": {"A": net now on A, "Y": net now on Y}} as JSON. Exits
1 with a message when there is nothing to damage: no instance X<inst>, no .SUBCKT of its
master, a master without pin A or Y, or A and Y already on one net (the swap would change
nothing)."""
import argparse
import json
import re
import sys


def lines_joined(text: str) -> list:
    """The CDL's lines with '+' continuation lines joined to the line they continue."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def swap(text: str, inst: str) -> tuple:
    """(damaged CDL text, what was swapped)."""
    lines = lines_joined(text)
    hits = [i for i, ln in enumerate(lines) if ln.split() and ln.split()[0] == f"X{inst}"]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} instance lines X{inst}, not 1")
    i = hits[0]
    f = lines[i].split()
    master = f[-1]
    if "=" in master or len(f) < 3:
        raise ValueError(f"X{inst}: its line does not end in its master's name: {lines[i]!r}")
    subckt = [ln.split() for ln in lines if re.match(rf"\.SUBCKT\s+{re.escape(master)}\s", ln, re.I)]
    if len(subckt) != 1:
        raise ValueError(f"{len(subckt)} .SUBCKT {master} lines, not 1")
    pins = [p for p in subckt[0][2:] if "=" not in p]
    if len(pins) != len(f) - 2:
        raise ValueError(f"X{inst} has {len(f) - 2} nets, .SUBCKT {master} {len(pins)} pins")
    if "A" not in pins or "Y" not in pins:
        raise ValueError(f".SUBCKT {master} has no pin A or Y ({' '.join(pins)})")
    a, y = 1 + pins.index("A"), 1 + pins.index("Y")
    if f[a] == f[y]:
        raise ValueError(f"X{inst}: A and Y are both on net {f[a]}: a swap changes nothing")
    f[a], f[y] = f[y], f[a]
    lines[i] = " ".join(f)
    return "\n".join(lines) + "\n", {"instance": inst, "master": master, "swapped": {"A": f[a], "Y": f[y]}}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--inst", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    try:
        text, what = swap(open(a.cdl).read(), a.inst)
    except (OSError, ValueError) as e:
        sys.exit(f"cdl_swap_pins: {a.cdl}: {e}")
    with open(a.out, "w") as fh:
        fh.write(text)
    print(json.dumps(what))


if __name__ == "__main__":
    main()
