"""Tests of tools/readout_meas.py: known answers, both orders of a worst, broken inputs."""

import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import readout_meas as rm  # noqa: E402

CASES = os.path.join(HERE, "cases")


# ------------------------------------------------------------------ equation (1)

def test_ideal_gain_10u_range():
    # 800 kHz, 50 pF, x2: 1.25 us / 50 pF * 2 = 50 kV/A, so 10 uA gives 0.5 V
    g = rm.ideal_gain(800e3, 50e-12, 2e-12, 1e-12)
    assert g == pytest.approx(50e3, rel=1e-12)
    assert 10e-6 * g == pytest.approx(0.5, rel=1e-12)


def test_ideal_gain_rejects_nonpositive():
    with pytest.raises(rm.MeasError):
        rm.ideal_gain(0, 50e-12, 2e-12, 1e-12)
    with pytest.raises(rm.MeasError):
        rm.ideal_gain(800e3, -50e-12, 2e-12, 1e-12)


def test_gain_error_exact_is_zero():
    g = 50e3
    assert rm.gain_error_pct(0.25, -0.25, 5e-6, -5e-6, g) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_catches_factor_two_both_ways():
    g = 50e3
    assert rm.gain_error_pct(0.5, -0.5, 5e-6, -5e-6, g) == pytest.approx(100.0)
    assert rm.gain_error_pct(0.125, -0.125, 5e-6, -5e-6, g) == pytest.approx(-50.0)


def test_gain_error_catches_swapped_sign():
    g = 50e3
    # the outputs swapped: the gain is -g, an error of -200 %
    assert rm.gain_error_pct(-0.25, 0.25, 5e-6, -5e-6, g) == pytest.approx(-200.0)


def test_gain_error_small_known():
    g = 50e3
    # 1 % high
    assert rm.gain_error_pct(0.2525, -0.2525, 5e-6, -5e-6, g) == pytest.approx(1.0)


def test_gain_error_equal_currents_fail():
    with pytest.raises(rm.MeasError):
        rm.gain_error_pct(0.1, 0.0, 1e-6, 1e-6, 1e3)


# ------------------------------------------------------------------ worst of several

def test_worst_signed_both_orders():
    assert rm.worst_signed([1.0, -3.0, 2.0]) == -3.0
    assert rm.worst_signed([2.0, -3.0, 1.0]) == -3.0
    assert rm.worst_signed([-1.0, 2.5]) == 2.5
    assert rm.worst_signed([2.5, -1.0]) == 2.5


def test_worst_signed_empty_fails():
    with pytest.raises(rm.MeasError):
        rm.worst_signed([])


# ------------------------------------------------------------------ test mode

def test_test_gain_equal_is_zero_and_factor_two():
    itest = 1e-12 * 0.5 * 100e3          # 50 nA
    g = 1.0e7
    v_off, v_on = 0.001, 0.001 + g * itest
    assert rm.test_gain_error_pct(v_on, v_off, itest, 0.5, 0.0, 50e-9, 0.0) == pytest.approx(0.0)
    assert rm.test_gain_error_pct(v_on, v_off, itest / 2, 0.5, 0.0, 50e-9, 0.0) == pytest.approx(100.0)
    # injector packet of the wrong sign
    assert rm.test_gain_error_pct(v_off, v_on, itest, 0.5, 0.0, 50e-9, 0.0) == pytest.approx(-200.0)


def test_test_gain_rejects_zero_itest():
    with pytest.raises(rm.MeasError):
        rm.test_gain_error_pct(0.1, 0.0, 0.0, 0.5, 0.0, 1e-9, 0.0)


# the functions take any balanced pattern: most cases below use an eight-read one, whose
# on and off reads also have equal sums of k^2; the decks read four (DECK_PATTERN)
PATTERN = (1, 0, 0, 1, 0, 1, 1, 0)
DECK_PATTERN = (1, 0, 0, 1)


def test_decks_pattern_is_this_and_balanced():
    import gen_test_decks
    assert tuple(gen_test_decks.PATTERN) == DECK_PATTERN
    on, off = rm.state_means(DECK_PATTERN, [float(s) for s in DECK_PATTERN])
    assert (on, off) == (1.0, 0.0)


def test_deck_pattern_cancels_linear_drift_not_quadratic():
    # on, off, off, on: equal sums of k (0 + 3 = 1 + 2), not of k^2 (9 against 5)
    lin = [0.01 + 0.003 * k + 0.2 * s for k, s in enumerate(DECK_PATTERN)]
    on, off = rm.state_means(DECK_PATTERN, lin)
    assert on - off == pytest.approx(0.2, abs=1e-12)
    quad = [0.001 * k * k + 0.2 * s for k, s in enumerate(DECK_PATTERN)]
    on, off = rm.state_means(DECK_PATTERN, quad)
    assert on - off == pytest.approx(0.2 + 0.002, abs=1e-12)


def test_state_means_cancel_quadratic_drift():
    # reads = 0.2 V packet when on, plus a drift a + b k + c k^2: the means differ by the
    # packet alone (on, off, off, on, off, on, on, off has equal sums of k and of k^2)
    drift = [0.01 + 0.003 * k - 0.0004 * k * k for k in range(8)]
    reads = [d + 0.2 * s for d, s in zip(drift, PATTERN)]
    on, off = rm.state_means(PATTERN, reads)
    assert on - off == pytest.approx(0.2, abs=1e-12)
    # on and off swapped: the sign flips
    on, off = rm.state_means([1 - s for s in PATTERN], reads)
    assert on - off == pytest.approx(-0.2, abs=1e-12)


def test_state_means_reject_unbalanced_or_bad_pattern():
    with pytest.raises(rm.MeasError):
        rm.state_means((1, 1, 0, 0), (0.0, 0.0, 0.0, 0.0))     # a linear drift would stay
    with pytest.raises(rm.MeasError):
        rm.state_means((1, 0, 0), (0.0, 0.0, 0.0))             # unequal counts
    with pytest.raises(rm.MeasError):
        rm.state_means((1, 0, 0, 2), (0.0, 0.0, 0.0, 0.0))     # not a state
    with pytest.raises(rm.MeasError):
        rm.state_means((1, 0, 0, 1), (0.0, 0.0, 0.0))          # lengths differ
    with pytest.raises(rm.MeasError):
        rm.state_means((), ())


