# ==================================================================================================
# rw_mirror.py: subtraction mirror with a driven gate, layout
# ==================================================================================================
import pya

# --------------------------------------------------------------------------------------------------
# Sizes (um), as the schematic's
# --------------------------------------------------------------------------------------------------
PAIR_W       = 64.0   # MA, MB total width: 672 um^2 each for matching
PAIR_L       = 10.5
PAIR_UNITS   = 2      # units a device, even: A B B A repeated keeps one common centroid
SINK_W       = 4.0    # MSB unit, the vbn unit's size
SINK_L       = 16.0
SINK_UNITS   = 10

# middle row, left to right: name, kind, w, l, fingers, well net (None for NMOS), even strips' net,
# odd strips' net, gate net; even strips on vss run down to the tie line
MIDDLE = [
    ("MCA",  "nmosHV", 50.0, 2.0,  5, None, "xa",  "in",  "vc"),
    ("MCB",  "nmosHV", 50.0, 2.0,  5, None, "xb",  "out", "vc"),
    ("MF",   "nmosHV", 40.0, 1.0,  4, None, "gd",  "vdd", "in"),
    ("MC",   "nmosHV", 20.0, 14.0, 2, None, "vss", "vss", "in"),
    ("MQ",   "pmosHV", 1.0,  2.1,  1, "vc", "vc",  "vss", "vss"),
    ("MKQ",  "pmosHV", 2.0,  8.0,  1, "vdd", "vc", "vdd", "vbp"),
    ("MKAC", "pmosHV", 2.0,  1.0,  1, "ka", "ka",  "in",  "vbpc"),
    ("MKA",  "pmosHV", 2.0,  8.0,  1, "vdd", "ka", "vdd", "vbp"),
    ("MKB",  "pmosHV", 2.0,  8.0,  1, "vdd", "kb", "vdd", "vbp"),
    ("MKBC", "pmosHV", 2.0,  1.0,  1, "kb", "kb",  "out", "vbpc"),
]

# --------------------------------------------------------------------------------------------------
# Floor plan (um)
# --------------------------------------------------------------------------------------------------
UNIT_GAP     = 0.8    # Activ gap between units; room for two drain pads side by side
RING_GAP     = 1.2    # device Activ to the ring's inner edge (pSD to N+ Activ and M1 clearance)
RING_WIDTH   = 0.6    # ring Activ and Metal1 width, one row of contacts
BUS_WIDTH    = 0.3    # M2 buses and M3 risers, kept under 0.39 um so the wide-line space rule stays out
BUS_PITCH    = 0.7    # bus centre to centre, 0.4 um of M2 space
MIDDLE_Y     = 36.2   # bottom of the middle row's Activ, above the buses and the tie line
TIE_Y        = 34.2   # substrate tie line across the cell, for the pair row's tops and the middle row (LU.b)
TIE_HEIGHT   = 0.4
WELL_TAP     = 1.0    # ntap1 side (NBL.a wants 1 um)
WELL_ENC     = 0.62   # NWell round P+ Activ and round the tap (NW.c1, NW.e1)
ODD_DROP     = 0.25   # middle row: odd strips' pad centre below the Activ
EVEN_DROP    = 0.85   # middle row: even rail's centre below the Activ, 0.3 um of M1 under the odd pads
UPPER_RISE   = 0.8    # middle row's highest gate bar to the first upper bus centre, M2 space to a riser's pad
TAP_RISE     = 0.5    # well tap above the middle row's Activ bottom
DEVICE_GAP   = 2.0    # Activ to Activ between middle-row devices of one well or none
WELL_GAP     = 2.2    # NWell to NWell of different nets (NW.b1 is 1.8), and NWell to N+ Activ
MIDDLE_X0    = 1.0

