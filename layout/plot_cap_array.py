# writes doc/plots/cap_array.png
import pya

GDS = "build/layout/cap_array.gds"
PLOT = "doc/plots/cap_array.png"
PIXELS_PER_UM = 14

# drawn layers from the lowest up, each with its colour and KLayout stipple
LAYERS = [
    ("NWell", (31, 0), 0x9ccc65, 5),
    ("Activ", (1, 0), 0x2e7d32, 0),
    ("pSD", (14, 0), 0xd4a017, 1),
    ("GatPoly", (5, 0), 0xd32f2f, 0),
    ("Cont", (6, 0), 0x000000, 0),
    ("Metal1", (8, 0), 0x1e88e5, 0),
    ("Via1", (19, 0), 0x0d47a1, 0),
    ("Metal2", (10, 0), 0xab47bc, 0),
    ("Via2", (29, 0), 0x4a148c, 0),
    ("Metal3", (30, 0), 0xfb8c00, 0),
    ("Via3", (49, 0), 0x6d4c41, 0),
    ("Metal4", (50, 0), 0x26c6da, 0),
    ("Via4", (66, 0), 0x37474f, 0),
    ("Metal5", (67, 0), 0xc0ca33, 9),
    ("MIM", (36, 0), 0xe91e63, 1),
    ("Vmim", (129, 0), 0x880e4f, 0),
    ("TopVia1", (125, 0), 0x212121, 0),
    ("TopMetal1", (126, 0), 0x263238, 12),
]
NOTES = (1000, 0)
TEXTS = (1001, 0)

SLOT_PITCH = 4.0
SPACING = 1.3
PIN_GAP = 1.2
LEFT_ROOM = 9.0
RIGHT_ROOM = 4.0


def label(string, x, y, align="left"):
    text = pya.DText(string, x, y)
    text.halign = {"left": pya.HAlign.HAlignLeft, "right": pya.HAlign.HAlignRight,
                   "center": pya.HAlign.HAlignCenter}[align]
    text.valign = pya.VAlign.VAlignCenter
    figure.shapes(texts).insert(text)


def line(points, width=0.05):
    figure.shapes(notes).insert(pya.DPath([pya.DPoint(*point) for point in points], width))


def spread(targets, spacing):
    """Positions near the sorted targets, in their order, at least spacing apart."""
    clusters = [[target, [target]] for target in targets]
    merged = True
    while merged:
        merged = False
        for index in range(len(clusters) - 1):
            lower, upper = clusters[index], clusters[index + 1]
            if upper[0] - lower[0] - (len(lower[1]) - 1) * spacing < spacing:
                members = lower[1] + upper[1]
                centre = sum(members) / len(members)
                clusters[index:index + 2] = [[centre - (len(members) - 1) * spacing / 2, members]]
                merged = True
                break
    return [start + number * spacing for start, members in clusters for number in range(len(members))]


# the array and its port texts
source = pya.Layout()
source.read(GDS)
array = source.top_cell()
width = array.dbbox().width()
height = array.dbbox().height()
half = height / 2
ports = []
for index in source.layer_indexes():
    if source.get_info(index).datatype == 25:
        for shape in array.shapes(index).each():
            if shape.is_text():
                ports.append((shape.dtext.string, shape.dtext.x, shape.dtext.y))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#000000")
view.set_config("default-font-size", "1")
view.create_layout(False)
layout = view.cellview(0).layout()
layout.dbu = source.dbu
figure = layout.create_cell("figure")
notes = layout.layer(*NOTES)
texts = layout.layer(*TEXTS)

# the lower half of the column on the left, the upper half beside it
panel_offset = LEFT_ROOM + width + RIGHT_ROOM
panels = [(0.0, 0.0), (panel_offset, -half)]
for name, number, colour, stipple in LAYERS:
    target = layout.layer(*number)
    region = pya.Region(array.begin_shapes_rec(source.layer(*number)))
    for panel, (dx, dy) in enumerate(panels):
        window = pya.Region(pya.DBox(0, panel * half, width, (panel + 1) * half).to_itype(source.dbu))
        shift = pya.DVector(dx, dy).to_itype(source.dbu)
        figure.shapes(target).insert((region & window).moved(shift))

