"""pair_core, drawn: the first odd/even stage pair of OSSRAC (ip/pair_core.sp) on SG13G2.

Run from the project's root:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pair_core.py \
        -rd gds=build/layout/pair_core.gds -rd png=docs/pair_core_layout.png

Devices come from the kit's PCells (SG13_dev: nmos, pmos, cmim, rppd, rhigh); their sizes are read from the
netlists in ip/ when the script runs (pair_core.sp, ota_tel.sp, cmfb_sc.sp, bootsw.sp, bootsw2.sp,
tgate.sp), so the drawing follows the current sizes; the topology and the placement are written here.

Wiring scheme, everywhere: Metal1 inside devices (source/drain strips, gate straps); Metal2 vertical
stubs from a pin to its net's track; Metal3 horizontal tracks in channels, one track a net; Metal4
vertical runs between channels; Metal5 the capacitors' bottom plates; TopMetal1 their top plates.

Floorplan: one Metal3 channel across the block, one track a net of the top cell (nets with two ends
or more, and every port, labelled on its track). Above it: the odd array, its top-plate switches
(sa_o, x_o; OTA_o's input hold at both ends), OTA_o, the x_e/sa_e switches, OTA_e and the even
array, mirrored about the axis between the OTAs; the arrays' summing-node buses face the OTAs;
the vcmi decaps beyond the even array. Below it: the switch row (sampling, DAC, amplify, reset,
phase 3, br, and xvbh in br's well), both CMFBs near their OTAs. The room for the quarter-rate
switch pair is kept above the odd top-plate switches, between the odd array and OTA_o.
Each block's ports reach their tracks by straight Metal4 runs; the summing-node tracks lie at the
channel's top between vssa shield tracks, and their runs keep QUIET_SPACE from others. Every block is a cell drawn here; LVS sees the flattened cell.
"""
import os
import re
import sys

import pya

HERE = os.path.dirname(os.path.abspath(globals().get("__file__", "layout/pair_core.py")))
sys.path.insert(0, HERE)
from draw import Canvas, Channel, Mos, nwell, ntap, ptap  # noqa: E402

ROOT = os.path.dirname(HERE)


# ---------------------------------------------------------------------------------------------
# sizes from the netlists

def _value(text, params):
    """A SPICE value: 19.2u, 7.0e-6, or {w} / {w*0.29u} with the instance's parameters."""
    text = text.strip()
    if text.startswith("{"):
        expr = text.strip("{}")
        for name, v in params.items():
            expr = re.sub(rf"\b{name}\b", repr(v), expr)
        expr = re.sub(r"(\d(?:\.\d*)?)([munpf])\b", lambda m: f"({m.group(1)}*{_SCALE[m.group(2)]})", expr)
        return float(eval(expr, {"__builtins__": {}}))
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    return float(m.group(1)) * _SCALE.get(m.group(2)[:1].lower(), 1.0)


_SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def read_netlists(folder):
    """{subckt: {"ports": [...], "params": {...}, "devices": {name: (nodes, model, params)}}}"""
    found = {}
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".sp"):
            continue
        lines = []
        for raw in open(os.path.join(folder, name)):
            raw = raw.split(";")[0].rstrip()
            if not raw or raw.lstrip().startswith("*"):
                continue
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                pos = [w for w in words[2:] if "=" not in w]
                defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                current = found.setdefault(words[1], {"ports": pos, "params": defaults, "devices": {}})
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].lower() in "xcmr":
                nodes = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                current["devices"][words[0].lower()] = (nodes[:-1], nodes[-1], params)
    return found


# the netlists' folder: ip/, or another given by -rd ip=FOLDER (a fixed copy while ip/ is edited)
NET = read_netlists(globals().get("ip", os.path.join(ROOT, "ip")))


def size(cell, device, key, inst=None):
    """A device's parameter in um (w, l) or as a number (ng), with a subcircuit's parameters."""
    nodes, model, params = NET[cell]["devices"][device]
    scope = {k: _value(v, {}) for k, v in NET[cell]["params"].items()}
    scope.update(inst or {})
    if key == "ng":
        return int(_value(params.get("ng", "1"), scope))
    return round(_value(params[key], scope) * 1e6, 3)


def inst_params(cell, device):
    """The parameters an instance passes to its subcircuit, as numbers (SI)."""
    return {k: _value(v, {}) for k, v in NET[cell]["devices"][device][2].items()}


# ---------------------------------------------------------------------------------------------
# capacitor unit

MIM = 7.0          # unit plate, um (the arrays' and bootsw2's cap_cmim w = l = 7.0 um)
PLATE = MIM + 1.2  # its Metal5 bottom plate (MIM.c: 0.6 beyond the MIM)


def unit(cv, w=MIM, l=None):
    """A MIM cap, w wide (x) and l long (y, default w)."""
    return cv.pcell("cmim", w=f"{w:g}u", l=f"{(w if l is None else l):g}u")


def top_down(cv, cx, y_mim, w=MIM):
    """The top plate of a cap whose MIM starts at y_mim, taken down below it: a TopMetal1 stub from
    the plate's centre line across the MIM's lower edge to a TopVia1 on a Metal5 island, and a Via4
    there. Returns the y of the Metal4 pad (the island's centre)."""
    y_plate = y_mim - 0.6
    vy = y_plate - 0.24 - 0.31
    cv.rect("TM1", cx - 0.82, vy - 0.63, cx + 0.82, y_mim + w / 2)
    cv.rect("TV1", cx - 0.21, vy - 0.21, cx + 0.21, vy + 0.21)
    cv.rect("M5", cx - 0.31, vy - 0.31, cx + 0.31, vy + 0.31)
    cv.via(4, cx, vy)
    return vy


# ---------------------------------------------------------------------------------------------
# poly resistors (rppd, rhigh)

RES_SEG = 10.0     # longest resistor segment drawn, um (the OTA stays as tall as the arrays)
RES_PITCH = 1.4    # segment pitch (SegmentSpacing): 0.9 um of SalBlock and 0.5 um between


def res_segments(l, seg_max=RES_SEG):
    """Segments of a resistor of length l um: an even number (both ends at the bottom), each at
    most seg_max long; the kit's PCell joins them in series by Metal1 (SegmentConnection Serial).
    LVS adds series lengths (netgen's setup: series {l add}), so n segments of l/n match one."""
    n = 2
    while l / n > seg_max + 1e-9:
        n += 2
    return n


def resistor(cv, model, w, l, x, y, seg_max=RES_SEG):
    """A poly resistor from the kit's PCell (model rppd or rhigh, w and l in um), its segments
    vertical, the lower left of the first segment's body at (x, y). Returns the two terminals'
    (x, y): the Metal1 heads at the bottom of the first and the last segment, and the width."""
    n = res_segments(l, seg_max)
    seg = round(l / n, 3)
    cell = cv.pcell(model, w=f"{w:g}u", l=f"{seg:g}u", b="0", NumberOfSegments=str(n),
                    SegmentConnection="Serial", SegmentSpacing=f"{RES_PITCH:g}u")
    t = cv.place(cell, x, y)
    heads = sorted((b for b in cv.region(cell, "M1", t) if b.top < y), key=lambda b: b.left)
    ends = [((heads[0].left + heads[0].right) / 2, (heads[0].bottom + heads[0].top) / 2),
            ((heads[-1].left + heads[-1].right) / 2, (heads[-1].bottom + heads[-1].top) / 2)]
    return ends, (n - 1) * RES_PITCH + w, seg


# ---------------------------------------------------------------------------------------------
# bootstrapped switches (ip/bootsw.sp, ip/bootsw2.sp)

BOOT_PITCH = 9.8   # one cap unit wide and the NMOS row's seven devices; bootsw2 is two
# bootsw's one boost cap is a unit's width (the pitch) and as long as its netlist says (12 um:
# docs/failures/bootstrap_boost_bcs.md); bootsw2's two are 7 x 7 um units side by side


def nmos_strips(cv, m, nets, channel):
    """An NMOS's source/drain strips: vssa down on Metal2 to the substrate tie at y = 0.5, every
    other net up to its track in `channel`; a strip of net None stays (the caller joins it)."""
    for k, net in enumerate(nets):
        xk = m.strip_x(k)
        if net is None:
            continue
        if net == "vssa":
            cv.via(1, xk, m.sd_y())
            cv.run(2, "vssa", xk, 0.5, m.sd_y())
            cv.via(1, xk, 0.5)
        else:
            channel.drop(net, xk, m.sd_y(), cut1=True)


