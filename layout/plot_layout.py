# Tolvern -- plot_layout: a small PNG of a drawn cell for the documents (generated plots say
# so in their caption). Usage, with the kit's layer colours:
#   $PYTHON_EXE layout/plot_layout.py build/layout/mdac_core.gds mdac_core doc/mdac_core_layout.png
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: plot_layout.py LAYOUT.gds TOPCELL OUT.png")
    gds, top, png = argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: FAILED: no layout {gds}")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"plot_layout: FAILED: no layer properties {lyp}")
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(top)
    if cell is None:
        sys.exit(f"plot_layout: FAILED: no cell {top} in {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.active_cellview().cell_name = top
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 560, 560)
    print(f"plot_layout: {png} from {gds} ({top}, {cell.dbbox().width():.1f} x "
          f"{cell.dbbox().height():.1f} um)")


if __name__ == "__main__":
    main(sys.argv)
