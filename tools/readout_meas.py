#!/usr/bin/env python3
"""fathomreadout measurements: the specification's figures from a bench's raw samples.

Each bench deck prints its raw samples as "name = number" lines in its log (run.log in
$SIGNOFF_DIR); this module turns them into figures against equation (1),

    Vout = Iw * Tint / Cint * Cin / Cf,   Tint = 1 / fs,

with the corner's capacitor values as the deck measured them on replicas of the blocks'
capacitors. Tint is the whole period that the sequencer sets; the gap between the sample and
the bank swap (t_gap) is an error of the circuit and stays in the figure.

Used by signoff as a bench's post script:  python3 tools/readout_meas.py BENCH
It prints "figure = value" lines and exits 1 when a sample is missing, garbled or not finite.
"""

import array
import math
import os
import re
import sys

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasError(Exception):
    """A sample that a figure needs is missing, garbled or not finite."""


def read_values(path):
    """Every "name = value" line of a log, the last one of each name winning.

    Values are kept as text here; need() converts and checks the ones a figure uses, so a
    garbled sample fails exactly when a figure rests on it.
    """
    if not os.path.isfile(path):
        raise MeasError(f"no log at {path}")
    values = {}
    with open(path, encoding="utf-8", errors="replace") as fh:
        for line in fh:
            m = _LINE.match(line)
            if m:
                values[m.group(1).lower()] = m.group(2)
    return values


def need(values, *names):
    """The named samples as floats; MeasError if one is missing, garbled or not finite."""
    out = []
    for name in names:
        key = name.lower()
        if key not in values:
            raise MeasError(f"sample {name} is missing")
        try:
            v = float(values[key])
        except ValueError:
            raise MeasError(f"sample {name} is garbled: {values[key]!r}") from None
        if not math.isfinite(v):
            raise MeasError(f"sample {name} is not finite: {values[key]!r}")
        out.append(v)
    return out


def ideal_gain(fs, cint, cin, cf):
    """Equation (1) as a transresistance, V/A: Tint / Cint * Cin / Cf with Tint = 1/fs."""
    for name, v in (("fs", fs), ("cint", cint), ("cin", cin), ("cf", cf)):
        if not v > 0:
            raise MeasError(f"{name} must be positive, got {v}")
    return (1.0 / fs) / cint * cin / cf


def gain_error_pct(v_hi, v_lo, i_hi, i_lo, g_ideal):
    """Two-point gain (V/A) against equation (1), in percent (positive: gain too high)."""
    if i_hi == i_lo:
        raise MeasError("the two currents of a gain measurement are equal")
    if not g_ideal > 0:
        raise MeasError(f"ideal gain must be positive, got {g_ideal}")
    g = (v_hi - v_lo) / (i_hi - i_lo)
    return (g / g_ideal - 1.0) * 100.0


def worst_signed(values):
    """The value of largest magnitude, with its sign (the first of equal magnitudes)."""
    vals = list(values)
    if not vals:
        raise MeasError("no values to pick a worst from")
    worst = vals[0]
    for v in vals[1:]:
        if abs(v) > abs(worst):
            worst = v
    return worst


def test_gain_error_pct(v_on, v_off, i_test, v_ext_hi, v_ext_lo, i_ext_hi, i_ext_lo):
    """Test-mode gain (injector on minus off, over Itest) against the external-current gain."""
    if not i_test > 0:
        raise MeasError(f"Itest must be positive, got {i_test}")
    if i_ext_hi == i_ext_lo:
        raise MeasError("the two external currents are equal")
    g_test = (v_on - v_off) / i_test
    g_ext = (v_ext_hi - v_ext_lo) / (i_ext_hi - i_ext_lo)
    if g_ext == 0:
        raise MeasError("external gain is zero")
    return (g_test / g_ext - 1.0) * 100.0


def _balanced(states):
    on = [k for k, s in enumerate(states) if s == 1]
    off = [k for k, s in enumerate(states) if s == 0]
    return bool(on) and len(on) == len(off) and sum(on) == sum(off)


