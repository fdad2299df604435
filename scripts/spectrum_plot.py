"""Spectrum plot of a converter record: reads the codes (one a line, as convert_seg.py writes
them to codes.txt), prints SNDR and SFDR (meas/spectrum.py) and writes a small PNG.
  python3 scripts/spectrum_plot.py CODES --bin 61 --fs 10e6 --png docs/spectrum_full.png [--title T]
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas.spectrum import sfdr_db, sndr_db, spectrum_db  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("codes")
    ap.add_argument("--bin", type=int, required=True)
    ap.add_argument("--fs", type=float, required=True)
    ap.add_argument("--png", required=True)
    ap.add_argument("--title", default="")
    a = ap.parse_args()
    codes = np.loadtxt(a.codes, dtype=int, ndmin=1)
    sndr, sfdr = sndr_db(codes, a.bin), sfdr_db(codes, a.bin)
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    s = spectrum_db(codes, a.bin)
    f = np.arange(s.size) * a.fs / codes.size / 1e6
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(f[1:], s[1:], lw=1, marker=".", ms=3)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dB below the signal")
    ax.set_title(f"{a.title} {codes.size} samples, bin {a.bin}: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB", fontsize=9)
    ax.set_ylim(-90, 5)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.png)


if __name__ == "__main__":
    main()
