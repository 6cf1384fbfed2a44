"""Distance from every part of the N+ diffusion in the p-well to a substrate tie.

The kit's LU.b allows 20 um from any portion of N+ Activ to a tie. Its deck passes a whole
diffusion once any part of it is within reach, so each part is judged here.
"""

import argparse
import math
import sys

import klayout.db as db

# GDS layers of the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# ties are grown in steps, each an octagon, as the kit's deck grows them
STEP_UM = 0.5


class LayoutError(Exception):
    pass


def regions(path, top_name=None):
    """N+ diffusion in the p-well and the substrate ties of one cell, flattened."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name one with --top")
        cell = tops[0]

    def layer(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    activ = layer(ACTIV)
    psd = layer(PSD)
    nwell = layer(NWELL)
    digisub = layer(DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(cell.bbox()) - layer(PWELL_BLOCK) - nwell - digisub_gap
    n_active = (activ - (psd + layer(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return n_active, ties, layout.dbu


def judge(n_active, ties, dbu, limit_um):
    """Parts beyond the limit, as boxes in um, and the reach that covers every part."""
    if n_active.is_empty():
        raise LayoutError("no N+ diffusion in the p-well, so the layers cannot be the kit's")
    if ties.is_empty():
        return [polygon.bbox().to_dtype(dbu) for polygon in n_active.merged().each()], math.inf
    step = round(STEP_UM / dbu)
    limit_steps = math.ceil(limit_um / STEP_UM - 1e-9)
    span = n_active.bbox() + ties.bbox()
    most_steps = math.ceil(math.hypot(span.width(), span.height()) * dbu / STEP_UM) + 1

    reach = ties.dup()
    beyond = []
    steps = 0
    while True:
        far = n_active - reach
        if steps == limit_steps:
            beyond = [polygon.bbox().to_dtype(dbu) for polygon in far.merged().each()]
        if far.is_empty():
            break
        if steps >= most_steps:
            return beyond, math.inf
        reach = reach.sized(step, step, 1)
        steps += 1
    return beyond, steps * STEP_UM


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to judge (default: the only top cell)")
    parser.add_argument("--limit", type=float, default=20.0, help="um (default: the kit's LU.b)")
    args = parser.parse_args(argv)

    try:
        n_active, ties, dbu = regions(args.gds, args.top)
        beyond, reach = judge(n_active, ties, dbu, args.limit)
    except LayoutError as error:
        print(f"latchup: {error}")
        return 2

    for box in beyond:
        print(f"latchup: N+ diffusion beyond {args.limit:.1f} um of a substrate tie, "
              f"({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f})")
    if math.isinf(reach):
        print("latchup: no substrate tie reaches the N+ diffusion")
    else:
        print(f"latchup: every N+ diffusion within {reach:.1f} um of a substrate tie "
              f"({STEP_UM} um steps), limit {args.limit:.1f} um")
    print(f"latchup: parts beyond the limit: {len(beyond)}")
    return 1 if beyond or math.isinf(reach) else 0


if __name__ == "__main__":
    sys.exit(main())
