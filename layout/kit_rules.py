# ============================================================================
# kit_rules.py  SG13G2 layers and report of the kit-rule scripts
# ============================================================================
import argparse
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype), as in the kit's sg13g2.lyp
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "DigiSub":     (60, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

PASS = 0
FAIL = 1
ERROR = 2
LOCATIONS_SHOWN = 5


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Flattened top cell
# ----------------------------------------------------------------------------
class FlatLayout:
    def __init__(self, path, top_name=None):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"layout not found: {path}")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"cannot read {path}: {error}") from None
        self.dbu = self.layout.dbu
        self.top = self._top_cell(top_name)

    def _top_cell(self, top_name):
        if top_name:
            cell = self.layout.cell(top_name)
            if cell is None:
                raise RuleError(f"no cell {top_name} in {self.path}")
            return cell
        tops = self.layout.top_cells()
        if not tops:
            raise RuleError(f"no top cell in {self.path}")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise RuleError(f"several top cells in {self.path} ({names}), name one")
        return tops[0]

    def region(self, name):
        """Merged, flat polygons of one kit layer under the top cell."""
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def extent(self):
        box = self.top.bbox()
        return db.Region(box) if not box.empty() else db.Region()

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def box_text(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}) to ({self.um(box.right)}, {self.um(box.top)}) um"


# ----------------------------------------------------------------------------
# Report and entry
# ----------------------------------------------------------------------------
def say(name, value):
    print(f"{name:<26} = {value}")


def run(rule, prog, argv=None):
    """Read the layout, run one rule and print its figures; the exit code is the verdict."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("gds", help="GDS file of the layout")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    arguments = parser.parse_args(argv)
    try:
        flat = FlatLayout(arguments.gds, arguments.top)
        figures, locations = rule(flat)
    except (RuleError, RuntimeError, OSError, ValueError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return ERROR

    violations = dict(figures)["violations"]
    say("layout", flat.path)
    say("top_cell", flat.top.name)
    for name, value in figures:
        say(name, value)
    for location in locations[:LOCATIONS_SHOWN]:
        say("violation", location)
    if len(locations) > LOCATIONS_SHOWN:
        say("violations_not_shown", len(locations) - LOCATIONS_SHOWN)
    say("result", "pass" if violations == 0 else "fail")
    return PASS if violations == 0 else FAIL
