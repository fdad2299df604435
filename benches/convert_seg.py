"""Command bench of the convert rows: the whole converter on transistors, its record taken in
segments that run side by side.

A 128-sample record at 10 MS/s is about 14 us of a 1,400-transistor transient with its logic
co-simulated: over an hour in one ngspice run. The converter has no memory longer than a few
conversions (each stage resets every conversion; bias and CMFB are steady), so the record is cut
into S segments of K = count/S samples. Segment j is its own run from power-on (every node at
0 V, supplies up), with the input sine advanced in phase by 360 fin j K T degrees, so that the
i-th valid code of segment j is sample j K + i of the one coherent record. The runs go side by
side, one ngspice thread each; the codes are read by meas/codes.py and joined in
order, then SNDR and SFDR are taken of the whole record (meas/spectrum.py).

Each segment's deck is benches/adc_harness.inc with the kit's header and the cells' netlist
from signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST). A segment that ngspice stops ('timestep too small') runs again with
the next integration setting of TRIES; a segment that no setting finishes, a missing data file or
a short record fails the bench
(non-zero exit). In this version the records run at the typical corner only; at any other
corner the bench exits non-zero without simulating, and the rows that hold every corner stay
open in signoff/pending.

  python3 benches/convert_seg.py --mode full --count 128 --bin 61 --segments 4
  python3 benches/convert_seg.py --mode half --count 64 --bin 29 --segments 4
"""
import argparse
import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas.codes import read_codes  # noqa: E402
from meas.spectrum import sfdr_db, sndr_db  # noqa: E402

# fs (conversion rate), tclk (master clock period), conversions before valid rises (power-on and
# fill: rtl/ossrac_ctrl.sv holds valid low for PON_CONV + 3 = 11 conversions after reset, and the
# half-rate run starts at full rate for one conversion) plus margin
MODES = {
    "full": {"fs": 10e6, "tclk": 6.25e-9, "mode": "0", "warm": 14},
    "half": {"fs": 5e6, "tclk": 12.5e-9, "mode": "{vddd}", "warm": 15},
}
# ngspice's integration settings, tried in order for each segment: (options, largest step).
# Some runs stop with 'timestep too small' at a switching event, at points that move with any
# change of circuit or settings (docs/failures/vrefp_timestep.md, cause open); a segment that
# stops runs again with the next setting, and fails the bench only when none finishes.
TRIES = [("method=gear reltol=1e-3 ramptime=200n", "2n"),
         ("method=gear reltol=1e-3 ramptime=200n", "0.5n"),
         ("method=trap reltol=1e-3 ramptime=200n", "0.5n")]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
SIGNALS = ["valid"] + [f"dout{i}" for i in range(8)]


def deck(mode, fin, phase_deg, tstop, header, netlist, options, tmax):
    m = MODES[mode]
    save = " ".join(f"v({s})" for s in SIGNALS)
    return f"""convert {mode} segment
.include {header}
.include {netlist}
.param tclk={m['tclk']}
.include harness.inc
.option {options}
vinp vinp_src 0 sin(0.6 0.15 {fin} 0 0 {phase_deg})
vinn vinn_src 0 sin(0.6 -0.15 {fin} 0 0 {phase_deg})
vclk clks 0 pulse(0 {{vddd}} {{0.5*tclk}} 200p 200p {{0.5*tclk-200p}} {{tclk}})
vmode mode 0 {m['mode']}
.save {save}
.control
tran 0.2n {tstop:.6g} 0 {tmax} uic
set wr_singlescale
set wr_vecnames
wrdata convert.dat {save}
.endc
.end
"""


def segment_phase(fin, segment, k, period):
    """Input phase (degrees) of segment `segment` of k samples, so that its i-th sample is
    sample segment*k + i of one coherent record: the sine advanced by segment*k periods."""
    return (360.0 * fin * segment * k * period) % 360.0


