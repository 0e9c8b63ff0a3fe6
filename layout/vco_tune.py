import os
import pya

# Units are um. The tank pair is mirrored about y = 0: tankp above, tankn below.
# Run as: klayout -zz -rd out=build/gds/vco_tune.gds -r layout/vco_tune.py
OUT = globals().get("out", "build/gds/vco_tune.gds")

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("vco_tune")
kit = pya.Library.library_by_name("SG13_dev")
if kit is None:
    raise SystemExit("SG13_dev PCells not found: set KLAYOUT_PATH to the kit's klayout folder")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PINS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "TopMetal1": 126}


def layer(name):
    return ly.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(metal, text, x1, y1, x2, y2):
    # pin shape and text, as the kit marks ports
    top.shapes(ly.layer(PINS[metal], 2)).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(ly.layer(PINS[metal], 25)).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def cuts(name, x1, y1, x2, y2, size, space):
    # an array of square cuts centred in a box that already allows for the enclosure
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    cx = (x1 + x2 - (nx - 1) * pitch - size) / 2
    cy = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            box(name, cx + i * pitch, cy + j * pitch, cx + i * pitch + size, cy + j * pitch + size)


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def stack(x1, y1, x2, y2, low, high):
    # metals low..high over the box, vias between, 0.05 enclosure (V1.c1 endcap)
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    for k in range(low, high + 1):
        box(METALS[k - 1], x1, y1, x2, y2)
    for k in range(low, high):
        cuts(VIAS[k - 1], x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05, 0.19, 0.22)


def pcell(name, x, y, **params):
    declaration = kit.layout().pcell_declaration(name)
    cell = ly.add_pcell_variant(kit, declaration.id(), {k: str(v) for k, v in params.items()})
    top.insert(pya.DCellInstArray(cell, pya.DTrans(x, y)))
    return ly.cell(cell)


def mos(kind, w, l, ng, x, y):
    # PCell with its active area's lower left corner at (x, y); returns the
    # active box, the x extent of each source/drain column and the cell
    cell = pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
    active = pya.Region(cell.begin_shapes_rec(layer("Activ"))).bbox().to_dtype(ly.dbu)
    metal = pya.Region(cell.begin_shapes_rec(layer("Metal1"))).merged()
    columns = sorted((b.left * ly.dbu + x, b.right * ly.dbu + x) for b in (p.bbox() for p in metal.each()))
    return (x + active.left, y + active.bottom, x + active.right, y + active.top), columns, cell


# FLOOR PLAN
GAP = 1.0          # Metal5 plates of neighbouring slices (Mn.f 0.6 for wide plates)
SPINE_Y = 24.0     # clears the 18 um varactor coupling caps and the bias resistor heads
SPINE_W = 8.0      # tank spine, about 20 squares of TopMetal1 over the bank
TRACK = {"vss": -1.5, "vb0": -0.9, "vb1": -0.3, "vb2": 0.3, "vtune": 0.9, "vdd": 1.5}
TRACK_W = 0.3      # Metal3 control tracks along the axis, 0.6 um pitch


def track_via(net, x):
    # Metal2 stub down onto a control track
    y = TRACK[net]
    stack(x, y - TRACK_W / 2, x + 0.3, y + TRACK_W / 2, 2, 3)


def cap_pair(x_centre, w, l, y_bottom):
    # two cap_cmim, top plate (TopMetal1) outward to the tank spines, bottom plate
    # (Metal5) inward; the lower one is the upper one mirrored
    x = x_centre - w / 2
    cell = pcell("cmim", x, y_bottom, w=f"{w}u", l=f"{l}u")
    plate = pya.Region(cell.begin_shapes_rec(layer("TopMetal1"))).bbox().to_dtype(ly.dbu)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M0, x, -y_bottom)))
    # strap as wide as the PCell's plate, so that no notch is left (TM1.b)
    for sign in (1, -1):
        box("TopMetal1", x + plate.left, sign * (y_bottom + plate.top - 1.0), x + plate.right, sign * (SPINE_Y + 0.1))


