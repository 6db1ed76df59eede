import os

import klayout.db as db

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19, "NWell": 31}
OUT = "build/gds"
LENGTH = "0.13u"

# STAGES
# Left to right: the trim buffers, the chains of arms 2 and 1, the decoder gates of arms 1 and 2,
# the select and enable inverters, the decoder gates of arms 3 and 4, and their chains. The
# decoder sits around the inverters to keep the literals' wires short. With each arm's gate
# beside its chains, the true literals carried about 23 fF of wire, mostly coupling to the
# other literals, and nand2's dip at the change from arm 4 to arm 1 reached on2 at full swing.
# An inverter is (input, output, nmos w, fingers, pmos w, fingers).
TRIM = [("trim0", "trim0_b", 0.5, 1, 1, 1), ("trim0_b", "t0", 0.5, 1, 1, 1),
        ("trim1", "trim1_b", 0.5, 1, 1, 1), ("trim1_b", "t1", 0.5, 1, 1, 1)]
LITERAL_INVERTERS = [("sel1", "sel1_b", 1, 1, 2.5, 1), ("sel1_b", "sel1_t", 2, 1, 5, 2),
                     ("sel0", "sel0_b", 1, 1, 2.5, 1), ("sel0_b", "sel0_t", 2, 1, 5, 2),
                     ("en", "en_b", 1, 1, 2.5, 1), ("en_b", "en_t", 3, 2, 7.5, 3)]
LITERALS = {1: ("sel1_b", "sel0_b"), 2: ("sel1_b", "sel0_t"), 3: ("sel1_t", "sel0_b"), 4: ("sel1_t", "sel0_t")}
NAND_NMOS = (3, 2)
NAND_PMOS = (2.5, 1)
PORTS = ["sel1", "sel0", "en", "trim0", "trim1", "on1", "on2", "on3", "on4", "off1", "off2", "off3", "off4",
         "t0", "t1"]


def chains(arm):
    nand = f"nand{arm}"
    return [(nand, f"off{arm}_pre", 1, 1, 2.5, 1), (f"off{arm}_pre", f"off{arm}", 4, 2, 10, 4),
            (nand, f"on{arm}_a", 1, 1, 2.5, 1), (f"on{arm}_a", f"on{arm}_b", 2, 1, 5, 2),
            (f"on{arm}_b", f"on{arm}", 4, 2, 10, 4)]


# GEOMETRY (um)
# Every device has its gate pad beside its first or last strip on the channel side, its odd
# strips joined by a bar on the channel side, and its even strips drawn out to the rail. The
# channel between the rows holds Metal1 tracks, which Metal2 drops from the pads and bars meet.
PITCH = 0.51                    # of the kit's mos strips, which sit 0.07 inside the Activ
GAP = 0.3                       # between columns
NMOS_EDGE = 3.0                 # top of the nmos Activ
TRACKS = 5
TRACK_PITCH = 0.44
TRACK_WIDTH = 0.26
DROP = 0.26                     # Metal2
VIA_END = 0.145                 # Via1 half size and end enclosure
FIRST_TRACK = 0.79              # from the channel-side Activ edge
PMOS_EDGE = NMOS_EDGE + 2 * FIRST_TRACK + (TRACKS - 1) * TRACK_PITCH
VSS_RAIL = (0.0, 0.75)
VDD_RAIL = (PMOS_EDGE + 2.7, PMOS_EDGE + 4.0)
PTAP = (0.15, 0.5)              # bottom and height of the substrate tap
NTAP = (PMOS_EDGE + 2.9, 1.0)   # 1 um, since the ntap's nBuLay must be 1 um wide (NBL.a)
PSD_TOP = PMOS_EDGE + 2.8


def box(cell, name, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(cell.layout().layer(LAYERS[name], 0)).insert(shape)


def label(cell, name, x, y, text):
    cell.shapes(cell.layout().layer(LAYERS[name], 25)).insert(db.DText(text, x, y))


def via(cell, x, y):
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def width(fingers):
    return 0.3 + PITCH * fingers


def pcell(cell, name, x, y, **params):
    variant = cell.layout().create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))


