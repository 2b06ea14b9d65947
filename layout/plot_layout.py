# Pictures of the drawn array and cell: klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd out=FOLDER
import os

import pya

LAYERS = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")


def picture(gds, cell, path, width, height):
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.active_cellview().set_cell_name(cell)
    view.load_layer_props(LAYERS)
    # the PCells' device labels and markers only clutter a plan view
    layer = view.begin_layers()
    while not layer.at_end():
        if layer.current().source_layer in (63, 51, 40):
            properties = layer.current().dup()
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)
    print(f"plot_layout.py: wrote {path}")


def main():
    if not os.path.isfile(LAYERS):
        raise RuntimeError(f"no layer properties at {LAYERS} (set KLAYOUT_PATH to the kit's klayout folder)")
    if not os.path.isfile(gds):
        raise RuntimeError(f"no layout at {gds} (run make layout)")
    picture(gds, "sram_array", os.path.join(out, "sram_array_layout.png"), 1000, 620)
    picture(gds, "sram_cell", os.path.join(out, "sram_cell_layout.png"), 800, 300)


main()
