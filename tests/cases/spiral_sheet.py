# Many inductor2 geometries in one layout, for one run of the kit's DRC deck
#
# Run as: klayout -zz -rd geometries="w,s,d,nr;w,s,d,nr;..." -rd out=FILE.gds -r spiral_sheet.py
# with sizes in um and KLAYOUT_PATH set to the kit's klayout folder. Each
# geometry is drawn by the SG13_dev PCell, made a static cell named
# G<index>_w<w>_s<s>_d<d>_n<nr> and placed in rows under TOP, 60 um clear of
# its neighbours at a whole-micron offset. One line a geometry, "cell NAME w s d nr left bottom right
# top", gives the cell and its box in TOP in um.

import math

import pya

GAP = 60.0
ROW = 1500.0

entries = [item.split(",") for item in geometries.split(";") if item]
if not entries or any(len(entry) != 4 for entry in entries):
    raise SystemExit("spiral_sheet: geometries must be w,s,d,nr items joined by ';'")

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("TOP")
x = y = height = 0.0
for index, (w, s, d, nr) in enumerate(entries, 1):
    variant = layout.create_cell("inductor2", "SG13_dev", {"w": w + "u", "s": s + "u", "d": d + "u", "nr_r": int(nr)})
    if variant is None:
        raise SystemExit("spiral_sheet: SG13_dev has no inductor2 PCell; is KLAYOUT_PATH set to the kit?")
    drawn = variant.pcell_parameters_by_name()
    if int(drawn["nr_r"]) != int(nr):
        raise SystemExit(f"spiral_sheet: the PCell drew nr_r={drawn['nr_r']} for {w},{s},{d},{nr}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = f"G{index:03d}_w{w}_s{s}_d{d}_n{nr}"
    box = static.dbbox()
    if box.empty():
        raise SystemExit(f"spiral_sheet: the PCell drew nothing for {w},{s},{d},{nr}")
    if x > ROW:
        x = 0.0
        y += height + GAP
        height = 0.0
    # Whole microns, so that every vertex stays on the cell's own grid
    shift = pya.DVector(math.ceil(x - box.left), math.ceil(y - box.bottom))
    top.insert(pya.DCellInstArray(static.cell_index(), pya.DTrans(shift)))
    placed = box.moved(shift)
    print("cell %s %s %s %s %s %.3f %.3f %.3f %.3f" % (static.name, w, s, d, nr,
          placed.left, placed.bottom, placed.right, placed.top), flush=True)
    x = placed.right + GAP
    height = max(height, box.height())

# Drop the PCell variants, which no instance uses now
for cell in list(layout.each_cell()):
    if cell.is_pcell_variant():
        layout.delete_cell(cell.cell_index())
layout.write(out)
