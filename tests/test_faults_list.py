"""The planted faults under tests/faults/ (tests/planted.py): the folder holds exactly the
fixed list FAULTS, each file opens with the two header lines (a deliberate test bug, and the
check that must catch it), each patch applies to the repository as it is, and each test file
the list names uses the fault by name."""
import subprocess

import pytest
from conftest import ROOT, repo_copy
from planted import FAULTS, FAULTS_DIR, apply_patch, header


def test_the_folder_holds_the_fixed_list():
    names = sorted(p.stem for p in FAULTS_DIR.iterdir() if p.suffix in (".patch", ".py"))
    others = sorted(p.name for p in FAULTS_DIR.iterdir() if p.suffix not in (".patch", ".py"))
    assert names == sorted(FAULTS) and not others, (names, others)


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_header_says_deliberate_and_names_its_check(name):
    path = next(FAULTS_DIR / f"{name}{e}" for e in (".patch", ".py") if (FAULTS_DIR / f"{name}{e}").is_file())
    h = header(path)
    assert h["what"] and h["caught_by"], h
    for test in FAULTS[name]:
        assert name in (ROOT / test).read_text(), f"{test} does not use {name}"


@pytest.fixture(scope="module")
def clean_copy(tmp_path_factory):
    return repo_copy(tmp_path_factory.mktemp("repo"))


@pytest.mark.parametrize("name", sorted(n for n in FAULTS if (FAULTS_DIR / f"{n}.patch").is_file()))
def test_patch_applies_and_changes_the_product(tmp_path, clean_copy, name):
    """Applied to a fresh copy, each patch changes product files only (never a test)."""
    import shutil
    copy = tmp_path / "repo"
    shutil.copytree(clean_copy, copy)
    apply_patch(name, copy)
    changed = subprocess.run(["diff", "-rq", str(clean_copy), str(copy)], capture_output=True, text=True).stdout
    files = [ln.split()[1] for ln in changed.splitlines() if ln.startswith("Files ")]
    assert files and all(not f.startswith(str(clean_copy / "tests")) for f in files), changed


def test_a_patch_that_no_longer_applies_fails(tmp_path, clean_copy):
    """A patch whose context the product no longer holds fails its test, with patch's words."""
    import shutil
    copy = tmp_path / "repo"
    shutil.copytree(clean_copy, copy)
    build = copy / "flow/magic/build.tcl"
    text = build.read_text()
    assert "source [file join $here .. gen spacer.tcl]\n" in text
    build.write_text(text.replace("source [file join $here .. gen spacer.tcl]\n",
                                  "source [file join $here .. gen spacer.tcl] ;# moved\n"))
    with pytest.raises(pytest.fail.Exception, match="row_no_ties.patch does not apply"):
        apply_patch("row_no_ties", copy)
