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

# load isolation
RISO_W = 12.0
RISO_L = 8.0

OUTPUT = "build/gds/seine_core.gds"
LIBRARY = "SG13_dev"

# Layers
ACTIV = (1, 0)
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
STUB_SPACE = 0.4
TRACK_SPACE = 0.4
TRACK_MARGIN = 0.3
SIDE_SPACE = 0.4
SPINE_SPACE = 0.8
TAP_OFFSET = 1.8
ROW_GAP = 1.0
WELL_MARGIN = 0.7
TGO_MARGIN = 0.5
MATCHED_WELL_MARGIN = 3.0
RAILS = ("VDD", "VSS")
WIDE_NETS = ("VDD", "VSS", "DRIVE")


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


def box(spec, x0, y0, x1, y1, cell=None):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    (cell or top).shapes(layer(spec)).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def cuts(spec, x0, y0, x1, y1, size=CUT, space=CUT_SPACE, enclosure=CUT_ENCLOSURE, cell=None):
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
            box(spec, cx, cy, cx + size, cy + size, cell)


METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]


def via_stack(bottom, upper, x0, y0, x1, y1, cell=None):
    """Pads on every metal from bottom to upper (1 = Metal1) with cuts between them."""
    for level in range(bottom, upper + 1):
        box(METALS[level - 1], x0, y0, x1, y1, cell)
    for level in range(bottom, upper):
        cuts(VIAS[level - 1], x0, y0, x1, y1, cell=cell)


def place(name, params, x, y, cell=None, turns=0):
    """A PCell at (x, y), turned counterclockwise by quarter turns."""
    pcell = layout.create_cell(name, LIBRARY, params)
    if pcell is None:
        raise RuntimeError("PCell %s not found in %s" % (name, LIBRARY))
    trans = db.DTrans(turns, False, db.DVector(snap(x), snap(y)))
    (cell or top).insert(db.DCellInstArray(pcell.cell_index(), trans))


def um(value):
    return "%gu" % value


def draw_tap(kind, x0, y0, x1, y1, cell=None):
    """A tap strip from the kit's PCell, 1 um across; kind is the kind of MOS it ties."""
    if x1 - x0 >= y1 - y0:
        params = {"w": um(snap(x1 - x0)), "l": "1u"}
    else:
        params = {"w": "1u", "l": um(snap(y1 - y0))}
    place("ptap1" if kind == "n" else "ntap1", params, x0, y0, cell)


def close_ring(kind, x0, y0, x1, y1, cell):
    """Fill the four corner gaps of a tap ring with Activ, so that the ring is one diffusion.

    The side strips stop 0.4 um short of the top and bottom strips, so that no two PCells'
    contacts meet; the fill carries no contact.
    """
    for side in (x0, x1 - 1.0):
        for low, high in ((y0 + 0.95, y0 + 1.45), (y1 - 1.45, y1 - 0.95)):
            box(ACTIV, side, low, side + 1.0, high, cell)
            if kind == "n":
                box(PSD, side - 0.03, low, side + 1.03, high, cell)


# Devices

class Strip:
    """One MOS PCell: a gate net per finger and a net per diffusion column.

    Fingers with the same gate net in a run share one poly bar. A column whose net is the
    gate net of a finger beside it is joined to that bar on Metal1 (diodes, dummies). The
    other columns reach horizontal Metal2 bands over the diffusion, one a net.
    """

    def __init__(self, name, kind, finger, l, gates, columns, bands=None, matched=False):
        if len(columns) != len(gates) + 1:
            raise ValueError("%s: %d fingers need %d columns" % (name, len(gates), len(gates) + 1))
        self.name, self.kind = name, kind
        self.finger, self.l = snap(finger), l
        self.gates, self.columns = gates, columns
        self.ng = len(gates)
        self.pitch = l + 0.38
        self.width = self.ng * self.pitch + 0.30
        self.rail = "VDD" if kind == "p" else "VSS"
        self.matched = matched

        # gate groups: (net, first finger, last finger)
        self.groups = []
        for index, net in enumerate(gates):
            if self.groups and self.groups[-1][0] == net:
                self.groups[-1][2] = index
            else:
                self.groups.append([net, index, index])

        # joins: column -> group index
        self.joins = {}
        for column, net in enumerate(columns):
            for number, (gate, first, last) in enumerate(self.groups):
                beside = first <= column - 1 <= last or first <= column <= last
                if beside and gate == net:
                    self.joins[column] = number
                    break

        unjoined = [net for column, net in enumerate(columns) if column not in self.joins]
        if bands is None:
            bands = []
            for net in unjoined:
                if net not in bands:
                    bands.append(net)
        self.bands = bands
        for net in unjoined:
            if net not in bands:
                raise ValueError("%s: column net %s has no band" % (name, net))


def device(name, kind, size, drain, gate, source, parts=1, matched=False):
    """A schematic device as strips of its own, one a part; LVS merges the parts back."""
    w, l, ng = size
    if parts > 1:
        if ng % parts == 0:
            ng //= parts
        elif ng != 1:
            raise ValueError("%s: %d fingers do not split in %d" % (name, ng, parts))
        w /= parts
    columns = [source if i % 2 == 0 else drain for i in range(ng + 1)]
    return [Strip(name, kind, w / ng, l, [gate] * ng, list(columns), matched=matched) for _ in range(parts)]


