# Beakion core cells on SG13G2, drawn with the kit's PCells (library SG13_dev)
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r layout/draw.py -rd cells="follower integrator"
#
# Each cell is drawn by draw(layout) in layout/CELL.py and written to build/gds/CELL.gds,
# with a picture in doc/layout_CELL.png.
import importlib
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
ALL_CELLS = ["pixel_replica", "integrator", "follower", "comparator"]
sys.path.insert(0, HERE)


def picture(layout, cell, path):
    view = pya.LayoutView()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).set_cell_name(cell.name)
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 800, 600)


def main():
    names = globals().get("cells", "").split() or ALL_CELLS
    os.makedirs(os.path.join(ROOT, "build/gds"), exist_ok=True)
    for name in names:
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        top = importlib.import_module(name).draw(layout)
        if top.name != name:
            raise SystemExit(f"layout/{name}.py drew a top cell named {top.name}")
        layout.write(os.path.join(ROOT, f"build/gds/{name}.gds"))
        picture(layout, top, os.path.join(ROOT, f"doc/layout_{name}.png"))
        print(f"drew {name}")


main()