def mos(cell, kind, x, w, fingers, pad="left", far=None):
    """One kit mos with its Activ from x; far is where its even strips end, the rail by default.
    Returns the gate pad's and the first odd strip's drop points."""
    side = 1 if kind == "nmos" else -1                  # towards the channel
    edge = NMOS_EDGE if kind == "nmos" else PMOS_EDGE
    finger = w / fingers
    back = edge - side * finger
    pcell(cell, kind, x, min(edge, back), w=f"{w:g}u", l=LENGTH, ng=fingers)
    if far is None:
        far = VSS_RAIL[1] if kind == "nmos" else VDD_RAIL[0]
    strips = [x + 0.15 + PITCH * index for index in range(fingers + 1)]

    # even strips out to the rail, odd ones into their bar
    for centre in strips[::2]:
        box(cell, "Metal1", centre - 0.08, back, centre + 0.08, far)
    for centre in strips[1::2]:
        box(cell, "Metal1", centre - 0.08, edge, centre + 0.08, edge + side * 0.46)
    box(cell, "Metal1", strips[1] - VIA_END, edge + side * 0.2, strips[1::2][-1] + VIA_END, edge + side * 0.46)

    # gate pad
    centre = x - 0.26 if pad == "left" else x + width(fingers) + 0.26
    poly = (min(centre - 0.15, x + 0.34), max(centre + 0.15, x + 0.47 + PITCH * (fingers - 1)))
    box(cell, "GatPoly", poly[0], edge + side * 0.1, poly[1], edge + side * 0.28)
    box(cell, "GatPoly", centre - 0.15, edge + side * 0.1, centre + 0.15, edge + side * 0.4)
    box(cell, "Cont", centre - 0.08, edge + side * 0.17, centre + 0.08, edge + side * 0.33)
    box(cell, "Metal1", centre - 0.15, edge + side * 0.1, centre + 0.15, edge + side * 0.4)
    return (centre, edge + side * 0.25), (strips[1], edge + side * 0.33)


def inverter(cell, x, drops, input_net, output_net, nmos_w, nmos_fingers, pmos_w, pmos_fingers):
    left = x + 0.41
    for kind, w, fingers in (("nmos", nmos_w, nmos_fingers), ("pmos", pmos_w, pmos_fingers)):
        gate, odd = mos(cell, kind, left, w, fingers)
        drops += [(input_net, *gate), (output_net, *odd)]
    return left + width(max(nmos_fingers, pmos_fingers)) + GAP


def nand(cell, x, drops, arm):
    """Three-input NAND with en_t next to the output. The two upper nmos join their even strips
    (nand_x) on a bar below them and the two lower ones their odd strips (nand_y) on the channel
    side, so the stack needs no track of its own."""
    output, (upper, lower) = f"nand{arm}", LITERALS[arm]
    first = x + 0.41
    second = first + 1.9
    third = second + 1.6
    bar = NMOS_EDGE - NAND_NMOS[0] / NAND_NMOS[1] - 0.2       # top of the nand_x bar
    gate, odd = mos(cell, "nmos", first, *NAND_NMOS, far=bar - 0.26)
    drops += [("en_t", *gate), (output, *odd)]
    gate, _ = mos(cell, "nmos", second, *NAND_NMOS, far=bar - 0.26)
    drops.append((upper, *gate))
    gate, _ = mos(cell, "nmos", third, *NAND_NMOS, pad="right")
    drops.append((lower, *gate))
    box(cell, "Metal1", first + 0.07, bar - 0.26, second + width(2) - 0.07, bar)
    box(cell, "Metal1", second + 0.66, NMOS_EDGE + 0.2, third + 0.66, NMOS_EDGE + 0.46)

    # pmos gates on the nmos gates' drops
    for net, left in (("en_t", first), (upper, second), (lower, third + width(2) + 0.52)):
        gate, odd = mos(cell, "pmos", left, *NAND_PMOS)
        drops += [(net, *gate), (output, *odd)]
    return third + width(2) + 0.52 + width(1) + GAP


