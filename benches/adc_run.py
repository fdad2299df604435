"""Runs of the whole converter (benches/adc_harness.inc) for the command benches convert_seg.py,
power.py and modes.py: each run is one plain ngspice deck in a folder of its own, with the kit's
header and the cells' netlist from signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), and the runs of
one bench go side by side, one ngspice thread each.

One integration setting for every run (no retries): gear, reltol 1e-3, the sources ramped over
the first 200 ns, KLU, largest step 2 ns, and trtol 1, the one simulator aid (the value ngspice
itself takes for a circuit with XSPICE devices; with `set xtrtol=7` a large step through a
StrongARM's regeneration stopped runs: docs/failures/vrefp_timestep.md, docs/runtime.md).
A run that ngspice stops, or that ends without its data file, fails the bench.

The data file is written with 17 significant digits (`set numdgt=16`), the precision at which
every double reads back as itself, so two time points ngspice holds apart are never printed as
one. wrdata's default of 9 (%.8e) resolves 10 fs at 1 to 10 us, and ngspice steps as short as
14 fs after a breakpoint (the power bench's runs); meas/codes.py refuses a time vector that is
not increasing.
"""
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OPTIONS = "method=gear reltol=1e-3 trtol=1 ramptime=200n klu"
TMAX = "2n"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# ngspice prints these when it gives up on a run
STOPS = ("timestep too small", "Error", "aborted", "doAnalyses: ")


def env_paths():
    """The signoff run's folder, header and cells' netlist, and the logic high level (vddd)."""
    out = os.environ.get("SIGNOFF_DIR") or sys.exit("adc_run: SIGNOFF_DIR is not set")
    header = os.environ.get("SIGNOFF_HEADER") or sys.exit("adc_run: SIGNOFF_HEADER is not set")
    netlist = os.environ.get("SIGNOFF_NETLIST") or sys.exit("adc_run: SIGNOFF_NETLIST is not set")
    vdd = os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD") or sys.exit(
        "adc_run: neither SIGNOFF_VDDD nor SIGNOFF_VDD is set")
    return out, header, netlist, float(vdd)


def deck(title, header, netlist, tclk, body, tstop, save, data):
    """A deck of the whole converter: `body` holds the input, clock and mode sources (nodes
    vinp_src, vinn_src, clks, mode); `save` the vectors written to the file `data`."""
    return f"""{title}
.include {header}
.include {netlist}
.param tclk={tclk}
.include harness.inc
.option {OPTIONS}
{body}
.save {" ".join(save)}
.control
tran 0.2n {tstop:.6g} 0 {TMAX} uic
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata {data} {" ".join(save)}
.endc
.end
"""


def prepare(folder, text):
    """Writes the deck, the harness (with a link to the logic's Icarus build) and the
    .spiceinit of one run."""
    os.makedirs(folder, exist_ok=True)
    # the logic's build is linked into the run folder and named there without a path: ngspice
    # lowers the case of a deck's text, so an absolute path with capitals would not be found
    vvp = os.path.join(ROOT, "build", "logic", "ossrac_cosim.vvp")
    if not os.path.exists(vvp):
        raise SystemExit(f"adc_run: {vvp} is missing (make cosim)")
    link = os.path.join(folder, "ossrac_cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(vvp, link)
    with open(os.path.join(ROOT, "benches", "adc_harness.inc")) as f:
        harness = f.read()
    if "$ROOT/build/logic/ossrac_cosim.vvp" not in harness:
        raise SystemExit("adc_run: the harness does not name $ROOT/build/logic/ossrac_cosim.vvp")
    harness = harness.replace("$ROOT/build/logic/ossrac_cosim.vvp", "ossrac_cosim.vvp")
    with open(os.path.join(folder, "harness.inc"), "w") as f:
        f.write(harness)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(text)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    lines += [f"osdi {os.path.join(kit, f)}" for f in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def stopped(log_text):
    """The reason ngspice gave for stopping a run, or None for a run that finished."""
    for line in log_text.splitlines():
        if any(s in line for s in STOPS):
            return line.strip()
    return None


def run_all(folders, data=None):
    """Runs every folder's deck (run.sp) side by side; returns each run's CPU seconds (user +
    system). Exits non-zero if any run stopped, or left no data file named `data` (when given)."""
    runs = []
    for folder in folders:
        env = dict(os.environ, SPICE_USERINIT_DIR=folder)
        log = open(os.path.join(folder, "run.log"), "w")
        runs.append((folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                                   stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    cpu = []
    for folder, log, process in runs:
        # wait4 gives the run's own CPU time: this ngspice prints none in batch mode (rusage)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        text = open(os.path.join(folder, "run.log"), errors="replace").read()
        why = stopped(text)
        if process.returncode != 0 or why or (data and not os.path.exists(os.path.join(folder, data))):
            failed.append(f"{folder}: exit {process.returncode}, {why or 'no data file'}")
        cpu.append(usage.ru_utime + usage.ru_stime)
    if failed:
        for line in failed:
            print(f"adc_run: run failed: {line} (see its run.log)", file=sys.stderr)
        sys.exit(1)
    return cpu


def load(path, names):
    """Columns of a wrdata file (single scale, vector names on the first line) by name:
    returns time and a dict name -> column. A name not found exactly once fails."""
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    cols = {}
    for name in names:
        hits = [i for i, h in enumerate(head) if h.lower() == name.lower()]
        if len(hits) != 1:
            raise SystemExit(f"adc_run: column {name} not found once in {path}")
        cols[name] = data[:, hits[0]]
    return data[:, 0], cols
