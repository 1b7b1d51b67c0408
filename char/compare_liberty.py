#!/usr/bin/env python3
"""Compare two Liberty files: same text structure, every number equal to 4 significant digits.

  compare_liberty.py REF.lib NEW.lib      (or REF_DIR NEW_DIR: every *.lib of REF_DIR)

Structure = the text with each number replaced by '#'; it must be identical.  Numbers are
equal when '%.4g' prints them the same.  The largest relative difference is reported.
Exit 0 when all files match, 1 otherwise.
"""
import glob
import os
import re
import sys

# a number that stands alone (not part of a name such as yb_inv_1 or 1p20V)
NUM = re.compile(r'(?<![\w.])[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?(?![\w.])')


def split(text):
    nums = [m.group(0) for m in NUM.finditer(text)]
    return NUM.sub('#', text), nums


def sig4(s):
    v = float(s)
    r = '%.4g' % v
    return '0' if r == '-0' else r


def compare_text(ref_text, new_text):
    """-> (ok, largest relative difference, message list)"""
    msgs = []
    s_ref, n_ref = split(ref_text)
    s_new, n_new = split(new_text)
    if s_ref != s_new:
        a = s_ref.splitlines()
        b = s_new.splitlines()
        for i in range(max(len(a), len(b))):
            la = a[i] if i < len(a) else '<end>'
            lb = b[i] if i < len(b) else '<end>'
            if la != lb:
                msgs.append('structure differs at line %d:\n  ref: %s\n  new: %s' % (i + 1, la, lb))
                break
        return False, None, msgs
    worst = 0.0
    worst_at = None
    bad = 0
    for k, (x, y) in enumerate(zip(n_ref, n_new)):
        fx, fy = float(x), float(y)
        den = max(abs(fx), abs(fy))
        rel = abs(fx - fy) / den if den > 0 else 0.0
        if rel > worst:
            worst, worst_at = rel, k
        if sig4(x) != sig4(y):
            bad += 1
            if bad <= 5:
                msgs.append('number %d differs: %s vs %s' % (k, x, y))
    if worst_at is not None:
        msgs.append('largest relative difference %.3g (number %d: %s vs %s)' % (
            worst, worst_at, n_ref[worst_at], n_new[worst_at]))
    else:
        msgs.append('largest relative difference 0')
    if bad:
        msgs.append('%d of %d numbers differ at 4 significant digits' % (bad, len(n_ref)))
    return bad == 0, worst, msgs


def compare_files(ref, new):
    if not os.path.exists(ref):
        return False, 'FAIL %s: reference missing' % ref
    with open(ref) as f:
        a = f.read()
    with open(new) as f:
        b = f.read()
    ok, worst, msgs = compare_text(a, b)
    head = '%s %s vs %s%s' % ('PASS' if ok else 'FAIL', new, ref,
                              ' (byte-identical)' if a == b else '')
    return ok, '\n'.join([head] + ['  ' + m for m in msgs])


def main(argv):
    if len(argv) != 3:
        print(__doc__)
        return 2
    ref, new = argv[1], argv[2]
    pairs = []
    if os.path.isdir(ref):
        for p in sorted(glob.glob(os.path.join(ref, '*.lib'))):
            pairs.append((p, os.path.join(new, os.path.basename(p))))
        if not pairs:
            print('no .lib in %s' % ref)
            return 1
    else:
        pairs.append((ref, new))
    rc = 0
    for r, n in pairs:
        if not os.path.exists(n):
            print('FAIL %s missing' % n)
            rc = 1
            continue
        ok, msg = compare_files(r, n)
        print(msg)
        rc |= 0 if ok else 1
    return rc


if __name__ == '__main__':
    sys.exit(main(sys.argv))
