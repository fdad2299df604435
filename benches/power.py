"""Command bench power: supply power in both modes, and the converter's codes from power-on and
across mode changes (review R6, R12), the whole converter on transistors with its logic.

Two runs side by side (benches/adc_run.py), each from power-on (every node at 0 V, supplies up),
with a DC input VIN = +1.25 mV differential (CM 0.6 V, through 1 kOhm a side): the middle of code
128, chosen with threshold_margins() below so that no comparator's input is near its threshold.
On the ideal converter every stage takes D = 0 and the residues are 2.5, 5, 10, 20, 40 and 80 mV;
each comparator's input lies from its nearest threshold: stage 1 78.75 mV, stage 2 77.5, stage 3
75, stage 4 70, stage 5 60, stage 6 40 (all against +-VR/4 = +-80 mV), the flash 80 mV (against
0 and +VR/2 on stage 6's residue). That is at least 40 mV at every comparator (the 1.5-bit
comparators' offset budget is 30 mV at 3 sigma, none of them is within it) and half an LSB
(1.25 mV) referred to the input, the most any input can have. The input used before, +0.12375 V,
left stage 2's input 7.5 mV from -VR/4, so stage 2 took D = 0 or -1 from one conversion to the
next, a legal choice within the redundancy that the code checks counted as wrong codes
(docs/failures/valid_cm_settling.md).
  full (5.9 us): reset at full rate (160 MHz master clock) for the power-on preset, valid's
        delay and NS valid conversions; then the mode input asks for half rate and the bench's
        clock drops to 80 MHz; valid's delay after the change (about 1.9 us) and NS valid
        conversions.
  half (4.2 us): the mode input at half rate from reset (80 MHz clock); after NS valid
        conversions it asks for full rate (160 MHz) and the even OTAs wake; valid's delay and
        NS or NS + 1 valid conversions.
The change to half rate has to follow settled full-rate operation, about 2.7 us from power-on
by either route (full-rate power-on, or half-rate power-on and a wake), and valid then rises
about 1.9 us after it: the run holding it is the longest at any split, so a third run side by
side would not shorten the bench. NS = 3: the codes checks need the first codes after valid
rises, where a CM still settling shows (docs/failures/valid_cm_settling.md), and a later one as
the steady code; the power is periodic over a conversion once settled.
Figures:
  p_full_mw: vdd I(vdda) + vddd I(vddd), averaged over the last NS full-rate conversions of run
    full before its change (after its power-on warm-up: valid high); p_half_mw likewise over the
    last NS half-rate conversions of run half before its change; p_ratio = p_half / p_full (the
    references' and the clock's sources are the bench's and are not counted).
  pon_wrong_codes: valid codes after power-on (both runs) that differ from the last code before
    that run's change (the steady code of the input in that mode); change_wrong_codes: valid
    codes after each mode change that differ from the steady code of the new mode taken from
    the other run (run full's half-rate codes against run half's power-on steady code, run
    half's full-rate codes against run full's). A converter whose bias or CMFB still settles
    when valid rises shows here (R6, R12).
  cm_valid_dev_mv: the largest difference, over every conversion with valid high, between a
    stage's output CM at the end of its amplify phase and that stage's CM at the last
    conversion of the same mode and run (so: how far from settled each CM still was; a CM
    still moving at the end of its stretch makes it read low, and the log has every CM).
The log lists every conversion's six stage CMs and valid, from which PON_CONV, PON_HOLD,
WAKE_CONV and HALF_CONV of the logic are set, and each stage's differential residue at the end
of the last amplify phase of each stretch with its distance from the next comparator's nearest
threshold (the margins above as the circuit has them).
"""
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adc_run  # noqa: E402
import convert_seg  # noqa: E402

sys.path.insert(0, adc_run.ROOT)
from meas.codes import read_codes  # noqa: E402
from meas.waves import edges, values_before, window_average  # noqa: E402

VR = 0.32              # reference, V differential: stage thresholds +-VR/4, flash 0 and +-VR/2
VIN = 1.25e-3          # differential DC input, V: the middle of code 128
MARGIN = 0.030         # least distance from a threshold at any comparator: the 1.5-bit offset budget (3 sigma)
NS = 3                 # valid conversions in each stretch
T_FULL, T_HALF = 100e-9, 200e-9


def ideal_residues(vin, vr=VR):
    """The six stage outputs of the ideal converter for a DC input vin (V differential): each
    stage passes 2 x - D vr with D = +1 above vr/4, -1 below -vr/4, else 0. An input outside
    the range (-vr, vr) fails."""
    if not np.isfinite(vin) or not -vr < vin < vr:
        raise ValueError(f"input {vin} V lies outside the converter's range (-{vr}, {vr}) V")
    x, out = vin, []
    for _ in range(6):
        d = 1 if x > vr / 4 else (-1 if x < -vr / 4 else 0)
        x = 2 * x - d * vr
        out.append(x)
    return out


