import dataclasses
import functools
import os
import sys
from dataclasses import dataclass

# klayout -r runs this file on its own, without the repository on the module path
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from doors.sizes import FIRST_SHUNT, GATE_RESISTORS, RESISTOR_WIDTH  # noqa: E402
from layout import current_density, driver, lef  # noqa: E402
from layout.wire_resistance import CUT, SHEET, Path, edge_shares, split  # noqa: E402

# SIZES
# One line per device group of the arm, ESD and trim blocks (um).
LENGTH = 0.13
SERIES = (10.0, 7)                      # finger width, fingers
SHUNT = (10.0, 2)
DIODE_RESISTOR = 3.6                    # shorter than the shortest finger, beside its well
TRIM_WIDTH = 2.0
TRIM_FINGERS = (8, 16)                  # LSB, MSB
TRIM_PLATES = ((2.6, 2.6), (2.6, 5.2))
TRIM_RESISTOR = 18.5
RETURN_RESISTOR = 6.1

# WELL TAPS
# The tap spacing is the deck's minimum. Activ keeps 0.21 um apart (Act.b), and pSD encloses
# P+ Activ by 0.18 um (pSD.c) and keeps 0.03 um from N+ Activ in the well (pSD.d1).
TAP_SPACING = 0.21
TAPPED_STRIPS = 2                       # both anode strips of every finger face a tap
WELL_RESISTANCE = 480.0                 # ohm um per um of tapped edge
REFERENCE_SPACING = 1.0                 # um, the spacing WELL_RESISTANCE holds at

# GATED DIODES
# A discharge puts the whole 0.667 A through each diode, and a contact carries 5.4 mA at the
# current density limit, so a diode needs 124 contacts on its anode strips. Narrow fingers keep
# each strip's current low enough for Metal1 over most of its length. The anode strips are fed
# from the bus below and the taps from the bus above, so the layers over an anode strip run from
# its lower end and those over a tap from its upper end, and strips of different nets never run
# beside each other above Metal1: two such strips 0.21 um apart couple about 0.2 fF per um.
# Wide taps under narrow Metal1 keep the nets' Metal1 apart for the same reason.
@dataclass(frozen=True)
class Diode:
    fingers: int
    width: float                # of a finger
    taps: tuple                 # Activ width of the outer taps and of those between fingers
    tap_metal: tuple            # their Metal1 width, which sets how many contact columns they hold
    tap_stack: tuple            # (layer, fraction of the finger below its upper end, width or None for Metal1's)
    anode_metal: float          # Metal1 over each anode strip
    anode_stack: tuple          # (layer, fraction above the lower end), one bar over a finger's two strips
    lead: float                 # taps above the diode up to the bus


# The reverse string's diodes have 13 contacts on each of 10 strips, 0.95 of the limit. Their
# anode bars hold 0.97 of it at the bus, since the rmid bus has no Metal3 to feed one more
# layer. The taps' Metal1 keeps 0.47 um from the anode strips.
REVERSE = Diode(5, 4.5, (0.98, 1.30), (0.50, 0.84), (("Metal2", 0.45, None),), 0.30, (("Metal2", 0.62),), 0.6)
# The forward string's taps keep Metal1 0.45 um from the anode strips. Their Metal2, wider
# than their Metal1, starts above the anode bars.
FORWARD = Diode(10, 5.0, (0.64, 0.64), (0.21, 0.21), (("Metal2", 0.8, 0.50),), 0.30, (("Metal2", 0.25),), 0.6)
DIODES = {"d3": REVERSE, "d4": REVERSE, "d1": FORWARD,
          "d2": dataclasses.replace(FORWARD, width=10.0)}               # bottom to top
DIODE_GAP = 2.95                        # between stacked diodes, their wells 1.8 um apart (NW.b1)
BLOCK = 5.7                             # height of the ground landing and of the top block
# The plate passes the diodes in a strip beside them. Over them it would add about 2 fF to
# the pad's load, most of it from TopMetal1.
PLATE = ("Metal5", "TopMetal1")
PLATE_STRIP = 4.0
GAP_BELOW_GATE = 0.65                   # bus edge above a diode beyond its taps, clear of the gate lead
STRAP = 0.3                             # anode strips below a diode down to its bus

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
          "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
          "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Metal2": ("Via1", 0.19, 0.22, 0.05, 0.05), "Metal3": ("Via2", 0.19, 0.22, 0.05, 0.05),
        "Metal4": ("Via3", 0.19, 0.22, 0.05, 0.05), "Metal5": ("Via4", 0.19, 0.22, 0.05, 0.05),
        "TopMetal1": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
        "TopMetal2": ("TopVia2", 0.9, 1.06, 0.5, 0.5)}       # cut, size, space, enclosures below, above
CUT_ABOVE = {cut: metal for metal, (cut, *_) in CUTS.items()}
SIDE_ENCLOSURE = 0.01                   # of a via by the metal below, where its ends have 0.05 (V1.c, V1.c1)
ARRAY_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}   # arrays over 3 x 3 (V1.b1)
PAD = {"Metal1": 0.3, "Metal2": 0.38, "Metal3": 0.38, "Metal4": 0.38, "Metal5": 0.38, "TopMetal1": 1.64}
MAX_FINGERS = 40                        # the kit's rfnmos
GAP = 1.0                               # between switch cells
BUS_BOTTOM = -0.8                       # lower edge of the arms' ground bus
STRING_GAP = 1.5                        # between an ESD cell and the arms or bus
BUSES = ("esdg", "rmid", "pad", "fmid", "esdg")   # below, between and above the diodes
HEAD = RESISTOR_WIDTH / 2 - 0.02        # half width of an rhigh head's Metal1
GRID = 0.005                            # drawing grid of every feature
OUT = "build/gds"


def well_resistance(tapped_um):
    """Well resistance behind a diode finger with this much tapped anode edge."""
    return WELL_RESISTANCE * (TAP_SPACING / REFERENCE_SPACING) / tapped_um


def layer(cell, name, purpose=0):
    return cell.layout().layer(LAYERS[name], purpose)


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell, name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, name, points, width):
    half = width / 2
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, half, half)
    cell.shapes(layer(cell, name)).insert(path.polygon())


def label(cell, name, x, y, text):
    cell.shapes(layer(cell, name, 25)).insert(db.DText(text, x, y))


