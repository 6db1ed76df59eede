import sys
from dataclasses import dataclass
from pathlib import Path

from doors import hbm
from layout.doors_core import REFERENCE_SPACING, TAP_SPACING, TAPPED_STRIPS, WELL_RESISTANCE, well_resistance

DIODE = "sg13_lv_pmos"
SUBSTRATE_DEVICE = "sg13_lv_nmos"
GROUND = ("0", "gnd")
SOURCE = "build/extracted/doors_core.spice"
TARGET = "build/extracted/doors_core_own.spice"


class ExtractionError(ValueError):
    pass


@dataclass
class Element:
    where: str
    name: str
    nodes: list
    model: str
    params: dict


def number(text, where):
    value = hbm.number(text)
    if value is None:
        raise ExtractionError(f"{where}: '{text}' is not a number")
    return value


def read(text, source):
    """Comments, .subckt line, ports and elements of one flat extracted subcircuit."""
    joined = []
    for index, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("+"):
            if not joined:
                raise ExtractionError(f"{source}:{index}: continuation before any line")
            joined[-1][1] += " " + line[1:].strip()
        elif line:
            joined.append([index, line])
    comments = [line for _, line in joined if line.startswith("*")]
    body = [(index, line) for index, line in joined if not line.startswith("*")]
    if not body or not body[0][1].lower().startswith(".subckt "):
        raise ExtractionError(f"{source}: no .subckt line")
    if body[-1][1].lower() != ".ends" and not body[-1][1].lower().startswith(".ends "):
        raise ExtractionError(f"{source}: the subcircuit does not end in .ends (truncated file?)")
    elements = []
    for index, line in body[1:-1]:
        where = f"{source}:{index}"
        fields = line.split()
        kind = fields[0][0].lower()
        if kind in "rc" and len(fields) == 4:
            number(fields[3], where)
            elements.append(Element(where, fields[0], fields[1:3], "", {"value": fields[3]}))
            continue
        words = [field for field in fields[1:] if "=" not in field]
        pairs = [field.partition("=") for field in fields[1 + len(words):]]
        if kind != "x" or len(words) < 3 or any(not name or not value for name, _, value in pairs):
            raise ExtractionError(f"{where}: cannot read '{line}'")
        params = {name.lower(): value for name, _, value in pairs}
        elements.append(Element(where, fields[0], words[:-1], words[-1].lower(), params))
    return comments, body[0][1], body[0][1].split()[2:], elements


def line_of(element):
    if not element.model:
        return f"{element.name} {' '.join(element.nodes)} {element.params['value']}"
    params = " ".join(f"{name}={value}" for name, value in element.params.items())
    return f"{element.name} {' '.join(element.nodes)} {element.model} {params}"


def own(text, source=SOURCE):
    """Signoff's netlist with one well resistor per diode finger between its bulk and its well."""
    comments, header, ports, elements = read(text, source)
    if any("extracted by the project" in line or "own_extraction.py" in line for line in comments):
        raise ExtractionError(f"{source}: this is the project's own extraction, not Magic's "
                              "(signoff extract writes it while the cell names it; extract with -D own=)")
    ports = {port.lower() for port in ports}
    nets = ports | {node.lower() for element in elements for node in element.nodes}
    substrate = {element.nodes[-1].lower() for element in elements if element.model == SUBSTRATE_DEVICE}
    wells = []
    for element in (element for element in elements if element.model == DIODE):
        place = f"{element.where}: diode {element.name}"
        if len(element.nodes) != 4:
            raise ExtractionError(f"{place}: expected drain, gate, source and bulk")
        well = element.nodes[3]
        drain, _, source_net, bulk = (node.lower() for node in element.nodes)
        if bulk in GROUND or bulk in substrate or bulk not in ports:
            raise ExtractionError(f"{place}: bulk '{bulk}' is not a well net (a port that is neither "
                                  "ground nor the substrate)")
        if any(number(element.params.get(key, "1"), place) != 1 for key in ("ng", "m")):
            raise ExtractionError(f"{place}: expected one finger per device (ng = m = 1)")
        if "w" not in element.params:
            raise ExtractionError(f"{place}: no width")
        node = f"{element.name}_well"
        if node.lower() in nets:
            raise ExtractionError(f"{place}: net {node} exists already")
        element.nodes[3] = node

        # Magic gives the first finger on an anode net that net's Metal1 area and perimeter as
        # its source junction, so the drawn strip, equal to the drain, is written instead.
        if drain == source_net and "ad" in element.params and "pd" in element.params:
            element.params["as"] = element.params["ad"]
            element.params["ps"] = element.params["pd"]
        ohms = well_resistance(TAPPED_STRIPS * number(element.params["w"], place) * 1e6)
        wells.append(f"Rwell{len(wells)} {node} {well} {ohms:.6g}")
    if not wells:
        raise ExtractionError(f"{source}: no {DIODE} diode to give a well resistance")
    title = (f"* generated by layout/own_extraction.py from {source}: one well resistor per diode finger, "
             f"{WELL_RESISTANCE:g} ohm um per um of tapped edge at {REFERENCE_SPACING:g} um, "
             f"drawn at {TAP_SPACING:g} um")
    lines = [title, *comments, header, *map(line_of, elements), "* WELL RESISTANCE", *wells]
    return "\n".join(lines + [".ends"]) + "\n"


def main(argv):
    source = argv[1] if len(argv) > 1 else SOURCE
    target = argv[2] if len(argv) > 2 else TARGET
    try:
        result = own(Path(source).read_text(), source)
    except (OSError, ExtractionError) as error:
        print(f"own_extraction: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(result)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
