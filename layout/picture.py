# ---------------------------------------------------------------------------
# picture.py : PNG of the drawn MDAC core
# ---------------------------------------------------------------------------
# doc/mdac_core_layout.png is generated here from build/gds/mdac_core.gds.
import os
from pathlib import Path

import klayout.lay as lay

ROOT    = Path(__file__).resolve().parent.parent
LAYOUT  = ROOT / "build/gds/mdac_core.gds"
COLOURS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
OUTPUT  = ROOT / "doc/mdac_core_layout.png"
WIDTH   = 800
HEIGHT  = 960


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(str(LAYOUT), False)
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(OUTPUT), WIDTH, HEIGHT)
    print(f"{OUTPUT}: {OUTPUT.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