def single(name, kind, size, drain, gate, source):
    return device(name, kind, size, drain, gate, source)[0]


def dummy(kind, finger, l, ng=1):
    rail = "VDD" if kind == "p" else "VSS"
    return Strip("dummy", kind, finger, l, [rail] * ng, [rail] * (ng + 1))


def output_strip(name, kind, finger, l, gate, replica, drain):
    """Output row as one diffusion: 15 + 15 output fingers around the replica finger, one
    gate-tied dummy on each side of it and two at each end.

    The output halves put their rail ends outward, so the end dummies have every terminal
    on the rail and LVS drops them. The two dummies beside the replica go between the
    output drain and the rail and between the replica's drain and the output drain, and
    stand in the netlist.
    """
    rail = "VDD" if kind == "p" else "VSS"
    half = 15
    gates = [rail] * 2 + [gate] * half + [rail, replica, rail] + [gate] * half + [rail] * 2
    columns = [rail, rail]
    columns += [rail if i % 2 == 0 else drain for i in range(half + 1)]
    columns += [rail, replica]
    columns += [drain if i % 2 == 0 else rail for i in range(half + 1)]
    columns += [rail, rail]
    return Strip(name, kind, finger, l, gates, columns, bands=[rail, drain])


# Devices of the rows

xmno = output_strip("xmno", "n", XMNO[0] / XMNO[2], XMNO[1], "gn", "sn", "DRIVE")
xmpo = output_strip("xmpo", "p", XMPO[0] / XMPO[2], XMPO[1], "gp", "sp", "DRIVE")
xmab_n_a, xmab_n_b = device("xmab_n", "n", XMAB_N, "gp", "vab_n", "gn", parts=2, matched=True)
xmsn2_a, xmsn2_b = device("xmsn2", "n", XMSN2, "vab_n", "vab_n", "sn", parts=2, matched=True)
xmn5_a, xmn5_b = device("xmn5", "n", XMN5, "dl", "vcn", "FOLD_A", parts=2)
xmn6_a, xmn6_b = device("xmn6", "n", XMN6, "gn", "vcn", "FOLD_B", parts=2)
xmp5_a, xmp5_b = device("xmp5", "p", XMP5, "dl", "vcp", "sl", parts=2)
xmp6_a, xmp6_b = device("xmp6", "p", XMP6, "gp", "vcp", "sr", parts=2)
xmab_p_a, xmab_p_b = device("xmab_p", "p", XMAB_P, "gn", "vab_p", "gp", parts=2, matched=True)
xmsp2_a, xmsp2_b = device("xmsp2", "p", XMSP2, "vab_p", "vab_p", "sp", parts=2, matched=True)


def sinks(first, second, bands):
    """Two fingers of each sink in one diffusion, VSS between and at the dummy ends."""
    drains = {"A": "FOLD_A", "B": "FOLD_B"}
    gates = ["VSS", "IB_CORE_N", "IB_CORE_N", "IB_CORE_N", "IB_CORE_N", "VSS"]
    columns = ["VSS", "VSS", drains[first], "VSS", drains[second], "VSS", "VSS"]
    return Strip("xmn1/xmn2", "n", XMN1[0] / XMN1[2], XMN1[1], gates, columns, bands=bands)


# the mirror ABBA by finger pairs, so every column between A and B is VDD
MIRROR = Strip("xmp3/xmp4", "p", XMP3[0] / XMP3[2], XMP3[1],
               ["VDD"] + ["dl"] * 8 + ["VDD"],
               ["VDD", "VDD", "sl", "VDD", "sr", "VDD", "sr", "VDD", "sl", "VDD", "VDD"],
               bands=["VDD", "sl", "sr", "VDD"])

