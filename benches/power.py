"""Command bench power: supply power in both modes, and the converter's codes from power-on and
across mode changes (review R6, R12), the whole converter on transistors with its logic.

Two runs side by side (benches/adc_run.py), each from power-on (every node at 0 V, supplies up),
with a DC input of +0.12375 V differential (CM 0.6 V, through 1 kOhm a side): the middle of code
177, 0.5 LSB from either edge. Stage 1's residue (-0.225 VR) lies 8 mV from stage 2's -VR/4
threshold, so stage 2 may take D = 0 or -1 from one conversion to the next (within the
redundancy; docs/failures/valid_cm_settling.md).
  full: reset at full rate (160 MHz master clock) for the power-on fill, valid's delay and
        NS steady conversions; then the mode input asks for half rate and the bench's clock
        drops to 80 MHz; NS more valid conversions at half rate.
  half: the mode input at half rate from reset (80 MHz clock); after NS steady conversions it
        asks for full rate (160 MHz) and the even OTAs wake; NS more valid conversions.
Figures:
  p_full_mw, p_half_mw, p_ratio: vdd I(vdda) + vddd I(vddd), averaged over the last NS
    conversions at each rate of the run `full` (the references' and the clock's sources are the
    bench's and are not counted).
  pon_wrong_codes: valid codes after power-on (both runs) that differ from the steady code of
    that run and mode (the last code before the change); change_wrong_codes: likewise for the
    valid codes after each mode change, against the last code of the run. A converter whose
    bias or CMFB still settles when valid rises shows here (R6, R12).
  cm_valid_dev_mv: the largest difference, over every conversion with valid high, between a
    stage's output CM at the end of its amplify phase and that stage's CM at the last
    conversion of the same mode and run (so: how far from settled each CM still was).
The log lists every conversion's six stage CMs and valid, from which PON_CONV, PON_HOLD,
WAKE_CONV and HALF_CONV of the logic are set.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adc_run  # noqa: E402
import convert_seg  # noqa: E402

sys.path.insert(0, adc_run.ROOT)
from meas.codes import read_codes  # noqa: E402
from meas.waves import edges, values_before, window_average  # noqa: E402

VIN = 0.12375          # differential DC input, V
NS = 8                 # steady conversions at each rate
T_FULL, T_HALF = 100e-9, 200e-9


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


def conversion_cms(t, cols, vdd, t_from, t_to):
    """For each stage, the output CMs at the ends of its amplify phases between t_from and t_to
    (0.2 ns before the amplify line falls)."""
    out = []
    for p, n, line in stage_nodes():
        falls = edges(t, cols[line], vdd / 2, rising=False)
        falls = falls[(falls > t_from) & (falls <= t_to)]
        out.append(0.5 * (values_before(t, cols[p], falls, 0.2e-9) + values_before(t, cols[n], falls, 0.2e-9)))
    return out


def check_codes(t, cols, vdd, t_from, t_to, period, label):
    """Valid codes from valid's first rise after t_from up to t_to: the number that differ from
    the last of them, the largest difference, and the codes."""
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
    wrong = int(np.sum(codes != codes[-1]))
    print(f"{label}: valid from {rise[0] * 1e6:.3f} us, codes {' '.join(str(c) for c in codes)}")
    return wrong, int(np.max(np.abs(codes - codes[-1]))), rise[0]


def main():
    out, header, netlist, vdd = adc_run.env_paths()
    pon, hold, wake, half = (convert_seg.rtl_param(n)
                             for n in ("PON_CONV", "PON_HOLD", "WAKE_CONV", "HALF_CONV"))
    plan = times(pon, hold, wake, half)
    folders = {}
    for name, (t_sw, stop) in plan.items():
        folders[name] = os.path.join(out, name)
        adc_run.prepare(folders[name], run_deck(name, t_sw, stop, header, netlist))
    cpu = adc_run.run_all(list(folders.values()), "power.dat")
    print(f"ngspice CPU seconds: {' '.join(f'{s:.0f}' for s in cpu)} "
          f"(PON_CONV {pon}, PON_HOLD {hold}, WAKE_CONV {wake}, HALF_CONV {half})")
    pon_wrong = change_wrong = 0
    worst_dev = 0.0
    for name, (t_sw, stop) in plan.items():
        t, cols = adc_run.load(os.path.join(folders[name], "power.dat"), SAVE)
        first_period, then_period = (T_FULL, T_HALF) if name == "full" else (T_HALF, T_FULL)
        w1, e1, v1 = check_codes(t, cols, vdd, 0.0, t_sw, first_period, f"{name}, power-on")
        w2, e2, v2 = check_codes(t, cols, vdd, t_sw, stop, then_period, f"{name}, after the change")
        print(f"{name}: power-on {w1} codes off (largest {e1} LSB), after the change {w2} off (largest {e2} LSB)")
        pon_wrong += w1
        change_wrong += w2
        for (a, b, v_rise) in ((0.0, t_sw, v1), (t_sw, stop, v2)):
            cms = conversion_cms(t, cols, vdd, a, b)
            for s, cm in enumerate(cms):
                print(f"{name} {a * 1e6:.2f}-{b * 1e6:.2f} us stage {s + 1} CM (mV): "
                      + " ".join(f"{1000 * c:.1f}" for c in cm))
                if cm.size == 0:
                    raise SystemExit(f"power: stage {s + 1} has no amplify phase in {name}")
            # the conversions with valid high: amplify ends after valid's rise, less the latency
            # (the codes valid now were amplified up to 4 conversions earlier)
            period = T_FULL if (name == "full") == (a == 0.0) else T_HALF
            for s, cm in enumerate(cms):
                falls = edges(t, cols[stage_nodes()[s][2]], vdd / 2, rising=False)
                falls = falls[(falls > a) & (falls <= b)]
                used = cm[falls >= v_rise - 4 * period]
                if used.size:
                    worst_dev = max(worst_dev, float(np.max(np.abs(used - cm[-1]))) * 1000)
        if name == "full":
            pw = -(cols["i(vdda)"] * cols["v(vdda)"] + cols["i(vddd)"] * cols["v(vddd)"]) * 1000
            p_full = window_average(t, pw, t_sw - NS * T_FULL, t_sw)
            p_half = window_average(t, pw, stop - T_HALF / 2 - NS * T_HALF, stop - T_HALF / 2)
    print(f"p_full_mw = {p_full:.4f}")
    print(f"p_half_mw = {p_half:.4f}")
    print(f"p_ratio = {p_half / p_full:.4f}")
    print(f"pon_wrong_codes = {pon_wrong}")
    print(f"change_wrong_codes = {change_wrong}")
    print(f"cm_valid_dev_mv = {worst_dev:.2f}")


if __name__ == "__main__":
    main()