def via(cell, x, y, lower, upper, columns=1, rows=1):
    for level in range(METALS.index(lower), METALS.index(upper)):
        below, above = METALS[level], METALS[level + 1]
        cut, size, space, enclose_below, enclose_above = CUTS[above]
        pitch = size + space
        width, height = columns * pitch - space, rows * pitch - space
        for column in range(columns):
            for row in range(rows):
                left, bottom = x - width / 2 + column * pitch, y - height / 2 + row * pitch
                box(cell, cut, left, bottom, left + size, bottom + size)
        for metal, enclose in ((below, enclose_below), (above, enclose_above)):
            half_x = max(width / 2 + enclose, PAD[metal] / 2)
            half_y = max(height / 2 + enclose, PAD[metal] / 2)
            box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def snap(value):
    return round(value / GRID) * GRID


def cut_positions(low, high, size, space, enclose):
    """Lower edges of the cuts that fit between low and high with enclose to spare, centred on
    the drawing grid."""
    for slack in (0.0, GRID):
        count = int((high - low - 2 * enclose - slack + space) / (size + space) + 1e-9)
        start = (low + high) / 2 - (count * (size + space) - space) / 2
        if abs(snap(start) - start) < 1e-6:
            break
    return [snap(start) + index * (size + space) for index in range(count)]


def fill(cell, x1, y1, x2, y2, lower, upper):
    """Every metal from lower to upper over the box and as many cuts between them as fit;
    returns the cut count of each level."""
    counts = {}
    for level in range(METALS.index(lower), METALS.index(upper) + 1):
        box(cell, METALS[level], x1, y1, x2, y2)
    for level in range(METALS.index(lower), METALS.index(upper)):
        cut, size, space, below, above = CUTS[METALS[level + 1]]
        space = max(space, ARRAY_SPACE.get(cut, 0.0))
        columns = cut_positions(x1, x2, size, space, max(below, above))
        rows = cut_positions(y1, y2, size, space, max(below, above))
        for left in columns:
            for bottom in rows:
                box(cell, cut, left, bottom, left + size, bottom + size)
        counts[cut] = len(columns) * len(rows)
    return counts


def contacts(cell, x, y1, y2):
    """A column of contacts centred on x between y1 and y2."""
    count = int((y2 - y1 + 0.18) / 0.34 + 1e-9)
    start = (y1 + y2) / 2 - (count * 0.34 - 0.18) / 2
    for index in range(count):
        bottom = start + index * 0.34
        box(cell, "Cont", x - 0.08, bottom, x + 0.08, bottom + 0.16)
    return count


def variant(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def device(cell, name, x, y, **params):
    """Place one IHP PCell with its origin at x, y."""
    pcell = variant(cell.layout(), name, **params)
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, y)))
    return pcell


def resistor(cell, x, y, length):
    """Vertical rhigh with its body from x, y; returns the centres of its lower and upper heads."""
    device(cell, "rhigh", x, y, w=f"{RESISTOR_WIDTH:g}u", l=f"{length:g}u", b="0")
    middle = x + RESISTOR_WIDTH / 2
    return (middle, y - 0.28), (middle, y + length + 0.28)


# SWITCH
# The kit's rfnmos runs a Metal2 stub over each strip's whole length, so drain and source stubs
# face each other along every finger (about 0.14 fF per um of gate). With a reach the switch
# drops them and draws its own Metal2 over only that fraction of each strip, next to its bar,
# so drain and source Metal2 never run side by side.
SERIES_REACH = 0.5                      # of each series strip, from its own bar
STUB_VIA = (0.19, 0.22, 0.05)           # Via1 size, space in one row, end enclosure (V1.c1)


def switch(cell, x, y, width, fingers, left, grounded=(), reach=None):
    """rfnmos at x, y. Strips of parity left are strapped on Metal2 to a bar over the left
    guard-ring side, the others to the right; a grounded side gets Via1 onto the ring. Without
    reach the strips keep the kit's Metal2 stubs."""
    if fingers > MAX_FINGERS:
        raise ValueError(f"{fingers} fingers in one rfnmos, the kit draws at most {MAX_FINGERS}")
    if reach is not None and not 0 < reach <= 1:
        raise ValueError(f"a strip's Metal2 reach of {reach} is not a fraction of its length")
    params = {"w": f"{width * fingers:g}u", "ng": fingers, "l": f"{LENGTH}u"}
    if reach is not None:
        params["Met2Cont"] = "No"
    pcell = device(cell, "rfnmos", x, y, **params)
    size = pcell.dbbox()
    sides = {"left": (x + 0.03, x + 0.35), "right": (x + size.width() - 0.35, x + size.width() - 0.03)}
    strips = []
    for index, under in enumerate(device_strips(pcell)):
        to_left = index % 2 == left
        if reach is None:
            stub = next(shape.dbbox() for shape in pcell.shapes(layer(cell, "Metal2")).each()
                        if under.contains(shape.dbbox().center()))
            vias = sum(1 for shape in pcell.shapes(layer(cell, "Via1")).each() if shape.dbbox().inside(under))
            extent = (stub.left, stub.right)
        else:
            stub, span = under, reach * under.width()
            extent = (under.left, under.left + span) if to_left else (under.right - span, under.right)
            size_via, space, enclose = STUB_VIA
            columns = cut_positions(*extent, size_via, space, enclose)
            middle = under.center().y + y
            for column in columns:
                box(cell, "Via1", x + column, middle - size_via / 2, x + column + size_via, middle + size_via / 2)
            vias = len(columns)
        low, high = stub.bottom + y, stub.top + y
        if to_left:
            box(cell, "Metal2", sides["left"][0], low, x + under.left, high)
        else:
            box(cell, "Metal2", x + under.right, low, sides["right"][1], high)
        if reach is not None:
            box(cell, "Metal2", x + extent[0], low, x + extent[1], high)
        contacts = sum(1 for shape in pcell.shapes(layer(cell, "Cont")).each() if shape.dbbox().inside(under))
        strips.append({"left": under.left + x, "right": under.right + x, "y": under.center().y + y,
                       "bottom": low, "top": high, "reach": (extent[1] - extent[0]) / under.width(),
                       "widths": {"Metal1": round(under.height(), 3), "Metal2": round(high - low, 3)},
                       "cuts": {"Via1": vias, "Cont": contacts}})
    bottom, top = strips[0]["bottom"], strips[-1]["top"]
    for side, (x1, x2) in sides.items():
        box(cell, "Metal2", x1, bottom, x2, top)
        if side in grounded:
            for index in range(int((top - bottom - 0.29) / 0.41) + 1):
                low = bottom + 0.05 + index * 0.41
                box(cell, "Via1", x1 + 0.065, low, x2 - 0.065, low + 0.19)
    gate = (x + size.width() / 2, y + size.height() - 0.86)
    return {"sides": sides, "bottom": bottom, "top": top, "gate": gate, "right": x + size.width(),
            "height": size.height(), "centre": x + size.width() / 2, "left": left, "strips": strips}