def state_means(states, reads):
    """Means of the reads taken with the injector on (state 1) and off (state 0), R14.

    states and reads are in window order. The pattern must be balanced, as production test's
    on, off, off, on is: as many windows of each state, and the same sum of window positions,
    so that a drift linear in time cancels from on minus off. Anything else fails.
    """
    states, reads = list(states), list(reads)
    if len(states) != len(reads):
        raise MeasError("the injector pattern and the reads differ in length")
    if any(s not in (0, 1) for s in states):
        raise MeasError(f"an injector state is neither 0 nor 1: {states}")
    on = [k for k, s in enumerate(states) if s == 1]
    off = [k for k, s in enumerate(states) if s == 0]
    if not on or len(on) != len(off):
        raise MeasError(f"the injector pattern is not balanced: {states}")
    if sum(on) != sum(off):
        raise MeasError(f"the injector pattern does not cancel a linear drift: {states}")
    return (sum(reads[k] for k in on) / len(on), sum(reads[k] for k in off) / len(off))


def mean(values):
    vals = list(values)
    if not vals:
        raise MeasError("no values to average")
    return sum(vals) / len(vals)


def input_current(v_out, g_ideal):
    """The input current that the chain reports for an output voltage, A."""
    if not g_ideal > 0:
        raise MeasError(f"ideal gain must be positive, got {g_ideal}")
    return v_out / g_ideal


def cds_charge_rms(freq, psd, cint, period):
    """RMS of the charge that correlated double sampling reads from an output-voltage noise.

    The integrator's output is sampled twice, a period T apart, and the difference is read:
    the output's noise PSD S(f) (V^2/Hz, one-sided) is weighted by |2 sin(pi f T)|^2 and
    integrated (trapezoid over the given grid); the charge is Cint times that voltage.
    """
    if len(freq) != len(psd) or len(freq) < 2:
        raise MeasError("noise spectrum needs two or more points of frequency and PSD")
    if not (cint > 0 and period > 0):
        raise MeasError("Cint and the period must be positive")
    total = 0.0
    prev = None
    for f, s in zip(freq, psd):
        if not (math.isfinite(f) and math.isfinite(s)) or s < 0:
            raise MeasError(f"bad noise point f={f} psd={s}")
        w = s * (2.0 * math.sin(math.pi * f * period)) ** 2
        if prev is not None:
            if f <= prev[0]:
                raise MeasError("noise frequencies must rise")
            total += 0.5 * (w + prev[1]) * (f - prev[0])
        prev = (f, w)
    return cint * math.sqrt(total)


def rss(*terms):
    return math.sqrt(sum(t * t for t in terms))


def read_spectrum(path):
    """Two columns (frequency, PSD) as ngspice's wrdata writes them; garbled lines fail."""
    if not os.path.isfile(path):
        raise MeasError(f"no spectrum at {path}")
    freq, psd = [], []
    with open(path, encoding="utf-8") as fh:
        for n, line in enumerate(fh, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) < 2:
                raise MeasError(f"{path}:{n}: garbled spectrum line")
            try:
                freq.append(float(parts[0]))
                psd.append(float(parts[1]))
            except ValueError:
                raise MeasError(f"{path}:{n}: garbled spectrum line") from None
    return freq, psd


# ------------------------------------------------------------------------------ benches
# Each returns a list of (figure, value). The raw sample names are the decks'.

def _range_error(v, tag):
    fs, cint, cin, cf, v_hi, v_lo, i_hi, i_lo = need(
        v, f"fs_{tag}", f"cint_{tag}", f"cin_{tag}", f"cf_{tag}",
        f"v_hi_{tag}", f"v_lo_{tag}", f"i_hi_{tag}", f"i_lo_{tag}")
    return gain_error_pct(v_hi, v_lo, i_hi, i_lo, ideal_gain(fs, cint, cin, cf))


def bench_chain10u(v):
    """The read window's error (the row) and the two windows before it, which show that the
    read is settled (R20): each against equation (1) at the corner's capacitors."""
    err = _range_error(v, "10u")
    out = [("gain_err_pct", err)]
    for w in ("w8", "w9"):
        fs, cint, cin, cf, v_hi, v_lo, i_hi, i_lo = need(
            v, "fs_10u", "cint_10u", "cin_10u", "cf_10u", f"v_hi_{w}_10u", f"v_lo_{w}_10u",
            "i_hi_10u", "i_lo_10u")
        out.append((f"err_{w}_pct",
                    gain_error_pct(v_hi, v_lo, i_hi, i_lo, ideal_gain(fs, cint, cin, cf))))
    return out


def bench_chain100n(v):
    e2 = _range_error(v, "x2")
    e16 = _range_error(v, "x16")
    return [("err_x2_pct", e2), ("err_x16_pct", e16), ("gain_err_pct", worst_signed([e2, e16]))]


