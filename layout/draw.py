"""Drawing helpers for the OSSRAC layout: SG13G2 layers, the kit's PCells, vias, wires and labels.

Units are um (floats), snapped to the kit's 5 nm grid. Rules quoted are the kit's (SG13G2 layout
rules as coded in its KLayout deck): Metal1 0.16/0.18, Metal2-5 0.20/0.21, Via1-4 0.19 with 0.22
space, Cont 0.16 with 0.18 space, TopVia1 0.42, TopMetal1 1.64/1.64, MIM space 0.6 and Metal5
enclosure 0.6.
"""
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "MIM": (36, 0), "Vmim": (129, 0),
}
METAL = ["", "M1", "M2", "M3", "M4", "M5", "TM1"]  # METAL[k]: metal k (6 = TopMetal1)
CUT = ["", "V1", "V2", "V3", "V4", "TV1"]         # CUT[k]: the via from metal k to metal k+1
GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


class Canvas:
    """One cell being drawn: rectangles by layer name, PCell instances, vias, labels."""

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.lib = pya.Library.library_by_name("SG13_dev")
        self.runs = []  # (metal, net, x, y1, y2): vertical runs, checked by clashes()
        if self.lib is None:
            raise RuntimeError("library SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")

    def run(self, k, net, x, y1, y2, w=0.2):
        """A vertical wire on metal k that belongs to net (recorded for clashes())."""
        self.vwire(k, x, min(y1, y2), max(y1, y2), w)
        self.runs.append((k, net, x, min(y1, y2) - 0.15, max(y1, y2) + 0.15))

    def clashes(self, gap=0.5):
        """Vertical runs of different nets on one metal closer than gap in x where they overlap
        in y: a drawing error (a short or a spacing violation)."""
        found = []
        runs = sorted(self.runs, key=lambda r: r[2])
        for i, a in enumerate(runs):
            for b in runs[i + 1:]:
                if b[2] - a[2] >= gap - 1e-6:
                    break
                if a[0] == b[0] and a[1] != b[1] and a[3] < b[4] and b[3] < a[4]:
                    found.append(f"M{a[0]} {a[1]}@{a[2]:.3f} / {b[1]}@{b[2]:.3f} y {max(a[3], b[3]):.2f}")
        if found:
            raise RuntimeError(f"{self.cell.name}: runs clash: " + "; ".join(found[:12]))

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.ly.layer(number, datatype if purpose is None else purpose)

    def rect(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layer(name)).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def hwire(self, k, x1, x2, y, w=0.24):
        """Horizontal wire on metal k, centre line y."""
        self.rect(METAL[k], x1, y - w / 2, x2, y + w / 2)

    def vwire(self, k, x, y1, y2, w=0.24):
        self.rect(METAL[k], x - w / 2, y1, x + w / 2, y2)

    def via(self, k, x, y, nx=1, ny=1, ext=(0.0, 0.0)):
        """Cuts from metal k to metal k+1 centred on (x, y), nx by ny, with both metals' pads.
        Pads are symmetric with the end-cap enclosure on all sides (V1.c1, Vn.c1 0.05)."""
        if k == 5:
            size, pitch, lo, hi = 0.42, 0.84, 0.1, 0.42
        else:
            size, pitch = 0.19, (0.48 if nx * ny > 9 else 0.41)
            lo = hi = 0.05
        sx, sy = (nx - 1) * pitch, (ny - 1) * pitch
        for i in range(nx):
            for j in range(ny):
                cx, cy = x - sx / 2 + i * pitch, y - sy / 2 + j * pitch
                self.rect(CUT[k], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        self.rect(METAL[k], x - sx / 2 - size / 2 - lo, y - sy / 2 - size / 2 - lo - ext[0],
                  x + sx / 2 + size / 2 + lo, y + sy / 2 + size / 2 + lo + ext[0])
        self.rect(METAL[k + 1], x - sx / 2 - size / 2 - hi, y - sy / 2 - size / 2 - hi - ext[1],
                  x + sx / 2 + size / 2 + hi, y + sy / 2 + size / 2 + hi + ext[1])

    def stack(self, k1, k2, x, y, nx=1, ny=1):
        """Vias from metal k1 up to metal k2 at one place. A pad of a metal in between is drawn
        0.5 um tall, for its minimum area (Mn.d 0.144 um2)."""
        lo, hi = min(k1, k2), max(k1, k2)
        for k in range(lo, hi):
            small = nx * ny == 1 and k < 5
            self.via(k, x, y, nx, ny, ext=(0.105 if small and k > lo else 0.0,
                                          0.105 if small and k + 1 < hi else 0.0))

    def label(self, k, x, y, text, w=0.3):
        """A port: a pin shape and a text on metal k at (x, y); the metal itself must be drawn."""
        number, _ = LAYERS[METAL[k]]
        self.cell.shapes(self.ly.layer(number, 2)).insert(
            pya.DBox(snap(x - w / 2), snap(y - w / 2), snap(x + w / 2), snap(y + w / 2)))
        self.cell.shapes(self.ly.layer(number, 25)).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def place(self, child, x=0.0, y=0.0, rot=0, mirror=False):
        """Place a cell at (x, y); mirror flips y before the rotation (rot in quarter turns)."""
        t = pya.DTrans(rot, mirror, pya.DVector(snap(x), snap(y)))
        self.cell.insert(pya.DCellInstArray(child.cell_index(), t))
        return t

    def pcell(self, name, **params):
        """A variant of one of the kit's PCells (parameters as strings, '2u')."""
        decl = self.lib.layout().pcell_declaration(name)
        if decl is None:
            raise RuntimeError(f"no PCell {name} in SG13_dev")
        index = self.ly.add_pcell_variant(self.lib, decl.id(), {k: str(v) for k, v in params.items()})
        return self.ly.cell(index)

    def region(self, child, name, t=None):
        """The shapes of a child cell on one layer, in this cell's um, placed by t."""
        r = pya.Region(child.begin_shapes_rec(self.layer(name)))
        boxes = [pya.DBox(b.left * self.ly.dbu, b.bottom * self.ly.dbu, b.right * self.ly.dbu,
                          b.top * self.ly.dbu) for b in (p.bbox() for p in r.merged().each())]
        return [t * b if t is not None else b for b in boxes]


class Mos:
    """One MOS from the kit's PCell, gates vertical. Terminals: strips (list of (x1, x2) of the
    source/drain Metal1 strips, left to right: S D S D ... with S first), fingers (gate poly x
    ranges), y0/y1 the Activ's extent. The gate strap is drawn on one side ('top' or 'bottom'):
    a poly bar with contacts and a Metal1 strap; gate_y is its centre line."""

    def __init__(self, cv, kind, w, l, ng=1, x=0.0, y=0.0, gate="top", gate_m1=True):
        self.cv, self.kind, self.w, self.l, self.ng = cv, kind, w, l, ng
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
        if kind == "pmos":
            params["model"] = "sg13_lv_pmos"
        cell = cv.pcell(kind, **params)
        self.t = cv.place(cell, x, y)
        self.strips = sorted((b.left, b.right) for b in cv.region(cell, "M1", self.t))
        self.fingers = sorted((b.left, b.right) for b in cv.region(cell, "GatPoly", self.t))
        act = cv.region(cell, "Activ", self.t)[0]
        self.x0, self.x1, self.y0, self.y1 = act.left, act.right, act.bottom, act.top
        self.wf = self.y1 - self.y0
        self.gate = gate
        self.gate_x = ((self.fingers[0][0] + self.fingers[-1][1]) / 2)
        if gate == "top":
            self.gate_y = self.y1 + 0.34
        else:
            self.gate_y = self.y0 - 0.34
        # gate contacts: one a finger (0.34 um apart at least), on a poly bar across the fingers
        xs = [(a + b) / 2 for a, b in self.fingers]
        cy = self.gate_y
        conts = []
        for xc in xs:
            if not conts or xc - conts[-1] >= 0.34:
                conts.append(xc)
        cv.rect("GatPoly", min(self.fingers[0][0], conts[0] - 0.15), cy - 0.16,
                max(self.fingers[-1][1], conts[-1] + 0.15), cy + 0.16)
        for xc in conts:
            cv.rect("Cont", xc - 0.08, cy - 0.08, xc + 0.08, cy + 0.08)
        if gate_m1:  # at least 0.46 um long: Metal1 area 0.09 um2 (M1.d)
            xa, xb = min(conts) - 0.13, max(conts) + 0.13
            if xb - xa < 0.46:
                xa, xb = (xa + xb) / 2 - 0.23, (xa + xb) / 2 + 0.23
            cv.rect("M1", xa, cy - 0.10, xb, cy + 0.10)
        self.gate_conts = conts

    def terminals(self):
        """Indices of source strips and of drain strips (S D S D ...: even = source)."""
        return ([i for i in range(len(self.strips)) if i % 2 == 0],
                [i for i in range(len(self.strips)) if i % 2 == 1])

    def sd_y(self):
        """Height for the source/drain vias: near the Activ's far side from the gate, and at least
        0.35 um from its gate side (the gate's via pad)."""
        if self.gate == "top":
            return min(self.y0 + 0.2, self.y1 - 0.35)
        return max(self.y1 - 0.2, self.y0 + 0.35)

    def strip_x(self, i):
        a, b = self.strips[i]
        return (a + b) / 2

    def strip_via(self, i, y, k=2):
        """Via1 (and above, to metal k) on strip i at height y, with the Metal1 pad it needs."""
        x = self.strip_x(i)
        self.cv.stack(1, k, x, y)
        return x


def nwell(cv, x1, y1, x2, y2):
    cv.rect("NWell", x1, y1, x2, y2)


def ptap(cv, x1, y1, x2, y2):
    """A substrate tie: Activ with pSD and contacts, Metal1 over it (drawn by hand: the kit's
    ptap1 PCell draws the same layers)."""
    _tap(cv, x1, y1, x2, y2, p=True)


def ntap(cv, x1, y1, x2, y2):
    """An n-well tie (the caller draws the NWell around it, 0.31 um beyond; no nBuLay)."""
    _tap(cv, x1, y1, x2, y2, p=False)


def _tap(cv, x1, y1, x2, y2, p):
    cv.rect("Activ", x1, y1, x2, y2)
    if p:
        cv.rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    cv.rect("M1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
    nx = max(1, int((x2 - x1 - 0.30) / 0.36 + 1e-9) + 1)
    ny = max(1, int((y2 - y1 - 0.30) / 0.36 + 1e-9) + 1)
    for i in range(nx):
        for j in range(ny):
            cx = (x1 + x2) / 2 + (i - (nx - 1) / 2) * 0.36
            cy = (y1 + y2) / 2 + (j - (ny - 1) / 2) * 0.36
            cv.rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


class Channel:
    """Horizontal Metal3 tracks, one a net, at pitch 0.5 um from y0 going in direction d (+1 up,
    -1 down). Pins drop to their net's track by a Metal2 stub and a Via2; a track is drawn at the
    end from its leftmost to its rightmost drop (or over span, when given)."""

    PITCH = 0.5

    def __init__(self, cv, y0, d, nets, span=None):
        self.cv, self.nets = cv, list(nets)
        self.y = {net: y0 + d * i * self.PITCH for i, net in enumerate(self.nets)}
        self.xs = {net: [] for net in self.nets}
        self.span = span or {}
        self.edge = y0 + d * (len(self.nets) - 1) * self.PITCH

    def drop(self, net, x, y_from=None, cut1=False):
        """A Metal2 stub from (x, y_from) to the net's track, with a Via2 there. cut1: a Via1 at
        y_from (the pin is on Metal1)."""
        ty = self.y[net]
        if y_from is not None:
            if cut1:
                self.cv.via(1, x, y_from)
            self.cv.run(2, net, x, y_from, ty)
        else:
            self.cv.runs.append((2, net, x, ty - 0.15, ty + 0.15))
        self.cv.via(2, x, ty)
        self.xs[net].append(x)

    def top(self, net, x):
        """A Via3 from the net's track up to Metal4 at x (for a Metal4 stub drawn by the caller)."""
        self.cv.via(3, x, self.y[net])
        self.xs[net].append(x)

    def finish(self):
        for net in self.nets:
            xs = self.xs[net] + list(self.span.get(net, ()))
            if xs:
                a, b = min(xs) - 0.145, max(xs) + 0.145
                if b - a < 0.6:  # Metal3 area 0.144 um2 (M3.d)
                    a, b = (a + b) / 2 - 0.3, (a + b) / 2 + 0.3
                self.cv.hwire(3, a, b, self.y[net], 0.29)
