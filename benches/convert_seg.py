"""Command bench of the convert rows: the whole converter on transistors with its logic
co-simulated, its coherent record taken in segments that run side by side.

A 128-sample record at 10 MS/s is about 14 us of a 1,400-transistor transient: close to an hour
in one ngspice run. The converter has no memory longer than a few conversions (each stage resets
every conversion; bias and CMFB are steady once valid rises), so the record is cut into S
segments of K = count/S samples. Segment j is its own run from power-on (every node at 0 V,
supplies up), with the input sine advanced in phase by 360 fin j K T degrees, so that the i-th
valid code of segment j is sample j K + i of the one coherent record. Each segment's record
starts at valid's first rise, which the logic holds back after reset for its CMFB preset, the
CM settling after it at full rate and the fill (conversions_before_valid below): PON_CONV and
PON_HOLD are set from the power-on run (benches/power.py), so no code of the record is taken
while the bias or a CMFB still settles. The codes are read by meas/codes.py and joined in
order, then SNDR and SFDR are taken of the whole record (meas/spectrum.py).

The runs (benches/adc_run.py) use one integration setting; a segment that ngspice stops, a
missing data file or a short record fails the bench (non-zero exit), and so does a corner left
out by --corners (the configuration's choice of where the records run, for CI's time).

  python3 benches/convert_seg.py --mode full --count 128 --bin 61 --segments 4
  python3 benches/convert_seg.py --mode half --count 64 --bin 29 --segments 4
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adc_run  # noqa: E402

sys.path.insert(0, adc_run.ROOT)
from meas.codes import read_codes  # noqa: E402
from meas.spectrum import sfdr_db, sndr_db  # noqa: E402

# fs (conversion rate), tclk (master clock period), mode level, and the conversions at full
# rate before the mode in force (the logic starts at full rate; a half-rate request takes effect
# at the first conversion boundary)
MODES = {
    "full": {"fs": 10e6, "tclk": 6.25e-9, "mode": "0", "lead": 0},
    "half": {"fs": 5e6, "tclk": 12.5e-9, "mode": "{vddd}", "lead": 1},
}
SIGNALS = ["valid"] + [f"dout{i}" for i in range(8)]


CTRL = os.path.join(adc_run.ROOT, "rtl", "ossrac_ctrl.sv")


def rtl_param(name, path=CTRL):
    """A parameter's default in the logic (rtl/ossrac_ctrl.sv)."""
    with open(path) as f:
        m = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", f.read())
    if not m:
        raise SystemExit(f"convert_seg: {name} not found in {path}")
    return int(m.group(1))


def pon_conv(path=CTRL):
    """The logic's PON_CONV parameter (conversions of power-on settling before the fill)."""
    return rtl_param("PON_CONV", path)


def pon_hold(path=CTRL):
    """The logic's PON_HOLD parameter (full-rate conversions of CM settling after the preset)."""
    return rtl_param("PON_HOLD", path)


def segment_phase(fin, segment, k, period):
    """Input phase (degrees) of segment `segment` of k samples, so that its i-th sample is
    sample segment*k + i of one coherent record: the sine advanced by segment*k periods."""
    return (360.0 * fin * segment * k * period) % 360.0


def conversions_before_valid(mode, pon, hold):
    """Conversions of the mode from its start until the one whose code is the first valid one
    (rtl/ossrac_ctrl.sv): the CMFB preset of about pon x 100 ns (pon full-rate conversions; at
    half rate, after the one full-rate lead conversion, ceil((pon - 1) / 2) half-rate ones),
    at full rate the hold of `hold` conversions (PON_HOLD) while the stage CMs settle, then the
    fill (3 conversions at full rate, 2 at half rate)."""
    if mode == "full":
        return pon + hold + 3
    return -(-(pon - 1) // 2) + 2


def segment_tstop(mode, k, pon, hold):
    """Simulated time of a segment: the full-rate lead, the conversions before valid rises, one
    of margin, then the k codes and half a conversion to read the last."""
    m = MODES[mode]
    return m["lead"] * 16 * 6.25e-9 + (conversions_before_valid(mode, pon, hold) + 1 + k + 1) / m["fs"]


def segment_deck(mode, fin, phase_deg, tstop, header, netlist):
    m = MODES[mode]
    body = f"""vinp vinp_src 0 sin(0.6 0.15 {fin} 0 0 {phase_deg})
vinn vinn_src 0 sin(0.6 -0.15 {fin} 0 0 {phase_deg})
vclk clks 0 pulse(0 {{vddd}} {{0.5*tclk}} 200p 200p {{0.5*tclk-200p}} {{tclk}})
vmode mode 0 {m['mode']}"""
    return adc_run.deck(f"convert {mode} segment", header, netlist, m["tclk"], body, tstop,
                        [f"v({s})" for s in SIGNALS], "convert.dat")


def load(path):
    """Time and the valid and dout columns of a segment's data file."""
    t, cols = adc_run.load(path, [f"v({s})" for s in SIGNALS])
    return t, {s: cols[f"v({s})"] for s in SIGNALS}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--mode", choices=sorted(MODES), required=True)
    ap.add_argument("--count", type=int, required=True)
    ap.add_argument("--bin", type=int, required=True)
    ap.add_argument("--segments", type=int, default=4)
    ap.add_argument("--corners", nargs="+", default=None,
                    help="simulate only at these corners; at any other the bench fails without a run")
    a = ap.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if a.corners is not None and corner not in a.corners:
        sys.exit(f"convert_seg: not run at the corner {corner or '(none)'}: this configuration runs "
                 f"the record at {' '.join(a.corners)} only (docs/runtime.md, signoff/pending)")
    if a.count % a.segments:
        raise SystemExit("convert_seg: count must be a multiple of segments")
    m = MODES[a.mode]
    out, header, netlist, vdd = adc_run.env_paths()
    k = a.count // a.segments
    period = 1.0 / m["fs"]
    fin = a.bin * m["fs"] / a.count
    tstop = segment_tstop(a.mode, k, pon_conv(), pon_hold())
    folders = []
    for j in range(a.segments):
        folder = os.path.join(out, f"seg{j}")
        adc_run.prepare(folder, segment_deck(a.mode, fin, segment_phase(fin, j, k, period), tstop,
                                             header, netlist))
        folders.append(folder)
    cpu = adc_run.run_all(folders, "convert.dat")
    codes = []
    for folder in folders:
        t, c = load(os.path.join(folder, "convert.dat"))
        codes.append(read_codes(t, c["valid"], [c[f"dout{i}"] for i in range(8)], period, k, vdd))
    record = np.concatenate(codes)
    np.savetxt(os.path.join(out, "codes.txt"), record, fmt="%d")
    print(f"segments: {a.segments} of {k} codes, {tstop * 1e6:.3f} us each; ngspice CPU seconds "
          + " ".join(f"{s:.0f}" for s in cpu))
    print(f"sndr_db = {sndr_db(record, a.bin):.3f}")
    print(f"sfdr_db = {sfdr_db(record, a.bin):.3f}")
    print(f"codes_min = {record.min()}")
    print(f"codes_max = {record.max()}")


if __name__ == "__main__":
    main()