# Rows, bottom to top, as (name, kind, pieces, options, routes); each net of a row goes to
# the channel below it, above it, or both
ROWS = [
    # NMOS output row with xmsn1, turned over so that its gates face the row above
    ("no", "n", [xmno], dict(ring=True, flip=True, to_spines=["VSS", "DRIVE"]),
     {"gn": "above", "sn": "above"}),
    # NMOS class-AB device and stack top, ABBA
    ("ab_n", "n", [dummy("n", xmsn2_a.finger, XMSN2[1]), xmab_n_a, xmsn2_a, xmsn2_b, xmab_n_b,
                   dummy("n", xmsn2_a.finger, XMSN2[1])], {},
     {"gp": "below", "gn": "below", "vab_n": "below", "sn": "below", "VSS": "below"}),
    # folding sinks, a cross-coupled pair of rows facing each other, and the copies of xmnb
    ("sinks_a", "n", [single("xmncp", "n", XMNCP, "vcp", "IB_CORE_N", "VSS"),
                      sinks("A", "B", ["VSS", "FOLD_A", "FOLD_B", "VSS"]),
                      single("xmnb", "n", XMNB, "IB_CORE_N", "IB_CORE_N", "VSS")],
     dict(flip=True),
     {"IB_CORE_N": "above", "VSS": "above", "FOLD_A": "above", "FOLD_B": "above", "vcp": "above"}),
    ("sinks_b", "n", [single("xmspi", "n", XMSPI, "vab_p", "IB_CORE_N", "VSS"),
                      sinks("B", "A", ["VSS", "FOLD_B", "FOLD_A", "VSS"]),
                      dummy("n", XMNB[0], XMNB[1])], {},
     {"IB_CORE_N": "below", "VSS": "below", "FOLD_A": "both", "FOLD_B": "both", "vab_p": "above"}),
    # NMOS cascodes ABBA and their gate replica
    ("cascode_n", "n", [dummy("n", xmn5_a.finger, XMN5[1]), xmn5_a, xmn6_a, xmn6_b, xmn5_b,
                        dummy("n", xmn5_a.finger, XMN5[1]),
                        single("xmrn2", "n", XMRN2, "vcn", "vcn", "rn"),
                        single("xmrn1", "n", XMRN1, "rn", "vcn", "VSS")], {},
     {"vcn": "below", "FOLD_A": "below", "FOLD_B": "below", "rn": "below", "VSS": "below",
      "dl": "above", "gn": "above"}),
    # PMOS cascodes ABBA and their gate replica
    ("cascode_p", "p", [dummy("p", xmp5_a.finger, XMP5[1]), xmp5_a, xmp6_a, xmp6_b, xmp5_b,
                        dummy("p", xmp5_a.finger, XMP5[1]),
                        single("xmrp2", "p", XMRP2, "vcp", "vcp", "rp"),
                        single("xmrp1", "p", XMRP1, "rp", "vcp", "VDD")], {},
     {"vcp": "below", "rp": "below", "VDD": "below", "gp": "below", "dl": "both",
      "sl": "above", "sr": "above"}),
    # PMOS mirror and the PMOS reference
    ("mirror", "p", [MIRROR, single("xmpb", "p", XMPB, "IB_CORE_P", "IB_CORE_P", "VDD")], {},
     {"dl": "below", "sl": "below", "sr": "below", "VDD": "below", "IB_CORE_P": "below"}),
    # PMOS class-AB device and stack top, ABBA, and the PMOS copies that set vcn and vab_n
    ("ab_p", "p", [dummy("p", xmsp2_a.finger, XMSP2[1]), xmab_p_a, xmsp2_a, xmsp2_b, xmab_p_b,
                   dummy("p", xmsp2_a.finger, XMSP2[1]),
                   single("xmpcn", "p", XMPCN, "vcn", "IB_CORE_P", "VDD"),
                   single("xmsni", "p", XMSNI, "vab_n", "IB_CORE_P", "VDD")],
     dict(matched_well=True),
     {"vab_p": "below", "gn": "below", "gp": "below", "IB_CORE_P": "below", "vcn": "below",
      "vab_n": "below", "VDD": "below", "sp": "above"}),
    # PMOS output row with xmsp1, ringed by its n-tap and then by a p-tap ring outside the well
    ("po", "p", [xmpo], dict(ring=True, outer_ring=True, to_spines=["VDD", "DRIVE"]),
     {"gp": "below", "sp": "below"}),
]

# Track order in each channel, bottom to top; "tap" puts a p-tap strip under that VSS track.
# FOLD_A and FOLD_B, and sl and sr, run side by side between two shields of the same rail.
CHANNELS = {
    ("no", "ab_n"): ["gn", "sn", "VSS", "vab_n", "gp"],
    ("ab_n", "sinks_a"): [],
    ("sinks_a", "sinks_b"): ["vcp", "IB_CORE_N", "VSS", "FOLD_A", "FOLD_B", "VSS"],
    ("sinks_b", "cascode_n"): ["vab_p", "VSS", "FOLD_A", "FOLD_B", "VSS", "vcn", "rn"],
    ("cascode_n", "cascode_p"): ["gn", "dl", "vcp", "rp", "VDD", "gp"],
    ("cascode_p", "mirror"): ["VDD", "sl", "sr", "VDD", "VSS", "tap", "dl", "IB_CORE_P"],
    ("mirror", "ab_p"): ["VDD", "VSS", "tap", "IB_CORE_P", "vcn", "vab_n", "vab_p", "gp", "gn"],
    ("ab_p", "po"): ["sp", "gp"],
}

PORTS = ["VDD", "VSS", "FOLD_A", "FOLD_B", "OUT", "DRIVE", "IB_CORE_P", "IB_CORE_N"]
PROBES = ["gp", "gn"]
SPINES = ["gn", "IB_CORE_N", "IB_CORE_P", "gp", "VDD", "VSS", "DRIVE"]
EDGE_PORTS = ["FOLD_A", "FOLD_B"]


def stub_width(net):
    return 0.6 if net in WIDE_NETS else 0.4


def track_width(net):
    return 0.8 if net in WIDE_NETS else 0.4


def spine_width(net):
    return 2.0 if net in WIDE_NETS else 0.8


class Terminal:
    """Metal2 that a net's stub can land on, in the row's own coordinates."""

    def __init__(self, net, x0, x1, y0, y1):
        self.net, self.x0, self.x1, self.y0, self.y1 = net, x0, x1, y0, y1


