"""Shared setup for the flow scripts: kit paths and environment.

The machine sets PDK=sky130A; every flow script must run against IHP SG13G2,
so the environment is forced here, before any kit tool is started.
"""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

os.environ["PDK"] = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
ROOT = Path(__file__).resolve().parent.parent


def tool_env():
    """Environment for child processes (kit tools read PDK / PDK_ROOT)."""
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(PDK_ROOT)
    return env


def fresh_dir(path):
    """Empty a run dir so stale results of an earlier run can never be read."""
    p = Path(path).resolve()
    if p.exists():
        shutil.rmtree(p)
    p.mkdir(parents=True)
    return p


def write_json(path, data):
    Path(path).write_text(json.dumps(data, indent=2, sort_keys=True) + "\n")


def run_python(args):
    """Run a project script (path and arguments) with the kit's Python from the repository
    root, print its last line (the verdict of a check) and return (exit code, whole output)."""
    p = subprocess.run([PYTHON] + [str(a) for a in args], capture_output=True, text=True,
                       cwd=ROOT)
    out = (p.stdout + p.stderr).strip()
    print(out.splitlines()[-1] if out else "(no output)")
    return p.returncode, out
