# png: generates doc/col_layout.png, the drawn column for the datasheet, from build/gds/col.gds.
# Run: `make layout-png`, i.e. KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py
# Left: the whole column (16 cells, header slice at the foot); right: its foot three times larger
# (the first cell pair and the header slice). Colours are the kit's layer properties.
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "col.gds")
PNG = os.path.join(ROOT, "doc", "col_layout.png")
LYP = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

if not os.path.isfile(GDS):
    raise SystemExit(f"png.py: {GDS} is missing (make layout)")
if not os.path.isfile(LYP):
    raise SystemExit(f"png.py: the kit's layer properties {LYP} are missing (KLAYOUT_PATH?)")

ly = pya.Layout()
ly.read(GDS)
col = ly.cell("col")
if col is None:
    raise SystemExit(f"png.py: {GDS} has no cell col")
view_cell = ly.create_cell("col_view")
# the foot: from under the header to the top of the first cell pair
foot = ly.cell(ly.clip(col.cell_index(), pya.DBox(-0.4, -9.1, 6.2, 5.8).to_itype(ly.dbu)))
view_cell.insert(pya.DCellInstArray(col.cell_index(), pya.DTrans(0, 0)))
view_cell.insert(pya.DCellInstArray(foot.cell_index(), pya.DCplxTrans(3.0, 0, False, 10.0, 9.1 * 3 - 9.1)))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
idx = view.show_layout(ly, False)
view.active_cellview().cell = view_cell
view.load_layer_props(LYP)
view.max_hier()
view.zoom_box(pya.DBox(-1.0, -9.6, 30.5, 45.3))
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 480, 820)
print(f"png.py: wrote {PNG}")