def bench_chain3(v):
    errs = [(tag, _range_error(v, tag)) for tag in ("10u", "100n", "1n")]
    out = [(f"err_{tag}_pct", e) for tag, e in errs]
    out.append(("worst_err_pct", worst_signed([e for _, e in errs])))
    return out


def _test_reads(v):
    """The test benches' reads in window order: injector states, test copy, both external
    copies. n_read must be a whole number of windows, two or more."""
    (n,) = need(v, "n_read")
    if n != int(n) or n < 2:
        raise MeasError(f"n_read must be a whole number of two or more, got {n}")
    n = int(n)
    idx = range(1, n + 1)
    states = need(v, *(f"inj_{j}" for j in idx))
    return (states, need(v, *(f"v_test_{j}" for j in idx)),
            need(v, *(f"v_ext_hi_{j}" for j in idx)), need(v, *(f"v_ext_lo_{j}" for j in idx)))


def test_reads_error_pct(states, v_test, v_ext_hi, v_ext_lo, i_test, i_ext_hi, i_ext_lo):
    """Test-mode gain error from a balanced run of reads: the test copy's on and off means
    (state_means), each external copy's mean over the same windows."""
    v_on, v_off = state_means(states, v_test)
    return test_gain_error_pct(v_on, v_off, i_test, mean(v_ext_hi), mean(v_ext_lo),
                               i_ext_hi, i_ext_lo)


def bench_test(v):
    fs, ctest, dv, i_ext_hi, i_ext_lo = need(v, "fs", "ctest", "dv_ref", "i_ext_hi", "i_ext_lo")
    for name, x in (("fs", fs), ("ctest", ctest), ("dv_ref", dv)):
        if not x > 0:
            raise MeasError(f"{name} must be positive, got {x}")
    states, vt, vh, vl = _test_reads(v)
    i_test = ctest * dv * fs
    out = [("itest_a", i_test),
           ("err_pct", test_reads_error_pct(states, vt, vh, vl, i_test, i_ext_hi, i_ext_lo))]
    # each half of the reads alone, when both halves are balanced (the decks' on, off, off, on
    # is: on, off and off, on): their difference shows reads that are not settled. A half
    # cancels only a constant drift; the figure above, over all the reads, also a linear one.
    # each gain against equation (1), where the deck gives its capacitors (every deck this
    # project writes does; one of them without the others fails)
    caps = [k for k in ("cint", "cin", "cf") if k in v]
    if caps:
        cint, cin, cf = need(v, "cint", "cin", "cf")
        g_ideal = ideal_gain(fs, cint, cin, cf)
        v_on, v_off = state_means(states, vt)
        out.append(("ext_eq1_pct", gain_error_pct(mean(vh), mean(vl), i_ext_hi, i_ext_lo,
                                                  g_ideal)))
        out.append(("test_eq1_pct", gain_error_pct(v_on, v_off, i_test, 0.0, g_ideal)))
    n = len(states)
    h = n // 2
    if n % 2 == 0 and _balanced(states[:h]) and _balanced(states[h:]):
        for tag, part in (("err_half1_pct", slice(0, h)), ("err_half2_pct", slice(h, n))):
            out.append((tag, test_reads_error_pct(states[part], vt[part], vh[part], vl[part],
                                                  i_test, i_ext_hi, i_ext_lo)))
    return out


def bench_leak(v):
    """leak, leak16: the input current that the chain reports with WE open, in the two windows
    after the first valid one (one on each bank); the row's figure is the larger in magnitude,
    with its sign. The first valid window's reading is printed beside it (leak_first_pa)."""
    fs, cint, cin, cf, v1, v2, v3 = need(v, "fs_1n", "cint_1n", "cin_1n", "cf_1n",
                                         "v_first", "v_w2", "v_w3")
    g = ideal_gain(fs, cint, cin, cf)
    i2, i3 = input_current(v2, g), input_current(v3, g)
    worst = i2 if abs(i2) >= abs(i3) else i3
    return [("leak_signed_pa", worst * 1e12), ("leak_pa", abs(worst) * 1e12),
            ("leak_first_pa", input_current(v1, g) * 1e12)]


