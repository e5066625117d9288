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
    err = _range_error(v, "10u")
    return [("gain_err_pct", err)]


def bench_chain100n(v):
    e2 = _range_error(v, "x2")
    e16 = _range_error(v, "x16")
    return [("err_x2_pct", e2), ("err_x16_pct", e16), ("gain_err_pct", worst_signed([e2, e16]))]


def bench_chain3(v):
    errs = [(tag, _range_error(v, tag)) for tag in ("10u", "100n", "1n")]
    out = [(f"err_{tag}_pct", e) for tag, e in errs]
    out.append(("worst_err_pct", worst_signed([e for _, e in errs])))
    return out


def bench_test(v):
    fs, ctest, dv, v_on, v_off, v_ext_hi, v_ext_lo, i_ext_hi, i_ext_lo = need(
        v, "fs", "ctest", "dv_ref", "v_on", "v_off", "v_ext_hi", "v_ext_lo",
        "i_ext_hi", "i_ext_lo")
    i_test = ctest * dv * fs
    return [("itest_a", i_test),
            ("err_pct", test_gain_error_pct(v_on, v_off, i_test, v_ext_hi, v_ext_lo,
                                            i_ext_hi, i_ext_lo))]


def bench_leak(v):
    fs, cint, cin, cf, v0 = need(v, "fs_1n", "cint_1n", "cin_1n", "cf_1n", "v_open")
    i = input_current(v0, ideal_gain(fs, cint, cin, cf))
    return [("leak_signed_pa", i * 1e12), ("leak_pa", abs(i) * 1e12)]


def bench_pstat(v):
    n = int(need(v, "n_err")[0])
    if n < 1:
        raise MeasError("pstat measured no error sample")
    errs = need(v, *[f"err_{k}" for k in range(1, n + 1)])
    return [("re_we_err_mv", worst_signed(errs) * 1e3)]


BENCHES = {
    "chain10u": bench_chain10u,
    "chain100n": bench_chain100n,
    "chain3": bench_chain3,
    "test10u": bench_test,
    "test100n": bench_test,
    "test1n": bench_test,
    "leak": bench_leak,
    "pstat": bench_pstat,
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
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
