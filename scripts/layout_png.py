# Layout picture of the drawn core, generated from build/layout by make picture
# Run as: klayout -zz -r scripts/layout_png.py -rd out=doc/core_layout.png

import os

import pya

LAYERS = {
    (68, 20): ("#1f4e9a", "metal1"),
    (69, 20): ("#5a8f29", "metal2"),
    (70, 20): ("#b5651d", "metal3"),
    (71, 20): ("#8e3b8e", "metal4"),
    (89, 44): ("#d4a017", "capm"),
    (65, 20): ("#2e8b57", "diffusion"),
    (66, 20): ("#c0392b", "poly"),
}

out = globals().get("out", "doc/core_layout.png")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# place the drawn leaves side by side
layout = pya.Layout()
top = layout.create_cell("core")
offset = 0
for name in ("trim_bank", "npath", "pipe_first"):
    source = pya.Layout()
    source.read(os.path.join("build", "layout", f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(offset - box.left, -box.bottom)))
    offset += box.width() + 20000
    print(f"layout_png: {name} {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")

combined = os.path.join("build", "layout", "core_picture.gds")
layout.write(combined)
view.load_layout(combined, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), (color, name) in LAYERS.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = int(color[1:], 16)
    properties.frame_color = int(color[1:], 16)
    properties.dither_pattern = 0 if name in ("metal1", "diffusion") else 1
    properties.name = name
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image(out, 1600, 500)
print(f"layout_png: picture written to {out}")