for panel, (dx, dy) in enumerate(panels):
    slots = int(half / SLOT_PITCH)
    label(f"slots {panel * slots} to {(panel + 1) * slots - 1}", dx + width / 2, half + 5.0, "center")

# a mark on each port's text
for name, x, y in ports:
    dx, dy = panels[0] if y < half else panels[1]
    figure.shapes(notes).insert(pya.DBox(dx + x - 0.12, dy + y - 0.12, dx + x + 0.12, dy + y + 0.12))

# ports on the left edge
for panel, (dx, dy) in enumerate(panels):
    here = sorted((y + dy, x, name) for name, x, y in ports
                  if x < 0.5 and 0.5 < y < height - 0.5 and panel * half <= y < (panel + 1) * half)
    for (y, x, name), position in zip(here, spread([entry[0] for entry in here], SPACING)):
        line([(dx - PIN_GAP, position), (dx - 0.4, position), (dx + x, y)])
        label(name, dx - PIN_GAP - 0.2, position, "right")

# ports on the lower edge, each a step further down so that no leader crosses another
here = sorted((x, name) for name, x, y in ports if y < 0.5)
for step, (x, name) in enumerate(here):
    depth = -PIN_GAP - step * SPACING
    line([(x, 0.1), (x, depth), (-PIN_GAP, depth)])
    label(name, -PIN_GAP - 0.2, depth, "right")

# ports on the upper edge
here = sorted((x, name) for name, x, y in ports if y > height - 0.5)
for step, (x, name) in enumerate(here):
    rise = half + PIN_GAP + step * SPACING
    line([(panel_offset + x, half - 0.1), (panel_offset + x, rise), (panel_offset - PIN_GAP, rise)])
    label(name, panel_offset - PIN_GAP - 0.2, rise, "right")

# the strips' labels, to the right of the lower panel
here = sorted((y, x, name) for name, x, y in ports if x >= 0.5 and 0.5 < y < height - 0.5)
for (y, x, name), position in zip(here, spread([entry[0] for entry in here], 2 * SPACING)):
    line([(x, y), (width + 0.8, position)])
    label(name, width + 1.0, position)

# legend and scale bar
legend_x = panel_offset + width + 3.0
for row, (name, number, colour, stipple) in enumerate(LAYERS):
    y = half - 2.0 - row * 2 * SPACING
    figure.shapes(layout.layer(*number)).insert(pya.DBox(legend_x, y - 0.8, legend_x + 2.4, y + 0.8))
    label(name, legend_x + 3.0, y)
bar = half - 2.0 - len(LAYERS) * 2 * SPACING - 1.0
line([(legend_x, bar), (legend_x + 10.0, bar)], 0.3)
label("10 um", legend_x + 5.0, bar - 1.2, "center")

view.select_cell(figure.cell_index(), 0)
# texts take the text colour; their layer's own colour is the background's, which hides the origin marks
for name, number, colour, stipple in LAYERS + [("notes", NOTES, 0x000000, 0), ("texts", TEXTS, 0xffffff, 1)]:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{number[0]}/{number[1]}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = stipple
    view.insert_layer(view.end_layers(), properties)
view.max_hier()

# a text adds only its origin to the bounding box, so room is left for the labels and legend names
box = figure.dbbox().enlarged(1.5, 1.5)
box = pya.DBox(box.left - 8.0, box.bottom, box.right + 6.0, box.top + 2.0)
view.save_image_with_options(PLOT, int(box.width() * PIXELS_PER_UM), int(box.height() * PIXELS_PER_UM),
                             0, 1, 0, box, False)
