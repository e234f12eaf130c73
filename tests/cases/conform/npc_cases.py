#!/usr/bin/env python3
"""Test inputs for the NPC items of the template conformance gate (signoff/conform/conform.py;
Library specification, §8, §4), written at test time by tests/test_conform.py into tmp folders;
never into the build tree.

    npc_cases.py IN_GDS OUT_GDS CELL CASE

Copies the built logic cell CELL (IN_GDS, flattened) and replaces its licon, poly, diff, tap
and NPC with the case's: the NPC band of the built cell (one rectangle, the template's), the
case's poly contacts (each a 0.17 um licon square on a poly pad) and the NPC the case draws
for them. Every other layer stays as built.

The NPC drawn by a case that must pass is what the kit's rules give, derived in this script
from sky130A.tech (cifoutput `layer NPC pc`): each contact square grown by 0.1 um; two grown
squares closer than 0.26 um side by side joined (grow 0.13, shrink 0.13); two grown squares
catecorner, 0.1 um apart both ways, joined by Magic's bridge of the 0.27 um rule, the
rectangle from 0.26 um left of and 0.085 um below the lower square's corner to 0.26 um right
of and 0.085 um above the upper square's corner (from Magic's bridge code, GetExpandedAreaGrid,
with the 0.005 um grid).
The cases named bad_* are DELIBERATE TEST FAULTS: the same layouts with the NPC drawn one
0.005 um grid step beyond or short of that, a bridge left out, or the band left out.
Prints what it wrote.
"""
import sys
from decimal import Decimal
from fractions import Fraction

D = Decimal
LICON = D("0.17")
ENC = D("0.1")       # NPC enclosure of a poly contact
PAD = D("0.05")      # poly pad beyond the contact
STEP = D("0.005")    # one grid step
LAYERS = {"licon": (66, 44), "poly": (66, 20), "diff": (65, 20), "tap": (65, 44), "npc": (95, 20)}


def grown(x, y):
    return [x - ENC, y - ENC, x + LICON + ENC, y + LICON + ENC]


def moved(rect, side, d):
    """rect with one side moved d outwards (d < 0: inwards)."""
    r = list(rect)
    i = {"left": 0, "bottom": 1, "right": 2, "top": 3}[side]
    r[i] += -d if i < 2 else d
    return r


def case(name, y1, y2):
    """(contacts [(x, y)], NPC rectangles besides the band, draw the band) in um; y1, y2 the
    band's bottom and top."""
    above = (D("0.6"), y2 + D("0.4"))
    touching = (D("0.6"), y2 + D("0.05"))
    pair = [(D("0.2"), y2 + D("0.4")), (D("0.62"), y2 + D("0.4"))]
    pair_npc = [D("0.1"), y2 + D("0.3"), D("0.89"), y2 + D("0.67")]
    cat = [(D("0.2"), y2 + D("0.3")), (D("0.67"), y2 + D("0.77"))]
    cat_bridge = [D("0.21"), y2 + D("0.485"), D("0.83"), y2 + D("0.755")]
    three = [(D("0.15"), y2 + D("0.3")), (D("0.8"), y2 + D("0.3")), (D("0.475"), y1 - D("0.6"))]
    cases = {
        "in_band": ([(D("0.185"), y1 + D("0.1"))], [], True),
        "above": ([above], [grown(*above)], True),
        "touching": ([touching], [grown(*touching)], True),
        "pair": (pair, [pair_npc], True),
        "catecorner": (cat, [grown(*cat[0]), grown(*cat[1]), cat_bridge], True),
        "three": (three, [grown(*p) for p in three], True),
        "bad_no_band": ([above], [grown(*above)], False),
        "bad_pair_not_joined": (pair, [grown(*p) for p in pair], True),
        "bad_catecorner_no_bridge": (cat, [grown(*cat[0]), grown(*cat[1])], True),
        "bad_pair_beyond_top": (pair, [moved(pair_npc, "top", STEP)], True),
        "bad_catecorner_bridge_beyond_right": (
            cat, [grown(*cat[0]), grown(*cat[1]), moved(cat_bridge, "right", STEP)], True),
        "bad_three_second_short_right": (
            three, [grown(*three[0]), moved(grown(*three[1]), "right", -STEP), grown(*three[2])],
            True),
        "bad_short_left_0.005_right_0.010": (
            [above], [moved(moved(grown(*above), "left", -STEP), "right", -2 * STEP)], True),
        "bad_short_left_0.010_right_0.005": (
            [above], [moved(moved(grown(*above), "left", -2 * STEP), "right", -STEP)], True),
    }
    for side in ("left", "bottom", "right", "top"):
        cases[f"bad_beyond_{side}"] = ([above], [moved(grown(*above), side, STEP)], True)
        cases[f"bad_short_{side}"] = ([above], [moved(grown(*above), side, -STEP)], True)
    if name not in cases:
        sys.exit(f"npc_cases: unknown case {name}")
    return cases[name]


def write(src, out, cell, name):
    import klayout.db as db
    ly = db.Layout()
    ly.read(src)
    c = ly.cell(cell)
    if c is None:
        sys.exit(f"npc_cases: no cell {cell} in {src}")
    c.flatten(True)
    li = {k: ly.layer(*v) for k, v in LAYERS.items()}
    band = [p.bbox() for p in db.Region(c.shapes(li["npc"])).merged().each()]
    if len(band) != 1 or not db.Region(c.shapes(li["npc"])).merged().is_box():
        sys.exit(f"npc_cases: the NPC of {cell} in {src} is not one rectangle")
    band = band[0]
    for k in li.values():
        c.shapes(k).clear()

    def dbu(v):
        f = Fraction(v) / Fraction(Decimal(str(ly.dbu)))
        if f.denominator != 1:
            sys.exit(f"npc_cases: {v} um is off the database grid")
        return int(f)

    def box(r):
        return db.Box(*(dbu(v) for v in r))

    y1, y2 = (Decimal(v) * Decimal(str(ly.dbu)) for v in (band.bottom, band.top))
    contacts, npc, with_band = case(name, y1, y2)
    if with_band:
        c.shapes(li["npc"]).insert(band)
    for x, y in contacts:
        c.shapes(li["licon"]).insert(box([x, y, x + LICON, y + LICON]))
        c.shapes(li["poly"]).insert(box([x - PAD, y - PAD, x + LICON + PAD, y + LICON + PAD]))
    for r in npc:
        c.shapes(li["npc"]).insert(box(r))
    ly.write(out)
    print(f"npc_cases: {cell} {name}: {len(contacts)} poly contact(s), {len(npc)} NPC "
          f"rectangle(s) besides the band{'' if with_band else ' (band left out)'}")
    return contacts


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    write(*sys.argv[1:])
