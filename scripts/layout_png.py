# Generates doc/inductor_core_layout.png from the inductor core GDS
import os
import pya

GDS = "build/gds/inductor_core.gds"
PNG = os.environ.get("LAYOUT_PNG", "doc/inductor_core_layout.png")
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Write a picture small enough for the docs, in the layout's proportions
box = view.active_cellview().cell.dbbox()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 900, int(900 * box.height() / box.width()))
print(f"layout_png: wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")
