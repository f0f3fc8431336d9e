#!/usr/bin/env python3
# ============================================================================
# wide_metal_rule.py  spacing beside wide metal lines
# ============================================================================
import sys

import klayout.db as db

from kit_rules import run

# ----------------------------------------------------------------------------
# Rule classes: name, layer, wider than, run above, space (um)
# ----------------------------------------------------------------------------
CLASSES = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2",  5.0,  50.0, 5.00),
]

# search distance of the worst space, in multiples of the class's space
SEARCH_FACTOR = 4


def figure_name(rule, item):
    return f"{rule.lower().replace('.', '_')}_{item}"


# ----------------------------------------------------------------------------
# One class
# ----------------------------------------------------------------------------
def wide_lines(flat, metal, layer, width):
    # Leave IND out of the wide TopMetal2 lines, because the kit's deck does
    # not check TM2.bR within inductors.
    source = metal - flat.region("IND") if layer == "TopMetal2" else metal
    half = flat.to_dbu(width) // 2
    return source.sized(-half).sized(half)


def facing(metal, wide, distance, run):
    return metal.separation_check(wide, distance, False, db.Metrics.Euclidian, None, run + 1, None)


def check_class(flat, metal, rule, layer, width, run_length, space):
    wide = wide_lines(flat, metal, layer, width)
    run = flat.to_dbu(run_length)
    limit = flat.to_dbu(space)
    violations = facing(metal, wide, limit, run)
    nearby = facing(metal, wide, SEARCH_FACTOR * limit, run)
    distances = [pair.distance() for pair in nearby.each()] + [pair.distance() for pair in violations.each()]
    worst = min(distances) if distances else None

    figures = [(figure_name(rule, "shapes"), metal.count()),
               (figure_name(rule, "wide_lines"), wide.count()),
               (figure_name(rule, "limit_um"), f"{space:.3f}"),
               (figure_name(rule, "worst_space_um"), flat.um(worst) if worst is not None else "none"),
               (figure_name(rule, "violations"), violations.count())]
    locations = [f"{rule} space {flat.um(pair.distance())} um {flat.box_text(pair.bbox())}"
                 for pair in violations.each()]
    return figures, locations, worst, violations.count()


# ----------------------------------------------------------------------------
# All classes
# ----------------------------------------------------------------------------
def wide_metal(flat):
    metals = {layer: flat.region(layer) for layer in dict.fromkeys(entry[1] for entry in CLASSES)}
    per_class, locations = [], []
    worst_margin, worst_rule, worst_space, violations = None, None, None, 0
    for rule, layer, width, run_length, space in CLASSES:
        figures, found, worst, count = check_class(flat, metals[layer], rule, layer, width, run_length, space)
        per_class += figures
        locations += found
        violations += count
        if worst is not None:
            margin = worst - flat.to_dbu(space)
            if worst_margin is None or margin < worst_margin:
                worst_margin, worst_rule, worst_space = margin, rule, worst

    summary = [("rule", "wide-metal spacing"),
               ("shapes_checked", sum(metal.count() for metal in metals.values())),
               ("worst_space_um", flat.um(worst_space) if worst_space is not None else "none"),
               ("worst_space_rule", worst_rule or "none"),
               ("worst_margin_um", flat.um(worst_margin) if worst_margin is not None else "none"),
               ("space_searched_to", f"{SEARCH_FACTOR} x limit"),
               ("violations", violations)]
    return summary + per_class, locations


def main(argv=None):
    return run(wide_metal, "wide_metal_rule", argv)


if __name__ == "__main__":
    sys.exit(main())