def step_errors(v_before, v_first, v_second, v_late, v_late_prev, i_before, i_after, g_ideal):
    """A current step read on windows before it (W0), the first and second after it (W1, W2),
    a late one (WL) and the one before that (WLP). The step is the settled reading WL - W0.

    err1, err2: (Wk - W0) / (WL - W0) - 1 in %, the first and second windows' reading of the
    step against the settled one (err2 equals (W2 - WL) / (WL - W0)); *_eq1: the same reads
    and the settled one against equation (1), g_ideal * (i_after - i_before); late_drift:
    (WL - WLP) / (WL - W0) in %, how far WL is from settled.
    """
    if not g_ideal > 0:
        raise MeasError(f"ideal gain must be positive, got {g_ideal}")
    di = i_after - i_before
    if di == 0:
        raise MeasError("the currents before and after the step are equal")
    ideal = g_ideal * di
    settled = v_late - v_before
    # a read step under a tenth of the ideal one, or of the other sign, is no step reading
    if not settled / ideal > 0.1:
        raise MeasError(f"the settled step {settled:.6g} V is not a reading of the "
                        f"ideal {ideal:.6g} V")
    return {"err1_pct": ((v_first - v_before) / settled - 1.0) * 100.0,
            "err2_pct": ((v_second - v_before) / settled - 1.0) * 100.0,
            "err1_eq1_pct": ((v_first - v_before) / ideal - 1.0) * 100.0,
            "err2_eq1_pct": ((v_second - v_before) / ideal - 1.0) * 100.0,
            "late_eq1_pct": (settled / ideal - 1.0) * 100.0,
            "late_drift_pct": (v_late - v_late_prev) / settled * 100.0}


STEP_RANGES = ("100n", "1n")


def bench_step(v):
    """step: per low range, the second window after a current step against the settled step
    (the row), the first window's shortfall, the same against equation (1), the late window's
    drift and INN's excursion at the two makes around the step (mV)."""
    out = []
    for tag in STEP_RANGES:
        fs, cint, cin, cf, i0, i1, w0, w1, w2, wlp, wl, m_step, m_next = need(
            v, f"fs_{tag}", f"cint_{tag}", f"cin_{tag}", f"cf_{tag}",
            f"i_before_{tag}", f"i_after_{tag}", f"v_before_{tag}", f"v_first_{tag}",
            f"v_second_{tag}", f"v_late_prev_{tag}", f"v_late_{tag}",
            f"inn_make_step_{tag}_mv", f"inn_make_next_{tag}_mv")
        e = step_errors(w0, w1, w2, wl, wlp, i0, i1, ideal_gain(fs, cint, cin, cf))
        for key in ("err2_pct", "err1_pct", "err2_eq1_pct", "err1_eq1_pct", "late_eq1_pct",
                    "late_drift_pct"):
            name = key.replace("_pct", f"_{tag}_pct")
            out.append((name, e[key]))
        for name, x in ((f"inn_make_step_{tag}_mv", m_step), (f"inn_make_next_{tag}_mv", m_next)):
            if x < 0:
                raise MeasError(f"{name} is an excursion and cannot be negative: {x}")
            out.append((name, x))
    return out


def bench_pstat(v):
    n = int(need(v, "n_err")[0])
    if n < 1:
        raise MeasError("pstat measured no error sample")
    errs = need(v, *[f"err_{k}" for k in range(1, n + 1)])
    return [("re_we_err_mv", worst_signed(errs) * 1e3)]


# ------------------------------------------------------------------------------ noise1n
# An estimate: ngspice has no periodic noise analysis and its devices are silent in transient.
# benches/noise1n.sp runs .noise on the whole readout in frozen switch states and writes the
# output PSDs (V^2/Hz) with wrdata into $SIGNOFF_DIR; these functions weight and integrate them
# and add the kT/C of the sampling at the corner's temperature. Left out: the correlation of the
# reference buffers' low-frequency noise between the end of a bank's reset and phi2, and the
# auto-zero's cancellation of the PGA OTA's 1/f noise in phi2 (both counted whole, conservative);
# noise folded by the switching other than the sampled kT/C terms.

K_BOLTZMANN = 1.380649e-23
NOISE1N_FILES = {"int": "noise1n_int.txt", "reset": "noise1n_reset.txt",
                 "phi2": "noise1n_phi2.txt"}


def _check_spectrum(freq, psd):
    if len(freq) != len(psd) or len(freq) < 2:
        raise MeasError("noise spectrum needs two or more points of frequency and PSD")
    prev = None
    for f, s in zip(freq, psd):
        if not (math.isfinite(f) and math.isfinite(s)) or s < 0 or f < 0:
            raise MeasError(f"bad noise point f={f} psd={s}")
        if prev is not None and f <= prev:
            raise MeasError("noise frequencies must rise")
        prev = f


