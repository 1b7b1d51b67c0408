#!/usr/bin/env python3
"""Unit tests of flow/entry.py (the guard) and flow/kit.py (defaults and the kit check), and
that the tool defaults are written in one place (flow/tools.env) which every reader agrees on.
Each environment case runs in a fresh interpreter; exit 0 when every test passes."""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
FLOW = ROOT / "flow"
sys.path.insert(0, str(FLOW))
import entry  # noqa: E402

FAILS = []


def expect(cond, what):
    print("%s %s" % ("ok  " if cond else "FAIL", what))
    if not cond:
        FAILS.append(what)


def py(code, env=None, cwd=ROOT):
    """Run code in a fresh interpreter with flow/ on the path; (rc, stdout, stderr)."""
    full = dict(os.environ)
    for k, v in (env or {}).items():
        if v is None:
            full.pop(k, None)
        else:
            full[k] = v
    p = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, %r)\n%s"
                        % (str(FLOW), code)], env=full, cwd=cwd, capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def test_describe():
    expect(entry.describe(FileNotFoundError(2, "No such file or directory", "/x/y"))
           == "No such file or directory: /x/y", "describe: OSError names the file")
    expect(entry.describe(subprocess.CalledProcessError(3, ["magic", "-dnull"]))
           == "magic -dnull exited with 3", "describe: a failed command and its exit code")
    expect(entry.describe(KeyError("xx")) == "unknown name 'xx'", "describe: KeyError")
    expect(entry.describe(RuntimeError("first\nsecond\nthird")) == "first",
           "describe: a long message gives its first line")


def test_writable(tmp):
    f = tmp / "afile"
    f.write_text("x")
    try:
        entry.writable(f / "sub")
        expect(False, "writable: a folder under a regular file is refused")
    except entry.Error as e:
        expect("is not a folder" in str(e), "writable: a folder under a regular file is refused")
    new = []
    entry.writable(tmp / "a" / "b" / "out.json", new)
    expect(new == [(tmp / "a" / "b" / "out.json", [tmp / "a" / "b", tmp / "a"])],
           "writable: a new output is noted with the folders to be made above it")
    kept = []
    entry.writable(f, kept)
    expect(kept == [], "writable: an existing output is not noted (never removed)")


def test_cleanup(tmp):
    (tmp / "shared").mkdir()
    code = """
import os, entry
from pathlib import Path
t = Path(%r)
def main():
    entry.check(outputs=[t / "shared" / "new" / "run", t / "old.txt", t / "busy" / "x.json"])
    (t / "shared" / "new" / "run").mkdir(parents=True)
    (t / "shared" / "new" / "run" / "half.json").write_text("{")
    (t / "busy").mkdir()
    (t / "busy" / "other_run.json").write_text("{}")  # another run's file in a folder made here
    raise RuntimeError("tool died\\nwith a long log")
entry.run(main)
""" % str(tmp)
    (tmp / "old.txt").write_text("from before")
    rc, out, err = py(code)
    expect(rc == 2 and err == "-c: error: tool died\n", "run: an expected error is one line, exit 2")
    expect(not (tmp / "shared" / "new").exists() and (tmp / "shared").is_dir(),
           "run: a new output and its new parents go, an existing parent stays")
    expect((tmp / "old.txt").read_text() == "from before", "run: an output that existed stays")
    expect((tmp / "busy" / "other_run.json").exists(),
           "run: a made folder that another run wrote into stays")


def test_found_fault():
    import entry
    expect(entry.found_fault(entry.EXIT_FAILED), "found_fault: a check's fail (exit 1) is a caught fault")
    expect(not entry.found_fault(entry.EXIT_ERROR), "found_fault: the guard's input error is not")
    expect(not entry.found_fault(0), "found_fault: a pass is not")
    expect(not entry.found_fault(entry.EXIT_CRASH), "found_fault: a crash of ours is not")


def test_run_kinds():
    rc, _, err = py("import entry\ndef main():\n    raise SystemExit('no cell X in y.gds')\n"
                    "entry.run(main)")
    expect(rc == 2 and err == "-c: error: no cell X in y.gds\n", "run: SystemExit(text) is one line")
    rc, _, err = py("import entry\nentry.run(lambda: 1)")
    expect(rc == 1 and err == "", "run: a verdict's exit code passes through")
    rc, _, err = py("import entry, argparse\ndef main():\n    ap = argparse.ArgumentParser()\n"
                    "    ap.add_argument('--gds', required=True)\n    ap.parse_args([])\n"
                    "entry.run(main)")
    expect(rc == 2 and len(err.splitlines()) == 1 and "--gds" in err,
           "run: an argparse error is one line (no usage)")
    rc, _, err = py("import entry\ndef main():\n    return None + 1\nentry.run(main)")
    expect(rc == entry.EXIT_CRASH and "Traceback" in err,
           "run: a bug of ours (TypeError) keeps its traceback, exit 3 (never a verdict's 1)")