def threshold_margins(vin, vr=VR):
    """Distance (V) of each comparator's input from its nearest threshold: stages 1 to 6 (input
    vin, then each stage's residue, against +-vr/4), then the flash (stage 6's residue, against
    -vr/2, 0, +vr/2)."""
    res = ideal_residues(vin, vr)
    ins = [vin] + res[:5]
    out = [min(abs(x - vr / 4), abs(x + vr / 4)) for x in ins]
    out.append(min(abs(res[5] - th) for th in (-vr / 2, 0.0, vr / 2)))
    return out


def stage_nodes():
    """Output node pair of stage 1..6: odd stage k at OTA_o's output of its pair, even at the
    pair output (at half rate the pair output carries phase 3 through br)."""
    nodes = []
    for k in (1, 2, 3):
        nodes.append((f"v(xadc.xp{k}.eop)", f"v(xadc.xp{k}.eon)", f"v(p{k}_a_o)"))
        nodes.append((f"v(xadc.r{k}p)", f"v(xadc.r{k}n)", f"v(p{k}_a_e)"))
    return nodes


SAVE = (["v(valid)"] + [f"v(dout{i})" for i in range(8)]
        + [n for trio in stage_nodes() for n in trio]
        + ["v(vdda)", "v(vddd)", "i(vdda)", "i(vddd)"])


def times(pon, hold, wake, half):
    """Switch time and stop time of each run (the logic's valid delays: rtl/ossrac_ctrl.sv)."""
    t_sw_full = (convert_seg.conversions_before_valid("full", pon, hold) + 2 + NS) * T_FULL
    stop_full = t_sw_full + (1 + 2 + half + 1 + NS + 1) * T_HALF
    t_sw_half = T_FULL + (convert_seg.conversions_before_valid("half", pon, hold) + 2 + NS) * T_HALF
    stop_half = t_sw_half + (1 + 3 + wake + 1 + NS + 1) * T_FULL
    return {"full": (t_sw_full, stop_full), "half": (t_sw_half, stop_half)}


def run_deck(name, t_sw, stop, header, netlist):
    """Deck of one run: the mode input and the bench's master clock change at t_sw (the clock's
    switch falls where both clocks are low; the new clock's first rise follows half a period
    later)."""
    fast0 = "pulse(0 {vddd} 3.125n 200p 200p 2.925n 6.25n)"
    slow0 = "pulse(0 {vddd} 6.25n 200p 200p 6.05n 12.5n)"
    fast1 = f"pulse(0 {{vddd}} {t_sw + 3.125e-9} 200p 200p 2.925n 6.25n)"
    slow1 = f"pulse(0 {{vddd}} {t_sw + 6.25e-9} 200p 200p 6.05n 12.5n)"
    first, then, c1, c2 = ("0", "{vddd}", fast0, slow1) if name == "full" else ("{vddd}", "0", slow0, fast1)
    body = f"""vinp vinp_src 0 {0.6 + VIN / 2}
vinn vinn_src 0 {0.6 - VIN / 2}
vmode mode 0 pwl(0 {first} {t_sw} {first} {t_sw + 0.2e-9} {then})
vc1 c1 0 {c1}
vc2 c2 0 {c2}
bclk clks 0 v = time < {t_sw} ? v(c1) : v(c2)"""
    return adc_run.deck(f"power and mode changes, run {name}", header, netlist, 6.25e-9, body, stop,
                        SAVE, "power.dat")


def amplify_ends(t, cols, vdd, t_from, t_to):
    """For each stage, the falls of its amplify line between t_from and t_to."""
    out = []
    for _, _, line in stage_nodes():
        falls = edges(t, cols[line], vdd / 2, rising=False)
        out.append(falls[(falls > t_from) & (falls <= t_to)])
    return out


def stage_outputs(t, cols, falls):
    """For each stage, the output CM and the differential output 0.2 ns before each amplify end."""
    cms, diffs = [], []
    for (p, n, _), f in zip(stage_nodes(), falls):
        vp = values_before(t, cols[p], f, 0.2e-9)
        vn = values_before(t, cols[n], f, 0.2e-9)
        cms.append(0.5 * (vp + vn))
        diffs.append(vp - vn)
    return cms, diffs


def read_stretch(t, cols, vdd, t_from, t_to, period, label):
    """Valid codes from valid's first rise after t_from up to t_to, and that rise."""
    sel = (t >= t_from) & (t <= t_to)
    ts = t[sel]
    valid = cols["v(valid)"][sel]
    rise = edges(ts, valid, vdd / 2, rising=True)
    if rise.size == 0:
        raise SystemExit(f"power: valid never rises in {label}")
    count = int((t_to - rise[0]) / period - 0.5)
    if count < 2:
        raise SystemExit(f"power: fewer than 2 valid codes in {label}")
    codes = read_codes(ts, valid, [cols[f"v(dout{i})"][sel] for i in range(8)], period, count, vdd)
    print(f"{label}: valid from {rise[0] * 1e6:.3f} us, codes {' '.join(str(c) for c in codes)}")
    return codes, rise[0]


def margin_to_next(x, stage, vr=VR):
    """Distance of stage `stage`'s residue x from the next comparator's nearest threshold (stage
    k + 1's +-vr/4, or the flash's -vr/2, 0, +vr/2 after stage 6)."""
    ths = (-vr / 4, vr / 4) if stage < 6 else (-vr / 2, 0.0, vr / 2)
    return min(abs(x - th) for th in ths)


