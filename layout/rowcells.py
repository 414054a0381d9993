"""Row cells of bulkrow as net-labelled rectangles in Magic's IHP SG13G2 types, in um."""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import template as T  # noqa: E402

CUT = 0.16        # Cnt.a
CUT_SP = 0.18     # Cnt.b
ACT_ENC = 0.07    # Cnt.c
POLY_ENC = 0.07   # Cnt.d
GATE_CUT = 0.11   # Cnt.f: contact on Activ to GatPoly
ENDCAP = 0.18     # Gat.c: GatPoly past Activ
M1_END = 0.05     # M1.c1: Metal1 end-of-line enclosure of Cont
M1_AREA = 0.09    # M1.d
GATE_SPACE = 0.18  # Gat.b

# Magic types and the layer of each (for the LEF writer and tests)
LAYER_OF = {
    "m1": "Metal1", "m2": "Metal2",
    "ndc": "Metal1", "pdc": "Metal1", "nsc": "Metal1", "ptapc": "Metal1", "pc": "Metal1",
}
TYPES = {"ndiff", "pdiff", "nsd", "ptap", "nwell", "pwell", "poly",
         "ndc", "pdc", "nsc", "ptapc", "pc", "m1", "m2"}
# Paint order: wells, diffusion, poly, metal, then contacts over them.
ORDER = ["pwell", "nwell", "ndiff", "pdiff", "nsd", "ptap", "poly", "m1", "m2",
         "ndc", "pdc", "nsc", "ptapc", "pc"]


