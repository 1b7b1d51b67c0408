"""Shared setup for the flow scripts: kit paths and environment.

The paths and their defaults come from flow/kit.py (flow/tools.env): the machine's login
environment sets PDK to another project's kit (PDK_MACHINE_DEFAULT), which kit.py overrides
with ours before any kit tool is started; a PDK naming any other kit is refused by
kit.require_kit(), which tool_env() calls.
"""
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import tool_env, require_kit  # noqa: E402,F401

PDK_ROOT = kit.PDK_ROOT
KIT = kit.KIT
PYTHON = kit.PYTHON
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
ROOT = Path(__file__).resolve().parent.parent


def fresh_dir(path):
    """Empty a run dir so stale results of an earlier run can never be read."""
    p = Path(path).resolve()
    if p.exists():
        shutil.rmtree(p)
    p.mkdir(parents=True)
    return p


def write_json(path, data):
    """Written under a temporary name and renamed: a reader never sees half a file."""
    path = Path(path)
    with tempfile.NamedTemporaryFile("w", dir=path.parent, suffix=".tmp", delete=False) as f:
        f.write(json.dumps(data, indent=2, sort_keys=True) + "\n")
    os.chmod(f.name, 0o644)  # as a plain write would leave it (the temporary file is 0600)
    os.replace(f.name, path)


def run_python(args, show_all=False):
    """Run a project script (path and arguments) with the kit's Python from the repository
    root, print its last line (the verdict of a check; show_all: its whole output) and return
    (exit code, whole output)."""
    p = subprocess.run([PYTHON] + [str(a) for a in args], capture_output=True, text=True,
                       cwd=ROOT)
    out = p.stdout + p.stderr  # unstripped: readers match indented lines
    text = out.strip()
    print(text if show_all else text.splitlines()[-1] if text else "(no output)")
    return p.returncode, out
