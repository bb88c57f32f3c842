# Tolvern -- rules: the project's own layout rules on a GDS (LU.b, wide-metal spacing) in KLayout
# Run by layout/rules.tcl as: $PYTHON_EXE layout/rules.py LAYOUT.gds [TOPCELL]
# It reads the layout, flattens the top cell and prints one line a violation,
#     RULE LAYER at X1 Y1 X2 Y2 um: what was found
# then one count line a rule, "rules: RULE N", and last "rules: end". It writes no file.
# A layout it cannot read or a top cell that is not there: a message on stderr, exit 2.
#
# Rules from SG13G2 Layout Rules, sections 5.16 (Metal1), 5.17 (Metaln), 5.25 (TopMetal2)
# and 7.2 (Latch-up); the layers as the kit's KLayout deck derives them. The kit's deck
# skips these rules in its pre-check mode, and the sign-off's DRC does not run them.
# Where this script and the kit's own form of a rule differ, its comment says so.
import math
import sys

import klayout.db as db

# GDS layer/datatype of the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
}

# The wide-metal rules: name, layer, min space, width exceeded, common run exceeded (um).
WIDE_RULES = [
    # M1.e: Min. space of Metal1 lines if at least one line is wider than 0.3 um and the
    # parallel run is more than 1.0 um: 0.22 um
    ("M1.e", "Metal1", 0.22, 0.30, 1.0),
    # Mn.e (n = 2..5): Min. space of Metal(n) lines if at least one line is wider than
    # 0.39 um and the parallel run is more than 1.0 um: 0.24 um
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    # M1.f, Mn.f (n = 2..5): Min. space of Metal(n) lines if at least one line is wider
    # than 10.0 um and the parallel run is more than 10.0 um: 0.60 um
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
    ("M2.f", "Metal2", 0.60, 10.0, 10.0),
    ("M3.f", "Metal3", 0.60, 10.0, 10.0),
    ("M4.f", "Metal4", 0.60, 10.0, 10.0),
    ("M5.f", "Metal5", 0.60, 10.0, 10.0),
    # TM2.bR: Min. space of TopMetal2 lines if at least one line is wider than 5.0 um and
    # the parallel run is more than 50.0 um: 5.00 um (recommended). As in the kit's deck,
    # TopMetal2 under IND (an inductor) does not count as the wide line.
    ("TM2.bR", "TopMetal2", 5.00, 5.0, 50.0),
]

# LU.b: Max. space from any portion of N+Activ inside PWell to a pSD-PWell tie: 20.00 um
LU_B_UM = 20.0
# the 20 um disk as a polygon of this many sides, its vertices rounded towards its centre:
# it lies inside the true disk by at most 2.3 nm, so a distance within 20 um by less
# than that may be reported (never the other way); along x and y it is exact
DISK_SIDES = 360
# the farthest distance in an offending part, bisected down to this step (um)
DIST_STEP_UM = 0.001


class RulesError(Exception):
    pass


def to_dbu(v_um, dbu):
    return int(round(v_um / dbu))


def disk(r_dbu):
    pts = []
    for k in range(DISK_SIDES):
        a = 2.0 * math.pi * k / DISK_SIDES
        # int() truncates towards zero: every vertex on or inside the circle
        pts.append(db.Point(int(r_dbu * math.cos(a)), int(r_dbu * math.sin(a))))
    return db.Polygon(pts)


def zone(ties, r_dbu):
    """The area within r of a tie (Minkowski sum with the inscribed disk)."""
    if ties.is_empty():
        return db.Region()
    return ties.minkowski_sum(disk(r_dbu)).merged()


def layer_region(layout, top, name):
    ln, dt = LAYERS[name]
    idx = layout.find_layer(ln, dt)
    if idx is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(idx)).merged()


def box_text(b, dbu):
    return "%.3f %.3f %.3f %.3f" % (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)


def check_lub(layout, top, dbu):
    """LU.b: every part of an N+ Activ area outside an N-well within 20 um of a tie.
    The kit's form flags an N+ area only when no tie lies within 20 um of any of it; here
    each part beyond 20 um is reported, as "any portion" in the rule reads."""
    activ = layer_region(layout, top, "Activ")
    psd = layer_region(layout, top, "pSD")
    nsd_block = layer_region(layout, top, "nSD.block")
    nwell = layer_region(layout, top, "NWell")
    pwell_block = layer_region(layout, top, "PWell.block")
    digisub = layer_region(layout, top, "DigiSub")
    # PWell: the layout's extent less NWell, PWell.block and the 1 nm rim of DigiSub
    chip = db.Region(top.bbox())
    digisub_rim = digisub - digisub.sized(-1)
    pwell = chip - pwell_block - nwell - digisub_rim
    # N+ Activ: Activ under no pSD and no nSD.block; a tie: Activ under pSD; both in PWell
    nact = ((activ - (psd + nsd_block)) & pwell).merged()
    ties = ((activ & psd) & pwell).merged()
    limit = to_dbu(LU_B_UM, dbu)
    # first the octagons inscribed in the 20 um circles (flats at 20 um cos 22.5 deg, less
    # 2 nm for their rounding; the kit's angles of 45 and 90 degrees keep the sized ties
    # within them): what they cover is within reach; the rest, area by area, against the
    # circles of the ties near it
    flat = int(limit * math.cos(math.pi / 8)) - 2
    surely = ties.sized(flat, flat, 1)
    step = max(1, to_dbu(DIST_STEP_UM, dbu))
    found = []
    for area in nact.interacting(nact - surely).each():
        area_r = db.Region(area)
        b = area.bbox()
        # every point of an area that is partly within reach lies within this of a tie
        # (10 nm more for the disk's shortfall)
        reach = limit + int(math.hypot(b.width(), b.height())) + to_dbu(0.010, dbu)
        local = ties.interacting(db.Region(b.enlarged(reach, reach)))
        near = zone(local, limit)
        rest = (area_r - near).merged()
        if rest.is_empty():
            continue
        if near.is_empty() or area_r.interacting(near).is_empty():
            found.append("LU.b Activ(N+) at %s um: none within %g um"
                         % (box_text(b, dbu), LU_B_UM))
            continue
        # partly within reach: each part beyond, with its farthest point's distance to
        # the nearest tie, bisected
        for part in rest.each():
            part_r = db.Region(part)
            lo, hi = limit, reach
            while hi - lo > step:
                mid = (lo + hi) // 2
                if (part_r - zone(local, mid)).is_empty():
                    hi = mid
                else:
                    lo = mid
            found.append("LU.b Activ(N+) at %s um: a part %.2f um from the nearest"
                         " substrate tie (max %g um)"
                         % (box_text(part.bbox(), dbu), hi * dbu, LU_B_UM))
    return found