class Cell:
    def __init__(self, name):
        self.name = name
        self.w = T.width(name)
        self.h = T.HEIGHT
        self.shapes = []      # (type, x1, y1, x2, y2, net)
        self.ports = []       # (name, type, x1, y1, x2, y2, direction, use)

    def rect(self, typ, x1, y1, x2, y2, net=None):
        if typ not in TYPES:
            raise ValueError(f"{self.name}: unknown Magic type {typ!r}")
        vals = [T.on_grid(v, f"{self.name} {typ} edge") for v in (x1, y1, x2, y2)]
        if vals[0] >= vals[2] or vals[1] >= vals[3]:
            raise ValueError(f"{self.name}: empty {typ} rectangle {vals}")
        self.shapes.append((typ, *vals, net))

    def port(self, name, typ, x1, y1, x2, y2, direction, use):
        vals = [T.on_grid(v, f"{self.name} port {name}") for v in (x1, y1, x2, y2)]
        self.ports.append((name, typ, *vals, direction, use))

    def cuts(self, typ, x, y1, y2, net):
        """A column of contacts of kind typ, centred on x, inside y1..y2 (the
        contact areas, already shrunk by their enclosure), as many as fit.
        Returns the y span of the cuts."""
        n = int((y2 - y1 + CUT_SP + 1e-9) // (CUT + CUT_SP))
        if n < 1:
            raise ValueError(f"{self.name}: no room for a {typ} between {y1} and {y2}")
        used = n * CUT + (n - 1) * CUT_SP
        y0 = T.on_grid(round((y1 + y2 - used) / 2 / T.GRID) * T.GRID, "cut")
        for k in range(n):
            y = y0 + k * (CUT + CUT_SP)
            self.rect(typ, x - CUT / 2, y, x + CUT / 2, y + CUT, net)
        return y0, y0 + used


def frame(c, wells_labelled=True, psd_band=True):
    """Rails, VBIAS, NWell and the rail ports every row cell has."""
    w = c.w
    c.rect("m1", 0, T.VSS_Y[0], w, T.VSS_Y[1], "VSS")
    c.rect("m1", 0, T.VDD_Y[0], w, T.VDD_Y[1], "VDD")
    c.rect("m2", 0, T.VBIAS_Y[0], w, T.VBIAS_Y[1], "VBIAS")
    c.rect("nwell", 0, T.NWELL_Y[0], w, T.NWELL_Y[1], "VDD" if wells_labelled else None)
    c.rect("pwell", 0, T.VSS_Y[0], w, T.NWELL_Y[0], "VSS" if wells_labelled else None)
    c.port("VBIAS", "m2", 0, T.VBIAS_Y[0], w, T.VBIAS_Y[1], "INOUT", "POWER")
    c.port("VDD", "m1", 0, T.VDD_Y[0], w, T.VDD_Y[1], "INOUT", "POWER")
    c.port("VSS", "m1", 0, T.VSS_Y[0], w, T.VSS_Y[1], "INOUT", "GROUND")
    if wells_labelled:
        # body labels: the NWell carries VDD, the substrate VSS (tapless cells)
        c.port("VDD", "nwell", 0, T.NWELL_Y[0], w, T.NWELL_Y[1], None, None)
        c.port("VSS", "pwell", 0, T.VSS_Y[0], w, T.NWELL_Y[0], None, None)
    c.psd_band = psd_band


def diff_row(c, kind, x1, x2, ys):
    c.rect("ndiff" if kind == "n" else "pdiff", x1, ys[0], x2, ys[1])


def contact_column(c, kind, xc, ys, net, rail=None):
    """Contacts on a diffusion row at centre x, with a Metal1 strip over them;
    rail = 'VSS' or 'VDD' runs the strip into that rail."""
    typ = "ndc" if kind == "n" else "pdc"
    cy1, cy2 = c.cuts(typ, xc, ys[0] + ACT_ENC, ys[1] - ACT_ENC, net)
    m_lo, m_hi = cy1 - M1_END, cy2 + M1_END
    if rail == "VSS":
        m_lo = 0.0
    if rail == "VDD":
        m_hi = T.HEIGHT
    c.rect("m1", xc - CUT / 2, m_lo, xc + CUT / 2, m_hi, net)
    return m_lo, m_hi


def drains(c, xc, net):
    """NMOS and PMOS drain contacts at centre x, joined by one Metal1 strip."""
    n_lo, _ = contact_column(c, "n", xc, T.NMOS_Y, net)
    _, p_hi = contact_column(c, "p", xc, T.PMOS_Y, net)
    c.rect("m1", xc - CUT / 2, n_lo, xc + CUT / 2, p_hi, net)


def signal_pin(c, name, xs, ys, direction):
    """A Metal1 rectangle of net `name` that is also its LEF pin and port."""
    c.rect("m1", xs[0], ys[0], xs[1], ys[1], name)
    c.port(name, "m1", xs[0], ys[0], xs[1], ys[1], direction, "SIGNAL")


def gate(c, xc, y1, y2, net):
    c.rect("poly", xc - T.L_MIN / 2, y1, xc + T.L_MIN / 2, y2, net)


def poly_contact(c, xc, yc, net):
    """A GatPoly pad with one contact centred at (xc, yc); returns the cut."""
    h = CUT / 2
    c.rect("poly", xc - h - POLY_ENC, yc - h - POLY_ENC, xc + h + POLY_ENC, yc + h + POLY_ENC, net)
    c.rect("pc", xc - h, yc - h, xc + h, yc + h, net)
    return (xc - h, yc - h, xc + h, yc + h)


def pitch_x(c0):
    """Centres of contact columns and gates of a shared diffusion, from the first contact centre."""
    step = CUT / 2 + GATE_CUT + T.L_MIN / 2
    return lambda k: round(c0 + k * step, 4)


# --------------------------------------------------------------------------
def fill(name):
    c = Cell(name)
    frame(c)
    return c


def tap():
    """bu_tap: one N+ tie in the NWell to VDD, one P+ tie in the substrate to
    VSS. Its wells carry no label, so only the ties join them."""
    c = Cell("bu_tap")
    frame(c, wells_labelled=False, psd_band=False)
    xc = c.w / 2
    half = CUT / 2 + ACT_ENC                     # 0.15: Activ half-width around one column
    # N+ tie: NW.e 0.24 inside the NWell, up to the VDD rail
    ny = (T.NWELL_Y[0] + 0.40, T.VDD_Y[0] - 0.03)
    c.rect("nsd", xc - half, ny[0], xc + half, ny[1], "VDD")
    c.cuts("nsc", xc, ny[0] + ACT_ENC, ny[1] - ACT_ENC, "VDD")
    c.rect("m1", xc - CUT / 2, ny[0] + ACT_ENC - M1_END, xc + CUT / 2, T.HEIGHT, "VDD")
    # P+ tie: NW.f 0.24 from the NWell, down to the VSS rail
    py = (T.VSS_Y[1] + 0.03, T.NWELL_Y[0] - 0.40)
    c.rect("ptap", xc - half, py[0], xc + half, py[1], "VSS")
    c.cuts("ptapc", xc, py[0] + ACT_ENC, py[1] - ACT_ENC, "VSS")
    c.rect("m1", xc - CUT / 2, 0.0, xc + CUT / 2, py[1] - ACT_ENC + M1_END, "VSS")
    return c


def inv1():
    """bu_inv1: Y = !A; NMOS 0.74/0.13, PMOS 1.12/0.13."""
    c = Cell("bu_inv1")
    frame(c)
    x = pitch_x(0.465)            # source column, gate, drain column
    xs, xg, xd = x(0), x(1), x(2)
    a1, a2 = xs - CUT / 2 - ACT_ENC, xd + CUT / 2 + ACT_ENC
    diff_row(c, "n", a1, a2, T.NMOS_Y)
    diff_row(c, "p", a1, a2, T.PMOS_Y)
    gate(c, xg, T.NMOS_Y[0] - ENDCAP, T.PMOS_Y[1] + ENDCAP, "A")
    contact_column(c, "n", xs, T.NMOS_Y, "VSS", rail="VSS")
    contact_column(c, "p", xs, T.PMOS_Y, "VDD", rail="VDD")
    drains(c, xd, "Y")
    # Input
    # The pin is one Via1 pad on Metal2 column 0 joined to the poly contact.
    # A larger pin added 0.11 fF of wiring to A (doc/template.md).
    ya = T.m1_track(T.PIN_TRACKS[0])
    cut = poly_contact(c, xs, ya, "A")
    c.rect("poly", cut[2], ya - CUT / 2 - POLY_ENC, xg, ya + CUT / 2 + POLY_ENC, "A")
    pad_x, pad_y = T.VIA1_M1_HALF
    signal_pin(c, "A", (T.m2_track(0) - pad_x, cut[2] + M1_END), (ya - pad_y, ya + pad_y), "INPUT")
    # output: drains joined, widened over Metal2 column 2
    signal_pin(c, "Y", (xd - CUT / 2, 1.305), (1.50, 3.10), "OUTPUT")
    return c


def buf2():
    """bu_buf2: X = A; stage 1 one finger, stage 2 two fingers, NMOS 0.74 and
    PMOS 1.12 per finger, L 0.13. Columns: n1 | A | rail | n1 | X | n1 | rail."""
    c = Cell("bu_buf2")
    frame(c)
    x = pitch_x(0.335)
    c0, g1, c1, g2a, c2, g2b, c3 = (x(k) for k in range(7))
    a1, a2 = c0 - CUT / 2 - ACT_ENC, c3 + CUT / 2 + ACT_ENC
    diff_row(c, "n", a1, a2, T.NMOS_Y)
    diff_row(c, "p", a1, a2, T.PMOS_Y)
    for xc in (c1, c3):
        contact_column(c, "n", xc, T.NMOS_Y, "VSS", rail="VSS")
        contact_column(c, "p", xc, T.PMOS_Y, "VDD", rail="VDD")
    drains(c, c0, "n1")
    drains(c, c2, "X")
    g_lo, g_hi = T.NMOS_Y[0] - ENDCAP, T.PMOS_Y[1] + ENDCAP
    for xg, net in ((g1, "A"), (g2a, "n1"), (g2b, "n1")):
        gate(c, xg, g_lo, g_hi, net)
    # A
    # The poly contact sits on gate 1, Gat.b from gate 2; the pin is an upright
    # Via1 pad on Metal2 column 1, widened to the right up to M1.d.
    ya = T.m1_track(T.PIN_TRACKS[0])
    xa = g2a - T.L_MIN / 2 - GATE_SPACE - POLY_ENC - CUT / 2
    poly_contact(c, xa, ya, "A")
    pad_x, pad_y = T.VIA1_M1_HALF
    left = T.m2_track(1) - pad_y
    right = left + T.on_grid(math.ceil(M1_AREA / (2 * pad_x) / T.GRID - 1e-6) * T.GRID)
    signal_pin(c, "A", (left, right), (ya - pad_x, ya + pad_x), "INPUT")
    # n1: drains of stage 1 joined, to a poly bar over both stage-2 gates
    yn = 2.21
    cut = poly_contact(c, g2a - 0.11, yn, "n1")
    c.rect("poly", g2a - T.L_MIN / 2, yn - CUT / 2 - POLY_ENC, g2b + T.L_MIN / 2,
           yn + CUT / 2 + POLY_ENC, "n1")
    c.rect("m1", c0 - CUT / 2, yn - CUT / 2 - M1_END, cut[2], yn + CUT / 2 + M1_END, "n1")
    # X: drains of stage 2 joined, widened right in the gap over Metal2 column 3
    signal_pin(c, "X", (c2 - CUT / 2, 1.80), (1.40, 2.35), "OUTPUT")
    return c


def tie(name):
    """bu_tiehi / bu_tielo: a PMOS (left) and an NMOS (right) whose gates
    each take the other's drain. tiehi: HI is the PMOS drain; tielo: LO is
    the NMOS drain. NMOS 0.74/0.13, PMOS 1.12/0.13."""
    c = Cell(name)
    frame(c)
    hi = name == "bu_tiehi"
    px = pitch_x(0.395)
    p_s, p_g, p_d = px(0), px(1), px(2)
    nx = pitch_x(1.065)
    n_d, n_g, n_s = nx(0), nx(1), nx(2)
    diff_row(c, "p", p_s - CUT / 2 - ACT_ENC, p_d + CUT / 2 + ACT_ENC, T.PMOS_Y)
    diff_row(c, "n", n_d - CUT / 2 - ACT_ENC, n_s + CUT / 2 + ACT_ENC, T.NMOS_Y)
    contact_column(c, "p", p_s, T.PMOS_Y, "VDD", rail="VDD")
    contact_column(c, "n", n_s, T.NMOS_Y, "VSS", rail="VSS")
    pnet = "HI" if hi else "Y"     # PMOS drain, NMOS gate
    nnet = "X" if hi else "LO"     # NMOS drain, PMOS gate
    p_lo, p_hi = contact_column(c, "p", p_d, T.PMOS_Y, pnet)
    n_lo, n_hi = contact_column(c, "n", n_d, T.NMOS_Y, nnet)
    # PMOS gate from above down to a contact low in the gap (net nnet)
    y_lo = T.NMOS_Y[1] + 0.14 + CUT / 2          # Cnt.e: 0.14 from Activ
    gate(c, p_g, y_lo - CUT / 2 - POLY_ENC, T.PMOS_Y[1] + ENDCAP, nnet)
    cut_lo = poly_contact(c, p_g, y_lo, nnet)
    # NMOS gate from below up to a contact high in the gap (net pnet)
    y_hi = T.PMOS_Y[0] - 0.14 - CUT / 2
    gate(c, n_g, T.NMOS_Y[0] - ENDCAP, y_hi + CUT / 2 + POLY_ENC, pnet)
    cut_hi = poly_contact(c, n_g, y_hi, pnet)
    # low bar: NMOS drain to the PMOS gate contact
    lo_top = T.m1_track(T.PIN_TRACKS[0]) + 0.11 if not hi else cut_lo[3] + M1_END
    c.rect("m1", n_d - CUT / 2, n_lo, n_d + CUT / 2, lo_top, nnet)
    c.rect("m1", cut_lo[0], cut_lo[1] - M1_END, n_d + CUT / 2, lo_top, nnet)
    # high bar: PMOS drain to the NMOS gate contact
    hi_bot = T.m1_track(T.PIN_TRACKS[1]) - 0.11 if hi else cut_hi[1] - M1_END
    c.rect("m1", p_d - CUT / 2, hi_bot, p_d + CUT / 2, p_hi, pnet)
    c.rect("m1", p_d - CUT / 2, hi_bot, cut_hi[2] + M1_END, cut_hi[3] + M1_END, pnet)
    if hi:
        c.port("HI", "m1", p_d - CUT / 2, hi_bot, cut_hi[2] + M1_END, cut_hi[3] + M1_END,
               "OUTPUT", "SIGNAL")
    else:
        c.port("LO", "m1", cut_lo[0], cut_lo[1] - M1_END, n_d + CUT / 2, lo_top,
               "OUTPUT", "SIGNAL")
    return c


BUILDERS = {
    "bu_tap": tap, "bu_tiehi": lambda: tie("bu_tiehi"), "bu_tielo": lambda: tie("bu_tielo"),
    "bu_fill1": lambda: fill("bu_fill1"), "bu_fill2": lambda: fill("bu_fill2"),
    "bu_fill4": lambda: fill("bu_fill4"), "bu_inv1": inv1, "bu_buf2": buf2,
}


def build(name):
    if name not in BUILDERS:
        raise KeyError(f"no row cell named {name}")
    return BUILDERS[name]()
