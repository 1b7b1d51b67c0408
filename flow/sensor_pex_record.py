#!/usr/bin/env python3
"""Run one of tests/sensor's check scripts and keep the numbers its benches returned.

  sensor_pex_record.py --results OUT.json tests/sensor/check_X.py [ARGS...]

The check's verdict is the script's own exit status, passed through unchanged. Beside it,
every call of the bench functions that make the sensor-layout report's rows (the same calls
`make sensor-layout-heavy` makes through char/sensor/point.py) is written to OUT.json with
its side, corner, temperature, further arguments and result, so that `report/sensor_layout`
can regenerate the rows CI reruns without simulating them again.
"""
import functools
import json
import os
import runpy
import sys
import threading

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
# module -> functions whose results are report rows (point.py: response, reset, noise, leakage)
RECORDED = {"calib": ("flag_run",), "behaviour": ("reset_clears", "noise", "supply")}


def _plain(v):
    """JSON-safe copy of a bench result (numpy scalars, tuples)."""
    if isinstance(v, dict):
        return {str(k): _plain(x) for k, x in v.items()}
    if isinstance(v, (list, tuple)):
        return [_plain(x) for x in v]
    if v is None or isinstance(v, (bool, str)):
        return v
    if hasattr(v, "item"):
        v = v.item()
    return v if isinstance(v, (int, float, bool)) else str(v)


def instrument(modules, calls):
    """Wrap the RECORDED functions of the given modules so each call is appended to calls."""
    lock = threading.Lock()
    for mod in modules:
        for name in RECORDED[mod.__name__]:
            fn = getattr(mod, name)

            @functools.wraps(fn)
            def wrapper(*args, _fn=fn, _name=name, **kw):
                r = _fn(*args, **kw)
                with lock:
                    calls.append({"fn": _name, "side": args[0], "corner": args[1],
                                  "temp_c": float(args[2]), "args": _plain(list(args[3:])),
                                  "result": _plain(r)})
                return r
            setattr(mod, name, wrapper)


def main(argv):
    if len(argv) < 3 or argv[0] != "--results":
        print("usage: sensor_pex_record.py --results OUT.json SCRIPT [ARGS...]", file=sys.stderr)
        return 2
    out, script, args = argv[1], argv[2], argv[3:]
    sys.path[:0] = [os.path.dirname(os.path.abspath(script)), os.path.join(ROOT, "char", "sensor")]
    import behaviour
    import calib
    calls = []
    instrument([calib, behaviour], calls)
    sys.argv = [script] + args
    code = 0
    try:
        runpy.run_path(script, run_name="__main__")
    except SystemExit as e:
        code = e.code if isinstance(e.code, int) else (0 if e.code is None else 1)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        json.dump({"script": script, "args": args, "exit": code, "calls": calls}, f, indent=1)
    os.replace(tmp, out)
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
