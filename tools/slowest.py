#!/usr/bin/env python3
"""Name the slowest bench runs of a sign-off run (R9: CI's wall time, with its slowest benches).

Each run of a deck leaves a folder build/signoff/CONFIG/spec/BENCH/CORNER[...]/ with run.sp (written
when the run starts) and run.log (last written when it ends); a run's time is the difference of
their modification times. Usage: slowest.py [FOLDER] [N]  (default build/signoff, 8).
Exits 1 when the folder holds no run.
"""
import os
import sys


def run_times(root):
    """(seconds, label) of every run folder below root that holds run.sp and run.log."""
    out = []
    for dirpath, _dirs, files in os.walk(root):
        if "run.sp" in files and "run.log" in files:
            t0 = os.path.getmtime(os.path.join(dirpath, "run.sp"))
            t1 = os.path.getmtime(os.path.join(dirpath, "run.log"))
            label = os.path.relpath(dirpath, root)
            out.append((max(0.0, t1 - t0), label))
    return out


def slowest(root, n):
    times = sorted(run_times(root), key=lambda x: (-x[0], x[1]))
    return times[:n], sum(t for t, _ in times), len(times)


def main(argv):
    root = argv[1] if len(argv) > 1 else "build/signoff"
    n = int(argv[2]) if len(argv) > 2 else 8
    if not os.path.isdir(root):
        print(f"slowest: no folder {root}", file=sys.stderr)
        return 1
    top, total, count = slowest(root, n)
    if count == 0:
        print(f"slowest: no bench run under {root}", file=sys.stderr)
        return 1
    print(f"bench runs: {count}, {total / 60:.1f} CPU-minutes in all; slowest:")
    for t, label in top:
        print(f"  {t / 60:6.1f} min  {label}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
