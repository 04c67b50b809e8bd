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
    "TopMetal1": (126, 0), "PolyRes": (128, 0), "prBoundary": (189, 4),
}
LABEL_PURPOSE = 25
NAME_PROPERTY = 1      # device name on each instance, for the picture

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
TRACK_PITCH = 0.7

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
    return columns * rows


def cuts_across(width):
    """Cuts that cuts() puts in a pad of one width and PAD high, or one without a width."""
    if not width:
        return 1
    return max(1, int((width - 2 * ENDCAP + RULE["Vn_b"]) // (VIA_CUT["Metal2"] + RULE["Vn_b"])))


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
DAC_BUS = 0.5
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
        bus_y = {net: snap(bar[1] + 0.6 + DAC_BUS / 2 + rank * BUS_PITCH) for rank, net in enumerate(DAC_NETS)}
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
        box(cell, "Metal2", 0, source_y - DAC_BUS / 2, right, source_y + DAC_BUS / 2)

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
            box(cell, "Metal3", min(xs) - PAD / 2, bus_y[net] - DAC_BUS / 2, max(xs) + PAD / 2, bus_y[net] + DAC_BUS / 2)
            ends[net] = (x, bus_y[net], "Metal3")
        ends["GND"] = [(snap(right * share), source_y) for share in (0.05, 0.5, 0.95)]
        return cell, ends
    return wrap(("dac",), body)

# ==============================================================================
# Current limits and wiring resistance
# ==============================================================================

# SG13G2 Process Specification Rev. 1.2, section 2.14 (Contact & Via
# Resistances, target and maximum) and section 2.15 (Maximum Current
# Densities, 11 years at 105 C). A metal's limit is (mA up to a width, that
# width in um, mA/um above it).
CUT_OHM  = {"typical": {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2},
            "maximum": {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0}}
CUT_MA   = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
METAL_MA = {"Metal1": (0.36, 0.36, 1.0), "Metal2": (0.6, 0.3, 2.0), "Metal3": (0.6, 0.3, 2.0),
            "Metal4": (0.6, 0.3, 2.0),   "Metal5": (0.6, 0.3, 2.0), "TopMetal1": (0.0, 0.0, 15.0)}

# The limits hold at 105 C and the block runs at up to 125 C. Black's equation
# with a current exponent of 2 and an activation energy of 0.9 eV keeps the
# 11-year life at 125 C for half the current density, so every limit is halved.
DERATE = 0.5


def sheet_resistances():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    found, layer = {}, None
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if len(words) == 2 and words[0] == "LAYER":
                layer = words[1]
            elif words[:2] == ["RESISTANCE", "RPERSQ"]:
                found[layer] = float(words[2])
    return found

SHEET = sheet_resistances()


def capacity(layer, size):
    if layer in CUT_MA:
        return CUT_MA[layer] * size * DERATE
    flat, below, per_um = METAL_MA[layer]
    return (flat if size <= below else per_um * size) * DERATE


# A PCell's slot contact is counted as the row of square contacts that would
# fit along it at minimum pitch.
def slot_contacts(length):
    return int((length + RULE["Cnt_b"]) // (RULE["Cnt_a"] + RULE["Cnt_b"]))


def squares(layer, length, width):
    return SHEET[layer] * length / width


def through(counts, ohm_a_cut):
    return sum(ohm_a_cut[cut] / count for cut, count in counts.items())


DENSITY = []    # (net, terminal, layer, width in um or cut count, mA)


def carry(net, terminal, layer, size, current):
    DENSITY.append((net, terminal, layer, size, current))

# ==============================================================================
# Terminal currents
# ==============================================================================

# DC at code 15, 28 % above the 3.2 mA of code 8, at fast_hot. RF is the rms
# current at the chain's input 1 dB compression point where it compares with
# the DC: a class-A stage then swings its whole DC current, and the input
# takes -18 dBm into about 20 ohm. Each terminal is sized for the rms sum.
PATH    = 4.1
HALF    = PATH / 2
SWING   = 2 ** -0.5
INPUT   = 0.9
LEG     = 0.51     # stage-one reference, 8 mirror units of 64 uA
BIAS    = 0.17     # largest other bias terminal, a tap divider at 2.625 V

CURRENT = {
    "RFIN":  (0.0, INPUT),         "B1":    (0.01, INPUT),
    "E1":    (PATH, PATH * SWING), "E1B":   (PATH, 0.0),
    "C1":    (PATH, PATH * SWING), "X":     (PATH, PATH * SWING),
    "B2":    (0.01, 0.5),          "S1OUT": (PATH, PATH * SWING),
    "VF1":   (PATH, 0.0),          "VCC1":  (PATH, 0.0),
    "GND":   (PATH + 1.4, 0.0),    "VCC":   (1.4, 0.0),
    "VB1":   (LEG, 0.0),           "E1R":   (LEG, 0.0),
    "VB3":   (0.26, 0.0),
}


def design(net, share=1.0):
    dc, rf = CURRENT.get(net, (BIAS, 0.0))
    return share * (dc ** 2 + rf ** 2) ** 0.5


# outside the cluster, from the design equations of the schematic at code 15
TERMINAL_MA = {
    ("XQ3R", "c"):     0.26,  ("XQ3R", "e"):     0.26,
    ("XMIREFCL", "d"): 0.2,   ("XMIREFCL", "s"): 0.2,
    ("XMREF.1", "d"):  0.1,   ("XMREF.1", "s"):  0.1,
    ("XMREF.2", "d"):  0.1,   ("XMREF.2", "s"):  0.1,
}


# channel tracks, the whole bias current of a net where it adds up; the X
# track feeds only the TAP1 leg, which carries no current in receive
TRACK_MA = {"VB1": LEG, "E1R": LEG, "VB3": 0.26, "IREF": 0.2, "VCC": 1.4, "GND": 1.4, "GND.above": 1.4, "X": 0.0}


def stub_current(name, role, net):
    if name == "STAGE1":
        return LEG if net in ("VB1", "E1R") else 0.0
    if name.startswith(("PT", "NT", "D")) or role in ("g", "top", "bot"):
        return 0.0
    return TERMINAL_MA.get((name, role), BIAS)

# ==============================================================================
# Stage-one cluster
# ==============================================================================

LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_OF = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
MARGIN = 0.005
CUT_RULE = {    # size, space, space in arrays over 3 x 3, lower and upper enclosure
    "Via1":    (RULE["V1_a"], RULE["V1_b"], RULE["V1_b1"], ENDCAP, ENDCAP),
    "Via2":    (RULE["Vn_a"], RULE["Vn_b"], RULE["Vn_b1"], ENDCAP, ENDCAP),
    "Via3":    (RULE["Vn_a"], RULE["Vn_b"], RULE["Vn_b1"], ENDCAP, ENDCAP),
    "Via4":    (RULE["Vn_a"], RULE["Vn_b"], RULE["Vn_b1"], ENDCAP, ENDCAP),
    "TopVia1": (TOP_VIA,      RULE["TV1_b"], RULE["TV1_b"], TOP_VIA_M5, RULE["TV1_d"]),
}
TOP_SPACE = RULE["TM1_b"]
PLATE_SPACE = WIDE_SPACE


def array(cell, lower, area, upper_area=None):
    """Cuts from a metal to the next over an area, both metals drawn; returns the count."""
    upper = LEVELS[LEVELS.index(lower) + 1]
    upper_area = upper_area or area
    size, space, crowded, low, high = CUT_RULE[VIA_OF[lower]]
    x1 = max(area[0] + low, upper_area[0] + high) + MARGIN
    y1 = max(area[1] + low, upper_area[1] + high) + MARGIN
    x2 = min(area[2] - low, upper_area[2] - high) - MARGIN
    y2 = min(area[3] - low, upper_area[3] - high) - MARGIN

    def fit(length, gap):
        return int((length + gap + 1e-6) // (size + gap))
    columns, rows = fit(x2 - x1, space), fit(y2 - y1, space)
    if columns > 3 and rows > 3:
        space = crowded
        columns, rows = fit(x2 - x1, space), fit(y2 - y1, space)
    if columns < 1 or rows < 1:
        sys.exit(f"error: core.py: no {VIA_OF[lower]} fits in {area}")
    step = size + space
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    for column in range(columns):
        for row in range(rows):
            square(cell, VIA_OF[lower], snap(xc + (column - (columns - 1) / 2) * step),
                   snap(yc + (row - (rows - 1) / 2) * step), size)
    box(cell, lower, *area)
    box(cell, upper, *upper_area)
    return columns * rows


def tower(cell, lower, upper, area):
    """Arrays on every level between two metals over one area."""
    return {VIA_OF[metal]: array(cell, metal, area) for metal in LEVELS[LEVELS.index(lower):LEVELS.index(upper)]}


def placed_box(trans, area):
    found = pya.DBox(*area).transformed(trans)
    return (found.left, found.bottom, found.right, found.top)


def instance(cell, child, trans):
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))


def drop(cell, x, y, lower, upper):
    """Single cuts from one metal up to another at a point, for bias connections."""
    for metal in LEVELS[LEVELS.index(lower):LEVELS.index(upper)]:
        via(cell, metal, x, y, across=True)

# ------------------------------------------------------------------------------
# Strapped devices
# ------------------------------------------------------------------------------

STRAP = 1.04          # height of a bar's strap
LEG_WIDE = 0.8        # stubs of the stage-two reference leg
LEG_COUNTS = {}
BAND = 2.5            # TopMetal1 band over a collector row
NECK = 0.9            # emitter strap above Metal2
EXIT = 4.5            # emitter exit past a half's outer end
SIDE = 1.3            # height of a stepped strap
STEP = 0.5            # its step away from the emitter on each level
DROP = EXIT          # width of an emitter's TopMetal1 drop
INNER = 4.0           # reach of a base band under a half's inner end
X_DROP = 4.0          # width of Q2's emitter drops into XC4L
HEAD_GROW = 3.5       # RF resistor heads widened for their via arrays, under 1 ohm


def hbt_half():
    """npn13G2 Nx=8 with base, emitter and collector bars strapped up to Metal5
    over their whole length, the emitter on to TopMetal1."""
    def body():
        device = pcell("npn13G2", Nx=8)
        cell = layout.create_cell("npn13G2_8_strapped")
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        bars = sorted(shapes_of(device, "Metal1", 2), key=lambda b: b.bottom)
        base, collector = bars[0], bars[-1]
        emitter = sorted(shapes_of(device, "Metal2"), key=lambda b: b.left)[0]
        clear = snap(LINE_SPACE + 0.035)
        info = {"fingers": 8, "collector_bar": collector.height(), "base_bar": base.height()}
        finger = min(shapes_of(device, "Metal1"), key=lambda b: b.width())
        info["emitter_cuts"] = len([c for c in shapes_of(device, "Via1") if finger.contains(c.center())])

        # Base and collector straps start past their bars and step away from
        # the emitter by half a strap on every level up, which keeps their
        # coupling to the emitter near that of a single stub.
        def stepped(edge, away, metal_top):
            areas = []
            for level, metal in enumerate(LEVELS[1:LEVELS.index(metal_top) + 1]):
                near = snap(edge + away * level * STEP)
                areas.append((metal, (bar_left, min(near, near + away * SIDE), bar_right, max(near, near + away * SIDE))))
            return areas

        # base
        bar_left, bar_right = base.left, base.right
        base_levels = stepped(snap(base.bottom - 0.04), -1, "Metal5")
        first = base_levels[0][1]
        lower = (base.left, first[1], base.right, base.top)
        box(cell, "Metal1", *lower)
        info["base"] = {"Via1": array(cell, "Metal1", lower, first)}
        for (metal, area), (_, above) in zip(base_levels, base_levels[1:]):
            info["base"][VIA_OF[metal]] = array(cell, metal, area, above)
        info["base_area"] = base_levels[-1][1]

        # The emitter, narrower above Metal2, leaves past the outer end and
        # only there goes on to TopMetal1, because TopMetal1 over the bars
        # would couple it to base and collector along their whole length.
        emitter_area = (emitter.left, emitter.bottom, emitter.right, emitter.top)
        middle = snap((emitter.bottom + emitter.top) / 2)
        upper = (emitter.left, snap(middle - NECK / 2), emitter.right, snap(middle + NECK / 2))
        info["emitter"] = {"Via2": array(cell, "Metal2", emitter_area, upper)}
        info["emitter"].update(tower(cell, "Metal3", "Metal5", upper))
        edge = snap(emitter.left - LINE_SPACE - 0.06)
        top = (snap(edge - EXIT), snap(emitter.bottom - 1.2), edge, snap(emitter.top + 0.43))
        box(cell, "Metal2", edge, emitter.bottom, emitter.left, emitter.top)
        for metal in ("Metal3", "Metal4", "Metal5"):
            box(cell, metal, edge, upper[1], emitter.left, upper[3])
        for metal in ("Metal2", "Metal3", "Metal4"):
            array(cell, metal, top)
        info["emitter"]["TopVia1"] = array(cell, "Metal5", top)
        info["emitter_area"], info["emitter_top"] = emitter_area, top

        # collector, Metal5 on up into a TopMetal1 band
        bar_left, bar_right = collector.left, collector.right
        collector_levels = stepped(snap(collector.top + 0.04), 1, "Metal5")
        first = collector_levels[0][1]
        lower = (collector.left, collector.bottom, collector.right, first[3])
        box(cell, "Metal1", *lower)
        info["collector"] = {"Via1": array(cell, "Metal1", lower, first)}
        band = (collector.left, snap(top[3] + TOP_SPACE + 0.06), collector.right, snap(top[3] + TOP_SPACE + 0.06 + BAND))
        metal, last = collector_levels[-1]
        collector_levels[-1] = (metal, (last[0], last[1], last[2], band[3]))
        for (metal, area), (_, above) in zip(collector_levels, collector_levels[1:]):
            info["collector"][VIA_OF[metal]] = array(cell, metal, area, above)
        info["collector"]["TopVia1"] = array(cell, "Metal5", collector_levels[-1][1], band)
        info["collector_area"], info["band"] = collector_levels[0][1], band
        info["steps"] = (SIDE, STEP)
        info["collector_contacts"] = slot_contacts(max(c.width() for c in shapes_of(device, "Cont")
                                                       if c.bottom > emitter.top))
        return cell, info
    return wrap(("hbt_half",), body)


def hbt_replica(nx):
    """Small npn with its emitter and collector strapped for the leg current;
    stubs leave on Metal4 to the left (emitter), middle (collector), right (base)."""
    def body():
        device = pcell("npn13G2", Nx=nx)
        cell = layout.create_cell(f"npn13G2_{nx}_replica")
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        bars = sorted(shapes_of(device, "Metal1", 2), key=lambda b: b.bottom)
        base, collector = bars[0], bars[-1]
        emitter = sorted(shapes_of(device, "Metal2"), key=lambda b: b.left)[0]
        clear = snap(LINE_SPACE + 0.035)
        info = {}
        emitter_area = (emitter.left, emitter.bottom, emitter.right, emitter.top)
        info["e"] = tower(cell, "Metal2", "Metal4", emitter_area)
        collector_area = (collector.left, snap(emitter.top + clear), collector.right, snap(emitter.top + clear + STRAP))
        box(cell, "Metal1", collector.left, collector.bottom, collector.right, collector_area[3])
        info["c"] = {"Via1": array(cell, "Metal1", (collector.left, collector.bottom, collector.right,
                                                    collector_area[3]), collector_area)}
        info["c"].update(tower(cell, "Metal2", "Metal4", collector_area))

        # emitter leaves left, collector up from its middle, base right
        wide = 1.0
        ex = snap(emitter.left - 0.6 - wide / 2)
        box(cell, "Metal4", ex - wide / 2, emitter.bottom, emitter.left, emitter.top)
        cx = snap((collector.left + collector.right) / 2)
        bx = snap(base.right + 0.6)
        box(cell, "Metal1", base.right - 0.3, base.bottom, bx + PAD_LONG / 2, base.top)
        by = snap((base.bottom + base.top) / 2)
        box(cell, "Metal1", bx - PAD_LONG / 2, by - PAD / 2, bx + PAD_LONG / 2, by + PAD / 2)
        drop(cell, bx, by, "Metal1", "Metal4")
        info["ends"] = {"e": (ex, emitter.top, wide), "c": (cx, collector_area[3], wide), "b": (bx, by, WIRE)}
        info["collector_contacts"] = slot_contacts(max(c.width() for c in shapes_of(device, "Cont")
                                                       if c.bottom > emitter.top))
        return cell, info
    return wrap(("hbt_replica", nx), body)


TIE_GAP = 0.3         # tie Activ to the source strap's Metal2 edge
TIE_WIDTH = 1.0       # a tie strip across, one contact row


def strapped_mos(w, l, ng, drain_top=False, source_top=False, tie=False):
    """hv NMOS of mos() with both straps widened and arrayed up to Metal4, and on
    to TopMetal1 away from the fingers where asked. With tie, a substrate tie
    strip runs the length of the source strap on its far side, its Metal1
    arrayed up into the strap's Metal2: a row of fingers longer than twice the
    20 um of the kit's latch-up rule LU.b has no part within reach of ties at
    its two ends."""
    def body():
        inner, ends = mos(NMOS, w, l, ng)
        device = pcell(NMOS, w=w, l=l, ng=ng)
        stripes = sorted(shapes_of(device, "Metal1"), key=lambda b: b.left)
        cell = layout.create_cell(f"{NMOS}_{w}_{l}_{ng}_strapped".replace(".", "p"))
        cell.insert(pya.DCellInstArray(inner.cell_index(), pya.DTrans()))
        finger = stripes[0].top
        info = {"stripes": len(stripes), "stripe_width": stripes[0].width(), "finger": finger,
                "contacts": len([c for c in shapes_of(device, "Cont") if stripes[1].contains(c.center())])}
        for role, picked, y, away, up in (("d", stripes[1::2], ends["d"][1], 1, drain_top),
                                          ("s", stripes[0::2], ends["s"][1], -1, source_top)):
            xs = [snap(stripe.center().x) for stripe in picked]
            area = (xs[0] - PAD / 2, snap(y - STRAP / 2), xs[-1] + PAD / 2, snap(y + STRAP / 2))
            counts = tower(cell, "Metal2", "Metal4", area)
            if up:
                reach = (area[0], area[1], area[2], snap(area[3] + 2.6)) if away > 0 else \
                        (area[0], snap(area[1] - 2.6), area[2], area[3])
                counts["Via4"] = array(cell, "Metal4", area, reach)
                top = (reach[0], snap(area[3] + 0.2), reach[2], snap(reach[3] + 0.4)) if away > 0 else \
                      (reach[0], snap(reach[1] - 0.4), reach[2], snap(area[1] - 0.2))
                counts["TopVia1"] = array(cell, "Metal5", reach, top)
                info[role + "_top"], info[role + "_reach"] = top, reach
            info[role] = counts
            info[role + "_area"] = area
            info[role + "_count"] = len(picked)
        if tie:
            left, bottom, right = info["s_area"][0], info["s_area"][1], info["s_area"][2]
            strip = pcell("ptap1", w=f"{snap(right - left)}u", l=f"{TIE_WIDTH}u")
            low = snap(bottom - TIE_GAP - TIE_WIDTH)
            cell.insert(pya.DCellInstArray(strip.cell_index(), pya.DTrans(left, low)))
            metal = (snap(left + 0.2), snap(low + 0.2), snap(right - 0.2), snap(low + TIE_WIDTH - 0.2))
            array(cell, "Metal1", metal, (metal[0], metal[1], metal[2], snap(bottom + 0.5)))
        info["g"] = ends["g"]
        return cell, info
    return wrap(("strapped_mos", w, l, ng, drain_top, source_top, tie), body)


def cmim(w, l):
    """Bare MIM PCell; plates are reached by the caller."""
    def body():
        device = pcell("cmim", w=w, l=l)
        bottom = shapes_of(device, "Metal5")[0]
        plate = shapes_of(device, "TopMetal1")[0]
        return device, {"bottom": (bottom.left, bottom.bottom, bottom.right, bottom.top),
                        "plate": (plate.left, plate.bottom, plate.right, plate.top)}
    return wrap(("cmim", w, l), body)


def end_tower(cell, bar, outward, net, terminal, current, grow=0.5):
    """A resistor head's Metal1 bar widened outward and strapped up to Metal5."""
    x1, y1, x2, y2 = bar
    if outward == "left":
        grown = (snap(x1 - grow), y1, x2, y2)
    elif outward == "right":
        grown = (x1, y1, snap(x2 + grow), y2)
    elif outward == "down":
        grown = (x1, snap(y1 - grow), x2, y2)
    else:
        grown = (x1, y1, x2, snap(y2 + grow))
    counts = {"Via1": array(cell, "Metal1", grown)}
    counts.update(tower(cell, "Metal2", "Metal5", grown))
    for cut, count in counts.items():
        carry(net, terminal, cut, count, current)
    return grown, counts


def npn_leg(nx):
    """npn of a reference leg in the row above, emitter and collector strapped
    for the leg current; stubs leave downward, emitter left, collector right,
    base further right."""
    def body():
        device = pcell("npn13G2", Nx=nx)
        cell = layout.create_cell(f"npn13G2_{nx}_leg")
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        bars = sorted(shapes_of(device, "Metal1", 2), key=lambda b: b.bottom)
        base, collector = bars[0], bars[-1]
        emitter = sorted(shapes_of(device, "Metal2"), key=lambda b: b.left)[0]
        clear = snap(LINE_SPACE + 0.035)
        low = device.dbbox().bottom
        wide = LEG_WIDE
        emitter_area = (emitter.left, emitter.bottom, emitter.right, emitter.top)
        counts = {"e": tower(cell, "Metal2", "Metal4", emitter_area)}
        collector_area = (collector.left, snap(emitter.top + clear), collector.right, snap(emitter.top + clear + STRAP))
        box(cell, "Metal1", collector.left, collector.bottom, collector.right, collector_area[3])
        counts["c"] = {"Via1": array(cell, "Metal1", (collector.left, collector.bottom, collector.right,
                                                       collector_area[3]), collector_area)}
        counts["c"].update(tower(cell, "Metal2", "Metal4", collector_area))
        ex = snap(emitter.left - 0.6 - wide / 2)
        box(cell, "Metal4", ex - wide / 2, low, emitter.left, emitter.top)
        cx = snap(collector.right + 0.6 + wide / 2)
        box(cell, "Metal4", collector.right, collector_area[1], cx + wide / 2, collector_area[3])
        box(cell, "Metal4", cx - wide / 2, low, cx + wide / 2, collector_area[3])
        bx = snap(cx + wide / 2 + 0.6 + PAD_LONG / 2)
        by = snap((base.bottom + base.top) / 2)
        box(cell, "Metal1", base.right - 0.3, base.bottom, bx + PAD_LONG / 2, base.top)
        box(cell, "Metal1", bx - PAD_LONG / 2, by - PAD / 2, bx + PAD_LONG / 2, by + PAD / 2)
        drop(cell, bx, by, "Metal1", "Metal4")
        box(cell, "Metal4", bx - WIRE / 2, low, bx + WIRE / 2, by)
        LEG_COUNTS[nx] = counts
        return cell, {"c": (cx, low, "Metal4"), "e": (ex, low, "Metal4"), "b": (bx, low, "Metal4")}
    return wrap(("npn_leg", nx), body)

# ------------------------------------------------------------------------------
# Floorplan of the cluster
# ------------------------------------------------------------------------------

# The cluster's top edge is y = 0, where its Metal4 stubs leave for the
# channel. A GND bus on TopMetal1 runs under that edge; the HBT rows hang
# below it with the RF capacitors under them, and every RF net leaves on
# TopMetal1 straps through the bottom edge, where its pin is.
BUS = (-5.0, -0.5)
ROW_Y = -16.0
BAND_LOW = 8.0        # B1 and XC3 reach this far below the HBT rows
CLUSTER = {"labels": [], "pins": [], "gnd": None, "vcc": None}
STAGE1_NETS = ["VB1", "B1R", "E1R", "ENA", "ENB", "ENCG", "E1H", "VB2", "TAP1", "X", "VCC", "GND"]
TERMINAL = {"top": "PLUS", "bot": "MINUS", "a": "1", "b": "2"}


def stage_one():
    def body():
        cell = layout.create_cell("stage_one")
        ends, oxide = {}, []

        def stub(net, x, y, width=WIRE):
            box(cell, "Metal4", x - width / 2, y, x + width / 2, 0.0)
            ends.setdefault(net, []).append((snap(x), 0.0, "Metal4"))

        def place(child, x, y, mirror=None, name=None):
            trans = pya.DTrans(mirror, pya.DVector(x, y)) if mirror else pya.DTrans(x, y)
            placed = cell.insert(pya.DCellInstArray(child.cell_index(), trans))
            if name:
                placed.set_property(NAME_PROPERTY, name)
            return trans

        def pin(net, area):
            area = tuple(snap(value) for value in area)
            box(cell, "TopMetal1", *area)
            CLUSTER["pins"].append((net, "TopMetal1", area))

        def label(net, layer, x, y):
            CLUSTER["labels"].append((net, layer, x, y))

        def carries(net, terminal, counts, current):
            for cut, count in counts.items():
                carry(net, terminal, cut, count, current)

        # ==== bias capacitors of VB2 ====
        x = 0.0
        for name, low in (("XCVB2L", "GND"), ("XCVB2H", "VCC")):
            child, points = cap("12.9u", "12.9u")
            frame = child.dbbox()
            trans = place(child, snap(x - frame.left), snap(-7.0 - frame.top))
            for role, net in (("top", "VB2"), ("bot", low)):
                point = trans * pya.DPoint(*points[role][:2])
                stub(net, point.x, point.y)
            x = frame.transformed(trans).right + GAP

        # ==== footer, its replica, E1B switch and bypass ====
        footer, foot = strapped_mos("600u", "0.45u", 60, drain_top=True, source_top=True, tie=True)
        replica, copy = strapped_mos("75u", "0.45u", 8, source_top=True)
        switch, switch_ends = mos(NMOS, "4u", "0.45u")
        tap_cell, tap_ends = tap("ptap1")
        mirror = pya.DTrans.M0

        # Both footers stand mirrored, sources up against the GND bus.
        dy = snap(BUS[0] + 4.0 + foot["s_top"][1])
        x_copy = snap(x + 11.0)
        x_foot = snap(x_copy + 10.5)
        t_copy = place(replica, x_copy, dy, mirror, name="XMFOOTR")
        t_foot = place(footer, x_foot, dy, mirror, name="XMFOOT")
        place(tap_cell, snap(x_copy - 4.2), snap(dy - 2.0))
        drop(cell, x_copy - 3.7, dy - 1.5, "Metal2", "Metal4")
        stub("GND", x_copy - 3.7, dy - 1.5)
        for trans, info in ((t_copy, copy), (t_foot, foot)):
            gate = trans * pya.DPoint(*info["g"])
            drop(cell, gate.x, gate.y, "Metal2", "Metal4")
            stub("ENA", gate.x, gate.y)
            source = placed_box(trans, info["s_top"])
            box(cell, "TopMetal1", source[0], source[1], source[2], BUS[1])

        # replica drain, out to the right and up between the footers
        drain = placed_box(t_copy, copy["d_area"])
        e1r_x = snap(drain[2] + 1.6)
        box(cell, "Metal4", drain[2] - 0.5, drain[1], e1r_x + 0.5, drain[3])
        stub("E1R", e1r_x, drain[1], 1.0)
        carries("E1R", "XMFOOTR d", copy["d"], LEG)
        carries("GND", "XMFOOTR s", {cut: n for cut, n in copy["s"].items()}, LEG)
        carry("E1R", "XMFOOTR d", "Metal4", 1.0, LEG)
        for name, info, current in (("XMFOOTR", copy, LEG), ("XMFOOT", foot, PATH)):
            share = current / (info["stripes"] // 2)
            carry("GND" if name == "XMFOOT" else "E1R", f"{name} d", "Metal1", info["stripe_width"], share)
            carry("GND" if name == "XMFOOT" else "E1R", f"{name} d", "Via1", 1, share)
            carry("GND" if name == "XMFOOT" else "E1R", f"{name} d", "Cont", info["contacts"], share)
        carries("E1B", "XMFOOT d", foot["d"], PATH)
        carries("GND", "XMFOOT s", foot["s"], PATH)

        # E1B switch, drain on the footer's drain strap
        foot_drain = placed_box(t_foot, foot["d_area"])
        drain_y = snap((foot_drain[1] + foot_drain[3]) / 2)
        x_switch = snap(foot_drain[2] + 3.0)
        t_switch = place(switch, x_switch, snap(drain_y - switch_ends["d"][1]), name="XMEX")
        near = t_switch * pya.DPoint(*switch_ends["d"])
        box(cell, "Metal2", foot_drain[2] - 0.5, drain_y - PAD / 2, near.x + PAD / 2, drain_y + PAD / 2)
        for role, net in (("g", "ENB"), ("s", "E1H")):
            point = t_switch * pya.DPoint(*switch_ends[role])
            drop(cell, point.x, point.y, "Metal2", "Metal4")
            stub(net, point.x, point.y)
        frame = switch.dbbox().transformed(t_switch)
        place(tap_cell, snap(frame.right + 1.0), snap(frame.bottom))
        drop(cell, frame.right + 1.5, frame.bottom + 0.5, "Metal2", "Metal4")
        stub("GND", frame.right + 1.5, frame.bottom + 0.5)
        group = replica.dbbox().transformed(t_copy) + footer.dbbox().transformed(t_foot) + frame
        oxide = [group + pya.DBox(x_copy - 4.2, frame.bottom, frame.right + 2.0, frame.top)]

        # E1B bypass under the footer, its top plate on the footer's drain
        plate_cell, plate = cmim("51.6u", "51.6u")
        drain_top = placed_box(t_foot, foot["d_top"])
        drain_m5 = min(placed_box(t_foot, foot["d_reach"])[1], drain_top[1])
        t_ce1 = place(plate_cell, snap(x_foot - 1.0 - plate["bottom"][0]),
                      snap(drain_m5 - 3.0 - plate["bottom"][3]), name="XCE1")
        ce1_bottom = placed_box(t_ce1, plate["bottom"])
        ce1_plate = placed_box(t_ce1, plate["plate"])
        box(cell, "TopMetal1", drain_top[0], ce1_plate[3] - 2.0, drain_top[2], drain_top[3])

        # its GND tab on the left, strapped up to the bus
        tab = (snap(ce1_bottom[0] - 4.6), snap(ce1_bottom[1] + 2.0), ce1_bottom[2], snap(ce1_bottom[1] + 12.0))
        gnd_strap = (tab[0], tab[1], snap(ce1_plate[0] - TOP_SPACE - 0.05), BUS[1])
        box(cell, "Metal5", *tab)
        count = array(cell, "Metal5", (tab[0], tab[1], gnd_strap[2], tab[3]), (gnd_strap[0], gnd_strap[1], gnd_strap[2], tab[3]))
        box(cell, "TopMetal1", *gnd_strap)
        carry("GND", "XCE1 MINUS", "TopVia1", count, 0.0)

        # ==== base feeds of Q1 ====
        x = snap(frame.right + 4.0)
        feed, feed_ends = resistor("rppd", "1u", "61u", 2)
        frame = feed.dbbox()
        t_feed = place(feed, snap(x - frame.left), snap(-1.5 - frame.top))
        for role, net in (("a", "B1R"), ("b", "VB1")):
            point = t_feed * pya.DPoint(*feed_ends[role])
            drop(cell, point.x, point.y, "Metal2", "Metal4")
            stub(net, point.x, point.y)
        x = frame.transformed(t_feed).right + GAP

        base_feed, base_ends = resistor("rppd", "1u", "15.2u")
        frame = base_feed.dbbox()
        low_end = pya.DPoint(*base_ends["b"]).y
        t_rb1 = place(base_feed, snap(x - frame.left), snap(ROW_Y - 6.0 + low_end), mirror, name="XRB1")
        rb1_b = t_rb1 * pya.DPoint(*base_ends["b"])
        rb1_a = t_rb1 * pya.DPoint(*base_ends["a"])
        drop(cell, rb1_a.x, rb1_a.y, "Metal2", "Metal4")
        stub("VB1", rb1_a.x, rb1_a.y)
        drop(cell, rb1_b.x, rb1_b.y, "Metal2", "Metal5")
        x_q = snap(frame.transformed(t_rb1).right + 2.6)

        # ==== Q1, its replica between mirrored halves, and the input capacitor ====
        # the replica's two devices side by side, their pair centred between the halves
        half, q = hbt_half()
        small, r = hbt_replica(1)
        frame, small_frame = half.dbbox(), small.dbbox()
        t_a = place(half, snap(x_q + 3.0 - frame.left), ROW_Y, name="XQ1A")
        x_r = snap(frame.transformed(t_a).right + GAP - small_frame.left)
        x_r2 = snap(x_r + small_frame.width() + GAP)
        t_rs = [place(small, x, ROW_Y, name=name) for x, name in ((x_r, "XQ1RA"), (x_r2, "XQ1RB"))]
        centre = snap((x_r + small_frame.left + x_r2 + small_frame.right) / 2)
        t_b = pya.DTrans(pya.DTrans.M90, pya.DVector(snap(2 * centre - t_a.disp.x), ROW_Y))
        cell.insert(pya.DCellInstArray(half.cell_index(), t_b)).set_property(NAME_PROPERTY, "XQ1B")

        for t_r, name in zip(t_rs, ("XQ1RA", "XQ1RB")):
            for net, key, role in (("E1R", "e", "e"), ("VB1", "c", "c"), ("B1R", "b", "b")):
                px, py, width = r["ends"][role]
                point = t_r * pya.DPoint(px, py)
                stub(net, point.x, point.y, width)
            carries("VB1", f"{name} c", r["c"], LEG / 2)
            carries("E1R", f"{name} e", r["e"], LEG / 2)
            carry("VB1", f"{name} c", "Cont", r["collector_contacts"] * 2, LEG / 2)

        q1 = {}
        for name, trans in (("XQ1A", t_a), ("XQ1B", t_b)):
            q1[name] = {key: placed_box(trans, q[key]) for key in ("base_area", "emitter_area", "emitter_top",
                                                                   "collector_area", "band")}
        span = lambda name, key: q1[name][key]
        left, right = span("XQ1A", "base_area")[0], span("XQ1B", "base_area")[2]

        # B1 joins the halves at their inner ends only, clear of the emitter drops
        b1_band = (snap(span("XQ1A", "base_area")[2] - INNER), ROW_Y - BAND_LOW,
                   snap(span("XQ1B", "base_area")[0] + INNER), span("XQ1A", "base_area")[3])
        box(cell, "Metal5", *b1_band)
        box(cell, "Metal5", rb1_b.x - PAD_LONG / 2, rb1_b.y - 0.4, left + 0.5, rb1_b.y + 0.4)
        box(cell, "Metal5", left, span("XQ1A", "base_area")[1], left + 1.0, rb1_b.y + 0.4)
        label("B1", "Metal5", snap(centre), snap(ROW_Y - BAND_LOW + 1.0))
        c1_cell, c1 = cmim("16u", "16u")
        t_c1 = place(c1_cell, snap(centre - (c1["bottom"][0] + c1["bottom"][2]) / 2),
                     snap(ROW_Y - BAND_LOW + 4.0 - c1["bottom"][3]), name="XC1")
        c1_bottom, c1_plate = placed_box(t_c1, c1["bottom"]), placed_box(t_c1, c1["plate"])

        # E1, emitters down on TopMetal1 either side of the capacitor, joined below it
        join = (span("XQ1A", "emitter_top")[0], snap(c1_bottom[1] - PLATE_SPACE - 2.0),
                span("XQ1B", "emitter_top")[2], snap(c1_bottom[1] - PLATE_SPACE))
        box(cell, "Metal5", *join)
        e1_a = (span("XQ1A", "emitter_top")[0], join[1], span("XQ1A", "emitter_top")[0] + DROP, span("XQ1A", "emitter_top")[3])
        e1_b = (span("XQ1B", "emitter_top")[2] - DROP, join[1], span("XQ1B", "emitter_top")[2], span("XQ1B", "emitter_top")[3])
        box(cell, "TopMetal1", *e1_b)
        join_cuts = {}
        for name, strap in (("XQ1A", e1_a), ("XQ1B", e1_b)):
            join_cuts[name] = array(cell, "Metal5", (strap[0], join[1], strap[2], join[3]), (strap[0], join[1], strap[2], join[3]))

        # clamp under the E1 join, its drain up into the B1 band
        clamp, hold = strapped_mos("200u", "0.45u", 40, tie=True)
        clamp_drain = hold["d_area"]
        link_right = snap(c1_bottom[2] + 0.6 + 1.0 + 1.2)
        t_clamp = place(clamp, snap(link_right - clamp_drain[2]), snap(join[1] - 1.2 - clamp_drain[3]), name="XMCLAMP")
        clamp_drain = placed_box(t_clamp, clamp_drain)
        link = (snap(clamp_drain[2] - 1.0), clamp_drain[1], clamp_drain[2], snap(ROW_Y - BAND_LOW + 3.0))
        box(cell, "Metal4", *link)
        count = array(cell, "Metal4", (link[0], snap(ROW_Y - BAND_LOW + 0.6), link[2], link[3]))
        carry("B1", "XMCLAMP d", "Via4", count, INPUT)
        carries("B1", "XMCLAMP d", hold["d"], INPUT)
        gate = t_clamp * pya.DPoint(*hold["g"])
        enc_x = snap(x_q + 1.0)
        drop(cell, gate.x, gate.y, "Metal2", "Metal3")
        box(cell, "Metal3", enc_x - PAD_LONG / 2, gate.y - PAD / 2, gate.x, gate.y + PAD / 2)
        drop(cell, enc_x, gate.y, "Metal3", "Metal4")
        stub("ENCG", enc_x, gate.y)
        clamp_source = placed_box(t_clamp, hold["s_area"])
        ground_x = snap(x_q + 0.1)
        source_y = snap((clamp_source[1] + clamp_source[3]) / 2)
        box(cell, "Metal2", ground_x - PAD / 2, source_y - PAD / 2, clamp_source[0] + 0.5, source_y + PAD / 2)
        # a tie at the GND stub as well as the strip: without it the
        # headroom transient at tt, -40 C, 2.375 V stops on ngspice's timestep
        place(tap_cell, snap(ground_x - 0.5), snap(source_y - 0.5))
        drop(cell, ground_x, source_y, "Metal2", "Metal4")
        stub("GND", ground_x, source_y)
        oxide.append(clamp.dbbox().transformed(t_clamp) + pya.DBox(ground_x - 0.6, source_y - 0.6, ground_x + 0.6, source_y + 0.6))

        # ==== reuse capacitor C3 and Q2's base feed ====
        c3_cell, c3 = cmim("14.1u", "14.1u")
        x_c3 = snap(half.dbbox().transformed(t_b).right + 2.0)
        t_c3 = place(c3_cell, snap(x_c3 - c3["bottom"][0]), snap(ROW_Y - BAND_LOW - c3["bottom"][1]), name="XC3")
        c3_bottom, c3_plate = placed_box(t_c3, c3["bottom"]), placed_box(t_c3, c3["plate"])
        c1_band = (span("XQ1A", "band")[0], span("XQ1A", "band")[1], c3_plate[0] + 2.0, span("XQ1A", "band")[3])
        box(cell, "TopMetal1", *c1_band)

        feed2, feed2_ends = resistor("rppd", "1u", "7.6u")
        frame = feed2.dbbox()
        low_end = pya.DPoint(*feed2_ends["b"]).y
        t_rb2 = place(feed2, snap(c3_bottom[2] + 1.5 - frame.left), snap(ROW_Y - 4.5 + low_end), mirror, name="XRB2")
        rb2_b, rb2_a = t_rb2 * pya.DPoint(*feed2_ends["b"]), t_rb2 * pya.DPoint(*feed2_ends["a"])
        drop(cell, rb2_a.x, rb2_a.y, "Metal2", "Metal4")
        stub("VB2", rb2_a.x, rb2_a.y)
        drop(cell, rb2_b.x, rb2_b.y, "Metal2", "Metal5")

        # ==== Q2, the VB2 diode between mirrored halves, and the X bypass ====
        x_q2 = snap(c3_plate[2] + 8.5)
        diode, diode_ends = npn(1)
        diode_frame = diode.dbbox()
        t_a2 = place(half, snap(x_q2 - half.dbbox().left), ROW_Y, name="XQ2A")
        x_d = snap(half.dbbox().transformed(t_a2).right + GAP - diode_frame.left)
        t_d = place(diode, x_d, ROW_Y, name="XQD2")
        centre2 = snap(x_d + (diode_frame.left + diode_frame.right) / 2)
        t_b2 = pya.DTrans(pya.DTrans.M90, pya.DVector(snap(2 * centre2 - t_a2.disp.x), ROW_Y))
        cell.insert(pya.DCellInstArray(half.cell_index(), t_b2)).set_property(NAME_PROPERTY, "XQ2B")
        for role, net in (("c", "VB2"), ("b", "VB2"), ("e", "TAP1")):
            end = diode_ends[role]
            point = t_d * pya.DPoint(*end[:2])
            drop(cell, point.x, point.y, end[2] if len(end) > 2 else "Metal2", "Metal4")
            stub(net, point.x, point.y)
        q2 = {}
        for name, trans in (("XQ2A", t_a2), ("XQ2B", t_b2)):
            q2[name] = {key: placed_box(trans, q[key]) for key in ("base_area", "emitter_area", "emitter_top",
                                                                   "collector_area", "band")}
        # HBT halves, the PCell's own bars and contacts included. With Via1 all
        # along a bar, a stretch of it carries at most half a finger's current,
        # and the emitter's run to its exit shares out over its stacked straps.
        upper_share = NECK / (q["emitter_area"][3] - q["emitter_area"][1] + 3 * NECK)
        for name, (collector_net, base_net, emitter_net) in (("XQ1A", ("C1", "B1", "E1")), ("XQ1B", ("C1", "B1", "E1")),
                                                             ("XQ2A", ("S1OUT", "B2", "X")), ("XQ2B", ("S1OUT", "B2", "X"))):
            fingers = q["fingers"]
            for net, role in ((collector_net, "c"), (base_net, "b"), (emitter_net, "e")):
                current = design(net, 0.5)
                counts = q[{"c": "collector", "b": "base", "e": "emitter"}[role]]
                carries(net, f"{name} {role}", counts, current)
            current = design(collector_net, 0.5)
            carry(collector_net, f"{name} c", "Metal1", q["collector_bar"], current / fingers / 2)
            carry(collector_net, f"{name} c", "Cont", q["collector_contacts"], current / fingers)
            current = design(emitter_net, 0.5)
            carry(emitter_net, f"{name} e", "Via1", q["emitter_cuts"], current / fingers)
            carry(emitter_net, f"{name} e", "Metal2", q["emitter_area"][3] - q["emitter_area"][1], current * (1 - 3 * upper_share))
            carry(emitter_net, f"{name} e", "Metal3", NECK, current * upper_share)
            carry(base_net, f"{name} b", "Metal1", q["base_bar"], design(base_net, 0.5) / fingers / 2)

        b2_band = (c3_bottom[0], snap(ROW_Y - BAND_LOW), q2["XQ2B"]["base_area"][2], q2["XQ2A"]["base_area"][3])
        box(cell, "Metal5", *b2_band)

        # Q2B's base is reached under Q2A, so the band is doubled on Metal3 and
        # Metal4 past RB2's drop, clear of the base stacks' own arrays
        b2_lower = (snap(max(c3_bottom[2] + PLATE_SPACE, rb2_b.x + 0.8)), b2_band[1], b2_band[2],
                    snap(q2["XQ2A"]["base_area"][1] - 0.6))
        tower(cell, "Metal3", "Metal5", b2_lower)
        label("B2", "Metal5", snap(centre2), snap((b2_band[1] + b2_band[3]) / 2))

        c4_cell, c4 = cmim("51.6u", "51.6u")
        c4_top = snap(ROW_Y - BAND_LOW - PLATE_SPACE)
        t_c4l = place(c4_cell, snap(q2["XQ2A"]["emitter_top"][0] - 1.0 - c4["bottom"][0]), snap(c4_top - c4["bottom"][3]), name="XC4L")
        c4l_bottom, c4l_plate = placed_box(t_c4l, c4["bottom"]), placed_box(t_c4l, c4["plate"])
        t_c4h = place(c4_cell, snap(c4l_bottom[2] + 4.0 - c4["bottom"][0]), snap(c4_top - c4["bottom"][3]), name="XC4H")
        c4h_bottom, c4h_plate = placed_box(t_c4h, c4["bottom"]), placed_box(t_c4h, c4["plate"])
        for name, outer in (("XQ2A", 0), ("XQ2B", 2)):
            top = q2[name]["emitter_top"]
            x_out, reach_x = top[outer], top[outer] + (X_DROP if outer == 0 else -X_DROP)
            box(cell, "TopMetal1", min(x_out, reach_x), c4l_plate[3] - 2.0, max(x_out, reach_x), top[3])
        bridge = (c4l_plate[2] - 2.0, c4l_plate[1], c4h_plate[0] + 2.0, c4l_plate[3])
        box(cell, "TopMetal1", *bridge)

        # X to the channel for the TAP1 leg, from the bridge between the plates
        x_x = snap((c4l_bottom[2] + c4h_bottom[0]) / 2)
        pad_x = (snap(c4l_bottom[2] + PLATE_SPACE), snap(c4_top - 5.0), snap(c4h_bottom[0] - PLATE_SPACE), snap(c4_top - 2.0))
        array(cell, "Metal5", pad_x, pad_x)
        via(cell, "Metal4", x_x, snap(c4_top - 3.5), across=True)
        stub("X", x_x, snap(c4_top - 3.5))

        # GND tab of XC4L on its left, strapped up to the bus
        tab = (snap(c4l_bottom[0] - 5.0), snap(c4l_bottom[1] + 2.0), c4l_bottom[0] + 1.0, snap(c4_top - 2.0))
        strap = (tab[0], tab[1], snap(c4l_plate[0] - TOP_SPACE - 0.05), BUS[1])
        box(cell, "Metal5", *tab)
        array(cell, "Metal5", (tab[0], tab[1], strap[2], tab[3]), (strap[0], tab[1], strap[2], tab[3]))
        box(cell, "TopMetal1", *strap)

        # VCC of XC4H on Metal5 up its right side to the top edge
        vcc = (c4h_bottom[2] - 1.0, c4h_bottom[1] + 2.0, snap(c4h_bottom[2] + 4.0), 0.0)
        box(cell, "Metal5", *vcc)
        CLUSTER["vcc"] = (vcc[0], -1.0, vcc[2], 0.0)

        # ==== S1OUT, the L1 feed and its bypass ====
        s1_x = snap(vcc[2] + 2.0)
        s1_strap = (s1_x, None, snap(s1_x + 3.5), q2["XQ2A"]["band"][3])
        s1_band = (q2["XQ2A"]["band"][0], q2["XQ2A"]["band"][1], snap(s1_strap[2] + 4.5), q2["XQ2A"]["band"][3])
        box(cell, "TopMetal1", *s1_band)
        s1_top = snap(BUS[0] - TOP_SPACE - 0.1)
        box(cell, "TopMetal1", s1_band[0], s1_band[1], s1_strap[2], s1_top)
        vcc1_x = snap(s1_strap[2] + TOP_SPACE + 2.0)
        vcc1_strap = [vcc1_x, None, snap(vcc1_x + 4.0), snap(s1_band[1] - TOP_SPACE - 0.1)]

        # XRF1 turned so its heads stand upright, VCC1 left, VF1 right
        feed_cell = pcell("rppd", w="10u", l="2.9u", b=0, NumberOfSegments=1)
        heads = sorted(shapes_of(feed_cell, "Metal1"), key=lambda b: b.bottom)
        turn = pya.DTrans.R270
        turned = [h.transformed(turn) for h in heads]
        head_a = min(turned, key=lambda b: b.left)
        t_rf1 = place(feed_cell, snap(vcc1_strap[2] + 1.5 - head_a.left), snap(ROW_Y + 2.2), pya.DTrans.R270, name="XRF1")
        rf1_heads = sorted([placed_box(t_rf1, (h.left, h.bottom, h.right, h.top)) for h in heads], key=lambda b: b[0])
        grown, counts = end_tower(cell, rf1_heads[0], "left", "VCC1", "XRF1 1", design("VCC1"))
        reach = (vcc1_strap[0], grown[1], grown[2], grown[3])
        box(cell, "Metal5", *reach)
        tv = array(cell, "Metal5", reach, (vcc1_strap[0], grown[1], vcc1_strap[2], vcc1_strap[3]))
        carry("VCC1", "XRF1 1", "TopVia1", tv, design("VCC1"))
        feed_slot = slot_contacts(max(c.width() for c in shapes_of(feed_cell, "Cont")))
        carry("VCC1", "XRF1 1", "Cont", feed_slot, design("VCC1"))
        rf1_counts_a = dict(counts, TopVia1=tv)

        cf1_cell, cf1 = cmim("51.6u", "51.6u")
        t_cf1 = place(cf1_cell, snap(vcc1_strap[2] + 4.0 + 0.72 - cf1["bottom"][0] + 5.0), snap(c4_top - cf1["bottom"][3]), name="XCF1")
        cf1_bottom, cf1_plate = placed_box(t_cf1, cf1["bottom"]), placed_box(t_cf1, cf1["plate"])
        grown, counts = end_tower(cell, rf1_heads[1], "right", "VF1", "XRF1 2", design("VF1"))
        vf1_box = (snap(max(grown[2] + 1.5, cf1_plate[0])), cf1_plate[3] - 2.0, snap(max(grown[2] + 1.5, cf1_plate[0]) + 6.0),
                   snap(s1_band[3]))
        reach = (grown[0], grown[1], vf1_box[2], grown[3])
        box(cell, "Metal5", *reach)
        tv = array(cell, "Metal5", reach, (vf1_box[0], grown[1], vf1_box[2], grown[3]))
        box(cell, "TopMetal1", *vf1_box)
        carry("VF1", "XRF1 2", "TopVia1", tv, design("VF1"))
        carry("VF1", "XRF1 2", "Cont", feed_slot, design("VF1"))
        rf1_counts_b = dict(counts, TopVia1=tv)

        # XRL1 over XRF1, S1OUT left, VF1 right
        load_cell = pcell("rppd", w="4u", l="3u", b=0, NumberOfSegments=1)
        load_heads = sorted(shapes_of(load_cell, "Metal1"), key=lambda b: b.bottom)
        t_rl1 = place(load_cell, snap(s1_strap[2] + 1.0 + 3.43), snap(s1_band[1] + 0.5), pya.DTrans.R90, name="XRL1")
        rl1_heads = sorted([placed_box(t_rl1, (h.left, h.bottom, h.right, h.top)) for h in load_heads], key=lambda b: b[0])
        # XRL1 and XRLX stand across L1 and Lx and take the part of the swing
        # that their inductor's 35 to 38 ohm at 28 GHz leaves them.
        load_current = design("S1OUT", 0.2)
        grown_b, counts_b = end_tower(cell, rl1_heads[0], "left", "S1OUT", "XRL1 2", load_current, HEAD_GROW)
        reach = (s1_strap[0], grown_b[1], grown_b[2], grown_b[3])
        box(cell, "Metal5", *reach)
        tv = array(cell, "Metal5", reach, (s1_strap[0], grown_b[1], s1_band[2], grown_b[3]))
        carry("S1OUT", "XRL1 2", "TopVia1", tv, load_current)
        rl1_counts_b = dict(counts_b, TopVia1=tv)
        grown_a, counts_a = end_tower(cell, rl1_heads[1], "right", "VF1", "XRL1 1", load_current, HEAD_GROW)
        reach = (grown_a[0], grown_a[1], vf1_box[2], grown_a[3])
        box(cell, "Metal5", *reach)
        tv = array(cell, "Metal5", reach, (vf1_box[0], grown_a[1], vf1_box[2], grown_a[3]))
        carry("VF1", "XRL1 1", "TopVia1", tv, load_current)
        rl1_counts_a = dict(counts_a, TopVia1=tv)
        for end in ("XRL1 1", "XRL1 2"):
            carry("VF1" if end.endswith("1") else "S1OUT", end, "Cont",
                  slot_contacts(max(c.width() for c in shapes_of(load_cell, "Cont"))), load_current)

        # GND tab of XCF1 on its right, strapped up to the bus
        tab = (cf1_bottom[2] - 1.0, snap(cf1_bottom[1] + 2.0), snap(cf1_bottom[2] + 5.0), snap(c4_top - 2.0))
        strap = (snap(cf1_plate[2] + TOP_SPACE + 0.05), tab[1], tab[2], BUS[1])
        box(cell, "Metal5", *tab)
        array(cell, "Metal5", (strap[0], tab[1], tab[2], tab[3]), (strap[0], tab[1], strap[2], tab[3]))
        box(cell, "TopMetal1", *strap)

        # The last GND stub stands at the cluster's right end, so the joint of
        # the split GND tracks past it crosses no other stub.
        ground = (strap[0], snap(BUS[0] - 6.0), strap[2], snap(BUS[0] - 1.0))
        array(cell, "Metal5", ground)
        gx = snap((strap[0] + strap[2]) / 2)
        array(cell, "Metal4", (gx - 0.5, ground[1], gx + 0.5, ground[3]))
        stub("GND", gx, ground[1])

        # ==== Lx shunt under XC4L, C1 on the left, X on the right ====
        shunt = pcell("rsil", w="4u", l="75u")
        shunt_heads = sorted(shapes_of(shunt, "Metal1"), key=lambda b: b.bottom)
        c1_x = snap(c3_plate[0] + 2.5)
        lowest = min(c4l_bottom[1], c1_bottom[1])
        t_lx = place(shunt, snap(c1_x - 0.5 + 75.33), snap(c4l_bottom[1] - 5.0), pya.DTrans.R90, name="XRLX")
        lx_heads = sorted([placed_box(t_lx, (h.left, h.bottom, h.right, h.top)) for h in shunt_heads], key=lambda b: b[0])
        lx = {}
        for head, side, net, end, strap_x in ((lx_heads[0], "left", "C1", "XRLX 2", c1_x), (lx_heads[1], "right", "X", "XRLX 1", x_x)):
            grown, counts = end_tower(cell, head, side, net, end, design(net, 0.3), HEAD_GROW)
            reach = (min(grown[0], strap_x - 2.0), grown[1], max(grown[2], strap_x + 2.0), grown[3])
            box(cell, "Metal5", *reach)
            counts["TopVia1"] = array(cell, "Metal5", reach, (strap_x - 2.0, grown[1] - 0.5, strap_x + 2.0, grown[3] + 0.5))
            carry(net, end, "TopVia1", counts["TopVia1"], design(net, 0.3))
            carry(net, end, "Cont", slot_contacts(max(c.width() for c in shapes_of(shunt, "Cont"))), design(net, 0.3))
            lx[net] = counts
        bottom = snap(min(ce1_bottom[1], shunt.dbbox().transformed(t_lx).bottom, join[1],
                          clamp.dbbox().transformed(t_clamp).bottom) - 2.0)

        # ==== pins on the bottom edge ====
        pin("E1B", (snap(ce1_plate[2] - 8.0), bottom, ce1_plate[2], ce1_plate[1] + 2.0))
        pin("E1", (e1_a[0], bottom, e1_a[2], e1_a[3]))
        pin("E1", (e1_b[0], bottom, e1_b[2], join[3]))
        pin("RFIN", (snap(centre - DROP / 2), bottom, snap(centre + DROP / 2), c1_plate[1] + 2.0))
        pin("C1", (c1_x - 2.5, bottom, c1_x + 2.5, c3_plate[1] + 2.0))
        pin("X", (x_x - 2.0, bottom, x_x + 2.0, c4l_plate[1] + 2.0))
        pin("S1OUT", (s1_strap[0], bottom, s1_strap[2], s1_strap[3]))
        pin("VCC1", (vcc1_strap[0], bottom, vcc1_strap[2], vcc1_strap[3]))
        pin("VF1", (vf1_box[0], bottom, vf1_box[2], cf1_plate[1] + 2.0))

        # GND bus along the top edge
        right = max(cell.dbbox().right, strap[2])
        box(cell, "TopMetal1", 0.0, BUS[0], right, BUS[1])
        CLUSTER["gnd"] = (0.0, BUS[0], right, BUS[1])

        # thick oxide over each run of hv NMOS
        for found in oxide:
            box(cell, "ThickGateOx", found.left - 0.4, found.bottom - 0.4, found.right + 0.4, found.top + 0.4)

        CLUSTER["geometry"] = dict(q=q, r=r, foot=foot, copy=copy, q1=q1, q2=q2, join=join, join_cuts=join_cuts,
                                   e1_a=e1_a, e1_b=e1_b, c1_plate=c1_plate, c1_bottom=c1_bottom, b1_band=b1_band,
                                   b2_band=b2_band, b2_lower=b2_lower, c3_plate=c3_plate, c3_bottom=c3_bottom, c1_band=c1_band,
                                   s1_band=s1_band, s1_top=s1_top, s1_strap=s1_strap, c4l_plate=c4l_plate, c4h_plate=c4h_plate,
                                   bridge=bridge, bottom=bottom, lx=lx, rf1=(rf1_counts_a, rf1_counts_b),
                                   rl1=(rl1_counts_a, rl1_counts_b), ce1_plate=ce1_plate, drain_top=drain_top,
                                   vcc1_strap=vcc1_strap, vf1_box=vf1_box, x_x=x_x, c1_x=c1_x, cf1_plate=cf1_plate)
        return cell, ends
    return wrap(("stage_one",), body)

# ==============================================================================
# Netlist as drawn
# ==============================================================================

# name: (builder, {terminal: net}). Dummies carry a D prefix and have every
# terminal on one net, so LVS drops them.
DEVICE = {
    # stage one, one cluster with its own straps
    "STAGE1":   (stage_one, {net: net for net in STAGE1_NETS}),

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
    "XRENC":    (lambda: resistor("rppd", "1u", "7.6u"), {"a": "ENC", "b": "ENCG"}),
    "XRENK":    (lambda: folded("rppd", "1u", "76u"),    {"a": "ENA", "b": "ENK"}),
    "XCENK":    (lambda: cap("8.2u", "8.2u"),            {"top": "ENK", "bot": "GND"}),

    # late enable
    "XMLATE":   (lambda: mos(PMOS, "10u", "1u"),         {"d": "NLATE", "g": "PDAC", "s": "VCC"}),
    "XMLATER":  (lambda: mos(NMOS, "4u", "0.45u"),       {"d": "NLATE", "g": "ENB", "s": "GND"}),
    "XCLATE":   (lambda: cap("8.2u", "8.2u"),            {"top": "NLATE", "bot": "GND"}),
    "XMINV5N":  (lambda: mos(NMOS, "4u", "0.45u"),       {"d": "ENLB", "g": "NLATE", "s": "GND"}),
    "XMINV5P":  (lambda: mos(PMOS, "8u", "0.45u"),       {"d": "ENLB", "g": "NLATE", "s": "VCC"}),
    "XMINV6N":  (lambda: mos(NMOS, "2u", "0.45u"),       {"d": "ENL", "g": "ENLB", "s": "GND"}),
    "XMINV6P":  (lambda: mos(PMOS, "4u", "0.45u"),       {"d": "ENL", "g": "ENLB", "s": "VCC"}),
    "XMTIE2":   (lambda: mos(PMOS, "12u", "0.45u"),      {"d": "VB2", "g": "ENS", "s": "X"}),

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
    "XQ3R":     (lambda: npn_leg(1),                     {"c": "VB3", "b": "B3R", "e": "GND"}),
    "XRB3R":    (lambda: folded("rppd", "1u", "76u"),    {"a": "B3R", "b": "VB3"}),
    "XCVB3":    (lambda: cap("25.8u", "25.8u"),          {"top": "VB3", "bot": "GND"}),
    "XMVB3CL":  (lambda: mos(NMOS, "10u", "0.45u"),      {"d": "VB3", "g": "ENB", "s": "GND"}),

    # upper-base generators
    "XMUP2":    (lambda: mos(PMOS, "20u", "1u", 2),      {"d": "NUP2", "g": "ENB", "s": "VCC"}),
    "XRUP2":    (lambda: folded("rppd", "1u", "38u"),    {"a": "VB2", "b": "NUP2"}),
    "XQS1":     (lambda: npn(1),                         {"c": "TAP1", "b": "TAP1", "e": "NE1"}),
    "XRS1":     (lambda: folded("rppd", "1u", "38u"),    {"a": "NS1", "b": "NE1"}),
    "XMSK1":    (lambda: mos(NMOS, "4u", "1u"),          {"d": "NS1", "g": "ENK", "s": "GND"}),
    "XMUP4":    (lambda: mos(PMOS, "20u", "1u", 2),      {"d": "NUP4", "g": "ENB", "s": "VCC"}),
    "XRUP4":    (lambda: folded("rppd", "1u", "38u"),    {"a": "VB4", "b": "NUP4"}),
    "XQD4":     (lambda: npn(1),                         {"c": "VB4", "b": "VB4", "e": "TAP2"}),
    "XQS2":     (lambda: npn(1),                         {"c": "TAP2", "b": "TAP2", "e": "NE2"}),
    "XRS2":     (lambda: folded("rppd", "1u", "38u"),    {"a": "NS2", "b": "NE2"}),
    "XMSK2":    (lambda: mos(NMOS, "4u", "1u"),          {"d": "NS2", "g": "ENK", "s": "GND"}),

    # receive tap dividers
    "XMTOP1":   (lambda: mos(PMOS, "40u", "1u", 4),      {"d": "TTOP1", "g": "ENLB", "s": "VCC"}),
    "XRTT1":    (lambda: folded("rppd", "1u", "28.8u", 3), {"a": "TAP1", "b": "TTOP1"}),
    "XRTB1":    (lambda: folded("rppd", "1u", "31.8u"),  {"a": "TBOT1", "b": "TAP1"}),
    "XMBOT1":   (lambda: mos(NMOS, "20u", "1u", 2),      {"d": "TBOT1", "g": "ENL", "s": "GND"}),
    "XMTOP2":   (lambda: mos(PMOS, "40u", "1u", 4),      {"d": "TTOP2", "g": "ENLB", "s": "VCC"}),
    "XRTT2":    (lambda: folded("rppd", "1u", "28.8u", 3), {"a": "TAP2", "b": "TTOP2"}),
    "XRTB2":    (lambda: folded("rppd", "1u", "31.8u"),  {"a": "TBOT2", "b": "TAP2"}),
    "XMBOT2":   (lambda: mos(NMOS, "20u", "1u", 2),      {"d": "TBOT2", "g": "ENL", "s": "GND"}),

    # hold divider
    "XRHT":     (lambda: folded("rhigh", "0.5u", "272.9u"), {"a": "VCC", "b": "TAP1"}),
    "XRHM":     (lambda: folded("rhigh", "0.5u", "5.35u"), {"a": "TAP2", "b": "TAP1"}),
    "XRHB":     (lambda: folded("rhigh", "0.5u", "190u"), {"a": "E1H", "b": "TAP2"}),
    "XRHE":     (lambda: folded("rhigh", "0.5u", "66.9u"), {"a": "GND", "b": "E1H"}),
    "XCT1L":    (lambda: cap("25.8u", "25.8u"),          {"top": "TAP1", "bot": "GND"}),
    "XCT1H":    (lambda: cap("25.8u", "25.8u"),          {"top": "TAP1", "bot": "VCC"}),
    "XCT2L":    (lambda: cap("25.8u", "25.8u"),          {"top": "TAP2", "bot": "GND"}),
    "XCT2H":    (lambda: cap("25.8u", "25.8u"),          {"top": "TAP2", "bot": "VCC"}),
    "XRHX":     (lambda: folded("rppd", "2u", "19u"),    {"a": "X", "b": "TAP1"}),
    "XRHV2":    (lambda: folded("rhigh", "0.5u", "67u"), {"a": "TAP1", "b": "VB2"}),
    "XRHV4":    (lambda: folded("rhigh", "0.5u", "67u"), {"a": "TAP2", "b": "VB4"}),
}

# Terminals of the reference legs get wide stubs with rows of cuts.
WIDE = 1.0
WIDE_ENDS = {("STAGE1", "VB1"): WIDE, ("STAGE1", "E1R"): WIDE, ("XQ3R", "c"): LEG_WIDE, ("XQ3R", "e"): LEG_WIDE}

# ==============================================================================
# Floorplan
# ==============================================================================

# Each device's cell origin (x, y) in its row's own coordinates: x from the
# channel's left end, y = 0 at the row's edge next to the channel. Rows above
# the channel hang their stubs down into it, rows below reach up. A second
# tier stands behind the first and its stubs pass over the first tier on
# Metal4. Neighbours stand GAP apart or more. Where a stub of the row below
# and one of the row above share a column, the lower one's net has the lower
# track in TRACKS; the crossing check after the drawing names any stub that
# would meet another net's. Taps are named by kind, PT (substrate) and NT
# (NWell).
GAP = 1.6
ROWS = [
    # above the channel, the logic and switches over their PMOS, the DAC over the mirror
    ("above", 0, [
        ("PT0", 0.03, 0.03), ("XMINV1N", 3.74, 0.9), ("XMIOK1N", 7.82, 0.9), ("XMIOK2N", 11.9, 0.9),
        ("XMIOK3N", 15.98, 0.9), ("XMNA1", 20.06, 0.9), ("XMNA2", 24.14, 0.9), ("XMINV2N", 28.22, 0.9),
        ("XMINV3N", 32.3, 0.9), ("XMINV4N", 36.38, 0.9), ("PT10", 39.41, 0.03), ("XMLATER", 43.12, 0.9),
        ("XMINV5N", 47.2, 0.9), ("XMINV6N", 51.28, 0.9), ("PT14", 54.31, 0.03), ("XMDRS", 58.02, 0.9),
        ("XMDET", 62.1, 0.9), ("XMDETHC", 74.87, 0.9), ("XMDETH", 80.5, 0.9), ("PT19", 83.53, 0.03),
        ("XMVB1CL", 89.24, 0.9), ("XMVB3CL", 93.32, 0.9), ("XMSK1", 97.4, 0.9), ("XMSK2", 102.03, 0.9),
        ("XMBOT1", 106.66, 0.9), ("XMBOT2", 112.67, 0.9), ("PT27", 117.63, 0.03), ("XMIREFCL", 123.34, 0.9),
        ("XMS3", 127.42, 0.9), ("XMS2", 131.5, 0.9), ("XMS1", 135.58, 0.9), ("XMS0", 139.66, 0.9),
        ("PT34", 142.69, 0.03), ("DAC", 145.85, 2.73), ("PT36", 386.59, 0.03), ("XQ3R", 395.57, 3.33),
        ("XQS1", 403.945, 3.33), ("XQS2", 412.245, 3.33), ("XQD4", 420.545, 3.33),
    ]),
    # behind them, the resistors and the small capacitors
    ("above", 1, [
        ("XCDET", 3.6, 6.73), ("XCLATE", 15.85, 9.73), ("XCENK", 28.1, 13.73), ("XRENC", 64.95, 10.74),
        ("XRENK", 71.95, 10.74), ("XRDR", 84.95, 15.74), ("XRUP2", 104.45, 15.74), ("XRUP4", 114.45, 15.74),
        ("XRS1", 124.7, 15.74), ("XRS2", 132.95, 9.74), ("XRTT1", 140.95, 12.65), ("XRTB1", 151.7, 12.65),
        ("XRTT2", 158.7, 12.65), ("XRTB2", 165.7, 12.65), ("XRHV2", 172.7, 12.65), ("XRHV4", 182.7, 12.65),
        ("XRHM", 192.7, 12.65), ("XRHT", 195.95, 12.65), ("XRHB", 231.45, 12.65), ("XRHE", 256.45, 12.65),
        ("XRHX", 266.45, 12.65), ("XRB3R", 273.45, 12.65),
    ]),
    # below the channel, the PMOS logic and switches, the mirror, then the stage-one cluster
    ("below", 0, [
        ("NT0", 0.24, -1.24), ("XMINV1P", 4.16, -3.23), ("XMIOK1P", 9.79, -3.23), ("XMIOK2P", 14.22, -3.23),
        ("XMIOK3P", 19.65, -5.23), ("XMNA3", 24.08, -5.23), ("XMNA4", 28.51, -5.23), ("NT9", 32.1, -1.24),
        ("XMINV2P", 36.02, -9.23), ("XMINV3P", 42.28, -5.23), ("XMINV4P", 46.71, -9.23),
        ("NT14", 51.13, -1.24), ("XMINV5P", 55.05, -9.23), ("XMINV6P", 59.48, -5.23),
        ("XMLATE", 63.91, -11.23), ("XMTIE2", 68.89, -13.23), ("NT19", 72.48, -1.24), ("XMDR", 78.4, -9.23),
        ("XMDS", 84.38, -9.23), ("XMDETP", 90.36, -2.23), ("NT24", 93.95, -1.24), ("XMPOFF", 100.87, -5.23),
        ("XMUP2", 105.3, -11.23), ("XMUP4", 111.66, -11.23), ("NT29", 117.18, -1.24),
        ("XMTOP1", 121.1, -11.23), ("XMTOP2", 130.22, -11.23), ("NT32", 138.5, -1.24),
        ("NT34", 144.58, -1.24), ("DMP.1", 148.5, -11.23), ("XMP3A", 153.48, -11.23),
        ("XMP1A", 158.46, -11.23), ("XMP1B", 164.94, -11.23), ("NT39", 169.08, -1.24),
        ("XMP0.1", 173, -11.23), ("XMP1C", 177.98, -11.23), ("XMP1D", 182.96, -11.23),
        ("XMP3B", 187.94, -11.23), ("NT44", 192.08, -1.24), ("XMP3C", 196, -11.23), ("XMP1E", 200.98, -11.23),
        ("XMP1F", 205.96, -11.23), ("XMP0.2", 210.94, -11.23), ("NT49", 215.08, -1.24),
        ("XMP1G", 219, -11.23), ("XMP1H", 223.98, -11.23), ("XMP3D", 228.96, -11.23),
        ("DMP.2", 233.94, -11.23), ("NT54", 238.08, -1.24), ("STAGE1", 245.92, 0),
    ]),
    # the bias capacitors under the PMOS
    ("below", 1, [
        ("XCVB1", 3.1, -52.11), ("XCVB3", 42.4, -45.41), ("XCT1L", 73, -41.41), ("XCT1H", 105.1, -43.41),
        ("XCT2L", 136.45, -43.41), ("XCT2H", 166.55, -43.41),
    ]),
]

# Channel tracks from the bottom up, TRACK_PITCH apart beyond their widths.
# Nets on one line share a track end to end; the RF nets stay inside the
# stage-one cluster, and X has a track only for the TAP1 leg.
TRACKS = [
    ["TRIM3", "TTOP2", "E1H", "B1R"],
    ["TRIM1", "NE2"],
    ["VB4"],
    ["VCC"],
    ["TRIM2", "D1", "B3R"],
    ["TRIM0", "E1R"],
    ["TAP2"],
    ["VCC.above"],
    ["GND"],
    ["VB3"],
    ["VB1"],
    ["ENK", "NS2", "D0"],
    ["ENL", "TBOT2"],
    ["PDAC"],
    ["ENCG"],
    ["X"],
    ["NDR", "TAP1"],
    ["IREF"],
    ["IOKB", "NS1", "D3"],
    ["IOK1", "NUP2", "NUP4", "TTOP1"],
    ["ENX", "D2"],
    ["IOK2", "DETH", "TBOT1"],
    ["EN"],
    ["IOK"],
    ["ENB"],
    ["NAND", "ENA"],
    ["ENS", "VB2"],
    ["NLATE"],
    ["ENC"],
    ["ENLB"],
    ["GND.above"],
    ["NDRS", "NE1"],
]
TRACK_WIDTH = {"VCC": 2.0, "GND": 2.0, "VCC.above": 2.0, "GND.above": 2.0, "VB1": 0.8, "E1R": 0.8}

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


def entry_of(name):
    """Cell, terminals and nets of one device or tap of a row."""
    if name[:2] in ("PT", "NT") and name[2:].isdigit():
        cell, ends = tap("ptap1" if name[:2] == "PT" else "ntap1")
        return cell, ends, {"t": "GND" if name[:2] == "PT" else "VCC"}
    builder, nets = DEVICE[name]
    cell, ends = builder()
    return cell, ends, nets


def points(ends, role):
    return ends[role] if isinstance(ends[role], list) else [ends[role]]


ROW_GAP = 3.0
placed = []     # (name, row, nets, trans, ends, cell)
for row, tier, entries in ROWS:
    for name, x, y in entries:
        cell, ends, nets = entry_of(name)
        placed.append((name, row, nets, pya.DTrans(x, y), ends, cell))

# ==============================================================================
# Channel
# ==============================================================================

track_y, y = {}, 0.0
for keys in TRACKS:
    width = max(TRACK_WIDTH.get(key, TRACK) for key in keys)
    y = snap(y + width / 2)
    for key in keys:
        track_y[key] = (y, TRACK_WIDTH.get(key, TRACK))
    y = snap(y + width / 2 + TRACK_PITCH - TRACK)
channel_top = y
wanted = {track_of(net, row) for _, row, nets, *_ in placed for net in nets.values()}
if wanted - set(track_y):
    sys.exit(f"error: core.py: no track in TRACKS for {', '.join(sorted(wanted - set(track_y)))}")
print(f"channel: {len(track_y)} nets on {len(TRACKS)} tracks ({sum(len(keys) > 1 for keys in TRACKS)} shared)")

# rows moved to their sides of the channel
shift = {"above": channel_top + ROW_GAP, "below": -ROW_GAP}
placed = [(name, row, nets, pya.DTrans(trans.disp.x, snap(trans.disp.y + shift[row])), ends, cell)
          for name, row, nets, trans, ends, cell in placed]


def stub_boxes(name, row, nets, trans, ends, *_):
    """Each terminal's reach from its device to its track, as (net, label, box)."""
    found = []
    for role, net in nets.items():
        width = max(PAD_LONG, WIDE_ENDS.get((name, role), 0))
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
        width = WIDE_ENDS.get((name, role))
        current = stub_current(name, role, net)
        key = track_of(net, row)
        ty, track_width = track_y[key]
        for end in points(ends, role):
            point = trans * pya.DPoint(*end[:2])
            x, y = snap(point.x), snap(point.y)
            first = end[2] if len(end) > 2 else "Metal2"
            stack(top, x, y, first, "Metal4", width)
            box(top, "Metal4", x - (width or WIRE) / 2, y, x + (width or WIRE) / 2, ty)
            terminal = f"{name} {TERMINAL.get(role, role) if 'a' in nets or role in ('top', 'bot') else role}"
            single = cuts_across(width)
            for metal in ORDER[ORDER.index(first):ORDER.index("Metal4")]:
                carry(net, terminal, CUT[metal], single, current)
            carry(net, terminal, "Metal4", width or WIRE, current)
            near = [other for other in reach.get(key, []) if abs(other - x) < PAD_LONG + LINE_SPACE + (width or 0)]
            if near:
                box(top, "Metal4", min(near[0], x) - PAD_LONG / 2, ty - PAD / 2, max(near[0], x) + PAD_LONG / 2, ty + PAD / 2)
                carry(net, terminal, "Metal4", PAD, current)
            elif width:
                carry(net, terminal, "Via3", cuts(top, "Metal3", x, ty, width, min(width, track_width)), current)
            else:
                via(top, "Metal3", x, ty, across=True)
                carry(net, terminal, "Via3", 1, current)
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

# nets that share a track stay clear of each other along it
for keys in TRACKS:
    ends = sorted((min(reach[key]) - PAD, max(reach[key]) + PAD, key) for key in keys if key in reach)
    for (_, right, one), (left, _, other) in zip(ends, ends[1:]):
        if left - right < LINE_SPACE:
            sys.exit(f"error: core.py: {one} and {other} meet on their shared track")

for net, xs in reach.items():
    ty, width = track_y[net]
    box(top, "Metal3", min(xs) - PAD, ty - width / 2, max(xs) + PAD, ty + width / 2)

# ==============================================================================
# Supply rails
# ==============================================================================

# GND and VCC run on TopMetal1 over the channel, where no other TopMetal1 is.
# GND is the lower rail and reaches the cluster's GND bus straight down; VCC
# reaches the cluster on Metal5 under it.
RAIL = 8.0
cluster_name, cluster_trans = next((name, trans) for name, row, nets, trans, ends, _ in placed if name == "STAGE1")
gnd_y = 0.5
rail_y = {"GND": (gnd_y, snap(gnd_y + RAIL))}
rail_y["VCC"] = (snap(gnd_y + RAIL + TOP_SPACE + 2.0), snap(gnd_y + 2 * RAIL + TOP_SPACE + 2.0))
if rail_y["VCC"][1] > channel_top:
    sys.exit(f"error: core.py: the channel ({channel_top:.1f} um) is too low for both rails")
everything = top.dbbox()
rail_x = (snap(everything.left - 6.0), snap(everything.right + 2.0))

gnd_bus = placed_box(cluster_trans, CLUSTER["gnd"])
vcc_stem = placed_box(cluster_trans, CLUSTER["vcc"])
box(top, "TopMetal1", rail_x[0], rail_y["GND"][0], rail_x[1], rail_y["GND"][1])
box(top, "TopMetal1", rail_x[0], rail_y["VCC"][0], snap(vcc_stem[2] + 2.0), rail_y["VCC"][1])
box(top, "TopMetal1", gnd_bus[0], gnd_bus[1], gnd_bus[2], rail_y["GND"][1])
box(top, "Metal5", vcc_stem[0], vcc_stem[1], vcc_stem[2], rail_y["VCC"][1])
carry("VCC", "rail", "TopVia1", array(top, "Metal5", (vcc_stem[0], rail_y["VCC"][0], vcc_stem[2], rail_y["VCC"][1])),
      design("VCC"))
for net in ("GND", "VCC"):
    carry(net, "rail", "TopMetal1", RAIL, design(net))
carry("GND", "spine", "TopMetal1", gnd_bus[2] - gnd_bus[0], design("GND"))

# rails onto the channel's tracks past both of its ends
for x in (snap(min(reach["GND"]) - 0.0), snap(max(reach["GND"]))):
    area = (x - 1.0, rail_y["GND"][0], x + 1.0, rail_y["GND"][1])
    count = array(top, "Metal4", area)
    carry("GND", "rail joint", "Via4", count, design("GND"))
    carry("GND", "rail joint", "TopVia1", array(top, "Metal5", area), design("GND"))
vcc_y, vcc_width = track_y["VCC"]
for x in (snap(min(reach["GND"]) - 5.0),):
    box(top, "Metal3", x - 1.0, vcc_y - vcc_width / 2, min(reach["VCC"]), vcc_y + vcc_width / 2)
    carry("VCC", "rail joint", "Via3", array(top, "Metal3", (x - 1.0, vcc_y - vcc_width / 2, x + 1.0, vcc_y + vcc_width / 2)),
          design("VCC"))
    area = (x - 1.0, vcc_y - vcc_width / 2, x + 1.0, rail_y["VCC"][1])
    box(top, "Metal4", x - 1.0, vcc_y - vcc_width / 2, x + 1.0, vcc_y + vcc_width / 2)
    carry("VCC", "rail joint", "Via4", array(top, "Metal4", (x - 1.0, vcc_y - vcc_width / 2, x + 1.0, vcc_y + vcc_width / 2),
                                             area), design("VCC"))
    carry("VCC", "rail joint", "TopVia1", array(top, "Metal5", (x - 1.0, rail_y["VCC"][0], x + 1.0, rail_y["VCC"][1])),
          design("VCC"))
for net, (_, width) in track_y.items():
    if net in reach:
        carry(net.split(".")[0], "track", "Metal3", width, TRACK_MA.get(net, BIAS))

# ==============================================================================
# Pins and labels
# ==============================================================================

# Every port is a labelled metal shape on the block's edge: the RF pins and
# VCC1 leave the cluster on TopMetal1 through the bottom edge, VCC and GND are
# the rails' ends, and the channel's ports run their tracks out to the left.
PIN_LAYER = {}
edge = top.dbbox()
pins = {}
for net, layer, area in CLUSTER["pins"]:
    x1, y1, x2, y2 = placed_box(cluster_trans, area)
    box(top, layer, x1, edge.bottom, x2, y1 + 0.1)
    pins.setdefault(net, []).append((layer, (x1, edge.bottom, x2, y2)))
pins["GND"] = [("TopMetal1", (rail_x[1] - RAIL, rail_y["GND"][0], rail_x[1], rail_y["GND"][1]))]
pins["VCC"] = [("TopMetal1", (rail_x[0], rail_y["VCC"][0], rail_x[0] + RAIL, rail_y["VCC"][1]))]
for net in PORTS:
    if net in pins:
        continue
    if net not in reach:
        sys.exit(f"error: core.py: port {net} has neither a pin nor a track")
    ty, width = track_y[net]
    start = min(reach[net]) - PAD
    shared = [other for other, (y, _) in track_y.items() if other != net and y == ty and other in reach
              and min(reach[other]) < start]
    if shared:
        sys.exit(f"error: core.py: port {net} cannot reach the left edge past {shared[0]} on its track")
    box(top, "Metal3", rail_x[0], ty - width / 2, start + PAD, ty + width / 2)
    pins[net] = [("Metal3", (rail_x[0], ty - width / 2, rail_x[0] + 2.0, ty + width / 2))]

for net, (layer, area) in ((net, shapes[0]) for net, shapes in pins.items()):
    number, _ = LAYER[layer]
    x = area[0] if area[0] <= rail_x[0] + 0.01 else (area[0] + area[2]) / 2
    y = (area[1] + area[3]) / 2 if area[0] <= rail_x[0] + 0.01 or area[2] >= rail_x[1] - 0.01 else area[1] + 1.0
    top.shapes(layout.layer(number, LABEL_PURPOSE)).insert(pya.DText(net, snap(x + 0.5), snap(y)))
    if layer == "TopMetal1" and net in CURRENT and net not in ("GND", "VCC"):
        carry(net, "pin", layer, area[2] - area[0], design(net))

probes = {net: (layer, x, y) for net, layer, x, y in CLUSTER["labels"]}
for net in PROBES:
    if net in probes:
        layer, x, y = probes[net]
        point = cluster_trans * pya.DPoint(x, y)
        number, _ = LAYER[layer]
        top.shapes(layout.layer(number, LABEL_PURPOSE)).insert(pya.DText(net, point.x, point.y))
    elif net in reach:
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


# ==============================================================================
# Wiring table
# ==============================================================================

def series_table(ohm_a_cut):
    """Each RF connection's series resistance, the given cut resistances plus
    sheet, in front of the device terminal it feeds; the star point is named
    in the comment."""
    vias = lambda counts: through(counts, ohm_a_cut)
    g = CLUSTER["geometry"]
    q, rows = g["q"], []
    sheet = lambda layer, length, width: squares(layer, max(length, 0.0), width)
    band_high = ROW_Y - g["b1_band"][1] - 1.06
    half_span = q["base_area"][2] - q["base_area"][0]
    bar = sheet("Metal1", STRAP + 0.24, half_span)

    # RFIN, star at XC1's top plate
    rows.append(("input", "RFIN", "port RFIN", sheet("TopMetal1", g["c1_plate"][1] - g["bottom"], DROP)))

    # B1, star at XC1's bottom plate. It meets each base stack at the half's
    # inner end, and a strap fed at one end and drawn along its length counts
    # a third of its squares.
    along = sheet("Metal5", half_span, SIDE) / 3
    for name in ("XQ1A", "XQ1B"):
        rows.append(("Q1 base", "B1", f"{name} b", along + vias(q["base"]) + bar))

    # E1, star at the join under XC1, where both straps go on to the edge
    join_mid = (g["join"][1] + g["join"][3]) / 2
    e1_a, e1_b = g["e1_a"], g["e1_b"]
    # the emitter runs along its stacked straps to the exit at the outer end
    spread = 1 / (1 / sheet("Metal2", half_span, q["emitter_area"][3] - q["emitter_area"][1])
                  + 3 / sheet("Metal3", half_span, NECK)) / 3
    rows.append(("Q1 emitter", "E1", "XQ1A e", vias(q["emitter"]) + spread
                 + sheet("TopMetal1", ROW_Y - join_mid, e1_a[2] - e1_a[0])))
    rows.append(("Q1 emitter", "E1", "XQ1B e", vias(q["emitter"]) + spread
                 + sheet("TopMetal1", ROW_Y - join_mid, e1_b[2] - e1_b[0])))
    rows.append(("Q1 emitter", "E1", "port E1", sheet("TopMetal1", join_mid - g["bottom"], e1_a[2] - e1_a[0] + e1_b[2] - e1_b[0])))

    # C1, star at XC3's top plate
    band = g["c1_band"]
    for name in ("XQ1A", "XQ1B"):
        middle = (g["q1"][name]["band"][0] + g["q1"][name]["band"][2]) / 2
        rows.append(("Q1 collector", "C1", f"{name} c", vias(q["collector"])
                     + sheet("TopMetal1", g["c3_plate"][0] - middle, band[3] - band[1])))
    strap = 5.0
    rows.append(("Q1 collector", "C1", "XRLX 2", sheet("TopMetal1", g["c3_plate"][1] - g["bottom"], strap) + vias(g["lx"]["C1"])))
    rows.append(("Q1 collector", "C1", "port C1", sheet("TopMetal1", g["c3_plate"][1] - g["bottom"], strap)))

    # B2, star at XC3's bottom plate; its band runs under both halves, on
    # Metal3 to Metal5 past the plate's edge
    b2, lower = g["b2_band"], g["b2_lower"]
    for name in ("XQ2A", "XQ2B"):
        base = g["q2"][name]["base_area"]
        run = (base[0] + base[2]) / 2 - lower[0]
        band = 1 / (1 / sheet("Metal5", run, b2[3] - b2[1]) + 2 / sheet("Metal3", run, lower[3] - lower[1]))
        rows.append(("Q2 base", "B2", f"{name} b", sheet("Metal5", lower[0] - g["c3_bottom"][2], b2[3] - b2[1])
                     + band + vias(q["base"]) + bar))

    # X, star at XC4L's top plate
    for name in ("XQ2A", "XQ2B"):
        rows.append(("X bypass", "X", f"{name} e", vias(q["emitter"])
                     + sheet("TopMetal1", ROW_Y - g["c4l_plate"][3], X_DROP) + spread))
    plate_high = g["c4l_plate"][3] - g["c4l_plate"][1]
    rows.append(("X bypass", "X", "XC4L PLUS", 0.0))
    rows.append(("X bypass", "X", "XC4H PLUS", sheet("TopMetal1", g["c4h_plate"][0] - g["q2"]["XQ2B"]["emitter_top"][2], plate_high)))
    rows.append(("X bypass", "X", "XRLX 1", sheet("TopMetal1", g["c4l_plate"][1] - g["bottom"], 3.6) + vias(g["lx"]["X"])))
    rows.append(("X bypass", "X", "port X", sheet("TopMetal1", g["c4l_plate"][1] - g["bottom"], 3.6)))

    # S1OUT, star where its band meets its strap
    band, strap = g["s1_band"], g["s1_strap"]
    for name in ("XQ2A", "XQ2B"):
        middle = (g["q2"][name]["band"][0] + g["q2"][name]["band"][2]) / 2
        rows.append(("stage-one output", "S1OUT", f"{name} c", vias(q["collector"])
                     + sheet("TopMetal1", strap[0] - middle, g["s1_top"] - band[1])))
    rows.append(("stage-one output", "S1OUT", "XRL1 2", vias(g["rl1"][1])))
    rows.append(("stage-one output", "S1OUT", "port S1OUT", sheet("TopMetal1", band[1] - g["bottom"], strap[2] - strap[0])))

    # VF1, star at XCF1's top plate; VCC1 at its pin
    rows.append(("L1 feed", "VF1", "XRF1 2", vias(g["rf1"][1])))
    rows.append(("L1 feed", "VF1", "XRL1 1", vias(g["rl1"][0])))
    rows.append(("L1 feed", "VF1", "port VF1", sheet("TopMetal1", g["cf1_plate"][1] - g["bottom"], 6.0)))
    rows.append(("L1 feed", "VCC1", "XRF1 1", vias(g["rf1"][0])))

    # E1B, star at XCE1's top plate
    foot = g["foot"]
    rows.append(("footer", "E1B", "XMFOOT d", vias({cut: n for cut, n in foot["d"].items() if cut != "Via1"})
                 + ohm_a_cut["Via1"] / (foot["stripes"] // 2)))
    rows.append(("footer", "E1B", "port E1B", sheet("TopMetal1", g["ce1_plate"][1] - g["bottom"], 8.0)))
    return rows


def with_totals(rows):
    """The rows and two path totals: RFIN through both base stacks in
    parallel, and both Q2 emitters in parallel to the farther C4 plate."""
    base_path = rows[0][3] + 1 / sum(1 / row[3] for row in rows if row[0] == "Q1 base")
    emitters = 1 / sum(1 / row[3] for row in rows if row[0] == "X bypass" and row[2].endswith(" e"))
    bypass = emitters + max(row[3] for row in rows if row[2] in ("XC4L PLUS", "XC4H PLUS"))
    return rows + [("Q1 base path, RFIN to the base bars", "B1", "total", base_path),
                   ("X bypass, Q2 emitters to both C4 plates", "X", "total", bypass)]

# The LEF's sheet resistances are the specification's maxima, so the maximum
# table is a slow metal lot throughout.
SERIES = {corner: with_totals(series_table(table)) for corner, table in CUT_OHM.items()}

worst = {}
for net, terminal, layer, size, current in DENSITY:
    ratio = current / capacity(layer, size)
    if ratio > worst.get(net, (0.0,))[0]:
        worst[net] = (ratio, terminal, layer, size, current)

print("series resistance in ohm, sheet plus typical and maximum cuts")
for row, high in zip(SERIES["typical"], SERIES["maximum"]):
    connection, net, terminal, ohm = row
    print(f"  {connection:40s} {net:6s} {terminal:12s} {ohm:7.3f} {high[3]:7.3f}")
print(f"worst current-density ratio per net, limits halved for 125 C")
for net in sorted(worst):
    ratio, terminal, layer, size, current = worst[net]
    print(f"  {net:6s} {ratio:5.2f}  {terminal} {layer} {size:g} at {current:.3g} mA")

short = [f"{terminal} ({net}): {layer} {size:g} carries {current:.3g} mA, {current / capacity(layer, size):.2f} of its limit"
         for net, terminal, layer, size, current in DENSITY if current > capacity(layer, size) + 1e-9]
if short:
    sys.exit("error: core.py: drawn short of the current table:\n  " + "\n  ".join(short))

# ==============================================================================
# Latch-up
# ==============================================================================

# LU.b of the kit's layout rules: every part of N+Activ outside NWell lies
# within 20 um of a substrate tie. The kit's deck flags only an N+Activ shape
# that no grown tie touches at all, so a long row of fingers tied at its ends
# passes there; here each part is measured. The ties are grown as the deck
# grows them, in 0.5 um octagon steps.
def drawn(name):
    return pya.Region(top.begin_shapes_rec(index(name)))


well = pya.Region(top.bbox()) - drawn("NWell")
n_activ = (drawn("Activ") - drawn("pSD")) & well
reach = (drawn("Activ") & drawn("pSD")) & well
for _ in range(int(RULE["LU_b"] / 0.5)):
    reach = reach.sized(int(0.5 / layout.dbu), int(0.5 / layout.dbu), 1)
far = n_activ - reach
if not far.is_empty():
    corner = top.dbbox().p1        # the written GDS has its origin here
    sys.exit("error: core.py: N+Activ more than 20 um from a substrate tie (LU.b) at " +
             ", ".join(f"({b.center().x - corner.x:.2f}, {b.center().y - corner.y:.2f})"
                       for b in (polygon.bbox().to_dtype(layout.dbu) for polygon in far.each())))

# ==============================================================================
# Outline, LEF and output
# ==============================================================================

# The block is moved to the origin, so the GDS and the LEF share coordinates.
outline = top.dbbox()
shift = pya.DTrans(-outline.left, -outline.bottom)
top.transform(shift)
size = (snap(outline.width()), snap(outline.height()))
box(top, "prBoundary", 0.0, 0.0, *size)
pins = {net: [(layer, pya.DBox(*area).transformed(shift)) for layer, area in shapes] for net, shapes in pins.items()}

DIRECTION = {"RFIN": "INPUT", "EN": "INPUT", "IREF": "INPUT", "TRIM0": "INPUT", "TRIM1": "INPUT", "TRIM2": "INPUT",
             "TRIM3": "INPUT", "VB3": "OUTPUT", "VB4": "OUTPUT", "TAP2": "OUTPUT"}
USE = {"VCC": "POWER", "VCC1": "POWER", "GND": "GROUND"}
SPACE_OF = {"Metal1": METAL_SPACE, "Metal2": LINE_SPACE, "Metal3": LINE_SPACE, "Metal4": LINE_SPACE,
            "Metal5": LINE_SPACE, "TopMetal1": TOP_SPACE}
number = lambda value: f"{value:.3f}"
lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO core", "  CLASS BLOCK ;",
         "  ORIGIN 0 0 ;", "  FOREIGN core 0 0 ;", f"  SIZE {number(size[0])} BY {number(size[1])} ;", "  SYMMETRY X Y ;"]
for net in PORTS:
    lines += [f"  PIN {net}", f"    DIRECTION {DIRECTION.get(net, 'INOUT')} ;", f"    USE {USE.get(net, 'SIGNAL')} ;",
              "    PORT"]
    for layer, area in pins[net]:
        lines += [f"      LAYER {layer} ;",
                  f"        RECT {number(area.left)} {number(area.bottom)} {number(area.right)} {number(area.top)} ;"]
    lines += ["    END", f"  END {net}"]
lines.append("  OBS")
for layer in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]:
    free = pya.Region()
    for pin_layer, area in (shape for shapes in pins.values() for shape in shapes):
        if pin_layer == layer:
            free.insert(area.enlarged(SPACE_OF[layer], SPACE_OF[layer]).to_itype(layout.dbu))
    cover = pya.Region(pya.DBox(0, 0, *size).to_itype(layout.dbu)) - free
    lines.append(f"    LAYER {layer} ;")
    for polygon in cover.each():
        points = " ".join(f"{number(p.x * layout.dbu)} {number(p.y * layout.dbu)}" for p in polygon.each_point_hull())
        lines.append(f"      POLYGON {points} ;")
lines += ["  END", "END core", "", "END LIBRARY", ""]

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
with open(os.path.join(os.path.dirname(OUTPUT), "core.lef"), "w") as stream:
    stream.write("\n".join(lines))
# core_wiring.tsv at typical cuts with the density ratios, and
# core_wiring_max.tsv at maximum cuts
for corner, suffix in (("typical", ""), ("maximum", "_max")):
    with open(os.path.join(os.path.dirname(OUTPUT), f"core_wiring{suffix}.tsv"), "w") as stream:
        stream.write("kind\tname\tnet\tdevice_terminal\tvalue\tunit\n")
        for connection, net, terminal, ohm in SERIES[corner]:
            stream.write(f"series\t{connection}\t{net}\t{terminal}\t{ohm:.4f}\tohm\n")
        if corner == "typical":
            for net in sorted(worst):
                ratio, terminal, layer, size, current = worst[net]
                stream.write(f"density\t{layer} {size:g}\t{net}\t{terminal}\t{ratio:.3f}\tratio\n")

layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {len(placed)} instances")