def psd_segments_cds(freq, psd, period):
    """Per segment, the integral of S(f) * |2 sin(pi f T)|^2 for S linear in the segment.

    The weight is integrated exactly (4 sin^2(x/2) = 2 - 2 cos x, x = 2 pi f T), so its
    nulls at k/T need no sampling: the grid only has to follow the PSD, not the weight.
    """
    _check_spectrum(freq, psd)
    if not period > 0:
        raise MeasError("the period must be positive")
    w = 2.0 * math.pi * period
    out = []
    for k in range(len(freq) - 1):
        a, b = freq[k], freq[k + 1]
        sa, sb = psd[k], psd[k + 1]
        m = (sb - sa) / (b - a)
        plain = 0.5 * (sa + sb) * (b - a)
        # integral of S cos(w f) over [a, b], by parts
        cosint = (sb * math.sin(w * b) - sa * math.sin(w * a)) / w \
            + m * (math.cos(w * b) - math.cos(w * a)) / (w * w)
        out.append(max(0.0, 2.0 * plain - 2.0 * cosint))
    return out


def psd_segments(freq, psd):
    """Per segment, the trapezoid integral of S(f) (no weight), V^2."""
    _check_spectrum(freq, psd)
    return [0.5 * (psd[k] + psd[k + 1]) * (freq[k + 1] - freq[k]) for k in range(len(freq) - 1)]


def cds_charge_rms_exact(freq, psd, cint, period):
    """As cds_charge_rms, with the CDS weight integrated exactly over a piecewise-linear PSD."""
    if not cint > 0:
        raise MeasError("Cint must be positive")
    return cint * math.sqrt(sum(psd_segments_cds(freq, psd, period)))


def top_decade_fraction(freq, segments):
    """The share of an integral that lies in its sweep's top decade (the sweep must reach past
    the integrand's fall: a large share means the sweep stopped too low)."""
    total = sum(segments)
    if not total > 0:
        raise MeasError("a noise integral is zero")
    f_top = freq[-1] / 10.0
    return sum(s for s, f in zip(segments, freq[1:]) if f > f_top) / total


def every_other(freq, psd):
    """The spectrum on twice the grid step (every other point, the last one kept)."""
    idx = list(range(0, len(freq), 2))
    if idx[-1] != len(freq) - 1:
        idx.append(len(freq) - 1)
    return [freq[i] for i in idx], [psd[i] for i in idx]


def ktc_charge(temp_k, c):
    """RMS charge sqrt(k T C) of a capacitor sampled through a switch, C."""
    if not (temp_k > 0 and c > 0):
        raise MeasError("temperature and capacitance must be positive")
    return math.sqrt(K_BOLTZMANN * temp_k * c)


