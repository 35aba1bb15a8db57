"""Writes the generated GDS cases of tests/test_rules.py into a folder (run: make_rule_cases.py DIR).

CASES gives each case's boxes in um, the exit status of layout/rules.py, and the figures and
violation counts that it must print, keyed by the first two words of the rule's line.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
VIA2 = (29, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


# shape helpers
def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (NSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def tie_ring(inner, width):
    x1, y1, x2, y2 = inner
    return (tie(x1 - width, y1 - width, x2 + width, y1) + tie(x1 - width, y2, x2 + width, y2 + width)
            + tie(x1 - width, y1, x1, y2) + tie(x2, y1, x2 + width, y2))


def pair(layer, width, space, run, offset=0.0, width2=None, x=0.0, y=0.0):
    """Two vertical lines side by side, the second one shifted up by offset."""
    width2 = width if width2 is None else width2
    return [(layer, (x, y, x + width, y + run)),
            (layer, (x + width + space, y + offset, x + width + space + width2, y + offset + run))]


# every metal case carries a legal N+ area 4 um from a tie, far from its metal
BASE = tie(-40, -40, -39, -30) + nplus(-37, -40, -35, -30)

# angle case: far corner of the N+ box 19.4 um across and 8.035 um up from the tie corner
ANGLE = math.hypot(19.4, 8.035)

# strip between three ties: the farthest point sits on an edge between vertices, where
# (x + 1)^2 = (c - x)^2 + 4 with the middle tie's corner at (c, 2)
def strip_distance(c):
    x = (c * c + 3) / (2 * c + 2)
    return x + 1


CASES = {
    # LU.b
    "lub_axis_pass": {"shapes": tie(0, 0, 1, 10) + nplus(3, 0, 20, 10),
                      "status": 0, "figures": {"LU.b N+Activ": 19.0}},
    "lub_axis_fail": {"shapes": tie(0, 0, 1, 10) + nplus(3, 0, 22, 10),
                      "status": 1, "figures": {"LU.b N+Activ": 21.0}, "violations": {"LU.b N+Activ": 1}},
    "lub_at_limit": {"shapes": tie(0, 0, 1, 10) + nplus(3, 0, 21, 10),
                     "status": 0, "figures": {"LU.b N+Activ": 20.0}},
    "lub_angle_fail": {"shapes": tie(0, 0, 1, 1) + nplus(17.4, 6.035, 20.4, 9.035),
                       "status": 1, "figures": {"LU.b N+Activ": ANGLE}, "violations": {"LU.b N+Activ": 1}},
    "lub_diagonal_pass": {"shapes": tie(0, 0, 1, 1) + nplus(12, 12, 15.07, 15.07),
                          "status": 0, "figures": {"LU.b N+Activ": 14.07 * math.sqrt(2)}},
    "lub_between_fail": {"shapes": nplus(0, 0, 88, 1) + tie(-2, 0, -1, 1) + tie(89, 0, 90, 1)
                         + tie(43.5, 2, 44.5, 3),
                         "status": 1, "figures": {"LU.b N+Activ": strip_distance(43.5)},
                         "violations": {"LU.b N+Activ": 1}},
    "lub_between_pass": {"shapes": nplus(0, 0, 76, 1) + tie(-2, 0, -1, 1) + tie(77, 0, 78, 1)
                         + tie(37.5, 2, 38.5, 3),
                         "status": 0, "figures": {"LU.b N+Activ": strip_distance(37.5)}},
    "lub_ring_pass": {"shapes": tie_ring((0, 0, 38, 38), 2) + nplus(17, 17, 21, 21),
                      "status": 0, "figures": {"LU.b N+Activ": 19.0}},
    "lub_ring_fail": {"shapes": tie_ring((0, 0, 44, 44), 2) + nplus(20, 20, 24, 24),
                      "status": 1, "figures": {"LU.b N+Activ": 22.0}, "violations": {"LU.b N+Activ": 1}},
    "lub_no_tie": {"shapes": nplus(0, 0, 5, 5) + nplus(10, 0, 15, 5),
                   "status": 1, "figures": {}, "violations": {"LU.b N+Activ": 2}},
    "lub_nwell": {"shapes": tie(0, 0, 1, 10) + nplus(3, 0, 11, 10) + nplus(29, 0, 31, 10)
                  + [(NWELL, (27, -2, 33, 12))],
                  "status": 0, "figures": {"LU.b N+Activ": 10.0}},
    "lub_pmos_not_tie": {"shapes": tie(0, 0, 1, 10) + nplus(24, 0, 26, 10) + tie(28, 0, 30, 10)
                         + [(NWELL, (27, -2, 31, 12))],
                         "status": 1, "figures": {"LU.b N+Activ": 25.0}, "violations": {"LU.b N+Activ": 1}},
    "lub_blocked": {"shapes": tie(0, 0, 1, 10) + nplus(3, 0, 11, 10)
                    + [(ACTIV, (40, 0, 42, 10)), (NSD_BLOCK, (39.5, -0.5, 42.5, 10.5))],
                    "status": 0, "figures": {"LU.b N+Activ": 10.0}},
    # N+ in a child cell turned by 90 degrees and moved to x = 22, so it lands on 20..22 um
    "lub_hierarchy": {"shapes": tie(0, 0, 1, 10),
                      "child": {"shapes": nplus(0, 0, 10, 2), "rotation": 1, "at": (22, 0)},
                      "status": 1, "figures": {"LU.b N+Activ": 21.0}, "violations": {"LU.b N+Activ": 1}},
    "lub_no_activ": {"shapes": [(METAL1, (0, 0, 5, 0.5))], "status": 2, "figures": {}},

    # M1.e and M1.f
    "m1_fail": {"shapes": BASE + pair(METAL1, 0.5, 0.21, 2),
                "status": 1, "figures": {"M1.e Metal1": 0.21}, "violations": {"M1.e Metal1": 1}},
    "m1_pass": {"shapes": BASE + pair(METAL1, 0.5, 0.23, 2),
                "status": 0, "figures": {"M1.e Metal1": 0.23}},
    "m1_narrow_beside_wide": {"shapes": BASE + pair(METAL1, 1.0, 0.21, 2, width2=0.16),
                              "status": 1, "figures": {"M1.e Metal1": 0.21},
                              "violations": {"M1.e Metal1": 1}},
    "m1_narrow_pair": {"shapes": BASE + pair(METAL1, 0.3, 0.2, 5),
                       "status": 0, "figures": {"M1.e Metal1": None}},
    "m1_short_run": {"shapes": BASE + pair(METAL1, 0.5, 0.2, 2, offset=1.1),
                     "status": 0, "figures": {"M1.e Metal1": None}},
    "m1_run_at_limit": {"shapes": BASE + pair(METAL1, 0.5, 0.2, 2, offset=1.0),
                        "status": 0, "figures": {"M1.e Metal1": None}},
    "m1_run_over": {"shapes": BASE + pair(METAL1, 0.5, 0.2, 2, offset=0.95),
                    "status": 1, "figures": {"M1.e Metal1": 0.2}, "violations": {"M1.e Metal1": 1}},
    "m1_notch": {"shapes": BASE + [(METAL1, (0, 0, 1, 3)), (METAL1, (1, 0, 1.4, 0.2)),
                                   (METAL1, (1.2, 0, 1.4, 3))],
                 "status": 1, "figures": {"M1.e Metal1": 0.2}, "violations": {"M1.e Metal1": 1}},
    "m1_wide_fail": {"shapes": BASE + pair(METAL1, 11, 0.59, 12),
                     "status": 1, "figures": {"M1.e Metal1": 0.59, "M1.f Metal1": 0.59},
                     "violations": {"M1.f Metal1": 1}},
    "m1_wide_pass": {"shapes": BASE + pair(METAL1, 11, 0.61, 12),
                     "status": 0, "figures": {"M1.e Metal1": 0.61, "M1.f Metal1": 0.61}},
    "m1_long_not_wide": {"shapes": BASE + pair(METAL1, 5, 0.3, 12),
                         "status": 0, "figures": {"M1.e Metal1": 0.3, "M1.f Metal1": None}},

    # Mn.e and Mn.f
    "m2_fail": {"shapes": BASE + pair(METAL2, 0.4, 0.23, 2),
                "status": 1, "figures": {"Mn.e Metal2": 0.23}, "violations": {"Mn.e Metal2": 1}},
    "m2_pass": {"shapes": BASE + pair(METAL2, 0.4, 0.25, 2),
                "status": 0, "figures": {"Mn.e Metal2": 0.25}},
    "m2_not_wide": {"shapes": BASE + pair(METAL2, 0.35, 0.21, 5),
                    "status": 0, "figures": {"Mn.e Metal2": None}},
    "m2_wide_fail": {"shapes": BASE + pair(METAL2, 11, 0.59, 12),
                     "status": 1, "figures": {"Mn.e Metal2": 0.59, "Mn.f Metal2": 0.59},
                     "violations": {"Mn.f Metal2": 1}},
    "m2_wide_pass": {"shapes": BASE + pair(METAL2, 11, 0.61, 12),
                     "status": 0, "figures": {"Mn.e Metal2": 0.61, "Mn.f Metal2": 0.61}},
    "m2_at_width": {"shapes": BASE + pair(METAL2, 10, 0.5, 12),
                    "status": 0, "figures": {"Mn.e Metal2": 0.5, "Mn.f Metal2": None}},
    "m2_wide_short": {"shapes": BASE + pair(METAL2, 11, 0.5, 9.5),
                      "status": 0, "figures": {"Mn.e Metal2": 0.5, "Mn.f Metal2": None}},
    "m5_fail": {"shapes": BASE + pair(METAL5, 0.4, 0.23, 2),
                "status": 1, "figures": {"Mn.e Metal5": 0.23}, "violations": {"Mn.e Metal5": 1}},

    # TM2.bR
    "tm2_fail": {"shapes": BASE + pair(TOPMETAL2, 6, 4.9, 60),
                 "status": 1, "figures": {"TM2.bR TopMetal2": 4.9}, "violations": {"TM2.bR TopMetal2": 1}},
    "tm2_pass": {"shapes": BASE + pair(TOPMETAL2, 6, 5.1, 60),
                 "status": 0, "figures": {"TM2.bR TopMetal2": 5.1}},
    "tm2_short_run": {"shapes": BASE + pair(TOPMETAL2, 6, 4.9, 40),
                      "status": 0, "figures": {"TM2.bR TopMetal2": None}},
    "tm2_not_wide": {"shapes": BASE + pair(TOPMETAL2, 5, 4, 60),
                     "status": 0, "figures": {"TM2.bR TopMetal2": None}},

    # layers in doubt
    "via_without_metal": {"shapes": BASE + pair(METAL2, 0.4, 0.5, 2) + [(VIA2, (0.1, 0.1, 0.29, 0.29))],
                          "status": 2, "figures": {}},
    "metal_pin_only": {"shapes": BASE + [(METAL2_PIN, (0, 0, 1, 1))], "status": 2, "figures": {}},

    # files
    "empty_cell": {"shapes": [], "status": 2, "figures": {}},
    "two_tops": {"shapes": tie(0, 0, 1, 10) + nplus(3, 0, 20, 10),
                 "second_top": nplus(0, 0, 30, 1),
                 "status": 2, "figures": {}},
}

EMPTY_FILE = "empty_file"


def add_shapes(layout, cell, shapes):
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def write_case(folder, name, case):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    add_shapes(layout, top, case["shapes"])

    if "child" in case:
        child = case["child"]
        cell = layout.create_cell("child")
        add_shapes(layout, cell, child["shapes"])
        x, y = child["at"]
        placement = db.DCplxTrans(1.0, 90.0 * child["rotation"], False, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), placement))

    if "second_top" in case:
        other = layout.create_cell("other")
        add_shapes(layout, other, case["second_top"])

    layout.write(str(folder / f"{name}.gds"))


def main(argv):
    if len(argv) != 1:
        print("usage: make_rule_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name, case in CASES.items():
        write_case(folder, name, case)
    (folder / f"{EMPTY_FILE}.gds").write_bytes(b"")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
