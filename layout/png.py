# A picture of the drawn integrator core for the datasheet, in the kit's layer colours.
#   klayout -zz -r layout/png.py -rd gds=build/layout/integ_core.gds -rd out=docs/integ_core_layout.png
# Shows the wells, diffusion, poly, metal1 to metal5 and the MIM; labels off.
import os
import pya

gds = globals().get("gds") or "build/layout/integ_core.gds"
out = globals().get("out") or "docs/integ_core_layout.png"
if not os.path.exists(gds):
    raise SystemExit(f"png.py: no layout at {gds} (make layout first)")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
cell = view.cellview(0).layout().cell("integ_core")
if cell is None:
    raise SystemExit(f"png.py: {gds} has no cell integ_core")
view.select_cell(cell.cell_index(), 0)
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(out, 900, 840)
print(f"wrote {out}")