def test_kit(tmp):
    import kit
    d = kit.read_defaults()
    expect(set(d) == {"PYTHON_EXE", "FLOW_HOME", "PDK_ROOT", "PDK", "PDK_MACHINE_DEFAULT"},
           "tools.env: the five keys")
    show = "import kit, os\nprint(os.environ['PYTHON_EXE'], os.environ['FLOW_HOME'], " \
           "os.environ['PDK_ROOT'], os.environ['PDK'])"
    want = "%s %s %s %s" % (d["PYTHON_EXE"], d["FLOW_HOME"], d["PDK_ROOT"], d["PDK"])
    rc, out, _ = py(show, {"PYTHON_EXE": None, "FLOW_HOME": "", "PDK_ROOT": None, "PDK": None})
    expect(out.strip() == want, "kit: unset or empty -> the tools.env defaults, exported")
    rc, out, _ = py(show, {"PDK": d["PDK_MACHINE_DEFAULT"]})
    expect(out.split()[-1] == d["PDK"], "kit: the machine's stray PDK is overridden")
    rc, out, _ = py(show, {"PDK_ROOT": str(tmp)})
    expect(out.split()[2] == str(tmp), "kit: the environment wins over a default")
    check = "import kit\ntry:\n    kit.require_kit(); print('OK')\nexcept kit.KitError as e:\n" \
            "    print(e)"
    rc, out, _ = py(check)
    expect(out.strip() == "OK", "require_kit: the kit is found")
    rc, out, _ = py(check, {"PDK": "nokit"})
    expect(out.startswith("PDK=nokit, but YABIS is drawn for the kit"), "require_kit: PDK=nokit")
    (tmp / "nokit").mkdir()
    rc, out, _ = py(check, {"PDK_ROOT": str(tmp / "nokit")})
    expect(out.startswith("kit %s not found under PDK_ROOT=" % d["PDK"]),
           "require_kit: a PDK_ROOT without the kit")
    rc, out, _ = py(check.replace("require_kit", "require_platform"),
                    {"FLOW_HOME": str(tmp / "nokit")})
    expect(out.startswith("ORFS platform %s not found under FLOW_HOME=" % d["PDK"]),
           "require_platform: a FLOW_HOME without the platform")


def test_readers_agree(tmp):
    """flow/tools.sh, the Makefile and the C++ read-back test take the same defaults."""
    import kit
    d = kit.read_defaults()
    env = {k: v for k, v in os.environ.items()
           if k not in ("PYTHON_EXE", "FLOW_HOME", "PDK_ROOT")}
    env["PDK"] = d["PDK_MACHINE_DEFAULT"]
    want = "%s %s %s %s" % (d["PYTHON_EXE"], d["FLOW_HOME"], d["PDK_ROOT"], d["PDK"])
    p = subprocess.run(["bash", "-c", ". flow/tools.sh; echo $PYTHON_EXE $FLOW_HOME $PDK_ROOT $PDK"],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    expect(p.stdout.strip() == want, "tools.sh: the same defaults, PDK overridden")
    probe = tmp / "probe.mk"
    probe.write_text("probe:\n\t@echo $$PYTHON_EXE $$FLOW_HOME $$PDK_ROOT $$PDK\n")
    p = subprocess.run(["make", "-s", "-f", "Makefile", "-f", str(probe), "probe"], cwd=ROOT,
                       env=env, capture_output=True, text=True)
    expect(p.stdout.strip() == want, "Makefile: the same defaults, exported, PDK overridden")
    p = subprocess.run(["make", "-s", "-f", "Makefile", "-f", str(probe), "probe"], cwd=ROOT,
                       env=dict(env, PDK="nokit"), capture_output=True, text=True)
    expect(p.stdout.split()[-1:] == ["nokit"], "Makefile: PDK=nokit is kept (the scripts refuse it)")
    binary = ROOT / "build" / "cmake" / "tests" / "geom" / "geom_gds_klayout"
    p = subprocess.run([str(binary), str(ROOT / "tests/geom/klayout_readback.py"), str(tmp)],
                       env=env, capture_output=True, text=True)
    expect(p.returncode == 0, "geom_gds_klayout: runs with PYTHON_EXE unset (default compiled in)")


RECORDED_RUN = "tests/cases/block/spec_run/"


def default_hits(paths, defaults):
    """'file: value' for each default path of tools.env written in one of the files."""
    hits = []
    for f in paths:
        text = Path(f).read_text(errors="replace")
        hits += ["%s: %s" % (f, defaults[k]) for k in ("PYTHON_EXE", "FLOW_HOME", "PDK_ROOT")
                 if defaults[k] in text]
    return hits


def test_one_place(tmp):
    """No other file of the repository writes a default path of tools.env."""
    import kit
    d = kit.read_defaults()
    names = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"],
                           cwd=ROOT, capture_output=True, text=True).stdout.split()
    # spec_run holds a block run's own outputs (copied from build/): they record the paths
    # that run used, as any tool's log does; they set no default.
    files = [ROOT / f for f in names if not f.startswith(("build/", "docs/", RECORDED_RUN))
             and f != "flow/tools.env" and (ROOT / f).is_file()]
    hits = default_hits(files, d)
    expect(files and not hits, "tools.env is the one place of the default paths (%d files)%s"
           % (len(files), "" if not hits else ", also in " + "; ".join(hits)))
    planted = tmp / "planted.py"  # a second copy of a default: the scan must see it
    planted.write_text("PDK_ROOT = %r\n" % d["PDK_ROOT"])
    expect(default_hits(files[:3] + [planted], d) == ["%s: %s" % (planted, d["PDK_ROOT"])],
           "one place: a planted copy of a default is found")


def main():
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as t:
        t = Path(t)
        test_describe()
        for i, test in enumerate((test_writable, test_cleanup, test_kit, test_readers_agree,
                                  test_one_place)):
            (t / str(i)).mkdir()
            test(t / str(i))
        test_run_kinds()
        test_found_fault()
    print("%d failed" % len(FAILS) if FAILS else "all passed")
    return 1 if FAILS else 0


if __name__ == "__main__":
    sys.exit(main())
