"""The guard of every entry point: an expected error is one line, and nothing half-made stays.

An entry point checks what it was given right after parsing its arguments, before any long run:
    entry.check(kit=True, files=[("GDS", a.gds)], outputs=[a.run_dir], gds_cells=[(a.gds, [a.top])])
(a wrong kit, a missing input, an unknown cell, an output that cannot be written), and ends with
    if __name__ == "__main__":
        entry.run(main)
run() turns the expected errors (Error, OSError, ValueError, KeyError, a failed subprocess,
RuntimeError from KLayout or ngspice, SystemExit with a message) into one line
'<script>: error: ...' on stderr and exit 2, after removing each output that check() saw did not
exist yet. A bug of ours (TypeError, AttributeError, ...) keeps its traceback and exits 3.
"""
import argparse
import os
import shutil
import subprocess
import sys
import traceback
from pathlib import Path

EXIT_ERROR = 2
# A check that ran and found a fault exits 1: a planted fault counts as caught only then, never
# on EXIT_ERROR (a damage that broke the input would otherwise pass for a caught fault).
EXIT_FAILED = 1
# A bug of ours (an unexpected exception) keeps its traceback but not Python's exit 1, which
# would read as a check's verdict.
EXIT_CRASH = 3


def found_fault(rc):
    """True when a check's exit code says it ran and failed (not that it could not run)."""
    return rc == EXIT_FAILED
EXPECTED = (OSError, ValueError, KeyError, subprocess.SubprocessError, RuntimeError)

# (output, [its parent folders that did not exist]) for each output this run will create: on an
# error the output goes, and each of those folders that is still empty (another run may share it)
_new_outputs = []


class Error(Exception):
    """Bad input or set-up, in one line for the user."""


def prog():
    return os.path.basename(sys.argv[0]) or "python"


def _one_line(self, message):
    # argparse prints its usage before the error; the usage stays with --help
    self.exit(EXIT_ERROR, "%s: error: %s\n" % (self.prog, message))


def describe(e):
    """One line for an expected error."""
    if isinstance(e, OSError) and e.filename is not None:
        what = "%s: %s" % (e.strerror or type(e).__name__, e.filename)
        return what + (" -> %s" % e.filename2 if e.filename2 else "")
    if isinstance(e, subprocess.CalledProcessError):
        cmd = e.cmd if isinstance(e.cmd, str) else " ".join(str(c) for c in e.cmd)
        return "%s exited with %s" % (cmd, e.returncode)
    if isinstance(e, KeyError) and len(e.args) == 1:
        return "unknown name %r" % (e.args[0],)
    lines = str(e).strip().splitlines()
    return lines[0] if lines else type(e).__name__


def fail(message):
    """Remove this run's new outputs, print the one line and exit 2."""
    for p, parents in reversed(_new_outputs):
        if p.is_dir() and not p.is_symlink():
            shutil.rmtree(p, ignore_errors=True)
        elif p.exists() or p.is_symlink():
            p.unlink()
        for d in parents:
            try:
                d.rmdir()
            except OSError:
                break
    sys.stdout.flush()
    sys.stderr.write("%s: error: %s\n" % (prog(), message))
    sys.exit(EXIT_ERROR)


def run(main, *args):
    """Run main(*args) under the guard; exit with its return code."""
    argparse.ArgumentParser.error = _one_line
    try:
        rc = main(*args)
    except SystemExit as e:
        if isinstance(e.code, str):
            fail(e.code.strip().splitlines()[0] if e.code.strip() else "stopped")
        raise
    except (Error,) + EXPECTED as e:
        fail(describe(e))
    except Exception:  # noqa: BLE001
        traceback.print_exc()
        sys.exit(EXIT_CRASH)
    sys.exit(rc)


# ------------------------------------------------------------------ checks before the work
def need_file(what, path):
    p = Path(path)
    if p.is_file():
        return p
    if p.exists():
        raise Error("%s %s is not a file" % (what, path))
    if not p.parent.is_dir():
        raise Error("%s %s: no folder %s" % (what, path, p.parent))
    raise Error("%s %s not found" % (what, path))


def need_dir(what, path):
    p = Path(path)
    if p.is_dir():
        return p
    raise Error("%s %s: no such folder" % (what, path) if not p.exists()
                else "%s %s is not a folder" % (what, path))


def writable(path, new_outputs=None):
    """Check that path (a file or folder to write) can be made: its nearest existing ancestor
    is a writable folder. A new path is noted, with the folders to be made above it."""
    p = Path(os.path.abspath(path))
    q = p
    while not q.exists() and q != q.parent:
        q = q.parent
    if q == p:  # exists: it is overwritten or written into
        target = p if p.is_dir() else p.parent
        if not os.access(target, os.W_OK):
            raise Error("cannot write %s: %s is not writable" % (path, target))
        return p
    if not q.is_dir():
        raise Error("cannot write %s: %s is not a folder" % (path, q))
    if not os.access(q, os.W_OK | os.X_OK):
        raise Error("cannot write %s: folder %s is not writable" % (path, q))
    parents, d = [], p.parent
    while d != q:
        parents.append(d)
        d = d.parent
    (new_outputs if new_outputs is not None else _new_outputs).append((p, parents))
    return p


def cells_of_gds(gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    return {c.name for c in ly.each_cell()}


def check(kit=False, platform=False, files=(), dirs=(), outputs=(), scratch=(), gds_cells=()):
    """Everything an entry point needs, checked before it starts; raises Error.
    kit / platform: the kit under PDK_ROOT / the ORFS platform under FLOW_HOME;
    files, dirs: (what, path) inputs that must exist (a None path is skipped);
    outputs: files or folders the run writes, removed on an error when they are new;
    scratch: work folders, only checked (their logs stay for the reader);
    gds_cells: (gds, [cell names]) that must be in that GDS."""
    import kit as kitmod
    if platform:
        kitmod.require_platform()
    elif kit:
        kitmod.require_kit()
    for what, path in files:
        if path is not None:
            need_file(what, path)
    for what, path in dirs:
        if path is not None:
            need_dir(what, path)
    new = []
    for path in outputs:
        if path is not None:
            writable(path, new)
    for path in scratch:
        if path is not None:
            writable(path, [])
    for gds, names in gds_cells:
        have = cells_of_gds(gds)
        missing = [n for n in names if n not in have]
        if missing:
            raise Error("no cell %s in %s" % (", ".join(missing), gds))
    _new_outputs.extend(new)
