"""Planted faults (specification, section 8.7): each is a file under tests/faults/, never an
option of the product. A file is either a unified diff against product files (NAME.patch,
applied by `patch -p1` to a copy of the repository) or a small script that damages a copy of
a built view (NAME.py, run by the test on its own copy). Its first line says that it is a
deliberate test bug and what it damages; its second line names the check that must catch it
("Caught by: ..."). The tests that use them copy, apply or run, call the real flow step on the
copy and assert the verdict; tests/test_faults_list.py holds every file to this header and
to the fixed list FAULTS below."""
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import BUILD, ROOT, repo_copy

FAULTS_DIR = ROOT / "tests" / "faults"

# The fixed list: every file under tests/faults/ (its name without the extension) and the test
# files that apply it. CI runs each on every cell or block it names, in that cell's or block's
# stage (tests/test_faults_list.py holds the folder to this list and each test to its name).
FAULTS = {
    "row_open_drain": ["tests/test_faults.py"],
    "row_no_ties": ["tests/test_row_generator.py"],
    "dco_trim_cut": ["tests/test_faults.py"],
    "tie_rail_short": ["tests/test_faults.py"],
    "decap_gate_vss": ["tests/test_faults.py"],
    "pfd_swap_ref_fb": ["tests/test_faults.py"],
    "cdl_damage": ["tests/test_lvs_damage.py"],
    "tie_damage": ["tests/test_ties_lvs.py"],
    "cdl_swap_pins": ["tests/test_row_block.py", "tests/test_block.py", "tests/test_tdc_line.py",
                      "tests/test_synth_block.py"],
    "vdda_short": ["tests/test_block_dco.py"],
    "spef_drop_nets": ["tests/test_synth_block.py"],
    "synth_sta_ss_liberty": ["tests/test_synth_block.py"],
    "damage_gds": ["tests/test_damaged_copies.py"],
    "vdda_bar": ["tests/test_block_dco.py"],
    "old_edges_beside": ["tests/test_synth_block.py"],
    "pfd_cut_up_reset_devices": ["tests/test_pfd_bench.py"],
    "pfd_cut_dn_reset_devices": ["tests/test_pfd_bench.py"],
    "pfd_cut_dn_reset_inverter": ["tests/test_pfd_bench.py"],
    "abut_edge_damage": ["tests/test_abut_placements.py"],
    "inv_m1_spacing_cut": ["tests/test_make.py"],
    "inv_cdl_drain_gate": ["tests/test_make.py"],
}
HEADER = "# Deliberate test bug: "
CAUGHT = "# Caught by: "


def header(path: Path) -> dict:
    """The two header lines of a fault file: {"what", "caught_by"}; a file without them is a
    broken fixture (the test fails)."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith(HEADER) or not lines[1].startswith(CAUGHT):
        pytest.fail(f"{path}: its first two lines must be '{HEADER}...' and '{CAUGHT}...'")
    return {"what": lines[0][len(HEADER):].strip(), "caught_by": lines[1][len(CAUGHT):].strip()}


def fault_file(name: str) -> Path:
    for ext in (".patch", ".py"):
        p = FAULTS_DIR / f"{name}{ext}"
        if p.is_file():
            return p
    pytest.fail(f"tests/faults/{name}.patch or .py does not exist")


def apply_patch(name: str, copy: Path) -> Path:
    """tests/faults/NAME.patch applied to the copy by `patch -p1` (no fuzz, no reversed
    hunks); a patch that no longer applies fails the test with patch's own words."""
    patch = FAULTS_DIR / f"{name}.patch"
    if not patch.is_file():
        pytest.fail(f"{patch.relative_to(ROOT)} does not exist")
    header(patch)
    proc = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                           "-i", str(patch)], cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        pytest.fail(f"{patch.relative_to(ROOT)} does not apply to the repository: {proc.stdout}{proc.stderr}")
    return copy


def with_build(copy: Path, *parts) -> Path:
    """Built files the flow step on the copy reads (e.g. the row generator's plans,
    build/plans, or a context cell's GDS), copied from this repository's build/ into the copy's."""
    for p in parts:
        src = BUILD / p
        if not src.exists():
            pytest.fail(f"build/{p} is missing: run `make` first")
        dst = copy / "build" / p
        dst.parent.mkdir(parents=True, exist_ok=True)
        if src.is_dir():
            shutil.copytree(src, dst, dirs_exist_ok=True)
        else:
            shutil.copy2(src, dst)
    return copy


def patched_copy(name: str, dst: Path, *build_parts) -> Path:
    """A copy of the repository under dst (its tracked and new files, no build/) with
    tests/faults/NAME.patch applied, and the built files named copied in."""
    dst.mkdir(parents=True, exist_ok=True)
    return with_build(apply_patch(name, repo_copy(dst)), *build_parts)


def flow_call(copy: Path, code: str):
    """Python code run in the copy: its folder the working directory, its flow/ first on
    sys.path (so `import cellflow` is the copy's), the flow's tool variables from the
    environment. The code prints its result as JSON on its last line; an exception fails the
    test with the copy's own error."""
    import json
    import os
    import sys
    env = {**os.environ, "PY": os.environ.get("PY", "python3"), "TCLSH": os.environ.get("TCLSH", "tclsh")}
    proc = subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0, 'flow')\n{code}"], cwd=copy,
                          env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        pytest.fail(f"in the copy {copy}: {proc.stderr.strip()[-2000:]}")
    return json.loads(proc.stdout.strip().splitlines()[-1])


def swap_pins(cdl: Path, inst: str, out: Path):
    """tests/faults/cdl_swap_pins.py on a CDL: (its exit code, what it swapped as JSON or its
    error)."""
    import json
    import sys
    fault = fault_file("cdl_swap_pins")
    header(fault)
    p = subprocess.run([sys.executable, str(fault), "--cdl", str(cdl), "--inst", inst, "--out", str(out)],
                       capture_output=True, text=True)
    return p.returncode, json.loads(p.stdout) if p.returncode == 0 else p.stderr


def built_copy(src_dir: Path, top: str, dst: Path, target: str, exts=("gds", "cdl")) -> Path:
    """A built block's TOP.gds and TOP.cdl (from make's target) copied into dst, to be damaged
    there; a missing one fails the test."""
    for ext in exts:
        src = Path(src_dir) / f"{top}.{ext}"
        if not src.is_file():
            pytest.fail(f"{src} is missing: run `make {target}` first")
        shutil.copy2(src, Path(dst) / src.name)
    return Path(dst)


def swapped_block_lvs(src_dir: Path, top: str, inst: str, tmp_path: Path, target: str):
    """The built block's GDS against a copy of its CDL with INST's A and Y swapped
    (tests/faults/cdl_swap_pins.py), judged by the flow's own block LVS step (flow/signoff.py
    lvs, deep, top ports checked): (what was swapped, LVS's verdict)."""
    import sys
    sys.path.insert(0, str(ROOT / "flow"))
    import signoff
    built_copy(src_dir, top, tmp_path, target)
    bad = Path(tmp_path) / f"{top}.swapped.cdl"
    rc, swapped = swap_pins(Path(tmp_path) / f"{top}.cdl", inst, bad)
    if rc != 0:
        pytest.fail(f"cdl_swap_pins.py --inst {inst}: {swapped}")
    return swapped, signoff.lvs(Path(tmp_path) / f"{top}.gds", bad, top, Path(tmp_path) / "lvs", deep=True)
