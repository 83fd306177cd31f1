#!/usr/bin/env python3
"""Latch-up tie distances and wide-metal spacing of IHP SG13G2, counted on a drawn GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype, as in the kit's KLayout rule deck
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "RES": (24, 0),
    "IND": (27, 0),
    "SalBlock": (28, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "TopMetal2": (134, 0),
}

# SG13G2 Layout Rules, section 7.2.2, LU.b
TIE_REACH_UM = 20.0

# The tie neighbourhood is a polygon inscribed in the 20 um circle, so it falls short of
# the circle by at most 6 nm and a borderline corner is flagged rather than missed.
CIRCLE_POINTS = 128

# (rule, layer, minimum space, line wider than, parallel run above), all in um.
# SG13G2 Layout Rules, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR).
WIDE_SPACING = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_SPACING += [(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                     (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class Unmeasurable(Exception):
    pass


class Shapes:
    """Flattened layers of one cell, in database units."""

    def __init__(self, path, cell_name=None):
        if not Path(path).is_file():
            raise Unmeasurable(f"no such file: {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise Unmeasurable(f"cannot read {path}: {error}") from None

        if cell_name:
            self.cell = self.layout.cell(cell_name)
            if self.cell is None:
                raise Unmeasurable(f"no cell {cell_name} in {path}")
        else:
            tops = list(self.layout.each_top_cell())
            if len(tops) != 1:
                names = ", ".join(self.layout.cell(index).name for index in tops) or "none"
                raise Unmeasurable(f"{path} needs --cell, its top cells are: {names}")
            self.cell = self.layout.cell(tops[0])
        if self.cell.bbox().empty():
            raise Unmeasurable(f"cell {self.cell.name} is empty")

    def dbu(self, microns):
        return round(microns / self.layout.dbu)

    def region(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def has(self, name):
        return not self.region(name).is_empty()


def circle(radius, points=CIRCLE_POINTS):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / points)),
                                round(radius * math.sin(2 * math.pi * step / points)))
                       for step in range(points)])


def substrate(shapes):
    """PWell and its ties, as derived in the SG13G2 Layout Rules, section 4.2."""
    extent = db.Region(shapes.cell.bbox())
    pwell = (extent - (shapes.region("NWell") + shapes.region("PWell:block"))) + shapes.region("PWell")
    ties = (shapes.region("Activ") & shapes.region("pSD") & pwell).merged()
    return pwell, ties


def tie_reach(shapes, ties):
    return ties.minkowski_sum(circle(shapes.dbu(TIE_REACH_UM))).merged()


def lu_b(shapes):
    """Parts of N+ active in PWell that lie beyond 20 um of every substrate tie.

    Every part is held to the rule, as the layout rules state it. Note that the kit's
    deck only flags an N+ area that no tie reaches at all, so it can pass a long strip
    that we flag.
    """
    if not shapes.has("Activ"):
        raise Unmeasurable("LU.b: no Activ shapes")
    extent = db.Region(shapes.cell.bbox())
    pwell, ties = substrate(shapes)
    nsd = (extent - (shapes.region("pSD") + shapes.region("nSD:block"))) + shapes.region("nSD")
    n_active = (shapes.region("Activ") & nsd & pwell).merged()

    beyond = (n_active - tie_reach(shapes, ties)).merged()
    return dict(parts=beyond.count(), areas=n_active.interacting(beyond).count(),
                total=n_active.count(), ties=ties.count())


def rppd_bodies(shapes):
    """The rppd body as the kit's LVS deck derives it (rppd_res of its resistor derivations)."""
    marked = shapes.region("PolyRes") & shapes.region("EXTBlock")
    marked = marked.interacting(shapes.region("GatPoly"))
    body = marked & shapes.region("pSD") & shapes.region("SalBlock")
    return (body - shapes.region("nSD") - shapes.region("nSD:block")).merged()