def noise1n_terms(spectra, cu, fs, temp_c):
    """The noise terms (C) of the 1 nA range and their root-sum-square.

    spectra: {"int": (f, S), "reset": (f, S), "phi2": (f, S)}, output PSDs in V^2/Hz of
      int:   the online bank's voltage (bottom minus top) while it integrates;
      reset: the offline bank's voltage at the end of its reset;
      phi2:  the PGA output difference in phi2.
    cu: the corner's unit capacitance; Cint = 4 Cu, Cin = 2 Cu, Cf = Cu. fs: the clock.
    Terms: q_int (CDS-weighted over one period, times Cint); q_reset_ktc = sqrt(k T Cint)
    (counted once); q_reset_sampled, what the reset state's .noise freezes on the bank beyond
    kT/C (the reference buffers); q_pga_ktc = Cint * sqrt(2 k T / Cin) (AZ opening, both
    sides); q_phi2 = Cint * Cf/Cin * the PGA output rms.
    """
    if not (cu > 0 and fs > 0):
        raise MeasError("Cu and fs must be positive")
    if not -60.0 < temp_c < 200.0:
        raise MeasError(f"implausible temperature {temp_c} C")
    temp_k = temp_c + 273.15
    period = 1.0 / fs
    cint, cin, cf = 4.0 * cu, 2.0 * cu, cu
    f_i, s_i = spectra["int"]
    f_r, s_r = spectra["reset"]
    f_p, s_p = spectra["phi2"]
    seg_i = psd_segments_cds(f_i, s_i, period)
    seg_r = psd_segments(f_r, s_r)
    seg_p = psd_segments(f_p, s_p)
    q_int = cint * math.sqrt(sum(seg_i))
    q_frozen = cint * math.sqrt(sum(seg_r))
    q_reset_ktc = ktc_charge(temp_k, cint)
    # the reset state's .noise holds the switches' kT/C as well: count it once
    q_reset_sampled = math.sqrt(max(0.0, q_frozen ** 2 - q_reset_ktc ** 2))
    q_pga_ktc = cint * math.sqrt(2.0 * K_BOLTZMANN * temp_k / cin)
    q_phi2 = cint * (cf / cin) * math.sqrt(sum(seg_p))
    q_total = rss(q_int, q_reset_ktc, q_reset_sampled, q_pga_ktc, q_phi2)
    # grid check: each integral again on twice the step
    half = []
    for (f, s), full, weighted in ((spectra["int"], q_int / cint, True),
                                   (spectra["reset"], q_frozen / cint, False),
                                   (spectra["phi2"], q_phi2 / (cint * cf / cin), False)):
        fh, sh = every_other(f, s)
        segs = psd_segments_cds(fh, sh, period) if weighted else psd_segments(fh, sh)
        half.append(abs(math.sqrt(sum(segs)) / full - 1.0))
    top = max(top_decade_fraction(f_i, seg_i), top_decade_fraction(f_r, seg_r),
              top_decade_fraction(f_p, seg_p))
    return {"q_int": q_int, "q_reset_frozen": q_frozen, "q_reset_ktc": q_reset_ktc,
            "q_reset_sampled": q_reset_sampled, "q_pga_ktc": q_pga_ktc, "q_phi2": q_phi2,
            "q_total": q_total, "noise_pa": q_total / period * 1e12,
            "grid_dev_pct": 100.0 * max(half), "top_decade_pct": 100.0 * top}


# ------------------------------------------------------------------ noise1n: each block's share
# The deck repeats run A (the online bank's voltage) with ngspice's per-source output spectra
# (noise ... pts_per_summary 1) on a coarser grid and writes that plot as a binary raw file.
# Each source's spectrum is weighted as q_int is; the sources are summed by block (the readout
# instance's subcircuits, and the bench's VSET, VREFL and VREFH sources), and each block's
# share of the weighted power splits q_int. Sources are uncorrelated in .noise, so the shares
# add in power to the whole.

NOISE1N_SRC_FILE = "noise1n_int_src.raw"
# (figure tag, instance-path prefixes); the bench's level sources are top-level resistors
NOISE1N_BLOCKS = (("int_core", ("xro.xint",)), ("ctrl_amp", ("xro.xctrl",)),
                  ("re_buf", ("xro.xreb",)), ("sources", ("rvset", "rvrefl", "rvrefh")),
                  ("bias", ("xro.xbias",)), ("pga", ("xro.xpota", "xro.xpsc")),
                  ("banks", ("xro.xbank",)))
NOISE1N_OTHER = "other"
# the per-source spectra, summed, must give the run's own total spectrum (else sources were
# missed or counted twice), and their weighted total must agree with q_int's finer grid
NOISE1N_SRC_SUM_MAX_PCT = 1.0
NOISE1N_SRC_GRID_MAX_PCT = 10.0


def read_raw(path):
    """A real binary raw file of ngspice: (names, columns), one list of floats per vector."""
    if not os.path.isfile(path):
        raise MeasError(f"no raw file at {path}")
    with open(path, "rb") as fh:
        data = fh.read()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise MeasError(f"{path}: not a binary raw file")
    head = data[:mark].decode("latin-1").splitlines()
    nvar = npts = None
    flags = ""
    names = []
    k = 0
    try:
        while k < len(head):
            line = head[k]
            if line.startswith("Flags:"):
                flags = line.split(":", 1)[1].strip()
            elif line.startswith("No. Variables:"):
                nvar = int(line.split(":", 1)[1])
            elif line.startswith("No. Points:"):
                npts = int(line.split(":", 1)[1])
            elif line.startswith("Variables:"):
                if nvar is None:
                    raise MeasError(f"{path}: variables listed before their count")
                for j in range(nvar):
                    parts = head[k + 1 + j].split()
                    if int(parts[0]) != j:
                        raise MeasError(f"{path}: variable {j} out of order")
                    names.append(parts[1])
                k += nvar
            k += 1
    except (ValueError, IndexError):
        raise MeasError(f"{path}: garbled header") from None
    if nvar is None or npts is None or len(names) != nvar or nvar < 2 or npts < 2:
        raise MeasError(f"{path}: header without its variables or points")
    if "complex" in flags or "real" not in flags:
        raise MeasError(f"{path}: flags {flags!r}, a real plot is needed")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * nvar * npts:
        raise MeasError(f"{path}: {len(body)} bytes of data, {8 * nvar * npts} expected")
    values = array.array("d")
    values.frombytes(body)
    if sys.byteorder != "little":
        values.byteswap()
    cols = [list(values[j::nvar]) for j in range(nvar)]
    return names, cols