def _test_log(err_pct=0.5, pattern=PATTERN, fs=800e3, ctest=1.05e-12, dv=0.499,
              g_ext=50e3, drift=(0.002, -0.0003, 0.00002)):
    """A test bench's samples with a known answer: the test-mode gain err_pct above the
    external gain g_ext (V/A), with drift on the test copy's and external copies' reads."""
    itest = ctest * dv * fs
    g_test = g_ext * (1 + err_pct / 100)
    v = {"fs": repr(fs), "ctest": repr(ctest), "dv_ref": repr(dv), "i_ext_hi": "4e-07",
         "i_ext_lo": "0", "n_read": str(len(pattern))}
    for k, s in enumerate(pattern):
        d = drift[0] + drift[1] * k + drift[2] * k * k
        v[f"inj_{k + 1}"] = str(s)
        v[f"v_test_{k + 1}"] = repr(0.01 + d + s * g_test * itest)
        v[f"v_ext_hi_{k + 1}"] = repr(0.03 + 4e-7 * g_ext + (0.0001 if k % 2 else -0.0001))
        v[f"v_ext_lo_{k + 1}"] = repr(0.03 + (0.0001 if k % 2 else -0.0001))
    return v


def test_bench_test_known_answer():
    # a quadratic drift cancels from the whole pattern, a linear one from each half
    f = dict(rm.bench_test(_test_log(err_pct=0.5)))
    assert f["itest_a"] == pytest.approx(1.05e-12 * 0.499 * 800e3, rel=1e-12)
    assert f["err_pct"] == pytest.approx(0.5, abs=1e-9)
    f = dict(rm.bench_test(_test_log(err_pct=0.5, drift=(0.002, -0.0003, 0.0))))
    assert f["err_pct"] == pytest.approx(0.5, abs=1e-9)
    assert f["err_half1_pct"] == pytest.approx(0.5, abs=1e-9)
    assert f["err_half2_pct"] == pytest.approx(0.5, abs=1e-9)
    f = dict(rm.bench_test(_test_log(err_pct=-0.8)))
    assert f["err_pct"] == pytest.approx(-0.8, abs=1e-9)


def test_bench_test_catches_factor_two_and_swapped_states():
    v = _test_log(err_pct=0.0)
    v["ctest"] = repr(2 * 1.05e-12)               # Itest twice the packet's: gain read half
    assert dict(rm.bench_test(v))["err_pct"] == pytest.approx(-50.0, abs=1e-9)
    v = _test_log(err_pct=0.0)
    v["dv_ref"] = repr(0.499 / 2)
    assert dict(rm.bench_test(v))["err_pct"] == pytest.approx(100.0, abs=1e-9)
    v = _test_log(err_pct=0.0)
    for k, s in enumerate(PATTERN):                # on and off swapped in the log
        v[f"inj_{k + 1}"] = str(1 - s)
    assert dict(rm.bench_test(v))["err_pct"] == pytest.approx(-200.0, abs=1e-9)
    v = _test_log(err_pct=0.0)
    v["v_ext_hi_3"], v["v_ext_lo_3"] = v["v_ext_lo_3"], v["v_ext_hi_3"]
    # one external read swapped: 2 of 8 reads' worth of the step lost, -25 % of g_ext
    assert dict(rm.bench_test(v))["err_pct"] == pytest.approx(100 / 0.75 - 100, abs=1e-9)


