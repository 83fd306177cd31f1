# Layout of seine_core, drawn with the kit's PCells (run inside klayout -zz -r).

import math
import os

import klayout.db as db

# Device sizes as in netlist/seine_core.spice: (w um, l um, ng)
XMNB = (12.0, 6.0, 1)
XMPB = (8.0, 4.0, 2)
XMN1 = (48.0, 6.0, 4)
XMN2 = (48.0, 6.0, 4)
XMN5 = (20.0, 1.0, 2)
XMN6 = (20.0, 1.0, 2)
XMP3 = (40.0, 2.4, 4)
XMP4 = (40.0, 2.4, 4)
XMP5 = (24.0, 0.5, 2)
XMP6 = (24.0, 0.5, 2)
XMPCN = (8.0, 4.0, 2)
XMRN2 = (10.0, 1.0, 1)
XMRN1 = (2.0, 4.0, 1)
XMNCP = (12.0, 6.0, 1)
XMRP2 = (12.0, 0.5, 1)
XMRP1 = (4.0, 2.4, 1)
XMAB_P = (6.0, 1.0, 1)
XMAB_N = (3.0, 1.0, 1)
XMSP1 = (13.0, 0.5, 1)
XMSP2 = (8.0, 1.0, 1)
XMSPI = (12.0, 6.0, 1)
XMSN1 = (4.5, 0.6, 1)
XMSN2 = (4.0, 1.0, 1)
XMSNI = (8.0, 4.0, 2)
XMPO = (390.0, 0.5, 30)
XMNO = (135.0, 0.6, 30)

# Miller branch
RZ_W = 2.0
RZ_L = 2.4
CC_SIDE = 31.6

OUTPUT = "build/gds/seine_core.gds"
LIBRARY = "SG13_dev"

# Layers
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TGO = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# Rules used below (um)
CUT = 0.19
CUT_SPACE = 0.22
CUT_SPACE_ARRAY = 0.29
CUT_ENCLOSURE = 0.06
CONTACT = 0.16
CONTACT_SPACE = 0.18
TOPCUT = 0.42
TOPCUT_SPACE = 0.42

# Placement pitches (um)
SLOT_GAP = 0.6
STRAP_INSET = 0.3
STUB_SPACE = 0.6
TRACK_SPACE = 0.6
SPINE_SPACE = 0.8
TAP_OFFSET = 1.8
CHANNEL_GAP = 1.4
ROW_GAP = 1.6
WIDE_NETS = ("VDD", "VSS", "OUT")


def snap(value):
    return round(value / 0.005) * 0.005


layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("seine_core")
layer_index = {}


def layer(spec):
    if spec not in layer_index:
        layer_index[spec] = layout.layer(spec[0], spec[1])
    return layer_index[spec]


