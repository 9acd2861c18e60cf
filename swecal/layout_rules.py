# ---------------------------------------------------------------------------
# layout_rules.py  Own LU.b and wide-line space check of a GDS
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD         = (7, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL       = (46, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "metal3":    (30, 0),
    "metal4":    (50, 0),
    "metal5":    (67, 0),
    "topmetal2": (134, 0),
}

# Both rules stop here when one of these has no shape
REQUIRED = {
    "Activ":  ACTIV,
    "pSD":    PSD,
    "Cont":   CONT,
    "Metal1": METALS["metal1"],
}

# ---------------------------------------------------------------------------
# Rule values in um
# ---------------------------------------------------------------------------

LUB_DISTANCE   = 20.0
LUB_RESOLUTION = 0.1
DISC_VERTICES  = 64

LOWER_METALS = ["metal2", "metal3", "metal4", "metal5"]

# name, layers, width above, run above, space at least
WIDE_SPACE_RULES = [
    ("M1.e",   ["metal1"],    0.30,  1.0, 0.22),
    ("M1.f",   ["metal1"],   10.0,  10.0, 0.60),
    ("Mn.e",   LOWER_METALS,  0.39,  1.0, 0.24),
    ("Mn.f",   LOWER_METALS, 10.0,  10.0, 0.60),
    ("TM2.bR", ["topmetal2"], 5.0,  50.0, 5.00),
]


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

class FlatLayout:
    def __init__(self, path, top_name=None):
        path = Path(path)
        if not path.is_file():
            raise LayoutError(f"{path}: no such GDS file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"{path}: unreadable GDS ({error})") from None

        if top_name is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops) or "none"
                raise LayoutError(f"{path}: give the top cell, the layout has {len(tops)} ({names})")
            self.top = tops[0]
        else:
            self.top = self.layout.cell(top_name)
            if self.top is None:
                raise LayoutError(f"{path}: no cell named {top_name}")

        self.dbu = self.layout.dbu
        self.extent = db.Region(self.top.bbox()).sized(self.to_dbu(1.0))

    def to_dbu(self, microns):
        return round(microns / self.dbu)

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def require(self, names):
        absent = [name for name, layer in names.items() if self.region(layer).is_empty()]
        if absent:
            raise LayoutError(f"cell {self.top.name} has no shape on {', '.join(absent)}, which the rules need")


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def disc(radius):
    """Polygon inscribed in a circle of the given radius in dbu."""
    points = []
    for index in range(DISC_VERTICES):
        angle = 2 * math.pi * index / DISC_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(region, radius):
    # Grow with a 64-gon drawn inside the circle rather than by sizing, whose
    # square corners reach 41% too far on the diagonal. The 64-gon falls short
    # by up to 0.12%, so the worst distance can only read high.
    if radius <= 0:
        return region.dup()
    return region.minkowski_sum(disc(radius)).merged()


def lub_figures(flat):
    activ = flat.region(ACTIV)
    psd = flat.region(PSD)

    # Derived wells and implants
    pwell = flat.extent - (flat.region(NWELL) + flat.region(PWELL_BLOCK)) + flat.region(PWELL)
    nsd = flat.extent - (psd + flat.region(NSD_BLOCK)) + flat.region(NSD)
    nplus = (activ & nsd & pwell).merged()

    # A P+ area with no contact landing on Metal1 is left out, since it ties nothing.
    landed = flat.region(CONT) & flat.region(METALS["metal1"])
    ties = (activ & psd & pwell).merged().interacting(landed)

    if nplus.is_empty():
        return {"lub_worst_um": 0.0, "lub_violations": 0}
    if ties.is_empty():
        # No tie at all reads as 1e6 um, far beyond any layout here
        return {"lub_worst_um": 1e6, "lub_violations": nplus.count()}

    limit = flat.to_dbu(LUB_DISTANCE)
    uncovered = nplus - grown(ties, limit)
    violations = nplus.interacting(uncovered).count()

    # Worst distance by bisection of the grow distance
    span = (nplus + ties).bbox()
    if violations:
        low, high = limit, math.ceil(math.hypot(span.width(), span.height())) + flat.to_dbu(1.0)
    else:
        low, high = 0, limit
    step = flat.to_dbu(LUB_RESOLUTION)
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return {"lub_worst_um": high * flat.dbu, "lub_violations": violations}


# ---------------------------------------------------------------------------
# Space beside wide lines
# ---------------------------------------------------------------------------

def wide_space_markers(flat, metal, width, run, space, exempt=None):
    """Markers of gaps below space between metal and its parts wider than width.

    Only gaps where the wide part itself faces the neighbour over more
    than run are kept.
    """
    half = flat.to_dbu(width / 2)
    source = metal - exempt if exempt is not None else metal
    wide = source.sized(-half).sized(half)
    markers = db.Region()
    if wide.is_empty():
        return markers

    # A two-layer separation between metal and its own wide part is shielded by
    # the shared edges and misses two wide lines side by side. The space check
    # runs on metal alone and the wide part is then found on the facing edges.
    run_dbu = flat.to_dbu(run)
    wide_edges = wide.edges()
    pairs = metal.space_check(flat.to_dbu(space), False, db.Metrics.Projection, None, run_dbu + 1, None)
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if (db.Edges([edge]) & wide_edges).length() > run_dbu:
                markers.insert(pair.polygon(0))
                break
    return markers


def wide_space_figures(flat):
    exempt = {"topmetal2": flat.region(IND)}
    markers = {name: db.Region() for name in METALS}
    for _rule, layers, width, run, space in WIDE_SPACE_RULES:
        for name in layers:
            metal = flat.region(METALS[name])
            markers[name] += wide_space_markers(flat, metal, width, run, space, exempt.get(name))

    # One place failing two rules of a layer counts once
    figures = {f"{name}_wide_space_violations": region.merged().count() for name, region in markers.items()}
    figures["wide_space_violations"] = sum(figures.values())
    return figures


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def measure(path, top_name=None):
    flat = FlatLayout(path, top_name)
    flat.require(REQUIRED)
    figures = lub_figures(flat)
    figures.update(wide_space_figures(flat))
    return figures


# Figures printed, in this order:
#   lub_worst_um                   largest distance from N+ in PWell to a tie
#   lub_violations                 N+ areas in PWell with a part beyond 20 um
#   <metal>_wide_space_violations  gaps below the wide-line space on one layer
#   wide_space_violations          the same over all metal layers
# With several layouts each one's figures come first under its top cell's
# name, then the worst distance and the sums of the counts over all.

def combined(results):
    total = {}
    for figures in results.values():
        for name, value in figures.items():
            if name == "lub_worst_um":
                total[name] = max(total.get(name, 0.0), value)
            else:
                total[name] = total.get(name, 0) + value
    return total


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{prefix}{name} = {value:.2f}")
        else:
            print(f"{prefix}{name} = {value}")


def main(arguments):
    if not arguments:
        print("usage: python3 -m swecal.layout_rules GDS[:TOPCELL] ...", file=sys.stderr)
        return 2
    results = {}
    try:
        for argument in arguments:
            path, _, top = argument.partition(":")
            flat_name = top or Path(path).stem
            if flat_name in results:
                raise LayoutError(f"{argument}: cell {flat_name} is given twice")
            results[flat_name] = measure(path, top or None)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    if len(results) == 1:
        print_figures(next(iter(results.values())))
        return 0
    for name, figures in results.items():
        print_figures(figures, f"{name}_")
    print_figures(combined(results))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