class Row:
    """A row drawn in a cell of its own, diffusion from y = 0 and its tap strip below; a row
    that is turned over is mirrored about y = 0 when it is placed at its base."""

    def __init__(self, name, kind, pieces, options, routes):
        self.name, self.kind, self.pieces, self.routes = name, kind, pieces, routes
        self.ring = options.get("ring", False)
        self.outer_ring = options.get("outer_ring", False)
        self.flip = options.get("flip", False)
        self.to_spines = options.get("to_spines", [])
        self.matched_well = options.get("matched_well", False)
        self.rail = "VDD" if kind == "p" else "VSS"
        self.cell = layout.create_cell("row_" + name)
        self.terminals = []
        self.spine_bands = []
        self.matched = []

    def box(self, spec, x0, y0, x1, y1):
        box(spec, x0, y0, x1, y1, self.cell)

    def cuts(self, spec, x0, y0, x1, y1):
        cuts(spec, x0, y0, x1, y1, cell=self.cell)

    def span(self, y0, y1):
        """A local range of y, placed in the core."""
        a, b = (self.base - y0, self.base - y1) if self.flip else (self.base + y0, self.base + y1)
        return min(a, b), max(a, b)


def draw_strip(row, strip, origin, slot):
    """One strip at x = origin in its slot, with its bars, bands and terminals."""
    cell_name = "nmosHV" if strip.kind == "n" else "pmosHV"
    place(cell_name, {"w": um(snap(strip.finger * strip.ng)), "l": um(strip.l), "ng": str(strip.ng)},
          origin, 0.0, row.cell)
    finger, pitch, l = strip.finger, strip.pitch, strip.l
    columns = [origin + 0.15 + i * pitch for i in range(strip.ng + 1)]
    slot_x0, slot_x1 = slot
    if strip.kind == "p":
        row.box(PSD, origin - 0.18, -1.0, origin + strip.width + 0.18, finger + 0.4)
    if strip.matched:
        row.matched.append((origin + 0.34, 0.0, origin + strip.width - 0.34, finger))

    # gate bars, one a run of fingers with the same gate net
    single_group = len(strip.groups) == 1
    for number, (net, first, last) in enumerate(strip.groups):
        poly_x0 = columns[first] + 0.19
        poly_x1 = columns[last + 1] - 0.19
        pad_x0, pad_x1 = poly_x0, poly_x1
        if strip.joins.get(first) == number:
            pad_x0 = columns[first] - 0.08
        elif first in strip.joins:
            pad_x0 = columns[first] + 0.26
        if strip.joins.get(last + 1) == number:
            pad_x1 = columns[last + 1] + 0.08
        elif last + 1 in strip.joins:
            pad_x1 = columns[last + 1] - 0.26
        row.box(GATPOLY, poly_x0, -0.80, poly_x1, -0.18)
        contact_x0 = max(pad_x0, poly_x0) + 0.07
        contact_x1 = min(pad_x1, poly_x1) - 0.07
        count = int(math.floor((contact_x1 - contact_x0 + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE) + 1e-6))
        if count < 1:
            raise ValueError("%s: no room for a gate contact" % strip.name)
        start = (contact_x0 + contact_x1) / 2 - (count * (CONTACT + CONTACT_SPACE) - CONTACT_SPACE) / 2
        for i in range(count):
            cx = snap(start + i * (CONTACT + CONTACT_SPACE))
            row.box(CONT, cx, -0.57, cx + CONTACT, -0.41)
        row.box(METAL1, pad_x0, -0.66, pad_x1, -0.32)

        if net == strip.rail:
            # a rail gate drops to the tap strip under the row on Metal1
            middle = (pad_x0 + pad_x1) / 2
            row.box(METAL1, middle - 0.15, -TAP_OFFSET - 0.1, middle + 0.15, -0.66)
            continue
        row.cuts(VIA1, pad_x0, -0.66, pad_x1, -0.32)
        if single_group:
            strap_x0, strap_x1 = slot_x0 + STRAP_INSET, slot_x1 - STRAP_INSET
        else:
            strap_x0, strap_x1 = pad_x0 + 0.05, pad_x1 - 0.05
        row.box(METAL2, strap_x0, -0.78, strap_x1, -0.20)
        row.terminals.append(Terminal(net, strap_x0, strap_x1, -0.78, -0.20))

    # joined columns reach down to their bar
    for column in strip.joins:
        cx = columns[column]
        row.box(METAL1, cx - 0.08, -0.40, cx + 0.08, 0.05)

    # Metal2 bands over the diffusion, spread evenly
    bands = strip.bands
    if bands:
        count = len(bands)
        height = min(2.0, math.floor((finger - 0.3 - (count - 1) * 0.3) / count * 100) / 100)
        if height < 0.4:
            raise ValueError("%s: no room for %d bands" % (strip.name, count))
        gap = (finger - 0.3 - count * height) / (count - 1) if count > 1 else 0.0
        band_x0, band_x1 = slot_x0 + STRAP_INSET, slot_x1 - STRAP_INSET
        seen = set()
        for index, net in enumerate(bands):
            y0 = 0.15 + index * (height + gap)
            y1 = y0 + height
            row.box(METAL2, band_x0, y0, band_x1, y1)
            for column, column_net in enumerate(strip.columns):
                if column_net == net:
                    cx = columns[column]
                    row.box(METAL1, cx - 0.155, y0, cx + 0.155, y1)
                    row.cuts(VIA1, cx - 0.155, y0, cx + 0.155, y1)
            if net in row.to_spines:
                row.spine_bands.append((net, band_x1, y0, y1))
            elif net not in seen:
                row.terminals.append(Terminal(net, band_x0, band_x1, y0, y1))
            seen.add(net)


