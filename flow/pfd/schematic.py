"""Development only: a cell's hand-written CDL as an ngspice netlist, so the PFD bench runs
before the layout exists. Benches of record run on Magic-extracted netlists (flow/extract.py).

    python3 flow/pfd/schematic.py --cell thr_pfd --out DIR

writes DIR/CELL.spice: the CDL's device lines (M) as subcircuit instances (X), which is how
the kit's ngspice models are called."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def cdl_to_spice(cdl: Path, cell: str, out: Path) -> Path:
    """The .SUBCKT cell of cdl with M lines as X lines."""
    cdl, out = Path(cdl), Path(out)
    if not cdl.is_file():
        raise FileNotFoundError(f"{cdl} does not exist")
    text = re.sub(r"\n\+", " ", cdl.read_text())
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b.*?^\.ENDS\b", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{cdl}: no .SUBCKT {cell}")
    lines = []
    for ln in m.group(0).splitlines():
        w = ln.split()
        if w and w[0][0] in "Mm":
            ln = " ".join(["X" + w[0], *w[1:]])
        elif ln.startswith("*"):
            continue
        lines.append(ln)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {cell} from {cdl.name}, M lines as X lines (development netlist, no parasitics)\n"
                   + "\n".join(lines) + "\n")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    try:
        print(cdl_to_spice(ROOT / "cells" / a.cell / f"{a.cell}.cdl", a.cell, Path(a.out) / f"{a.cell}.spice"))
    except (ValueError, FileNotFoundError) as e:
        sys.exit(f"schematic: {e}")


if __name__ == "__main__":
    main()
