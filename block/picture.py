#!/usr/bin/env python3
"""Picture of the routed block from its GDS"""

import os
import sys
from pathlib import Path

from klayout import lay

LAYERS = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"


def picture(gds, png, size=480, layers=LAYERS):
    """Render every layer of the GDS with the platform's layer colours into a PNG."""
    for path in (gds, layers):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path}: file not found")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(png), size, size)


if __name__ == "__main__":
    picture(sys.argv[1], sys.argv[2])
