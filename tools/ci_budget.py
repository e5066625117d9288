#!/usr/bin/env python3
"""The CI budget by deck (R27, R31): runs, windows, CPU-seconds a window, CPU-minutes.

Reads the run folders of a sign-off run (as tools/slowest.py: a run's time is the difference of
the modification times of its run.sp and run.log) and a table of clocked windows a run of each
deck (tools/ci_windows.txt: "BENCH WINDOWS", # comments), groups the runs by bench, and prints a
Markdown table: bench, runs, windows a run, CPU-minutes in all, CPU-seconds a window, and the
CPU-minutes scaled to the reference machine by SCALE (the ratio of the same deck's time there
and here, measured side by side). A bench whose runs are not in the table is listed with its
windows unknown; a table line that does not parse fails.

Usage: ci_budget.py RUNS_FOLDER WINDOWS_FILE [SCALE]   (SCALE default 1)
Exits 1 when the folder holds no run or the windows file is missing or garbled.
"""
import os
import sys

import slowest


class BudgetError(Exception):
    pass


def read_windows(path):
    """{bench: windows a run} from a file of "BENCH WINDOWS" lines (# comments)."""
    if not os.path.isfile(path):
        raise BudgetError(f"no windows file {path}")
    out = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            parts = text.split()
            if len(parts) != 2:
                raise BudgetError(f"{path}:{n}: want BENCH WINDOWS, got {line.strip()!r}")
            try:
                w = float(parts[1])
            except ValueError:
                raise BudgetError(f"{path}:{n}: windows not a number: {parts[1]!r}") from None
            if w <= 0:
                raise BudgetError(f"{path}:{n}: windows must be positive, got {w}")
            out[parts[0]] = w
    return out


def bench_of(label):
    """The bench of a run label CONFIG/spec/BENCH/CORNER[_sample_N] (or CONFIG.sim.BENCH/...)."""
    parts = label.split(os.sep)
    if "spec" in parts:
        i = parts.index("spec")
        if i + 1 < len(parts):
            return parts[i + 1]
    raise BudgetError(f"run folder {label!r} is not CONFIG/spec/BENCH/CORNER")


def budget(runs, windows, scale=1.0):
    """Rows (bench, runs, windows a run or None, CPU-min, CPU-s a window or None, scaled
    CPU-min), most expensive first, and the totals (CPU-min, scaled CPU-min)."""
    if not scale > 0:
        raise BudgetError(f"scale must be positive, got {scale}")
    per = {}
    for seconds, label in runs:
        b = bench_of(label)
        n, s = per.get(b, (0, 0.0))
        per[b] = (n + 1, s + seconds)
    rows = []
    for b, (n, s) in per.items():
        w = windows.get(b)
        spw = s / (n * w) if w else None
        rows.append((b, n, w, s / 60, spw, s / 60 * scale))
    rows.sort(key=lambda r: (-r[3], r[0]))
    total = sum(r[3] for r in rows)
    return rows, (total, total * scale)


def table(rows, totals, scale):
    lines = ["| bench | runs | windows a run | CPU-min here | CPU-s a window | "
             f"CPU-min x {scale:g} |", "|---|---|---|---|---|---|"]
    for b, n, w, m, spw, ms in rows:
        lines.append(f"| {b} | {n} | {'' if w is None else f'{w:g}'} | {m:.1f} | "
                     f"{'' if spw is None else f'{spw:.1f}'} | {ms:.1f} |")
    lines.append(f"| all | {sum(r[1] for r in rows)} | | {totals[0]:.1f} | | {totals[1]:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        scale = float(argv[3]) if len(argv) == 4 else 1.0
        windows = read_windows(argv[2])
        if not os.path.isdir(argv[1]):
            raise BudgetError(f"no folder {argv[1]}")
        runs = slowest.run_times(argv[1])
        if not runs:
            raise BudgetError(f"no bench run under {argv[1]}")
        rows, totals = budget(runs, windows, scale)
    except (BudgetError, ValueError) as e:
        print(f"ci_budget: {e}", file=sys.stderr)
        return 1
    print(table(rows, totals, scale))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
