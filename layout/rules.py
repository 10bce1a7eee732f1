# =============================================================================
# rules.py  own check of latch-up ties and wide-metal spacing
# =============================================================================
import sys

import klayout.db as db

ACTIV    = (1, 0)
PSD      = (14, 0)
NWELL    = (31, 0)
METALS   = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
            "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH = 20.0

# metal, wider than, run above, space
WIDE = [("Metal1",    0.30,  1.0, 0.22),
        ("Metal1",   10.0,  10.0, 0.60),
        *[(metal, width, run, space)
          for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
          for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))],
        ("TopMetal2", 5.0,  50.0, 5.00)]


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def latch_up(layout, cell):
    """N+ areas outside a well that reach further than 20 um from a substrate tie (LU.b)."""
    activ, psd, well = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    ties = (activ & psd) - well
    diffusion = activ - psd - well
    reach = ties.sized(int(round(TIE_REACH / layout.dbu)), 2)
    return [("LU.b", polygon.bbox().to_dtype(layout.dbu)) for polygon in (diffusion - reach).each()]


def wide_spacing(layout, cell):
    """Spaces beside wide lines over a long parallel run (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)."""
    found = []
    for metal, width, run, space in WIDE:
        shapes = region(layout, cell, METALS[metal])
        half = int(round(width / 2 / layout.dbu))
        wide = shapes.sized(-half).sized(half)
        pairs = shapes.separation_check(wide, int(round(space / layout.dbu)),
                                        min_projection=int(round(run / layout.dbu)) + 1)
        found += [(f"{metal} wider than {width} um: {space} um", pair.bbox().to_dtype(layout.dbu))
                  for pair in pairs.each()]
    return found


def check(path, top=None):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(top) if top else layout.top_cell()
    return latch_up(layout, cell) + wide_spacing(layout, cell)


def main():
    found = check(*sys.argv[1:3])
    for rule, box in found:
        print(f"{rule}  at {box}")
    print(f"{len(found)} violations in {sys.argv[1]}")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()