def test_bench_test_halves_show_unsettled_reads():
    # the first half's packet 2 % larger, the second's exact: the mean is 1 %, each half its own
    v = _test_log(err_pct=0.0, drift=(0.0, 0.0, 0.0))
    for k in range(4):
        if PATTERN[k]:
            x = float(v[f"v_test_{k + 1}"]) - 0.01
            v[f"v_test_{k + 1}"] = repr(0.01 + 1.02 * x)
    f = dict(rm.bench_test(v))
    assert f["err_half1_pct"] == pytest.approx(2.0, abs=1e-9)
    assert f["err_half2_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["err_pct"] == pytest.approx(1.0, abs=1e-9)
    # and the other way round
    v = _test_log(err_pct=0.0, drift=(0.0, 0.0, 0.0))
    for k in range(4, 8):
        if PATTERN[k]:
            x = float(v[f"v_test_{k + 1}"]) - 0.01
            v[f"v_test_{k + 1}"] = repr(0.01 + 1.02 * x)
    f = dict(rm.bench_test(v))
    assert f["err_half1_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["err_half2_pct"] == pytest.approx(2.0, abs=1e-9)


def _eq1_log(ext_pct, test_pct, fs=1e3, cu=1.05e-12, dv=0.499):
    """A 1 nA test bench's samples with both gains known against equation (1): the external
    gain ext_pct and the test-mode gain test_pct off Tint / Cint * Cin / Cf (Cint 4 Cu, Cin
    2 Cu, Cf Cu), with drift on the test copy and a baseline on both external copies."""
    g = (1 / fs) / (4 * cu) * (2 * cu) / cu
    itest = cu * dv * fs
    i_hi = 5e-10
    v = {"fs": repr(fs), "ctest": repr(cu), "dv_ref": repr(dv), "i_ext_hi": repr(i_hi),
         "i_ext_lo": "0", "n_read": "4", "cint": repr(4 * cu), "cin": repr(2 * cu),
         "cf": repr(cu)}
    for k, s in enumerate(PATTERN[:4]):
        v[f"inj_{k + 1}"] = str(s)
        v[f"v_test_{k + 1}"] = repr(0.002 + 0.0003 * k + s * g * (1 + test_pct / 100) * itest)
        v[f"v_ext_hi_{k + 1}"] = repr(-0.03 + i_hi * g * (1 + ext_pct / 100))
        v[f"v_ext_lo_{k + 1}"] = repr(-0.03)
    return v


def test_bench_test_eq1_known_answers_both_signs():
    f = dict(rm.bench_test(_eq1_log(-4.3, 0.1)))
    assert f["ext_eq1_pct"] == pytest.approx(-4.3, abs=1e-9)
    assert f["test_eq1_pct"] == pytest.approx(0.1, abs=1e-9)
    assert f["err_pct"] == pytest.approx(100 * (1.001 / 0.957 - 1), abs=1e-9)
    f = dict(rm.bench_test(_eq1_log(0.2, -0.6)))
    assert f["ext_eq1_pct"] == pytest.approx(0.2, abs=1e-9)
    assert f["test_eq1_pct"] == pytest.approx(-0.6, abs=1e-9)


def test_bench_test_eq1_catches_factor_two_and_swapped_copies():
    v = _eq1_log(0.0, 0.0)
    v["cint"] = repr(2 * float(v["cint"]))       # Cint twice: both gains read twice equation (1)
    f = dict(rm.bench_test(v))
    assert f["ext_eq1_pct"] == pytest.approx(100.0, abs=1e-9)
    assert f["test_eq1_pct"] == pytest.approx(100.0, abs=1e-9)
    v = _eq1_log(0.0, 0.0)
    for k in range(1, 5):                         # the two external copies swapped
        v[f"v_ext_hi_{k}"], v[f"v_ext_lo_{k}"] = v[f"v_ext_lo_{k}"], v[f"v_ext_hi_{k}"]
    assert dict(rm.bench_test(v))["ext_eq1_pct"] == pytest.approx(-200.0, abs=1e-9)


def _set_or_drop(v, key, value):
    """The log v with sample key set to value, or left out where value is None."""
    if value is None:
        del v[key]
    else:
        v[key] = value
    return v


def test_bench_test_eq1_only_with_every_capacitor():
    assert "ext_eq1_pct" not in dict(rm.bench_test(_test_log()))   # a deck without its capacitors


@pytest.mark.parametrize("key,value", [
    ("cin", None), ("cf", None), ("cint", "x"), ("cf", "0"), ("cin", "-2e-12")])
def test_bench_test_eq1_fails_on_missing_or_garbled_capacitor(key, value):
    with pytest.raises(rm.MeasError):
        rm.bench_test(_set_or_drop(_eq1_log(0.0, 0.0), key, value))


@pytest.mark.parametrize("key,value", [
    ("v_test_5", None), ("v_ext_lo_8", None), ("inj_2", None), ("n_read", None),
    ("v_test_5", "0.1x"), ("inj_2", "on"), ("inj_2", "2"), ("n_read", "7.5"), ("n_read", "1"),
    ("n_read", "9"), ("ctest", "0"), ("dv_ref", "-0.5"), ("dv_ref", "nan"), ("fs", "inf")])
def test_bench_test_fails_on_missing_or_garbled(key, value):
    with pytest.raises(rm.MeasError):
        rm.bench_test(_set_or_drop(_test_log(), key, value))


def test_bench_test_fails_on_unbalanced_log():
    v = _test_log(pattern=(1, 1, 0, 0, 0, 0, 1, 1))
    v["inj_2"], v["inj_3"] = "0", "1"             # (1, 0, 1, 0, ...): a linear drift stays
    with pytest.raises(rm.MeasError):
        rm.bench_test(v)


def test_test_cli_prints_figures_and_fails_on_garbled(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"{k} = {x}\n" for k, x in _test_log(err_pct=0.25).items()))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "readout_meas.py"),
                        "test10u", str(log)], capture_output=True, text=True)
    assert r.returncode == 0
    f = dict(ln.split(" = ") for ln in r.stdout.splitlines())
    assert float(f["err_pct"]) == pytest.approx(0.25, abs=1e-4)
    log.write_text(log.read_text().replace("v_test_4 = ", "v_test_4 = x"))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "readout_meas.py"),
                        "test1n", str(log)], capture_output=True, text=True)
    assert r.returncode == 1
    assert "err_pct" not in r.stdout


# ------------------------------------------------------------------ leakage

def test_input_current_sign_and_size():
    g = rm.ideal_gain(1e3, 4e-12, 2e-12, 1e-12)      # 5e8 V/A
    assert rm.input_current(5e-3, g) == pytest.approx(10e-12)
    assert rm.input_current(-5e-3, g) == pytest.approx(-10e-12)


# ------------------------------------------------------------------ CDS noise

def test_cds_white_noise_known_answer():
    # white PSD S up to fmax = N/T: integral of S * 4 sin^2(pi f T) df = 2 S fmax exactly
    T = 1e-3
    S = 1e-12
    fmax = 200 / T
    n = 200001
    freq = [fmax * k / (n - 1) for k in range(n)]
    psd = [S] * n
    c = 4e-12
    q = rm.cds_charge_rms(freq, psd, c, T)
    assert q == pytest.approx(c * math.sqrt(2 * S * fmax), rel=1e-3)


def test_cds_rejects_dc_and_catches_factor_two_in_period():
    # a narrow line at f = 1/(2T) sees the full weight 4; at f = 1/T it sees none
    T = 1e-3
    f0 = 1 / (2 * T)
    freq = [f0 - 1, f0, f0 + 1]
    psd = [1e-12, 1e-12, 1e-12]
    q_peak = rm.cds_charge_rms(freq, psd, 1.0, T)
    q_null = rm.cds_charge_rms([1 / T - 1, 1 / T, 1 / T + 1], psd, 1.0, T)
    assert q_peak == pytest.approx(math.sqrt(4e-12 * 2), rel=1e-3)
    assert q_null < 0.01 * q_peak


def test_cds_rejects_garbled_spectrum():
    with pytest.raises(rm.MeasError):
        rm.cds_charge_rms([1.0], [1.0], 1.0, 1.0)
    with pytest.raises(rm.MeasError):
        rm.cds_charge_rms([2.0, 1.0], [1.0, 1.0], 1.0, 1.0)
    with pytest.raises(rm.MeasError):
        rm.cds_charge_rms([1.0, 2.0], [1.0, float("nan")], 1.0, 1.0)


def test_rss():
    assert rm.rss(3.0, 4.0) == pytest.approx(5.0)


# ------------------------------------------------------------------ logs and benches

def test_read_and_need(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nv_hi_10u = 0.25\nnoise line without equals\nv_lo_10u=-0.25\n"
                   "bad = abc\nnan_one = nan\n")
    v = rm.read_values(str(log))
    assert rm.need(v, "v_hi_10u", "v_lo_10u") == [0.25, -0.25]
    with pytest.raises(rm.MeasError):
        rm.need(v, "missing")
    with pytest.raises(rm.MeasError):
        rm.need(v, "bad")
    with pytest.raises(rm.MeasError):
        rm.need(v, "nan_one")


