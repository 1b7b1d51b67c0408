"""The kit's DRC rule values, read from the same JSON the kit's run_drc.py loads.

run_drc.py takes sg13g2_tech_mod.json when it exists, else its own
rule_decks/sg13g2_tech_default.json; reading the same file here means a gate case
is built at the value the deck checks, never at a second copy of it.
"""
import json
import sys
from functools import lru_cache
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flowenv  # noqa: E402

CANDIDATES = [flowenv.KIT / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" /
              "sg13g2_tech_mod.json",
              flowenv.KLAYOUT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json"]


@lru_cache(maxsize=1)
def _rules():
    for path in CANDIDATES:
        if path.is_file():
            return json.loads(path.read_text())["drc_rules"]
    raise FileNotFoundError("no DRC rule JSON of the kit in %s" % [str(p) for p in CANDIDATES])


def rule_um(name):
    """Value of a kit rule by its kit name, 'M1.b' or 'M1_b' (um, or um2 for areas)."""
    key = name.replace(".", "_")
    rules = _rules()
    if key not in rules:
        raise KeyError("the kit has no rule %s" % name)
    return float(rules[key])


def grid_um():
    """The manufacturing grid: the smallest step past a limit that a layout can take."""
    return rule_um("grid")


if __name__ == "__main__":
    for n in sys.argv[1:] or ["M1.a", "M1.b", "nmosi.b", "grid"]:
        print(n, rule_um(n))
