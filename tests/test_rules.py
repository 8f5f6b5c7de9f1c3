"""Both rule readers (flow/rules.py and flow/rules.tcl) against the seed table."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import rules  # noqa: E402

SEED = {"Gat.a": 0.13, "Gat.b": 0.18, "Gat.c": 0.18, "Cnt.a": 0.16, "Cnt.c": 0.07,
        "Cnt.f": 0.11, "Act.b": 0.21, "M1.a": 0.16, "M1.b": 0.18}
SD_EXT = 0.34


def tcl(expr: str) -> float:
    script = f"source {{{ROOT / 'flow/rules.tcl'}}}; puts [{expr}]"
    out = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert out.returncode == 0, f"tclsh: {out.stderr}"
    return float(out.stdout.strip())


@pytest.mark.parametrize("name", sorted(SEED))
def test_python(name):
    assert rules.um(name) == pytest.approx(SEED[name], abs=1e-9)
    assert rules.um(name.replace(".", "_")) == pytest.approx(SEED[name], abs=1e-9)


@pytest.mark.parametrize("name", sorted(SEED))
def test_tcl(name):
    assert tcl(f"rules::um {name}") == pytest.approx(SEED[name], abs=1e-9)


def test_sd_extension():
    assert rules.sd_extension() == pytest.approx(SD_EXT, abs=1e-9)
    assert tcl("rules::sd_extension") == pytest.approx(SD_EXT, abs=1e-9)


def test_missing_rule_names_file_and_field():
    with pytest.raises(KeyError, match=r"Nope_x.*sg13g2_tech_default\.json"):
        rules.um("Nope.x")