def coincident(a, b):
    """The length over which edges a and b lie on one line (0 when they do not)."""
    d = a.d()
    for p in (b.p1, b.p2):
        w = p - a.p1
        if d.x * w.y - d.y * w.x != 0:
            return 0
    n = d.length()
    ta = sorted((0.0, n))
    tb = sorted((d.sprod(b.p1 - a.p1) / n, d.sprod(b.p2 - a.p1) / n))
    return max(0.0, min(ta[1], tb[1]) - max(ta[0], tb[0]))


def check_wide(layout, top, dbu, rule):
    """Space below `space` between edges facing each other over a common run above `run`,
    where at least one of the two edges bounds metal wider than `width` along that run.
    The kit's form (the metal against its wide parts, shielded) found nothing between two
    wide lines 0.2 um apart, nor across a notch, when run in KLayout 0.30.12; here every
    space of the layer is measured and those along a wide part are kept."""
    name, lname, space, width, run = rule
    metal = layer_region(layout, top, lname)
    half = to_dbu(width / 2.0, dbu)
    source = metal
    if lname == "TopMetal2":
        source = metal - layer_region(layout, top, "IND")
    # the parts of the metal wider than `width` (exactly `width` wide vanishes)
    wide = source.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    run_min = to_dbu(run, dbu) + 1
    # every space or notch below `space` over a common run of `run_min` or more: the
    # projection metric measures square to the edges and cuts them to their common run;
    # shielded (no measure across a shape between)
    pairs = metal.space_check(to_dbu(space, dbu), False, db.Region.Projection, None,
                              run_min, None)
    if pairs.is_empty():
        return []
    # the wide parts' edges in a grid of cells of 4 times the run, to find those beside a pair
    cell = 4 * run_min
    grid = {}
    for e in wide.edges().each():
        eb = e.bbox()
        for gx in range(eb.left // cell, eb.right // cell + 1):
            for gy in range(eb.bottom // cell, eb.top // cell + 1):
                grid.setdefault((gx, gy), []).append(e)
    found = []
    for ep in pairs.each():
        # the longest stretch of a wide part's edge along either edge of the pair
        along = 0
        for e in (ep.first, ep.second):
            eb = e.bbox()
            for gx in range(eb.left // cell, eb.right // cell + 1):
                for gy in range(eb.bottom // cell, eb.top // cell + 1):
                    for w in grid.get((gx, gy), ()):
                        along = max(along, coincident(e, w))
        if along < run_min:
            continue
        common = min(ep.first.length(), ep.second.length())
        found.append("%s %s at %s um: space %.3f um (min %g um beside width > %g um,"
                     " run %.3f um > %g um)"
                     % (name, lname, box_text(ep.bbox(), dbu), ep.distance() * dbu, space,
                        width, common * dbu, run))
    return found


def main(argv):
    if len(argv) not in (1, 2):
        raise RulesError("usage: rules.py LAYOUT.gds [TOPCELL]")
    path = argv[0]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as exc:
        raise RulesError("cannot read %s: %s" % (path, str(exc).strip().splitlines()[0]))
    tops = sorted(c.name for c in layout.top_cells())
    if len(argv) == 2:
        top = layout.cell(argv[1])
        if top is None:
            raise RulesError("top cell %s is not in %s (top cells: %s)"
                             % (argv[1], path, " ".join(tops) or "none"))
    else:
        if len(tops) != 1:
            raise RulesError("%s has %d top cells (%s): name the one to check"
                             % (path, len(tops), " ".join(tops) or "none"))
        top = layout.cell(tops[0])
    dbu = layout.dbu
    counts = []
    lines = check_lub(layout, top, dbu)
    counts.append(("LU.b", len(lines)))
    for rule in WIDE_RULES:
        found = check_wide(layout, top, dbu, rule)
        lines += found
        counts.append((rule[0], len(found)))
    out = lines + ["rules: %s %d" % c for c in counts] + ["rules: end"]
    sys.stdout.write("\n".join(out) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RulesError as exc:
        sys.stderr.write("rules.py: %s\n" % exc)
        sys.exit(2)
