import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_of_the_configuration_has_its_patch():
    text = (ROOT / "signoff" / "ravic_sky130.toml").read_text()
    named = {line.split("=", 1)[1].strip().strip('"') for line in text.splitlines() if line.startswith("patch =")}
    assert named == {str(path.relative_to(ROOT)) for path in PATCHES}


# A patch that no longer applies voids its fault in signoff, so each is tried here without fuzz.
@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies_to_the_tree(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout and "offset" not in done.stdout, done.stdout


def test_a_stale_patch_is_refused(tmp_path):
    text = (ROOT / "tests" / "faults" / "c_int_halved.patch").read_text()
    assert text.count("\n-c_int_l = 2.0\n") == 1
    stale = text.replace("\n-c_int_l = 2.0\n", "\n-c_int_l = 9.0\n")
    (tmp_path / "stale.patch").write_text(stale)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(tmp_path / "stale.patch")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