def device_strips(pcell):
    """Metal1 of the source and drain strips of an rfnmos PCell, bottom to top: the boxes over its
    channel Activ, which leaves out the gate and guard rings."""
    channel = next(shape.dbbox() for shape in pcell.shapes(layer(pcell, "Activ")).each() if shape.is_box())
    return sorted((shape.dbbox() for shape in pcell.shapes(layer(pcell, "Metal1")).each()
                   if shape.is_box() and shape.dbbox().inside(channel)), key=lambda strip: strip.bottom)


# ARM
# The SP4T's first shunt is wider, for isolation in the all-off mode.
ARMS = {2: ((SHUNT[1],) * 3, (GATE_RESISTORS[1],) * 3),
        4: ((FIRST_SHUNT[0], SHUNT[1], SHUNT[1]), (FIRST_SHUNT[1], GATE_RESISTORS[1], GATE_RESISTORS[1]))}


def arm(layout, throws=2):
    """One arm with J at x = 0, drawn to the right; the switch bottoms are at y = 0."""
    cell = layout.create_cell("core_arm")
    fingers, lengths = ARMS[throws]
    series = switch(cell, 0.6, 0, *SERIES, left=1, reach=SERIES_REACH)
    shunts = []
    x = series["right"] + GAP
    for count, (left, grounded, extra) in zip(fingers, ((1, ("right",), GAP), (0, ("left",), 2 * GAP), (1, ("right",), 0))):
        shunts.append(switch(cell, x, 0, SHUNT[0], count, left=left, grounded=grounded))
        x = shunts[-1]["right"] + extra
    m3, m5, m7 = shunts

    # straps between neighbours
    box(cell, "Metal2", 0, series["bottom"], series["sides"]["left"][1], series["top"])
    for one, two in ((series, m3), (m3, m5)):            # n1, then the ground shared by m3 and m5
        box(cell, "Metal2", one["sides"]["right"][0], two["bottom"], two["sides"]["left"][1], two["top"])
    box(cell, "Metal2", m5["sides"]["right"][0], m5["bottom"], m5["right"] + 0.3, m5["top"])
    box(cell, "Metal2", m7["sides"]["left"][0] - 0.3, m7["bottom"], m7["sides"]["left"][1], m7["top"])
    box(cell, "Metal1", 0, BUS_BOTTOM, m7["right"], 0.35)

    # gate resistors and control buses
    base = series["height"] + 1.5
    on, off = base + max(GATE_RESISTORS) + 1.4, base + max(GATE_RESISTORS) + 2.6
    box(cell, "Metal3", 0.6, on - 0.25, series["centre"] + 0.5, on + 0.25)
    box(cell, "Metal3", 0.6, off - 0.25, m7["centre"] + 0.5, off + 0.25)
    gates = [(series, on, GATE_RESISTORS[0])] + [(shunt, off, length) for shunt, length in zip(shunts, lengths)]
    for sw, bus, length in gates:
        low, high = resistor(cell, sw["centre"] - RESISTOR_WIDTH / 2, base, length)
        via(cell, *sw["gate"], "Metal1", "Metal2")
        via(cell, *low, "Metal1", "Metal2")
        wire(cell, "Metal2", [sw["gate"], low], 0.3)
        via(cell, *high, "Metal1", "Metal2")
        via(cell, high[0], bus, "Metal2", "Metal3")
        wire(cell, "Metal2", [high, (high[0], bus)], 0.3)
    nodes = {"j": (0.3, series["bottom"] + 0.2),
             "n1": ((series["right"] + m3["sides"]["left"][0]) / 2, m3["bottom"] + 0.2),
             "n2": (m5["right"], m5["bottom"] + 0.2), "n3": (m7["sides"]["left"][0] - 0.1, m7["bottom"] + 0.2)}
    return cell, {"on": on, "off": off, "nodes": nodes, "end": m7["right"], "series": series, "shunt": m3}


# GATED DIODE
def stack(cell, x1, y1, x2, y2, layers):
    """Metals over the box and as many cuts between them as fit; returns the cut count of each
    level. Arrays of more than three rows and columns keep the wider space (V1.b1), and a strip
    too narrow for the usual enclosure takes one column with the enclosure at its ends only."""
    counts = {}
    for name in layers:
        box(cell, name, x1, y1, x2, y2)
    for lower, upper in zip(layers, layers[1:]):
        cut, size, space, below, above = CUTS[upper]
        enclose = max(below, above)
        columns = cut_positions(x1, x2, size, space, enclose)
        rows = cut_positions(y1, y2, size, space, enclose)
        if not columns:
            columns = cut_positions(x1, x2, size, space, SIDE_ENCLOSURE)
        if len(columns) > 3 and len(rows) > 3:
            space = max(space, ARRAY_SPACE.get(cut, 0.0))
            columns = cut_positions(x1, x2, size, space, enclose)
            rows = cut_positions(y1, y2, size, space, enclose)
        for left in columns:
            for bottom in rows:
                box(cell, cut, left, bottom, left + size, bottom + size)
        counts[cut] = len(columns) * len(rows)
    return counts


def segments(metal1, layers, reaches, length):
    """Stacks of a strip along its length from its fed end, as (start, end, widths), with each
    layer above Metal1 reaching a fraction of the length."""
    ends = sorted({0.0, 1.0, *reaches.values()})
    return [(start, end, {"Metal1": metal1, **{name: width for name, width in layers.items() if reaches[name] >= end}})
            for start, end in zip(ends, ends[1:])]


def tap(cell, left, y, width, metal, spec):
    """One n+ tap with its contact columns, Metal1 up to the bus above and the layers over its
    upper end; returns its record for the path table."""
    w, top = spec.width, spec.width + spec.lead
    centre = left + width / 2
    box(cell, "Activ", left, y, left + width, y + w)
    columns = cut_positions(centre - metal / 2, centre + metal / 2, 0.16, 0.18, 0.0)
    count = sum(contacts(cell, column + 0.08, y + 0.07, y + w - 0.07) for column in columns)
    box(cell, "Metal1", centre - metal / 2, y, centre + metal / 2, y + top)
    layers, reaches, cuts = {}, {}, {}
    for name, fraction, wide in spec.tap_stack:
        layers[name], reaches[name] = max(wide or metal, 0.30), fraction
        bottom = y + w * (1 - fraction)
        lower = METALS[METALS.index(name) - 1]
        cuts.update(stack(cell, centre - min(layers[name], layers.get(lower, metal)) / 2, bottom,
                          centre + min(layers[name], layers.get(lower, metal)) / 2, y + top, [lower, name]))
        box(cell, name, centre - layers[name] / 2, bottom, centre + layers[name] / 2, y + top)
    return {"x": centre, "segments": segments(metal, layers, reaches, w), "contacts": count, "cuts": cuts}