def build_row(row):
    """Draw a row into its own cell, bottom at the tap strip, diffusion from y = 0."""
    kind = row.kind
    tallest = max(strip.finger for strip in row.pieces)
    tap_y = -TAP_OFFSET - 1.0
    x_left = 0.0
    ring_side = 2.2 if row.ring else 0.0
    x = x_left + ring_side + (0.0 if row.ring else 0.6)

    for strip in row.pieces:
        net_count = len(strip.bands) + sum(1 for group in strip.groups if group[0] != strip.rail)
        need = net_count * (0.4 + STUB_SPACE) + 2 * STRAP_INSET + 0.2
        slot = max(strip.width + 2 * STRAP_INSET + 0.6, need)
        origin = x + (slot - strip.width) / 2
        draw_strip(row, strip, origin, (x, x + slot))
        x += slot + SLOT_GAP
    right = x - SLOT_GAP + ring_side
    row_top = tallest + 0.18

    # tap strip under the row, tie ring around an output row
    draw_tap(kind, x_left, tap_y, right, tap_y + 1.0, row.cell)
    if row.ring:
        ring_y = row_top + 1.2
        draw_tap(kind, x_left, ring_y, right, ring_y + 1.0, row.cell)
        # the sides stop short of the strips, so that no two PCells' contacts meet
        for side in (x_left, right - 1.0):
            draw_tap(kind, side, tap_y + 1.4, side + 1.0, ring_y - 0.4, row.cell)
            row.box(METAL1, side + 0.1, tap_y + 0.3, side + 0.9, ring_y + 0.7)
        close_ring(kind, x_left, tap_y, right, ring_y + 1.0, row.cell)
        row_top = ring_y + 1.0
        # the rail band meets the ring's right side on Via1
        for net, band_x1, y0, y1 in row.spine_bands:
            if net == row.rail:
                row.box(METAL1, right - 0.9, y0, right - 0.1, y1)
                row.cuts(VIA1, right - 0.9, y0, right - 0.1, y1)
    else:
        row.box(METAL2, x_left + 0.3, tap_y + 0.1, right - 0.3, tap_y + 0.9)
        row.cuts(VIA1, x_left + 0.3, tap_y + 0.1, right - 0.3, tap_y + 0.9)
        row.terminals.append(Terminal(row.rail, x_left + 0.3, right - 0.3, tap_y + 0.1, tap_y + 0.9))

    # wells and thick oxide
    if kind == "p":
        well = [x_left - WELL_MARGIN, tap_y - WELL_MARGIN, right + WELL_MARGIN, row_top + WELL_MARGIN]
        if row.matched_well:
            for x0, y0, x1, y1 in row.matched:
                well = [min(well[0], x0 - MATCHED_WELL_MARGIN), min(well[1], y0 - MATCHED_WELL_MARGIN),
                        max(well[2], x1 + MATCHED_WELL_MARGIN), max(well[3], y1 + MATCHED_WELL_MARGIN)]
        row.box(NWELL, *well)
        row.box(TGO, *well)
        left, low, right_edge, high = well
        if row.outer_ring:
            # p-tap ring outside the well
            gap = 0.7
            x0, y0 = left - gap - 1.0, low - gap - 1.0
            x1, y1 = right_edge + gap + 1.0, high + gap + 1.0
            draw_tap("n", x0, y0, x1, y0 + 1.0, row.cell)
            draw_tap("n", x0, y1 - 1.0, x1, y1, row.cell)
            for side in (x0, x1 - 1.0):
                draw_tap("n", side, y0 + 1.4, side + 1.0, y1 - 1.4, row.cell)
                row.box(METAL1, side + 0.1, y0 + 0.3, side + 0.9, y1 - 0.3)
            close_ring("n", x0, y0, x1, y1, row.cell)
            row.box(METAL1, x0 + 0.3, y1 - 0.9, x1 - 0.3, y1 - 0.1)
            row.box(METAL2, x0 + 0.3, y1 - 0.9, x1 - 0.3, y1 - 0.1)
            row.cuts(VIA1, x0 + 0.3, y1 - 0.9, x1 - 0.3, y1 - 0.1)
            row.outer_tie = (x1 - 0.3, y1 - 0.9, y1 - 0.1)
            left, low, right_edge, high = x0, y0, x1, y1
    else:
        row.box(TGO, x_left - TGO_MARGIN, tap_y - TGO_MARGIN, right + TGO_MARGIN, row_top + TGO_MARGIN)
        left, low, right_edge, high = (x_left - TGO_MARGIN, tap_y - TGO_MARGIN,
                                       right + TGO_MARGIN, row_top + TGO_MARGIN)

    row.right = right
    row.edge = (left, right_edge)
    row.physical = (low, high)
    row.core = (-0.80, tallest)


rows = [Row(*spec) for spec in ROWS]
by_name = {row.name: row for row in rows}
for row in rows:
    build_row(row)


# Channels and the nets in them

def channel_of(row, side):
    index = rows.index(row)
    if side == "below":
        return (rows[index - 1].name, row.name) if index > 0 else None
    return (row.name, rows[index + 1].name) if index + 1 < len(rows) else None


