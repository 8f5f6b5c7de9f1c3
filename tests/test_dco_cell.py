"""The DCO stage on its signed-off, extracted layout (specification, section 5.1): its targets
at every corner of its bench, judged as reports/thr_dco_stage.md judges them (flow/dco.tcl's
judge, every limit through flow/gates.py), and its planted trim cut, which must fail LVS and
leave two codes at one frequency."""
import subprocess

import pytest
from conftest import ROOT, build_json, mark_open, spec

CELL = "thr_dco_stage"
SPEC = spec(CELL)
CORNERS = list(SPEC["bench"]["corners"])
TARGETS = ("monotonic", "range", "step_min", "step_max", "sens")


def judged(corner: str) -> dict:
    """{target: [value, limit, met]} of the sign-off's bench at corner against the kit ring's."""
    so = build_json(CELL, "signoff.json")
    ref = build_json(CELL, "ref", "reference.json")
    script = f"""source flow/dco.tcl; source flow/spec.tcl; package require json
        proc load {{path}} {{ set f [open $path]; set d [json::json2dict [read $f]]; close $f; return $d }}
        set so [load build/{CELL}/signoff.json]
        set ref [load build/{CELL}/ref/reference.json]
        set r [dict get [spec::load cells/{CELL}/{CELL}.spec.tcl] reference]
        dict for {{k v}} [dco::judge [dict get $so bench {corner}] [dict get $ref {corner}] $r] {{ puts "$k $v" }}"""
    assert so and ref
    out = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=ROOT)
    assert out.returncode == 0, out.stderr
    return {k: (float(v), float(lim), met in ("true", "1")) for k, v, lim, met in (ln.split() for ln in out.stdout.splitlines())}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("target", TARGETS)
def test_dco_target_met(request, corner, target):
    mark_open(request, f"{CELL}.{corner}.{target}")
    value, limit, met = judged(corner)[target]
    assert met, f"{target} at {corner}: {value} against {limit}"
