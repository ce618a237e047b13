"""Pictures of the drawn leaves"""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SIZE = 720


def picture(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        sys.exit(f"picture: {gds} is missing; run make layout")

    # render every level of the hierarchy, fitted to the cell
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = min(SIZE, max(160, round(SIZE * box.height() / box.width() * 1.2)))
    path = ROOT / "doc" / f"{cell}_layout.png"
    view.save_image(str(path), SIZE, height)
    print(f"picture: wrote {path.relative_to(ROOT)}", flush=True)


def main(cells):
    for cell in cells or ["gmc_core"]:
        picture(cell)


if __name__ == "__main__":
    main(sys.argv[1:])
