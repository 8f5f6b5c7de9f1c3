"""Every gate fed a case just past its limit, on each side, through the function the real
check uses: each must fail there and pass just inside."""
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest
from conftest import BUILD, FRESH, ROOT, SIZED, spec

sys.path.insert(0, str(ROOT / "flow"))
import gates  # noqa: E402
import rules  # noqa: E402
import signoff  # noqa: E402

TARGETS = json.loads((ROOT / "flow/kitcheck/targets.json").read_text())


@pytest.mark.parametrize("key", sorted(TARGETS))
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_kit_check_tolerance(key, side):
    """Vth +-2 mV: 2.1 mV off fails, 1.9 mV passes; rppd +-1 %: 1.01 % off fails, 0.99 % passes."""
    t = TARGETS[key]
    if "tol_abs" in t:
        past, inside = t["target"] + side * (t["tol_abs"] + 0.0001), t["target"] + side * (t["tol_abs"] - 0.0001)
    else:
        past = t["target"] * (1 + side * (t["tol_rel"] + 0.0001))
        inside = t["target"] * (1 + side * (t["tol_rel"] - 0.0001))
    assert not gates.kit_figure_ok(t, past)
    assert gates.kit_figure_ok(t, inside)


def ratio_targets():
    return [pytest.param(c, k, v, id=f"{c}.{k}") for c in SIZED
            for k, v in spec(c)["reference"].get("max_ratio", {}).items()]


@pytest.mark.parametrize("cell,figure,max_ratio", ratio_targets())
def test_ratio_target(cell, figure, max_ratio):
    """A figure 1.051x the kit's (for a 1.05 target) fails, 1.049x passes."""
    kit = 53.7
    assert not gates.ratio_ok(kit * (max_ratio + 0.001), kit, max_ratio)
    assert gates.ratio_ok(kit * (max_ratio - 0.001), kit, max_ratio)


def test_loop_never_worse_than_seed():
    seed = 2.5
    assert not gates.never_worse(seed, seed * 1.001)
    assert gates.never_worse(seed, seed)
    assert gates.never_worse(seed, seed * 0.999)


@pytest.mark.parametrize("cell", SIZED)
def test_same_seed_rule_catches_one_byte(cell):
    table = (FRESH / "reports/loop" / f"{cell}.tsv").read_bytes()
    assert gates.same_bytes(table, bytes(table))
    for i in (0, len(table) // 2, len(table) - 1):
        changed = bytearray(table)
        changed[i] ^= 0x01
        assert not gates.same_bytes(table, bytes(changed))


# One planted shape per layer kind we draw: (GDS layer, width rule the deck reports).
PLANTED = {"Metal1": ((8, 0), "M1.a"), "GatPoly": ((5, 0), "Gat.a"), "Activ": ((1, 0), "Act.a"),
           "pSD": ((14, 0), "pSD.a"), "NWell": ((31, 0), "NW.a")}
GRID = rules.um("grid")


def planted_cell(tmp_path, cell, name, past):
    """The signed-off cell with one bar per layer kind beside it, GRID narrower than the
    width rule (past) or exactly at it (not past)."""
    src = BUILD / cell / f"{cell}.gds"
    out = tmp_path / name / f"{cell}.gds"
    out.parent.mkdir()
    bars = [(layer, rules.um(rule) - (GRID if past else 0)) for layer, rule in PLANTED.values()]
    script = (f"import klayout.db as db\nl = db.Layout(); l.read({str(src)!r}); c = l.cell({cell!r})\n"
              f"x = c.dbbox().right + 3.0\n"
              f"for (ln, dt), w in {bars!r}:\n"
              f"    c.shapes(l.layer(ln, dt)).insert(db.DBox(x, 1.0, x + w, 4.0)); x += 3.0\n"
              f"l.write({str(out)!r})\n")
    subprocess.run([signoff._kit_py()[0], "-c", script], check=True)
    return out


@pytest.fixture(scope="module")
def planted_drc(tmp_path_factory):
    """DRC of the cell with bars just past each width rule, and with bars at it."""
    tmp = tmp_path_factory.mktemp("planted")
    cell = SIZED[0]
    runs = {k: planted_cell(tmp, cell, k, k == "past") for k in ("past", "at")}
    with ThreadPoolExecutor(2) as pool:
        futs = {k: pool.submit(signoff.drc, g, cell, g.parent / "drc") for k, g in runs.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("kind", sorted(PLANTED))
def test_drc_fails_just_past_width_rule(planted_drc, kind):
    rule = PLANTED[kind][1]
    assert not planted_drc["past"]["clean"]
    assert rule in planted_drc["past"]["violations"], planted_drc["past"]
    assert rule not in planted_drc["at"]["violations"], f"{rule} flagged at its limit: {planted_drc['at']}"


def test_lvs_fails_on_swapped_pins(tmp_path):
    """The signed-off cell with its A and Y pin labels swapped does not match its CDL."""
    cell = SIZED[0]
    src, out = BUILD / cell / f"{cell}.gds", tmp_path / f"{cell}.gds"
    script = (f"import klayout.db as db\nl = db.Layout(); l.read({str(src)!r}); c = l.cell({cell!r})\n"
              f"swap = {{'A': 'Y', 'Y': 'A'}}\n"
              f"for li in l.layer_indexes():\n"
              f"    for s in c.shapes(li).each(db.Shapes.STexts):\n"
              f"        if s.text_string in swap: s.text_string = swap[s.text_string]\n"
              f"l.write({str(out)!r})\n")
    subprocess.run([signoff._kit_py()[0], "-c", script], check=True)
    assert signoff.lvs(out, ROOT / "cells" / cell / f"{cell}.cdl", cell, tmp_path / "lvs")["match"] is False
    # and the unchanged cell still matches through the same call
    assert signoff.lvs(src, ROOT / "cells" / cell / f"{cell}.cdl", cell, tmp_path / "lvs_ok")["match"] is True