def test_missing_log_fails():
    with pytest.raises(rm.MeasError):
        rm.read_values("/nonexistent/run.log")


def test_chain10u_case_known_answer():
    # tests/cases/chain10u_ideal.log: a 10 uA range run with an exact equation-(1) gain
    v = rm.read_values(os.path.join(CASES, "chain10u_ideal.log"))
    figs = rm.bench_chain10u(v)
    assert [n for n, _ in figs] == ["gain_err_pct", "err_w8_pct", "err_w9_pct"]
    figs = dict(figs)
    assert figs["gain_err_pct"] == pytest.approx(0.0, abs=1e-6)
    # the windows before the read, each against equation (1): a swap would show
    assert figs["err_w8_pct"] == pytest.approx(-1.0)
    assert figs["err_w9_pct"] == pytest.approx(0.5)
    # a log without the earlier windows fails
    w = {k: x for k, x in v.items() if "_w8_" not in k}
    with pytest.raises(rm.MeasError):
        rm.bench_chain10u(w)


def test_chain3_worst_both_orders():
    base = {}
    for tag, fs, cint in (("10u", 800e3, 50e-12), ("100n", 100e3, 4e-12), ("1n", 1e3, 4e-12)):
        g = rm.ideal_gain(fs, cint, 2e-12, 1e-12)
        base.update({f"fs_{tag}": fs, f"cint_{tag}": cint, f"cin_{tag}": 2e-12, f"cf_{tag}": 1e-12,
                     f"i_hi_{tag}": 1e-9, f"i_lo_{tag}": -1e-9,
                     f"v_hi_{tag}": g * 1e-9, f"v_lo_{tag}": -g * 1e-9})
    a = dict(base)
    a["v_hi_100n"] = rm.ideal_gain(100e3, 4e-12, 2e-12, 1e-12) * 1e-9 * 1.04
    a["v_lo_1n"] = -rm.ideal_gain(1e3, 4e-12, 2e-12, 1e-12) * 1e-9 * 0.99   # -0.5 %
    figs = dict(rm.bench_chain3({k: str(v) for k, v in a.items()}))
    assert figs["err_100n_pct"] == pytest.approx(2.0)
    assert figs["worst_err_pct"] == pytest.approx(2.0)
    b = dict(base)
    b["v_hi_10u"] = rm.ideal_gain(800e3, 50e-12, 2e-12, 1e-12) * 1e-9 * 0.96    # -2 %
    b["v_hi_1n"] = rm.ideal_gain(1e3, 4e-12, 2e-12, 1e-12) * 1e-9 * 1.02       # +1 %
    figs = dict(rm.bench_chain3({k: str(v) for k, v in b.items()}))
    assert figs["worst_err_pct"] == pytest.approx(-2.0)


def test_pstat_worst_sample_both_orders():
    v = {"n_err": "3", "err_1": "0.002", "err_2": "-0.004", "err_3": "0.001"}
    assert dict(rm.bench_pstat(v))["re_we_err_mv"] == pytest.approx(-4.0)
    v = {"n_err": "3", "err_1": "-0.001", "err_2": "0.004", "err_3": "-0.002"}
    assert dict(rm.bench_pstat(v))["re_we_err_mv"] == pytest.approx(4.0)
    with pytest.raises(rm.MeasError):
        rm.bench_pstat({"n_err": "2", "err_1": "0.001"})


def leak_values(i_first, i2, i3):
    g = rm.ideal_gain(1e3, 4e-12, 2e-12, 1e-12)      # 5e8 V/A
    return {"fs_1n": "1e3", "cint_1n": "4e-12", "cin_1n": "2e-12", "cf_1n": "1e-12",
            "v_first": str(g * i_first), "v_w2": str(g * i2), "v_w3": str(g * i3)}


def test_leak_prints_magnitude_of_the_worse_window():
    figs = dict(rm.bench_leak(leak_values(3e-12, -7e-12, -6e-12)))
    assert figs["leak_pa"] == pytest.approx(7.0)
    assert figs["leak_signed_pa"] == pytest.approx(-7.0)
    assert figs["leak_first_pa"] == pytest.approx(3.0)


def test_leak_worse_window_both_orders():
    # the larger magnitude wins whichever window holds it, and keeps its sign
    figs = dict(rm.bench_leak(leak_values(0.0, 4e-12, -9e-12)))
    assert figs["leak_signed_pa"] == pytest.approx(-9.0)
    figs = dict(rm.bench_leak(leak_values(0.0, 9e-12, -4e-12)))
    assert figs["leak_signed_pa"] == pytest.approx(9.0)
    # the first valid window is not the row's figure, however large
    figs = dict(rm.bench_leak(leak_values(50e-12, 2e-12, 1e-12)))
    assert figs["leak_pa"] == pytest.approx(2.0)


@pytest.mark.parametrize("name", ["v_first", "v_w2", "v_w3", "cint_1n"])
def test_leak_missing_or_garbled_sample_fails(name):
    v = leak_values(1e-12, 2e-12, 3e-12)
    del v[name]
    with pytest.raises(rm.MeasError):
        rm.bench_leak(v)
    v = leak_values(1e-12, 2e-12, 3e-12)
    v[name] = "nan"
    with pytest.raises(rm.MeasError):
        rm.bench_leak(v)


def test_cli_fails_on_garbled_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((open(os.path.join(CASES, "chain10u_ideal.log")).read()
                    .replace("v_lo_10u = ", "v_lo_10u = x")))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "readout_meas.py"),
                        "chain10u", str(log)], capture_output=True, text=True)
    assert r.returncode == 1
    assert "gain_err_pct" not in r.stdout


def test_cli_prints_figure(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "readout_meas.py"),
                        "chain10u", os.path.join(CASES, "chain10u_ideal.log")],
                       capture_output=True, text=True)
    assert r.returncode == 0
    assert r.stdout.strip().startswith("gain_err_pct = ")


def test_cli_without_log_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "readout_meas.py"),
                        "chain10u"], capture_output=True, text=True, env=env)
    assert r.returncode == 1


# ------------------------------------------------------------------ noise1n

def _log_grid(f0, f1, per_decade):
    n = int(round(math.log10(f1 / f0) * per_decade))
    return [f0 * 10 ** (k / per_decade) for k in range(n + 1)]


