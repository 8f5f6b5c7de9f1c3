"""Development only: a cell's hand-written CDL as an ngspice netlist, so the PFD bench runs
before the layout exists. Benches of record run on Magic-extracted netlists (flow/extract.py).

    python3 flow/pfd/schematic.py --cell thr_pfd --out DIR [--gate "MND_RST VSS MPD_RST VSS"]

writes DIR/CELL.spice: the CDL's device lines (M) as subcircuit instances (X), which is how
the kit's ngspice models are called; --gate ties the named devices' gates to a net (a
variant for a planted fault, e.g. the reset path cut)."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def cdl_to_spice(cdl: Path, cell: str, out: Path, gate: dict = None) -> Path:
    """The .SUBCKT cell of cdl with M lines as X lines; gate: device -> the net its gate is
    tied to instead of its own."""
    cdl, out, gate = Path(cdl), Path(out), dict(gate or {})
    if not cdl.is_file():
        raise FileNotFoundError(f"{cdl} does not exist")
    text = re.sub(r"\n\+", " ", cdl.read_text())
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b.*?^\.ENDS\b", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{cdl}: no .SUBCKT {cell}")
    lines, seen = [], set()
    for ln in m.group(0).splitlines():
        w = ln.split()
        if w and w[0][0] in "Mm":
            if w[0] in gate:
                w[2] = gate[w[0]]
                seen.add(w[0])
            ln = " ".join(["X" + w[0], *w[1:]])
        elif ln.startswith("*"):
            continue
        lines.append(ln)
    missing = sorted(set(gate) - seen)
    if missing:
        raise ValueError(f"{cdl}: no device {', '.join(missing)} in .SUBCKT {cell}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {cell} from {cdl.name}, M lines as X lines (development netlist, no parasitics)\n"
                   + "\n".join(lines) + "\n")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--gate", default="", help="DEVICE NET pairs: those devices' gates tied to NET")
    a = ap.parse_args()
    g = a.gate.split()
    if len(g) % 2:
        sys.exit("schematic: --gate takes pairs 'DEVICE NET ...'")
    try:
        print(cdl_to_spice(ROOT / "cells" / a.cell / f"{a.cell}.cdl", a.cell, Path(a.out) / f"{a.cell}.spice",
                           dict(zip(g[::2], g[1::2]))))
    except (ValueError, FileNotFoundError) as e:
        sys.exit(f"schematic: {e}")


if __name__ == "__main__":
    main()
