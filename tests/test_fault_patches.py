"""Each planted fault's patch still applies to the tree it is planted in."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_there_are_fault_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_fault_patch_applies(patch):
    tool = shutil.which("patch")
    assert tool, "the patch command is missing"
    done = subprocess.run([tool, "--dry-run", "-p1", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
