"""Row template of bulkrow: every number of the row cells, in um (reasons in doc/template.md)."""
import os
import re

GRID = 0.005                      # the kit's manufacturing grid

# SITE and row
SITE = "bu_site"
SITE_W = 0.48                     # = Metal2 pitch
HEIGHT = 4.20                     # 10 Metal1 tracks x 0.42

# Rails
RAIL_W = 0.44                     # Metal1 rail width, centred on y = 0 and y = HEIGHT
VSS_Y = (-RAIL_W / 2, RAIL_W / 2)
VDD_Y = (HEIGHT - RAIL_W / 2, HEIGHT + RAIL_W / 2)
VBIAS_W = 0.30                    # Metal2 rail
VBIAS_C = 0.72                    # its centre above the VSS edge (y = 0)
VBIAS_Y = (VBIAS_C - VBIAS_W / 2, VBIAS_C + VBIAS_W / 2)

# Routing tracks (the kit's tech LEF)
M1_PITCH = 0.42                   # horizontal Metal1 tracks, offset 0
M1_OFFSET = 0.0
M2_PITCH = 0.48                   # vertical Metal2 tracks, offset 0.24
M2_OFFSET = 0.24
M2_SPACE = 0.21                   # Mn.b: least Metal2 space
POWER_VIA_M2_HALF = RAIL_W / 2    # a power via's Metal2 pad on a rail reaches at most this far from the rail centre

# Wells and implant
NWELL_Y = (HEIGHT / 2, HEIGHT + 0.31)       # edge at mid-height, 0.31 past the top edge
PSD_Y = (2.20, 3.92)                        # one band in every cell but bu_tap
PGATE_Y = (PSD_Y[0] + 0.30, PSD_Y[1] - 0.30)  # pSD.i: a PFET gate lies 0.30 inside the band
PACTIV_Y = (max(NWELL_Y[0] + 0.31, PSD_Y[0] + 0.18),   # other P+ Activ: NW.c 0.31, pSD.c 0.18
            PSD_Y[1] - 0.18)
PACTIV_SIDE = 0.18                          # P+ Activ from a cell's side: pSD.c next to bu_tap, which has no band
NACTIV_TOP = NWELL_Y[0] - 0.31              # NW.d: N+ Activ at least 0.31 from the NWell

# Tap interval: LU.a allows 20 um from P+ Activ to an NWell tie
TAP_SITES = 60                              # bu_tap at least every 60 sites
TAP_INTERVAL = TAP_SITES * SITE_W           # 28.8 um

# Transistors of the row cells (W, L in um); doc/template.md gives the reasons
L_MIN = 0.13
NMOS_Y = (0.42, 1.16)                       # one NMOS diffusion row, W = 0.74
PMOS_Y = (2.50, 3.62)                       # one PMOS diffusion row, W = 1.12
W_N = round(NMOS_Y[1] - NMOS_Y[0], 3)
W_P = round(PMOS_Y[1] - PMOS_Y[0], 3)

# Cell widths in sites
SITES = {
    "bu_tap": 2, "bu_tiehi": 4, "bu_tielo": 4,
    "bu_fill1": 1, "bu_fill2": 2, "bu_fill4": 4,
    "bu_inv1": 3, "bu_buf2": 5,
}
ROW_CELLS = list(SITES)

# Kit counterparts and their areas (from the kit's sg13g2_stdcell.lef, SIZE)
KIT_COUNTERPART = {
    "bu_tap": None, "bu_tiehi": "sg13g2_tiehi", "bu_tielo": "sg13g2_tielo",
    "bu_fill1": "sg13g2_fill_1", "bu_fill2": "sg13g2_fill_2", "bu_fill4": "sg13g2_fill_4",
    "bu_inv1": "sg13g2_inv_1", "bu_buf2": "sg13g2_buf_2",
}


def on_grid(value, name="value"):
    """Return value if it lies on the 5 nm grid, else raise ValueError naming it."""
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-9:
        raise ValueError(f"{name} = {value} um is off the {GRID} um grid")
    return round(steps * GRID, 4)


def width(cell):
    return on_grid(SITES[cell] * SITE_W, f"{cell} width")


def m1_track(i):
    return round(M1_OFFSET + i * M1_PITCH, 4)


def m2_track(i):
    return round(M2_OFFSET + i * M2_PITCH, 4)


# Via1 keep-out
# A pin's access point on Metal1 track y takes a Via1 whose Metal2 pad reaches
# `down` below and `up` above y. It must stay M2_SPACE from the VBIAS rail
# below and from a power via's Metal2 pad on the VDD rail above.

def keepout_ok(y, down, up):
    """True if a Via1 at track y with Metal2 reaching down/up keeps M2_SPACE."""
    low_ok = (y - down) - VBIAS_Y[1] >= M2_SPACE - 1e-9
    high_ok = (VDD_Y[0] + RAIL_W / 2 - POWER_VIA_M2_HALF) - (y + up) >= M2_SPACE - 1e-9
    return low_ok and high_ok


def read_via1_kinds(lef_path):
    """{via name: (down, up)} of the Metal2 pad of every Via1 kind in a tech LEF.

    Raises ValueError for a LEF without any Via1 kind, or a Via1 kind
    without a Metal2 rectangle.
    """
    text = open(lef_path).read()
    kinds = {}
    for m in re.finditer(r"^\s*VIA\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.S | re.M | re.I):
        name, body = m.group(1), m.group(2)
        layers = re.findall(r"LAYER\s+(\S+)\s*;((?:\s*RECT[^;]*;)+)", body)
        names = [lay for lay, _ in layers]
        if "Via1" not in names:
            continue
        rects = [r for lay, rs in layers if lay == "Metal2"
                 for r in re.findall(r"RECT\s+([-\d.\s]+);", rs)]
        if not rects:
            raise ValueError(f"{lef_path}: via {name} has no Metal2 rectangle")
        ys = [float(v) for r in rects for v in r.split()[1::2]]
        kinds[name] = (-min(ys), max(ys))
    if not kinds:
        raise ValueError(f"{lef_path}: no Via1 kind found")
    return kinds


KIT_TECH_LEF = os.path.join("$PDK_ROOT", "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                            "lef", "sg13g2_tech.lef")
# The largest Metal2 reach of any Via1 kind of the kit's tech LEF: Via1_DC1T
# and Via1_DC1B (double cut) reach 0.565 um from the cut centre. Stated here so
# the template does not depend on the kit being present; tests compare it with
# the LEF.
VIA1_M2_REACH = 0.565

# Metal1 pad of a single-cut Via1 (Via1_XX: 0.29 x 0.21; Via1_YY turns it upright)
VIA1_M1_HALF = (0.145, 0.105)

# The pin band: Metal1 tracks on which every Via1 kind keeps the keep-out.
PIN_TRACKS = [i for i in range(0, 11)
              if keepout_ok(m1_track(i), VIA1_M2_REACH, VIA1_M2_REACH)]
PIN_Y = (m1_track(PIN_TRACKS[0]), m1_track(PIN_TRACKS[-1]))
