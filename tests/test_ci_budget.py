"""Tests of tools/ci_budget.py: known times and windows, order, scaling, and garbled input."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, HERE)

import ci_budget  # noqa: E402
from runfolders import make_run  # noqa: E402




def test_known_budget_both_orders():
    runs = [(120.0, "c/spec/chain10u/tt"), (240.0, "c/spec/chain10u/ss_cold"),
            (600.0, "c/spec/pstat/tt_sample_1"), (60.0, "c/spec/intota/tt")]
    windows = {"chain10u": 6, "pstat": 10}
    rows, totals = ci_budget.budget(runs, windows, scale=2.0)
    assert [r[0] for r in rows] == ["pstat", "chain10u", "intota"]
    b, n, w, m, spw, ms = rows[1]
    assert (n, w) == (2, 6)
    assert m == pytest.approx(6.0)          # 360 s
    assert spw == pytest.approx(30.0)       # 360 s over 2 runs of 6 windows
    assert ms == pytest.approx(12.0)
    assert rows[2][2] is None and rows[2][4] is None   # no windows given: unknown, still counted
    assert totals == (pytest.approx(17.0), pytest.approx(34.0))
    # the other order of the same runs gives the same rows
    rows2, totals2 = ci_budget.budget(list(reversed(runs)), windows, scale=2.0)
    assert rows2 == rows and totals2 == totals


def test_windows_file(tmp_path):
    f = tmp_path / "w.txt"
    f.write_text("# comment\nchain10u 6   # two passes\n\npstat 10\n")
    assert ci_budget.read_windows(str(f)) == {"chain10u": 6.0, "pstat": 10.0}


@pytest.mark.parametrize("text", ["chain10u\n", "chain10u six\n", "chain10u 0\n", "a 1 2\n"])
def test_garbled_windows_fail(tmp_path, text):
    f = tmp_path / "w.txt"
    f.write_text(text)
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.read_windows(str(f))


def test_bad_label_and_scale_fail():
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.budget([(1.0, "c/chain10u/tt")], {})
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.budget([(1.0, "c/spec/chain10u/tt")], {}, scale=0)


def test_command_line(tmp_path):
    make_run(tmp_path, "runs/c/spec/leak/ff_hot", 1000, 1060)
    w = tmp_path / "w.txt"
    w.write_text("leak 4\n")
    tool = os.path.join(ROOT, "tools", "ci_budget.py")
    r = subprocess.run([sys.executable, tool, str(tmp_path / "runs"), str(w), "2"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "| leak | 1 | 4 | 1.0 | 15.0 | 2.0 |" in r.stdout
    # a missing folder, a missing windows file, an empty folder: each fails
    for args in ([str(tmp_path / "none"), str(w)], [str(tmp_path / "runs"), str(tmp_path / "x")]):
        assert subprocess.run([sys.executable, tool] + args, capture_output=True).returncode == 1
    (tmp_path / "empty").mkdir()
    assert subprocess.run([sys.executable, tool, str(tmp_path / "empty"), str(w)],
                          capture_output=True).returncode == 1