def test_cds_exact_white_known_answer_and_factor_two():
    # white PSD S from 0 to fmax = N/T: the weighted integral is 2 S fmax exactly, whatever
    # the grid (the weight is integrated exactly); a factor 2 in T or Cint shows
    T, S, c = 1e-3, 1e-12, 4e-12
    fmax = 200 / T
    freq = [fmax * k / 50 for k in range(51)]          # 4 kHz steps: four nulls a step
    psd = [S] * len(freq)
    q = rm.cds_charge_rms_exact(freq, psd, c, T)
    assert q == pytest.approx(c * math.sqrt(2 * S * fmax), rel=1e-9)
    assert rm.cds_charge_rms_exact(freq, psd, 2 * c, T) == pytest.approx(2 * q, rel=1e-9)
    # a white band that ends off a multiple of 1/T: 2 S f - S sin(2 pi f T) / (pi T)
    f_end = 2.25 / T
    q2 = rm.cds_charge_rms_exact([0.0, f_end], [S, S], 1.0, T)
    exact = 2 * S * f_end - S * math.sin(2 * math.pi * f_end * T) / (math.pi * T)
    assert q2 == pytest.approx(math.sqrt(exact), rel=1e-9)
    assert rm.cds_charge_rms_exact([0.0, f_end], [S, S], 1.0, 2 * T) != pytest.approx(
        math.sqrt(exact), rel=1e-3)


def test_cds_exact_low_frequency_line_sees_small_weight():
    # 1/f-like spectrum below 1 Hz: weight (2 pi f T)^2, integral known in closed form
    T = 1e-3
    freq = _log_grid(0.1, 1.0, 100)
    psd = [1e-10 / f for f in freq]
    q = rm.cds_charge_rms_exact(freq, psd, 1.0, T)
    exact = 1e-10 * (2 * math.pi * T) ** 2 * (1.0 ** 2 - 0.1 ** 2) / 2
    assert q ** 2 == pytest.approx(exact, rel=1e-3)


def _spectra(per_decade=100):
    # bank voltage: 1e-12 V^2/Hz flat to 10 kHz then falling as 1/f^2; reset and phi2: a
    # single-pole spectrum S0/(1+(f/fp)^2), whose integral is S0 * fp * pi/2 (minus the tail)
    f = _log_grid(0.1, 1e10, per_decade)
    s_int = [1e-12 / (1 + (x / 1e4) ** 2) for x in f]
    s_rst = [1e-15 / (1 + (x / 1e6) ** 2) for x in f]
    s_p2 = [4e-15 / (1 + (x / 1e6) ** 2) for x in f]
    return {"int": (f, s_int), "reset": (f, s_rst), "phi2": (f, s_p2)}


def test_noise1n_terms_known_answers():
    cu, fs, temp_c = 1e-12, 1e3, 27.0
    t = rm.noise1n_terms(_spectra(), cu, fs, temp_c)
    kT = rm.K_BOLTZMANN * 300.15
    cint, cin = 4e-12, 2e-12
    assert t["q_reset_ktc"] == pytest.approx(math.sqrt(kT * cint), rel=1e-12)
    assert t["q_pga_ktc"] == pytest.approx(cint * math.sqrt(2 * kT / cin), rel=1e-12)
    # reset: 1e-15 * 1e6 * pi/2 V^2 on the bank
    v_rst = math.sqrt(1e-15 * 1e6 * math.pi / 2)
    assert t["q_reset_frozen"] == pytest.approx(cint * v_rst, rel=2e-3)
    assert t["q_reset_sampled"] == pytest.approx(
        math.sqrt((cint * v_rst) ** 2 - kT * cint), rel=5e-3)
    # phi2: output rms referred by Cf/Cin = 1/2
    v_p2 = math.sqrt(4e-15 * 1e6 * math.pi / 2)
    assert t["q_phi2"] == pytest.approx(cint * 0.5 * v_p2, rel=2e-3)
    # int: above a few kHz the weight averages to 2: about 2 * 1e-12 * 1e4 * pi/2
    assert t["q_int"] == pytest.approx(cint * math.sqrt(2e-12 * 1e4 * math.pi / 2), rel=0.05)
    total = math.sqrt(t["q_int"] ** 2 + t["q_reset_ktc"] ** 2 + t["q_reset_sampled"] ** 2
                      + t["q_pga_ktc"] ** 2 + t["q_phi2"] ** 2)
    assert t["q_total"] == pytest.approx(total, rel=1e-12)
    # 1 fC in 1 ms is 1 pA
    assert t["noise_pa"] == pytest.approx(total / 1e-3 * 1e12, rel=1e-12)
    assert t["grid_dev_pct"] < 1.0
    assert t["top_decade_pct"] < 1.0


def test_noise1n_terms_catch_factor_two_in_period_and_temperature():
    base = rm.noise1n_terms(_spectra(), 1e-12, 1e3, 27.0)
    slow = rm.noise1n_terms(_spectra(), 1e-12, 0.5e3, 27.0)
    # the same charge in a window twice as long is half the current
    assert slow["noise_pa"] < 0.6 * base["noise_pa"]
    hot = rm.noise1n_terms(_spectra(), 1e-12, 1e3, 70.0)
    assert hot["q_pga_ktc"] == pytest.approx(base["q_pga_ktc"] * math.sqrt(343.15 / 300.15))
    with pytest.raises(rm.MeasError):
        rm.noise1n_terms(_spectra(), 1e-12, 1e3, 327.0)     # Kelvin given as Celsius


def test_noise1n_top_decade_flags_a_short_sweep():
    f = _log_grid(0.1, 1e6, 100)
    s = [1e-15 / (1 + (x / 1e6) ** 2) for x in f]   # still flat at the sweep's end
    assert rm.top_decade_fraction(f, rm.psd_segments(f, s)) > 0.5


def _write_raw(path, names, cols, flags="real"):
    # a binary raw file as ngspice writes one: header, then point by point all variables
    import struct
    npts = len(cols[0])
    head = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves",
            f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {npts}",
            "Variables:"]
    head += [f"\t{j}\t{n}\tvoltage-density" for j, n in enumerate(names)]
    with open(path, "wb") as fh:
        fh.write(("\n".join(head) + "\nBinary:\n").encode("latin-1"))
        for k in range(npts):
            fh.write(struct.pack("<%dd" % len(names), *[c[k] for c in cols]))