# kit rules used by the hand-drawn parts
CONT         = 0.16   # Cnt.a
CONT_SPACE   = 0.18   # Cnt.b
CONT_ENC     = 0.07   # Cnt.c, Cnt.d
CONT_TO_ACT  = 0.30   # gate contact to Activ, Cnt.e is 0.14
M1_SPACE     = 0.18   # M1.b
M1_END       = 0.05   # M1.c1, Metal1 endcap of Cont
VIA          = 0.19   # V1.a, V2.a
VIA_SPACE    = 0.26   # V1.b is 0.22
VIA_END      = 0.05   # V1.c1, Mn.c1: metal endcap of a via
M2_PAD       = 0.55   # a lone Metal2 pad's length, for M2.d (0.144 um^2)
SD_STRIP     = 0.16   # the PCell's source and drain Metal1
SD_OFFSET    = 0.07   # the PCell's strip from the Activ edge
POLY_OVER    = 0.34   # the PCell's Activ beyond the gate, each side
FINGER_STEP  = 0.38   # the PCell's finger pitch beyond L
TGO_ENC      = 0.5    # ThickGateOx round the ring (TGO.a is 0.27)
PSD_ENC      = 0.1    # pSD round the ring Activ (pSD.c1 is 0.03)

# --------------------------------------------------------------------------------------------------
# Layers
# --------------------------------------------------------------------------------------------------
ACTIV, GATPOLY, CONTACT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), \
    (10, 0), (29, 0), (30, 0)
PSD, TGO, NWELL = (14, 0), (44, 0), (31, 0)
METAL1_PIN, METAL2_PIN = (8, 2), (10, 2)

output = globals().get("out", "build/gds/rw_mirror.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("rw_mirror")


def um(value):
    return int(round(value / layout.dbu))


def rect(layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    top.shapes(index).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(pin, text, x1, y1, x2, y2):
    rect(pin, x1, y1, x2, y2)
    index = layout.layer(*pin)
    top.shapes(index).insert(pya.Text(text, pya.Trans(pya.Vector(um((x1 + x2) / 2), um((y1 + y2) / 2)))))


def device(kind, x, y, width, length, fingers=1):
    # width is the device's total, as the PCell takes it
    cell = layout.create_cell(kind, "SG13_dev",
                              {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)})
    if cell is None:
        raise RuntimeError(f"SG13_dev {kind} not found: set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Vector(um(x), um(y)))))


def well_tap(x, y):
    cell = layout.create_cell("ntap1", "SG13_dev", {"w": f"{WELL_TAP}u", "l": f"{WELL_TAP}u"})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Vector(um(x), um(y)))))


