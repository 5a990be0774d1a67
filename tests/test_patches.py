"""The planted-bug patches: each says what it is and still applies to the tree."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch")) + sorted((ROOT / "tests" / "cases").glob("*.patch"))

# The planted bugs: the signoff faults and the sensor fault of make quad-fault. The buffer-skew
# patch is a test variant of a real buffer's spread, and says so instead.
BUGS = sorted((ROOT / "tests" / "faults").glob("*.patch")) + [ROOT / "tests" / "cases" / "quad_sense_reference.patch"]


@pytest.mark.parametrize("patch", BUGS, ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies(patch):
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is missing")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
