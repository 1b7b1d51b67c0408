"""Kit and tool paths: flow/tools.env's defaults, the environment winning; one kit check.

Importing this module fills in PYTHON_EXE, FLOW_HOME and PDK_ROOT where the environment
leaves them unset or empty (children started afterwards inherit them), and sets PDK to the
kit when it is unset or holds the machine's stray default. A PDK naming any other kit is kept
as given: require_kit() then refuses it in one line, since a user who sets it expects that
kit, and YABIS draws only for its own.
"""
import os
from pathlib import Path

from entry import Error

TOOLS_ENV = Path(__file__).resolve().parent / "tools.env"


class KitError(Error):
    """A wrong or missing kit or tool installation, said in one line."""


def read_defaults(path=TOOLS_ENV):
    """KEY=value lines of tools.env (comments and blank lines skipped)."""
    out = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            key, _, value = line.partition("=")
            out[key.strip()] = value.strip()
    return out


DEFAULTS = read_defaults()
NAME = DEFAULTS["PDK"]
for _key in ("PYTHON_EXE", "FLOW_HOME", "PDK_ROOT"):
    if not os.environ.get(_key):
        os.environ[_key] = DEFAULTS[_key]
if os.environ.get("PDK", "") in ("", DEFAULTS["PDK_MACHINE_DEFAULT"]):
    os.environ["PDK"] = NAME

PYTHON = os.environ["PYTHON_EXE"]
FLOW_HOME = Path(os.environ["FLOW_HOME"])
PDK_ROOT = Path(os.environ["PDK_ROOT"])
KIT = PDK_ROOT / NAME
PLATFORM = FLOW_HOME / "platforms" / NAME


def require_kit():
    """The kit folder, or KitError: PDK names another kit, or PDK_ROOT does not hold ours."""
    pdk = os.environ.get("PDK")
    if pdk != NAME:
        raise KitError("PDK=%s, but YABIS is drawn for the kit %s only (unset PDK or set PDK=%s)"
                       % (pdk, NAME, NAME))
    if not (KIT / "libs.tech").is_dir():
        raise KitError("kit %s not found under PDK_ROOT=%s (set PDK_ROOT)" % (NAME, PDK_ROOT))
    return KIT


def require_platform():
    """The ORFS platform folder of the kit (router tech LEF, tracks), or KitError."""
    require_kit()
    if not (PLATFORM / "lef").is_dir():
        raise KitError("ORFS platform %s not found under FLOW_HOME=%s (set FLOW_HOME)"
                       % (NAME, FLOW_HOME))
    return PLATFORM


def tool_env():
    """Environment for a kit tool's process: the checked kit."""
    require_kit()
    env = dict(os.environ)
    env["PDK"] = NAME
    env["PDK_ROOT"] = str(PDK_ROOT)
    return env