def noise_source_paths(names):
    """{vector index: instance path} of the per-source total spectra of a noise plot.

    ngspice names a source's spectrum onoise.m.PATH.MODEL (MOS) or onoise_r.PATH / onoise_RNAME
    (resistors, top level without the r.), and its parts with one more ".part" or "_part";
    a vector whose name less its last part is another vector's name is a part and is skipped.
    """
    known = set(names)
    out = {}
    for j, name in enumerate(names):
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        cut = max(name.rfind("."), name.rfind("_"))
        if cut > len("onoise") and name[:cut] in known:
            continue
        rest = name[len("onoise") + 1:]
        if name.startswith("onoise.m."):
            path = rest[2:].rsplit(".", 1)[0]
        elif len(rest) > 2 and rest[1] == ".":
            path = rest[2:]
        else:
            path = rest
        out[j] = path.lower()
    if not out:
        raise MeasError("the noise plot holds no per-source spectra")
    return out


def noise_block_of(path, blocks=NOISE1N_BLOCKS):
    for tag, prefixes in blocks:
        for pre in prefixes:
            if path == pre or path.startswith(pre + "."):
                return tag
    return NOISE1N_OTHER


def noise_block_shares(names, cols, period, blocks=NOISE1N_BLOCKS):
    """Each block's CDS-weighted output power (V^2) and the run's own total, from a noise plot
    with per-source spectra. Fails when the sources do not add up to the total spectrum."""
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise MeasError("the noise plot lacks frequency or onoise_spectrum")
    freq = cols[0]
    total_amp = cols[names.index("onoise_spectrum")]
    paths = noise_source_paths(names)
    sum_sq = [0.0] * len(freq)
    power = {tag: 0.0 for tag, _ in blocks}
    power[NOISE1N_OTHER] = 0.0
    for j, path in paths.items():
        sq = [a * a for a in cols[j]]
        for k, v in enumerate(sq):
            sum_sq[k] += v
        power[noise_block_of(path, blocks)] += sum(psd_segments_cds(freq, sq, period))
    total = sum(psd_segments_cds(freq, [a * a for a in total_amp], period))
    if not total > 0:
        raise MeasError("the per-source noise plot has a zero total")
    dev = max(abs(s / (a * a) - 1.0) for s, a in zip(sum_sq, total_amp) if a > 0)
    if 100.0 * dev > NOISE1N_SRC_SUM_MAX_PCT:
        raise MeasError(f"the sources add to {100.0 * dev:.3g} % off the total spectrum")
    return power, total


# limits of the method's own checks: a coarser grid or a sweep that stops early would move
# the figure by more than this
NOISE1N_GRID_MAX_PCT = 5.0
NOISE1N_TOP_MAX_PCT = 2.0


