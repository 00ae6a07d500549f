import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from fesmixcells import build, sizes
from fesmixcells.sizing import mixer as sizing

ROOT = Path(__file__).resolve().parent.parent


def run(tmp_path, *arguments, **environment):
    """The build entry on the command line, with its exit status and stderr."""
    env = {**os.environ, "PYTHONPATH": str(ROOT), **environment}
    env = {key: value for key, value in env.items() if value is not None}
    result = subprocess.run([sys.executable, "-m", "fesmixcells.build", "--build", str(tmp_path / "build"),
                             *arguments], capture_output=True, text=True, env=env, cwd=tmp_path, timeout=300)
    return result.returncode, result.stderr


def refused_in_one_line(status, stderr, message):
    assert status == 1
    assert "Traceback" not in stderr
    assert stderr.splitlines() == [stderr.strip()]
    assert stderr.startswith("build: ") and message in stderr


def test_unknown_cell_is_refused(tmp_path):
    refused_in_one_line(*run(tmp_path, "nocell", "--tcl-only"), "unknown cell 'nocell'")


def test_unset_kit_root_is_refused(tmp_path):
    refused_in_one_line(*run(tmp_path, "ring_ptap", PDK_ROOT=None), "PDK_ROOT is not set")


def test_kit_root_without_the_kit_is_refused(tmp_path):
    (tmp_path / "empty").mkdir()
    refused_in_one_line(*run(tmp_path, "ring_ptap", PDK_ROOT=str(tmp_path / "empty")), "not found under")


def test_missing_magic_is_refused(tmp_path):
    (tmp_path / "bin").mkdir()
    refused_in_one_line(*run(tmp_path, "ring_ptap", PATH=str(tmp_path / "bin")), "magic is not on PATH")


def test_missing_xschem_is_refused(tmp_path):
    # every cell without Magic, then the schematic, which needs xschem
    (tmp_path / "bin").mkdir()
    refused_in_one_line(*run(tmp_path, "--tcl-only", PATH=str(tmp_path / "bin")), "xschem is not on PATH")


def with_value(section, key, value):
    """The generated table with one value written over, which dumps() would refuse to write."""
    head, rest = sizes.dumps(sizing.derive()).split(f"[{section}]\n", 1)
    body, tail = rest.split("\n\n", 1)
    body, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", body, flags=re.M)
    assert count == 1
    return f"{head}[{section}]\n{body}\n\n{tail}"


@pytest.mark.parametrize("section, key, value, message", [
    ("pair", "finger_width_um", 2.502, "[pair] finger_width_um: 2.502 um is not on the 5 nm grid"),
    ("quad", "fingers", 2.5, "[quad] fingers must be a whole number"),
    ("pair", "length_um", 0.1, "[pair] length_um = 0.1 is under"),
])
def test_bad_sizes_table_is_refused_by_its_key(tmp_path, monkeypatch, capsys, section, key, value, message):
    path = tmp_path / "sizes.toml"
    path.write_text(with_value(section, key, value))
    read = sizes.read
    monkeypatch.setattr(sizes, "read", lambda path=path: read(path))

    status = build.main(["pair", "quad", "--tcl-only", "--build", str(tmp_path / "build")])
    refused_in_one_line(status, capsys.readouterr().err, message)


def test_cells_are_written_with_the_standard_library_alone(tmp_path):
    # make layout runs on the system's python, so no cell may need the packages of the environment
    code = ("import sys\n"
            "for name in ('numpy', 'sympy', 'lcapy', 'klayout', 'klayout.db'): sys.modules[name] = None\n"
            "from fesmixcells import build\n"
            f"build.build(list(build.CELLS), {str(tmp_path)!r}, run=False)\n")
    done = subprocess.run([sys.executable, "-c", code], cwd=Path(__file__).resolve().parents[1],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    assert len(list((tmp_path / "netlist").glob("*.spice"))) == len(build.CELLS)
