"""Command bench settle: the first pair's residues against their settled values (rows settle_full
and settle_half, review R9 and R14), at full rate and at half rate.

Two plain ngspice decks, benches/settle_full.sp and benches/settle_half.sp (one pair each; their
headers say what they run and read), go side by side, one folder and one ngspice thread each,
with the kit's header and the cells' netlist from signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) put
in after each deck's title line. Each deck makes its readings in .control and prints its own
figures; this script prints them as the bench's:
  err_full_mv, err_full_stage2_mv  from settle_full
  err_half_mv                      from settle_half
  cm_diff_mv                       the larger of the two decks' cm_diff_mv
A deck that stops, prints no figure, or prints one twice or garbled fails the bench, and then
no figure is printed at all.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adc_run  # noqa: E402

DECKS = {"full": "benches/settle_full.sp", "half": "benches/settle_half.sp"}
FIGURES = {"full": ("err_full_mv", "err_full_stage2_mv", "cm_diff_mv"),
           "half": ("err_half_mv", "cm_diff_mv")}
FIGURE_LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


def compose(deck_text, header, netlist):
    """The run deck: the deck's title line, the header and netlist includes, then the deck."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith(("*", ".")):
        raise SystemExit("settle_run: the deck has no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def figures(log_text, names, label):
    """The figures `names` that a deck printed as 'name = number', each exactly once and finite;
    any other case exits non-zero."""
    found = {}
    for line in log_text.splitlines():
        m = FIGURE_LINE.match(line)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise SystemExit(f"settle_run: {label} printed {m.group(1)} twice")
            try:
                value = float(m.group(2))
            except ValueError:
                raise SystemExit(f"settle_run: {label} printed {m.group(1)} as '{m.group(2)}'")
            if not math.isfinite(value) or value < 0:
                raise SystemExit(f"settle_run: {label} printed {m.group(1)} = {m.group(2)}")
            found[m.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise SystemExit(f"settle_run: {label} printed no {', '.join(missing)}")
    return found


def combine(full, half):
    """The bench's figures from the two decks' figures."""
    return {"err_full_mv": full["err_full_mv"],
            "err_full_stage2_mv": full["err_full_stage2_mv"],
            "err_half_mv": half["err_half_mv"],
            "cm_diff_mv": max(full["cm_diff_mv"], half["cm_diff_mv"])}


def prepare(folder, text):
    """Writes a run's deck and its .spiceinit (one thread, the kit's OSDI models, the project's
    root on the source path for the decks' .include lines)."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(text)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
             f"setcs sourcepath = ( $sourcepath '{adc_run.ROOT}' )"]
    lines += [f"osdi {os.path.join(kit, f)}" for f in adc_run.OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def main():
    out, header, netlist, _ = adc_run.env_paths()
    folders = {}
    for mode, deck in DECKS.items():
        folders[mode] = os.path.join(out, mode)
        with open(os.path.join(adc_run.ROOT, deck)) as f:
            prepare(folders[mode], compose(f.read(), header, netlist))
    # side by side, one thread each; a run that stops or exits non-zero fails the bench here
    cpu = adc_run.run_all(list(folders.values()))
    found = {}
    for (mode, folder), seconds in zip(folders.items(), cpu):
        text = open(os.path.join(folder, "run.log"), errors="replace").read()
        for line in text.splitlines():
            if line.startswith(("full ", "half ", "settle_")):
                print(line)
        print(f"settle_{mode}: ngspice CPU seconds {seconds:.0f}")
        found[mode] = figures(text, FIGURES[mode], f"settle_{mode}")
    for name, value in combine(found["full"], found["half"]).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
