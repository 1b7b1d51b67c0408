#!/bin/bash
# Run every tests/char test; exit non-zero if any fails.
cd "$(dirname "$0")/../.." || exit 2
mkdir -p build
rc=0
for t in tests/char/test_*.py; do
  start=$(date +%s.%N)
  if python3 "$t" > "build/test_char_$(basename "$t" .py).log" 2>&1; then r=PASS; else r=FAIL; rc=1; fi
  printf '%s %-40s %6.1f s\n' "$r" "$t" "$(echo "$(date +%s.%N) - $start" | bc)"
done
exit $rc