wanted = {}
for row in rows:
    for net, where in row.routes.items():
        sides = ["below", "above"] if where == "both" else [where]
        for side in sides:
            key = channel_of(row, side)
            if key is None or key not in CHANNELS:
                raise ValueError("row %s sends %s to a channel that does not exist" % (row.name, net))
            if net not in CHANNELS[key]:
                raise ValueError("channel %s has no track for %s" % (key, net))
            wanted.setdefault(key, set()).add(net)


def stack(key):
    """Tracks of a channel as (net, y0, y1) from the bottom of its stack, and its height."""
    tracks = []
    y = 0.0
    for net in CHANNELS[key]:
        if net == "tap":
            continue
        width = track_width(net)
        tracks.append((net, y, y + width))
        y += width + TRACK_SPACE
    return tracks, max(0.0, y - TRACK_SPACE)


# Vertical placement, bottom to top
rows[0].base = 0.0
placed_tracks = {}
tap_strips = []
for below, above in zip(rows, rows[1:]):
    key = (below.name, above.name)
    below_core_top = below.span(*below.core)[1]
    below_phys_top = below.span(*below.physical)[1]
    tracks, height = stack(key)
    start = below_core_top + TRACK_MARGIN
    needs_tap = "tap" in CHANNELS[key]
    strip_y = None
    if needs_tap:
        # the strip sits under the track listed just before "tap"
        order = CHANNELS[key]
        carrier = tracks[order.index("tap") - 1]
        if carrier[0] != "VSS":
            raise ValueError("channel %s: a p-tap strip needs a VSS track" % (key,))
        centre = (carrier[1] + carrier[2]) / 2
        lowest = below_phys_top + WELL_MARGIN + 0.5
        start = max(start, lowest - centre)
        strip_y = start + centre - 0.5
    top_of_tracks = start + height
    # the row above: its core bottom above the tracks, its physical bottom clear of the row below
    above.base = 0.0
    core_low = above.span(*above.core)[0]
    phys_low = above.span(*above.physical)[0]
    shift = max(top_of_tracks + TRACK_MARGIN - core_low, below_phys_top + ROW_GAP - phys_low)
    if strip_y is not None:
        shift = max(shift, strip_y + 1.0 + WELL_MARGIN - phys_low)
    above.base = shift
    placed_tracks[key] = [(net, start + y0, start + y1) for net, y0, y1 in tracks]
    if strip_y is not None:
        tap_strips.append((key, strip_y))

# side tracks join the channels of a net that leaves its rows any other way
connected = {}


def find(node):
    while connected.setdefault(node, node) != node:
        node = connected[node]
    return node


def join(a, b):
    connected[find(a)] = find(b)


for row in rows:
    for net, where in row.routes.items():
        if where == "both":
            join((net, channel_of(row, "below")), (net, channel_of(row, "above")))
channels_of_net = {}
for key, nets in wanted.items():
    for net in nets:
        channels_of_net.setdefault(net, []).append(key)
side_nets = sorted(net for net, keys in channels_of_net.items()
                   if net not in SPINES and len({find((net, key)) for key in keys}) > 1)

side_x = {}
x = 0.6
for net in side_nets:
    side_x[net] = (x, x + 0.4)
    x += 0.4 + SIDE_SPACE
rows_left = x + 1.0 - min(row.edge[0] for row in rows)

# place the row cells
for row in rows:
    trans = db.DTrans(db.DTrans.M0 if row.flip else db.DTrans.R0, db.DVector(rows_left, row.base))
    top.insert(db.DCellInstArray(row.cell.cell_index(), trans))

rows_right = rows_left + max(row.edge[1] for row in rows)

# Spines on Metal5 to the right of the rows
spines, x = {}, rows_right + 3.0
for net in SPINES:
    spines[net] = (x, x + spine_width(net))
    x += spine_width(net) + SPINE_SPACE
spine_right = x - SPINE_SPACE
spine_span = {}


def reach(net, y0, y1):
    low, high = spine_span.get(net, (y0, y1))
    spine_span[net] = (min(low, y0), max(high, y1))


# Stubs on Metal3, each from a terminal to its track, clear of every other net's stub
segments = []


def free(x0, x1, y0, y1):
    for a0, a1, b0, b1 in segments:
        if x0 < a1 + STUB_SPACE and a0 < x1 + STUB_SPACE and y0 < b1 + STUB_SPACE and b0 < y1 + STUB_SPACE:
            return False
    return True


for net, (x0, x1) in side_x.items():
    segments.append((x0, x1, -1e9, 1e9))

# a terminal routed both ways gets one stub through the row to both tracks
stubs = {}
for row in rows:
    for terminal in row.terminals:
        if terminal.net not in row.routes:
            raise ValueError("row %s has no route for %s" % (row.name, terminal.net))
        where = row.routes[terminal.net]
        y0, y1 = row.span(terminal.y0, terminal.y1)
        landings = []
        for side in (["below", "above"] if where == "both" else [where]):
            key = channel_of(row, side)
            candidates = [t for t in placed_tracks[key] if t[0] == terminal.net]
            landings.append((key, candidates[-1] if side == "below" else candidates[0]))
        low = min([y0] + [track[1] for key, track in landings])
        high = max([y1] + [track[2] for key, track in landings])
        width = stub_width(terminal.net)
        left = rows_left + terminal.x0 + 0.05
        right = rows_left + terminal.x1 - 0.05 - width
        x = left
        while x <= right + 1e-9 and not free(x, x + width, low, high):
            x += 0.05
        if x > right + 1e-9:
            raise ValueError("row %s: no room for a %s stub" % (row.name, terminal.net))
        x = snap(x)
        segments.append((x, x + width, low, high))
        box(METAL3, x, low, x + width, high)
        cuts(VIA2, x, y0, x + width, y1)
        for key, track in landings:
            cuts(VIA3, x, track[1], x + width, track[2])
            stubs.setdefault((key, track), []).append((x, x + width))

