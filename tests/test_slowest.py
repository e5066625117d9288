"""Tests of tools/slowest.py: known run times, order, and an empty or missing folder."""

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, HERE)

import slowest  # noqa: E402
from runfolders import make_run  # noqa: E402




def test_known_times_in_both_orders(tmp_path):
    make_run(tmp_path, "a/spec/chain10u/tt", 1000, 1300)     # 5 min
    make_run(tmp_path, "a/spec/leak/ff_hot", 1000, 1060)     # 1 min
    make_run(tmp_path, "a/spec/test1n/tt", 2000, 2600)       # 10 min
    top, total, count = slowest.slowest(str(tmp_path), 2)
    assert count == 3
    assert total == 960
    assert [label for _, label in top] == ["a/spec/test1n/tt", "a/spec/chain10u/tt"]
    assert [t for t, _ in top] == [600, 300]


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "slowest.py"),
                        str(tmp_path / "empty")], capture_output=True, text=True)
    assert r.returncode == 1
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "slowest.py"),
                        str(tmp_path / "missing")], capture_output=True, text=True)
    assert r.returncode == 1