# sources of a per-source noise plot: (vector name, its part's name, block, weight of S_int)
_SOURCES = (("onoise.m.xro.xint.xota.xmpi0.msky130_fd_pr__pfet_01v8_lvt",
             "onoise.m.xro.xint.xota.xmpi0.msky130_fd_pr__pfet_01v8_lvt.1overf", "int_core", 0.4),
            ("onoise.m.xro.xctrl.xm1a.msky130_fd_pr__pfet_01v8_lvt",
             "onoise.m.xro.xctrl.xm1a.msky130_fd_pr__pfet_01v8_lvt.id", "ctrl_amp", 0.2),
            ("onoise_r.xro.xctrl.xrm1a.x0.rbody", "onoise_r.xro.xctrl.xrm1a.x0.rbody_thermal",
             "ctrl_amp", 0.05),
            ("onoise.m.xro.xreb.xm1.msky130_fd_pr__pfet_01v8_lvt",
             "onoise.m.xro.xreb.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf", "re_buf", 0.25),
            ("onoise_rvset", "onoise_rvset_thermal", "sources", 0.06),
            ("onoise.m.xro.xpg.xm9.msky130_fd_pr__nfet_01v8",
             "onoise.m.xro.xpg.xm9.msky130_fd_pr__nfet_01v8.id", "other", 0.04))


def _src_plot(f, s_int, sources=_SOURCES, part_scale=0.5):
    # each source's amplitude is sqrt(weight * S_int); its part carries part_scale of it;
    # the total spectrum is the sources' sum in power
    whole = sum(x[3] for x in sources)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    cols = [list(f), [0.0] * len(f), [math.sqrt(whole * x) for x in s_int]]
    for name, part, _, w in sources:
        names += [name, part]
        cols += [[math.sqrt(w * x) for x in s_int],
                 [part_scale * math.sqrt(w * x) for x in s_int]]
    return names, cols


def _write_noise_case(d, spectra, temp="27", src=True):
    names = {"int": "noise1n_int.txt", "reset": "noise1n_reset.txt", "phi2": "noise1n_phi2.txt"}
    lines = ["cu_pf = 1.0", "fs = 1000", f"temp_c = {temp}"]
    for key, (f, s) in spectra.items():
        with open(os.path.join(d, names[key]), "w") as fh:
            for x, y in zip(f, s):
                fh.write(f" {x:.9e}  {y:.9e}\n")
        lines.append(f"npts_{key} = {len(f)}")
    if src:
        f, s = spectra["int"]
        fc, sc = f[::10], s[::10]          # the coarser grid of the per-source run
        rn, rc = _src_plot(fc, sc)
        _write_raw(os.path.join(d, "noise1n_int_src.raw"), rn, rc)
        lines.append(f"npts_src = {len(fc)}")
    with open(os.path.join(d, "run.log"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def _run_noise_cli(d, temp="27"):
    env = dict(os.environ, SIGNOFF_DIR=str(d), SIGNOFF_TEMP=temp)
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "readout_meas.py"),
                           "noise1n"], capture_output=True, text=True, env=env)


def test_noise1n_cli_prints_terms_and_figure(tmp_path):
    _write_noise_case(str(tmp_path), _spectra())
    r = _run_noise_cli(tmp_path)
    assert r.returncode == 0, r.stderr
    out = r.stdout.strip().splitlines()
    assert "ESTIMATE" in out[-1]
    figs = dict(line.split(" = ") for line in out[:-1])
    assert float(figs["f_low_hz"]) == pytest.approx(0.1, rel=1e-9)
    # the blocks' shares split q_int in power, each as its weight in _SOURCES
    q_int = float(figs["q_int_fc"])
    weights = {}
    for _, _, blk, w in _SOURCES:
        weights[blk] = weights.get(blk, 0.0) + w
    tot = sum(weights.values())
    for blk, w in weights.items():
        assert float(figs[f"q_int_{blk}_fc"]) == pytest.approx(q_int * math.sqrt(w / tot),
                                                               rel=1e-4)
    assert float(figs["q_int_bias_fc"]) == 0.0
    for name in ("q_int_fc", "q_reset_ktc_fc", "q_reset_sampled_fc", "q_pga_ktc_fc",
                 "q_phi2_fc", "noise_pa"):
        assert name in figs
    t = rm.noise1n_terms(_spectra(), 1e-12, 1e3, 27.0)
    assert float(figs["noise_pa"]) == pytest.approx(t["noise_pa"], rel=1e-5)


def test_noise1n_cli_fails_on_missing_or_garbled_spectrum(tmp_path):
    _write_noise_case(str(tmp_path), _spectra())
    os.remove(os.path.join(str(tmp_path), "noise1n_reset.txt"))
    r = _run_noise_cli(tmp_path)
    assert r.returncode == 1
    assert "noise_pa" not in r.stdout
    _write_noise_case(str(tmp_path), _spectra())
    p = os.path.join(str(tmp_path), "noise1n_phi2.txt")
    text = open(p).read().splitlines()
    text[10] = " 1.0e3 x"
    open(p, "w").write("\n".join(text) + "\n")
    r = _run_noise_cli(tmp_path)
    assert r.returncode == 1
    assert "noise_pa" not in r.stdout
    # a truncated file: fewer points than the deck wrote
    _write_noise_case(str(tmp_path), _spectra())
    p = os.path.join(str(tmp_path), "noise1n_int.txt")
    text = open(p).read().splitlines()
    open(p, "w").write("\n".join(text[:-5]) + "\n")
    r = _run_noise_cli(tmp_path)
    assert r.returncode == 1
    assert "noise_pa" not in r.stdout


def test_noise1n_cli_fails_on_wrong_corner_temperature(tmp_path):
    _write_noise_case(str(tmp_path), _spectra(), temp="27")
    r = _run_noise_cli(tmp_path, temp="70")
    assert r.returncode == 1
    assert "noise_pa" not in r.stdout


def test_test10u_recorded_case():
    # a recorded test10u log (tt): the figures that signoff's post printed for it
    f = dict(rm.bench_test(rm.read_values(os.path.join(CASES, "test10u_tt.log"))))
    assert f["itest_a"] == pytest.approx(3.99255e-07, rel=1e-5)
    assert f["err_pct"] == pytest.approx(2.2312, abs=1e-3)
    assert f["err_half1_pct"] == pytest.approx(1.81608, abs=1e-3)
    assert f["err_half2_pct"] == pytest.approx(2.65193, abs=1e-3)


