# ------------------------------------------------------------------------------
# core.py    KLayout script drawing the Orivane stage-one core
# ------------------------------------------------------------------------------

import json
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
OUTPUT = os.path.join(ROOT, "build/gds/core.gds")

# The stand-alone klayout module does not load the kit's libraries itself.
if pya.Library.library_by_name("SG13_dev") is None:
    for folder in ("python", "python/pycell4klayout-api/source/python"):
        sys.path.insert(0, os.path.join(KIT, folder))
    import sg13g2_pycell_lib  # noqa: F401

with open(os.path.join(KIT, "python/sg13g2_pycell_lib/sg13g2_tech.json")) as stream:
    RULE = json.load(stream)["techParams"]

# ==============================================================================
# Layers
# ==============================================================================

LAYER = {
    "Activ":    (1, 0),   "GatPoly":  (5, 0),   "Cont":     (6, 0),
    "nSD":      (7, 0),   "Metal1":   (8, 0),   "Metal2":   (10, 0),
    "pSD":      (14, 0),  "Via1":     (19, 0),  "Via2":     (29, 0),
    "Metal3":   (30, 0),  "NWell":    (31, 0),  "ThickGateOx": (44, 0),
    "Via3":     (49, 0),  "Metal4":   (50, 0),  "Via4":     (66, 0),
    "Metal5":   (67, 0),  "EXTBlock": (111, 0), "TopVia1":  (125, 0),
    "TopMetal1": (126, 0), "PolyRes": (128, 0),
}
LABEL_PURPOSE = 25

# ==============================================================================
# Rule values
# ==============================================================================

def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)

VIA_CUT = {"Metal1": RULE["V1_a"], "Metal2": RULE["Vn_a"], "Metal3": RULE["Vn_a"], "Metal4": RULE["Vn_a"]}
ENDCAP = max(RULE["V1_c1"], RULE["Vn_c1"])
METAL_SPACE = max(RULE["M1_b"], RULE["Mn_b"])
WIDE_SPACE = RULE["Mn_f"]
LINE_SPACE = RULE["Mn_e"]

# Every via sits in a pad that is a plain endcap on all four sides, so no
# corner case of the enclosure rules arises.
PAD = snap(max(VIA_CUT.values()) + 2 * ENDCAP + 0.01)
PAD_LONG = snap(max(RULE["Mn_d"], RULE["M1_d"]) / PAD + 0.02)
WIRE = PAD
TRACK = 0.4
TRACK_PITCH = 1.0

CONTACT = RULE["Cnt_a"]
POLY_ENCLOSURE = RULE["Cnt_d"]
CONTACT_TO_ACTIV = RULE["Cnt_e"]

TOP_VIA = RULE["TV1_a"]
TOP_WIDTH = RULE["TM1_a"]
TOP_VIA_M5 = RULE["TV1_c"]
MIM_BORDER = RULE["Mim_c"]

ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUT = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
LIBRARY = "SG13_dev"


