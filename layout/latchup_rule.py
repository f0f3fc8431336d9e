#!/usr/bin/env python3
# ============================================================================
# latchup_rule.py  LU.b substrate-tie distance of N+ Activ
# ============================================================================
import math
import sys

import klayout.db as db

from kit_rules import run

LIMIT_UM = 20.0
DISC_POINTS = 360


# ----------------------------------------------------------------------------
# Kit derivations (ihp-sg13g2.drc, common derivations)
# ----------------------------------------------------------------------------
def pwell(flat):
    digisub = flat.region("DigiSub")
    digisub_gap = digisub - digisub.sized(-max(1, flat.to_dbu(0.001)))
    return flat.extent() - flat.region("PWell.block") - flat.region("NWell") - digisub_gap


def nplus_and_ties(flat):
    activ = flat.region("Activ")
    psd = flat.region("pSD")
    well = pwell(flat)
    nplus = (activ - (psd + flat.region("nSD.block"))) & well
    ties = activ & psd & well
    return nplus, ties


# ----------------------------------------------------------------------------
# Reach of the ties
# ----------------------------------------------------------------------------
def disc(radius):
    # Keep the vertices on the circle, so the reach at 20 um falls short of
    # the true one by under 1 nm instead of exceeding it.
    step = 2 * math.pi / DISC_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISC_POINTS)])


def reach(ties_convex, radius):
    grown = ties_convex.minkowski_sum(disc(radius))
    grown.merge()
    return grown


def beyond(nplus, ties_convex, radius):
    return nplus - reach(ties_convex, radius)


def worst_distance(nplus, ties, ties_convex, limit, limit_holds):
    """Smallest radius (dbu) whose reach covers every N+ area, by bisection."""
    if limit_holds:
        low, high = 0, limit
    else:
        box = nplus.bbox() + ties.bbox()
        diagonal = math.hypot(box.width(), box.height())
        low, high = limit, int(math.ceil(diagonal / math.cos(math.pi / DISC_POINTS))) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties_convex, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


# ----------------------------------------------------------------------------
# Rule LU.b
# ----------------------------------------------------------------------------
def latchup(flat):
    nplus, ties = nplus_and_ties(flat)
    limit = flat.to_dbu(LIMIT_UM)
    figures = [("rule", "LU.b"),
               ("limit_um", f"{LIMIT_UM:.3f}"),
               ("shapes_checked", nplus.count()),
               ("substrate_ties", ties.count())]

    if nplus.is_empty():
        return figures + [("worst_distance_um", "none"), ("violations", 0)], []
    if ties.is_empty():
        locations = [f"N+ {flat.box_text(shape.bbox())}, no substrate tie" for shape in nplus.each()]
        return figures + [("worst_distance_um", "inf"), ("violations", nplus.count())], locations

    # Split the ties into convex pieces, because the Minkowski sum of a ring
    # with the disc is slow.
    ties_convex = ties.decompose_convex_to_region()
    ties_convex.merged_semantics = False

    uncovered = beyond(nplus, ties_convex, limit)
    offenders = nplus.interacting(uncovered)
    worst = worst_distance(nplus, ties, ties_convex, limit, uncovered.is_empty())
    locations = [f"N+ {flat.box_text(shape.bbox())}, beyond {LIMIT_UM:g} um of a tie over "
                 f"{flat.box_text((uncovered & db.Region(shape)).bbox())}" for shape in offenders.each()]
    return figures + [("worst_distance_um", flat.um(worst)), ("violations", offenders.count())], locations


def main(argv=None):
    return run(latchup, "latchup_rule", argv)


if __name__ == "__main__":
    sys.exit(main())
