# ============================================================================
#  ties.py  reach of substrate ties over N+ Activ
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from .checks import MeasurementError, positive

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0)}
RULE_UM = 20.0          # LU.b of the kit's layout rules
SIDES = 64              # the disc is drawn inside its circle, so reaches read long by 0.12%
RESOLUTION_UM = 0.01


# ----------------------------------------------------------------------------
#  Layout
# ----------------------------------------------------------------------------

class Ties:
    """N+ Activ and the substrate ties (p+ Activ) of one cell, both outside NWell."""

    def __init__(self, path, cell=None):
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"no layout at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise MeasurementError(f"{path} cannot be read: {error}") from error
        if cell is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise MeasurementError(f"{path} has {len(tops)} top cells; name one")
            top = tops[0]
        else:
            top = self.layout.cell(cell)
            if top is None:
                raise MeasurementError(f"{path} has no cell {cell}")
        regions = {}
        for name, (number, datatype) in LAYERS.items():
            index = self.layout.find_layer(number, datatype)
            shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            regions[name] = shapes.merged()
        self.dbu = self.layout.dbu
        activ, select, well = regions["Activ"], regions["pSD"], regions["NWell"]
        self.nplus = ((activ - select) - well).merged()
        self.ties = ((activ & select) - well).merged()
        if self.nplus.is_empty():
            raise MeasurementError(f"{path} has no N+ Activ outside NWell")

    def far_parts(self, reach_um=RULE_UM):
        """Parts of N+ Activ farther than reach_um from every tie, as boxes in um."""
        reach_um = positive("reach", reach_um)
        if self.ties.is_empty():
            far = self.nplus
        else:
            radius = round(reach_um / self.dbu)
            disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), SIDES)
            far = (self.nplus - self.ties.minkowski_sum(disc)).merged()
        boxes = []
        for polygon in far.each():
            box = polygon.bbox()
            boxes.append((box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu, box.top * self.dbu))
        return sorted(boxes)

    def reach(self):
        """Least distance (um) within which every part of N+ Activ has a tie."""
        if self.ties.is_empty():
            return math.inf
        box = self.nplus.bbox() + self.ties.bbox()
        low, high = 0.0, math.hypot(box.width(), box.height()) * self.dbu + 1.0
        while high - low > RESOLUTION_UM:
            middle = (low + high) / 2
            if self.far_parts(middle):
                low = middle
            else:
                high = middle
        return high


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="substrate tie reach over N+ Activ (LU.b)")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--rule", type=float, default=RULE_UM)
    args = parser.parse_args(argv)

    try:
        ties = Ties(args.gds, args.cell)
        far = ties.far_parts(args.rule)
        reach = ties.reach()
    except MeasurementError as error:
        print(f"ties: {error}", file=sys.stderr)
        return 2
    print(f"tie_reach_um = {reach:.2f}")
    for x0, y0, x1, y1 in far:
        print(f"  N+ Activ over {args.rule:g} um from a tie: {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
    return 1 if far else 0


if __name__ == "__main__":
    sys.exit(main())