def anode_pair(cell, finger, x, y, spec):
    """Metal1 over both anode strips of one finger from the bus below, and the bars over them
    from their lower end; returns the pair's record for the path table."""
    w, half = spec.width, spec.anode_metal / 2
    centres = sorted({x + (shape.dbbox().left + shape.dbbox().right) / 2
                      for shape in finger.shapes(layer(cell, "Metal1")).each()})
    for centre in centres:
        box(cell, "Metal1", centre - half, y - STRAP, centre + half, y + w)
    bar = (centres[0] - half, centres[-1] + half)
    box(cell, "Metal1", bar[0], y - STRAP, bar[1], y)             # strap merged below the gate
    layers, reaches, cuts = {}, {}, {}
    for name, fraction in spec.anode_stack:
        layers[name], reaches[name] = bar[1] - bar[0], fraction
        top = y + w * fraction
        if name == "Metal2":
            counts = [stack(cell, centre - half, y - STRAP, centre + half, top, ["Metal1", "Metal2"])
                      for centre in centres]
            cuts["Via1"] = sum(count["Via1"] for count in counts)
        else:
            cuts.update(stack(cell, bar[0], y - STRAP, bar[1], top, [METALS[METALS.index(name) - 1], name]))
        box(cell, name, bar[0], y - STRAP, bar[1], top)
    strap = {"Metal1": bar[1] - bar[0], **layers}
    return {"x": sum(centres) / 2, "segments": segments(2 * spec.anode_metal, layers, reaches, w),
            "strap": strap, "cuts": cuts}


def diode_width(layout, spec):
    """From the left edge of the first tap to the right edge of the last."""
    finger = variant(layout, "pmos", w="1u", l=f"{LENGTH}u", ng=1)
    anode = finger.dbbox(finger.layout().layer(LAYERS["Activ"], 0)).width()
    return spec.fingers * (anode + 2 * TAP_SPACING) + (spec.fingers - 1) * spec.taps[1] + 2 * spec.taps[0]


def diode(cell, x, y, name):
    """Gated diode of pmos fingers with an n+ tap beside every anode strip, in its own n-well,
    its gate tied to the anode through rhigh beside the well. The anode strips reach down to
    the bus below and the taps up to the bus above, which esd draws."""
    spec = DIODES[name]
    w = spec.width
    finger = variant(cell.layout(), "pmos", w=f"{w:g}u", l=f"{LENGTH}u", ng=1)
    anode = finger.dbbox(layer(cell, "Activ"))
    strip = next(shape.dbbox() for shape in finger.shapes(layer(cell, "Metal1")).each())
    taps, anodes, records = db.Region(), db.Region(), {"taps": [], "pairs": []}
    widths = [spec.taps[0], *[spec.taps[1]] * (spec.fingers - 1), spec.taps[0]]
    metals = [spec.tap_metal[0], *[spec.tap_metal[1]] * (spec.fingers - 1), spec.tap_metal[0]]
    left = x
    for index, (width, metal) in enumerate(zip(widths, metals)):
        records["taps"].append(tap(cell, left, y, width, metal, spec))
        taps.insert(db.DBox(left, y, left + width, y + w).to_itype(cell.layout().dbu))
        left += width + TAP_SPACING
        if index == spec.fingers:
            break
        cell.insert(db.DCellInstArray(finger.cell_index(), db.DTrans(left - anode.left, y - anode.bottom)))
        anodes.insert(db.DBox(left, y, left + anode.width(), y + w).to_itype(cell.layout().dbu))
        records["pairs"].append(anode_pair(cell, finger, left - anode.left, y, spec))
        left += anode.width() + TAP_SPACING
    span = left - TAP_SPACING

    # gate tie beside the well
    gate_x = span + 0.45
    first_gate = x + widths[0] + TAP_SPACING + anode.width() / 2
    box(cell, "GatPoly", first_gate - 0.1, y + w + 0.1, gate_x + 0.15, y + w + 0.4)
    box(cell, "Cont", gate_x - 0.08, y + w + 0.17, gate_x + 0.08, y + w + 0.33)
    body = gate_x + 0.8
    low, high = resistor(cell, body, y + w + 0.25 - DIODE_RESISTOR - 0.28, DIODE_RESISTOR)
    box(cell, "Metal1", gate_x - 0.13, y + w + 0.12, high[0] + HEAD, y + w + 0.38)
    box(cell, "Metal1", low[0] - HEAD, y - 0.7, low[0] + HEAD, low[1])
    well = db.DBox(x - 0.31, y - 0.31, span + 0.31, y + w + 0.31)
    box(cell, "NWell", well.left, well.bottom, well.right, well.top)
    reach = int(round((TAP_SPACING + 0.005) / cell.layout().dbu))
    facing = anodes.edges().with_angle(90, False).inside_part(taps.sized(reach, 0))
    tapped = facing.length() * cell.layout().dbu
    return {"well": well, "tapped": tapped / spec.fingers, "left": x, "span": span, "anode_end": low[0] + HEAD,
            "fingers": spec.fingers, "width": w, "lead": spec.lead, "y": y, **records,
            "strip_contacts": sum(1 for shape in finger.shapes(layer(cell, "Cont")).each()
                                  if shape.dbbox().inside(strip))}