def bootsw_cell(ly, kind, w):
    """One bootstrapped switch cell, bootsw (one switch, one boost cap) or bootsw2 (two switches on
    one bootstrap, two cap units), switch width w um; the boost cap's size from the netlist (bootsw:
    MIM wide, any length; bootsw2: two square units). Origin at the lower left; rows from the
    bottom: substrate tie (vssa), NMOS source/drain channel, NMOS row (gates up), gate channel,
    PMOS row in the floating well ct (gates down), well tie, PMOS source/drain channel, the boost
    cap(s) (top plate ct, bottom plate cb).
    Port tracks (Metal3, the cell's full width): a, b (b1, b2), cb... see PORTS_Y in the returned
    dict; vssa is the tie's Metal1, reached by a stack."""
    two = kind == "bootsw2"
    drawn = {"xmsw1", "xmsw2", "xcb1", "xcb2"} if two else {"xmsw", "xcb"}
    drawn |= {"xm1", "xmcp", "xmon", "xmgu", "xmgd", "xmgk", "xmb", "xmo1", "xmo2"}
    if set(NET[kind]["devices"]) != drawn:
        raise RuntimeError(f"{kind} in ip/ has devices {sorted(set(NET[kind]['devices']) ^ drawn)} "
                           "that bootsw_cell does not draw (or no longer has): draw them first")
    name = f"{kind}_w{w:g}".replace(".", "p")
    cv = Canvas(ly, name)
    width = BOOT_PITCH * (2 if two else 1)
    sub = "bootsw2" if two else "bootsw"
    inst = {"w": w * 1e-6}

    def dev(d, kind_, x, y, gate):
        return Mos(cv, kind_, size(sub, d, "w", inst), size(sub, d, "l", inst),
                   max(1, size(sub, d, "ng", inst)), x, y, gate=gate)

    # substrate tie: the vssa rail
    ptap(cv, 0.3, 0.2, width - 0.3, 0.8)
    # NMOS source/drain channel, top track first (nearest the row)
    sw_nets = ["b1", "b2"] if two else ["b"]
    nsd = Channel(cv, 4.4, -1, ["a", *sw_nets, "cb", "gp", "g", "gx", "vdda"],
                  span={n: (0.3, width - 0.3) for n in ["a", *sw_nets]})
    y_n = nsd.y["a"] + 0.6
    # NMOS row: switch(es) first, then xmb, xmgd, xm1, xmo2, xmo1, xmgk (0.25 um apart: Activ
    # space 0.21, and neighbour strips 0.55 um apart for their Metal2 stubs)
    x = 1.3
    devices = {}
    order = (["xmsw1", "xmsw2"] if two else ["xmsw"]) + ["xmb", "xmgd", "xm1", "xmo2", "xmo1", "xmgk"]
    for d in order:
        wd = size(sub, d, "w", inst)
        ng = 2 if d.startswith("xmsw") and wd >= 3.0 else 1
        m = Mos(cv, "nmos", wd, size(sub, d, "l", inst), ng, x, y_n, gate="top")
        devices[d] = m
        x = m.x1 + 0.25
    # strip nets: S first. The netlist's source and drain are interchangeable for LVS.
    strips = {"xmb": ["a", "cb"], "xmgd": ["cb", "gp"], "xm1": ["cb", "vssa"],
              "xmo2": ["vssa", "gx"], "xmo1": ["gx", "g"], "xmgk": ["gp", "vdda"]}
    for i, d in enumerate(order[:len(sw_nets)]):
        n = devices[d].ng
        strips[d] = [("a" if k % 2 == 0 else sw_nets[i]) for k in range(n + 1)]
    for d, nets in strips.items():
        m = devices[d]
        nmos_strips(cv, m, nets, nsd)
    # gate channel above the NMOS row
    gch = Channel(cv, devices["xmsw" if not two else "xmsw1"].gate_y + 0.55, 1,
                  ["g", "en", "enb", "vdda", "gp"],
                  span={n: (0.3, width - 0.3) for n in ["en", "enb", "vdda"]})
    ngates = {"xmb": "g", "xmgd": "en", "xm1": "enb", "xmo2": "enb", "xmo1": "vdda", "xmgk": "enb"}
    for d in order[:len(sw_nets)]:
        ngates[d] = "g"
    for d, net in ngates.items():
        m = devices[d]
        gch.drop(net, m.gate_x, m.gate_y, cut1=True)
    # PMOS row in the well ct, gates down: xmgu, xmon, xmcp, each gate halfway between two NMOS
    # gates (after the switches), so that the gate stubs of the two rows do not meet
    y_p = gch.edge + 0.55 + 0.34 + 0.16
    gx_n = [devices[d].gate_x for d in order]
    k0 = len(sw_nets) - 1
    pdev = {}
    for i, d in enumerate(["xmgu", "xmon", "xmcp"]):
        xg = (gx_n[k0 + i] + gx_n[k0 + i + 1]) / 2
        pdev[d] = Mos(cv, "pmos", size(sub, d, "w", inst), size(sub, d, "l", inst), 1,
                      xg - 0.405, y_p, gate="bottom")
    x = pdev["xmcp"].x1 + 0.6
    p_top = max(m.y1 for m in pdev.values())
    p_bot = min(m.y0 for m in pdev.values())
    cv.rect("pSD", pdev["xmgu"].x0 - 0.18, p_bot - 0.3, pdev["xmcp"].x1 + 0.18, p_top + 0.3)
    for d, net in {"xmgu": "g", "xmon": "gp", "xmcp": "g"}.items():
        m = pdev[d]
        gch.drop(net, m.gate_x, m.gate_y, cut1=True)
    # well tie (ct) above the PMOS row, inside the well
    tap_y = p_top + 0.45
    x_w0 = pdev["xmgu"].x0 - 0.2
    ntap(cv, x_w0, tap_y, x + 0.6, tap_y + 0.5)
    nwell(cv, x_w0 - 0.31, p_bot - 0.31 - 0.5, x + 0.6 + 0.31, tap_y + 0.5 + 0.31)
    # PMOS source/drain channel, above the tie; its top track is ct, at the cap stack
    psd = Channel(cv, tap_y + 0.5 + 0.6, 1, ["gp", "g", "vdda", "ct"],
                  span={"vdda": (0.3, width - 0.3)})
    pstrips = {"xmgu": ["gp", "ct"], "xmon": ["ct", "g"], "xmcp": ["ct", "vdda"]}
    for d, nets in pstrips.items():
        m = pdev[d]
        for k, net in enumerate(nets):
            psd.drop(net, m.strip_x(k), m.sd_y(), cut1=True)
    # the well tie to ct
    psd.drop("ct", x + 0.3 - 0.0, tap_y + 0.25, cut1=True)
    # jumpers between channels (Metal2), at the cell's left edge: g and gp through all three
    # channels; at its right edge vdda through all three (xmgk's source, xmo1's gate, xmcp's source)
    for net, xj in (("g", 0.45), ("gp", 0.95)):
        nsd.drop(net, xj)
        gch.drop(net, xj)
        psd.drop(net, xj)
        cv.run(2, net, xj, nsd.y[net], psd.y[net])
    xv = width - 0.45
    nsd.drop("vdda", xv)
    gch.drop("vdda", xv)
    psd.drop("vdda", xv)
    cv.run(2, "vdda", xv, nsd.y["vdda"], psd.y["vdda"])
    # boost cap(s): MIM starts 0.55 + 0.31 + 0.24 + 0.6 above the ct track
    y_mim = psd.y["ct"] + 0.55 + 0.6
    caps = [0.6] + ([BOOT_PITCH + 0.6] if two else [])
    cw, cl = (size(sub, d, k) for d in ["xcb1" if two else "xcb"] for k in ("w", "l"))
    if any(size(sub, d, k) != v for d in (["xcb1", "xcb2"] if two else ["xcb"])
           for k, v in (("w", MIM), ("l", MIM if two else cl))):
        raise RuntimeError(f"{kind}: its boost cap is not what bootsw_cell draws ({MIM:g} um wide, "
                           "bootsw2's two units square)")
    cap = unit(cv, cw, cl)
    for xc in caps:
        cv.place(cap, xc, y_mim)
    if two:  # one bottom plate and one top plate for both units
        cv.rect("M5", caps[0] + 7.6, y_mim - 0.6, caps[1] - 0.6, y_mim + 7.6)
        cv.rect("TM1", caps[0] + 6.65, y_mim + 2.2, caps[1] + 0.35, y_mim + 4.8)
    # ct: the top plate down to the ct track
    xct = caps[0] + 2.0
    vy = top_down(cv, xct, y_mim, cl)
    cv.rect("M4", xct - 0.2, vy - 0.2, xct + 0.2, vy + 0.2)
    psd.top("ct", xct)
    # cb: the bottom plate down to its track in the NMOS channel, on Metal4
    xcb = caps[0] + 5.2
    cv.via(4, xcb, y_mim + 1.0, 1, 2)
    cv.vwire(4, xcb, nsd.y["cb"], y_mim + 1.0, 0.29)
    nsd.top("cb", xcb)
    for ch in (nsd, gch, psd):
        ch.finish()
    cv.clashes()
    return {"cell": cv.cell, "width": width, "height": y_mim + cl + 0.6, "nsd": nsd, "gch": gch, "psd": psd,
            "ports": {"a": nsd.y["a"], **{n: nsd.y[n] for n in sw_nets}, "en": gch.y["en"],
                      "enb": gch.y["enb"], "vdda": gch.y["vdda"], "vssa": 0.5},
            "busy_m4": [xct, xcb]}


# ---------------------------------------------------------------------------------------------
# a stage's capacitor array

# Common centroid, one row per line from the bottom: A = Cs+, B = Cs-, C = Cf+, D = Cf- (ABCD/DCBA).
# Each side's Cs and Cf share their top plate (tp: A and C; tn: B and D), so the top plates form a
# checkerboard; the bottom plates are the four nets bs+, bs-, bf+, bf-.
PATTERN = ["ABCD", "DCBA", "ABCD", "DCBA"]
BOTTOM = {"A": "bsp", "B": "bsn", "C": "bfp", "D": "bfn"}
TOP = {"A": "tp", "C": "tp", "B": "tn", "D": "tn"}
ROW = 11.25        # row pitch: a TopMetal1 strap (1.64 um, 1.64 um from the plates) in every row gap
COL = 8.8          # column pitch elsewhere (Metal5 plates 0.6 um apart)
EXIT = 3.0         # the buses and the bottom-plate lines leave the array this far below it


