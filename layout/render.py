# Writes doc/core_layout.png and doc/core_layout_middle.png from build/layout/core.gds
# with KLayout's layer colours of the kit (text hidden). Run by `make layout-png`.
import os
import sys
import klayout.db as db
import klayout.lay as lay

gds = "build/layout/core.gds"
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(gds):
    sys.exit(f"render: {gds} is missing; run make layout first")

view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.max_hier()

# the whole core, then the arrays, the ratio units and their switches
view.zoom_fit()
view.save_image("doc/core_layout.png", 1800, 240)
view.zoom_box(db.DBox(290, 0, 550, 118))
view.save_image("doc/core_layout_middle.png", 1200, 560)