def esd(layout):
    """Forward and reverse strings stacked so that every bus between two diodes is the well
    of the lower one and the anode of the upper one. The ground landing below d3 and the block
    above d2 hold every metal up to TopMetal1 and are joined by the ground plate."""
    cell = layout.create_cell("core_esd")
    wells, y = {}, 0.0
    widest = max(diode_width(layout, spec) for spec in DIODES.values())
    for index, (name, spec) in enumerate(DIODES.items()):
        wells[name] = diode(cell, snap((widest - diode_width(layout, spec)) / 2), y, name)
        wells[name]["net"] = BUSES[index + 1]
        y += spec.width + DIODE_GAP
    edge = max(drawn["span"] for drawn in wells.values()) + 0.5
    right = max(edge + PLATE_STRIP, *(drawn["anode_end"] + 0.3 for drawn in wells.values()))

    # buses between the diodes, clear of the lower diode's gate lead beyond its taps
    stacked = list(wells.values())
    for low, up in zip(stacked, stacked[1:]):
        base, top = low["y"] + low["width"] + low["lead"], up["y"] - STRAP
        bottom = low["y"] + low["width"] + GAP_BELOW_GATE
        box(cell, "Metal1", low["left"], base, low["span"], top)
        box(cell, "Metal2", low["left"], base, low["span"], top)
        width = max(low["span"], up["span"])
        cuts = fill(cell, 0, bottom, width, top, "Metal1", "Metal2")
        box(cell, "Metal1", 0, top - 0.4, up["anode_end"], top)        # to the gate resistor
        up["bus"] = {"height": top - bottom, "reach": top - base, "width": width, "Via1": cuts["Via1"]}

    # ground landing below d3 and block above d2
    d3, d2 = wells["d3"], wells["d2"]
    landing = (-STRAP - BLOCK, -STRAP)
    under = fill(cell, 0, landing[0], d3["anode_end"], landing[1], "Metal1", "TopMetal1")
    beside = fill(cell, d3["anode_end"] + 0.3, landing[0], right, landing[1], "Metal1", "TopMetal1")
    top = d2["y"] + d2["width"]
    box(cell, "Metal1", 0, top + d2["lead"], d2["span"], top + GAP_BELOW_GATE)
    box(cell, "Metal2", 0, top + d2["lead"], d2["span"], top + GAP_BELOW_GATE)
    block = (top + GAP_BELOW_GATE, top + GAP_BELOW_GATE + BLOCK)
    above = fill(cell, 0, block[0], right, block[1], "Metal1", "TopMetal1")
    window = db.DBox(0, d3["y"], edge, d2["y"] + d2["width"])
    for name in PLATE:
        plate = db.Region(db.DBox(0, landing[0], right, block[1]).to_itype(layout.dbu))
        plate -= db.Region(window.to_itype(layout.dbu))
        cell.shapes(layer(cell, name)).insert(plate)
    d3["bus"] = {"under": under, "beside": beside, "width": right, "landing": landing,
                 "window": window}
    d2["block"] = {"cuts": above, "centre": sum(block) / 2}

    # The diodes are centred on each other and the pad is labelled at the middle of its bus, so
    # that the bus carries half the current each way; the wells carry none.
    labels = {name: ("Metal1", 0.2, drawn["y"] - 0.5) for name, drawn in zip(BUSES, stacked)}
    d1 = wells["d1"]
    labels["pad"] = ("Metal1", (d1["left"] + d1["span"]) / 2, d1["y"] - 0.5)
    labels["esdg"] = ("TopMetal1", right / 2, sum(landing) / 2)
    return cell, {"buses": labels, "wells": wells, "paths": string_paths(wells, labels)}


# TRIM BANK
def trim(layout):
    """Both branches with their switches at y = 0 and the ground bus below them."""
    cell = layout.create_cell("core_trim")
    lsb = switch(cell, 0, 0, TRIM_WIDTH, TRIM_FINGERS[0], left=1, grounded=("right",))
    msb = switch(cell, lsb["right"] + GAP, 0, TRIM_WIDTH, TRIM_FINGERS[1], left=0, grounded=("left",))
    box(cell, "Metal2", lsb["sides"]["right"][0], msb["bottom"], msb["sides"]["left"][1], msb["top"])
    right = msb["right"]
    columns = {"rg0": -3.5, "rd0": -2.0, "rd1": right + 1.5, "rg1": right + 3.0, "rdc": right + 4.5}
    heads = {name: resistor(cell, x, 1.0, RETURN_RESISTOR if name == "rdc" else TRIM_RESISTOR)
             for name, x in columns.items()}
    box(cell, "Metal1", -4.0, -0.8, columns["rdc"] + 1.0, 0.35)
    for name in ("rd0", "rd1", "rdc"):
        low = heads[name][0]
        box(cell, "Metal1", low[0] - HEAD, 0, low[0] + HEAD, low[1])

    # branch nodes, gates and plates
    top = heads["rd0"][1][1]
    plate_y = msb["height"] + 1.0
    rf_y = plate_y + max(length for _, length in TRIM_PLATES) + 1.5
    ports = {}
    for sw, side, drain, gate, (plate_w, plate_l), turn, port in (
            (lsb, "left", "rd0", "rg0", TRIM_PLATES[0], top + 1.2, "t0"),
            (msb, "right", "rd1", "rg1", TRIM_PLATES[1], top + 1.7, "t1")):
        bar = sum(sw["sides"][side]) / 2
        wire(cell, "Metal2", [(bar, sw["bottom"]), (bar, top), (heads[drain][1][0], top)], 0.32)
        via(cell, *heads[drain][1], "Metal1", "Metal2")
        via(cell, *sw["gate"], "Metal1", "Metal3")
        far = heads[gate][1]
        wire(cell, "Metal3", [sw["gate"], (sw["gate"][0], turn), (far[0], turn), far], 0.3)
        via(cell, *far, "Metal1", "Metal3")
        near = heads[gate][0]
        end = -5.0 if side == "left" else columns["rdc"] + 1.5
        via(cell, *near, "Metal1", "Metal2")
        wire(cell, "Metal2", [near, (end, near[1])], 0.3)
        ports[port] = (end - 0.1 if side == "left" else end + 0.1, near[1])
        plate_x = sw["centre"] - plate_w / 2
        device(cell, "cmim", plate_x, plate_y, w=f"{plate_w:g}u", l=f"{plate_l:g}u")
        via(cell, bar, plate_y + 0.5, "Metal2", "Metal5")
        box(cell, "Metal5", bar, plate_y - 0.6, plate_x, plate_y + 1.0)
        box(cell, "TopMetal1", plate_x + 0.04, plate_y + 1.0, plate_x + plate_w - 0.04, rf_y + 1.64)
    dc = heads["rdc"][1]
    via(cell, *dc, "Metal1", "TopMetal1")
    box(cell, "TopMetal1", lsb["centre"] - 0.82, rf_y, dc[0] + 0.82, rf_y + 1.64)
    box(cell, "TopMetal1", dc[0] - 0.82, dc[1], dc[0] + 0.82, rf_y)
    ports["rf"] = (lsb["centre"], rf_y + 0.82)
    ports["vss"] = (-3.8, -0.2)
    return cell, ports