def array_cell(ly):
    """One stage's 16 units in common centroid (PATTERN) inside a ring of dummy units, all 7.0 x
    7.0 um. Top plates: TopMetal1 stubs to one strap in each row gap (tp in gaps 1 and 3, tn in
    gaps 0, 2, 4), the straps run right to two Metal5 buses (tp, tn) in the gap between the last
    active column and the right dummy column, each strap joined to its own bus by a TopVia1.
    The buses leave the array at the bottom, shielded on the left and between them by vssa Metal5
    lines, on the right by the dummy column and below by a vssa Metal4 sheet (the summing-node wiring is the
    buses). Bottom plates: Via4s to Metal4 lines under each column (left line: the net of the
    units in rows 0 and 2, right line: rows 1 and 3; a vssa line between them), which leave at
    the bottom. Dummies: top plate tied to bottom plate (TopVia1 just outside the MIM) and to vssa.
    Origin: lower left of the lower left dummy's Metal5 plate. Returns the cell and the exits
    {net: [(x, layer)]} at y = -EXIT."""
    cv = Canvas(ly, "cap_array")
    cap = unit(cv)
    x_mim = [0.6 + j * COL for j in range(5)]
    gap_bus = 0.6 + 0.4 + 0.6 + 0.7 + 0.6 + 0.4 + 0.6 + 0.7 + 1.2   # c3 | vssa | tp | vssa | tn | dummy
    x_mim.append(x_mim[4] + MIM + 0.6 + gap_bus + 0.6)
    y_mim = [0.6 + i * ROW for i in range(6)]
    plate_r = x_mim[4] + MIM + 0.6                       # right edge of the last active plates
    x_shield = plate_r + 0.6 + 0.2
    x_bus = {"tp": plate_r + 1.6 + 0.35, "tn": plate_r + 3.9 + 0.35}
    x_mid = plate_r + 2.9 + 0.2                          # the vssa line between the buses
    exits = {}
    y_exit = -EXIT

    def gap_y(k):  # centre of the row gap above row k
        return y_mim[k] + MIM + (ROW - MIM) / 2

    # Metal4 under each column: bottom-plate lines and the vssa line
    for j in range(6):
        cx = x_mim[j] + MIM / 2
        cv.vwire(4, cx, y_exit, y_mim[5] + MIM, 0.6)                  # vssa
        exits.setdefault("vssa", []).append(cx)
        if 1 <= j <= 4:
            c = j - 1
            for side, rows in ((-1, (0, 2)), (1, (1, 3))):
                net = BOTTOM[PATTERN[rows[0]][c]]
                cv.vwire(4, cx + side * 2.5, y_exit, y_mim[4] + MIM, 0.6)
                exits.setdefault(net, []).append(cx + side * 2.5)
    # Metal4 sheet under the buses and their shield (vssa)
    cv.rect("M4", x_shield - 0.5, y_exit, x_bus["tn"] + 0.6, y_mim[5] + MIM)
    exits["vssa"].append(x_shield)
    for i in range(6):
        for j in range(6):
            x, y = x_mim[j], y_mim[i]
            cv.place(cap, x - 0.0, y - 0.0)   # the PCell's origin is its MIM's lower left
            cx, cy = x + MIM / 2, y + MIM / 2
            if i in (0, 5) or j in (0, 5):
                d = (0, -1) if i == 0 else (0, 1) if i == 5 else (-1, 0) if j == 0 else (1, 0)
                vx = cx + d[0] * (MIM / 2 + 0.6 + 0.6 + 0.21)
                vy = cy + d[1] * (MIM / 2 + 0.6 + 0.6 + 0.21)
                ex, ey = vx + d[0] * 0.63, vy + d[1] * 0.63
                cv.rect("TM1", min(cx - 0.82 * (d[0] == 0), ex) if d[0] <= 0 else cx,
                        min(cy - 0.82 * (d[1] == 0), ey) if d[1] <= 0 else cy,
                        max(cx + 0.82 * (d[0] == 0), ex) if d[0] >= 0 else cx,
                        max(cy + 0.82 * (d[1] == 0), ey) if d[1] >= 0 else cy)
                cv.rect("TV1", vx - 0.21, vy - 0.21, vx + 0.21, vy + 0.21)
                cv.rect("M5", min(vx - 0.31, cx - 0.31), min(vy - 0.31, cy - 0.31),
                        max(vx + 0.31, cx + 0.31), max(vy + 0.31, cy + 0.31))
                cv.via(4, cx, cy, 1, 3)                                    # to the vssa line
            else:
                r, c = i - 1, j - 1
                letter = PATTERN[r][c]
                net = TOP[letter]
                up = (r in (0, 2)) if net == "tp" else (r in (1, 3))
                gy = gap_y(i) if up else gap_y(i - 1)
                cv.rect("TM1", cx - 0.82, min(cy, gy), cx + 0.82, max(cy, gy))
                side = -1 if r in (0, 2) else 1
                cv.via(4, cx + side * 2.5, cy, 1, 5)                       # bottom plate
    # straps: tp in gaps above rows 1 and 3, tn above rows 0, 2 and 4
    first = {0: 1, 1: 0, 2: 0, 3: 0, 4: 0}    # leftmost active column that the strap reaches
    for k in range(5):
        net = "tp" if k in (1, 3) else "tn"
        gy = gap_y(k)
        x0 = x_mim[1 + first[k]] + MIM / 2 - 0.82
        cv.rect("TM1", x0, gy - 0.82, x_bus[net] + 0.82, gy + 0.82)
        cv.rect("TV1", x_bus[net] - 0.21, gy - 0.21, x_bus[net] + 0.21, gy + 0.21)
    # Metal5 buses and the vssa shield, down to the exit
    cv.vwire(5, x_bus["tp"], y_exit, gap_y(3) + 0.5, 0.7)
    cv.vwire(5, x_bus["tn"], y_exit, gap_y(4) + 0.5, 0.7)
    for xs in (x_shield, x_mid):
        cv.vwire(5, xs, y_exit, y_mim[5] + MIM + 0.6, 0.4)
        for k in range(0, 6):
            cv.via(4, xs, y_mim[k] + MIM / 2, 1, 3)
    exits["tp"], exits["tn"] = [x_bus["tp"]], [x_bus["tn"]]
    return {"cell": cv.cell, "exits": exits, "width": x_mim[5] + MIM + 0.6,
            "height": y_mim[5] + MIM + 0.6, "x_bus": x_bus, "x_shield": x_shield}


# ---------------------------------------------------------------------------------------------
# rows of switches: a generic two-row cell

def row_cell(ly, name, ndevs, pdevs=(), well="vdda", nets_n=(), nets_mid=(), nets_p=(),
             width=None, span_all=True):
    """A cell of one NMOS row (gates down) and optionally one PMOS row (gates up) above it, in a
    well tied to well. From the bottom: substrate tie (vssa), the NMOS gate channel (nets_n),
    the NMOS row, the source/drain channel shared by both rows (nets_mid), the PMOS row, its gate
    channel (nets_p), the well tie. A device is (name, w, l, ng, x, [strip nets, left to right],
    gate net); a strip net "vssa" goes to the substrate tie; when well is one of nets_mid (PMOS
    with bulk = source), its track is joined to the well tie at the cell's right edge. Every track
    spans the cell's width (span_all)."""
    cv = Canvas(ly, name)
    allx = [d[4] for d in list(ndevs) + list(pdevs)]
    width = width or (max(allx) + 3.0)
    span = (0.3, width - 0.3)

    def spans(nets):
        return {n: span for n in nets} if span_all else {}

    ptap(cv, 0.3, 0.2, width - 0.3, 0.8)
    ngc = Channel(cv, 1.4, 1, nets_n, span=spans(nets_n))
    y_n = ngc.edge + 0.55 + 0.34 + 0.16
    nmos = {}
    for (dname, w, l, ng, x, strips, gate) in ndevs:
        nmos[dname] = Mos(cv, "nmos", w, l, ng, x, y_n, gate="bottom")
    n_top = max(m.y1 for m in nmos.values())
    mid = Channel(cv, n_top + 0.6, 1, nets_mid, span=spans(nets_mid))
    for (dname, w, l, ng, x, strips, gate) in ndevs:
        m = nmos[dname]
        ngc.drop(gate, m.gate_x, m.gate_y, cut1=True)
        nmos_strips(cv, m, strips, mid)
    top = mid.edge
    if pdevs:
        y_p = mid.edge + 0.6
        pm = {}
        for (dname, w, l, ng, x, strips, gate) in pdevs:
            pm[dname] = Mos(cv, "pmos", w, l, ng, x, y_p, gate="top")
        p_top = max(m.y1 for m in pm.values())
        x0 = min(m.x0 for m in pm.values())
        x1 = max(m.x1 for m in pm.values())
        cv.rect("pSD", x0 - 0.18, y_p - 0.3, x1 + 0.18, p_top + 0.3)
        pgc = Channel(cv, max(m.gate_y for m in pm.values()) + 0.55, 1, nets_p, span=spans(nets_p))
        tap_y = pgc.edge + 0.6
        ntap(cv, 0.6, tap_y, width - 0.6, tap_y + 0.5)
        nwell(cv, 0.6 - 0.31, y_p - 0.31 - 0.1, width - 0.6 + 0.31, tap_y + 0.5 + 0.31)
        for (dname, w, l, ng, x, strips, gate) in pdevs:
            m = pm[dname]
            pgc.drop(gate, m.gate_x, m.gate_y, cut1=True)
            for k, net in enumerate(strips):
                xk = m.strip_x(k)
                mid.drop(net, xk, m.sd_y(), cut1=True)
        if well in nets_mid:  # PMOS with bulk = source: the well tie joins the well's track
            xj = width - 0.95
            mid.drop(well, xj)
            cv.run(2, well, xj, mid.y[well], tap_y + 0.25)
            cv.via(1, xj, tap_y + 0.25)
        pgc.finish()
        top = tap_y + 0.5 + 0.31
        ports_p = {n: pgc.y[n] for n in nets_p}
        ports_p[well] = tap_y + 0.25
    else:
        ports_p = {}
    ngc.finish()
    mid.finish()
    cv.clashes()
    ports = {**{n: ngc.y[n] for n in nets_n}, **{n: mid.y[n] for n in nets_mid}, **ports_p, "vssa": 0.5}
    return {"cell": cv.cell, "width": width, "height": top, "ports": ports, "canvas": cv,
            "channels": [ngc, mid] + ([pgc] if pdevs else []), "nmos": nmos,
            "ports_m1": ({well: tap_y + 0.25} if pdevs else {})}


def _ng(w, wf_max):
    """Fingers for a device drawn at most wf_max um a finger (the netlists' devices are compared
    by total width, parallel fingers merged)."""
    n = 1
    while w / n > wf_max + 1e-9:
        n += 1
    return n


