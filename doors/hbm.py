import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
GROUND = ("0", "gnd")

# ZAPS
LEVELS = {"500v": 500.0, "1kv": 1000.0}
POLARITIES = {"positive": 1, "negative": -1}
HBM_FARAD = 100e-12
HBM_OHM = 1500.0
HBM_HENRY = 7.5e-6              # 2.2 L / R gives the 10 ns rise
STOP_S = 100e-9                 # every peak falls near 18 ns
REFERENCE_STOP_S = 400e-9       # so a later peak would show in make solver-check

# port counts of the kit's subcircuits, read from its ngspice model files
KIT_CELLS = {
    "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
    "sg13_hv_svaricap": 4, "rhigh": 3, "rppd": 3, "rsil": 3, "rparasitic": 2,
    "cap_cmim": 2, "cap_rfcmim": 3, "cparasitic": 2, "ddnwpsub": 2, "dpwdnw": 2,
    "isolbox": 3, "dantenna": 2, "dpantenna": 2, "ntap1": 2, "ptap1": 2,
    "schottky_nbl1": 3, "nmoscl_2": 2, "nmoscl_4": 2, "diodevdd_2kv": 3, "diodevdd_4kv": 3,
    "diodevss_2kv": 3, "diodevss_4kv": 3, "pnpmpa": 3, "bondpad": 1,
    "npn13g2": 4, "npn13g2l": 4, "npn13g2v": 4,
    "npn13g2_5t": 5, "npn13g2l_5t": 5, "npn13g2v_5t": 5,
}

# nodes of the primitive elements; None means "two or more, then a model or value"
ELEMENT_NODES = {"x": None, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
                 "e": 4, "g": 4, "m": 4, "j": 3, "z": 3, "t": 4, "o": 4, "s": 4, "w": 2,
                 "q": 3, "k": 0, "n": None, "a": None, "p": None, "u": None, "y": None}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    pass


class WaveformError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict
    line: int
    values: list = field(default_factory=list)      # fields after the nodes of a primitive


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Netlist:
    subcircuits: dict
    instances: list
    globals: set


@dataclass
class Device:
    path: str
    model: str
    nodes: dict
    count: int
    params: dict


@dataclass
class Leaf:
    path: str
    cell: str           # kit cell, or the letter of a primitive element
    nodes: list
    params: dict
    values: list


@dataclass
class Diode:
    path: str
    anode: str
    body: str
    well: str
    fingers: int
    width_um: float
    resistors: dict     # ohm of each well resistance between body and well, by path


@dataclass
class Group:
    fingers: int
    width_um: float
    well_ohm: float


@dataclass
class Pair:
    volts: float
    device: str
    terminals: tuple
    nodes: tuple
    time: float