def test_bench_test_one_group_has_no_halves():
    # on, off, off, on alone: the figure, and no halves (on, off and off, on are not balanced)
    f = dict(rm.bench_test(_test_log(err_pct=-0.3, pattern=(1, 0, 0, 1),
                                     drift=(0.002, -0.0003, 0.0))))
    assert f["err_pct"] == pytest.approx(-0.3, abs=1e-9)
    assert "err_half1_pct" not in f and "err_half2_pct" not in f


# ------------------------------------------------------------------ step (second window after a current step)

def _step_log(err1=-10.0, err2=0.5, late_eq1=-1.0, drift=0.02, w0=(-0.2, -0.2),
              make=((3.7, 4.1), (4.5, 5.0))):
    """A step bench's samples with known answers on both ranges: the settled step is
    late_eq1 % off equation (1), W1 and W2 err1 and err2 % off the settled step, WL drift %
    of the step above WLP."""
    v = {}
    for (tag, fs, i0, i1), b, (m_step, m_next) in zip(
            (("100n", 100e3, -40e-9, 40e-9), ("1n", 1e3, -0.4e-9, 0.4e-9)), w0, make):
        g = rm.ideal_gain(fs, 4e-12, 2e-12, 1e-12)
        s = g * (i1 - i0) * (1 + late_eq1 / 100)
        v.update({f"fs_{tag}": repr(fs), f"cint_{tag}": "4e-12", f"cin_{tag}": "2e-12",
                  f"cf_{tag}": "1e-12", f"i_before_{tag}": repr(i0), f"i_after_{tag}": repr(i1),
                  f"v_before_{tag}": repr(b), f"v_first_{tag}": repr(b + s * (1 + err1 / 100)),
                  f"v_second_{tag}": repr(b + s * (1 + err2 / 100)),
                  f"v_late_prev_{tag}": repr(b + s * (1 - drift / 100)),
                  f"v_late_{tag}": repr(b + s),
                  f"inn_make_step_{tag}_mv": repr(m_step), f"inn_make_next_{tag}_mv": repr(m_next)})
    return v


def test_step_known_answer():
    f = dict(rm.bench_step(_step_log()))
    for tag in ("100n", "1n"):
        assert f[f"err2_{tag}_pct"] == pytest.approx(0.5, abs=1e-9)
        assert f[f"err1_{tag}_pct"] == pytest.approx(-10.0, abs=1e-9)
        assert f[f"late_eq1_{tag}_pct"] == pytest.approx(-1.0, abs=1e-9)
        # W2 read 0.5 % over a step that is itself 1 % short of equation (1)
        assert f[f"err2_eq1_{tag}_pct"] == pytest.approx((1.005 * 0.99 - 1) * 100, abs=1e-9)
        assert f[f"err1_eq1_{tag}_pct"] == pytest.approx((0.9 * 0.99 - 1) * 100, abs=1e-9)
        assert f[f"late_drift_{tag}_pct"] == pytest.approx(0.02, abs=1e-9)
    assert f["inn_make_step_100n_mv"] == 3.7 and f["inn_make_next_1n_mv"] == 5.0
    # a negative error, and the ranges kept apart
    v = _step_log(err2=-2.5)
    v["v_second_1n"] = _step_log(err2=0.25)["v_second_1n"]
    f = dict(rm.bench_step(v))
    assert f["err2_100n_pct"] == pytest.approx(-2.5, abs=1e-9)
    assert f["err2_1n_pct"] == pytest.approx(0.25, abs=1e-9)


def test_step_before_window_bias_only_scales_err2():
    # W0 read 1 % of the step high: err2 = (W2 - WL) / (WL - W0) grows by 1 / (1 - 0.01)
    v = _step_log(err2=0.5)
    g = rm.ideal_gain(100e3, 4e-12, 2e-12, 1e-12)
    s = g * 80e-9 * 0.99
    v["v_before_100n"] = repr(-0.2 + 0.01 * s)
    f = dict(rm.bench_step(v))
    assert f["err2_100n_pct"] == pytest.approx(0.5 / 0.99, abs=1e-9)


def test_step_catches_swapped_windows_factor_two_and_sign():
    v = _step_log(err1=-10.0, err2=0.5)
    v["v_first_100n"], v["v_second_100n"] = v["v_second_100n"], v["v_first_100n"]
    f = dict(rm.bench_step(v))
    assert f["err2_100n_pct"] == pytest.approx(-10.0, abs=1e-9)
    assert f["err1_100n_pct"] == pytest.approx(0.5, abs=1e-9)
    # the late window and the one before it swapped: the drift changes sign
    v = _step_log(drift=0.02)
    v["v_late_1n"], v["v_late_prev_1n"] = v["v_late_prev_1n"], v["v_late_1n"]
    assert dict(rm.bench_step(v))["late_drift_1n_pct"] == pytest.approx(-0.02, rel=1e-3)
    # PGA at x4 in the log: the settled step is half of equation (1) at x4
    v = _step_log(late_eq1=0.0)
    v["cin_1n"] = "4e-12"
    assert dict(rm.bench_step(v))["late_eq1_1n_pct"] == pytest.approx(-50.0, abs=1e-9)
    # the window at twice the period: equation (1) doubles
    v = _step_log(late_eq1=0.0)
    v["fs_100n"] = "50000"
    assert dict(rm.bench_step(v))["late_eq1_100n_pct"] == pytest.approx(-50.0, abs=1e-9)
    # a step of twice the current in the log
    v = _step_log(late_eq1=0.0)
    v["i_after_1n"] = repr(1.2e-9)
    assert dict(rm.bench_step(v))["late_eq1_1n_pct"] == pytest.approx(-50.0, abs=1e-9)
    # the step's currents swapped: the reading is of the other sign, no figure
    v = _step_log()
    v["i_before_100n"], v["i_after_100n"] = v["i_after_100n"], v["i_before_100n"]
    with pytest.raises(rm.MeasError):
        rm.bench_step(v)


