
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "TopVia2": (133, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
TEXT_PURPOSE = 25
ORIENT = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
          "M0": (0, True), "M45": (1, True), "M90": (2, True), "M135": (3, True)}


def fail(message):
    raise RuntimeError(CELL + " layout: " + message)


def output_path():
    path = globals().get("out") or os.environ.get("LAMBDAMATCH_GDS")
    if not path:
        fail("no output path; pass -rd out=FILE.gds or set LAMBDAMATCH_GDS")
    return path


def same_box(got, want):
    return (abs(got.left - want.left) < 0.006 and abs(got.bottom - want.bottom) < 0.006
            and abs(got.right - want.right) < 0.006 and abs(got.top - want.top) < 0.006)


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, TEXT_PURPOSE if purpose == "text" else datatype)


# place the kit's PCells and check them against the template's models
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)
problems = []
for name, pcell, params, x, y, orient, box in INSTS:
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        fail("SG13_dev has no %s; KLAYOUT_PATH must name the kit's klayout folder" % pcell)
    rot, mirror = ORIENT[orient]
    placed = top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rot, mirror, x, y)))
    if not same_box(placed.dbbox(), pya.DBox(*box)):
        problems.append("%s: PCell spans %s, the template expects %s" % (name, placed.dbbox(), pya.DBox(*box)))

for x, y, params, box in STACKS:
    cell = layout.create_cell("via_stack", "SG13_dev", params)
    placed = top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    if not same_box(placed.dbbox(), pya.DBox(*box)):
        problems.append("via stack %s at %.3f %.3f: spans %s, the template expects %s"
                        % (params["b_layer"] + "-" + params["t_layer"], x, y, placed.dbbox(), pya.DBox(*box)))

# wiring and labels
for name, x1, y1, x2, y2 in RECTS:
    top.shapes(layer(name)).insert(pya.DBox(x1, y1, x2, y2))
for string, name, x, y in TEXTS:
    top.shapes(layer(name, "text")).insert(pya.DText(string, pya.DTrans(x, y)))

# inductor pins must sit where the wiring reaches them
labels = []
shapes = top.begin_shapes_rec(layout.layer(27, 25))
while not shapes.at_end():
    if shapes.shape().is_text():
        # transform the text's point, not its vector, or the instance offset is lost
        point = shapes.dtrans() * shapes.shape().dtext.position()
        labels.append((shapes.shape().text_string, point))
    shapes.next()
for name, _, side, x1, y1, x2, y2 in CHECKS:
    box = pya.DBox(x1, y1, x2, y2)
    if not any(text == side and box.contains(point) for text, point in labels):
        problems.append("%s: no %s pin at %s" % (name, side, box))

# labels must sit on their own metal
for string, name, x, y in TEXTS:
    spot = pya.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001)
    if top.begin_shapes_rec_overlapping(layer(name), spot).at_end():
        problems.append("label %s: no %s under %.3f %.3f" % (string, name, x, y))

if problems:
    fail("the drawing differs from the template:\n  " + "\n  ".join(problems))

path = output_path()
layout.write(path)
print(CELL + " layout: %d PCells, %d via stacks, %d rectangles, %d labels written to %s"
      % (len(INSTS), len(STACKS), len(RECTS), len(TEXTS), path))
