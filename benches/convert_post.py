"""Post script of the convert benches: codes from the transistor record, then SNDR and SFDR.

Reads the waveforms that the deck wrote with wrdata (one time column, then valid and dout0..7)
in $SIGNOFF_DIR (or the folder given), takes `count` conversions from valid's first rise plus
`skip`, and prints sndr_db and sfdr_db (transistor record, coherent, input at `bin`). Writes the
codes to codes.txt beside the data. Exits non-zero when anything is missing or garbled.
  python3 benches/convert_post.py FILE --bin 61 --count 128 --period 100e-9 [--skip N] [--png P]
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas.codes import read_codes  # noqa: E402
from meas.spectrum import sfdr_db, sndr_db, spectrum_db  # noqa: E402

NAMES = ["valid"] + [f"dout{i}" for i in range(8)]


def load(path):
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    cols = {}
    for name in NAMES:
        hits = [i for i, h in enumerate(head) if h.lower() in (name, f"v({name})")]
        if len(hits) != 1:
            raise SystemExit(f"convert_post: column {name} not found once in {path}")
        cols[name] = data[:, hits[0]]
    return data[:, 0], cols


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("file")
    ap.add_argument("--bin", type=int, required=True)
    ap.add_argument("--count", type=int, required=True)
    ap.add_argument("--period", type=float, required=True)
    ap.add_argument("--skip", type=int, default=0)
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.2"))))
    ap.add_argument("--png")
    a = ap.parse_args()
    path = a.file if os.path.isabs(a.file) else os.path.join(os.environ.get("SIGNOFF_DIR", "."), a.file)
    t, c = load(path)
    codes = read_codes(t, c["valid"], [c[f"dout{i}"] for i in range(8)], a.period, a.count, a.vdd, a.skip)
    np.savetxt(os.path.join(os.path.dirname(path), "codes.txt"), codes, fmt="%d")
    print(f"sndr_db = {sndr_db(codes, a.bin):.3f}")
    print(f"sfdr_db = {sfdr_db(codes, a.bin):.3f}")
    print(f"codes_min = {codes.min()}")
    print(f"codes_max = {codes.max()}")
    if a.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        s = spectrum_db(codes, a.bin)
        f = np.arange(s.size) / a.count / a.period / 1e6
        fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
        ax.plot(f[1:], s[1:], lw=1)
        ax.set_xlabel("frequency (MHz)")
        ax.set_ylabel("dB below the signal")
        ax.set_title(f"{a.count}-point record, input at bin {a.bin}: SNDR {sndr_db(codes, a.bin):.1f} dB")
        ax.set_ylim(-90, 5)
        ax.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(a.png)


if __name__ == "__main__":
    main()
