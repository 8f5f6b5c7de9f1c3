"""The PFD's Liberty on its schematic, for the tests until its layout is signed off: the
hand CDL (cells/thr_pfd/thr_pfd.cdl) with its M lines as X lines (the kit's devices are
subcircuits), characterized by flow/liberty/char.py as the flow would characterize the
extracted layout, then judged by the independent checker. Everything goes under
build/pfd_schematic/ and is made again only when an input changed (a stamp of their hashes):
about 3 minutes of characterization on 3 cores and 7 of checking on 2.

    python3 tests/pfd_schematic.py     makes it (what the tests' fixture calls)"""
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "pfd_schematic"
CELL = "thr_pfd"
CORNERS = {"tt": "mos_tt", "ss": "mos_ss"}
# The stand-in width of the schematic's signoff.json: the schematic has no layout, so the
# fixture Liberty's area means nothing (the flow takes it from the signed-off layout).
STAND_IN_WIDTH_UM = 10.08
INPUTS = ["flow/liberty/char.py", "flow/liberty/char_pfd.py", "flow/liberty/pfd_arc.sp", "flow/liberty/pfd_pulse.sp",
          "flow/liberty/pfd_leak.sp", "flow/liberty/corners.tcl", "flow/spice.py", "flow/gates.py",
          f"cells/{CELL}/{CELL}.cdl", f"cells/{CELL}/{CELL}.spec.tcl"]
CHECKER = sorted(str(p.relative_to(ROOT)) for p in (ROOT / "tests/independent/liberty").glob("*.py")) + \
    sorted(str(p.relative_to(ROOT)) for p in (ROOT / "tests/independent/liberty/decks").glob("*.sp"))


def spice_of_cdl(cdl: str) -> str:
    """The CDL as ngspice reads it: device lines M... become X... (the kit's sg13_lv_nmos/pmos
    are subcircuits); the .PININFO comment goes."""
    out = []
    for line in cdl.splitlines():
        if line.startswith("*.PININFO"):
            continue
        out.append(re.sub(r"^M", "XM", line))
    return "\n".join(out) + "\n"


def stamp(files) -> str:
    h = hashlib.sha256()
    for f in files:
        h.update(f.encode() + b"\0" + (ROOT / f).read_bytes() + b"\0")
    return h.hexdigest()


def run(cmd, log: Path):
    log.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    if p.returncode:
        raise SystemExit(f"{' '.join(map(str, cmd))} failed (exit {p.returncode}); see {log}")
    return p


def make() -> dict:
    """build/pfd_schematic/{lib,libcheck}; returns the paths the tests read."""
    py = os.environ.get("PY") or sys.executable
    build = OUT / "build"
    lib_dir, libcheck = OUT / "lib", OUT / "libcheck"
    char_stamp, check_stamp = stamp(INPUTS), stamp(INPUTS + CHECKER)
    done = json.loads((OUT / "stamp.json").read_text()) if (OUT / "stamp.json").is_file() else {}
    if done.get("char") != char_stamp:
        net = build / CELL / "extract" / f"{CELL}.spice"
        net.parent.mkdir(parents=True, exist_ok=True)
        net.write_text(spice_of_cdl((ROOT / "cells" / CELL / f"{CELL}.cdl").read_text()))
        (build / CELL / "signoff.json").write_text(json.dumps({"width_um": STAND_IN_WIDTH_UM}) + "\n")
        run([py, "flow/liberty/char.py", "run", "--cell", CELL, "--spec", f"cells/{CELL}/{CELL}.spec.tcl",
             "--build", str(build / CELL), "--out", str(OUT / "liberty" / CELL), "--jobs", "3"], OUT / "char.log")
        run([py, "flow/liberty/char.py", "merge", "--cells", CELL, "--in", str(OUT / "liberty"),
             "--lib-dir", str(lib_dir)], OUT / "merge.log")
        done = {"char": char_stamp}
        (OUT / "stamp.json").write_text(json.dumps(done) + "\n")
    if done.get("check") != check_stamp:
        for c, mos in CORNERS.items():
            # exit 1 is a verdict (fail), which the tests report; anything else is a broken run
            p = subprocess.run([py, "tests/independent/liberty/check.py", "--lib",
                                str(lib_dir / f"thrumline_{c}_1p20V_27C.lib"), "--corner", mos, "--out",
                                str(libcheck / c), "--build", str(build), "--jobs", "2"],
                               cwd=ROOT, capture_output=True, text=True)
            (OUT / f"check_{c}.log").write_text(p.stdout + p.stderr)
            if p.returncode not in (0, 1) or not (libcheck / c / "check.json").is_file():
                raise SystemExit(f"check.py at {c} failed (exit {p.returncode}); see {OUT / f'check_{c}.log'}")
        done["check"] = check_stamp
        (OUT / "stamp.json").write_text(json.dumps(done) + "\n")
    return {"lib": lib_dir, "libcheck": libcheck, "liberty": OUT / "liberty", "build": build}


if __name__ == "__main__":
    print(json.dumps({k: str(v) for k, v in make().items()}))