def box(spec, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    top.shapes(layer(spec)).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def cuts(spec, x0, y0, x1, y1, size=CUT, space=CUT_SPACE, enclosure=CUT_ENCLOSURE):
    """Fill a rectangle with a centred array of square cuts."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    width = x1 - x0 - 2 * enclosure
    height = y1 - y0 - 2 * enclosure
    count_x = int(math.floor((width + space) / (size + space) + 1e-6))
    count_y = int(math.floor((height + space) / (size + space) + 1e-6))
    if count_x > 3 and count_y > 3 and spec != TOPVIA1:
        space = CUT_SPACE_ARRAY
        count_x = int(math.floor((width + space) / (size + space) + 1e-6))
        count_y = int(math.floor((height + space) / (size + space) + 1e-6))
    if count_x < 1 or count_y < 1:
        raise ValueError("no room for a cut on %s in %.3f x %.3f" % (spec, x1 - x0, y1 - y0))
    pitch = size + space
    start_x = (x0 + x1) / 2 - (count_x * pitch - space) / 2
    start_y = (y0 + y1) / 2 - (count_y * pitch - space) / 2
    for i in range(count_x):
        for j in range(count_y):
            cx = snap(start_x + i * pitch)
            cy = snap(start_y + j * pitch)
            box(spec, cx, cy, cx + size, cy + size)


METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]


def via_stack(bottom, upper, x0, y0, x1, y1):
    """Pads on every metal from bottom to upper (1 = Metal1) with cuts between them."""
    for level in range(bottom, upper + 1):
        box(METALS[level - 1], x0, y0, x1, y1)
    for level in range(bottom, upper):
        cuts(VIAS[level - 1], x0, y0, x1, y1)


def place(name, params, x, y):
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise RuntimeError("PCell %s not found in %s" % (name, LIBRARY))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def um(value):
    return "%gu" % value


# Devices

class Mos:
    def __init__(self, name, kind, size, drain, gate, source, parts=1, dummy=False):
        w, l, ng = size
        if parts > 1:
            if ng % parts == 0:
                ng //= parts
            elif ng != 1:
                raise ValueError("%s: %d fingers do not split in %d" % (name, ng, parts))
            w /= parts
        self.name, self.kind = name, kind
        self.w, self.l, self.ng = w, l, ng
        self.finger = snap(w / ng)
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.30
        self.nets = {"d": drain, "g": gate, "s": source}
        self.dummy = dummy

    def terminals(self):
        if self.dummy:
            return ["g"]
        return ["g", "d", "s"]


def dummy(kind, finger, l, ng=1):
    rail = "VDD" if kind == "p" else "VSS"
    return Mos("dummy", kind, (finger * ng, l, ng), rail, rail, rail, dummy=True)


# A one-finger device splits into two fingers of half its width, which LVS merges back.
def halves(name, kind, size, drain, gate, source):
    return [Mos(name, kind, size, drain, gate, source, parts=2) for _ in range(2)]


def stub_width(net):
    return 1.0 if net in WIDE_NETS else 0.5


def track_width(net):
    return 1.0 if net in WIDE_NETS else 0.5


def spine_width(net):
    return 2.0 if net in WIDE_NETS else 0.8


def pack(nets, start, width_of, space):
    """Side-by-side tracks from start, one a net; returns them and the next free place."""
    tracks = {}
    place = start
    for net in nets:
        width = width_of(net)
        tracks[net] = (place, place + width)
        place += width + space
    return tracks, place


# Rows, bottom to top

xmno_a, xmno_b = halves("xmno", "n", XMNO, "OUT", "gn", "VSS")
xmab_n_a, xmab_n_b = halves("xmab_n", "n", XMAB_N, "gp", "vab_n", "gn")
xmsn2_a, xmsn2_b = halves("xmsn2", "n", XMSN2, "vab_n", "vab_n", "sn")
xmn1_a, xmn1_b = halves("xmn1", "n", XMN1, "FOLD_A", "IB_CORE_N", "VSS")
xmn2_a, xmn2_b = halves("xmn2", "n", XMN2, "FOLD_B", "IB_CORE_N", "VSS")
xmn5_a, xmn5_b = halves("xmn5", "n", XMN5, "dl", "vcn", "FOLD_A")
xmn6_a, xmn6_b = halves("xmn6", "n", XMN6, "gn", "vcn", "FOLD_B")
xmp5_a, xmp5_b = halves("xmp5", "p", XMP5, "dl", "vcp", "sl")
xmp6_a, xmp6_b = halves("xmp6", "p", XMP6, "gp", "vcp", "sr")
xmp3_a, xmp3_b = halves("xmp3", "p", XMP3, "sl", "dl", "VDD")
xmp4_a, xmp4_b = halves("xmp4", "p", XMP4, "sr", "dl", "VDD")
xmab_p_a, xmab_p_b = halves("xmab_p", "p", XMAB_P, "gn", "vab_p", "gp")
xmsp2_a, xmsp2_b = halves("xmsp2", "p", XMSP2, "vab_p", "vab_p", "sp")
xmpo_a, xmpo_b = halves("xmpo", "p", XMPO, "OUT", "gp", "VDD")

ROWS = [
    # NMOS output row, xmsn1 in the middle
    ("n", True, [
        dummy("n", xmno_a.finger, XMNO[1], 2), xmno_a,
        Mos("xmsn1", "n", XMSN1, "sn", "sn", "VSS"),
        xmno_b, dummy("n", xmno_a.finger, XMNO[1], 2)]),
    # NMOS class-AB device and stack top, ABBA
    ("n", False, [
        dummy("n", xmsn2_a.finger, XMSN2[1]), xmab_n_a, xmsn2_a, xmsn2_b, xmab_n_b,
        dummy("n", xmsn2_a.finger, XMSN2[1])]),
    # folding sinks ABBA around the reference, with the other copies of xmnb
    ("n", False, [
        dummy("n", XMNB[0], XMNB[1]),
        Mos("xmncp", "n", XMNCP, "vcp", "IB_CORE_N", "VSS"),
        xmn1_a, xmn2_a,
        Mos("xmnb", "n", XMNB, "IB_CORE_N", "IB_CORE_N", "VSS"),
        xmn2_b, xmn1_b,
        Mos("xmspi", "n", XMSPI, "vab_p", "IB_CORE_N", "VSS"),
        dummy("n", XMNB[0], XMNB[1])]),
    # NMOS cascodes ABBA and their gate replica
    ("n", False, [
        dummy("n", xmn5_a.finger, XMN5[1]), xmn5_a, xmn6_a, xmn6_b, xmn5_b,
        dummy("n", xmn5_a.finger, XMN5[1]),
        Mos("xmrn2", "n", XMRN2, "vcn", "vcn", "rn"),
        Mos("xmrn1", "n", XMRN1, "rn", "vcn", "VSS")]),
    # PMOS cascodes ABBA and their gate replica
    ("p", False, [
        dummy("p", xmp5_a.finger, XMP5[1]), xmp5_a, xmp6_a, xmp6_b, xmp5_b,
        dummy("p", xmp5_a.finger, XMP5[1]),
        Mos("xmrp2", "p", XMRP2, "vcp", "vcp", "rp"),
        Mos("xmrp1", "p", XMRP1, "rp", "vcp", "VDD")]),
    # PMOS mirror ABBA, PMOS reference and its copies
    ("p", False, [
        dummy("p", xmp3_a.finger, XMP3[1]), xmp3_a, xmp4_a, xmp4_b, xmp3_b,
        dummy("p", xmp3_a.finger, XMP3[1]),
        Mos("xmpb", "p", XMPB, "IB_CORE_P", "IB_CORE_P", "VDD"),
        Mos("xmpcn", "p", XMPCN, "vcn", "IB_CORE_P", "VDD"),
        Mos("xmsni", "p", XMSNI, "vab_n", "IB_CORE_P", "VDD")]),
    # PMOS class-AB device and stack top, ABBA
    ("p", False, [
        dummy("p", xmsp2_a.finger, XMSP2[1]), xmab_p_a, xmsp2_a, xmsp2_b, xmab_p_b,
        dummy("p", xmsp2_a.finger, XMSP2[1])]),
    # PMOS output row, xmsp1 in the middle
    ("p", True, [
        dummy("p", xmpo_a.finger, XMPO[1], 2), xmpo_a,
        Mos("xmsp1", "p", XMSP1, "sp", "sp", "VDD"),
        xmpo_b, dummy("p", xmpo_a.finger, XMPO[1], 2)]),
]

PORTS = ["VDD", "VSS", "FOLD_A", "FOLD_B", "OUT", "IB_CORE_P", "IB_CORE_N"]
PROBES = ["gp", "gn"]


class Stub:
    def __init__(self, net, x, y0, y1):
        self.net, self.x, self.y0, self.y1 = net, x, y0, y1


def draw_mos(device, x, y):
    """Place one PCell and draw its gate bar and the M2 straps; returns {terminal: (y0, y1)}."""
    cell = "nmosHV" if device.kind == "n" else "pmosHV"
    place(cell, {"w": um(device.w), "l": um(device.l), "ng": str(device.ng)}, x, y)
    finger, pitch = device.finger, device.pitch
    columns = [x + 0.15 + i * pitch for i in range(device.ng + 1)]
    gate_x0 = x + 0.34
    gate_x1 = x + 0.34 + (device.ng - 1) * pitch + device.l

    # gate bar, contacts and Metal1 under the row
    box(GATPOLY, gate_x0, y - 0.80, gate_x1, y - 0.18)
    count = int(math.floor((gate_x1 - gate_x0 - 0.14 + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE) + 1e-6))
    start = (gate_x0 + gate_x1) / 2 - (count * (CONTACT + CONTACT_SPACE) - CONTACT_SPACE) / 2
    for i in range(count):
        cx = snap(start + i * (CONTACT + CONTACT_SPACE))
        box(CONT, cx, y - 0.57, cx + CONTACT, y - 0.41)
    box(METAL1, gate_x0, y - 0.66, gate_x1, y - 0.32)
    cuts(VIA1, gate_x0, y - 0.66, gate_x1, y - 0.32)
    if device.kind == "p":
        box(PSD, x - 0.18, y - 1.0, x + device.width + 0.18, y + finger + 0.4)

    if device.dummy:
        # source, drain and gate shorted on Metal1
        box(METAL1, x + 0.07, y - 0.66, x + device.width - 0.07, y - 0.32)
        for cx in columns:
            box(METAL1, cx - 0.08, y - 0.34, cx + 0.08, y)
        return {"g": (y - 0.78, y - 0.20)}

    strap = min(2.0, math.floor((finger - 0.7) / 2 * 100) / 100)
    drain = (y + 0.15, y + 0.15 + strap)
    source = (y + finger - 0.15 - strap, y + finger - 0.15)
    for i, cx in enumerate(columns):
        y0, y1 = source if i % 2 == 0 else drain
        box(METAL1, cx - 0.155, y0, cx + 0.155, y1)
        cuts(VIA1, cx - 0.155, y0, cx + 0.155, y1)
    return {"g": (y - 0.78, y - 0.20), "d": drain, "s": source}


def draw_tap(kind, x0, y0, x1, y1):
    """A tap strip from the kit's PCell, 1 um across."""
    if x1 - x0 >= y1 - y0:
        params = {"w": um(snap(x1 - x0)), "l": "1u"}
    else:
        params = {"w": "1u", "l": um(snap(y1 - y0))}
    place("ptap1" if kind == "n" else "ntap1", params, x0, y0)


rows = []
y_base = 0.0
x_left = 0.0

for kind, ring, devices in ROWS:
    rail = "VDD" if kind == "p" else "VSS"
    row_stubs = []
    tallest = max(device.finger for device in devices)
    tap_y = y_base - TAP_OFFSET - 1.0

    # slots from the left: ring side, tap stub, devices
    x = x_left + (2.2 if ring else 0.0)
    tap_stub_x = x + 0.6 + stub_width(rail) / 2
    x += 0.6 + stub_width(rail) + 0.6 + SLOT_GAP
    for device in devices:
        need = sum(stub_width(device.nets[t]) + STUB_SPACE for t in device.terminals()) + 2 * STRAP_INSET + 0.4
        slot = max(device.width + 2 * STRAP_INSET + 0.6, need)
        origin = x + (slot - device.width) / 2
        straps = draw_mos(device, origin, y_base)
        sx = x + STRAP_INSET + 0.3
        for terminal in device.terminals():
            net = device.nets[terminal]
            y0, y1 = straps[terminal]
            box(METAL2, x + STRAP_INSET, y0, x + slot - STRAP_INSET, y1)
            width = stub_width(net)
            row_stubs.append(Stub(net, sx + width / 2, y0, y1))
            sx += width + STUB_SPACE
        x += slot + SLOT_GAP
    right = x - SLOT_GAP

    # tap strip under the row, tied ring around the output rows
    tap_x1 = right + (2.2 if ring else 0.0)
    draw_tap(kind, x_left, tap_y, tap_x1, tap_y + 1.0)
    box(METAL2, x_left + 0.3, tap_y + 0.1, tap_x1 - 0.3, tap_y + 0.9)
    cuts(VIA1, x_left + 0.3, tap_y + 0.1, tap_x1 - 0.3, tap_y + 0.9)
    row_stubs.append(Stub(rail, tap_stub_x, tap_y + 0.1, tap_y + 0.9))
    row_top = y_base + tallest + 0.18
    if ring:
        ring_y = row_top + 1.2
        draw_tap(kind, x_left, ring_y, tap_x1, ring_y + 1.0)
        # the sides stop short of the strips, so that no two PCells' contacts meet
        for side in (x_left, tap_x1 - 1.0):
            draw_tap(kind, side, tap_y + 1.4, side + 1.0, ring_y - 0.4)
            box(METAL1, side + 0.1, tap_y + 0.3, side + 0.9, ring_y + 0.7)
        row_top = ring_y + 1.0

    # wells and thick oxide over the whole row
    if kind == "p":
        box(NWELL, x_left - 0.7, tap_y - 0.7, tap_x1 + 0.7, row_top + 0.7)
        box(TGO, x_left - 0.7, tap_y - 0.7, tap_x1 + 0.7, row_top + 0.7)
        channel_y = row_top + 0.7 + CHANNEL_GAP
    else:
        box(TGO, x_left - 0.5, tap_y - 0.5, tap_x1 + 0.5, row_top + 0.5)
        channel_y = row_top + 0.5 + CHANNEL_GAP

    # one Metal4 track a net in the channel above
    # OUT lowest and the rail next to it, so that no gate track runs beside OUT
    nets = []
    for stub in row_stubs:
        if stub.net not in nets:
            nets.append(stub.net)
    nets.sort(key=lambda net: (net != "OUT", net != rail))
    tracks, y = pack(nets, channel_y, track_width, TRACK_SPACE)
    rows.append({"stubs": row_stubs, "tracks": tracks, "right": tap_x1, "bottom": tap_y, "top": row_top})
    y_base = y + ROW_GAP + TAP_OFFSET + 1.0

# spines on Metal5, one a net that leaves its row or is labelled
count = {}
for row in rows:
    for net in row["tracks"]:
        count[net] = count.get(net, 0) + 1
spine_nets = [net for net in count if count[net] > 1 or net in PORTS or net in PROBES]
# gp next to the rails, which keep it from OUT (the Miller side of Cc)
order = sorted(spine_nets, key=lambda net: (net == "OUT", net in ("VDD", "VSS"), net == "gp", net))
spine_x0 = max(row["right"] for row in rows) + 3.0
spines, x = pack(order, spine_x0, spine_width, SPINE_SPACE)
spine_right = x - SPINE_SPACE

spine_span = {}
for row in rows:
    for net, (y0, y1) in row["tracks"].items():
        stubs = [stub for stub in row["stubs"] if stub.net == net]
        half = max(stub_width(net) for stub in stubs) / 2
        x0 = min(stub.x for stub in stubs) - half
        x1 = max(stub.x for stub in stubs) + half
        if net in spines:
            s0, s1 = spines[net]
            x1 = max(x1, s1)
            cuts(VIA4, s0, y0, s1, y1)
            low, high = spine_span.get(net, (y0, y1))
            spine_span[net] = (min(low, y0), max(high, y1))
        box(METAL4, x0, y0, x1, y1)
        for stub in stubs:
            width = stub_width(net)
            box(METAL3, stub.x - width / 2, stub.y0, stub.x + width / 2, y1)
            cuts(VIA2, stub.x - width / 2, stub.y0, stub.x + width / 2, stub.y1)
            cuts(VIA3, stub.x - width / 2, y0, stub.x + width / 2, y1)

# Miller branch: Rz beside the top row, Cc under it, OUT on the bottom plate
top_row = rows[-1]
rz_x = spine_right + 4.0
rz_y = top_row["bottom"] + 4.5
place("rppd", {"w": um(RZ_W), "l": um(RZ_L), "b": "0"}, rz_x, rz_y)
rz_top = rz_y + RZ_L
if rz_top + 1.6 > top_row["top"]:
    raise ValueError("Rz reaches the channel above the top row, move it")
box(METAL1, rz_x + 0.02, rz_top + 0.13, rz_x + RZ_W - 0.02, rz_top + 1.6)
via_stack(1, 4, rz_x + 0.02, rz_top + 0.7, rz_x + RZ_W - 0.02, rz_top + 1.6)
gp_x0, gp_x1 = spines["gp"]
box(METAL4, gp_x0, rz_top + 0.7, rz_x + RZ_W - 0.02, rz_top + 1.6)
cuts(VIA4, gp_x0, rz_top + 0.7, gp_x1, rz_top + 1.6)
low, high = spine_span["gp"]
spine_span["gp"] = (min(low, rz_top + 0.7), max(high, rz_top + 1.6))

box(METAL1, rz_x + 0.02, rz_y - 2.8, rz_x + RZ_W - 0.02, rz_y - 0.13)
via_stack(1, 4, rz_x + 0.02, rz_y - 2.8, rz_x + RZ_W - 0.02, rz_y - 1.0)
box(METAL5, rz_x - 0.3, rz_y - 4.4, rz_x + RZ_W + 0.3, rz_y - 1.0)
cuts(VIA4, rz_x + 0.02, rz_y - 2.8, rz_x + RZ_W - 0.02, rz_y - 1.0)
cuts(TOPVIA1, rz_x - 0.3, rz_y - 4.4, rz_x + RZ_W + 0.3, rz_y - 1.0,
     size=TOPCUT, space=TOPCUT_SPACE, enclosure=0.45)

cc_x = rz_x - 2.0
cc_top = rz_y - 4.4 - 3.0
cc_y = cc_top - CC_SIDE
place("cmim", {"w": um(CC_SIDE), "l": um(CC_SIDE)}, cc_x, cc_y)
box(TOPMETAL1, rz_x - 0.3, cc_top - 1.0, rz_x + RZ_W + 0.3, rz_y - 1.0)
out_x0, out_x1 = spines["OUT"]
box(METAL5, out_x0, cc_y, cc_x - 0.6, cc_top)
low, high = spine_span["OUT"]
spine_span["OUT"] = (min(low, cc_y), max(high, cc_top))

# a net that stays in one row still gets a spine long enough for its label
for net, (x0, x1) in spines.items():
    y0, y1 = spine_span[net]
    if y1 - y0 < 3.0:
        y1 = y0 + 3.0
        spine_span[net] = (y0, y1)
    box(METAL5, x0, y0, x1, y1)

# labels on the spines, m on the top plate's feed
def label(net, spec, text_spec, x0, y0, x1, y1):
    box(spec, x0, y0, x1, y1)
    text = db.DText(net, db.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
    top.shapes(layer(text_spec)).insert(text)


for net in PORTS + PROBES:
    x0, x1 = spines[net]
    y0, y1 = spine_span[net]
    middle = (y0 + y1) / 2
    label(net, (67, 2), (67, 25), x0, middle - 0.5, x1, middle + 0.5)
label("m", (126, 2), (126, 25), rz_x - 0.3, cc_top - 0.5, rz_x + RZ_W + 0.3, cc_top + 0.5)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print("seine_core: %.1f x %.1f um, written to %s" % (bbox.width(), bbox.height(), OUTPUT))