def bias_resistor_pair(x, y_head, l):
    # rppd 0.5 um wide, lower head on the unit node at y_head, upper head on the
    # bias node; the mirrored one below. Returns the bias node's Metal2 column.
    y = y_head + 0.13
    pcell("rppd", x, y, w="0.5u", l=f"{l}u", b=0)
    pcell("rppd", x, -y - l, w="0.5u", l=f"{l}u", b=0)
    top_head = y + l + 0.13
    for sign in (1, -1):
        cuts("Via1", x + 0.155, sign * (top_head + 0.055), x + 0.345, sign * (top_head + 0.245), 0.19, 0.22)
    box("Metal2", x + 0.1, -(top_head + 0.3), x + 0.4, top_head + 0.3)
    return x + 0.1


# FIXED CAPACITOR
def fixed_cap(x0):
    # Two 17.35 um caps across the axis, the second turned over, so that each tank
    # side has one top plate and one bottom plate with its Metal5 run to the spine
    w = 17.35
    cell = pcell("cmim", x0 + 0.6, -w / 2, w=f"{w}u", l=f"{w}u")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M0, x0 + 0.6 + w + 1.2 + GAP, w / 2)))
    for k, sign in enumerate((1, -1)):
        x = x0 + 0.6 + k * (w + 1.2 + GAP)
        plate = pya.Region(cell.begin_shapes_rec(layer("TopMetal1"))).bbox().to_dtype(ly.dbu)
        box("TopMetal1", x + plate.left, sign * (-w / 2 + plate.top - 1.0), x + plate.right, sign * (SPINE_Y + 0.1))
        box("Metal5", x - 0.6, -sign * (w / 2 + 0.6), x + w + 0.6, -sign * (SPINE_Y + SPINE_W))
        cuts("TopVia1", x + 0.5, -sign * (SPINE_Y + SPINE_W - 0.5), x + w - 0.5, -sign * (SPINE_Y + 0.5), 0.42, 0.42)
    return x0 + 2 * (w + 1.2 + GAP)


# BAND BITS
def bank_bit(x0, bit, cap_w, cap_l, sw_w, ng):
    # resistor column, switch (drains up to the tankp unit, sources down), inverter
    x_sw = x0 + 1.5                      # clears the resistor's pSD and EXTBlock
    (ax1, ay1, ax2, ay2), columns, _ = mos("nmos", sw_w, 0.13, ng, x_sw, -2.0)  # 4 um fingers on the axis
    for k, (cx1, cx2) in enumerate(columns):
        if k % 2:
            box("Metal1", cx1, ay2, cx2, ay2 + 0.8)
        else:
            box("Metal1", cx1, ay1, cx2, ay1 - 0.8)
    for sign in (1, -1):
        # unit bus 0.22 past the poly bar that joins the gates; gate contact at the bar's end
        y_bus = sign * (ay2 + 0.7)
        box("Metal1", x0 + 0.22, y_bus, ax2 - 0.07, y_bus + sign * 0.5)
        stack(ax1, y_bus, ax2 - 0.07, y_bus + sign * 0.5, 1, 5)
        box("GatPoly", ax1 + 0.34, sign * (ay2 + 0.18), ax2 + 0.45, sign * (ay2 + 0.48))
        box("Cont", ax2 + 0.22, sign * (ay2 + 0.25), ax2 + 0.38, sign * (ay2 + 0.41))
    box("Metal1", ax2 + 0.17, ay1 - 0.46, ax2 + 0.43, ay2 + 0.46)  # gate strap
    label("Metal1", f"b{bit}", ax2 + 0.17, -1.0, ax2 + 0.43, 1.0)

    # INVERTER (bb = not b)
    xi = ax2 + 1.25                      # its gate pad 0.35 from the switch's poly bar
    mos("nmos", 0.5, 0.13, 1, xi, -2.0)
    mos("pmos", 1.0, 0.13, 1, xi, 0.6)   # 1.8 um of p-well to the NMOS, gate contact between
    box("GatPoly", xi + 0.34, -1.32, xi + 0.47, 0.42)
    box("GatPoly", xi - 0.45, -0.6, xi + 0.47, -0.3)
    box("Cont", xi - 0.38, -0.53, xi - 0.22, -0.37)
    box("Metal1", xi - 0.43, -0.58, xi - 0.17, -0.32)
    box("Metal1", ax2 + 0.17, -0.58, xi - 0.17, -0.32)        # b to the inverter
    box("Metal1", xi + 0.07, -1.5, xi + 0.23, 0.6)              # output column
    box("Metal1", xi + 0.005, -0.145, xi + 0.295, 0.145)       # output via to bb
    cuts("Via1", xi + 0.055, -0.095, xi + 0.245, 0.095, 0.19, 0.22)
    box("Metal1", xi + 0.58, -2.45, xi + 0.74, -1.5)            # source to the tie
    box("Metal1", xi + 0.58, 1.6, xi + 0.74, 2.45)
    pcell("ptap1", xi, -3.4, w="1u", l="1u")                    # its pSD 0.37 from the gate (pSD.j)
    pcell("ntap1", xi, 2.4, w="1u", l="1u")                     # 1 um for NBL.a
    box("NWell", xi - 0.31, 0.29, xi + 1.24, 3.64)
    box("Metal1", xi + 0.08, -3.37, xi + 1.75, -2.43)
    box("Metal1", xi + 0.08, 2.43, xi + 1.75, 3.37)
    stack(xi + 1.4, -3.2, xi + 1.7, -2.6, 1, 2)
    stack(xi + 1.4, 2.6, xi + 1.7, 3.2, 1, 2)
    box("Metal2", xi + 1.4, -2.6, xi + 1.7, TRACK["vss"])
    box("Metal2", xi + 1.4, 2.6, xi + 1.7, TRACK["vdd"])
    track_via("vss", xi + 1.4)
    track_via("vdd", xi + 1.4)
    inner = xi + 2.0 - x0

    # BIAS RESISTORS (rppd 19 um, about 10 kohm)
    x_bias = bias_resistor_pair(x0 + 0.2, ay2 + 1.2, 19)       # lower head on the unit bus
    box("Metal2", x_bias, -0.15, xi + 0.295, 0.15)              # inverter output to both

    # CAPACITORS, plates over the unit buses
    width = max(cap_w + 1.2, inner)
    cap_pair(x0 + width / 2, cap_w, cap_l, ay2 + 1.3)          # Metal5 plate 0.6 below, on the bus
    return x0 + width + GAP


