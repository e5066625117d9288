#!/usr/bin/env python3
"""Datasheet plot: the 1 nA range's input-referred noise spectrum and its running integral.

Reads a run folder of the noise1n bench (its run.log and the online bank's output spectrum
noise1n_int.txt, as tools/readout_meas.py reads them) and draws, against frequency,

    S_q(f) = Cint^2 * S_int(f) * |2 sin(pi f T)|^2      (the CDS-weighted charge PSD, C^2/Hz)
    I_n(f) = sqrt( integral_0.1Hz^f S_q df ) / T       (its running integral as a current, pA rms)

with Cint = 4 Cu and T = 1/fs from the run. The running integral ends at q_int / T, the
integrator term of the estimate; the sampled terms (kT/C of the reset and the PGA, the reset
state's frozen noise, phi2) are drawn as one level, so the plot ends at the bench's noise_pa.
The noise is an ESTIMATE from .noise and kT/C (ngspice has no periodic noise analysis).

Usage: plot_noise.py RUN_DIR OUT.png [LABEL]
Exits 1 when a file or sample is missing or garbled.
"""
import math
import os
import sys

import readout_meas as rm


def weighted_cumulative(freq, psd, cint, period):
    """(f, S_q, I_n): the charge PSD and the running integral as rms current, A."""
    segs = rm.psd_segments_cds(freq, psd, period)
    s_q = [cint * cint * s * (2.0 * math.sin(math.pi * f * period)) ** 2
           for f, s in zip(freq, psd)]
    run, total = [0.0], 0.0
    for seg in segs:
        total += seg
        run.append(cint * math.sqrt(total) / period)
    return freq, s_q, run


def main(argv):
    if len(argv) < 3:
        print("usage: plot_noise.py RUN_DIR OUT.png [LABEL]", file=sys.stderr)
        return 2
    sdir, out = argv[1], argv[2]
    label = argv[3] if len(argv) > 3 else sdir
    try:
        v = rm.read_values(os.path.join(sdir, "run.log"))
        cu_pf, fs, temp_c = rm.need(v, "cu_pf", "fs", "temp_c")
        spectra = {k: rm.read_spectrum(os.path.join(sdir, n)) for k, n in rm.NOISE1N_FILES.items()}
        terms = rm.noise1n_terms(spectra, cu_pf * 1e-12, fs, temp_c)
    except rm.MeasError as e:
        print(f"plot_noise: {e}", file=sys.stderr)
        return 1
    period, cint = 1.0 / fs, 4.0 * cu_pf * 1e-12
    f, s_q, run = weighted_cumulative(*spectra["int"], cint, period)
    sampled = math.sqrt(max(0.0, terms["q_total"] ** 2 - terms["q_int"] ** 2)) / period

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.0, 3.4), dpi=90)
    ax.loglog(f, [math.sqrt(s) / period * 1e12 for s in s_q], color="tab:blue",
              label="CDS-weighted density, pA/sqrt(Hz) (x 1/T)")
    dens = [math.sqrt(s) / period * 1e12 for s in s_q]
    # the CDS weight's nulls at multiples of fs reach far down: show six decades below the peak
    ax.set_ylim(max(dens) * 1e-6, max(dens) * 3)
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("pA/sqrt(Hz)", color="tab:blue")
    ax2 = ax.twinx()
    ax2.semilogx(f, [r * 1e12 for r in run], color="tab:red", label="running integral, q_int / T")
    ax2.axhline(terms["noise_pa"], color="tab:red", ls="--",
                label=f"with sampled terms: {terms['noise_pa']:.2f} pA rms")
    ax2.axhline(sampled * 1e12, color="gray", ls=":",
                label=f"sampled terms alone: {sampled * 1e12:.2f} pA")
    ax2.set_ylabel("pA rms", color="tab:red")
    ax2.set_ylim(bottom=0)
    ax.set_title(f"1 nA range input noise estimate (.noise + kT/C), {label}", fontsize=9)
    h1, l1 = ax.get_legend_handles_labels()
    h2, l2 = ax2.get_legend_handles_labels()
    ax2.legend(h1 + h2, l1 + l2, fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)
    print(f"noise_pa = {terms['noise_pa']:.4g}")
    print(f"q_int_pa = {terms['q_int'] / period * 1e12:.4g}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
