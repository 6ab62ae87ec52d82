"""Writes doc/vm_core_layout.png, a generated picture of build/layout/vm_core.gds."""
import os
import sys

from klayout import lay


def main(gds="build/layout/vm_core.gds", png="doc/vm_core_layout.png", width=900):
    if not os.path.isfile(gds):
        sys.exit(f"plot: no layout at {gds}, run make layout first")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"plot: no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"plot: wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main(*sys.argv[1:])