# VARACTORS
def varactor(x0, index, w, ng):
    # I-MOS PMOS pair in one well: diffusions up (down) to the coupling cap, gates
    # toward the axis on vtune, the well tap on the axis
    x_v = x0 + 2.2                       # well 1 um clear of the resistor's pSD
    # 2 um fingers from y = 1.6, so that gate bar and contacts clear the well tap
    (ax1, ay1, ax2, ay2), columns, cell = mos("pmos", w, 0.35, ng, x_v, 1.6)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M0, x_v, -1.6)))
    for sign in (1, -1):
        for cx1, cx2 in columns:
            box("Metal1", cx1, sign * ay2, cx2, sign * (ay2 + 0.8))
        y_bus = sign * (ay2 + 0.7)
        box("Metal1", x0 + 0.22, y_bus, ax2 - 0.07, y_bus + sign * 0.5)
        stack(ax1, y_bus, ax2 - 0.07, y_bus + sign * 0.5, 1, 5)
        # gate bar 0.18 from the active area, contacts 0.25 from it (Cnt.e)
        box("GatPoly", ax1 + 0.34, sign * (ay1 - 0.48), ax2 - 0.34, sign * (ay1 - 0.18))
        pitch = 0.73                     # finger pitch of the PCell at l = 0.35 um
        for k in range(ng):
            xc = ax1 + 0.34 + k * pitch + 0.175
            box("Cont", xc - 0.08, sign * (ay1 - 0.41), xc + 0.08, sign * (ay1 - 0.25))
        box("Metal1", ax1 + 0.34, sign * (ay1 - 0.46), ax2 + 0.65, sign * (ay1 - 0.20))
        stack(ax2 + 0.35, sign * (ay1 - 0.46), ax2 + 0.65, sign * (ay1 - 0.16), 1, 2)
    box("Metal2", ax2 + 0.35, -(ay1 - 0.16), ax2 + 0.65, ay1 - 0.16)   # both gates to vtune
    track_via("vtune", ax2 + 0.35)
    pcell("ntap1", ax1, -0.5, w=f"{round(ax2 - ax1, 3)}u", l="1u")     # 1 um for NBL.a
    box("NWell", ax1 - 0.31, -ay2 - 0.31, ax2 + 0.31, ay2 + 0.31)
    box("Metal1", ax1 - 0.95, -0.45, ax1 + 0.5, 0.45)
    stack(ax1 - 0.95, -0.45, ax1 - 0.6, 0.45, 1, 2)
    box("Metal2", ax1 - 0.95, 0.45, ax1 - 0.65, TRACK["vdd"])
    track_via("vdd", ax1 - 0.95)
    inner = ax2 + 1.2 - x0

    # BIAS RESISTORS (rppd 19 um) to this varactor's gate-bias tap
    x_bias = bias_resistor_pair(x0 + 0.2, ay2 + 1.2, 19)
    track_via(f"vb{index}", x_bias)

    width = max(18 + 1.2, inner)
    cap_pair(x0 + width / 2, 18, 18, ay2 + 1.3)                # 490 fF coupling caps
    return x0 + width + GAP


