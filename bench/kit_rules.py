import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# WIDE-LINE SPACING
# (layer, wider than, run above, space) in um
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [(metal, 0.39, 1.0, 0.24), (metal, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TopMetal2", 5.0, 50.0, 5.0))

LATCHUP_REACH_UM = 20.0


def region(layout, cell, name):
    layer = layout.find_layer(*LAYERS[name])
    if layer is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


def latchup_misses(layout, cell):
    """N+ active outside any n-well that lies farther than 20 um from a contacted substrate tie."""
    active = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    nplus = (active - psd) - nwell
    ties = ((active & psd) - nwell).interacting(region(layout, cell, "Cont"))
    reach = ties.sized(to_dbu(layout, LATCHUP_REACH_UM), to_dbu(layout, LATCHUP_REACH_UM), 2)
    return (nplus - reach).merged()


def wide_spacing_misses(layout, cell):
    """Markers between a wide line and its neighbour that are closer than the wide-line space."""
    found = []
    for name, width, run, space in WIDE_RULES:
        metal = region(layout, cell, name)
        if metal.is_empty():
            continue
        half = to_dbu(layout, width / 2)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(to_dbu(layout, space), False, db.Metrics.Projection, None,
                                  to_dbu(layout, run) + 1, None)
        markers = pairs.polygons().interacting(wide)
        for marker in markers.each():
            found.append((name, width, run, space, marker.bbox().to_dtype(layout.dbu)))
    return found


def check(gds):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    return latchup_misses(layout, cell), wide_spacing_misses(layout, cell)


def main(blocks):
    latchup_total = 0
    spacing_total = 0
    for block in blocks:
        gds = ROOT / "build" / "gds" / f"{block}.gds"
        if not gds.is_file():
            print(f"kit_rules: {gds} is missing; run make layout", file=sys.stderr)
            return 1
        latchup, spacing = check(gds)
        latchup_total += latchup.count()
        spacing_total += len(spacing)
        for polygon in latchup.each():
            print(f"{block}: N+ area farther than 20 um from a substrate tie (LU.b) at {polygon.bbox()}")
        for name, width, run, space, box in spacing:
            print(f"{block}: {name} wider than {width} um over a run above {run} um is closer than {space} um at {box}")
        print(f"{block}_lu_b_misses = {latchup.count()}")
        print(f"{block}_wide_spacing_misses = {len(spacing)}")
    print(f"lu_b_misses = {latchup_total}")
    print(f"wide_spacing_misses = {spacing_total}")
    return 0


if __name__ == "__main__":
    names = sys.argv[1:] or sorted(path.stem for path in (ROOT / "layout").glob("*.tcl"))
    sys.exit(main(names))
