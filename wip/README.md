# Work in progress (not built, not run by the suite)

Kept so the next session can continue without redoing it:
- `flops_draft.cpp.txt`, `flops_latest.cpp.txt`: drafts of src/cells/flops.cpp (yb_dffq_1, yb_dfrrq_1)
  by a helper session, not yet DRC/LVS-proven in the suite. Their hand-written schematics, models and
  char specs are already under schematics/, models/, char/cells/ but not listed in cells.mk.
- `test_seq_*.py.txt`: tests for char/seq_func_check.py and char/seq_liberty.py; they move to
  tests/char/ when the flip-flops join cells.mk.
