# ------------------------------------------------------------------------------------------------------
# rw_core.py  layout of the translinear core
# ------------------------------------------------------------------------------------------------------
import pya

# ---- sizes (cells/rw_core.sch gives the reasons in full) ----------------------------------------------
UNITS   = 40                                     # units per loop device: dL per unit, halved loop poles
UNIT    = dict(w="30u", l="0.5u", ng="2")        # loop unit: IC0 at fast_hot, L for the poles
CASCODE = dict(w="150u", l="0.5u", ng="10")      # shifts and cascodes: partners see one VSD
ML      = dict(w="40u", l="1u", ng="4")          # level shift: two VSGs within 1.7 V at slow_cold
PS      = dict(w="2u", l="4u", ng="1")           # one vbp unit of the s3 source
PS_COUNT = 6                                     # 6 I0 into s3: shunt at 2 I0 with GM_V's op out of s3
MN      = dict(w="1u", l="6u", ng="1")           # s3 shunt: long for VGS >= 0.8 V and low loop gain
MQ      = dict(w="0.5u", l="0.5u", ng="1")       # pd clamps: least size
CC      = dict(w="25u", l="25u")                 # dominant pole of the s3 loop, on d3
RZ      = dict(w="1u", l="100u", b="0")          # zero of the s3 loop near 1 MHz

# ---- floor plan ---------------------------------------------------------------------------------------
ROWS      = 4            # unit rows in each well
ROW_PITCH = 20.5         # unit finger 15 um, gate tracks above, the row's n-well tie below
MID_GAP   = 10.0         # between the wells: the three gate verticals
WIRE      = 0.4          # metal2 and metal3 wires
LINE      = 0.9          # pitch of the horizontal lines in the routing channels

LAYER = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Via2": 29,
         "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
         "ThickGateOx": 44, "TopVia1": 125, "TopMetal1": 126}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("rw_core")
flip = False            # draw mirrored about XMID (the s3 half)


def um(value):
    return float(value.rstrip("u"))


def mirror(x):
    return 2 * XMID - x if flip else x


def rect(layer, x1, y1, x2, y2):
    xa, xb = sorted((mirror(x1), mirror(x2)))
    top.shapes(ly.layer(LAYER[layer], 0)).insert(pya.DBox(xa, min(y1, y2), xb, max(y1, y2)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(layer, x1, x2, y, width=WIRE):
    rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=WIRE):
    rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def stack(x, y, low, high):
    for level in range(low, high):
        square(VIAS[level - 1], x, y, 0.19)
        square(METALS[level - 1], x, y, 0.32 if level == 1 else 0.4)
        square(METALS[level], x, y, 0.4)


def label(net, layer, x, y):
    shapes = top.shapes(ly.layer(LAYER[layer], 2))
    shapes.insert(pya.DBox(mirror(x) - 0.1, y - 0.1, mirror(x) + 0.1, y + 0.1))
    shapes.insert(pya.DText(net, mirror(x), y))


def place(name, params, x, y, width, angle=0):
    cell = ly.create_cell(name, "SG13_dev", params)
    left = min(mirror(x), mirror(x + width))
    shift = width if angle == 90 else 0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, angle, False, left + shift, y)))


def tap(name, x1, x2, y):
    """A 1 um wide tie along x from x1 to x2, its metal1 centred at y + 0.5."""
    place(name, {"w": "1u", "l": f"{x2 - x1:.2f}u"}, x1, y, x2 - x1, angle=90)


def mos(name, size, x, y):
    """The PCell with its fingers joined by a poly bar and a metal1 strap above the active.
    Returns the stripe centres (source first), the finger height and the strap's centre line."""
    w, l, ng = um(size["w"]), um(size["l"]), int(size["ng"])
    pitch, height = l + 0.38, w / ng
    place("pmosHV" if name == "p" else "nmosHV", size, x, y, ng * pitch + 0.3)
    rect("GatPoly", x + 0.34, y + height + 0.15, x + 0.34 + (ng - 1) * pitch + l, y + height + 0.48)
    centres = [x + 0.34 + k * pitch + l / 2 for k in range(ng)]
    for c in centres:
        rect("Cont", c - 0.08, y + height + 0.25, c + 0.08, y + height + 0.41)
    end = 0.13 if ng > 1 else 0.2                # a lone contact's strap keeps the metal1 area
    rect("Metal1", centres[0] - end, y + height + 0.2, centres[-1] + end, y + height + 0.46)
    return [x + 0.15 + k * pitch for k in range(ng + 1)], height, y + height + 0.33


def stub(x, y_from, y_to):
    rect("Metal1", x - 0.08, y_from, x + 0.08, y_to)