def _strips(ng, s, d):
    return [s if k % 2 == 0 else d for k in range(ng + 1)]


def _fw(ng, l):
    """Width of the kit's PCell MOS (its Activ) of ng fingers of length l."""
    return ng * (l + 0.38) + 0.30


def topsw_cell(ly, name, dev_sa_p, dev_sa_n, dev_x_p, dev_x_n, hold=None):
    """A stage's top-plate switches (pair_core: xsa*, xx*): the advanced top-plate sampling switches
    to vcmi (gate sa) and the switches to OTA_o's inputs (gate x); tp goes to sgn, tn to sgp.
    Plain NMOS. Tracks: tp, sgn, vcmi, sgp, tn (vcmi between the two sides).
    hold (odd stage): OTA_o's input hold, (sgn side x_ob device, its rst_o device, sgp side x_ob
    device, its rst_o device), two NMOS in series a side from sgn / sgp to vcmi, gates xb and rst:
    one pair at each end of the row, mirrored about the row's centre, the x_ob device beside the
    x switch (on the summing node's strip side) and the inner node a Metal1 bar between the two
    devices (no track)."""
    P = "pair_core"
    w_sa, l_sa = size(P, dev_sa_p, "w"), size(P, dev_sa_p, "l")
    w_x, l_x = size(P, dev_x_p, "w"), size(P, dev_x_p, "l")
    assert (w_sa, w_x) == (size(P, dev_sa_n, "w"), size(P, dev_x_n, "w"))
    ng_x, ng_sa = _ng(w_x, 2.0), _ng(w_sa, 2.0)
    row = [("xxp", w_x, l_x, ng_x, "sgn", "tp", "x"), ("xsap", w_sa, l_sa, ng_sa, "vcmi", "tp", "sa"),
           ("xsan", w_sa, l_sa, ng_sa, "vcmi", "tn", "sa"), ("xxn", w_x, l_x, ng_x, "sgp", "tn", "x")]
    if hold:
        hnx, hnr, hpx, hpr = hold
        for dx, dr, sg in ((hnx, hnr, "sgon"), (hpx, hpr, "sgop")):
            (a, g, b, _), (c, h, e, _) = (NET[P]["devices"][d][0] for d in (dx, dr))
            assert (a, b) == (sg, c) and e == "vcmi" and (g, h) == ("x_ob", "rst_o"), (dx, dr)
        hw = {d: (size(P, d, "w"), size(P, d, "l")) for d in hold}
        assert hw[hnx] == hw[hpx] and hw[hnr] == hw[hpr], hw
        # (name, w, l, ng, strip nets, gate); None: the inner node
        left = [("hnr",) + hw[hnr] + (1, "vcmi", None, "rst"), ("hnx",) + hw[hnx] + (1, None, "sgn", "xb")]
        right = [("hpx",) + hw[hpx] + (1, "sgp", None, "xb"), ("hpr",) + hw[hpr] + (1, None, "vcmi", "rst")]
        row = left + row + right
    devs, x = [], 1.0
    for i, (dname, w, l, ng, s, d, g) in enumerate(row):
        devs.append((dname, w, l, ng, x, _strips(ng, s, d), g))
        inner = hold and i + 1 < len(row) and None in (d, s) and None in row[i + 1][4:6]
        x += _fw(ng, l) + (0.6 if inner else 0.8)
    # wide enough for the runs of the four summing-node ports 1.5 um clear of the others; with the
    # hold, the same margin (1 um) at both ends
    width = max(x - 0.8 + 1.0, 16.0) if hold else max(x + 0.6, 16.0)
    c = row_cell(ly, name, devs, nets_n=["sa", "x"] + (["xb", "rst"] if hold else []),
                 nets_mid=["tp", "sgn", "vcmi", "sgp", "tn"], width=width)
    if hold:
        cv, m = c["canvas"], c["nmos"]
        for a, b in (("hnr", "hnx"), ("hpx", "hpr")):
            y = (m[a].y0 + m[a].y1) / 2
            cv.rect("M1", m[a].strips[-1][0], y - 0.1, m[b].strips[0][1], y + 0.1)
    return c


def dac_cell(ly, name, stage):
    """A stage's reference switches (pair_core: xd?o_h/l or xd?e_h/l): Cs bottom plates to vrefn by
    NMOS, to vrefp by PMOS in their own well tied to vrefp (bulk = source). Gates: p side sl / shb,
    n side sh / slb (the netlist's sho/shbo/slo/slbo or she/...)."""
    s = stage
    wn, ln = size("pair_core", f"xdp{s}_l", "w"), size("pair_core", f"xdp{s}_l", "l")
    wp, lp = size("pair_core", f"xdp{s}_h", "w"), size("pair_core", f"xdp{s}_h", "l")
    ngn, ngp = _ng(wn, 2.0), _ng(wp, 2.0)
    x1 = 1.0
    x2 = x1 + _fw(max(ngn, ngp), max(ln, lp)) + 1.0
    nd = [("xdpl", wn, ln, ngn, x1, _strips(ngn, "vrefn", "bsp"), "sl"),
          ("xdnl", wn, ln, ngn, x2, _strips(ngn, "bsn", "vrefn"), "sh")]
    pd = [("xdph", wp, lp, ngp, x1, _strips(ngp, "vrefp", "bsp"), "shb"),
          ("xdnh", wp, lp, ngp, x2, _strips(ngp, "bsn", "vrefp"), "slb")]
    return row_cell(ly, name, nd, pd, well="vrefp", nets_n=["sl", "sh"], nets_mid=["bsp", "vrefn", "bsn", "vrefp"],
                    nets_p=["shb", "slb"], width=max(x2 + _fw(max(ngn, ngp), max(ln, lp)) + 1.5, 8.0))


def tgates_cell(ly, name, pairs, wn, wp, gates=("en", "enb"), nets_mid=None, gap=0.8, extra_p=()):
    """Transmission gates side by side (ip/tgate.sp: NMOS a-en-b, PMOS a-enb-b, bulks vssa/vdda),
    NMOS under PMOS at the same x, so that both halves' strips share their nets.
    pairs: [(name, a, b, en, enb)]; extra_p: single PMOS in the same well after them,
    [(name, w, l, a, b, gate)]."""
    ngn = _ng(wn, 2.0)
    ngp = ngn * max(1, round(wp / wn / 1.0 / 1)) if wp / ngn > 2.0 else ngn
    ngp = max(ngn, _ng(wp, 2.0))
    if ngp % 2 != ngn % 2:
        ngp += 1
    nd, pd, x = [], [], 1.0
    for (tname, a, b, en, enb) in pairs:
        nd.append((tname + "n", wn, 0.13, ngn, x, _strips(ngn, a, b), en))
        pd.append((tname + "p", wp, 0.13, ngp, x, _strips(ngp, a, b), enb))
        x += _fw(max(ngn, ngp), 0.13) + gap
    nets_n = sorted({p[3] for p in pairs})
    nets_p = sorted({p[4] for p in pairs})
    if nets_mid is None:
        nets_mid = []
        for p in pairs:
            for n in p[1:3]:
                if n not in nets_mid:
                    nets_mid.append(n)
    for (pname, w, l, a, b, g) in extra_p:
        ng = _ng(w, 2.0)
        pd.append((pname, w, l, ng, x, _strips(ng, a, b), g))
        x += _fw(ng, l) + gap
        nets_mid += [n for n in (a, b) if n not in nets_mid]
        nets_p += [g] if g not in nets_p else []
    return row_cell(ly, name, nd, pd, well="vdda", nets_n=nets_n, nets_mid=nets_mid, nets_p=nets_p,
                    width=x + 0.6)


def cap_to_tracks(cv, x_mim, y_mim, w, top_net, bottom_net, channel, y_stop=None):
    """A cap unit (w x w um) at (x_mim, y_mim) whose plates go down on Metal4 to their tracks in
    channel: the top plate through top_down at the plate's centre line minus 1.2 um, the bottom
    plate by Via4s at the centre line plus 1.2 um."""
    cv.place(unit(cv, w), x_mim, y_mim)
    cx = x_mim + w / 2
    xt, xb = cx - min(1.2, w / 2 - 0.9), cx + min(1.2, w / 2 - 0.4)
    # the top plate's stub is drawn at xt (inside the TopMetal1 plate)
    vy = top_down(cv, xt, y_mim, w)
    cv.run(4, top_net, xt, channel.y[top_net], vy, 0.29)
    channel.top(top_net, xt)
    cv.via(4, xb, y_mim + 0.9, 1, 2)
    cv.run(4, bottom_net, xb, channel.y[bottom_net], y_mim + 0.9, 0.29)
    channel.top(bottom_net, xb)


