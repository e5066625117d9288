"""tools/plot_noise.py: the running integral of the CDS-weighted noise, and its failures."""
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import plot_noise  # noqa: E402


def test_flat_psd_over_one_clock_period_of_frequency():
    # S flat from 0 to fs: the integral of 4 sin^2(pi f T) over [0, 1/T] is 2/T exactly
    period, cint, s = 1e-3, 4e-12, 1e-10
    n = 2001
    freq = [i / (n - 1) / period for i in range(n)]
    psd = [s] * n
    _f, s_q, run = plot_noise.weighted_cumulative(freq, psd, cint, period)
    want = cint * math.sqrt(s * 2.0 / period) / period
    assert abs(run[-1] / want - 1.0) < 1e-3
    # the running integral rises and starts at zero
    assert run[0] == 0.0 and all(b >= a for a, b in zip(run, run[1:]))
    # half the band holds half the power (the weight is symmetric about fs/2)
    assert abs(run[(n - 1) // 2] / want - math.sqrt(0.5)) < 1e-3
    # the weighted density is zero at DC and 4 S Cint^2 at fs/2
    assert s_q[0] == 0.0
    assert abs(s_q[(n - 1) // 2] / (4 * s * cint * cint) - 1.0) < 1e-9


def test_missing_run_folder_fails(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plot_noise.py"),
                        str(tmp_path / "nothing"), str(tmp_path / "x.png")],
                       capture_output=True, text=True)
    assert r.returncode == 1
    assert not (tmp_path / "x.png").exists()


def test_garbled_spectrum_fails(tmp_path):
    (tmp_path / "run.log").write_text("cu_pf = 1.0\nfs = 1000\ntemp_c = 27\n")
    for name in ("noise1n_int.txt", "noise1n_reset.txt", "noise1n_phi2.txt"):
        (tmp_path / name).write_text("1.0 1e-12\n2.0 garbled\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plot_noise.py"),
                        str(tmp_path), str(tmp_path / "x.png")], capture_output=True, text=True)
    assert r.returncode == 1