def bench_noise1n(v, sdir=None, temp_c=None):
    """noise1n: the figure noise_pa (1 fC in a 1 ms window is 1 pA) and its terms in fC.

    The spectra are read from sdir ($SIGNOFF_DIR); the temperature is $SIGNOFF_TEMP, checked
    against the one that the deck echoed (temp_c), or the deck's alone.
    """
    if sdir is None:
        sdir = os.environ.get("SIGNOFF_DIR")
        if not sdir:
            raise MeasError("SIGNOFF_DIR is not set: no folder for the noise spectra")
    cu_pf, fs = need(v, "cu_pf", "fs")
    if not 0.5 < cu_pf < 2.0:
        raise MeasError(f"implausible unit capacitance {cu_pf} pF")
    deck_temp = need(v, "temp_c")[0] if "temp_c" in v else None
    if temp_c is None:
        env = os.environ.get("SIGNOFF_TEMP")
        if env is not None:
            try:
                temp_c = float(env)
            except ValueError:
                raise MeasError(f"SIGNOFF_TEMP is garbled: {env!r}") from None
        else:
            temp_c = deck_temp
    if temp_c is None:
        raise MeasError("no temperature (SIGNOFF_TEMP unset and the deck echoed none)")
    if deck_temp is not None and abs(deck_temp - temp_c) > 0.5:
        raise MeasError(f"the deck ran at {deck_temp} C, the corner is {temp_c} C")
    spectra = {}
    for key, name in NOISE1N_FILES.items():
        f, s = read_spectrum(os.path.join(sdir, name))
        n = int(need(v, f"npts_{key}")[0])
        if len(f) != n:
            raise MeasError(f"{name}: {len(f)} points, the deck wrote {n}")
        spectra[key] = (f, s)
    t = noise1n_terms(spectra, cu_pf * 1e-12, fs, temp_c)
    if t["grid_dev_pct"] > NOISE1N_GRID_MAX_PCT:
        raise MeasError(f"an integral moves {t['grid_dev_pct']:.3g} % on twice the grid step")
    if t["top_decade_pct"] > NOISE1N_TOP_MAX_PCT:
        raise MeasError(f"{t['top_decade_pct']:.3g} % of an integral in the sweep's top decade")
    # each block's share of q_int, from the per-source run on its coarser grid
    names, cols = read_raw(os.path.join(sdir, NOISE1N_SRC_FILE))
    n_src = int(need(v, "npts_src")[0])
    if len(cols[0]) != n_src:
        raise MeasError(f"{NOISE1N_SRC_FILE}: {len(cols[0])} points, the deck wrote {n_src}")
    if abs(cols[0][0] - spectra["int"][0][0]) > 1e-6 * spectra["int"][0][0]:
        raise MeasError("the per-source run starts at another frequency than run A")
    cint = 4.0 * cu_pf * 1e-12
    power, src_total = noise_block_shares(names, cols, 1.0 / fs)
    src_dev = abs(cint * math.sqrt(src_total) / t["q_int"] - 1.0)
    if 100.0 * src_dev > NOISE1N_SRC_GRID_MAX_PCT:
        raise MeasError(f"the per-source run's q_int is {100.0 * src_dev:.3g} % off run A's")
    whole = sum(power.values())
    shares = [(f"q_int_{tag}_fc", t["q_int"] * math.sqrt(p / whole) * 1e15)
              for tag, p in power.items()]
    fc = 1e15
    return shares + [
            ("f_low_hz", spectra["int"][0][0]), ("src_grid_dev_pct", 100.0 * src_dev),
            ("q_int_fc", t["q_int"] * fc), ("q_reset_frozen_fc", t["q_reset_frozen"] * fc),
            ("q_reset_ktc_fc", t["q_reset_ktc"] * fc),
            ("q_reset_sampled_fc", t["q_reset_sampled"] * fc),
            ("q_pga_ktc_fc", t["q_pga_ktc"] * fc), ("q_phi2_fc", t["q_phi2"] * fc),
            ("q_total_fc", t["q_total"] * fc), ("grid_dev_pct", t["grid_dev_pct"]),
            ("top_decade_pct", t["top_decade_pct"]), ("noise_pa", t["noise_pa"])]


# a line printed after the figures, for a figure that is not a plain measurement
NOTES = {
    "noise1n": ("noise1n: noise_pa is an ESTIMATE, from .noise in frozen switch states and kT/C "
                "terms, integrated from f_low_hz; q_int_* split q_int by block"),
}


BENCHES = {
    "chain10u": bench_chain10u,
    "chain100n": bench_chain100n,
    "chain3": bench_chain3,
    "test10u": bench_test,
    "test100n": bench_test,
    "test1n": bench_test,
    "leak": bench_leak,
    "pstat": bench_pstat,
    "step": bench_step,
    "noise1n": bench_noise1n,
}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: readout_meas.py {{{','.join(sorted(BENCHES))}}} [LOG]", file=sys.stderr)
        return 2
    bench = argv[1]
    if len(argv) > 2:
        log = argv[2]
    else:
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            print("readout_meas: SIGNOFF_DIR is not set and no log was given", file=sys.stderr)
            return 1
        log = os.path.join(d, "run.log")
    try:
        figures = BENCHES[bench](read_values(log))
    except MeasError as e:
        print(f"readout_meas {bench}: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if bench in NOTES:
        print(NOTES[bench])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
