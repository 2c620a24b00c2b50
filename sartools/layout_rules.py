"""Latch-up tie distance and wide-metal spacing of a GDS"""

import argparse
import sys

import klayout.db as db

# IHP SG13G2 drawing layers (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_REACH_UM = 20.0

# name, layer, wider than, parallel run above, least space (um)
SPACING_RULES = [
    ("M1 wide", METAL1, 0.3, 1.0, 0.22),
    ("M2 wide", METAL2, 0.39, 1.0, 0.24),
    ("M3 wide", METAL3, 0.39, 1.0, 0.24),
    ("M4 wide", METAL4, 0.39, 1.0, 0.24),
    ("M5 wide", METAL5, 0.39, 1.0, 0.24),
    ("M2 10 um", METAL2, 10.0, 10.0, 0.6),
    ("M3 10 um", METAL3, 10.0, 10.0, 0.6),
    ("M4 10 um", METAL4, 10.0, 10.0, 0.6),
    ("M5 10 um", METAL5, 10.0, 10.0, 0.6),
    ("TM2 wide", TOPMETAL2, 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path):
    """The flattened shapes of the only top cell, by layer."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells")
    top = tops[0]

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    return layout.dbu, region


def tie_distance(region, dbu, reach=TIE_REACH_UM):
    """Parts of N+ active outside an n-well that lie farther than reach from a substrate tie."""
    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(region(CONT))
    far = nplus - ties.sized(round(reach / dbu))
    return [box.to_dtype(dbu) for box in far.each()]


def wide_spacing(metal, dbu, wider, run, space):
    """Edge pairs closer than space where one side is wider than wider and the
    two run side by side for more than run."""
    half = round(wider / dbu / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    found = []
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, None, None)
    for pair in pairs.each():
        first, second = pair.first, pair.second
        if min(first.length(), second.length()) * dbu <= run:
            continue
        near = db.Region()
        for edge in (first, second):
            near.insert(db.Box(edge.bbox()).enlarged(2, 2))
        if not wide.interacting(near).is_empty():
            found.append(pair.to_dtype(dbu))
    return found


def check(path):
    """Lines naming each violation; none means the layout is clean."""
    dbu, region = load(path)
    lines = []
    for box in tie_distance(region, dbu):
        lines.append(f"LU.b: N+ at {box} is more than {TIE_REACH_UM} um from a substrate tie")
    for name, layer, wider, run, space in SPACING_RULES:
        metal = region(layer)
        if metal.is_empty():
            continue
        for pair in wide_spacing(metal, dbu, wider, run, space):
            lines.append(f"{name}: space under {space} um at {pair}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    print(f"layout rules on {arguments.gds}")
    try:
        lines = check(arguments.gds)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for line in lines[:50]:
        print(line)
    if lines:
        print(f"{len(lines)} violations")
        return 1
    print("LU.b and wide-metal spacing clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