def route(cell, drops):
    """Metal1 tracks in the channel, given by the left-edge rule, and a Metal2 drop from each pad
    or bar to its net's track. A net whose drops share one x is a Metal2 line alone."""
    nets = {}
    for net, x, y in drops:
        nets.setdefault(net, []).append((x, y))
    columns = sorted({(x, net) for net, points in nets.items() for x, _ in points})
    for (x, net), (other_x, other) in zip(columns, columns[1:]):
        if net != other and other_x - x < DROP + 0.21:
            raise ValueError(f"the drops of {net} and {other} at x = {x:.2f} um are too close")

    ends, tracks = [], {}
    for net in sorted(nets, key=lambda net: min(nets[net])):
        xs = [x for x, _ in nets[net]]
        if max(xs) - min(xs) < 1e-6:
            continue
        left, right = min(xs) - VIA_END, max(xs) + VIA_END
        free = [index for index, end in enumerate(ends) if end + 0.18 <= left]
        index = free[0] if free else len(ends)
        ends[index:index + 1] = [right]
        tracks[net] = NMOS_EDGE + FIRST_TRACK + index * TRACK_PITCH
        box(cell, "Metal1", left, tracks[net] - TRACK_WIDTH / 2, right, tracks[net] + TRACK_WIDTH / 2)
    if len(ends) > TRACKS:
        raise ValueError(f"the channel needs {len(ends)} tracks and holds {TRACKS}")

    for net, points in nets.items():
        for x, y in points:
            via(cell, x, y)
            if net in tracks:
                via(cell, x, tracks[net])
                span = (y, tracks[net])
            else:
                span = [other for _, other in points]
            box(cell, "Metal2", x - DROP / 2, min(span) - VIA_END, x + DROP / 2, max(span) + VIA_END)
    return nets


def draw(layout):
    cell = layout.create_cell("doors_sp4t_driver")
    drops, x = [], 0.0
    stages = [*TRIM, *chains(2)[::-1], *chains(1)[::-1], 1, 2, *LITERAL_INVERTERS, 3, 4, *chains(3), *chains(4)]
    for stage in stages:                # an arm's number stands for its decoder gate
        x = nand(cell, x, drops, stage) if isinstance(stage, int) else inverter(cell, x, drops, *stage)
    nets = route(cell, drops)

    # rails, taps and wells
    box(cell, "Metal1", 0, VSS_RAIL[0], x, VSS_RAIL[1])
    box(cell, "Metal1", 0, VDD_RAIL[0], x, VDD_RAIL[1])
    pcell(cell, "ptap1", 0, PTAP[0], w=f"{x:g}u", l=f"{PTAP[1]:g}u")
    pcell(cell, "ntap1", 0, NTAP[0], w=f"{x:g}u", l=f"{NTAP[1]:g}u")
    box(cell, "pSD", 0, PMOS_EDGE - 0.3, x, PSD_TOP)
    box(cell, "NWell", -0.31, PMOS_EDGE - 0.31, x + 0.31, NTAP[0] + NTAP[1] + 0.31)

    # ports
    for port in PORTS:
        port_x, port_y = nets[port][0]
        label(cell, "Metal2", port_x, port_y, port)
    label(cell, "Metal1", x / 2, sum(VSS_RAIL) / 2, "vss")
    label(cell, "Metal1", x / 2, sum(VDD_RAIL) / 2, "vdd")
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = draw(layout)
    os.makedirs(OUT, exist_ok=True)
    layout.write(f"{OUT}/doors_sp4t_driver.gds")
    size = cell.dbbox()
    print(f"doors_sp4t_driver {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")