def substrate_ties(shapes):
    """N-wells, MOS channels and rppd bodies with a part beyond 20 um of every substrate tie.

    LU.b asks this of N+ active only. We ask it of these shapes too, with the same reach
    and the same ties, so that no well junction, channel or resistor body couples into
    substrate that is held from far away. Each offending shape counts once.
    """
    missing = [name for name in ("Activ", "GatPoly", "pSD", "NWell") if not shapes.has(name)]
    if missing:
        raise Unmeasurable(f"substrate ties: no {', '.join(missing)} shapes")
    _, ties = substrate(shapes)
    reach = tie_reach(shapes, ties)

    # channels as in the layout rules' Gate, less resistor poly
    channels = shapes.region("GatPoly") & shapes.region("Activ")
    channels = (channels - shapes.region("PolyRes") - shapes.region("RES")).merged()

    groups = {"n-well": shapes.region("NWell").merged(), "MOS channel": channels,
              "rppd body": rppd_bodies(shapes)}
    totals, far = {}, []
    for kind, region in groups.items():
        totals[kind] = region.count()
        beyond = (region - reach).merged()
        for polygon in region.interacting(beyond).each():
            part = beyond & db.Region(polygon)
            far.append((kind, polygon.bbox(), part.area()))
    order = list(groups)
    far.sort(key=lambda item: (order.index(item[0]), item[1].bottom, item[1].left))
    return dict(totals=totals, far=far, ties=ties.count())


def wide_spacing(shapes):
    """Gaps per rule beside the wide part of a line, each counted once."""
    layers = {layer for _, layer, _, _, _ in WIDE_SPACING}
    if not any(shapes.has(layer) for layer in layers):
        raise Unmeasurable("wide spacing: no Metal1 to Metal5 or TopMetal2 shapes")

    counts = {}
    for rule, layer, space, width, run in WIDE_SPACING:
        metal = shapes.region(layer).merged()
        wide = metal - shapes.region("IND") if layer == "TopMetal2" else metal

        # opening by half the width keeps lines strictly wider than it
        half = shapes.dbu(width / 2)
        wide = wide.sized(-half).sized(half)
        rest = metal - wide

        # We check the rest against the wide part, not the whole metal against it as the
        # kit's deck does, because a wide line then shields its own notch and a narrow arm
        # beside it goes unseen. The run gets one grid step so an exactly equal run passes.
        options = (False, db.Region.Projection, None, shapes.dbu(run) + 1, None)
        pairs = rest.separation_check(wide, shapes.dbu(space), *options)
        pairs += wide.space_check(shapes.dbu(space), *options)

        # wide-to-wide pairs can reach across a narrow line that has its own markers
        counts[rule] = (pairs.polygons() - metal).merged().count()
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count LU.b, substrate tie and wide-metal spacing violations.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        shapes = Shapes(args.gds, args.cell)
    except Unmeasurable as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failed = False
    unmeasured = False
    dbu = shapes.layout.dbu

    try:
        latchup = lu_b(shapes)
        print(f"note: LU.b {latchup['total']} N+ areas in PWell, {latchup['ties']} substrate ties, "
              f"{latchup['areas']} areas with a part beyond {TIE_REACH_UM:g} um of a tie")
        print(f"lu_b_violations = {latchup['parts']}")
        failed |= latchup["parts"] > 0
    except Unmeasurable as error:
        print(f"error: {error}", file=sys.stderr)
        unmeasured = True

    try:
        ties = substrate_ties(shapes)
        totals = ties["totals"]
        print(f"note: substrate ties {ties['ties']}, n-wells {totals['n-well']}, "
              f"MOS channels {totals['MOS channel']}, rppd bodies {totals['rppd body']}")
        for kind, box, area in ties["far"]:
            print(f"note: {kind} at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to "
                  f"({box.right * dbu:.2f}, {box.top * dbu:.2f}) um, {area * dbu * dbu:.2f} um2 of it "
                  f"beyond {TIE_REACH_UM:g} um of a substrate tie")
        for kind, key in (("n-well", "nwell"), ("MOS channel", "channel"), ("rppd body", "rppd")):
            print(f"note: substrate_ties.{key} = {sum(1 for item in ties['far'] if item[0] == kind)}")
        print(f"substrate_tie_violations = {len(ties['far'])}")
        failed |= bool(ties["far"])
    except Unmeasurable as error:
        print(f"error: {error}", file=sys.stderr)
        unmeasured = True

    try:
        counts = wide_spacing(shapes)
        for rule, layer, space, width, run in WIDE_SPACING:
            print(f"note: {rule} = {counts[rule]} ({layer}, {space:g} um beside lines wider than "
                  f"{width:g} um, run above {run:g} um)")
        total = sum(counts.values())
        print(f"wide_spacing_violations = {total}")
        failed |= total > 0
    except Unmeasurable as error:
        print(f"error: {error}", file=sys.stderr)
        unmeasured = True

    if unmeasured:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
