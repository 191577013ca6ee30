#!/usr/bin/env python3
# ============================================================================
# run_tests.py : the project's own tests, with a pass/fail count
# ============================================================================
"""Runs every tests/test_*.py and the d_cosim smoke test of the logic
(`make smoke`), then prints 'N passed, N failed' as its last line. A test
named in tests/known_misses is a listed miss: it is run and reported, and
does not count as failed. Exit status 1 when anything else failed."""
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def known_misses():
    path = os.path.join(HERE, "known_misses")
    if not os.path.exists(path):
        return set()
    with open(path) as f:
        return {l.split("#")[0].strip() for l in f if l.split("#")[0].strip()}


def main():
    misses = known_misses()
    suite = unittest.defaultTestLoader.discover(HERE, pattern="test_*.py", top_level_dir=HERE)
    result = unittest.TextTestRunner(verbosity=1).run(suite)
    failed_ids = [t.id() for t, _ in result.failures + result.errors]
    passed = result.testsRun - len(failed_ids)
    failed = 0
    for name in failed_ids:
        if name in misses:
            print("listed miss: %s" % name)
        else:
            print("FAILED: %s" % name)
            failed += 1

    smoke = subprocess.run(["make", "-s", "smoke"], cwd=ROOT)
    if smoke.returncode == 0:
        passed += 1
    elif "smoke" in misses:
        print("listed miss: smoke")
    else:
        print("FAILED: smoke")
        failed += 1

    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
