# Deliberate test bug: a copy of a routed run's SPEF with the parasitics of every net but the first (their *D_NET sections) left out.
# Caught by: the synthesized block's STA comparison (flow/synth/sta_check.tcl, field "corners.tt.rc (unannotated drivers)").
"""A damaged copy of a SPEF: its header, name map, ports and first *D_NET ... *END section
kept, every other *D_NET section left out, so that a tool reading it finds the file, its RC
set's name and one net's parasitics, and no parasitics for the other nets. (One section is
kept because OpenSTA's SPEF reader stops with a syntax error on a SPEF without any.) Plain
Python:

    spef_drop_nets.py --spef IN.spef --out OUT.spef     (OUT may be IN)

Prints {"nets_kept": 1, "nets_removed": N} as JSON; exits 1 when the SPEF holds fewer than two
*D_NET sections (nothing to leave out) or a section without its *END."""
import argparse
import json
import sys


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--spef", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    try:
        lines = open(a.spef).read().splitlines()
    except OSError as e:
        sys.exit(f"spef_drop_nets: {e}")
    kept, sections, inside = [], 0, False
    for ln in lines:
        word = ln.split()[0] if ln.split() else ""
        if word == "*D_NET":
            if inside:
                sys.exit(f"spef_drop_nets: {a.spef}: a *D_NET section without its *END")
            inside, sections = True, sections + 1
        if sections <= 1 or not inside:
            kept.append(ln)
        if inside and word == "*END":
            inside = False
    if inside:
        sys.exit(f"spef_drop_nets: {a.spef}: the last *D_NET section has no *END")
    if sections < 2:
        sys.exit(f"spef_drop_nets: {a.spef}: {sections} *D_NET sections, nothing to leave out")
    with open(a.out, "w") as fh:
        fh.write("\n".join(kept) + "\n")
    print(json.dumps({"nets_kept": 1, "nets_removed": sections - 1}))


if __name__ == "__main__":
    main()
