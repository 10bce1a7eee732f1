# =============================================================================
# test_rules.py  own latch-up and wide-metal checks on drawn cases
# =============================================================================
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402

ACTIV, PSD, METAL1, METAL2, TOPMETAL2 = (1, 0), (14, 0), (8, 0), (10, 0), (134, 0)


def draw(folder, name, rects):
    cell = gdstk.Cell(name)
    for layer, x0, y0, x1, y1 in rects:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return rules.check(path)


# -----------------------------------------------------------------------------
# Cases: (name, shapes, violations expected)
# -----------------------------------------------------------------------------
def tie(x):
    return [(ACTIV, x, 0, x + 1, 1), (PSD, x - 0.1, -0.1, x + 1.1, 1.1)]


def lines(layer, width, space, run, other=0.2):
    return [(layer, 0, 0, width, run), (layer, width + space, 0, width + space + other, run)]


CASES = [
    ("tie_near",        [(ACTIV, 0, 0, 2, 1)] + tie(18),               0),
    ("tie_far",         [(ACTIV, 0, 0, 2, 1)] + tie(23),               1),
    ("metal1_wide",     lines(METAL1, 0.5, 0.22, 5),                   0),
    ("metal1_close",    lines(METAL1, 0.5, 0.20, 5),                   1),
    ("metal1_short",    lines(METAL1, 0.5, 0.20, 0.8),                 0),
    ("metal1_narrow",   lines(METAL1, 0.25, 0.20, 5),                  0),
    ("metal1_huge",     lines(METAL1, 12, 0.6, 12),                    0),
    ("metal1_huge_close", lines(METAL1, 12, 0.5, 12),                  1),
    ("metal2_wide",     lines(METAL2, 0.5, 0.24, 5),                   0),
    ("metal2_close",    lines(METAL2, 0.5, 0.22, 5),                   1),
    ("topmetal2_wide",  lines(TOPMETAL2, 6, 5.0, 60, 2),               0),
    ("topmetal2_close", lines(TOPMETAL2, 6, 4.0, 60, 2),               1),
]


@pytest.mark.parametrize("name, shapes, expected", CASES, ids=[case[0] for case in CASES])
def test_case(tmp_path, name, shapes, expected):
    assert len(draw(tmp_path, name, shapes)) == expected