def spiceinit(folder):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    lines += [f"osdi {os.path.join(kit, f)}" for f in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def load(path):
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    cols = {}
    for name in SIGNALS:
        hits = [i for i, h in enumerate(head) if h.lower() == f"v({name})"]
        if len(hits) != 1:
            raise SystemExit(f"convert_seg: column {name} not found once in {path}")
        cols[name] = data[:, hits[0]]
    return data[:, 0], cols


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--mode", choices=sorted(MODES), required=True)
    ap.add_argument("--count", type=int, required=True)
    ap.add_argument("--bin", type=int, required=True)
    ap.add_argument("--segments", type=int, default=4)
    a = ap.parse_args()
    m = MODES[a.mode]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner != "tt":
        # Not simulated: the converter's corners are the next step of the work, and one corner
        # of these records costs about 250 core-minutes. The rows that hold every corner stay
        # open in signoff/pending until then.
        sys.exit(f"convert_seg: not run at the corner {corner or '(none)'}: the convert records run at tt only "
                 "in this version (signoff/pending)")
    if a.count % a.segments:
        raise SystemExit("convert_seg: count must be a multiple of segments")
    k = a.count // a.segments
    period = 1.0 / m["fs"]
    fin = a.bin * m["fs"] / a.count
    out = os.environ.get("SIGNOFF_DIR") or sys.exit("convert_seg: SIGNOFF_DIR is not set")
    header = os.environ.get("SIGNOFF_HEADER") or sys.exit("convert_seg: SIGNOFF_HEADER is not set")
    netlist = os.environ.get("SIGNOFF_NETLIST") or sys.exit("convert_seg: SIGNOFF_NETLIST is not set")
    vdd = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.2")))
    tstop = (m["warm"] + k + 1) * period
    folders = []
    for j in range(a.segments):
        folder = os.path.join(out, f"seg{j}")
        os.makedirs(folder, exist_ok=True)
        spiceinit(folder)
        # the harness names the logic's Icarus build under $ROOT, the project's root
        with open(os.path.join(ROOT, "benches", "adc_harness.inc")) as f:
            harness = f.read().replace("$ROOT", ROOT)
        with open(os.path.join(folder, "harness.inc"), "w") as f:
            f.write(harness)
        folders.append(folder)

    def start(j, setting):
        options, tmax = setting
        folder = folders[j]
        phase = segment_phase(fin, j, k, period)
        with open(os.path.join(folder, "run.sp"), "w") as f:
            f.write(deck(a.mode, fin, phase, tstop, header, netlist, options, tmax))
        env = dict(os.environ, SPICE_USERINIT_DIR=folder)
        log = open(os.path.join(folder, "run.log"), "w")
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT), log

    def stopped(j, log):
        log.close()
        text = open(os.path.join(folders[j], "run.log")).read()
        return "Error" in text or "too small" in text or "aborted" in text

    # every segment side by side, each through the settings in TRIES until one finishes
    tried = {j: 0 for j in range(a.segments)}
    runs = {j: start(j, TRIES[0]) for j in range(a.segments)}
    failed = []
    while runs:
        time.sleep(2)
        for j, (process, log) in list(runs.items()):
            if process.poll() is None:
                continue
            del runs[j]
            if process.returncode == 0 and not stopped(j, log):
                continue
            print(f"convert_seg: segment {j} stopped with {TRIES[tried[j]]}", file=sys.stderr)
            tried[j] += 1
            if tried[j] < len(TRIES):
                runs[j] = start(j, TRIES[tried[j]])
            else:
                failed.append(j)
    if failed:
        for j in failed:
            print(f"convert_seg: segment {j} failed with every setting, see {folders[j]}/run.log", file=sys.stderr)
        sys.exit(1)
    codes = []
    for folder in folders:
        t, c = load(os.path.join(folder, "convert.dat"))
        codes.append(read_codes(t, c["valid"], [c[f"dout{i}"] for i in range(8)], period, k, vdd))
    record = np.concatenate(codes)
    np.savetxt(os.path.join(out, "codes.txt"), record, fmt="%d")
    print(f"sndr_db = {sndr_db(record, a.bin):.3f}")
    print(f"sfdr_db = {sfdr_db(record, a.bin):.3f}")
    print(f"codes_min = {record.min()}")
    print(f"codes_max = {record.max()}")


if __name__ == "__main__":
    main()