# Tracks on Metal4; a pair that must match spans the same length, and so do its shields
MATCHED_PAIRS = [("FOLD_A", "FOLD_B"), ("sl", "sr")]
for key, tracks in placed_tracks.items():
    extents = {}
    for track in tracks:
        spans = stubs.get((key, track), [])
        if spans:
            extents[track] = (min(s[0] for s in spans), max(s[1] for s in spans))
    if not extents and tracks:
        raise ValueError("channel %s has tracks but no stubs" % (key,))
    whole = (min(e[0] for e in extents.values()), max(e[1] for e in extents.values())) if extents else None
    for pair in MATCHED_PAIRS:
        members = [t for t in tracks if t[0] in pair and t in extents]
        if len(members) == 2:
            span = (min(extents[t][0] for t in members), max(extents[t][1] for t in members))
            for track in tracks:
                if track[0] in pair or track[0] in RAILS:
                    extents[track] = (min(span[0], extents.get(track, span)[0]),
                                      max(span[1], extents.get(track, span)[1]))
    for track in tracks:
        net, y0, y1 = track
        x0, x1 = extents.get(track, whole)
        if net in side_x:
            x0 = min(x0, side_x[net][0])
        if net in EDGE_PORTS and key == ("sinks_b", "cascode_n"):
            x0 = 0.0
        if net in spines:
            s0, s1 = spines[net]
            x1 = max(x1, s1)
            cuts(VIA4, s0, y0, s1, y1)
            reach(net, y0, y1)
        box(METAL4, x0, y0, x1, y1)
        if net in side_x:
            cuts(VIA3, side_x[net][0], y0, side_x[net][1], y1)

# side tracks on Metal3, at the left of the rows
for net, (x0, x1) in side_x.items():
    ys = [y for key, tracks in placed_tracks.items() for t, y0, y1 in tracks if t == net for y in (y0, y1)]
    box(METAL3, x0, min(ys), x1, max(ys))

# p-tap strips in the channels between PMOS rows, tied to the VSS track at their right end
tap_right = rows_right + 1.6
for key, strip_y in tap_strips:
    draw_tap("n", rows_left + min(row.edge[0] for row in rows), strip_y, tap_right, strip_y + 1.0)
    order = CHANNELS[key]
    carrier = placed_tracks[key][order.index("tap") - 1]
    via_stack(1, 4, tap_right - 1.1, carrier[1], tap_right - 0.2, carrier[2])

# output rows: drain and source bands run on Metal2 to their spines
for row in rows:
    ties = list(row.spine_bands)
    if row.outer_ring:
        x_end, y0, y1 = row.outer_tie
        ties.append(("VSS", x_end, y0, y1))
    for net, x_end, y0, y1 in ties:
        g0, g1 = row.span(y0, y1)
        s0, s1 = spines[net]
        box(METAL2, rows_left + x_end - 0.3, g0, s1, g1)
        via_stack(2, 5, s0, g0, s1, g1)
        reach(net, g0, g1)

# Miller branch beside the cascode rows: Cc's centre on theirs, Rz above it at the gp spine
middle = sum(sum(by_name[name].span(*by_name[name].core)) / 2
             for name in ("cascode_n", "cascode_p")) / 2
rz_x = spine_right + 4.0
rz_y = middle + CC_SIDE / 2 + 7.4
crossing = [(y0, y1) for tracks in placed_tracks.values() for net, y0, y1 in tracks
            if net in ("VDD", "VSS")]


def clear(y0, y1):
    return all(y1 + 0.3 <= a or b + 0.3 <= y0 for a, b in crossing)


# the gp feed on Metal4 crosses the rail spines, so it must miss every rail track
while not clear(rz_y + RZ_L + 0.7, rz_y + RZ_L + 1.6):
    rz_y += 0.1
place("rppd", {"w": um(RZ_W), "l": um(RZ_L), "b": "0"}, rz_x, rz_y)
rz_top = rz_y + RZ_L
box(METAL1, rz_x + 0.02, rz_top + 0.13, rz_x + RZ_W - 0.02, rz_top + 1.6)
via_stack(1, 4, rz_x + 0.02, rz_top + 0.7, rz_x + RZ_W - 0.02, rz_top + 1.6)
gp_x0, gp_x1 = spines["gp"]
box(METAL4, gp_x0, rz_top + 0.7, rz_x + RZ_W - 0.02, rz_top + 1.6)
cuts(VIA4, gp_x0, rz_top + 0.7, gp_x1, rz_top + 1.6)
reach("gp", rz_top + 0.7, rz_top + 1.6)