# VARACTOR BIAS DIVIDER
def divider(x0):
    # rppd 3 um wide; the 86.4 um leg is two 43.2 um segments in series
    pcell("rppd", x0, -21.6, w="3u", l="43.2u", b=0)
    pcell("rppd", x0 + 4, -21.6, w="3u", l="43.2u", b=0)
    box("Metal1", x0 + 0.02, -22.03, x0 + 6.98, -21.73)
    heads = {}
    for name, x, l in (("d2", x0 + 8, 15.6), ("d1", x0 + 12, 14.4), ("d0", x0 + 16, 3.6)):
        pcell("rppd", x, 3.0, w="3u", l=f"{l}u", b=0)
        heads[name] = (x, 2.57, 3.0 + l + 0.13)

    def head_via(x, y_low, net):
        # via on a head whose Metal1 spans y_low .. y_low + 0.3, Metal2 down to the track
        stack(x, y_low, x + 0.3, y_low + 0.3, 1, 2)
        y = TRACK[net]
        box("Metal2", x, y_low, x + 0.3, y)
        track_via(net, x)
    head_via(x0 + 0.3, 21.73, "vb0")
    head_via(x0 + 4.3, 21.73, "vss")
    x, y_low, y_high = heads["d2"]
    head_via(x + 0.3, y_low, "vb0")
    head_via(x + 2.4, y_high, "vb1")
    x, y_low, y_high = heads["d1"]
    head_via(x + 0.3, y_low, "vb1")
    head_via(x + 2.4, y_high, "vb2")
    x, y_low, y_high = heads["d0"]
    head_via(x + 0.3, y_low, "vdd")
    head_via(x + 2.4, y_high, "vb2")
    return x0 + 19.2


# ASSEMBLY
x = 0.0
x = fixed_cap(x)
x_tracks = x
for bit, cap_w, cap_l, sw_w, ng in ((3, 24, 13.2, 64, 16), (2, 12, 13.2, 32, 8),
                                    (1, 12, 6.6, 16, 4), (0, 6, 6.6, 8, 2)):
    x = bank_bit(x, bit, cap_w, cap_l, sw_w, ng)
for index, w, ng in ((0, 12, 6), (1, 18, 9), (2, 24, 12)):
    x = varactor(x, index, w, ng)
x_spine = x - GAP
x = divider(x)

# TANK SPINES AND CONTROL TRACKS
box("TopMetal1", 0.0, SPINE_Y, x_spine, SPINE_Y + SPINE_W)
box("TopMetal1", 0.0, -SPINE_Y, x_spine, -SPINE_Y - SPINE_W)
label("TopMetal1", "tankp", x_spine / 2 - 2, SPINE_Y + 2, x_spine / 2 + 2, SPINE_Y + SPINE_W - 2)
label("TopMetal1", "tankn", x_spine / 2 - 2, -SPINE_Y - SPINE_W + 2, x_spine / 2 + 2, -SPINE_Y - 2)
for net, y in TRACK.items():
    box("Metal3", x_tracks, y - TRACK_W / 2, x, y + TRACK_W / 2)
    if net in ("vss", "vdd", "vtune"):
        label("Metal3", net, x - 1.0, y - TRACK_W / 2, x, y + TRACK_W / 2)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
top.flatten(True)
ly.write(OUT, options)
