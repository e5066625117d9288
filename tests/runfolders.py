"""A sign-off run folder made up for the tests of tools/slowest.py and tools/ci_budget.py."""

import os


def make_run(base, rel, start, end):
    """BASE/REL with run.sp written at START and run.log at END (seconds): a run of END - START."""
    d = base / rel
    d.mkdir(parents=True)
    (d / "run.sp").write_text("x")
    (d / "run.log").write_text("y")
    os.utime(d / "run.sp", (start, start))
    os.utime(d / "run.log", (end, end))
