# ---------------------------------------------------------------------------
# render.py  PNG picture of a layout with the kit's layer colours
# ---------------------------------------------------------------------------
#
# Usage: $PYTHON_EXE layout/render.py LAYOUT.gds OUT.png [WIDTH]

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(arguments):
    if len(arguments) not in (2, 3):
        sys.exit("usage: render.py LAYOUT.gds OUT.png [WIDTH]")
    source, target = arguments[0], arguments[1]
    width = int(arguments[2]) if len(arguments) == 3 else 1200
    if not os.path.isfile(source):
        sys.exit("render: cannot read %s" % source)
    if not os.path.isfile(PROPERTIES):
        sys.exit("render: no layer properties at %s" % PROPERTIES)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(target, width, height)
    print("render: wrote %s (%d x %d)" % (target, width, height))


if __name__ == "__main__":
    main(sys.argv[1:])