def cmfb_cell(ly, name):
    """The switched-capacitor CMFB (ip/cmfb_sc.sp): its eight tgates in one row (NMOS under PMOS),
    the sense caps cs1, cs2 and the refresh caps cr1, cr2 in one row above, and beside them, right
    of the tgates, the refresh level's RC (cf1, cf2 to vssa, and rf from vbcm in segments of at most
    10 um, as tall as the caps). Tracks between the NMOS and PMOS rows: outp vcm a1 b1 cmc b2 a2
    vbf outn vbcm; the RC's caps take their vssa plates down to a substrate tie of their own."""
    N = NET["cmfb_sc"]["devices"]
    drawn = {"xcs1", "xcs2", "xcr1", "xcr2", "xr1", "xr2", "xr3", "xr4", "xs1", "xs2", "xs3", "xs4",
             "xrf", "xcf1", "xcf2"}
    if set(N) != drawn:
        raise RuntimeError(f"cmfb_sc in ip/ has devices {sorted(set(N) ^ drawn)} that cmfb_cell does not "
                           "draw (or no longer has): draw them first")
    wn = size("tgate", "xmn", "w", inst_params("cmfb_sc", "xr1"))
    wp = size("tgate", "xmp", "w", inst_params("cmfb_sc", "xr1"))
    for d in ("xr2", "xr3", "xr4", "xs1", "xs2", "xs3", "xs4"):
        assert size("tgate", "xmn", "w", inst_params("cmfb_sc", d)) == wn
    # the tgates' order is drawn here, their nets come from the netlist
    pairs = [(d,) + tuple(N[d][0][:4]) for d in ("xs1", "xr1", "xr2", "xs2", "xs3", "xr3", "xr4", "xs4")]
    for d, top_net, bottom_net in (("xcs1", "outp", "cmc"), ("xcr1", "a1", "b1"), ("xcr2", "a2", "b2"),
                                   ("xcs2", "outn", "cmc")):
        assert N[d][0][:2] == [top_net, bottom_net], (d, N[d][0])
    rc_r, rc_c = N["xrf"][0], (N["xcf1"][0], N["xcf2"][0])
    assert rc_r[2] == "vssa" and rc_c[0][1] == rc_c[1][1] == "vssa" and rc_c[0][0] == rc_c[1][0] == rc_r[1]
    # Track order, as measured (extracted pair, benches/pair_settle.sp): with outp vcm a1 b1 cmc b2
    # a2 vbf outn vbcm, err_full_mv 0.26 / 0.51 / 0.10 (tt, slow_cold, fast_hot), OTA_o's output CM
    # 0.62 V at tt; with a1 outp vcm outn a2 b2 cmc b1 vbf vbcm (vbf off the outputs, but b1-vbf
    # 7.6 fF against b2-vbf 1.5 fF and a2-b2 6.9 fF against a1-b1 0.5 fF) 0.55 / 1.37 / 0.13 and
    # the CM at 0.65 V and still falling: the CMFB's CM depends on its own tracks' couplings
    # (docs/failures/pair_layout_load.md). The first order is kept; vbf beside outn (6.8 fF) is open.
    mid = list(dict.fromkeys(["outp", "vcm", "a1", "b1", "cmc", "b2", "a2", "vbf", "outn", "vbcm"] +
                             [n for p in pairs for n in p[1:3]] + [rc_r[0], rc_r[1]]))
    c = tgates_cell(ly, name, pairs, wn, wp, nets_mid=mid, gap=2.6)
    cv = c["canvas"]
    w_row = c["width"]
    ws = size("cmfb_sc", "xcs1", "w")
    wr = size("cmfb_sc", "xcr1", "w")
    y_mim = c["height"] + 1.0 + 0.6 + 0.6
    # Metal4 runs down to the middle channel: the channel object is not kept by row_cell, so the
    # tracks' heights come from its ports; vssa is the RC's own tie (y 0.5)
    class Tracks:
        def __init__(self):
            self.y = {n: c["ports"][n] for n in mid}
            self.y["vssa"] = 0.5
            self.xs = {}

        def top(self, net, x):
            if net == "vssa":
                cv.stack(1, 4, x, 0.5)
            else:
                cv.via(3, x, self.y[net])
            self.xs.setdefault(net, []).append(x)
    tr = Tracks()
    x = 0.6
    for top_net, bottom_net, w in (("outp", "cmc", ws), ("a1", "b1", wr), ("a2", "b2", wr), ("outn", "cmc", ws)):
        cap_to_tracks(cv, x, y_mim, w, top_net, bottom_net, tr)
        x += w + 1.2 + 0.8
    x = max(x, w_row + 1.0)
    for d in ("xcf1", "xcf2"):
        cap_to_tracks(cv, x, y_mim, size("cmfb_sc", d, "w"), rc_c[0][0], "vssa", tr)
        x += size("cmfb_sc", d, "w") + 2.2
    # rf: heads down to the vbcm and vbf tracks by Metal2
    ends, w_res, seg = resistor(cv, N["xrf"][1], size("cmfb_sc", "xrf", "w"), size("cmfb_sc", "xrf", "l"),
                                x, c["height"] + 1.2, seg_max=10.0)
    for (ex, ey), net in zip(ends, rc_r[:2]):
        cv.via(1, ex, ey)
        cv.run(2, net, ex, ey, tr.y[net])
        cv.via(2, ex, tr.y[net])
        tr.xs.setdefault(net, []).append(ex)
    width = x + w_res + 1.0
    # the tracks the RC joins run on to it; its tie beside the tgates' (0.4 um apart)
    for net in rc_r[:2]:
        cv.hwire(3, 0.3, max(tr.xs[net]) + 0.145, tr.y[net], 0.29)
    ptap(cv, w_row + 0.1, 0.2, width - 0.3, 0.8)
    cv.rect("M1", w_row - 0.5, 0.22, w_row + 0.3, 0.78)   # one Metal1 rail over both ties
    cv.clashes()
    c["height"] = max(y_mim + max(ws, wr) + 0.6, c["height"] + 1.2 + seg + 0.8)
    c["width"] = width
    c["w_tie"] = w_row
    return c


# ---------------------------------------------------------------------------------------------
# a cell of MOS devices drawn from a subcircuit of the netlists (the OTA)