box(METAL1, rz_x + 0.02, rz_y - 2.8, rz_x + RZ_W - 0.02, rz_y - 0.13)
via_stack(1, 4, rz_x + 0.02, rz_y - 2.8, rz_x + RZ_W - 0.02, rz_y - 1.0)
box(METAL5, rz_x - 0.3, rz_y - 4.4, rz_x + RZ_W + 0.3, rz_y - 1.0)
cuts(VIA4, rz_x + 0.02, rz_y - 2.8, rz_x + RZ_W - 0.02, rz_y - 1.0)
cuts(TOPVIA1, rz_x - 0.3, rz_y - 4.4, rz_x + RZ_W + 0.3, rz_y - 1.0,
     size=TOPCUT, space=TOPCUT_SPACE, enclosure=0.45)

def tie_to_vss(x, y):
    """A substrate tap's corner at (x, y) up to Metal4, strapped to the VSS spine under the DRIVE spine."""
    vss_x0, vss_x1 = spines["VSS"]
    via_stack(1, 4, x + 0.1, y, x + 0.9, y + 0.8)
    box(METAL4, vss_x0, y, x + 0.9, y + 0.8)
    cuts(VIA4, vss_x0, y, vss_x1, y + 0.8)
    reach("VSS", y, y + 0.8)


# substrate tie beside Rz
tie_x = rz_x + RZ_W + 1.5
draw_tap("n", tie_x, rz_y - 1.5, tie_x + 1.0, rz_y + 3.9)
tie_to_vss(tie_x, rz_y + 0.2)

cc_x = rz_x - 2.0
cc_top = rz_y - 4.4 - 3.0
cc_y = cc_top - CC_SIDE
place("cmim", {"w": um(CC_SIDE), "l": um(CC_SIDE)}, cc_x, cc_y)
box(TOPMETAL1, rz_x - 0.3, cc_top - 1.0, rz_x + RZ_W + 0.3, rz_y - 1.0)
drive_x0, drive_x1 = spines["DRIVE"]
box(METAL5, drive_x0, cc_y, cc_x - 0.6, cc_top)
reach("DRIVE", cc_y, cc_top)

# Load isolation below Cc, level with the NMOS output row's drain band. It is turned on its
# side so that the current runs straight from the DRIVE spine through the body to the OUT
# pad, and its feeds are as wide as the body, for the 10 mA of a shorted output.
riso_x = drive_x1 + 3.9
riso_y = spine_span["DRIVE"][0]
place("rppd", {"w": um(RISO_W), "l": um(RISO_L), "b": "0"}, riso_x + RISO_L, riso_y, turns=1)
riso_y0, riso_y1 = riso_y + 0.02, riso_y + RISO_W - 0.02
riso_end = riso_x + RISO_L

box(METAL1, riso_x - 2.9, riso_y0, riso_x - 0.13, riso_y1)
via_stack(1, 5, riso_x - 2.9, riso_y0, riso_x - 0.5, riso_y1)
box(METAL5, drive_x0, riso_y0, riso_x - 0.5, riso_y1)
reach("DRIVE", riso_y0, riso_y1)

box(METAL1, riso_end + 0.13, riso_y0, riso_end + 2.9, riso_y1)
via_stack(1, 5, riso_end + 0.5, riso_y0, riso_end + 2.9, riso_y1)
pads = {"OUT": (riso_end + 0.5, riso_y0, riso_end + 2.9, riso_y1)}

# substrate tie along the body
riso_tie_y = riso_y + RISO_W + 1.5
draw_tap("n", riso_x, riso_tie_y, riso_end, riso_tie_y + 1.0)
tie_to_vss(riso_x, riso_tie_y + 0.1)

# a spine that serves one channel only is still long enough for its label
for net, (x0, x1) in spines.items():
    y0, y1 = spine_span[net]
    if y1 - y0 < 3.0:
        y0, y1 = (y0 + y1) / 2 - 1.5, (y0 + y1) / 2 + 1.5
        spine_span[net] = (y0, y1)
    box(METAL5, x0, y0, x1, y1)


# Labels: ports and probes on the spines, FOLD_A and FOLD_B at the left edge, OUT on its pad,
# m on the top plate's feed
def label(net, spec, text_spec, x0, y0, x1, y1):
    box(spec, x0, y0, x1, y1)
    text = db.DText(net, db.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
    top.shapes(layer(text_spec)).insert(text)


for net in PORTS + PROBES:
    if net in EDGE_PORTS:
        track = [t for t in placed_tracks[("sinks_b", "cascode_n")] if t[0] == net][0]
        label(net, (50, 2), (50, 25), 0.0, track[1], 1.0, track[2])
        continue
    if net in pads:
        label(net, (67, 2), (67, 25), *pads[net])
        continue
    x0, x1 = spines[net]
    y0, y1 = spine_span[net]
    middle = (y0 + y1) / 2
    label(net, (67, 2), (67, 25), x0, middle - 0.5, x1, middle + 0.5)
label("m", (126, 2), (126, 25), rz_x - 0.3, cc_top - 0.5, rz_x + RZ_W + 0.3, cc_top + 0.5)

# the row cells go flat into the top cell, which keeps only the kit's PCells below it
top.flatten(1, True)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print("seine_core: %.1f x %.1f um = %.0f um2, written to %s"
      % (bbox.width(), bbox.height(), bbox.width() * bbox.height(), OUTPUT))
