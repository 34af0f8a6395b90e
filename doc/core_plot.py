"""Draws doc/core.png from the four GDS files under build/layout (make layout first)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

blocks = ["nosval_vga", "nosval_divider", "nosval_s2d", "nosval_d2s"]
gap = 10.0

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
folder = os.path.join(root, "build", "layout")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

core = db.Layout()
top = core.create_cell("nosval_core")
y = 0.0
for block in blocks:
    path = os.path.join(folder, block + ".gds")
    if not os.path.isfile(path):
        sys.exit(f"core_plot: {path} is missing, run make layout")
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(block)
    if cell is None:
        sys.exit(f"core_plot: {path} has no cell {block}")
    target = core.create_cell(block)
    target.copy_tree(cell)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(-box.left, y - box.top)))
    print(f"{block}: {box.width():.1f} x {box.height():.1f} um")
    y -= box.height() + gap

merged = os.path.join(folder, "nosval_core.gds")
core.write(merged)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(merged)
if os.path.isfile(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "core.png"), 900, 680)