# CORE
def core(layout, throws=2):
    """The SPDT's arms mirrored about J, or the SP4T's two such pairs mirrored about the ground
    bus between them, around one J landing."""
    if throws not in ARMS:
        raise ValueError(f"no core with {throws} throws")
    top = layout.create_cell("doors_core" if throws == 2 else "doors_sp4t_core")
    arm_cell, arm_ports = arm(layout, throws)
    esd_cell, esd_ports = esd(layout)
    trim_cell, trim_ports = trim(layout)
    series, nodes = arm_ports["series"], arm_ports["nodes"]
    end = arm_ports["end"] + 4.0
    size = esd_cell.dbbox()
    if throws == 2:
        arms = {"1": db.DTrans(), "2": db.DTrans(db.DTrans.M90)}
        j = (0, nodes["j"][1])

        # controls cross between the arms
        on, off = arm_ports["on"], arm_ports["off"]
        high = off + 1.2
        via(top, 1.0, on, "Metal3", "Metal4")
        via(top, -1.0, off, "Metal3", "Metal4")
        wire(top, "Metal4", [(1.0, on), (1.0, high), (-1.0, high), (-1.0, off)], 0.3)
        via(top, -2.0, on, "Metal3", "Metal5")
        via(top, 2.0, off, "Metal3", "Metal5")
        wire(top, "Metal5", [(-2.0, on), (-2.0, high + 1.0), (2.0, high + 1.0), (2.0, off)], 0.3)
        label(top, "Metal4", 0, high, "ctl")
        label(top, "Metal5", 0, high + 1.0, "ctl_b")

        # trim bank below, flipped so that its ground bus meets the arms' bus; ESD strings at
        # the arm ends and one below the arms beside the trim bank
        trim_at = db.DTrans(db.DTrans.M0, -6.0, -1.2)
        common = -3.0 - size.top
        if 16.0 + size.right + 2.0 > end + size.left:
            common = -2.0 + size.bottom - 2.0 - size.top
        strings = {"1": db.DTrans(end, -2.0), "2": db.DTrans(db.DTrans.M90, -end, -2.0),
                   "c": db.DTrans(16.0, common)}
    else:
        # The lower pair is the upper one mirrored about the middle of the arms' ground bus, so
        # the four series switches meet one J landing at its centre.
        middle = BUS_BOTTOM
        arms = {"1": db.DTrans(), "2": db.DTrans(db.DTrans.M90),
                "3": db.DTrans(db.DTrans.M0, 0, 2 * middle), "4": db.DTrans(db.DTrans.R180, 0, 2 * middle)}
        j = (0, middle)
        bar = series["sides"]["left"][1]
        box(top, "Metal2", -bar, 2 * middle - series["bottom"], bar, series["bottom"])

        # ESD strings at the arm ends, clear of the bus between the pairs; the trim bank and the
        # common port's string below the lower pair, the bank's ground bus strapped up to the
        # arms' bus between arms 3 and 4
        rise = middle + STRING_GAP - size.bottom
        strings = {"1": db.DTrans(end, rise), "2": db.DTrans(db.DTrans.M90, -end, rise),
                   "3": db.DTrans(db.DTrans.M0, end, 2 * middle - rise),
                   "4": db.DTrans(db.DTrans.R180, -end, 2 * middle - rise)}
        lowest = 2 * middle - arm_cell.dbbox().top
        trim_at = db.DTrans(db.DTrans.M0, -6.0, lowest - STRING_GAP - trim_cell.dbbox().top)
        strings["c"] = db.DTrans(16.0, lowest - STRING_GAP - size.top)
        box(top, "Metal1", -0.2, (trim_at * db.DPoint(0, 0)).y, 0.2, 2 * middle)

    drawn = {name: (arm_cell, arm_ports) for name in arms}
    for name, place in arms.items():
        cell, ports = drawn[name]
        top.insert(db.DCellInstArray(cell.cell_index(), place))
        for node, point in ports["nodes"].items():
            if node != "j":
                point = place * db.DPoint(*point)
                label(top, "Metal2", point.x, point.y, f"a{name}{node}")
        for bus in ("on", "off") if throws == 4 else ():
            point = place * db.DPoint(1.0, ports[bus])
            label(top, "Metal3", point.x, point.y, f"{bus}{name}")
    label(top, "Metal2", *j, "j")
    top.insert(db.DCellInstArray(trim_cell.cell_index(), trim_at))
    for name, point in trim_ports.items():
        point = trim_at * db.DPoint(*point)
        layer_name = {"rf": "TopMetal1", "vss": "Metal1"}.get(name, "Metal2")
        label(top, layer_name, point.x, point.y, "rfc" if name == "rf" else name)
    for suffix, place in strings.items():
        top.insert(db.DCellInstArray(esd_cell.cell_index(), place))
        for bus, (layer_name, *point) in esd_ports["buses"].items():
            point = place * db.DPoint(*point)
            label(top, layer_name, point.x, point.y, ("esd" if bus == "pad" else bus) + suffix)
    paths = series_paths(series, arm_ports["shunt"], j[1], nodes["n1"])
    return top, esd_ports["wells"], {**paths, **esd_ports["paths"]}


# WIRE RESISTANCE
# Outside the core each ESD ground is taken to the IP's ground pad on a TopMetal2 strap 10 um
# wide and 100 um long, which lands on the TopMetal1 of the esdg landing with every TopVia2 that
# fits there.
GROUND_STRAP = ("TopMetal2", 100.0, 10.0)
BUS = ("Metal1", "Metal2")              # every bus of the ESD cell but the ground landing and block


def switch_strips(path, side, kind):
    strip, shares = side[0][0], [share for _, share in side]
    if any((other["cuts"], other["widths"], other["reach"]) != (strip["cuts"], strip["widths"], strip["reach"])
           for other, _ in side):
        raise ValueError(f"the {kind} strips differ in their cuts, widths or Metal2 reach")
    segments = [(0.0, strip["reach"], strip["widths"])]
    if strip["reach"] < 1:
        segments.append((strip["reach"], 1.0, {"Metal1": strip["widths"]["Metal1"]}))
    path.drained(f"{kind} strips", strip["right"] - strip["left"], segments, shares)
    path.cuts(f"Via1 on each {kind} strip", "Via1", strip["cuts"]["Via1"], shares)
    path.cuts(f"contacts on each {kind} strip", "Cont", strip["cuts"]["Cont"], shares)
    return strip, shares


def series_paths(series, shunt, j_y, n1):
    """The selected arm's series switch: from the j label to its drains and from its sources to
    the n1 label. The mirrored half of the J bar is left out."""
    shares, strips = edge_shares(SERIES[1]), list(enumerate(series["strips"]))
    drains = [(strip, 2 * shares[index]) for index, strip in strips if index % 2 == series["left"]]
    sources = [(strip, 2 * shares[index]) for index, strip in strips if index % 2 != series["left"]]

    j_path = Path("rf_j", "j label", "drain strips of the series switch")
    bar = series["sides"]["left"][1]
    j_path.feed("J bar", "Metal2", bar, [(abs(strip["y"] - j_y), share) for strip, share in drains])
    strip, shares = switch_strips(j_path, drains, "drain")
    j_path.strap("drain straps", "Metal2", strip["left"] - bar, strip["widths"]["Metal2"], shares)

    n1_path = Path("rf_n1", "source strips of the series switch", "a1n1 label")
    strip, shares = switch_strips(n1_path, sources, "source")
    low, high = series["sides"]["right"]
    n1_path.strap("source straps", "Metal2", low - strip["right"], strip["widths"]["Metal2"], shares)
    strap = shunt["sides"]["left"][1] - low            # the n1 strap beside the first shunt
    taps = [(abs(strip["y"] - n1[1]), share) for strip, share in sources] + [(shunt["top"] - n1[1], 0.0)]

    def width(distance):
        return strap if n1[1] + distance < shunt["top"] else high - low

    n1_path.feed("source bar", "Metal2", width, taps)
    n1_path.strap("n1 strap to the label", "Metal2", n1[0] - (low + high) / 2,
                  shunt["top"] - shunt["bottom"])
    return {"rf_j": j_path, "rf_n1": n1_path}