def index(name, purpose=None):
    number, datatype = LAYER[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(index(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, width, height=None):
    height = width if height is None else height
    box(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(cell, lower, x, y, across=False):
    """One cut between a metal and the next, with pads on both, long in y or across."""
    upper = ORDER[ORDER.index(lower) + 1]
    width, height = (PAD_LONG, PAD) if across else (PAD, PAD_LONG)
    square(cell, CUT[lower], x, y, VIA_CUT[lower])
    square(cell, lower, x, y, width, height)
    square(cell, upper, x, y, width, height)


def cuts(cell, lower, x, y, width, height):
    """A row or grid of cuts between a metal and the next, in pads of the given size."""
    upper = ORDER[ORDER.index(lower) + 1]
    size = VIA_CUT[lower]
    space = RULE["V1_b"] if lower == "Metal1" else RULE["Vn_b"]
    columns = max(1, int((width - 2 * ENDCAP + space) // (size + space)))
    rows = max(1, int((height - 2 * ENDCAP + space) // (size + space)))
    step = size + space
    for column in range(columns):
        for row in range(rows):
            square(cell, CUT[lower], snap(x + (column - (columns - 1) / 2) * step),
                   snap(y + (row - (rows - 1) / 2) * step), size)
    square(cell, lower, x, y, width, height)
    square(cell, upper, x, y, width, height)


def stack(cell, x, y, lower, upper, width=None):
    for metal in ORDER[ORDER.index(lower):ORDER.index(upper)]:
        if width:
            cuts(cell, metal, x, y, width, PAD)
        else:
            via(cell, metal, x, y, across=True)


def pcell(name, **parameters):
    values = {key: (value if isinstance(value, int) else str(value)) for key, value in parameters.items()}
    made = layout.create_cell(name, LIBRARY, values)
    if made is None:
        sys.exit(f"error: core.py: {LIBRARY} has no PCell {name}")
    return made


def shapes_of(cell, name, purpose=None):
    found = []
    shapes = cell.begin_shapes_rec(index(name, purpose))
    while not shapes.at_end():
        if not shapes.shape().is_text():
            found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return found

# ==============================================================================
# Devices with their access metal
# ==============================================================================

# Each builder returns a cell and its terminals as {name: (x, y)}, a point on
# Metal2 where the net's stub starts, or (x, y, metal) on another metal.
built = {}


def wrap(key, body):
    if key not in built:
        built[key] = body()
    return built[key]


def mos(kind, w, l, ng=1, spread=0):
    """hv MOS with a contacted gate bar on top, drain strap above it, source strap below.

    With spread, drain and source are reached every that many stripes, so no
    long strap carries the whole current.
    """
    def body():
        device = pcell(kind, w=w, l=l, ng=ng)
        cell = layout.create_cell(f"{kind}_{w}_{l}_{ng}".replace(".", "p"))
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        stripes = sorted(shapes_of(device, "Metal1"), key=lambda b: b.left)
        gates = sorted(shapes_of(device, "GatPoly"), key=lambda b: b.left)
        finger = stripes[0].top

        # gate bar
        bar_bottom = snap(finger + CONTACT_TO_ACTIV - POLY_ENCLOSURE + 0.04)
        contact_y = snap(finger + CONTACT_TO_ACTIV + 0.11 + CONTACT / 2)
        box(cell, "GatPoly", gates[0].left, bar_bottom, gates[-1].right, contact_y + CONTACT / 2 + POLY_ENCLOSURE)
        for gate in gates:
            square(cell, "Cont", gate.center().x, contact_y, CONTACT)
        gate_x = snap(stripes[0].left - 1.0)
        box(cell, "Metal1", gate_x - PAD / 2, contact_y - CONTACT / 2 - ENDCAP,
            gates[-1].right, contact_y + CONTACT / 2 + ENDCAP)
        via(cell, "Metal1", gate_x, contact_y)

        # drain and source straps
        drain_y = snap(contact_y + 0.75)
        source_y = -0.75
        ends = {}
        for role, picked, y_link, y_strap in (("d", stripes[1::2], finger - PAD_LONG / 2, drain_y),
                                             ("s", stripes[0::2], PAD_LONG / 2, source_y)):
            xs = [snap(stripe.center().x) for stripe in picked]
            for x in xs:
                via(cell, "Metal1", x, y_link)
                box(cell, "Metal2", x - WIRE / 2, y_link, x + WIRE / 2, y_strap)
            box(cell, "Metal2", xs[0] - PAD / 2, y_strap - PAD / 2, xs[-1] + PAD / 2, y_strap + PAD / 2)
            if spread:
                first = 0 if role == "d" else spread // 2
                ends[role] = [(x, y_strap) for x in xs[first::spread]]
            else:
                ends[role] = (xs[0], y_strap)
        ends["g"] = (gate_x, contact_y)
        return cell, ends
    return wrap(("mos", kind, w, l, ng, spread), body)


def npn(nx):
    def body():
        device = pcell("npn13G2", Nx=nx)
        cell = layout.create_cell(f"npn13G2_{nx}")
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        bars = sorted(shapes_of(device, "Metal1", 2), key=lambda b: b.bottom)
        base, collector = bars[0], bars[-1]
        emitters = sorted(shapes_of(device, "Metal2"), key=lambda b: b.left)[0]
        # Collector and base are taken up from the middle of their Metal1 bars
        # with no Metal2 along them, which would couple to the emitter strap.
        middle = snap(emitters.center().x)
        clear = emitters.top + METAL_SPACE + PAD / 2 + 0.05
        aside = 2.0 if nx >= 4 else 0.9
        ends = {"c": (snap(middle - aside), snap(max(collector.center().y, clear)), "Metal1"),
                "b": (snap(middle + aside), snap(min(base.center().y, -clear)), "Metal1"),
                "e": (middle, 0.0)}
        return cell, ends
    return wrap(("npn", nx), body)


def resistor(kind, w, l, segments=1):
    """Poly resistor standing upright, terminals a at the bottom and b at the far end."""
    def body():
        parameters = {"w": w, "l": l}
        if kind != "rsil":
            spacing = float(w.rstrip("u")) + 1.0
            parameters.update(b=0, NumberOfSegments=segments, SegmentSpacing=f"{spacing:g}u")
        device = pcell(kind, **parameters)
        cell = layout.create_cell(f"{kind}_{w}_{l}_{segments}".replace(".", "p"))
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        # The PCell draws EXTBlock, and nSD on rhigh, which Magic's own
        # generator would leave out; check that they are there.
        needed = ["EXTBlock"] + (["nSD"] if kind == "rhigh" else [])
        for name in needed:
            cover = pya.Region([b.to_itype(layout.dbu) for b in shapes_of(device, name)])
            body = pya.Region([b.to_itype(layout.dbu) for b in shapes_of(device, "PolyRes")])
            if not (body - cover).is_empty():
                sys.exit(f"error: core.py: {kind} {w} {l} has no {name} over its body")
        pins = shapes_of(device, "Metal1", 2)
        bars = shapes_of(device, "Metal1")
        free = [pin for pin in pins if not any(bar.contains(pin.center()) and bar.width() > pin.width() + 0.1 for bar in bars)]
        free.sort(key=lambda b: (b.left, b.bottom))
        ends = {}
        for role, pin in zip(("a", "b"), (free[0], free[-1])):
            x, y = snap(pin.center().x), snap(pin.center().y)
            square(cell, "Via1", x, y, VIA_CUT["Metal1"])
            square(cell, "Metal2", x, y, PAD, PAD_LONG)
            ends[role] = (x, y)

        # A far end on the same column as the near one steps aside on Metal2,
        # so the two stubs never share a column.
        if ends["a"][0] == ends["b"][0]:
            x, y = ends["b"]
            aside = snap(x + float(w.rstrip("u")) / 2 + 0.8)
            box(cell, "Metal2", x - PAD / 2, y - PAD / 2, aside + PAD / 2, y + PAD / 2)
            ends["b"] = (aside, y)
        return cell, ends
    return wrap(("res", kind, w, l, segments), body)


# Segments of about SEGMENT keep every resistor within the height of a MOS.
# The legs of a divider take one count, so their contact ends keep the ratio.
SEGMENT = 12.0


def folded(kind, w, l, segments=None):
    """Resistor of the schematic's length in equal series segments."""
    total = float(l.rstrip("u"))
    segments = segments or max(1, round(total / SEGMENT))
    return resistor(kind, w, f"{snap(total / segments):g}u", segments)


def cap(w, l):
    """MIM capacitor; the bottom plate is reached on Metal5, the top through a TopMetal1 tab."""
    def body():
        device = pcell("cmim", w=w, l=l)
        cell = layout.create_cell(f"cmim_{w}_{l}".replace(".", "p"))
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        width, length = float(w.rstrip("u")), float(l.rstrip("u"))

        # bottom plate from its upper border
        xb, yb = snap(width * 0.25), snap(length + MIM_BORDER / 2)
        square(cell, "Via4", xb, yb, VIA_CUT["Metal4"])
        square(cell, "Metal4", xb, yb, PAD, PAD_LONG)

        # top plate tab, up past the plate's border
        xt = snap(width * 0.75)
        landing = snap(TOP_VIA + 2 * TOP_VIA_M5 + 0.1)
        yt = snap(length + MIM_BORDER + WIDE_SPACE + landing / 2 + 0.1)
        box(cell, "TopMetal1", xt - TOP_WIDTH / 2, length - 2.0, xt + TOP_WIDTH / 2, yt + TOP_WIDTH / 2)
        square(cell, "TopVia1", xt, yt, TOP_VIA)
        square(cell, "Metal5", xt, yt, landing)
        via(cell, "Metal4", xt, yt)
        return cell, {"bot": (xb, yb, "Metal4"), "top": (xt, yt, "Metal4")}
    return wrap(("cap", w, l), body)


def tap(kind):
    def body():
        device = pcell(kind, w="1u", l="1u")
        cell = layout.create_cell(kind + "_unit")
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        square(cell, "Via1", 0.5, 0.5, VIA_CUT["Metal1"])
        square(cell, "Metal2", 0.5, 0.5, PAD, PAD_LONG)
        return cell, {"t": (0.5, 0.5)}
    return wrap(("tap", kind), body)


NMOS, PMOS = "nmosHV", "pmosHV"


# ==============================================================================
# Trim DAC
# ==============================================================================

# Every leg is a whole number of unit fingers, w=1u l=2u, and the units
# stand in pairs that share a grounded source between their two drains, so
# the two fingers of a pair can belong to different legs.
DAC_UNIT = (1.0, 2.0)
DAC_LEGS = {
    "XMREF": (50, "IREF"),
    "XMFIX": (17, "PDAC"),
    "XMB3":  (8,  "D3"),
    "XMB2":  (4,  "D2"),
    "XMB1":  (2,  "D1"),
    "XMB0":  (1,  "D0"),
}
DAC_NETS = ("IREF", "PDAC", "D3", "D2", "D1", "D0")
DAC_DUMMIES = 1
DAC_SPACE = 0.5
BUS = 0.5
BUS_PITCH = 0.75
DAC_TIE = 15.0
DAC_TIE_Y = -2.2


def dac_pattern():
    """Leg of every finger from left to right, mirrored about the centre.

    Each half spreads its units of every leg evenly. XMFIX and XMB0 have an
    odd count, and their odd units share the centre pair.
    """
    half = []
    for order, (leg, (count, _)) in enumerate(DAC_LEGS.items()):
        half += [((unit + 0.5) / (count // 2), order, leg) for unit in range(count // 2)]
    left = [leg for *_, leg in sorted(half)]
    centre = [leg for leg, (count, _) in DAC_LEGS.items() if count % 2]
    if len(centre) % 2:
        sys.exit("error: core.py: the DAC has an odd number of odd legs")
    return left + centre + left[::-1]


def dac():
    """The DAC legs in one row of unit pairs, drains gathered on Metal3 buses above."""
    def body():
        width, length = DAC_UNIT
        device = pcell(NMOS, w=f"{2 * width:g}u", l=f"{length:g}u", ng=2)
        cell = layout.create_cell("nmosHV_dac")
        stripes = sorted(shapes_of(device, "Metal1"), key=lambda b: b.left)
        gates = sorted(shapes_of(device, "GatPoly"), key=lambda b: b.left)
        activ = max(b.right for b in shapes_of(device, "Activ"))
        finger = stripes[0].top
        pitch = snap(activ + DAC_SPACE)

        legs = [None] * 2 * DAC_DUMMIES + dac_pattern() + [None] * 2 * DAC_DUMMIES
        bar_bottom = snap(finger + CONTACT_TO_ACTIV - POLY_ENCLOSURE + 0.04)
        contact_y = snap(finger + CONTACT_TO_ACTIV + 0.11 + CONTACT / 2)
        bar = (contact_y - CONTACT / 2 - ENDCAP, contact_y + CONTACT / 2 + ENDCAP)
        source_y = -0.75
        bus_y = {net: snap(bar[1] + 0.6 + BUS / 2 + rank * BUS_PITCH) for rank, net in enumerate(DAC_NETS)}
        drains = {net: [] for net in DAC_NETS}
        active = []

        for pair in range(len(legs) // 2):
            x0 = pair * pitch
            cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x0, 0)))
            xs = [snap(x0 + stripe.center().x) for stripe in stripes]
            owners = legs[2 * pair:2 * pair + 2]

            # gate bar
            box(cell, "GatPoly", x0 + gates[0].left, bar_bottom, x0 + gates[-1].right,
                contact_y + CONTACT / 2 + POLY_ENCLOSURE)
            for gate in gates:
                square(cell, "Cont", x0 + gate.center().x, contact_y, CONTACT)
            via(cell, "Metal1", xs[1], contact_y, across=True)

            # grounded source
            via(cell, "Metal1", xs[1], PAD_LONG / 2)
            box(cell, "Metal2", xs[1] - WIRE / 2, source_y, xs[1] + WIRE / 2, PAD_LONG / 2)

            if owners == [None, None]:
                box(cell, "Metal1", x0 + gates[0].left, bar[0], x0 + gates[-1].right, bar[1])
                box(cell, "Metal2", xs[1] - WIRE / 2, source_y, xs[1] + WIRE / 2, contact_y)
                for x in (xs[0], xs[2]):
                    via(cell, "Metal1", x, finger - PAD_LONG / 2)
                    box(cell, "Metal2", x - WIRE / 2, source_y, x + WIRE / 2, finger - PAD_LONG / 2)
                continue

            # gate to IREF, drains to their buses
            active.append(x0)
            top = bus_y[DAC_LEGS["XMREF"][1]]
            box(cell, "Metal2", xs[1] - WIRE / 2, contact_y, xs[1] + WIRE / 2, top)
            via(cell, "Metal2", xs[1], top)
            drains[DAC_LEGS["XMREF"][1]].append(xs[1])
            for x, leg in zip((xs[0], xs[2]), owners):
                net = DAC_LEGS[leg][1]
                via(cell, "Metal1", x, finger - PAD_LONG / 2)
                box(cell, "Metal2", x - WIRE / 2, finger - PAD_LONG / 2, x + WIRE / 2, bus_y[net])
                via(cell, "Metal2", x, bus_y[net])
                drains[net].append(x)

        box(cell, "Metal1", active[0] + gates[0].left, bar[0], active[-1] + gates[-1].right, bar[1])
        right = (len(legs) // 2 - 1) * pitch + activ
        box(cell, "Metal2", 0, source_y - BUS / 2, right, source_y + BUS / 2)

        # substrate ties under the source bus, so no unit is far from one
        tie, tie_ends = tap("ptap1")
        tie_x, tie_y = tie_ends["t"]
        count = int(right // DAC_TIE) + 1
        for index in range(count + 1):
            x = snap(index * right / count)
            cell.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(x - tie_x, DAC_TIE_Y - tie_y)))
            box(cell, "Metal2", x - WIRE / 2, DAC_TIE_Y, x + WIRE / 2, source_y)

        # buses, each reached at the left end of the row
        ends = {}
        for rank, net in enumerate(DAC_NETS):
            x = snap(0.5 + rank * 1.0)
            xs = drains[net] + [x]
            box(cell, "Metal3", min(xs) - PAD / 2, bus_y[net] - BUS / 2, max(xs) + PAD / 2, bus_y[net] + BUS / 2)
            ends[net] = (x, bus_y[net], "Metal3")
        ends["GND"] = [(snap(right * share), source_y) for share in (0.05, 0.5, 0.95)]
        return cell, ends
    return wrap(("dac",), body)

# ==============================================================================
# Netlist as drawn
# ==============================================================================

# name: (builder, {terminal: net}). Dummies carry a D prefix and have every
# terminal on one net, so LVS drops them.
DEVICE = {
    # input and Q1
    "XC1":      (lambda: cap("14.1u", "14.1u"),          {"top": "RFIN", "bot": "B1"}),
    "XRB1":     (lambda: resistor("rppd", "1u", "15.2u"), {"a": "VB1", "b": "B1"}),
    "XMCLAMP":  (lambda: mos(NMOS, "200u", "0.45u", 40), {"d": "B1", "g": "ENC", "s": "GND"}),
    "XQ1A":     (lambda: npn(8),                         {"c": "C1", "b": "B1", "e": "E1"}),
    "XQ1B":     (lambda: npn(8),                         {"c": "C1", "b": "B1", "e": "E1"}),
    "XQ1R":     (lambda: npn(2),                         {"c": "VB1", "b": "B1R", "e": "E1R"}),
    "XRB1R":    (lambda: resistor("rppd", "1u", "61u", 2), {"a": "B1R", "b": "VB1"}),

    # footer
    "XMFOOT":   (lambda: mos(NMOS, "600u", "0.45u", 60, spread=5), {"d": "E1B", "g": "ENA", "s": "GND"}),
    "XMFOOTR":  (lambda: mos(NMOS, "75u", "0.45u", 8),   {"d": "E1R", "g": "ENA", "s": "GND"}),
    "XCE1":     (lambda: cap("51.6u", "51.6u"),          {"top": "E1B", "bot": "GND"}),
    "XMEX":     (lambda: mos(NMOS, "4u", "0.45u"),       {"d": "E1B", "g": "ENB", "s": "E1H"}),

    # collector load, reuse coupling and Q2
    "XRLX":     (lambda: resistor("rsil", "4u", "75u"),  {"a": "X", "b": "C1"}),
    "XC3":      (lambda: cap("14.1u", "14.1u"),          {"top": "C1", "bot": "B2"}),
    "XC4L":     (lambda: cap("51.6u", "51.6u"),          {"top": "X", "bot": "GND"}),
    "XC4H":     (lambda: cap("51.6u", "51.6u"),          {"top": "X", "bot": "VCC"}),
    "XRB2":     (lambda: resistor("rppd", "1u", "7.6u"), {"a": "VB2", "b": "B2"}),
    "XQ2A":     (lambda: npn(8),                         {"c": "S1OUT", "b": "B2", "e": "X"}),
    "XQ2B":     (lambda: npn(8),                         {"c": "S1OUT", "b": "B2", "e": "X"}),
    "XRL1":     (lambda: resistor("rppd", "4u", "3u"),   {"a": "VF1", "b": "S1OUT"}),
    "XRF1":     (lambda: resistor("rppd", "10u", "2.9u"), {"a": "VCC1", "b": "VF1"}),
    "XCF1":     (lambda: cap("51.6u", "51.6u"),          {"top": "VF1", "bot": "GND"}),

    # EN buffer and reference detect
    "XMINV1N":  (lambda: mos(NMOS, "1u", "0.45u"),       {"d": "ENX", "g": "EN", "s": "GND"}),
    "XMINV1P":  (lambda: mos(PMOS, "2u", "0.45u"),       {"d": "ENX", "g": "EN", "s": "VCC"}),
    "XMDR":     (lambda: mos(PMOS, "8u", "2u"),          {"d": "NDR", "g": "NDR", "s": "VCC"}),
    "XRDR":     (lambda: folded("rppd", "1u", "69.5u"),  {"a": "NDR", "b": "NDRS"}),
    "XMDRS":    (lambda: mos(NMOS, "4u", "0.45u"),       {"d": "NDRS", "g": "EN", "s": "GND"}),
    "XMDS":     (lambda: mos(PMOS, "8u", "2u"),          {"d": "IOKB", "g": "NDR", "s": "VCC"}),
    "XMDET":    (lambda: mos(NMOS, "20u", "2u", 4),      {"d": "IOKB", "g": "IREF", "s": "GND"}),
    "XMDETH":   (lambda: mos(NMOS, "4u", "0.45u"),       {"d": "IOKB", "g": "IOK1", "s": "DETH"}),
    "XMDETHC":  (lambda: mos(NMOS, "3u", "2u"),          {"d": "DETH", "g": "IREF", "s": "GND"}),
    "XMDETP":   (lambda: mos(PMOS, "1u", "0.45u"),       {"d": "IOKB", "g": "EN", "s": "VCC"}),
    "XCDET":    (lambda: cap("8.2u", "8.2u"),            {"top": "IOK1", "bot": "GND"}),
    "XMIOK1N":  (lambda: mos(NMOS, "1u", "0.45u"),       {"d": "IOK1", "g": "IOKB", "s": "GND"}),
    "XMIOK1P":  (lambda: mos(PMOS, "2u", "0.45u"),       {"d": "IOK1", "g": "IOKB", "s": "VCC"}),
    "XMIOK2N":  (lambda: mos(NMOS, "1u", "0.45u"),       {"d": "IOK2", "g": "IOK1", "s": "GND"}),
    "XMIOK2P":  (lambda: mos(PMOS, "2u", "0.45u"),       {"d": "IOK2", "g": "IOK1", "s": "VCC"}),
    "XMIOK3N":  (lambda: mos(NMOS, "2u", "0.45u"),       {"d": "IOK", "g": "IOK2", "s": "GND"}),
    "XMIOK3P":  (lambda: mos(PMOS, "4u", "0.45u"),       {"d": "IOK", "g": "IOK2", "s": "VCC"}),
    "XMNA1":    (lambda: mos(NMOS, "4u", "0.45u"),       {"d": "ENB", "g": "EN", "s": "NAND"}),
    "XMNA2":    (lambda: mos(NMOS, "4u", "0.45u"),       {"d": "NAND", "g": "IOK", "s": "GND"}),
    "XMNA3":    (lambda: mos(PMOS, "4u", "0.45u"),       {"d": "ENB", "g": "EN", "s": "VCC"}),
    "XMNA4":    (lambda: mos(PMOS, "4u", "0.45u"),       {"d": "ENB", "g": "IOK", "s": "VCC"}),
    "XMINV2N":  (lambda: mos(NMOS, "8u", "0.45u"),       {"d": "ENA", "g": "ENB", "s": "GND"}),
    "XMINV2P":  (lambda: mos(PMOS, "16u", "0.45u", 2),   {"d": "ENA", "g": "ENB", "s": "VCC"}),
    "XMINV3N":  (lambda: mos(NMOS, "2u", "0.45u"),       {"d": "ENS", "g": "ENB", "s": "GND"}),
    "XMINV3P":  (lambda: mos(PMOS, "4u", "0.45u"),       {"d": "ENS", "g": "ENB", "s": "VCC"}),
    "XMINV4N":  (lambda: mos(NMOS, "8u", "0.45u"),       {"d": "ENC", "g": "ENS", "s": "GND"}),
    "XMINV4P":  (lambda: mos(PMOS, "16u", "0.45u", 2),   {"d": "ENC", "g": "ENS", "s": "VCC"}),

    # trim DAC, every leg in unit fingers (DAC_LEGS)
    "DAC":      (dac,                                    {net: net for net in DAC_NETS + ("GND",)}),
    "XMIREFCL": (lambda: mos(NMOS, "10u", "0.45u"),      {"d": "IREF", "g": "ENX", "s": "GND"}),
    "XMS0":     (lambda: mos(NMOS, "4u", "0.45u"),       {"d": "PDAC", "g": "TRIM0", "s": "D0"}),
    "XMS1":     (lambda: mos(NMOS, "4u", "0.45u"),       {"d": "PDAC", "g": "TRIM1", "s": "D1"}),
    "XMS2":     (lambda: mos(NMOS, "4u", "0.45u"),       {"d": "PDAC", "g": "TRIM2", "s": "D2"}),
    "XMS3":     (lambda: mos(NMOS, "4u", "0.45u"),       {"d": "PDAC", "g": "TRIM3", "s": "D3"}),

    # PMOS mirror, unit 10u/1u
    "XMP0.1":   (lambda: mos(PMOS, "10u", "1u"),         {"d": "PDAC", "g": "PDAC", "s": "VCC"}),
    "XMP0.2":   (lambda: mos(PMOS, "10u", "1u"),         {"d": "PDAC", "g": "PDAC", "s": "VCC"}),
    "DMP.1":    (lambda: mos(PMOS, "10u", "1u"),         {"d": "VCC", "g": "VCC", "s": "VCC"}),
    "DMP.2":    (lambda: mos(PMOS, "10u", "1u"),         {"d": "VCC", "g": "VCC", "s": "VCC"}),
    "XMPOFF":   (lambda: mos(PMOS, "4u", "0.45u"),       {"d": "PDAC", "g": "ENA", "s": "VCC"}),
    **{f"XMP1{u}": (lambda: mos(PMOS, "10u", "1u"),     {"d": "VB1", "g": "PDAC", "s": "VCC"}) for u in "ABCDEFGH"},
    **{f"XMP3{u}": (lambda: mos(PMOS, "10u", "1u"),     {"d": "VB3", "g": "PDAC", "s": "VCC"}) for u in "ABCD"},

    # lower-base references
    "XCVB1":    (lambda: cap("36.5u", "36.5u"),          {"top": "VB1", "bot": "GND"}),
    "XMVB1CL":  (lambda: mos(NMOS, "10u", "0.45u"),      {"d": "VB1", "g": "ENB", "s": "GND"}),
    "XQ3R":     (lambda: npn(1),                         {"c": "VB3", "b": "B3R", "e": "GND"}),
    "XRB3R":    (lambda: folded("rppd", "1u", "76u"),    {"a": "B3R", "b": "VB3"}),
    "XCVB3":    (lambda: cap("36.5u", "36.5u"),          {"top": "VB3", "bot": "GND"}),
    "XMVB3CL":  (lambda: mos(NMOS, "10u", "0.45u"),      {"d": "VB3", "g": "ENB", "s": "GND"}),

    # upper-base generators
    "XMUP2":    (lambda: mos(PMOS, "20u", "1u", 2),      {"d": "NUP2", "g": "ENB", "s": "VCC"}),
    "XRUP2":    (lambda: folded("rppd", "1u", "38u"),    {"a": "VB2", "b": "NUP2"}),
    "XQD2":     (lambda: npn(1),                         {"c": "VB2", "b": "VB2", "e": "TAP1"}),
    "XCVB2L":   (lambda: cap("12.9u", "12.9u"),          {"top": "VB2", "bot": "GND"}),
    "XCVB2H":   (lambda: cap("12.9u", "12.9u"),          {"top": "VB2", "bot": "VCC"}),
    "XQS1":     (lambda: npn(1),                         {"c": "TAP1", "b": "TAP1", "e": "NE1"}),
    "XRS1":     (lambda: folded("rppd", "1u", "38u"),    {"a": "NS1", "b": "NE1"}),
    "XMSK1":    (lambda: mos(NMOS, "4u", "1u"),          {"d": "NS1", "g": "ENS", "s": "GND"}),
    "XMUP4":    (lambda: mos(PMOS, "20u", "1u", 2),      {"d": "NUP4", "g": "ENB", "s": "VCC"}),
    "XRUP4":    (lambda: folded("rppd", "1u", "38u"),    {"a": "VB4", "b": "NUP4"}),
    "XQD4":     (lambda: npn(1),                         {"c": "VB4", "b": "VB4", "e": "TAP2"}),
    "XQS2":     (lambda: npn(1),                         {"c": "TAP2", "b": "TAP2", "e": "NE2"}),
    "XRS2":     (lambda: folded("rppd", "1u", "38u"),    {"a": "NS2", "b": "NE2"}),
    "XMSK2":    (lambda: mos(NMOS, "4u", "1u"),          {"d": "NS2", "g": "ENS", "s": "GND"}),

    # receive tap dividers
    "XMTOP1":   (lambda: mos(PMOS, "40u", "1u", 4),      {"d": "TTOP1", "g": "ENB", "s": "VCC"}),
    "XRTT1":    (lambda: folded("rppd", "1u", "28.8u", 3), {"a": "TAP1", "b": "TTOP1"}),
    "XRTB1":    (lambda: folded("rppd", "1u", "31.8u"),  {"a": "TBOT1", "b": "TAP1"}),
    "XMBOT1":   (lambda: mos(NMOS, "20u", "1u", 2),      {"d": "TBOT1", "g": "ENS", "s": "GND"}),
    "XMTOP2":   (lambda: mos(PMOS, "40u", "1u", 4),      {"d": "TTOP2", "g": "ENB", "s": "VCC"}),
    "XRTT2":    (lambda: folded("rppd", "1u", "28.8u", 3), {"a": "TAP2", "b": "TTOP2"}),
    "XRTB2":    (lambda: folded("rppd", "1u", "31.8u"),  {"a": "TBOT2", "b": "TAP2"}),
    "XMBOT2":   (lambda: mos(NMOS, "20u", "1u", 2),      {"d": "TBOT2", "g": "ENS", "s": "GND"}),

    # hold divider
    "XRHT":     (lambda: folded("rhigh", "0.5u", "272.9u"), {"a": "VCC", "b": "TAP1"}),
    "XRHM":     (lambda: folded("rhigh", "0.5u", "5.35u"), {"a": "TAP2", "b": "TAP1"}),
    "XRHB":     (lambda: folded("rhigh", "0.5u", "123.1u"), {"a": "E1H", "b": "TAP2"}),
    "XRHE":     (lambda: folded("rhigh", "0.5u", "133.8u"), {"a": "GND", "b": "E1H"}),
    "XCT1L":    (lambda: cap("25.8u", "25.8u"),          {"top": "TAP1", "bot": "GND"}),
    "XCT1H":    (lambda: cap("25.8u", "25.8u"),          {"top": "TAP1", "bot": "VCC"}),
    "XCT2L":    (lambda: cap("25.8u", "25.8u"),          {"top": "TAP2", "bot": "GND"}),
    "XCT2H":    (lambda: cap("25.8u", "25.8u"),          {"top": "TAP2", "bot": "VCC"}),
    "XRHX":     (lambda: folded("rppd", "2u", "19u"),    {"a": "X", "b": "TAP1"}),
    "XRHV2":    (lambda: folded("rhigh", "0.5u", "67u"), {"a": "TAP1", "b": "VB2"}),
    "XRHV4":    (lambda: folded("rhigh", "0.5u", "67u"), {"a": "TAP2", "b": "VB4"}),
}

# Terminals on the stage-one current path get wide stubs with rows of cuts.
WIDE = 1.0
WIDE_ENDS = {("XRF1", "a"), ("XRF1", "b"), ("XQ1A", "c"), ("XQ1A", "e"), ("XQ1B", "c"), ("XQ1B", "e"), ("XQ2A", "c"), ("XQ2A", "e"),
             ("XQ2B", "c"), ("XQ2B", "e"), ("XMFOOT", "d")}

# ==============================================================================
# Floorplan
# ==============================================================================

# Rows run left to right with a gap between neighbours; "+N" widens the next
# gap by N um. Rows above the channel hang their stubs down into it, rows
# below reach up. A second tier stands behind the first, each device as
# close as the first-tier devices under it allow, and its stubs pass over
# them on Metal4. Taps are placed by name: PT (substrate) and NT (NWell).
GAP = 1.6
TIER_GAP = 3.0
ROWS = [
    # above the channel, the logic and switches over their PMOS, the DAC over the mirror
    ("above", 0, [
        "PT", "XMINV1N", "XMIOK1N", "XMIOK2N", "XMIOK3N", "XMNA1", "XMNA2", "XMINV2N", "XMINV3N", "XMINV4N",
        "PT", "XMDRS", "XMDET", "XMDETHC", "XMDETH", "PT", "+2",
        "XMVB1CL", "XMVB3CL", "XMSK1", "XMSK2", "XMBOT1", "XMBOT2", "PT", "+2",
        "XMIREFCL", "XMS3", "XMS2", "XMS1", "XMS0", "PT", "DAC", "PT", "+3",
        "XQ3R", "XQD2", "XQS1", "XQS2", "XQD4",
    ]),
    # behind them, the resistors and the small capacitors
    ("above", 1, [
        "XCDET", "XRDR", "XRUP2", "XRUP4", "XRS1", "XRS2", "XRTT1", "XRTB1", "XRTT2", "XRTB2",
        "XRHV2", "XRHV4", "XRHM", "XRHT", "XRHB", "XRHE", "XRHX", "XRB3R", "+3", "XCVB2L", "XCVB2H", "XRB1R",
    ]),
    # below the channel, the PMOS logic and switches, the mirror, then the RF devices
    ("below", 0, [
        "NT", "XMINV1P", "+1.2", "XMIOK1P", "XMIOK2P", "+1", "XMIOK3P", "XMNA3", "XMNA4", "NT",
        "XMINV2P", "+1", "XMINV3P", "XMINV4P", "NT", "+2", "XMDR", "XMDS", "XMDETP", "NT", "+3",
        "XMPOFF", "XMUP2", "XMUP4", "NT", "XMTOP1", "XMTOP2", "NT", "+3",
        "NT", "DMP.1", "XMP3A", "XMP1A", "XMP1B", "NT", "XMP0.1", "XMP1C", "XMP1D", "XMP3B", "NT",
        "XMP3C", "XMP1E", "XMP1F", "XMP0.2", "NT", "XMP1G", "XMP1H", "XMP3D", "DMP.2", "NT", "+5",
        "XCE1", "PT", "XMFOOT", "XMFOOTR", "XMEX", "PT", "+3", "XC1", "XMCLAMP", "XRB1", "PT",
        "XQ1R", "XQ1A", "XQ1B", "XRLX", "XC3", "XRB2", "XQ2A", "XQ2B", "XRL1", "XC4L", "XC4H", "XRF1", "XCF1",
    ]),
    # the bias capacitors under the PMOS
    ("below", 1, ["XCVB1", "XCVB3", "XCT1L", "XCT1H", "XCT2L", "XCT2H"]),
]

# Channel tracks from the bottom up: the RF nets in a fixed order next to
# the row below, then every other net packed by its span. The RF nodes that
# feed back into each other (B1, C1, E1, B2, S1OUT) are kept apart by empty
# tracks or by the AC-grounded X and VCC1.
SPACER = None
RF_TRACKS = [
    ("E1", 1.0), (SPACER, 2.0), ("B1", 0.6), (SPACER, 2.0), ("C1", 1.0), ("X", 1.0),
    ("B2", 0.6), ("VCC1", 1.0), ("VF1", 1.0), ("S1OUT", 1.0), (SPACER, 1.0), ("RFIN", 0.6), ("E1B", 1.0),
]
TRACK_WIDTH = {"VCC": 2.0, "GND": 2.0, "VCC.above": 2.0, "GND.above": 2.0}

# Supplies have a track on each side, joined past both ends of the channel.
SPLIT = {"GND": "GND.above", "VCC": "VCC.above"}

# labelled so that benches can probe them
PORTS = ["RFIN", "E1", "E1B", "C1", "X", "S1OUT", "VF1", "VB3", "VB4", "TAP2", "EN", "TRIM0", "TRIM1",
         "TRIM2", "TRIM3", "IREF", "VCC", "VCC1", "GND"]
PROBES = ["VB1", "VB2", "TAP1", "E1R", "B1", "ENA", "ENB", "IOK", "PDAC", "B2"]

# ==============================================================================
# Placement
# ==============================================================================

top = layout.create_cell("core")


def track_of(net, row):
    return SPLIT[net] if row == "above" and net in SPLIT else net


def entry_of(entry, count):
    """Name, cell, terminals and nets of one entry of a row."""
    if entry in ("PT", "NT"):
        cell, ends = tap("ptap1" if entry == "PT" else "ntap1")
        return f"{entry}{count}", cell, ends, {"t": "GND" if entry == "PT" else "VCC"}
    builder, nets = DEVICE[entry]
    cell, ends = builder()
    return entry, cell, ends, nets


def points(ends, role):
    return ends[role] if isinstance(ends[role], list) else [ends[role]]


RF_NETS = {net for net, _ in RF_TRACKS if net is not SPACER}


def columns(name, row, nets, trans, ends):
    """Each stub's x extent, as (key, row, left, right)."""
    found = []
    for role, net in nets.items():
        width = max(PAD_LONG, WIDE if (name, role) in WIDE_ENDS else 0)
        for end in points(ends, role):
            x = (trans * pya.DPoint(*end[:2])).x
            found.append((track_of(net, row), row, x - width / 2, x + width / 2))
    return found


# A stub of the row below and one of the row above on the same column pass
# each other only if the first net's track lies below the second's. These
# orders are collected while placing and must stay free of cycles. The RF
# tracks lie lowest of all.
lower = {}      # key: keys whose tracks must lie below its own


def reaches(start, goal):
    seen, todo = set(), [start]
    while todo:
        key = todo.pop()
        if key == goal:
            return True
        if key not in seen:
            seen.add(key)
            todo += lower.get(key, ())
    return False


def orders(mine, others):
    """New (low, high) track orders, or None where a stub would meet another net's."""
    found = set()
    for key, row, left, right in mine:
        for other_key, other_row, other_left, other_right in others:
            if key == other_key or left - LINE_SPACE >= other_right or right + LINE_SPACE <= other_left:
                continue
            if row == other_row:
                return None
            low, high = (key, other_key) if row == "below" else (other_key, key)
            if high in RF_NETS:
                return None
            if low not in RF_NETS:
                found.add((low, high))
    for low, high in found:
        if reaches(low, high):
            return None
    return found


# A device is nudged right until none of its stubs can meet another net's.
# Coordinates are the rows' own until the channel is known: y = 0 is the
# row's edge next to the channel.
NUDGE = 0.25
ROW_GAP = 3.0
placed = []     # (name, row, nets, trans, ends, cell)
taken = []      # stub columns placed so far
outline = {("above", 0): [], ("below", 0): []}

for row, tier, entries in ROWS:
    x = 0.0
    extra = 0.0
    for count, entry in enumerate(entries):
        if entry.startswith("+"):
            extra += float(entry[1:])
            continue
        name, cell, ends, nets = entry_of(entry, count)
        bbox = cell.dbbox()
        dx = snap(x + extra - bbox.left)
        extra = 0.0
        while True:
            left, right = dx + bbox.left - GAP, dx + bbox.right + GAP
            under = [b for b in outline[(row, 0)] if b.right > left and b.left < right] if tier else []
            if row == "above":
                edge = max([b.top + TIER_GAP for b in under] + [0.0])
                trans = pya.DTrans(dx, snap(edge - bbox.bottom))
            else:
                edge = min([b.bottom - TIER_GAP for b in under] + [0.0])
                trans = pya.DTrans(dx, snap(edge - bbox.top))
            mine = columns(name, row, nets, trans, ends)
            found = orders(mine, taken)
            if found is not None:
                break
            dx = snap(dx + NUDGE)
        for low, high in found:
            lower.setdefault(high, set()).add(low)
        taken += mine
        if tier == 0:
            outline[(row, 0)].append(bbox.transformed(trans))
        placed.append((name, row, nets, trans, ends, cell))
        x = bbox.transformed(trans).right + GAP

# ==============================================================================
# Channel
# ==============================================================================

# Left-edge packing from the row below up: nets sorted by the left end of
# their span fill a track where they fit, once every net that must lie
# below them has a track.
TRACK_SPACE = 1.0
span = {}
for key, _, left, right in taken:
    low, high = span.get(key, (left, right))
    span[key] = (min(low, left), max(high, right))

# split tracks reach the joints at both ends
whole = (min(left for left, _ in span.values()), max(right for _, right in span.values()))
for net, other in SPLIT.items():
    if net in span and other in span:
        span[net] = span[other] = whole

lanes = [(net, width) for net, width in RF_TRACKS if net is SPACER or net in span]
done = set(RF_NETS)
waiting = sorted((key for key in span if key not in RF_NETS), key=lambda k: span[k])
while waiting:
    keys, end = [], None
    for key in waiting:
        if (end is None or end + TRACK_SPACE + PAD < span[key][0]) and lower.get(key, set()) <= done:
            keys.append(key)
            end = span[key][1]
    if not keys:
        sys.exit("error: core.py: the track orders have a cycle")
    done.update(keys)
    waiting = [key for key in waiting if key not in keys]
    lanes.append((keys, max(TRACK_WIDTH.get(key, TRACK) for key in keys)))

track_y, y = {}, 0.0
for keys, width in lanes:
    y = snap(y + width / 2)
    for key in ([keys] if isinstance(keys, str) else keys or []):
        track_y[key] = (y, TRACK_WIDTH.get(key, width if key in RF_NETS else TRACK))
    y = snap(y + width / 2 + TRACK_PITCH - TRACK)
channel_top = y
shared = sum(1 for keys, _ in lanes if isinstance(keys, list) and len(keys) > 1)
print(f"channel: {len(track_y)} nets on {sum(1 for keys, _ in lanes if keys)} tracks ({shared} shared)")

# rows moved to their sides of the channel
shift = {"above": channel_top + ROW_GAP, "below": -ROW_GAP}
placed = [(name, row, nets, pya.DTrans(trans.disp.x, snap(trans.disp.y + shift[row])), ends, cell)
          for name, row, nets, trans, ends, cell in placed]


def stub_boxes(name, row, nets, trans, ends, *_):
    """Each terminal's reach from its device to its track, as (net, label, box)."""
    found = []
    for role, net in nets.items():
        width = max(PAD_LONG, WIDE if (name, role) in WIDE_ENDS else 0)
        ty, _ = track_y[track_of(net, row)]
        for end in points(ends, role):
            point = trans * pya.DPoint(*end[:2])
            found.append((net, f"{name}.{role}", pya.DBox(point.x - width / 2, min(point.y, ty) - PAD / 2,
                                                          point.x + width / 2, max(point.y, ty) + PAD / 2)))
    return found


def clashing(mine, others):
    return [(label, net, other_label, other_net, one, other)
            for net, label, one in mine for other_net, other_label, other in others
            if net != other_net and one.enlarged(LINE_SPACE, 0).overlaps(other)]

# ==============================================================================
# Drawing
# ==============================================================================

groups = {"nmos": [], "pmos": []}
# Each instance carries its device name as GDS property 1 for the picture.
NAME_PROPERTY = 1
for name, row, nets, trans, ends, cell in placed:
    instance = top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    instance.set_property(NAME_PROPERTY, name)
    kind = None
    if "nmosHV" in cell.name or name.startswith("PT"):
        kind = "nmos"
    if "pmosHV" in cell.name or name.startswith("NT"):
        kind = "pmos"
    if kind:
        groups[kind].append(cell.dbbox().transformed(trans))

# One well and one thick-oxide region over each run of PMOS, one thick-oxide
# region over each run of NMOS, so no spacing rule meets a device edge.
def runs(boxes, join=4.0):
    boxes = sorted(boxes, key=lambda b: b.left)
    merged = []
    for found in boxes:
        for index, run in enumerate(merged):
            if found.left - run.right < join and abs(found.center().y - run.center().y) < 20:
                merged[index] = run + found
                break
        else:
            merged.append(found.dup())
    return merged

for found in runs(groups["pmos"]):
    box(top, "NWell", found.left - 0.5, found.bottom - 0.5, found.right + 0.5, found.top + 0.5)
    box(top, "ThickGateOx", found.left - 0.5, found.bottom - 0.5, found.right + 0.5, found.top + 0.5)
for found in runs(groups["nmos"]):
    box(top, "ThickGateOx", found.left - 0.4, found.bottom - 0.4, found.right + 0.4, found.top + 0.4)

# ==============================================================================
# Stubs and tracks
# ==============================================================================

# One via per column: a stub that lands within a pitch of another on the same
# track shares its via through a short Metal4 bridge.
reach = {}
for name, row, nets, trans, ends, _ in placed:
    for role, net in nets.items():
        width = WIDE if (name, role) in WIDE_ENDS else None
        key = track_of(net, row)
        ty, track_width = track_y[key]
        for end in points(ends, role):
            point = trans * pya.DPoint(*end[:2])
            x, y = snap(point.x), snap(point.y)
            first = end[2] if len(end) > 2 else "Metal2"
            stack(top, x, y, first, "Metal4", width)
            box(top, "Metal4", x - (width or WIRE) / 2, y, x + (width or WIRE) / 2, ty)
            near = [other for other in reach.get(key, []) if abs(other - x) < PAD_LONG + LINE_SPACE + (width or 0)]
            if near:
                box(top, "Metal4", min(near[0], x) - PAD_LONG / 2, ty - PAD / 2, max(near[0], x) + PAD_LONG / 2, ty + PAD / 2)
            elif width:
                cuts(top, "Metal3", x, ty, width, min(width, track_width))
            else:
                via(top, "Metal3", x, ty, across=True)
            reach.setdefault(key, []).append(x)

# joints of split tracks, past both ends of the channel and apart
outside = [x for xs in reach.values() for x in xs]
joined = [(net, other) for net, other in SPLIT.items() if net in reach and other in reach]
for rank, (net, other) in enumerate(joined):
    low, high = track_y[net][0], track_y[other][0]
    for x in (snap(min(outside) - 2.0 - 3.0 * rank), snap(max(outside) + 2.0 + 3.0 * rank)):
        via(top, "Metal3", x, low, across=True)
        via(top, "Metal3", x, high, across=True)
        box(top, "Metal4", x - 1.0, low, x + 1.0, high)
        reach[net].append(x)
        reach[other].append(x)

for net, xs in reach.items():
    ty, width = track_y[net]
    box(top, "Metal3", min(xs) - PAD, ty - width / 2, max(xs) + PAD, ty + width / 2)

for net in PORTS + PROBES:
    if net in reach:
        ty, _ = track_y[net]
        number, _ = LAYER["Metal3"]
        top.shapes(layout.layer(number, LABEL_PURPOSE)).insert(pya.DText(net, min(reach[net]), ty))
    else:
        sys.exit(f"error: core.py: {net} has no track to label")

# ==============================================================================
# Crossing check
# ==============================================================================

# Stubs of two nets on one column would short, so they are caught here with
# their names rather than in LVS.
stubs = [stub for entry in placed for stub in stub_boxes(*entry)]
clashes = []
for i, stub in enumerate(stubs):
    for label, net, other_label, other_net, one, other in clashing([stub], stubs[i + 1:]):
        clashes.append(f"{label} ({net}) and {other_label} ({other_net}) at x {one.center().x:.2f}, {other.center().x:.2f}")
if clashes:
    print("stub clashes:\n  " + "\n  ".join(clashes), file=sys.stderr)
    if os.environ.get("CORE_ALLOW_CLASH") != "1":
        sys.exit(1)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {len(placed)} instances")
