# Picture of the drawn ml_slice4 from its GDS, with the kit's layer colours
import os
import sys
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ml_slice4.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ml_slice4.png"
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1100, 900)
print(f"{png}: generated from {gds} by layout/plot_ml_slice4.py (KLayout {lay.Application.version() if hasattr(lay, 'Application') else 'module'})")
