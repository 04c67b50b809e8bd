# ------------------------------------------------------------------------------
# picture.py    datasheet figure of the drawn core
# ------------------------------------------------------------------------------

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build/gds/core.gds")
TARGET = os.path.join(ROOT, "doc/core_layout.png")

WIDTH = 1200
MARGIN = 40             # px around the drawing, the caption above it
NAME_PROPERTY = 1       # device name on each instance, set by core.py
CHARACTER = (7, 12)     # px of the view's bitmap font

# layer, colour, pattern (0 solid, 1 hollow, 2 dotted), shown in this order
SHOWN = [
    ("MIM",       (36, 0),  "#f2c46d", 2),
    ("Activ",     (1, 0),   "#7cc47c", 0),
    ("GatPoly",   (5, 0),   "#d23c3c", 0),
    ("PolyRes",   (128, 0), "#d23c3c", 2),
    ("Metal1",    (8, 0),   "#b8c4e8", 1),
    ("Metal3",    (30, 0),  "#e8883a", 0),
    ("Metal4",    (50, 0),  "#3a7fd2", 0),
    ("Metal5",    (67, 0),  "#8a5ac8", 1),
    ("TopMetal1", (126, 0), "#606060", 1),
]
LABELS = (8, 10, 30, 50, 67, 126)     # metals whose pin labels are shown
LABEL_PURPOSE = 25
NOTE = (1000, 0)

layout = pya.Layout()
if not os.path.exists(SOURCE):
    sys.exit(f"error: picture.py: {SOURCE} is missing, run make gds first")
layout.read(SOURCE)
top = layout.top_cell()
size = top.dbbox()
scale = (WIDTH - 2 * MARGIN) / size.width()     # px per um
height = int(size.height() * scale + 2 * MARGIN + 30)
note = layout.layer(*NOTE)


def text(string, x, y, halign=pya.HAlign.HAlignCenter):
    shown = pya.DText(string, pya.DTrans(pya.DVector(x, y)))
    shown.halign = halign
    shown.valign = pya.VAlign.VAlignCenter
    top.shapes(note).insert(shown)


def extent(string, x, y, halign):
    """Box in um that a text takes."""
    width, height = len(string) * CHARACTER[0] / scale, CHARACTER[1] / scale
    left = {pya.HAlign.HAlignLeft: x, pya.HAlign.HAlignRight: x - width}.get(halign, x - width / 2)
    return pya.DBox(left, y - height / 2, left + width, y + height / 2)

# ==============================================================================
# Device names
# ==============================================================================

# Only names that fit on their device are written; the logic and mirror
# units are too small at this scale.
def named(cell, trans=pya.DCplxTrans()):
    """(name, outline) of every named instance, one level into a cluster."""
    for instance in cell.each_inst():
        name = instance.property(NAME_PROPERTY)
        inner = [found for found in named(instance.cell, trans * instance.dcplx_trans)] if cell == top else []
        if inner:
            yield from inner
        elif name:
            yield name, instance.dbbox().transformed(trans)


taken = []
for name, outline in named(top):
    if name[:2] in ("PT", "NT"):
        continue
    place = extent(name, outline.center().x, outline.center().y, pya.HAlign.HAlignCenter)
    if outline.width() >= place.width() and outline.height() >= place.height():
        text(name, outline.center().x, outline.center().y)
        taken.append(place)

# ==============================================================================
# Pins, scale bar and caption
# ==============================================================================

# A pin name that would cover another is moved up or down on a leader.
PORTS = "RFIN E1 E1B C1 X S1OUT VF1 VB3 VB4 TAP2 EN TRIM0 TRIM1 TRIM2 TRIM3 IREF VCC VCC1 GND".split()
labels = [label.dtext for number in LABELS for label in top.shapes(layout.layer(number, LABEL_PURPOSE)).each()
          if label.is_text()]
step = CHARACTER[1] / scale
for label in sorted(labels, key=lambda label: label.trans.disp.x):
    if label.string not in PORTS:
        continue
    x, y = label.trans.disp.x, label.trans.disp.y
    dot = 2.5 / scale
    top.shapes(note).insert(pya.DBox(x - dot, y - dot, x + dot, y + dot))
    for shift in [0] + [sign * count for count in range(1, 13) for sign in (1, -1)]:
        place = extent(label.string, x - 1.5 * dot, y + shift * step, pya.HAlign.HAlignRight)
        if not any(place.overlaps(other) for other in taken):
            break
    if shift:
        top.shapes(note).insert(pya.DBox(x - 1.5 * dot - 0.3 / scale, min(y, place.center().y),
                                         x - 1.5 * dot + 0.3 / scale, max(y, place.center().y)))
    text(label.string, x - 1.5 * dot, place.center().y, halign=pya.HAlign.HAlignRight)
    taken.append(place)

bar = 100.0 if size.width() > 300 else 50.0
x0, y0 = size.left, size.bottom - 18 / scale
top.shapes(note).insert(pya.DBox(x0, y0, x0 + bar, y0 + 4 / scale))
text(f"{bar:g} um", x0 + bar + 6 / scale, y0 + 2 / scale, halign=pya.HAlign.HAlignLeft)

caption = f"cell {top.name}, {size.width():.1f} x {size.height():.1f} um"
text(caption, size.center().x, size.top + 24 / scale)

# ==============================================================================
# Rendering
# ==============================================================================

view = pya.LayoutView()
view.show_layout(layout, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("text-font", "0")
view.set_config("apply-text-trans", "true")
view.clear_layers()
for name, (number, datatype), colour, pattern in SHOWN + [("note", NOTE, "#000000", 0)]:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.name = name
    node.fill_color = node.frame_color = int(colour[1:], 16)
    node.dither_pattern = pattern
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()

frame = pya.DBox(size.left - MARGIN / scale, size.bottom - MARGIN / scale,
                 size.right + MARGIN / scale, size.top + (MARGIN + 30) / scale)
view.save_image_with_options(TARGET, WIDTH, height, 1, 2, 0, frame, False)
print(f"wrote {TARGET}: {WIDTH} x {height} px")