def contact_row(x1, x2, y):
    count = int((x2 - x1 + CONT_SPACE + 1e-6) // (CONT + CONT_SPACE))
    span = count * (CONT + CONT_SPACE) - CONT_SPACE
    start = x1 + (x2 - x1 - span) / 2
    for k in range(count):
        cx = start + k * (CONT + CONT_SPACE)
        rect(CONTACT, cx, y, cx + CONT, y + CONT)
    return start, start + span


def via_row(x1, x2, yc, most=None):
    pitch = VIA + VIA_SPACE
    count = int((x2 - x1 + VIA_SPACE) // pitch)
    if most:
        count = min(count, most)
    span = count * pitch - VIA_SPACE
    start = x1 + (x2 - x1 - span) / 2
    for k in range(count):
        vx = start + k * pitch
        rect(VIA1, vx, yc - VIA / 2, vx + VIA, yc + VIA / 2)


def via_pad(xc, yc, via=VIA1, lower=METAL1, upper=METAL2):
    half = VIA / 2 + VIA_END
    rect(lower, xc - half, yc - half, xc + half, yc + half)
    rect(upper, xc - half, yc - half, xc + half, yc + half)
    rect(via, xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)


def riser(xc, y1, y2):
    # M1 pad at y1 up through Via1, Via2 and Metal3 to an M2 bus at y2
    via_pad(xc, y1)
    via_pad(xc, y1, VIA2, METAL2, METAL3)
    half = VIA / 2 + VIA_END
    rect(METAL2, xc - half, y1 - M2_PAD / 2, xc + half, y1 + M2_PAD / 2)
    via_pad(xc, y2, VIA2, METAL2, METAL3)
    rect(METAL3, xc - BUS_WIDTH / 2, min(y1, y2), xc + BUS_WIDTH / 2, max(y1, y2))


def lift(xc, y1, y2):
    # an M2 rail at y1 up through Via2 and Metal3 to an M2 bus at y2
    via_pad(xc, y1, VIA2, METAL2, METAL3)
    via_pad(xc, y2, VIA2, METAL2, METAL3)
    rect(METAL3, xc - BUS_WIDTH / 2, min(y1, y2), xc + BUS_WIDTH / 2, max(y1, y2))


def gate_contact(x, y_edge, length, down=False):
    # poly stub beyond the channel with a contact row and its Metal1 bar; returns the bar
    poly_x1, poly_x2 = x + POLY_OVER, x + POLY_OVER + length
    if down:
        cont_y = y_edge - CONT_TO_ACT - CONT
        rect(GATPOLY, poly_x1, cont_y - CONT_ENC, poly_x2, y_edge)
    else:
        cont_y = y_edge + CONT_TO_ACT
        rect(GATPOLY, poly_x1, y_edge, poly_x2, cont_y + CONT + CONT_ENC)

    # the bar keeps the M1 space from the strips beside it
    keep = SD_OFFSET + SD_STRIP + M1_SPACE + M1_END
    first, last = contact_row(max(poly_x1 + CONT_ENC, x + keep),
                              min(poly_x2 - CONT_ENC, x + length + 2 * POLY_OVER - keep), cont_y)
    bar = (first - M1_END, cont_y - M1_END, last + M1_END, cont_y + CONT + M1_END)
    rect(METAL1, *bar)
    return bar


def strip_x(x, side, pitch):
    # centre of the PCell's left or right source/drain strip
    return x + SD_OFFSET + SD_STRIP / 2 if side == "left" else x + pitch - SD_OFFSET - SD_STRIP / 2


def strip(xc, y1, y2):
    rect(METAL1, xc - SD_STRIP / 2, min(y1, y2), xc + SD_STRIP / 2, max(y1, y2))


# --------------------------------------------------------------------------------------------------
# Middle-row device: fingers side by side, the gates joined by a poly bar on top with a Metal1 bar,
# even strips down to a Metal1 rail, odd strips down to Via1 pads on a Metal2 rail
# --------------------------------------------------------------------------------------------------


def fingered(kind, x, y, width, length, fingers):
    finger_w = width / fingers
    device(kind, x, y, width, length, fingers)
    step = length + FINGER_STEP
    strips = [x + SD_OFFSET + SD_STRIP / 2 + k * step for k in range(fingers + 1)]
    top_y = y + finger_w

    # gates: each finger's poly up to a common bar
    bar_y = top_y + CONT_TO_ACT - CONT_ENC
    gate_x1 = x + POLY_OVER
    gate_x2 = x + POLY_OVER + (fingers - 1) * step + length
    for k in range(fingers):
        gx = x + POLY_OVER + k * step
        rect(GATPOLY, gx, top_y, gx + length, bar_y)
    rect(GATPOLY, gate_x1, bar_y, gate_x2, bar_y + CONT + 2 * CONT_ENC)
    first, last = contact_row(gate_x1 + CONT_ENC, gate_x2 - CONT_ENC, bar_y + CONT_ENC)
    gate_bar = (first - M1_END, bar_y + CONT_ENC - M1_END, last + M1_END, bar_y + CONT_ENC + CONT + M1_END)
    rect(METAL1, *gate_bar)

    # sources and drains below
    odd_y, even_y = y - ODD_DROP, y - EVEN_DROP
    even = strips[0::2]
    odd = strips[1::2]
    for xc in even:
        strip(xc, y, even_y - BUS_WIDTH / 2)
    rect(METAL1, min(even) - SD_STRIP / 2, even_y - BUS_WIDTH / 2, max(even) + SD_STRIP / 2,
         even_y + BUS_WIDTH / 2)
    for xc in odd:
        strip(xc, y, odd_y)
        via_pad(xc, odd_y)
    half = max(VIA / 2 + VIA_END, M2_PAD / 2)
    rect(METAL2, min(odd) - half, odd_y - BUS_WIDTH / 2, max(odd) + half, odd_y + BUS_WIDTH / 2)
    return {"even": even, "odd": odd, "even_y": even_y, "odd_y": odd_y, "gate": gate_bar,
            "top": top_y, "right": x + fingers * step + SD_OFFSET * 2 + SD_STRIP}


def well(x1, y1, x2, y2):
    rect(NWELL, x1 - WELL_ENC, y1 - WELL_ENC, x2 + WELL_ENC, y2 + WELL_ENC)


# --------------------------------------------------------------------------------------------------
# Pair row: dummy A B B A dummy, sources on the outer side of each A and the shared middle
# --------------------------------------------------------------------------------------------------
unit_w = PAIR_W / PAIR_UNITS
group = [("A", "vss", "xa"), ("B", "xb", "vss"), ("B", "vss", "xb"), ("A", "xa", "vss")]
row = [("dummy", "vss", "vss")] + group * (PAIR_UNITS // 2) + [("dummy", "vss", "vss")]
pair_pitch = PAIR_L + 2 * POLY_OVER
ring_bottom = -RING_GAP
bus_g_y = unit_w + CONT_TO_ACT + CONT / 2
bus_y = {"g": bus_g_y, "xa": bus_g_y + BUS_PITCH, "xb": bus_g_y + 2 * BUS_PITCH}

x = 0.0
units = []
for name, left, right in row:
    device("nmosHV", x, 0.0, unit_w, PAIR_L)
    bar = gate_contact(x, unit_w, PAIR_L)
    units.append((name, x, left, right, bar))
    x += pair_pitch + UNIT_GAP
row_right = x - UNIT_GAP

bus_x = {"g": [], "xa": [], "xb": []}
for index, (name, x, left, right, bar) in enumerate(units):
    for side, net in (("left", left), ("right", right)):
        xc = strip_x(x, side, pair_pitch)
        if net == "vss":
            strip(xc, ring_bottom, 0.0)
        else:
            strip(xc, unit_w, bus_y[net] + VIA / 2 + VIA_END)
            via_pad(xc, bus_y[net])
            bus_x[net].append(xc)
    if name == "dummy":
        # dummy gate tied to its outer strip, which runs to the ring
        first = index == 0
        tie = strip_x(x, "left" if first else "right", pair_pitch)
        strip(tie, 0.0, bar[3])
        rect(METAL1, tie, bar[1], bar[0] if first else bar[2], bar[3])
    else:
        via_row(bar[0] + VIA_END, bar[2] - VIA_END, bus_y["g"], most=6)
        bus_x["g"] += [bar[0], bar[2]]

# --------------------------------------------------------------------------------------------------
# Middle row: the cascodes, the follower, the capacitor, the cascode bias and the keep-alive sources, each PMOS
# in a well of its own with its tap at the right
# --------------------------------------------------------------------------------------------------
placed = []
x = MIDDLE_X0
for index, (name, kind, width, length, fingers, well_net, even_net, odd_net, gate_net) in enumerate(MIDDLE):
    previous_well = MIDDLE[index - 1][5] if index else None
    if index == 0:
        x += WELL_ENC if well_net else 0.0
    elif well_net is None and previous_well is None:
        x += DEVICE_GAP
    else:
        # close the last well with its tap, keep NW.b1 to the next well or the NMOS Activ beyond
        x += (WELL_ENC + WELL_TAP + WELL_ENC if previous_well else 0.0) + WELL_GAP
        x += WELL_ENC if well_net else 0.0
    dev = fingered(kind, x, MIDDLE_Y, width, length, fingers)
    dev.update(name=name, x=x, well=well_net, nets=(even_net, odd_net, gate_net))
    placed.append(dev)
    x = dev["right"]
    previous_well = well_net
middle_right = x + (WELL_TAP + 2 * WELL_ENC if previous_well else 0.0)

middle_top = max(d["gate"][3] for d in placed)
UPPER = ("in", "out", "vbnc", "vc", "vdd", "vbp", "vbpc", "ka", "kb", "gd", "vbn")
upper_y = {net: middle_top + UPPER_RISE + BUS_PITCH * i for i, net in enumerate(UPPER)}
upper_x = {net: [] for net in UPPER}


def to_net(xc, y, net, rail):
    # a rail (M1 or M2) or a gate pad at y to its net's bus
    if net == "vss":
        strip(xc, TIE_Y + TIE_HEIGHT, y)
    elif net in bus_y:
        riser(xc, y, bus_y[net])
        bus_x[net].append(xc)
    elif rail == "m2":
        lift(xc, y, upper_y[net])
        upper_x[net].append(xc)
    else:
        riser(xc, y, upper_y[net])
        upper_x[net].append(xc)


# a well with its own tap for every PMOS, so that no P+ Activ is far from a tap (LU.a)
groups = [(dev["well"], [dev]) for dev in placed if dev["well"] is not None]
for net, members in groups:
    tap_x = members[-1]["right"] + WELL_ENC
    tap_y = MIDDLE_Y + TAP_RISE
    well_tap(tap_x, tap_y)
    well(members[0]["x"], MIDDLE_Y, tap_x + WELL_TAP, max([d["top"] for d in members] + [tap_y + WELL_TAP]))
    to_net(tap_x + WELL_TAP / 2, tap_y + WELL_TAP / 2, net, "m1")

for dev in placed:
    even_net, odd_net, gate_net = dev["nets"]
    to_net(dev["even"][0], dev["even_y"], even_net, "m1")
    to_net(dev["odd"][-1], dev["odd_y"], odd_net, "m2")
    xc = (dev["gate"][0] + dev["gate"][2]) / 2
    yc = (dev["gate"][1] + dev["gate"][3]) / 2
    to_net(xc, yc, gate_net, "m1")

# --------------------------------------------------------------------------------------------------
# Sink row, upside down: MSB's units, gates on the upper vbn bus, drains down to gd, sources to the ring
# --------------------------------------------------------------------------------------------------
sink_pitch = SINK_L + 2 * POLY_OVER
copy_y = upper_y["vbn"] + CONT / 2 + CONT_TO_ACT
x = 0.0
for _ in range(SINK_UNITS):
    device("nmosHV", x, copy_y, SINK_W, SINK_L)
    bar = gate_contact(x, copy_y, SINK_L, down=True)
    via_row(bar[0] + VIA_END, bar[2] - VIA_END, upper_y["vbn"], most=6)
    upper_x["vbn"] += [bar[0], bar[2]]
    drain_x = strip_x(x, "left", sink_pitch)
    strip(drain_x, copy_y, upper_y["gd"] - VIA / 2 - VIA_END)
    via_pad(drain_x, upper_y["gd"])
    upper_x["gd"].append(drain_x)
    x += sink_pitch + UNIT_GAP
copy_right = x - UNIT_GAP
ring_top = copy_y + SINK_W + RING_GAP
x = 0.0
for _ in range(SINK_UNITS):
    strip(strip_x(x, "right", sink_pitch), copy_y + SINK_W, ring_top)
    x += sink_pitch + UNIT_GAP

# --------------------------------------------------------------------------------------------------
# Buses, each labelled port's bus reaching the cell's left side
# --------------------------------------------------------------------------------------------------
half = VIA / 2 + VIA_END
for net, xs in bus_x.items():
    rect(METAL2, min(xs) - half, bus_y[net] - BUS_WIDTH / 2, max(xs) + half, bus_y[net] + BUS_WIDTH / 2)
UPPER_PORTS = ("in", "out", "vbnc", "vdd", "vbp", "vbpc", "vbn", "gd")
for net in UPPER_PORTS:
    upper_x[net].append(0.0)

# No device inside hangs on vbnc any more; the port stays for the channel's wiring, on a stub.
upper_x["vbnc"].append(2.0)
for net, xs in upper_x.items():
    if not xs:
        raise RuntimeError(f"rw_mirror: nothing drawn on the {net} bus")
    rect(METAL2, min(xs) - half, upper_y[net] - BUS_WIDTH / 2, max(xs) + half, upper_y[net] + BUS_WIDTH / 2)

# --------------------------------------------------------------------------------------------------
# Substrate ring, ThickGateOx over everything
# --------------------------------------------------------------------------------------------------
ring_left, ring_right = -RING_GAP, max(row_right, middle_right, copy_right) + RING_GAP
outer = (ring_left - RING_WIDTH, ring_bottom - RING_WIDTH, ring_right + RING_WIDTH, ring_top + RING_WIDTH)
sides = [(outer[0], outer[1], outer[2], ring_bottom), (outer[0], ring_top, outer[2], outer[3]),
         (outer[0], ring_bottom, ring_left, ring_top), (ring_right, ring_bottom, outer[2], ring_top)]
for x1, y1, x2, y2 in sides:
    rect(ACTIV, x1, y1, x2, y2)
    rect(METAL1, x1, y1, x2, y2)
    rect(PSD, x1 - PSD_ENC, y1 - PSD_ENC, x2 + PSD_ENC, y2 + PSD_ENC)
middle = RING_WIDTH / 2 - CONT / 2
contact_row(outer[0] + CONT_ENC, outer[2] - CONT_ENC, outer[1] + middle)
contact_row(outer[0] + CONT_ENC, outer[2] - CONT_ENC, ring_top + middle)
for x1 in (outer[0], ring_right):
    # vertical sides: contacts between the horizontal rows
    y = ring_bottom + CONT_SPACE
    while y + CONT <= ring_top - CONT_SPACE:
        rect(CONTACT, x1 + middle, y, x1 + middle + CONT, y + CONT)
        y += CONT + CONT_SPACE

# tie line from ring side to ring side
rect(ACTIV, ring_left, TIE_Y, ring_right, TIE_Y + TIE_HEIGHT)
rect(METAL1, ring_left, TIE_Y, ring_right, TIE_Y + TIE_HEIGHT)
rect(PSD, ring_left, TIE_Y - PSD_ENC, ring_right, TIE_Y + TIE_HEIGHT + PSD_ENC)
contact_row(ring_left + CONT_ENC, ring_right - CONT_ENC, TIE_Y + (TIE_HEIGHT - CONT) / 2)
rect(TGO, outer[0] - TGO_ENC, outer[1] - TGO_ENC, outer[2] + TGO_ENC, outer[3] + TGO_ENC)

# --------------------------------------------------------------------------------------------------
# Port labels
# --------------------------------------------------------------------------------------------------
label(METAL1_PIN, "vss", outer[0], outer[1], outer[2], ring_bottom)
for net in UPPER_PORTS:
    xs = upper_x[net]
    label(METAL2_PIN, net, min(xs) - half, upper_y[net] - BUS_WIDTH / 2, min(xs) - half + 1.0,
          upper_y[net] + BUS_WIDTH / 2)
# the pair's gate bus; the top level joins it to gd
xs = bus_x["g"]
label(METAL2_PIN, "g", min(xs) - half, bus_y["g"] - BUS_WIDTH / 2, min(xs) - half + 1.0,
      bus_y["g"] + BUS_WIDTH / 2)

layout.write(output)
print(f"rw_mirror: {(outer[2] - outer[0]):.2f} x {(outer[3] - outer[1]):.2f} um written to {output}")