def above(layers, lowest):
    """Share of the current in the layers of a stack from lowest up, in proportion to their
    conductance; layers names them, or gives each one's width."""
    widths = layers if isinstance(layers, dict) else dict.fromkeys(layers, 1.0)
    return sum(share for name, share in split(widths).items() if METALS.index(name) >= METALS.index(lowest))


def anode_pairs(path, diode):
    """Anode strips of a diode, each finger's two as one pair under its bars, from the bus below."""
    pair, count = diode["pairs"][0], diode["fingers"]
    shares = [1 / count] * count
    path.stack("anode straps", STRAP, pair["strap"], shares)
    path.drained("anode pairs", diode["width"], pair["segments"], shares)
    fed = pair["segments"][0][2]
    for cut, number in pair["cuts"].items():
        path.cuts(f"{cut} under the anode bars", cut, number, [above(fed, CUT_ABOVE[cut]) * share for share in shares])
    path.cuts("contacts on each anode strip", "Cont", diode["strip_contacts"], [1 / (2 * count)] * 2 * count)


def anode_side(path, diode, where):
    """Anode bus of a diode and its anode pairs; where(x) gives the side of the fed point that a
    pair at x is on and its distance from it."""
    sides = {}
    for pair in diode["pairs"]:
        side, distance = where(pair["x"])
        sides.setdefault(side, []).append((distance, 1 / diode["fingers"]))
    for side, taps in sides.items():
        path.feed("anode bus" + side, BUS, diode["bus"]["height"], taps)
    anode_pairs(path, diode)


def tap_side(path, diode):
    """Well taps of a diode up to the bus above it, the outer ones and those between fingers."""
    count = diode["fingers"]
    groups = {"outer": (diode["taps"][::count], 1 / (2 * count)), "inner": (diode["taps"][1:-1], 1 / count)}
    for kind, (taps, share) in groups.items():
        if not taps:
            continue
        record, shares = taps[0], [share] * len(taps)
        fed = record["segments"][0][2]
        path.drained(f"{kind} taps", diode["width"], record["segments"], shares)
        path.stack(f"{kind} tap leads", diode["lead"], fed, shares)
        for cut, number in record["cuts"].items():
            path.cuts(f"{cut} under the {kind} taps' upper layers", cut, number,
                      [above(fed, CUT_ABOVE[cut]) * share for share in shares])
        path.cuts(f"contacts on each {kind} tap", "Cont", record["contacts"], shares)


def ladder(path, where, cuts, shares):
    """Cut arrays of a stacked block, each level carrying its share of the current."""
    for cut, share in shares.items():
        if share > 0:
            path.cuts(f"{cut} {where}", cut, cuts[cut], [share])


def string_paths(wells, labels):
    """Forward string d1 d2 from pad to esdg, reverse string d3 d4 from esdg to pad."""
    d1, d2, d3, d4 = (wells[name] for name in ("d1", "d2", "d3", "d4"))
    pad, esdg = labels["pad"][1:], labels["esdg"][1:]
    metal2 = above(BUS, "Metal2")
    paths = {}

    def about_pad(x):
        return (", left of the label" if x < pad[0] else ", right of the label"), abs(x - pad[0])

    path = paths["pad_forward"] = Path("pad_forward", "pad label", "anode strips of d1")
    path.cuts("Via1 in the pad bus", "Via1", d1["bus"]["Via1"], [metal2])
    anode_side(path, d1, about_pad)

    path = paths["pad_reverse"] = Path("pad_reverse", "well taps of d4", "pad label")
    tap_side(path, d4)
    path.strap("pad bus up to the label", BUS, pad[1] - (d4["y"] + d4["width"] + d4["lead"]),
               d4["span"] - d4["left"])
    sides = {}
    for record, share in zip(d4["taps"], edge_shares(d4["fingers"])):
        side, distance = about_pad(record["x"])
        sides.setdefault(side, []).append((distance, share))
    for side, taps in sides.items():
        path.feed("pad bus" + side, BUS, d1["bus"]["height"], taps)
    path.cuts("Via1 in the pad bus", "Via1", d1["bus"]["Via1"], [metal2])

    for name, lower, upper in (("fmid", d1, d2), ("rmid", d3, d4)):
        path = paths[name] = Path(name, "well taps of the lower diode", "anode strips of the upper one")
        shared = (max(lower["left"], upper["left"]), min(lower["span"], upper["span"]))
        tap_side(path, lower)
        path.strap("bus up to the upper diode", BUS, upper["bus"]["reach"], shared[1] - shared[0])
        anode_side(path, upper, lambda x: ("", max(0.0, shared[0] - x, x - shared[1])))

    # ground plate between the block above d2 and the landing below d3
    rising = {"Via1": 1 - metal2, "Via2": 1.0, "Via3": 1.0, "Via4": above(PLATE, "Metal5"),
              "TopVia1": above(PLATE, "TopMetal1")}
    landing = d3["bus"]["landing"]
    cuts = {cut: d3["bus"]["under"][cut] + d3["bus"]["beside"][cut] for cut in d3["bus"]["under"]}

    path = paths["ground_forward"] = Path("ground_forward", "well taps of d2", "esdg label")
    tap_side(path, d2)
    ladder(path, "up the block above d2", d2["block"]["cuts"], rising)
    window = d3["bus"]["window"]
    path.stack("ground plate", d2["block"]["centre"] - esdg[1] - window.height(),
               {name: d3["bus"]["width"] for name in PLATE})
    path.stack("ground plate beside the diodes", window.height(),
               {name: d3["bus"]["width"] - window.right for name in PLATE})
    ladder(path, "up the ground landing", cuts, {"TopVia1": 1 - above(PLATE, "TopMetal1")})

    path = paths["ground_reverse"] = Path("ground_reverse", "esdg label", "anode strips of d3")
    path.strap("landing to the cuts under d3", "TopMetal1", esdg[0] - d3["anode_end"] / 2,
               landing[1] - landing[0])
    ladder(path, "down the landing under d3", d3["bus"]["under"],
           {"TopVia1": 1.0, "Via4": 1.0, "Via3": 1.0, "Via2": 1.0, "Via1": 1 - metal2})
    path.strap("landing up to the anode straps", BUS, (landing[1] - landing[0]) / 2,
               d3["anode_end"])
    anode_pairs(path, d3)
    return paths


