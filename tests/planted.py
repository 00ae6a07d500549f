import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def package_copy(folder, patch):
    """A copy of the package in folder/copy with a deliberate test bug applied."""
    copy = Path(folder) / "copy"
    shutil.copytree(ROOT / "fesmixcells", copy / "fesmixcells", ignore=shutil.ignore_patterns("__pycache__"))
    patch = Path(patch)
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    return copy
