"""The drawn block built by make layout in a copy of its sources, with a planted patch applied first."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# what make layout reads
LAYOUT_SOURCES = ("Makefile", "layout")


def build_layout(folder, patch=None, root=ROOT):
    """vco.gds from make layout in a copy of the layout sources, with a fault patch applied first."""
    folder = Path(folder)
    for name in LAYOUT_SOURCES:
        source = Path(root) / name
        if source.is_dir():
            shutil.copytree(source, folder / name)
        else:
            shutil.copy2(source, folder / name)
    if patch is not None:
        tool = shutil.which("patch")
        assert tool, "the patch command is missing"
        done = subprocess.run([tool, "-p1", "-i", str(Path(patch).resolve())], cwd=folder,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["make", "layout"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "build/layout/vco.gds"
