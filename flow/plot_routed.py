import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/results/ihp-sg13g2/hoira_ctrl/base/6_final.gds"
PNG = ROOT / "build/flow/routed.png"

# the top metals carry only the ring and stripes, which hide the cells and routing below
HIDDEN = {"TopMetal1", "TopMetal2", "TopVia1", "TopVia2"}


def main():
    if "FLOW_HOME" not in os.environ:
        sys.exit("plot_routed: FLOW_HOME must name the OpenROAD-flow-scripts flow folder")
    layers = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/sg13g2.lyp"
    for path in (GDS, layers):
        if not path.exists():
            sys.exit(f"plot_routed: missing {path}")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("text-visible", "false")
    for layer in view.each_layer():
        if any(name in layer.name for name in HIDDEN):
            layer.visible = False
    view.zoom_fit()
    view.save_image(str(PNG), 640, 640)
    print(f"plot_routed: wrote {PNG}")


if __name__ == "__main__":
    main()
