import sys
from pathlib import Path

import klayout.db as db

# Kit layer numbers of the metals, with the names of the kit's technology LEF (sg13g2_tech.lef)
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
DRAWING, TEXT = 0, 25
USES = {"vdd": "POWER", "vss": "GROUND", "esdg": "GROUND"}      # by name prefix; others are signals


class LefError(ValueError):
    pass


# find_layer, since layer() would add a missing layer to the caller's layout
def metal(layout, cell, number):
    index = layout.find_layer(number, DRAWING)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def pins(layout, cell, metals):
    """Each labelled port's shapes: the merged metal under each of its labels, by layer."""
    found, owner = {}, {}
    for number, name in METALS.items():
        index = layout.find_layer(number, TEXT)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            under = metals[number].interacting(spot)
            if under.is_empty():
                raise LefError(f"label {text.string} at ({text.x * layout.dbu:g}, {text.y * layout.dbu:g}) "
                               f"is on no {name} of cell {cell.name}")
            for polygon in under.each():
                key = (number, str(polygon))
                if owner.setdefault(key, text.string) != text.string:
                    raise LefError(f"labels {owner[key]} and {text.string} are on one {name} shape of cell {cell.name}")
                found.setdefault(text.string, {}).setdefault(number, db.Region()).insert(polygon)
    if not found:
        raise LefError(f"cell {cell.name} has no port labelled on metal")
    return found


def shapes(region, dbu):
    """RECT and POLYGON lines of a region."""
    lines = []
    for polygon in region.decompose_convex_to_region(db.Polygon.PO_horizontal).each():
        if polygon.is_box():
            box = polygon.bbox()
            points = [box.left, box.bottom, box.right, box.top]
            lines.append("RECT " + " ".join(f"{value * dbu:.3f}" for value in points) + " ;")
        else:
            points = [f"{point.x * dbu:.3f} {point.y * dbu:.3f}" for point in polygon.each_point_hull()]
            lines.append("POLYGON " + " ".join(points) + " ;")
    return lines


def write(layout, cell, path):
    """LEF abstract of a drawn analog block: its size, a pin for each label, the rest of its metal
    as obstruction."""
    dbu = layout.dbu
    outline = cell.bbox()
    if outline.empty():
        raise LefError(f"cell {cell.name} is empty")
    metals = {number: metal(layout, cell, number) for number in METALS}
    ports = pins(layout, cell, metals)

    # Shapes keep the GDS frame, and ORIGIN brings the outline's lower left corner to 0, 0.
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  ORIGIN {-outline.left * dbu:.3f} {-outline.bottom * dbu:.3f} ;",
             f"  SIZE {outline.width() * dbu:.3f} BY {outline.height() * dbu:.3f} ;"]

    # PINS
    for name in sorted(ports):
        use = next((use for prefix, use in USES.items() if name.startswith(prefix)), "SIGNAL")
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for number, region in ports[name].items():
            lines.append(f"      LAYER {METALS[number]} ;")
            lines += ["        " + line for line in shapes(region, dbu)]
        lines += ["    END", f"  END {name}"]

    # OBSTRUCTION
    lines.append("  OBS")
    for number, region in metals.items():
        rest = region - sum((layers.get(number, db.Region()) for layers in ports.values()), db.Region())
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {METALS[number]} ;")
        lines += ["      " + line for line in shapes(rest, dbu)]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def main(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"missing {gds}; make layout writes it")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(gds.stem)
    if cell is None:
        raise LefError(f"{gds} has no cell {gds.stem}")
    path = write(layout, cell, gds.with_suffix(".lef"))
    print(f"wrote {path}")


# Under klayout -r the GDS comes from -rd gds=PATH, since klayout keeps its own arguments. Its
# sys.exit returns 0 for a message, so the message is printed and the exit code given apart.
if __name__ == "__main__":
    try:
        for source in sys.argv[1:] or [globals().get("gds", "build/gds/doors_core.gds")]:
            main(source)
    except (OSError, LefError) as err:
        print(f"lef: {err}", file=sys.stderr)
        sys.exit(1)
