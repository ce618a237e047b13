"""Picture of the drawn core"""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "gmc_core.gds"
PICTURE = ROOT / "doc" / "gmc_core_layout.png"
SIZE = 720


def main():
    if not GDS.is_file():
        sys.exit(f"picture: {GDS} is missing; run make layout")

    # render every level of the hierarchy, fitted to the cell
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PICTURE), SIZE, SIZE)
    print(f"picture: wrote {PICTURE.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