def mos_cell(ly, name, sub, nrow, prow, inst=None, wf_n=4.0, wf_p=6.0, right=(), gap=0.8,
             mid=(), main=(0, 0)):
    """Every MOS of subcircuit sub, NMOS in one row (order nrow, left to right) and PMOS in one row
    above it (order prow); the nets come from the netlist, so a device added there is drawn once
    it is named in nrow or prow (a device in neither is an error). From the bottom: substrate tie
    (vssa), NMOS source/drain channel, NMOS row (gates up), NMOS gate channel, PMOS gate channel,
    PMOS row (gates down), well tie (vdda), PMOS source/drain channel. Gates go one way and strips
    the other, so a gate's stub never runs beside its own strips. Fingers: at least the netlist's
    ng, and at most wf_n / wf_p um wide (LVS merges parallel fingers by total width). A net in two
    channels is joined by a Metal2 jumper at the cell's left edge, or right edge (nets in right),
    or in a gap between the first main[0] NMOS / main[1] PMOS and the rest (nets in mid: the n half
    of a differential pair keeps its jumpers as near as the p half's at the left edge).
    Tracks span their drops and jumpers only, so the summing-node tracks stay short.
    Resistors (rppd, rhigh) and MIM caps of the subcircuit: above the PMOS source/drain channel,
    a channel of their own nets (rch), the resistors in a row over it (segments vertical, both
    heads down to rch by Metal2), the caps in a row over the resistors (their plates down to rch
    on Metal4, cap_to_tracks); a cap plate on vssa reaches the substrate tie by a Metal2 jumper."""
    inst = inst or {}
    devs = NET[sub]["devices"]
    mos = {d: v for d, v in devs.items() if v[1] in ("sg13_lv_nmos", "sg13_lv_pmos")}
    res = {d: v for d, v in devs.items() if v[1] in ("rppd", "rhigh")}
    caps = {d: v for d, v in devs.items() if v[1] == "cap_cmim"}
    other = sorted(d for d in devs if d not in mos and d not in res and d not in caps)
    if other:
        raise RuntimeError(f"{name}: {sub} holds devices that mos_cell does not draw yet: {other}")
    for d, (nodes, model, _) in res.items():
        assert nodes[2] == "vssa", (d, nodes)   # the substrate under the resistor
    missing = set(mos) - set(nrow) - set(prow)
    if missing:
        raise RuntimeError(f"{name}: devices of {sub} not placed: {sorted(missing)}")
    cv = Canvas(ly, name)

    def info(d):
        nodes, model, _ = mos[d]
        dn, g, s, b = nodes
        w, l = size(sub, d, "w", inst), size(sub, d, "l", inst)
        ng = max(size(sub, d, "ng", inst), _ng(w, wf_n if model.endswith("nmos") else wf_p))
        return {"w": w, "l": l, "ng": ng, "strips": _strips(ng, s, dn), "gate": g, "bulk": b}

    ni = {d: info(d) for d in nrow}
    pi = {d: info(d) for d in prow}
    for d, v in ni.items():
        assert v["bulk"] == "vssa", (d, v["bulk"])
    for d, v in pi.items():
        assert v["bulk"] == "vdda", (d, v["bulk"])
    nets_nsd = list(dict.fromkeys(n for v in ni.values() for n in v["strips"] if n != "vssa"))
    nets_gn = list(dict.fromkeys(v["gate"] for v in ni.values()))
    nets_gp = list(dict.fromkeys(v["gate"] for v in pi.values()))
    nets_psd = list(dict.fromkeys(n for v in pi.values() for n in v["strips"]))
    if "vdda" not in nets_psd:
        nets_psd.append("vdda")
    nets_r = list(dict.fromkeys([n for v in res.values() for n in v[0][:2]] +
                                [n for v in caps.values() for n in v[0][:2]]))
    chans = [nets_nsd, nets_gn, nets_gp, nets_psd] + ([nets_r] if nets_r else [])
    multi = [n for n in dict.fromkeys(sum(chans, [])) if sum(n in c for c in chans) > 1]
    left = [n for n in multi if n not in right and n not in mid]
    if "vssa" in nets_r:   # the cap plates' vssa track to the substrate tie
        left.append("vssa")
    rightj = [n for n in multi if n in right]
    midj = [n for n in multi if n in mid]
    x0 = 0.6 + 0.5 * len(left) + 0.4
    # NMOS row width and PMOS row width, then the cell width
    def row_width(row, inf):
        return sum(_fw(inf[d]["ng"], inf[d]["l"]) + gap for d in row) - gap if row else 0.0
    main_w = max(row_width(nrow[:main[0]], ni), row_width(prow[:main[1]], pi))
    x_mid = x0 + main_w + 0.6                    # the first mid jumper
    # mid jumpers 1 um apart: at 0.5 um the output's jumper put 8.5 fF on xn and 7 fF on gcn
    # (extracted, OTA_o)
    x_bias = x_mid + 1.0 * len(midj) + 0.4 if midj else x0 + main_w + gap
    start = {d: (x_bias if i == main[0] and midj else None) for i, d in enumerate(nrow)}
    start.update({d: (x_bias if i == main[1] and midj else None) for i, d in enumerate(prow)})
    bias_w = max(row_width(nrow[main[0]:], ni), row_width(prow[main[1]:], pi))
    res_w = sum((res_segments(size(sub, d, "l", inst)) - 1) * RES_PITCH + size(sub, d, "w", inst) + 1.5
                for d in res)
    cap_w = 2.0 + 9.2 * len(caps) if caps else 0.0
    width = max(x0 + max(row_width(nrow, ni), row_width(prow, pi)), x_bias + bias_w,
                x0 + 0.5 + max(res_w, cap_w)) + 1.4 + 0.5 * len(rightj) + 0.6
    ptap(cv, 0.3, 0.2, width - 0.3, 0.8)
    nsd = Channel(cv, 1.4 + 0.5 * (len(nets_nsd) - 1), -1, nets_nsd)
    wmax_n = max(v["w"] / v["ng"] for v in ni.values())
    y_n = nsd.y[nets_nsd[0]] + 0.6
    nm, x = {}, x0
    for d in nrow:
        v = ni[d]
        x = start.get(d) or x
        nm[d] = Mos(cv, "nmos", v["w"], v["l"], v["ng"], x, y_n + (wmax_n - v["w"] / v["ng"]) / 2, gate="top")
        x = nm[d].x1 + gap
    gy_n = max(m.gate_y for m in nm.values())
    gn = Channel(cv, gy_n + 0.55, 1, nets_gn)
    gp = Channel(cv, gn.edge + 0.5, 1, nets_gp)
    wmax_p = max(v["w"] / v["ng"] for v in pi.values())
    y_p = gp.edge + 0.55 + 0.34 + 0.16
    pm, x = {}, x0
    for d in prow:
        v = pi[d]
        x = start.get(d) or x
        pm[d] = Mos(cv, "pmos", v["w"], v["l"], v["ng"], x, y_p + (wmax_p - v["w"] / v["ng"]) / 2, gate="bottom")
        x = pm[d].x1 + gap
    p_top = max(m.y1 for m in pm.values())
    cv.rect("pSD", min(m.x0 for m in pm.values()) - 0.18, y_p - 0.3,
            max(m.x1 for m in pm.values()) + 0.18, p_top + 0.3)
    tap_y = p_top + 0.45
    tap_x1 = max(m.x1 for m in pm.values()) + 1.0
    ntap(cv, x0 - 0.2, tap_y, tap_x1, tap_y + 0.5)
    nwell(cv, x0 - 0.51, y_p - 0.41, tap_x1 + 0.31, tap_y + 0.81)
    psd = Channel(cv, tap_y + 0.5 + 0.6, 1, nets_psd)
    # NMOS strips down to nsd (vssa to the tie), gates up to gn
    for d in nrow:
        m, v = nm[d], ni[d]
        nmos_strips(cv, m, v["strips"], nsd)
        xg = m.gate_conts[len(m.gate_conts) // 2]
        gn.drop(v["gate"], xg, m.gate_y, cut1=True)
    # PMOS strips up to psd (across the well tie), gates down to gp
    for d in prow:
        m, v = pm[d], pi[d]
        for k, net in enumerate(v["strips"]):
            psd.drop(net, m.strip_x(k), m.sd_y(), cut1=True)
        xg = m.gate_conts[len(m.gate_conts) // 2]
        gp.drop(v["gate"], xg, m.gate_y, cut1=True)
    # the well tie to vdda: a short Metal2 run up to the vdda track at the tie's right end
    xt = tap_x1 - 0.3
    psd.drop("vdda", xt, tap_y + 0.25, cut1=True)
    order = [nsd, gn, gp, psd]
    top = psd.edge + 0.5
    if nets_r:
        # resistors and caps over their own channel: heads down by Metal2, plates by Metal4
        rch = Channel(cv, psd.edge + 0.5, 1, nets_r)
        order.append(rch)
        y_res = rch.edge + 1.3
        x, res_top = x0 + 0.5, y_res
        for d, (nodes, model, _) in res.items():
            ends, w_res, seg = resistor(cv, model, size(sub, d, "w", inst), size(sub, d, "l", inst), x, y_res)
            for (ex, ey), net in zip(ends, nodes[:2]):
                rch.drop(net, ex, ey, cut1=True)
            x += w_res + 1.5
            res_top = max(res_top, y_res + seg + 0.7)
        y_mim = res_top + 2.0 if res else rch.edge + 2.0
        x = x0 + 2.0
        for d, (nodes, model, _) in caps.items():
            w_c = size(sub, d, "w", inst)
            cap_to_tracks(cv, x, y_mim, w_c, nodes[0], nodes[1], rch)
            x += 9.2
        top = (y_mim + MIM + 0.6) if caps else res_top + 0.5
    # jumpers
    for i, net in enumerate(left + midj + rightj):
        xj = (0.85 + 0.5 * i if net in left else x_mid + 1.0 * midj.index(net) if net in midj
              else width - 0.85 - 0.5 * rightj.index(net))
        ys = []
        for ch, nets in zip(order, chans):
            if net in nets:
                ch.drop(net, xj)
                ys.append(ch.y[net])
        if net == "vssa":   # down to the substrate tie
            cv.via(1, xj, 0.5)
            ys.append(0.5)
        cv.run(2, net, xj, min(ys), max(ys))
    for ch in order:
        ch.finish()
    cv.clashes()
    ports = {}
    for ch in order:
        for net in ch.nets:
            if net == "vssa":   # the substrate tie is vssa's port
                continue
            xs = ch.xs[net]
            ports.setdefault(net, []).append((ch.y[net], 0.4, width - 0.4, 3, (min(xs), max(xs))))
    ports.setdefault("vssa", []).append((0.5, 0.4, width - 0.4, 1, (0.3, width - 0.3)))
    return {"cell": cv.cell, "width": width, "height": top, "ports": ports}


def decap_cell(ly, name, n):
    """n cap units from one net (top plate) to vssa (bottom plate): the vcmi decoupling
    (xdcv1, xdcv2). Two Metal3 tracks under the caps: vcmi (top plates) and vssa."""
    cv = Canvas(ly, name)
    ch = Channel(cv, 0.6, 1, ["top", "vssa"], span={"top": (0.3, n * 9.2 - 0.3), "vssa": (0.3, n * 9.2 - 0.3)})
    y_mim = ch.edge + 0.55 + 0.6 + 0.6
    for i in range(n):
        cap_to_tracks(cv, 0.6 + 9.2 * i + 0.6, y_mim, MIM, "top", "vssa", ch)
    ch.finish()
    cv.clashes()
    ports = {net: [(ch.y[net], 0.4, n * 9.2 - 0.4, 3, (0.3, n * 9.2 - 0.3))] for net in ("top", "vssa")}
    return {"cell": cv.cell, "width": n * 9.2 + 1.2, "height": y_mim + MIM + 0.6, "ports": ports}


def channel_ports(channels, width, extra=None):
    """A cell's ports as the top level reaches them: {net: [(y, x0, x1, metal, (a, b))]}, where x0..x1
    is where a via may land (the track is lengthened there in the top cell) and a..b the track as
    drawn in the cell."""
    ports = {}
    for ch in channels:
        for net in ch.nets:
            xs = ch.xs[net] + list(ch.span.get(net, ()))
            if xs:
                ports.setdefault(net, []).append((ch.y[net], 0.4, width - 0.4, 3, (min(xs), max(xs))))
    for net, entry in (extra or {}).items():
        ports.setdefault(net, []).append(entry)
    return ports


# ---------------------------------------------------------------------------------------------
# the top cell

def inst_map(inst):
    """{subcircuit port: pair_core net} of one instance of pair_core."""
    nodes, model, _ = NET["pair_core"]["devices"][inst]
    return dict(zip(NET[model]["ports"], nodes))


def nodes_of(inst):
    return NET["pair_core"]["devices"][inst][0]


class Top:
    """The top cell: blocks in a row above and a row below one Metal3 channel (one track a net),
    each block's ports joined to their tracks by Metal4 runs straight up or down."""

    def __init__(self, ly, name):
        self.ly = ly
        self.cv = Canvas(ly, name)
        self.blocks = []
        self.m4 = []   # Metal4 boxes drawn at the top level (x1, y1, x2, y2)
        self.m4n = []  # the port runs among them, with their nets

    def add(self, block, netmap, side, mirror=False, name=None):
        self.blocks.append({"b": block, "map": netmap, "side": side, "mirror": mirror, "name": name})

    def free(self, box, boxes, space=0.25):
        """No box of boxes within space of box (M4.e: 0.24 um beside a line over 0.195 um wide)."""
        x1, y1, x2, y2 = box
        for (a1, b1, a2, b2) in boxes:
            if a1 - space < x2 and x1 < a2 + space and b1 - space < y2 and y1 < b2 + space:
                return False
        return True


GAP = 1.6          # between blocks in a row (well spacing, with room)
# summing nodes: their Metal4 runs keep QUIET_SPACE um from runs of other nets (a switch line's
# run 0.21 um beside a top plate's for 40 um put 4 fF on one side only: 15 mV of residue offset)
QUIET = ("tpo", "tno", "tpe", "tne", "sgop", "sgon")
QUIET_SPACE = 1.5
MARGIN = 5.0       # left of the first block: the vssa spine and the port labels
HOLD = ("xhnx", "xhnr", "xhpx", "xhpr")   # OTA_o's input hold, drawn in topsw_o


def boot_block(ly, inst, cache):
    """The bootsw or bootsw2 cell of one pair_core instance (one cell a kind and width)."""
    sub = NET["pair_core"]["devices"][inst][1]
    w = inst_params("pair_core", inst).get("w", _value(NET[sub]["params"]["w"], {})) * 1e6
    key = (sub, round(w, 3))
    if key not in cache:
        c = bootsw_cell(ly, sub, w)
        c["ports"] = channel_ports([c["nsd"], c["gch"], c["psd"]], c["width"],
                                   {"vssa": (0.5, 0.4, c["width"] - 0.4, 1, (0.3, c["width"] - 0.3))})
        cache[key] = c
    return cache[key], inst_map(inst)


def row_block(c, well="vdda"):
    """Ports of a row_cell (or a cell built on it): its channels, the substrate tie and, where the
    well's net has no track, the well tie (Metal1)."""
    extra = {"vssa": (0.5, 0.4, c["width"] - 0.4, 1, (0.3, c["width"] - 0.3))}
    c["ports"] = channel_ports(c["channels"], c["width"], extra)
    if well not in c["ports"] and well in c["ports_m1"]:
        y = c["ports_m1"][well]
        w_tie = c.get("w_tie", c["width"])   # the well tie spans the rows' width
        c["ports"][well] = [(y, 1.0, w_tie - 1.0, 1, (0.6, w_tie - 0.6))]
    return c


def build(ly):
    P = "pair_core"
    top = Top(ly, P)
    cv = top.cv
    cache = {}
    # ---- the row below the channel: switches, odd stage left, even stage right
    below = []
    dac = {}
    for s in ("o", "e"):
        dac[s] = (f"dac_{s}", row_block(dac_cell(ly, f"dac_{s}", s), "vrefp"),
                  {"bsp": nodes_of(f"xdp{s}_h")[0], "shb": nodes_of(f"xdp{s}_h")[1],
                   "sl": nodes_of(f"xdp{s}_l")[1], "bsn": nodes_of(f"xdn{s}_h")[0],
                   "slb": nodes_of(f"xdn{s}_h")[1], "sh": nodes_of(f"xdn{s}_l")[1],
                   "vrefp": "vrefp", "vrefn": "vrefn", "vssa": "vssa"})
    topsw = {}
    # OTA_o's input hold (xhnx, xhnr, xhpx, xhpr: half rate, the gap tick) in the odd stage's cell
    assert all(d in NET[P]["devices"] for d in HOLD), HOLD
    for s in ("o", "e"):
        h = HOLD if s == "o" else ()
        c = row_block(topsw_cell(ly, f"topsw_{s}", f"xsa{s}p", f"xsa{s}n", f"xx{s}p", f"xx{s}n", h))
        xp, xn, sap = nodes_of(f"xx{s}p"), nodes_of(f"xx{s}n"), nodes_of(f"xsa{s}p")
        topsw[s] = (f"topsw_{s}", c, {"tp": xp[0], "x": xp[1], "sgn": xp[2], "tn": xn[0],
                                      "sgp": xn[2], "sa": sap[1], "vcmi": sap[2], "vssa": "vssa"})
        if h:
            topsw[s][2].update(xb=nodes_of(h[0])[1], rst=nodes_of(h[1])[1])
    # br's tgates, and xvbh (OTA_e's vbcm held at OTA_o's in power-down) in their well
    vbh = nodes_of("xvbh")
    assert NET[P]["devices"]["xvbh"][1] == "sg13_lv_pmos" and vbh[3] == "vdda"
    br = row_block(tgates_cell(ly, "br", [("xbrp",) + tuple(nodes_of("xbrp")[:4]),
                                          ("xbrn",) + tuple(nodes_of("xbrn")[:4])],
                               size("tgate", "xmn", "w", inst_params(P, "xbrp")),
                               size("tgate", "xmp", "w", inst_params(P, "xbrp")),
                               extra_p=[("xvbh", size(P, "xvbh", "w"), size(P, "xvbh", "l"),
                                         vbh[0], vbh[2], vbh[1])]))
    dcv = [d for d, v in NET[P]["devices"].items() if v[1] == "cap_cmim" and v[0][0] == "vcmi"]
    ota = ota_cell(ly)
    cmfb = row_block(cmfb_cell(ly, "cmfb"))
    arr = array_cell(ly)
    # left to right: the odd stage's sampling and DAC switches under the odd array; then what
    # joins OTA_o's outputs (amplify, reset, CMFB_o,
    # phase 3, br, the even sampling switches) under the OTAs, then the even stage's bottom-plate
    # switches (sampling, DAC, amplify) under the even array, OTA_e's reset and CMFB_e
    for item in ("xso_p", "xso_n", "xdo_z", dac["o"], "xaop", "xaon", "xrsto",
                 ("cmfb_o", cmfb, inst_map("xcmfb_o")),
                 ("br", br, {n: n for n in ("eop", "outp", "eon", "outn", "br", "brb", "vdda", "vssa",
                                            vbh[0], vbh[1], vbh[2])}),
                 "xfep", "xfen",
                 "xse_p", "xse_n", "xde_z", dac["e"], "xafp", "xafn", "xrste",
                 ("cmfb_e", cmfb, inst_map("xcmfb_e"))):
        if item == "quarter":
            below.append(("quarter", None, None))
        elif isinstance(item, str):
            below.append((item,) + boot_block(ly, item, cache))
        else:
            below.append(item)
    check_drawn([n for n in (i[0] if isinstance(i, tuple) else i for i in below)], dcv)
    # ---- the row above: odd array, its top-plate switches, OTA_o | x_e, OTA_e, even array (mirrored).
    # The room for the quarter-rate switch pair (R8: odd top plates to vcmi, odd bottom plates to
    # OTA_o's output; two bootsw2, 18.4 x 24 um) is kept above topsw_o, between the odd array's
    # buses and OTA_o (about 20 x 55 um, nothing drawn there): both nets it joins pass beside it.
    above = [("array_o", arr, stage_caps("o"), False), topsw["o"] + (False,),
             ("ota_o", ota, inst_map("xota_o"), False), topsw["e"] + (False,),
             ("ota_e", ota, inst_map("xota_e"), True), ("array_e", arr, stage_caps("e"), True),
             ("decap", decap_cell(ly, "decap_vcmi", len(dcv)), {"top": "vcmi", "vssa": "vssa"}, False)]
    # ---- the channel: nets with two ends or more, and every port
    ends = {}
    for name, c, m in below:
        for cn, net in (m or {}).items():
            ends.setdefault(net, set()).add(name)
    for name, c, m, _ in above:
        for cn, net in m.items():
            ends.setdefault(net, set()).add(name)
    ports = NET[P]["ports"]
    # a port that joins one block only is labelled on that block's own track (no channel track)
    single = {n for n in ports if n in ends and len(ends[n]) == 1}
    nets = [n for n in ends if len(ends[n]) > 1] + [p for p in ports if p not in ends]
    # Track order, from the top (beside the arrays and OTAs) down to the switch row: the summing
    # nodes between shields, an empty track (gap~) either side (a shield 0.21 um away doubled
    # their channel capacitance); nets the upper row uses most (vcmi, its switch lines, biases, CMFB
    # nodes, references, supplies); the OTA outputs; the switch row's lines; the inputs and the
    # bottom plates last, so the switch cells' runs to them are short (the arrays reach them by
    # their Metal4 exit lines, 2.5 um apart). Neighbour tracks of the outputs and bottom plates
    # are left empty (vssa~ stubs).
    head = ["vssa~0", "gap~0", "tpo", "gap~1", "vssa~1", "gap~2", "tno", "gap~3", "vssa~2", "gap~4",
            "sgop", "gap~5", "vssa~3", "gap~6", "sgon", "gap~7", "vssa~4", "gap~8", "tpe", "gap~9",
            "vssa~5", "gap~10", "tne", "gap~11", "vssa~6", "vcmi", "vssa~11", "sa_o", "x_o", "sa_e", "x_e", "pdb_e",
            "ib_o", "ib_e", "cmco", "vbcmo", "cmce", "vbcme", "vcm", "vrefp", "vrefn", "vdda", "vssa",
            "vssa~17", "outp", "vssa~9", "outn", "vssa~10", "eop", "vssa~7", "eon", "vssa~8"]
    tail = ["vssa~16", "inp", "inn", "vssa~15", "bsop", "bfop", "vssa~12", "bson", "bfon", "vssa~13",
            "bsep", "bfep", "vssa~14", "bsen", "bfen"]
    keep = [n for n in head + tail if n in nets or n.startswith(("vssa~", "gap~"))]
    tracks = [n for n in head if n in keep] + [p for p in ports if p not in keep and p in nets] + \
        [n for n in nets if n not in keep and n not in ports] + [n for n in tail if n in keep]
    y_top = 0.5 * (len(tracks) - 1)
    ch = Channel(cv, y_top, -1, tracks)
    # ---- place
    x = MARGIN
    for name, c, m in below:
        if c is None:
            x += 2 * BOOT_PITCH + GAP
            continue
        top.add(dict(c, x=x, y=-1.2 - c["height"]), m, "below", name=name)
        x += c["width"] + GAP
    x = MARGIN
    for name, c, m, mirror in above:
        y = y_top + 1.2 + (EXIT if name.startswith("array") else 0.0)
        top.add(dict(c, x=x, y=y), m, "above", mirror, name=name)
        x += c["width"] + GAP + (2.0 if name.startswith("array") else 0.0)
    for blk in top.blocks:
        b = blk["b"]
        t = pya.DTrans(2 if blk["mirror"] else 0, blk["mirror"],
                       pya.DVector(b["x"] + (b["width"] if blk["mirror"] else 0.0), b["y"]))
        cv.cell.insert(pya.DCellInstArray(b["cell"].cell_index(), t))
        blk["t"] = t
        blk["obst"] = {k: [(q.left, q.bottom, q.right, q.top) for q in cv.region(b["cell"], k, t)]
                       for k in ("M2", "M3", "M4")}
    # ---- the arrays' exits first (fixed places), then every block port
    for blk in top.blocks:
        if blk["name"].startswith("array"):
            join_array(top, ch, blk)
    for blk in top.blocks:
        if not blk["name"].startswith("array"):
            for cn, net in blk["map"].items():
                if net in ch.y:
                    join_port(top, ch, blk, cn, net)
                elif net in single:
                    assert list(blk["map"].values()).count(net) == 1, (blk["name"], net)
                    label_port(top, blk, cn, net)
    # ---- vssa spine (the shield tracks) and the port labels at the channel's left end
    x_sp, x_lab = 1.0, 2.5
    vs = [n for n in tracks if n == "vssa" or n.startswith("vssa~")]
    for n in vs:
        ch.top(n, x_sp)
    ys = [ch.y[n] for n in vs]
    cv.vwire(4, x_sp, min(ys) - 0.145, max(ys) + 0.145, 0.29)
    # each shield track beside a summing node runs as far as it; the others stay stubs, so the
    # tracks of OTA outputs and bottom plates keep an empty track between them (no shield: that
    # would double their capacitance, about 250 fF on eop, for a coupling that each stage's reset
    # takes while the other amplifies)
    for i, n in enumerate(tracks):
        if n.startswith("vssa~"):
            near = [m for m in tracks[max(0, i - 2):i + 3] if m in QUIET and ch.xs.get(m)]
            if near:
                ch.xs[n].append(max(max(ch.xs[m]) for m in near))
    for p in [p for p in ports if p in ch.y]:   # on its track; a port that joins nothing: a stub
        if not ch.xs[p]:
            ch.xs[p] += [x_lab, x_lab + 0.6]
        cv.label(3, (min(ch.xs[p]) + max(ch.xs[p])) / 2 if p not in vs else x_lab, ch.y[p], p, w=0.2)
        if p in vs:
            ch.xs[p].append(x_lab)
    ch.finish()
    top.ch = ch
    return top


def check_drawn(boots, dcv):
    """Every device of pair_core in ip/ is drawn by one of the blocks (a device the netlist gains
    stops the script until it is drawn). Ideal capacitors (a value, no model) are not drawable:
    they are named, and LVS refuses the schematic while it holds them."""
    P = "pair_core"
    drawn = set(b for b in boots if b in NET[P]["devices"]) | set(dcv)
    drawn |= {"xota_o", "xota_e", "xcmfb_o", "xcmfb_e", "xbrp", "xbrn", "xvbh"} | set(HOLD)
    for s in ("o", "e"):
        drawn |= {f"xdp{s}_h", f"xdp{s}_l", f"xdn{s}_h", f"xdn{s}_l",
                  f"xsa{s}p", f"xsa{s}n", f"xx{s}p", f"xx{s}n"}
        caps = stage_caps(s)
        units = [d for d, v in NET[P]["devices"].items() if v[1] == "cap_cmim" and
                 v[0][0] in (caps["tp"], caps["tn"])]
        pairs = sorted((NET[P]["devices"][d][0][0], NET[P]["devices"][d][0][1]) for d in units)
        want = sorted((caps[TOP[k]], caps[BOTTOM[k]]) for row in PATTERN for k in row)
        if pairs != want:
            raise RuntimeError(f"stage {s}: the netlist's units {pairs} are not the array's {want}")
        drawn |= set(units)
    ideal = sorted(d for d, v in NET[P]["devices"].items() if d.startswith("c"))
    rest = sorted(set(NET[P]["devices"]) - drawn - set(ideal))
    if rest:
        raise RuntimeError(f"pair_core in ip/ has devices that no block draws: {rest}")
    if ideal:
        print(f"pair_core: ideal capacitors not drawn (LVS refuses them): {', '.join(ideal)}")


def stage_caps(s):
    """{array net: pair_core net} for stage s ('o' or 'e')."""
    return {"tp": f"tp{s}", "tn": f"tn{s}", "bsp": f"bs{s}p", "bsn": f"bs{s}n", "bfp": f"bf{s}p",
            "bfn": f"bf{s}n", "vssa": "vssa"}


def ota_cell(ly):
    """ota_tel: the p half (input inp = xm1, cascode xm3, booster xmb1, loads xm5/xm7 and xmb3)
    left of the axis, the n half mirrored right of it, the bias replicas beyond; a device the
    netlist gains is drawn at the end of its row."""
    nrow = ["xmb1", "xm3", "xm1", "xmts", "xm2", "xm4", "xmb2"]
    prow = ["xmb3", "xm5", "xm7", "xm7f", "xm8f", "xm8", "xm6", "xmb4"]
    # the feedforward replica's input fingers (gates on inp, inn) first after the main devices:
    # at the end of the row their gate tracks added about 16 fF to each summing node
    nrow += [d for d in ("xmf1", "xmf2") if d in NET["ota_tel"]["devices"]]
    for d, (nodes, model, _) in NET["ota_tel"]["devices"].items():
        if model == "sg13_lv_nmos" and d not in nrow:
            nrow.append(d)
        elif model == "sg13_lv_pmos" and d not in prow:
            prow.append(d)
    c = mos_cell(ly, "ota", "ota_tel", nrow, prow, main=(7, 8), mid=["xn", "gcn", "outp"],
                 right=["vcmi", "vbcm", "vbpc", "cmc", "pdb", "ib", "rs", "cs"])
    return c


def join_array(top, ch, blk):
    cv, b = top.cv, blk["b"]
    t, m = blk["t"], blk["map"]
    y_exit = t * pya.DPoint(0, -EXIT)
    y0 = y_exit.y
    for net, xs in b["exits"].items():
        tnet = m[net]
        if net in ("tp", "tn"):
            X = (t * pya.DPoint(xs[0], 0)).x
            yt = ch.y[tnet]
            cv.vwire(5, X, yt - 0.3, y0 + 0.01, 0.7)
            cv.via(4, X, yt, 1, 2)
            ch.top(tnet, X)
            top.m4.append((X - 0.145, yt - 0.4, X + 0.145, yt + 0.4))
            continue
        if net == "vssa":   # every column's line (dummies) and the sheet under the buses
            xs = [x for x in xs if abs(x - b["x_shield"]) > 1.0] + [b["x_shield"] - 0.2]
            tnet = "vssa~0"
        for xl in xs:
            X = (t * pya.DPoint(xl, 0)).x
            yt = ch.y[tnet]
            cv.vwire(4, X, yt - 0.145, y0 + 0.01, 0.6)
            ch.top(tnet, X)
            top.m4.append((X - 0.3, yt - 0.145, X + 0.3, y0))


def label_port(top, blk, cn, net):
    """A port that joins one block: its label on that block's track, on Metal3 drawn over the
    track in the top cell."""
    b, t = blk["b"], blk["t"]
    entries = [e for e in b["ports"][cn] if e[3] == 3]
    if not entries:
        raise RuntimeError(f"{blk['name']}: port {cn} ({net}) has no Metal3 track to label")
    py, x0, x1, k, (a, bb) = entries[0]
    p1, p2 = t * pya.DPoint(a, py), t * pya.DPoint(bb, py)
    top.cv.hwire(3, min(p1.x, p2.x) - 0.145, max(p1.x, p2.x) + 0.145, p1.y, 0.29)
    top.cv.label(3, (p1.x + p2.x) / 2, p1.y, net, w=0.2)


def join_port(top, ch, blk, cn, net):
    """One Metal4 run from a block's port track (or tie) to its net's channel track, at the first
    place free of the block's Metal4 and of the runs already drawn."""
    cv, b, t = top.cv, blk["b"], blk["t"]
    yt = ch.y[net]
    if cn not in b["ports"]:
        raise RuntimeError(f"{blk['name']}: no port {cn}")
    for wide, (py, x0, x1, k, (a, bb)) in [(w, e) for w in (True, False)
                                           for e in sorted(b["ports"][cn], key=lambda e: -e[3])]:
        c = (a + bb) / 2
        steps = int((x1 - x0) / 0.05) + 2
        for i in range(2 * steps):
            u = c + (i // 2) * 0.05 * (1 if i % 2 == 0 else -1)
            if not x0 <= u <= x1:
                continue
            p = t * pya.DPoint(u, py)
            X, Y = p.x, p.y
            box = (X - 0.145, min(Y, yt) - 0.145, X + 0.145, max(Y, yt) + 0.145)
            far = [q for q, n in top.m4n if n != net and (n in QUIET or net in QUIET)]
            if not (top.free(box, blk["obst"]["M4"]) and top.free(box, top.m4) and
                    top.free(box, far, QUIET_SPACE)):
                continue
            if wide and not top.free(box, [q for q, n in top.m4n if n != net], 0.8):
                continue   # first choice: 0.8 um from other nets' runs (a third of the coupling)
            if k == 1:
                pad = (X - 0.145, Y - 0.25, X + 0.145, Y + 0.25)
                if not (top.free(pad, blk["obst"]["M2"]) and top.free(pad, blk["obst"]["M3"])):
                    continue
                cv.stack(1, 4, X, Y)
            else:
                cv.via(3, X, Y)
                if not a <= u <= bb:  # lengthen the cell's track to the via
                    e = t * pya.DPoint(a if u < a else bb, py)
                    cv.hwire(3, min(X, e.x) - 0.145, max(X, e.x) + 0.145, Y, 0.29)
            cv.vwire(4, X, min(Y, yt) - 0.145, max(Y, yt) + 0.145, 0.29)
            ch.top(net, X)
            top.m4.append(box)
            top.m4n.append((box, net))
            return
    raise RuntimeError(f"{blk['name']}: no free place for {cn} ({net})")


def main():
    out = globals().get("gds", os.path.join(ROOT, "build", "layout", "pair_core.gds"))
    ly = pya.Layout()
    ly.dbu = 0.001
    top = build(ly)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)
    png = globals().get("png")
    if png:
        picture(out, png)
    box = top.cv.cell.dbbox()
    print(f"pair_core: {box.width():.1f} x {box.height():.1f} um -> {out}")


def picture(gds, png):
    """A small PNG of the layout (metals and MIM, no text), for the datasheet."""
    view = pya.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(png, 1200, 560, 0, 0, 0, pya.DBox(), False)


if __name__ == "__main__" or "gds" in globals():
    main()