# ---- derived positions ------------------------------------------------------------------------------
UNIT_PITCH = 2 * (um(UNIT["l"]) + 0.38)           # neighbours share a source stripe
COLUMNS = 3 * UNITS // ROWS                       # loop units in a row, every device of the well
ROW_UNITS = COLUMNS + 2                           # with a dummy at each end
RW = (ROW_UNITS - 1) * UNIT_PITCH + UNIT_PITCH + 0.3
XMID = RW + MID_GAP / 2
FINGER = um(UNIT["w"]) / int(UNIT["ng"])
DRAIN_Y = [3.5, 7.5, 11.5]                        # drain tracks over the active, by role
GATE_Y = [FINGER + 0.95 + 1.0 * j for j in range(3)]   # spaced out: the loop gates couple less
SIDE_X = {"s": -6.6, 0: -5.4, 1: -4.2, 2: -3.0}   # verticals outside each well
GATE_X = [XMID - 2, XMID, XMID + 2]               # gate verticals g1 g2 g5 between the wells
XI3 = -8.4                                        # d3 vertical, outside the s3 well
TOP_ROW = (ROWS - 1) * ROW_PITCH

# Each row is a palindrome of the three roles, shifted by one in the inner rows, so every device
# has its centroid at the centre of its well.
PATTERN = []
for r in range(ROWS):
    shift = min(r, ROWS - 1 - r) % 3
    half = [(k + shift) % 3 for k in range(COLUMNS // 2)]
    PATTERN.append([-1] + half + half[::-1] + [-1])
for role in range(3):
    assert sum(row.count(role) for row in PATTERN) == UNITS

CHANNEL = ["c6", "c4", "g1", "g2", "g5", "c3"]    # lines between the arrays and the cascodes
CHANNEL_Y = {net: TOP_ROW + GATE_Y[2] + 1.5 + LINE * k for k, net in enumerate(CHANNEL)}
CASCODE_Y = CHANNEL_Y["c3"] + 3.5
CASCODE_H = um(CASCODE["w"]) / int(CASCODE["ng"])
UPPER = ["i1", "i2", "i5"]                        # lines above the cascodes
UPPER_Y = {net: CASCODE_Y + CASCODE_H + 2.0 + LINE * k for k, net in enumerate(UPPER)}
TOP_Y = UPPER_Y["i5"] + 1.5
points = {}                                       # where each channel line is tapped


def tapped(net, x):
    points.setdefault(net, []).append(mirror(x))


# ---- loop arrays ------------------------------------------------------------------------------------
def well(right, drains):
    """One well of 3 x UNITS units. drains: the drain nets of roles 0, 1, 2 (the gates are g1 g2 g5)."""
    global flip
    flip = right
    for r in range(ROWS):
        y = r * ROW_PITCH
        tap("ntap1", 0, RW, y - 2.0)
        rect("Metal1", SIDE_X["s"], y - 1.92, 0.2, y - 1.08)
        stack(SIDE_X["s"], y - 1.5, 1, 3)
        for c, role in enumerate(PATTERN[r]):
            x = c * UNIT_PITCH
            stripes, height, strap = mos("p", UNIT, x, y)
            stub(stripes[0], y - 1.5, y)
            stub(stripes[2], y - 1.5, y)
            if role < 0:
                # dummy: gate and drain on the source
                stub(stripes[1], y - 1.5, y)
                rect("Metal1", stripes[0] - 0.08, y + height, stripes[0] + 0.08, strap + 0.13)
                rect("Metal1", stripes[0] - 0.08, strap - 0.13, stripes[1], strap + 0.13)
                continue
            stack(stripes[1], y + DRAIN_Y[role], 1, 2)
            track = role
            rect("Metal1", stripes[1] - 0.13, strap - 0.13, stripes[1] + 0.13, y + GATE_Y[track] + 0.15)
            stack(stripes[1], y + GATE_Y[track], 1, 2)
        for role in range(3):
            hwire("Metal2", SIDE_X[role], RW - 0.5, y + DRAIN_Y[role])
            stack(SIDE_X[role], y + DRAIN_Y[role], 2, 3)
    for role in range(3):
        vwire("Metal3", SIDE_X[role], DRAIN_Y[role], CHANNEL_Y[drains[role]])
        stack(SIDE_X[role], CHANNEL_Y[drains[role]], 2, 3)
        tapped(drains[role], SIDE_X[role])
    vwire("Metal3", SIDE_X["s"], -1.5, TOP_ROW - 1.5)
    rect("NWell", -1.0, -2.6, RW + 1.0, TOP_ROW + FINGER + 1.0)


well(False, ["g1", "c4", "c6"])
well(True, ["c3", "g2", "g5"])
flip = False

# gate tracks run on through both wells; the gate verticals take them down to the clamps
for r in range(ROWS):
    for j in range(3):
        y = r * ROW_PITCH + GATE_Y[j]
        hwire("Metal2", UNIT_PITCH + 0.9, 2 * XMID - UNIT_PITCH - 0.9, y, width=0.3)
        stack(GATE_X[j], y, 2, 3)
MQ_Y = -10.0
for j, net in enumerate(["g1", "g2", "g5"]):
    vwire("Metal3", GATE_X[j], MQ_Y + 0.25, CHANNEL_Y[net])
    stack(GATE_X[j], CHANNEL_Y[net], 2, 3)
    tapped(net, GATE_X[j])


# ---- shifts and cascodes, each in its own well tied to its source ------------------------------------
def cascode(right, x, source, drain, gate):
    global flip
    flip = right
    y = CASCODE_Y
    stripes, height, strap = mos("p", CASCODE, x, y)
    width = stripes[-1] + 0.15 - x
    tap("ntap1", x, x + width, y - 2.0)
    for s in stripes[0::2]:
        stub(s, y - 1.5, y)
    for d in stripes[1::2]:
        stack(d, y + 7.5, 1, 2)
    hwire("Metal2", stripes[1], stripes[-2], y + 7.5)
    rect("NWell", x - 1.0, y - 2.6, x + width + 1.0, y + height + 1.0)
    # source down to its channel line
    centre = x + width / 2
    stack(centre, y - 1.5, 1, 3)
    vwire("Metal3", centre, CHANNEL_Y[source], y - 1.5)
    stack(centre, CHANNEL_Y[source], 2, 3)
    tapped(source, centre)
    # gate up to its line; a shift's drain joins its gate
    xg = x + 0.34 + 2 * (um(CASCODE["l"]) + 0.38) + um(CASCODE["l"]) / 2
    if drain == gate:
        vwire("Metal2", xg, y + 7.5, strap)
    stack(xg, strap, 1, 3)
    vwire("Metal3", xg, strap, UPPER_Y[gate])
    stack(xg, UPPER_Y[gate], 2, 3)
    tapped(gate, xg)
    xd = xg + 4.4
    if drain == "i3":
        hwire("Metal2", XI3, stripes[1], y + 7.5)
        stack(XI3, y + 7.5, 2, 3)
        label("i3", "Metal3", XI3, y + 7.5)
    elif drain != gate:
        stack(xd, y + 7.5, 2, 3)
        vwire("Metal3", xd, y + 7.5, TOP_Y)
        label(drain, "Metal3", xd, TOP_Y)


for k, (left, right) in enumerate([(("g1", "i1", "i1"), ("c3", "i3", "i1")),
                                   (("c4", "o4", "i2"), ("g2", "i2", "i2")),
                                   (("c6", "o6", "i5"), ("g5", "i5", "i5"))]):
    cascode(False, 3.0 + 14.0 * k, *left)
    cascode(True, 3.0 + 14.0 * k, *right)
flip = False

for net, y in list(CHANNEL_Y.items()) + list(UPPER_Y.items()):
    hwire("Metal2", min(points[net]), max(points[net]), y)
for net in UPPER:
    label(net, "Metal2", min(points[net]), UPPER_Y[net])


# ---- level shift, s3 source and pd clamps in one vdd well --------------------------------------------
WELL_Y = -22.0
tap("ntap1", -8.0, 2 * XMID + 8.0, WELL_Y + 1.0)
label("vdd", "Metal1", -6.0, WELL_Y + 1.5)
rect("NWell", -9.0, WELL_Y, 2 * XMID + 9.0, -6.0)

# ML: diode from vdd to s1, its drain under the s1 vertical
stripes, height, strap = mos("p", ML, -4.0, -17.0)
for s in stripes[0::2]:
    stub(s, WELL_Y + 1.5, -17.0)
for d in stripes[1::2]:
    stack(d, -12.0, 1, 2)
hwire("Metal2", SIDE_X["s"], stripes[-2], -12.0)
stack(SIDE_X["s"], -12.0, 2, 3)
vwire("Metal3", SIDE_X["s"], -12.0, -1.5)
xg = -4.0 + 0.34 + um(ML["l"]) + 0.38 + um(ML["l"]) / 2
vwire("Metal2", xg, -12.0, strap)
stack(xg, strap, 1, 2)

# MQ1 MQ2 MQ5: drains under the gate verticals, gates on one pdb strap
for j in range(3):
    stripes, height, strap = mos("p", MQ, GATE_X[j] - 1.03, MQ_Y)
    stub(stripes[0], WELL_Y + 1.5, MQ_Y)
    stack(stripes[1], MQ_Y + 0.25, 1, 3)
rect("Metal1", GATE_X[0] - 0.6, strap - 0.13, GATE_X[2] - 0.3, strap + 0.13)
label("pdb", "Metal1", GATE_X[1] - 0.44, strap)

# PS[5:0]: drains on an s3 line to the s3 vertical, gates on one vbp strap
S3_X = 2 * XMID - SIDE_X["s"]
ps_pitch = um(PS["l"]) + 1.5
PS_X = [S3_X - 2.0 - ps_pitch * (PS_COUNT - k) for k in range(PS_COUNT)]
for x in PS_X:
    stripes, height, strap = mos("p", PS, x, -12.0)
    stub(stripes[0], WELL_Y + 1.5, -12.0)
    stack(stripes[1], -11.0, 1, 2)
hwire("Metal2", PS_X[0] + 0.15 + um(PS["l"]) + 0.38, S3_X, -11.0)
stack(S3_X, -11.0, 2, 3)
ps_gate = [x + 0.34 + um(PS["l"]) / 2 for x in (PS_X[0], PS_X[-1])]
rect("Metal1", ps_gate[0] - 0.2, strap - 0.13, ps_gate[1] + 0.2, strap + 0.13)
label("vbp", "Metal1", ps_gate[0], strap)


# ---- shunt, d3 clamp, substrate ties, CC and RZ ------------------------------------------------------
N_Y = -27.0
TIE_Y = -31.0
tap("ptap1", -8.0, 2 * XMID + 10.0, TIE_Y)
label("vss", "Metal1", -6.0, TIE_Y + 0.5)

mn_x = S3_X - 0.15 - (um(MN["l"]) + 0.38)       # its drain under the s3 vertical
stripes, height, strap = mos("n", MN, mn_x, N_Y)
stub(stripes[0], TIE_Y + 0.5, N_Y)
stack(stripes[1], N_Y + 0.5, 1, 3)
vwire("Metal3", S3_X, N_Y + 0.5, TOP_ROW - 1.5)
label("s3", "Metal3", S3_X, -20.0)
label("s3g", "Metal1", mn_x + 0.34 + um(MN["l"]) / 2, strap)

I3_X = 2 * XMID - XI3
stripes, height, strap = mos("n", MQ, I3_X - 1.03, N_Y)
stub(stripes[0], TIE_Y + 0.5, N_Y)
stack(stripes[1], N_Y + 0.25, 1, 3)
label("pd", "Metal1", stripes[0] + 0.44, strap)
# one thick-oxide region over MN and MQ3, which sit closer than TGO.e
rect("ThickGateOx", mn_x - 0.27, N_Y - 0.52, I3_X + 0.42, N_Y + 1.52)

# CC: top plate (d3) out on TopMetal1 to a via stack on the d3 vertical, bottom plate to RZ
CC_X, CC_Y = I3_X - um(CC["w"]) - 2.0, -37.0 - um(CC["l"])
place("cmim", CC, CC_X, CC_Y, um(CC["w"]))
tab_y = CC_Y + um(CC["l"]) / 2
rect("TopMetal1", CC_X + um(CC["w"]) - 1.0, tab_y - 1.0, I3_X + 1.0, tab_y + 1.0)
square("Metal5", I3_X, tab_y, 1.6)
square("TopVia1", I3_X, tab_y, 0.42)
stack(I3_X, tab_y, 3, 5)
vwire("Metal3", I3_X, tab_y, CASCODE_Y + 7.5)

RZ_Y = -35.5
rz_right = CC_X + 5.0
place("rhigh", RZ, rz_right - um(RZ["l"]), RZ_Y, um(RZ["l"]), angle=90)
stack(rz_right + 0.28, RZ_Y + 0.5, 1, 5)
rect("Metal5", rz_right + 0.08, CC_Y + um(CC["l"]), rz_right + 0.48, RZ_Y + 0.7)
left_end = rz_right - um(RZ["l"]) - 0.28
rect("Metal1", left_end - 0.13, RZ_Y + 0.5, left_end + 0.13, TIE_Y + 0.5)

# bias lines that the core does not use keep their pins
for k, net in enumerate(["vbpc", "vbn", "vbnc"]):
    square("Metal2", -6.0 + 2.0 * k, TIE_Y - 3.0, 0.6)
    label(net, "Metal2", -6.0 + 2.0 * k, TIE_Y - 3.0)

ly.write(globals().get("out", "build/gds/rw_core.gds"))
