"""MIM size and straddle rules on the drawn core"""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "gmc_core.gds"

CAPM = (89, 44)
UNDER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li": (67, 20), "met1": (68, 20)}
HALF_SIDE_UM = 20.0


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def violations(path):
    """Count capm.6 (a side above 40 um) and capm.10 (a lower layer's edge inside a MIM unit) as the kit's deck words them."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells")
    top = tops[0]
    capm = region(layout, top, CAPM)
    if capm.is_empty():
        raise ValueError(f"{path}: no MIM unit")
    grow = int(round(HALF_SIDE_UM / layout.dbu))
    found = {"capm.6": capm.sized(-grow).sized(grow).count(), "capm.10": 0}
    for layer in UNDER.values():
        inside = (capm & region(layout, top, layer)).edges() - capm.edges()
        found["capm.10"] += inside.count()
    return found, capm.count()


def main(paths):
    failed = False
    for path in paths or [GDS]:
        if not path.is_file():
            sys.exit(f"capm check: {path} is missing; run make layout")

        # the two MIM rules that signoff's KLayout deck leaves out
        try:
            found, units = violations(path)
        except (RuntimeError, ValueError) as error:
            sys.exit(f"capm check: {error}")
        print(f"capm check: {units} MIM units in {path.name}", flush=True)
        for rule, count in found.items():
            print(f"capm check: {rule} {count} errors", flush=True)
        failed = failed or any(found.values())
    if failed:
        sys.exit("capm check: failed")
    print("capm check: passed", flush=True)


if __name__ == "__main__":
    main([Path(argument) for argument in sys.argv[1:]])