def ground_strap(bus):
    """From the esdg landing's TopMetal1 through every TopVia2 that fits on it."""
    cut, size, space, below, upper = CUTS["TopMetal2"]
    count = (len(cut_positions(0, bus["width"], size, space, max(below, upper)))
             * len(cut_positions(*bus["landing"], size, space, max(below, upper))))
    path = Path("ground_strap", "esdg label", "the IP's ground pad, outside the core (assumed)")
    path.cuts("onto the strap", cut, count)
    path.strap("strap", *GROUND_STRAP)
    return path


# PROBES
def probe(layout):
    cell = layout.create_cell("doors_probe")
    sw = switch(cell, 0, 0, *SERIES, left=1, reach=SERIES_REACH)
    via(cell, *sw["gate"], "Metal1", "Metal2")
    wire(cell, "Metal2", [sw["gate"], (sw["gate"][0], sw["height"] + 0.6)], 0.3)
    middle = (sw["bottom"] + sw["top"]) / 2
    label(cell, "Metal2", sum(sw["sides"]["left"]) / 2, middle, "d")
    label(cell, "Metal2", sum(sw["sides"]["right"]) / 2, middle, "s")
    label(cell, "Metal2", sw["gate"][0], sw["height"] + 0.5, "g")
    label(cell, "Metal1", sw["centre"], 0.19, "b")
    return cell


def shunt_probe(layout, name="doors_probe_shunt", fingers=SHUNT[1]):
    """One shunt switch as the arm draws it, its source strips on the ring."""
    cell = layout.create_cell(name)
    sw = switch(cell, 0, 0, SHUNT[0], fingers, left=1, grounded=("right",))
    via(cell, *sw["gate"], "Metal1", "Metal2")
    wire(cell, "Metal2", [sw["gate"], (sw["gate"][0], sw["height"] + 0.6)], 0.3)
    label(cell, "Metal2", sum(sw["sides"]["left"]) / 2, (sw["bottom"] + sw["top"]) / 2, "d")
    label(cell, "Metal2", sw["gate"][0], sw["height"] + 0.5, "g")
    label(cell, "Metal1", sw["centre"], 0.19, "b")
    return cell


def esd_probe(layout):
    """One ESD cell with its buses labelled as the core labels them at a pad."""
    cell = layout.create_cell("doors_probe_esd")
    esd_cell, ports = esd(layout)
    cell.insert(db.DCellInstArray(esd_cell.cell_index(), db.DTrans()))
    for bus, (layer_name, x, y) in ports["buses"].items():
        label(cell, layer_name, x, y, bus)
    return cell


def trim_probe(layout):
    """The trim bank with its ports labelled as in the core."""
    cell = layout.create_cell("doors_probe_trim")
    trim_cell, ports = trim(layout)
    cell.insert(db.DCellInstArray(trim_cell.cell_index(), db.DTrans()))
    for name, (x, y) in ports.items():
        label(cell, {"rf": "TopMetal1", "vss": "Metal1"}.get(name, "Metal2"), x, y, name)
    return cell


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def report(name, top, wells, paths, throws):
    """Well sizes, the path table with the values for the top, and the current density table."""
    size = top.dbbox()
    print(f"{name} {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")
    print(f"taps {TAP_SPACING:g} um from the anode strips")
    for diode, drawn in wells.items():
        well, ohms = drawn["well"], well_resistance(drawn["tapped"])
        print(f"{diode} n-well on {drawn['net']}: w={well.width():.2f}u l={well.height():.2f}u, "
              f"tapped edge {drawn['tapped']:.2f} um per finger, {ohms:.3g} ohm per finger, "
              f"{ohms / drawn['fingers']:.3g} ohm for {drawn['fingers']} fingers")

    # path table and the values for the top
    strap = ground_strap(wells["d3"]["bus"])
    pads = ["c", *map(str, range(1, throws + 1))]
    placed = {"xrj": paths["rf_j"].ohm, " ".join(f"xrn{pad}" for pad in pads[1:]): paths["rf_n1"].ohm,
              " ".join(f"xrp{pad}" for pad in pads): max(paths["pad_forward"].ohm, paths["pad_reverse"].ohm),
              " ".join(f"xrg{pad}" for pad in pads): max(paths["ground_forward"].ohm, paths["ground_reverse"].ohm)
              + strap.ohm}
    figures = ", ".join(f"{key} {value:g}" for key, value in {**SHEET, **CUT}.items())
    lines = ["generated by layout/doors_core.py: series resistance of the drawn paths at 27 C, "
             f"in ohm per square or per cut {figures}"]
    for path in [*paths.values(), strap]:
        lines += path.table()
    lines += [f"top {names}: r={ohm:.2f}" for names, ohm in placed.items()]
    with open(f"{OUT}/{name}_wires.txt", "w") as table:
        table.write("\n".join(lines) + "\n")
    print("\n".join(lines[1:]))

    # current density at the 1 kV peak, stamped with the GDS written before
    found = current_density.rows({**paths, "ground_strap": strap})
    for row in found:
        print(f"{row.path} {row.layer}: {row.density:.2f} MA/cm2, limit {row.limit:.2f}, "
              f"ratio {row.ratio:.3f}, in {row.where}")
    worst = max(found, key=lambda row: row.ratio)
    print(f"largest current density ratio {worst.ratio:.3f}, {worst.path} {worst.layer}")
    gds, table_path = current_density.files(name)
    with open(table_path, "w") as table:
        table.write(current_density.text(found, current_density.sha256(gds),
                                         {diode: (spec.fingers, spec.width) for diode, spec in DIODES.items()}, gds))


def main():
    os.makedirs(OUT, exist_ok=True)
    cores, layouts = {}, []
    for throws, name in ((2, "doors_core"), (4, "doors_sp4t_core")):
        layouts.append(new_layout())
        cores[name] = (*core(layouts[-1], throws), throws)
        layouts[-1].write(f"{OUT}/{name}.gds")
        lef.write(layouts[-1], cores[name][0], f"{OUT}/{name}.lef")
    first_shunt = functools.partial(shunt_probe, name="doors_probe_first_shunt", fingers=FIRST_SHUNT[0])
    for draw, name in ((probe, "doors_probe"), (shunt_probe, "doors_probe_shunt"), (first_shunt, "doors_probe_first_shunt"),
                       (esd_probe, "doors_probe_esd"), (trim_probe, "doors_probe_trim"), (driver.draw, "doors_sp4t_driver")):
        layout = new_layout()
        draw(layout)
        layout.write(f"{OUT}/{name}.gds")
    for name, drawn in cores.items():
        report(name, *drawn)


if __name__ == "__main__":
    import klayout.db as db
    main()
