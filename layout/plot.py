import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds=ROOT / "build/gds/tq_div2.gds", png=ROOT / "doc/tq_div2_layout.png", size=900):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)
    print(f"wrote {png}")


if __name__ == "__main__":
    args = sys.argv[1:]
    main(*(Path(a) for a in args[:2])) if args else main()
