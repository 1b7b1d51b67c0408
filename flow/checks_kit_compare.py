"""The kit comparison measures cells, not methods (issue 30).

kit/like-for-like/<pair>: the published reports/kit_comparison.md against the independent
check's own benches (char/indep/kit_like_for_like.py) run on both extractions, ours and the
kit's (`make kit-cells`), at the report's point: every published ratio within 2 % of the
simulated one. The case tests/fixtures/c-r1-kit-like-for-like (yb_inv_1 and sg13g2_inv_1, the
same devices) also holds each cell's delays to the reviewers' and the ratios to 1, with its
gates at their limits and just past them. Planted: the landed report (our Liberty over the
kit's own) must fail.
"""
PY = "$PYTHON_EXE"
B = "build"
NAME = "c-r1-kit-like-for-like"
FIXTURE = "tests/fixtures/%s" % NAME
CASE_PAIR = "yb_inv_1=sg13g2_inv_1"
KIT_LIB = "reports/sg13g2_through_yabis_typ_1p20V_25C.lib"


def command(report, work, *more):
    return ("%s char/indep/kit_like_for_like.py --report %s --ours-lib lib/yabis_typ_1p20V_25C.lib "
            "--kit-lib %s --pex-dir %s/pex --kit-pex-dir %s/kit/pex --work %s/kit_like/%s%s" % (
                PY, report, KIT_LIB, B, B, B, work, "".join(" " + m for m in more)))


def checks(expect_exit):
    c = [("kit/like-for-like/case-%s" % NAME, command(
        "reports/kit_comparison.md", "case", "--pairs", CASE_PAIR, "--case",
        FIXTURE + "/README.md", "--limit-cases", "--json", "%s/kit_like/case.json" % B)),
         ("kit/like-for-like/every-row", command(
             "reports/kit_comparison.md", "rows", "--json", "%s/kit_like/rows.json" % B)),
         ("fault/kit/like-for-like/landed-report", expect_exit(
             1, "FAIL yb_inv_1 / sg13g2_inv_1 cell_rise: published 0.9180", command(
                 FIXTURE + "/kit_comparison_landed.md", "landed", "--pairs", CASE_PAIR)))]
    return c
