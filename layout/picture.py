import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds=ROOT / "build/gds/doors_core.gds", png=ROOT / "doc/doors_core.png"):
    for path in (Path(gds), PROPERTIES):
        if not path.is_file():
            sys.exit(f"picture: missing {path}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 620)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
    main(ROOT / "build/gds/doors_probe.gds", ROOT / "doc/doors_probe.png")
    main(ROOT / "build/gds/doors_sp4t_core.gds", ROOT / "doc/doors_sp4t_core.png")