@pytest.mark.parametrize("key,value", [
    ("v_second_100n", None), ("v_late_1n", None), ("fs_1n", None), ("inn_make_next_100n_mv", None),
    ("v_second_1n", "0.2x"), ("v_before_100n", "nan"), ("cint_100n", "0"), ("cf_1n", "-1e-12"),
    ("i_after_1n", "-4e-10"), ("v_late_100n", "-0.2"), ("inn_make_step_1n_mv", "-1"),
    ("fs_100n", "inf")])
def test_step_fails_on_missing_or_garbled(key, value):
    v = _step_log()
    if value is None:
        del v[key]
    else:
        v[key] = value
    with pytest.raises(rm.MeasError):
        rm.bench_step(v)


def test_step_cli_prints_figures_and_fails_on_garbled(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"{k} = {x}\n" for k, x in _step_log(err2=-0.75).items()))
    cmd = [sys.executable, os.path.join(ROOT, "tools", "readout_meas.py"), "step", str(log)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    f = dict(ln.split(" = ") for ln in r.stdout.splitlines())
    assert float(f["err2_100n_pct"]) == pytest.approx(-0.75, abs=1e-4)
    assert float(f["err2_1n_pct"]) == pytest.approx(-0.75, abs=1e-4)
    log.write_text(log.read_text().replace("v_late_1n = ", "v_late_1n = x"))
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 1
    assert "err2" not in r.stdout
    log.write_text("step: 2 samples were not found\n")
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 1
    assert r.stdout == ""


# ------------------------------------------------------------------ noise1n: blocks' shares

def test_read_raw_round_trip_and_broken_files(tmp_path):
    p = str(tmp_path / "a.raw")
    _write_raw(p, ["frequency", "onoise_spectrum"], [[1.0, 10.0, 100.0], [3e-9, 2e-9, 1e-9]])
    names, cols = rm.read_raw(p)
    assert names == ["frequency", "onoise_spectrum"]
    assert cols[0] == [1.0, 10.0, 100.0]
    assert cols[1] == pytest.approx([3e-9, 2e-9, 1e-9], rel=1e-15)
    # truncated data
    data = open(p, "rb").read()
    open(p, "wb").write(data[:-8])
    with pytest.raises(rm.MeasError):
        rm.read_raw(p)
    # a complex plot (an AC run) is not a noise spectrum
    _write_raw(p, ["frequency", "onoise_spectrum"], [[1.0, 2.0], [1.0, 1.0]], flags="complex")
    with pytest.raises(rm.MeasError):
        rm.read_raw(p)
    with pytest.raises(rm.MeasError):
        rm.read_raw(str(tmp_path / "missing.raw"))
    open(p, "wb").write(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(rm.MeasError):
        rm.read_raw(p)


def test_noise_source_paths_keeps_totals_and_skips_parts():
    f = [1.0, 10.0]
    names, _ = _src_plot(f, [1.0, 1.0])
    paths = rm.noise_source_paths(names)
    got = sorted(paths.values())
    assert got == sorted(["xro.xint.xota.xmpi0", "xro.xctrl.xm1a", "xro.xctrl.xrm1a.x0.rbody",
                          "xro.xreb.xm1", "rvset", "xro.xpg.xm9"])
    assert rm.noise_block_of("xro.xctrl.xrm1a.x0.rbody") == "ctrl_amp"
    assert rm.noise_block_of("rvrefl") == "sources"
    assert rm.noise_block_of("xro.xint") == "int_core"
    assert rm.noise_block_of("xro.xintx.m1") == "other"     # a prefix is a whole name
    assert rm.noise_block_of("xro.xpsc.xs1") == "pga"


def test_noise_block_shares_known_answer_and_factor_two():
    T = 1e-3
    f = _log_grid(0.1, 1e7, 20)
    s = [1e-12 / (1 + (x / 1e4) ** 2) for x in f]
    names, cols = _src_plot(f, s)
    power, total = rm.noise_block_shares(names, cols, T)
    whole = sum(w for *_, w in _SOURCES)
    assert sum(power.values()) == pytest.approx(total, rel=1e-9)
    assert power["ctrl_amp"] / sum(power.values()) == pytest.approx(0.25 / whole, rel=1e-9)
    assert power["other"] / sum(power.values()) == pytest.approx(0.04 / whole, rel=1e-9)
    # twice the amplitude of the RE buffer's source: four times its power
    src2 = tuple((n, p, b, 4 * w if b == "re_buf" else w) for n, p, b, w in _SOURCES)
    names2, cols2 = _src_plot(f, s, src2)
    p2, _ = rm.noise_block_shares(names2, cols2, T)
    assert p2["re_buf"] == pytest.approx(4 * power["re_buf"], rel=1e-9)
    assert p2["ctrl_amp"] == pytest.approx(power["ctrl_amp"], rel=1e-9)


def test_noise_block_shares_fail_when_sources_do_not_add_up():
    T = 1e-3
    f = _log_grid(0.1, 1e7, 20)
    s = [1e-12] * len(f)
    names, cols = _src_plot(f, s)
    rm.noise_block_shares(names, cols, T)
    # a source left out of the plot
    with pytest.raises(rm.MeasError):
        rm.noise_block_shares(names[:-2], cols[:-2], T)
    # a part taken for a source (its parent renamed away): counted twice
    bad = list(names)
    bad[4] = bad[4].replace(".1overf", "x.1overf")
    with pytest.raises(rm.MeasError):
        rm.noise_block_shares(bad, cols, T)
    with pytest.raises(rm.MeasError):
        rm.noise_block_shares(["frequency", "onoise_spectrum"], cols[:2], T)


def test_noise1n_cli_fails_without_or_with_a_wrong_source_plot(tmp_path):
    _write_noise_case(str(tmp_path), _spectra(), src=False)
    r = _run_noise_cli(tmp_path)
    assert r.returncode == 1
    assert "noise_pa" not in r.stdout
    # a per-source run that disagrees with run A (another circuit's plot)
    _write_noise_case(str(tmp_path), _spectra())
    f, s = _spectra()["int"]
    rn, rc = _src_plot(f[::10], [4 * x for x in s[::10]])
    _write_raw(os.path.join(str(tmp_path), "noise1n_int_src.raw"), rn, rc)
    r = _run_noise_cli(tmp_path)
    assert r.returncode == 1
    assert "noise_pa" not in r.stdout