def main():
    margins = threshold_margins(VIN)
    if min(margins) < MARGIN:
        raise SystemExit(f"power: the input {VIN} V lies {1000 * min(margins):.1f} mV from a threshold")
    out, header, netlist, vdd = adc_run.env_paths()
    pon, hold, wake, half = (convert_seg.rtl_param(n)
                             for n in ("PON_CONV", "PON_HOLD", "WAKE_CONV", "HALF_CONV"))
    plan = times(pon, hold, wake, half)
    folders = {}
    for name, (t_sw, stop) in plan.items():
        folders[name] = os.path.join(out, name)
        adc_run.prepare(folders[name], run_deck(name, t_sw, stop, header, netlist))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = adc_run.run_all(list(folders.values()), "power.dat")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    both = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print("ngspice CPU seconds: " + " ".join(f"{n} {s:.0f}" for n, s in zip(folders, cpu))
          + f", both runs {both:.0f} (PON_CONV {pon}, PON_HOLD {hold}, WAKE_CONV {wake}, HALF_CONV {half})")
    print(f"input {1000 * VIN:.3f} mV; ideal residues (mV): "
          + " ".join(f"{1000 * x:.2f}" for x in ideal_residues(VIN))
          + "; comparator margins (mV): " + " ".join(f"{1000 * m:.2f}" for m in margins))
    pon_codes, after_codes, power = {}, {}, {}
    worst_dev = 0.0
    for name, (t_sw, stop) in plan.items():
        t, cols = adc_run.load(os.path.join(folders[name], "power.dat"), SAVE)
        first_period, then_period = (T_FULL, T_HALF) if name == "full" else (T_HALF, T_FULL)
        pon_codes[name], v1 = read_stretch(t, cols, vdd, 0.0, t_sw, first_period, f"{name}, power-on")
        after_codes[name], v2 = read_stretch(t, cols, vdd, t_sw, stop, then_period, f"{name}, after the change")
        for (a, b, v_rise, period) in ((0.0, t_sw, v1, first_period), (t_sw, stop, v2, then_period)):
            falls = amplify_ends(t, cols, vdd, a, b)
            if any(f.size == 0 for f in falls):
                raise SystemExit(f"power: a stage has no amplify phase in {name} {a * 1e6:.2f}-{b * 1e6:.2f} us")
            cms, diffs = stage_outputs(t, cols, falls)
            for s, cm in enumerate(cms):
                print(f"{name} {a * 1e6:.2f}-{b * 1e6:.2f} us stage {s + 1} CM (mV): "
                      + " ".join(f"{1000 * c:.1f}" for c in cm))
            print(f"{name} {a * 1e6:.2f}-{b * 1e6:.2f} us last residues (mV), margin to the next "
                  "comparator: " + ", ".join(f"stage {s + 1} {1000 * d[-1]:.1f} ({1000 * margin_to_next(d[-1], s + 1):.1f})"
                                             for s, d in enumerate(diffs)))
            # the conversions with valid high: amplify ends after valid's rise, less the latency
            # (the codes valid now were amplified up to 4 conversions earlier)
            for cm, f in zip(cms, falls):
                used = cm[f >= v_rise - 4 * period]
                if used.size:
                    worst_dev = max(worst_dev, float(np.max(np.abs(used - cm[-1]))) * 1000)
        # each mode's power in the run that powers on in it, over its last NS conversions before
        # the change, after valid rose
        if t_sw - NS * first_period < v1:
            raise SystemExit(f"power: run {name}'s power window starts before valid rose")
        pw = -(cols["i(vdda)"] * cols["v(vdda)"] + cols["i(vddd)"] * cols["v(vddd)"]) * 1000
        power[name] = window_average(t, pw, t_sw - NS * first_period, t_sw)
    steady = {name: int(c[-1]) for name, c in pon_codes.items()}
    # run full changes to half rate, run half to full rate
    new_mode = {"full": "half", "half": "full"}
    pon_wrong = sum(int(np.sum(c != c[-1])) for c in pon_codes.values())
    change_wrong = sum(int(np.sum(after_codes[n] != steady[new_mode[n]])) for n in plan)
    for name in plan:
        print(f"{name}: steady code {steady[name]}; power-on {int(np.sum(pon_codes[name] != steady[name]))} "
              f"codes off; after the change to {new_mode[name]} rate "
              f"{int(np.sum(after_codes[name] != steady[new_mode[name]]))} off "
              f"(largest {int(np.max(np.abs(after_codes[name] - steady[new_mode[name]])))} LSB)")
    print(f"p_full_mw = {power['full']:.4f}")
    print(f"p_half_mw = {power['half']:.4f}")
    print(f"p_ratio = {power['half'] / power['full']:.4f}")
    print(f"pon_wrong_codes = {pon_wrong}")
    print(f"change_wrong_codes = {change_wrong}")
    print(f"cm_valid_dev_mv = {worst_dev:.2f}")


if __name__ == "__main__":
    main()