def number(text):
    """SPICE number with its scale suffix, e.g. 10u or 1.5meg; None if it is an expression."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        return None
    value, unit = float(match.group(1)), match.group(2)
    for suffix in ("meg", "mil", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if unit.startswith(suffix):
            return value * SUFFIX[suffix]
    return value


# READING

def code(raw):
    """One physical line without its comment; empty for a comment line."""
    line = raw.split(";", 1)[0]
    line = re.split(r"\s\$\s|\s\$$", line, maxsplit=1)[0].strip()
    return "" if line.startswith("*") else line


def statements(text):
    """Physical line indices (from 0) of each statement, continuations joined, comments left out."""
    groups = []
    for index, raw in enumerate(text.splitlines()):
        line = code(raw)
        if not line:
            continue
        if line.startswith("+"):
            if not groups:
                raise NetlistError(f"line {index + 1}: continuation with nothing to continue")
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def joined(lines, group):
    """Text of one statement from its physical lines, in the case written."""
    parts = [code(lines[group[0]])] + [code(lines[index])[1:].strip() for index in group[1:]]
    return " ".join(part for part in parts if part)


def logical_lines(text):
    """Join continuations, drop comments and lower the case, as ngspice does."""
    lines = text.splitlines()
    return [(group[0] + 1, joined(lines, group).lower()) for group in statements(text)]


def tokens(line):
    """Split on blanks, keeping {..}, (..) and '..' expressions whole and 'key = value' as one token."""
    line = re.sub(r"\s*=\s*", "=", line)
    parts, current, depth, quoted = [], "", 0, False
    for char in line:
        if char == "'":
            quoted = not quoted
        elif not quoted and char in "{(":
            depth += 1
        elif not quoted and char in "})":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"unbalanced brackets in: {line}")
        if char.isspace() and depth == 0 and not quoted:
            if current:
                parts.append(current)
            current = ""
        else:
            current += char
    if depth != 0 or quoted:
        raise NetlistError(f"unbalanced brackets or quotes in: {line}")
    if current:
        parts.append(current)
    return parts


def split_params(parts):
    """Positional tokens, then key=value pairs."""
    positional, params = [], {}
    for part in parts:
        if "=" in part:
            key, value = part.split("=", 1)
            if not key or not value:
                raise NetlistError(f"parameter without a name or value: {part}")
            params[key] = value
        elif params:
            raise NetlistError(f"positional field {part} after parameters")
        else:
            positional.append(part)
    return positional, params


def parse(text):
    """Read subcircuits and top-level instances from SPICE text; raise NetlistError on anything unread."""
    subcircuits, top, global_nodes = {}, [], set()
    current = None
    for line_number, line in logical_lines(text):
        parts = tokens(line)
        keyword = parts[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {line_number}: .subckt {parts[1:2]} inside {current.name}")
            positional, _ = split_params(parts[1:])
            if not positional:
                raise NetlistError(f"line {line_number}: .subckt without a name")
            current = Subcircuit(positional[0], positional[1:])
            start = line_number
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {line_number}: .ends without .subckt")
            if len(parts) > 1 and parts[1] != current.name:
                raise NetlistError(f"line {line_number}: .ends {parts[1]} closes {current.name}")
            # ngspice keeps the first of two definitions and ignores the next with a warning. A
            # cell list that holds a parent and its children defines the children twice, which
            # is harmless while both copies agree.
            first = subcircuits.setdefault(current.name, current)
            if _content(first) != _content(current):
                raise NetlistError(f"line {start}: subcircuit {current.name} defined twice, differently")
            current = None
        elif keyword in (".include", ".inc", ".lib") and current is not None:
            raise NetlistError(f"line {line_number}: {keyword} inside {current.name} is not followed")
        elif keyword == ".global":
            global_nodes.update(parts[1:])
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            continue
        else:
            instance = element(parts, line_number)
            (current.instances if current is not None else top).append(instance)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return Netlist(subcircuits, top, global_nodes)


def _content(subcircuit):
    return subcircuit.ports, [(instance.name, instance.nodes, instance.cell, instance.params, instance.values)
                              for instance in subcircuit.instances]


def element(parts, line_number):
    name = parts[0]
    letter = name[0]
    if not re.fullmatch(r"[a-z][\w.#\[\]:<>-]*", name) or letter not in ELEMENT_NODES:
        raise NetlistError(f"line {line_number}: cannot read instance line '{' '.join(parts)}'")
    positional, params = split_params(parts[1:])
    if letter == "x":
        if len(positional) < 2:
            raise NetlistError(f"line {line_number}: instance {name} needs nodes and a subcircuit")
        return Instance(name, positional[:-1], positional[-1], params, line_number)
    count = ELEMENT_NODES[letter]
    least = 2 if count is None else count
    if len(positional) < least:
        raise NetlistError(f"line {line_number}: {name} has {len(positional)} fields, needs {least} nodes")
    if count is None:
        return Instance(name, positional, "", params, line_number)
    return Instance(name, positional[:count], "", params, line_number, positional[count:])


# FLATTENING

def leaves(netlist, instances=None):
    """Every kit cell and primitive element below the given top-level instances, with full
    paths and flat node names."""
    found = []
    for instance in netlist.instances if instances is None else instances:
        if instance.cell:
            _descend(netlist, instance, "", {}, found, depth=0)
    return found


def flatten(netlist, instances=None):
    """Every sg13_lv device below the given top-level instances."""
    return [Device(leaf.path, leaf.cell, dict(zip(TERMINALS, leaf.nodes)), fingers(leaf), leaf.params)
            for leaf in leaves(netlist, instances) if leaf.cell in DEVICES]


def _descend(netlist, instance, prefix, portmap, found, depth):
    if depth > 50:
        raise NetlistError(f"{prefix}{instance.name}: hierarchy deeper than 50, a subcircuit calls itself")
    path = prefix + instance.name
    nodes = [_flat(node, prefix, portmap, netlist.globals) for node in instance.nodes]
    cell = instance.cell
    if not cell:
        found.append(Leaf(path, instance.name[0], nodes, instance.params, instance.values))
        return
    if cell in netlist.subcircuits:
        sub = netlist.subcircuits[cell]
        if len(nodes) != len(sub.ports):
            raise NetlistError(f"{path} (line {instance.line}): {len(nodes)} nodes for {cell}, "
                               f"which has {len(sub.ports)} ports")
        inner = dict(zip(sub.ports, nodes))
        for child in sub.instances:
            _descend(netlist, child, path + ".", inner, found, depth + 1)
        return
    if cell not in KIT_CELLS:
        raise NetlistError(f"{path} (line {instance.line}): unknown subcircuit {cell}")
    if len(nodes) != KIT_CELLS[cell]:
        raise NetlistError(f"{path} (line {instance.line}): {len(nodes)} nodes for {cell}, "
                           f"which has {KIT_CELLS[cell]} ports")
    found.append(Leaf(path, cell, nodes, instance.params, []))


def _flat(node, prefix, portmap, global_nodes):
    if node in GROUND or node in global_nodes:
        return node
    if node in portmap:
        return portmap[node]
    return prefix + node


def fingers(leaf):
    """m times ng: a schematic writes m fingers of ng = 1, an extraction one device a finger."""
    count = 1
    for key in ("m", "ng"):
        value = number(leaf.params.get(key, "1"))
        if value is None or value < 1 or value != int(value):
            raise NetlistError(f"{leaf.path}: {key}={leaf.params[key]} is not a whole number")
        count *= int(value)
    return count


def _tops(top_lines):
    tops = parse(top_lines).instances
    if not tops:
        raise NetlistError("no top-level instance to start from")
    return tops


def devices(text, top_lines):
    """Parse netlist text, then flatten from the instance lines top_lines (e.g. the bench's xdut)."""
    found = flatten(parse(text), _tops(top_lines))
    if not found:
        raise NetlistError("no sg13_lv device in the netlist")
    return found


def device_count(found):
    return sum(device.count for device in found)


def block_text(block_files):
    paths = [Path(path) for path in block_files]
    if not paths:
        raise NetlistError("no block files given")
    return "\n".join(path.read_text() for path in paths)


def expected_count(block_files, top_lines):
    """Device count of the schematic block files, flattened from top_lines."""
    return device_count(devices(block_text(block_files), top_lines))


def check_count(found, expected):
    count = device_count(found)
    if count != expected:
        raise NetlistError(f"{count} sg13_lv devices in the simulated netlist, {expected} in the block files")


# GATED DIODES

WELL_RESISTORS = ("ntap1", "r")
PARASITICS = ("c",)
NTAP1_OHM = 262.8                   # r of the kit's ntap1 when none is given


def gated(leaf):
    """An sg13_lv_pmos with its drain on its source: the anode, with the n-well as cathode."""
    return leaf.cell == "sg13_lv_pmos" and leaf.nodes[0] == leaf.nodes[2]


def resistance(leaf):
    if leaf.cell == "ntap1":
        text = leaf.params.get("r")
        value = NTAP1_OHM if text is None else number(text)
    else:
        text = leaf.values[0] if leaf.values else leaf.params.get("r", "")
        value = number(text)
    count = number(leaf.params.get("m", "1"))
    if value is None or value <= 0 or not count:
        raise NetlistError(f"{leaf.path}: well resistance {text} is not a positive number")
    return value / count


def diodes(text, top_lines):
    """Every gated diode below top_lines, with the well net that its well resistance leads to.

    The bulk of each diode must be a net that holds only diode bulks, parasitic capacitors, the
    substrate of an rhigh drawn over the well, and well resistances (a kit ntap1 or a resistor),
    all of which end on one well net. A bulk on any other net sits on its well directly, which
    is how an extraction without its well resistors reads."""
    netlist = parse(text)
    found = leaves(netlist, _tops(top_lines))
    wiring = {}
    for leaf in found:
        for index, node in enumerate(leaf.nodes):
            wiring.setdefault(node, []).append((leaf, index))
    gated_diodes = [leaf for leaf in found if gated(leaf)]
    if not gated_diodes:
        raise NetlistError("no gated diode (sg13_lv_pmos with its drain on its source) in the netlist")
    bodies = {leaf.nodes[3] for leaf in gated_diodes}

    result = []
    for leaf in gated_diodes:
        anode, body = leaf.nodes[0], leaf.nodes[3]
        if body in GROUND or body in netlist.globals:
            raise NetlistError(f"{leaf.path}: bulk sits directly on {body}, with no well resistance")
        others = [(other, index) for other, index in wiring[body] if not (gated(other) and index == 3)]
        strays = [other for other, index in others
                  if other.cell not in WELL_RESISTORS + PARASITICS and (other.cell, index) != ("rhigh", 2)]
        if strays:
            raise NetlistError(f"{leaf.path}: bulk sits directly on well net {body}, with no well "
                               f"resistance between them ({body} also holds {strays[0].path})")
        resistors = [(other, index) for other, index in others if other.cell in WELL_RESISTORS]
        if not resistors:
            raise NetlistError(f"{leaf.path}: bulk net {body} reaches no well net, no well resistance leads from it")
        wells = sorted({other.nodes[1 - index] for other, index in resistors})
        if len(wells) != 1:
            raise NetlistError(f"{leaf.path}: the well resistances of bulk net {body} lead to "
                               f"{len(wells)} nets ({', '.join(wells)})")
        if wells[0] in bodies:
            raise NetlistError(f"{leaf.path}: the well resistance of bulk net {body} ends on {wells[0]}, "
                               f"another diode bulk")
        width = number(leaf.params.get("w", ""))
        multiplier = number(leaf.params.get("m", "1"))
        if width is None or multiplier is None:
            raise NetlistError(f"{leaf.path}: w or m is not a number")
        result.append(Diode(leaf.path, anode, body, wells[0], fingers(leaf), width * 1e6 * multiplier,
                            {other.path: resistance(other) for other, _ in resistors}))
    return result


def groups(found):
    """Gated diodes gathered by anode and well net, the well resistances taken in parallel."""
    gathered, resistors = {}, {}
    for diode in found:
        key = (diode.anode, diode.well)
        group = gathered.setdefault(key, Group(0, 0.0, 0.0))
        group.fingers += diode.fingers
        group.width_um += diode.width_um
        resistors.setdefault(key, {}).update(diode.resistors)
    for key, group in gathered.items():
        group.well_ohm = 1 / sum(1 / ohm for ohm in resistors[key].values())
    return gathered


def expected_groups(block_files, top_lines):
    return groups(diodes(block_text(block_files), top_lines))


def check_groups(found, expected):
    """Same fingers from each anode to each well net as in the block files."""
    for key in sorted(set(found) | set(expected)):
        have = found[key].fingers if key in found else 0
        want = expected[key].fingers if key in expected else 0
        if have != want:
            raise NetlistError(f"gated diodes from {key[0]} to well {key[1]}: {have} fingers in the "
                               f"simulated netlist, {want} in the block files")


# SEARCH

def terminal_nodes(found):
    """Flat node names that need a waveform, ground left out, in a stable order."""
    names = []
    for device in found:
        for node in device.nodes.values():
            if node not in GROUND and node not in names:
                names.append(node)
    return names


def largest_pair(found, time, waves):
    """Largest |V(a) - V(b)| over the terminal pairs of every device and over time.

    Ties go to the first device in netlist order, then to the first pair in d, g, s, b order.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise WaveformError("time needs at least two points")
    worst = None
    for device in found:
        volts = {}
        for terminal, node in device.nodes.items():
            if node in GROUND:
                volts[terminal] = np.zeros_like(time)
            elif node not in waves:
                raise WaveformError(f"no waveform for node {node} ({device.path}, terminal {terminal})")
            else:
                volts[terminal] = np.asarray(waves[node], dtype=float)
                if volts[terminal].shape != time.shape:
                    raise WaveformError(f"waveform of {node} has {volts[terminal].size} points, "
                                        f"time has {time.size}")
                if not np.all(np.isfinite(volts[terminal])):
                    raise WaveformError(f"waveform of {node} holds a value that is not finite")
        for first, second in itertools.combinations(TERMINALS, 2):
            difference = np.abs(volts[first] - volts[second])
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst.volts:
                worst = Pair(float(difference[index]), device.path, (first, second),
                             (device.nodes[first], device.nodes[second]), float(time[index]))
    if worst is None:
        raise WaveformError("no device to search")
    return worst


def zap_name(port, volts):
    """Folder and deck name of one zap, such as rf1_pos_500v."""
    return f"{port}_{'pos' if volts > 0 else 'neg'}_{abs(volts):.0f}v"


def describe(worst):
    return (f"{worst.device} {worst.terminals[0]}-{worst.terminals[1]} "
            f"({worst.nodes[0]}, {worst.nodes[1]}) at {worst.time * 1e9:.1f} ns")
