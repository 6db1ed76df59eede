import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from doors import hbm, product, sparam, spice, wrdata
from doors.sizes import FIRST_SHUNT, GATE_RESISTORS, RESISTOR_WIDTH

FREQ_HZ = 28e9
OMEGA = 2 * math.pi * FREQ_HZ
BAND_HZ = np.linspace(24.25e9, 29.5e9, 8)         # holds FREQ_HZ
SERIES, SHUNT, ESD, TRIM = "doors_probe", "doors_probe_shunt", "doors_probe_esd", "doors_probe_trim"
GATE_LENGTHS = {SERIES: GATE_RESISTORS[0], SHUNT: GATE_RESISTORS[1],
                "doors_probe_first_shunt": FIRST_SHUNT[1]}      # rhigh of each switch probe
CORE_INSTANCE = "xcore"
WIRE_CELL = "cparasitic"


class LadderError(ValueError):
    pass


# SHAPE
@dataclasses.dataclass(frozen=True)
class Topology:
    """A product's ladder: its top and model module, the throws' suffixes ("1" for rf1), the
    core cell, the shunt inductor at J if any and the probe of each arm's first shunt."""
    name: str
    arms: tuple
    core: str = None
    j_shunt: str = None
    first_shunt: str = SHUNT

    @property
    def pads(self):
        return {"c": "rfc", **{arm: f"rf{arm}" for arm in self.arms}}

    @property
    def values(self):
        return ("lc", "la", "lb", "lo", "lsh", "lp") + ((self.j_shunt,) if self.j_shunt else ())

    @property
    def inductors(self):
        names = ["xlc", *(f"xl{part}{arm}" for arm in self.arms for part in "abo"), "xlsh",
                 *(f"xlp{arm}" for arm in self.arms)]
        return tuple(names + ([f"x{self.j_shunt}"] if self.j_shunt else []))

    @property
    def placed(self):
        """Core nets of the ladder and the probe ports that sit on each. J holds every series drain."""
        placed = {"j": [(SERIES, "d")] * len(self.arms)}
        for arm in self.arms:
            placed.update({f"a{arm}n1": [(SERIES, "s"), (self.first_shunt, "d")],
                           f"a{arm}n2": [(SHUNT, "d")], f"a{arm}n3": [(SHUNT, "d")]})
        placed["rfc"] = [(TRIM, "rf")]
        placed.update({f"esd{suffix}": [(ESD, "pad")] for suffix in self.pads})
        return placed

    @property
    def probes(self):
        return sorted({cell for group in self.placed.values() for cell, _ in group})

    def selection(self, state):
        """The model's sel for a state: the throw's number, 0 for all-off."""
        if state == product.ALL_OFF:
            return 0
        if state[2:] not in self.arms:
            raise LadderError(f"{self.name} has no state {state}")
        return self.arms.index(state[2:]) + 1


def topology(switch, top_text):
    """The ladder of a product from its description and the text of its top."""
    arms = tuple(str(index) for index in range(1, len(switch.throws) + 1))
    if switch.ports != ("rfc", *(f"rf{arm}" for arm in arms)):
        raise LadderError(f"{switch.name}: the ladder needs the ports rfc, rf1, rf2 and so on, "
                          f"not {list(switch.ports)}")
    first = switch.model.get("first_shunt", SHUNT)
    if first not in GATE_LENGTHS or first == SERIES:
        raise LadderError(f"{switch.name}: {first} is not a shunt probe ({', '.join(GATE_LENGTHS)})")
    shape = Topology(switch.name, arms, j_shunt=switch.model.get("j_shunt"), first_shunt=first)
    _, _, others = split_top(top_text, shape)
    cores = [tokens for tokens in others if tokens[0] == CORE_INSTANCE]
    if len(cores) != 1:
        raise LadderError(f"expected one core instance {CORE_INSTANCE} in the top, found {len(cores)}")
    return dataclasses.replace(shape, core=cores[0][-1])


# TOP
def nodes_of(tokens):
    """Nodes of a subcircuit instance, without its cell name and parameters."""
    return [token for token in tokens[1:] if "=" not in token][:-1]


def cell_of(tokens):
    return [token for token in tokens[1:] if "=" not in token][-1]


def split_top(text, shape):
    """The top's parameters, its inductors by instance name and its other statements as tokens."""
    try:
        lines = [line for _, line in hbm.logical_lines(text)]
        statements = [hbm.tokens(line) for line in lines]
    except hbm.NetlistError as err:
        raise LadderError(str(err)) from err
    heads = [index for index, line in enumerate(lines) if line.startswith(f".subckt {shape.name} ")]
    ends = [index for index, line in enumerate(lines) if line.startswith(".ends")]
    if len(heads) != 1 or not ends or ends[-1] < heads[0]:
        raise LadderError(f"expected one .subckt {shape.name} ... .ends")
    params = dict(token.split("=", 1) for token in statements[heads[0]] if "=" in token)
    inductors, others = {}, []
    for tokens in statements[heads[0] + 1:ends[-1]]:
        if tokens[0] in shape.inductors:
            nodes = nodes_of(tokens)
            if len(nodes) != 2:
                raise LadderError(f"inductor {tokens[0]} has {len(nodes)} nodes")
            inductors[tokens[0]] = nodes
        else:
            others.append(tokens)
    missing = [name for name in shape.inductors if name not in inductors]
    if missing:
        raise LadderError(f"top has no inductor {', '.join(missing)}")
    for name in shape.values:
        if name not in params:
            raise LadderError(f"top has no parameter {name}")
    return params, inductors, others


def roles(inductors, shape):
    """Ladder node of each inductor end; checks that the arms chain."""
    node = {"rfc": inductors["xlc"][0], "j": inductors["xlc"][1]}
    for arm in shape.arms:
        n1, n2 = inductors[f"xla{arm}"]
        n2b, n3 = inductors[f"xlb{arm}"]
        n3b, pad = inductors[f"xlo{arm}"]
        if n2 != n2b or n3 != n3b or pad != f"rf{arm}":
            raise LadderError(f"arm {arm}: inductors do not chain from n1 to rf{arm}")
        if inductors[f"xlp{arm}"] != [pad, "vss"]:
            raise LadderError(f"arm {arm}: the port shunt lp does not join rf{arm} to vss")
        node.update({f"a{arm}n1": n1, f"a{arm}n2": n2, f"a{arm}n3": n3, f"rf{arm}": pad})
    if node["rfc"] != "rfc" or inductors["xlsh"] != ["rfc", "vss"]:
        raise LadderError("inductors lc and lsh do not start at rfc, or lsh does not end at vss")
    if shape.j_shunt and inductors[f"x{shape.j_shunt}"] != ["j", "vss"]:
        raise LadderError(f"the shunt inductor {shape.j_shunt} joins {inductors[f'x{shape.j_shunt}']}, "
                          "expected j and vss")
    return node


def resistance(tokens):
    params = dict(token.split("=", 1) for token in tokens if "=" in token)
    value = hbm.number(params.get("r", ""))
    if value is None or not value > 0:
        raise LadderError(f"{tokens[0]}: no positive r= value")
    return value


def inductor_values(text, shape):
    params, _, _ = split_top(text, shape)
    values = {name: hbm.number(params[name]) for name in shape.values}
    if any(value is None or not value > 0 for value in values.values()):
        raise LadderError(f"top's inductor values are not positive numbers: {params}")
    return values


def path_resistances(text, shape):
    """The top's path resistors on the line: before J (rj) and between each n1 and its la (rn)."""
    _, inductors, others = split_top(text, shape)
    node = roles(inductors, shape)
    found = {tokens[0]: tokens for tokens in others}
    wanted = {"rj": ("xrj", node["j"], "j")}
    wanted.update({f"rn{arm}": (f"xrn{arm}", f"a{arm}n1", node[f"a{arm}n1"]) for arm in shape.arms})
    values = {}
    for key, (name, first, second) in wanted.items():
        if name not in found:
            raise LadderError(f"top has no path resistor {name}")
        if sorted(nodes_of(found[name])) != sorted([first, second]):
            raise LadderError(f"{name} joins {nodes_of(found[name])}, expected {first} and {second}")
        values[key] = resistance(found[name])
    return values


def core_nets(text, shape):
    """Nets of the top on the core's ports, in the core's port order."""
    _, _, others = split_top(text, shape)
    cores = [tokens for tokens in others if tokens[-1] == shape.core]
    if len(cores) != 1:
        raise LadderError(f"expected one {shape.core} instance in the top, found {len(cores)}")
    return nodes_of(cores[0])


def esd_nets(suffix):
    return {f"esd{suffix}", f"fmid{suffix}", f"rmid{suffix}", f"esdg{suffix}"}


def pad_elements(text, suffix, shape):
    """The top's elements on one ESD cell's nets (pad path, ground path, n-well junctions, wire
    loads), renamed to the probe deck's nets pad, esd, fmid, rmid, esdg and 0."""
    _, _, others = split_top(text, shape)
    pad = shape.pads[suffix]
    rename = {pad: "pad", f"esd{suffix}": "esd", f"fmid{suffix}": "fmid",
              f"rmid{suffix}": "rmid", f"esdg{suffix}": "esdg", "vss": "0"}
    inner = esd_nets(suffix)
    lines, touched = [], set()
    for tokens in others:
        nodes = nodes_of(tokens)
        if tokens[-1] == shape.core or tokens[0].startswith("xdrv") or not inner & set(nodes):
            continue
        strange = [node for node in nodes if node not in rename]
        if strange:
            raise LadderError(f"{tokens[0]} joins ESD cell {suffix} to {', '.join(strange)}")
        touched.update(nodes)
        count = len(nodes)
        lines.append(" ".join([tokens[0], *(rename[node] for node in nodes), *tokens[1 + count:]]))
    if pad not in touched or "vss" not in touched:
        raise LadderError(f"ESD cell {suffix} is not joined to {pad} and vss in the top")
    return lines


def wires(text, shape):
    """The top's wire loads on the ladder's nodes, each with the model parameter it adds to.
    Any other element of the top there, beyond the inductors, the path resistors and the ESD
    cells' elements, is refused, because the model would leave it out."""
    _, inductors, others = split_top(text, shape)
    node = roles(inductors, shape)
    to_ground = {net: f"cw{net}" for net in shape.placed if not net.startswith("esd")}
    across = {frozenset(("j", f"a{arm}n1")): f"cws{arm}" for arm in shape.arms}
    ladder_nets = set(to_ground) | set(node.values())
    carried = {"xrj", *(f"xrn{arm}" for arm in shape.arms)}
    inner = set().union(*(esd_nets(suffix) for suffix in shape.pads))
    found = []
    for tokens in others:
        nodes = nodes_of(tokens)
        if (tokens[-1] == shape.core or tokens[0] in carried or inner & set(nodes)
                or not ladder_nets & set(nodes)):
            continue
        if cell_of(tokens) != WIRE_CELL or len(nodes) != 2:
            raise LadderError(f"{tokens[0]} on {', '.join(nodes)} is not an element the ladder model "
                              f"carries (only {WIRE_CELL} wire loads)")
        if "vss" in nodes:
            parameter = to_ground.get(nodes[1 - nodes.index("vss")])
        else:
            parameter = across.get(frozenset(nodes))
        if parameter is None:
            raise LadderError(f"{tokens[0]}: the ladder model has no wiring between {nodes[0]} and {nodes[1]}")
        found.append((tokens, parameter))
    return found


# PROBE DECK
def gate_resistor(name, gate, bus, length):
    return f"{name} {gate} {bus} 0 rhigh w={RESISTOR_WIDTH:g}u l={length:g}u b=0"


def probe_deck(header, netlist, top_text, code, shape):
    """Every probe in both states at FREQ_HZ, and each of the top's wire loads on the ladder.
    Run a drives each probe's first port, run b the series switch's second port."""
    trim1, trim0 = divmod(code, 2)
    lines = ["DOORS probe cells at 28 GHz", f".include {header}", f".include {netlist}",
             "vgon gon 0 dc {vdd}", "vgoff goff 0 dc 0"]
    switches = {"series": SERIES, "shunt": SHUNT}
    if shape.first_shunt != SHUNT:
        switches["first_shunt"] = shape.first_shunt
    ports = {}
    for state in ("on", "off"):
        for kind, cell in switches.items():
            name = f"{kind}_{state}"
            source = f"{name}_s 0" if cell == SERIES else "0"
            lines += [f"x{name} {name}_d {name}_g {source} {cell}",
                      gate_resistor(f"xr{name}", f"{name}_g", f"g{state}", GATE_LENGTHS[cell])]
            ports[name] = [f"{name}_d", f"{name}_s"] if cell == SERIES else [f"{name}_d"]
    lines += [f"xtrim trim_rf trim_t0 trim_t1 0 {TRIM}",
              f"vtrim0 trim_t0 0 dc {{{trim0}*vdd}}", f"vtrim1 trim_t1 0 dc {{{trim1}*vdd}}"]
    ports["trim"] = ["trim_rf"]
    for suffix in shape.pads:
        name = f"esd{suffix}"
        lines.append(f"x{name} {name}_esd {name}_fmid {name}_rmid {name}_esdg {ESD}")
        for line in pad_elements(top_text, suffix, shape):
            tokens = line.split()
            count = len(nodes_of(tokens))
            nodes = [node if node == "0" else f"{name}_{node}" for node in tokens[1:1 + count]]
            lines.append(" ".join([f"{tokens[0]}_{name}", *nodes, *tokens[1 + count:]]))
        ports[name] = [f"{name}_pad"]

    # a two-terminal element has one admittance, so each wire load is measured alone to ground
    for tokens, _ in wires(top_text, shape):
        name = f"wire_{tokens[0]}"
        lines.append(" ".join([f"{tokens[0]}_wire", name, "0", *tokens[3:]]))
        ports[name] = [name]

    sources = {port: f"v{port}" for group in ports.values() for port in group}
    first = [group[0] for group in ports.values()]
    lines += [f"{source} {port} 0 dc 0 ac {1 if port in first else 0}" for port, source in sources.items()]
    currents = " ".join(f"real(i({source})) imag(i({source}))" for source in sources.values())
    lines += [".control", f"ac lin 1 {FREQ_HZ:.6e} {FREQ_HZ:.6e}", f"wrdata a.txt {currents}"]
    lines += [f"alter {source} ac = {0 if port in first else 1}" for port, source in sources.items()]
    lines += [f"ac lin 1 {FREQ_HZ:.6e} {FREQ_HZ:.6e}", f"wrdata b.txt {currents}", ".endc", ".end", ""]
    return "\n".join(lines), ports, list(sources)


def probe_admittances(folder, header, netlist, top_text, code, shape):
    """Admittance of every probe at FREQ_HZ: 2 x 2 for the series switch, 1 x 1 for the others."""
    folder = Path(folder)
    text, ports, order = probe_deck(header, netlist, top_text, code, shape)
    spice.run(text, folder, "probes")
    columns = [f"{part}_{port}" for port in order for part in ("re", "im")]
    runs = {}
    for run in ("a", "b"):
        scale, data = wrdata.read(folder / f"{run}.txt", columns, least=1)
        if len(scale) != 1 or not math.isclose(scale[0], FREQ_HZ, rel_tol=1e-9):
            raise LadderError(f"{folder / run}.txt: expected one point at {FREQ_HZ:.4g} Hz")
        # a source's current flows into its positive node, so the port's is the negative
        runs[run] = {port: -(data[f"re_{port}"][0] + 1j * data[f"im_{port}"][0]) for port in order}
    y = {}
    for name, group in ports.items():
        drives = ("a", "b")[:len(group)]
        y[name] = np.array([[runs[run][port] for run in drives] for port in group])
    return y


# ELEMENTS FROM BLOCK ADMITTANCES
def checked(values, block):
    bad = [name for name, value in values.items() if not math.isfinite(value) or value < 0]
    if bad:
        shown = ", ".join(f"{name} = {values[name]:.4g}" for name in bad)
        raise LadderError(f"{block}: unphysical admittance, {shown}")
    return values


def series_on(y, omega=OMEGA):
    """On switch as a resistance between its terminals, each terminal with C and G to ground."""
    through = -(y[0, 1] + y[1, 0]) / 2
    drain, source = y[0, 0] - through, y[1, 1] - through
    ron = (1 / through).real if through != 0 else math.inf
    return checked({"ron": ron, "cdon": drain.imag / omega, "gdon": drain.real,
                    "cson": source.imag / omega, "gson": source.real}, "series switch on")


def series_off(y, omega=OMEGA):
    """Off switch as its capacitance between the terminals. The junction loss behind it is
    placed on the terminals, since a pi reduction gives it a negative series conductance."""
    coff = (-(y[0, 1] + y[1, 0]) / 2).imag / omega
    drain, source = y[0, 0] - 1j * omega * coff, y[1, 1] - 1j * omega * coff
    return checked({"coff": coff, "cdoff": drain.imag / omega, "gdoff": drain.real,
                    "csoff": source.imag / omega, "gsoff": source.real}, "series switch off")


def one_port(y, name, omega=OMEGA):
    value = complex(np.asarray(y).reshape(-1)[0])
    return checked({f"c{name}": value.imag / omega, f"g{name}": value.real}, name)


def shunt_on(y, omega=OMEGA, suffix=""):
    """On shunt as its resistance to ground beside its capacitance."""
    value = complex(np.asarray(y).reshape(-1)[0])
    if not value.real > 0:
        raise LadderError(f"shunt switch on: unphysical admittance {value:.4g}")
    return checked({f"ronsh{suffix}": 1 / value.real, f"consh{suffix}": value.imag / omega}, "shunt switch on")


def elements(y, shape, omega=OMEGA):
    """Model card values of every block from the probes' admittances."""
    values = {**series_on(y["series_on"], omega), **series_off(y["series_off"], omega),
              **shunt_on(y["shunt_on"], omega), **one_port(y["shunt_off"], "offsh", omega)}
    if shape.first_shunt != SHUNT:
        values.update({**shunt_on(y["first_shunt_on"], omega, "1"),
                       **one_port(y["first_shunt_off"], "offsh1", omega)})
    values.update(one_port(y["trim"], "trim", omega))
    for suffix in shape.pads:
        values.update(one_port(y[f"esd{suffix}"], f"esd{suffix}", omega))
    return values


def wire_loads(y, found, omega=OMEGA):
    """The top's wire loads, summed onto the model's wiring parameters."""
    values = {}
    for tokens, parameter in found:
        admittance = complex(np.asarray(y[f"wire_{tokens[0]}"]).reshape(-1)[0])
        if not abs(admittance.real) <= 1e-6 * abs(admittance):
            raise LadderError(f"{tokens[0]}: admittance {admittance:.4g} S is not a capacitance, "
                              "which the model's wiring is")
        capacitance = checked({parameter: admittance.imag / omega}, tokens[0])[parameter]
        values[parameter] = values.get(parameter, 0.0) + capacitance
    return values


# WIRING FROM THE EXTRACTION
def extracted(text, cell):
    """Whether the bench's netlist holds the cell's extraction, by the line signoff writes above it."""
    return re.search(rf"(?im)^\*\s*{re.escape(cell)}, extracted by ", text) is not None


def check_probes(text, shape):
    """The model's blocks must be extracted probes: a schematic switch shows about twice the
    extracted loss conductance to ground."""
    schematic = [cell for cell in shape.probes if not extracted(text, cell)]
    if schematic:
        raise LadderError(f"{', '.join(schematic)} not extracted in the bench's netlist; list each probe "
                          "with its layout in the configuration")


def capacitances(text, cell):
    """Ports of one subcircuit of a netlist and the summed capacitance of each of its nets."""
    try:
        lines = [line for _, line in hbm.logical_lines(text)]
    except hbm.NetlistError as err:
        raise LadderError(f"{cell}: {err}") from err
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise LadderError(f"netlist holds {len(heads)} subcircuits {cell}, expected one")
    end = next((index for index in range(heads[0] + 1, len(lines)) if lines[index].startswith(".ends")), None)
    if end is None or any(line.startswith(".subckt") for line in lines[heads[0] + 1:end]):
        raise LadderError(f"{cell}: no .ends (truncated netlist?)")
    totals = {}
    for line in lines[heads[0] + 1:end]:
        fields = line.split()
        if not fields[0].startswith("c"):
            continue
        value = hbm.number(fields[3]) if len(fields) == 4 else None
        if value is None or value < 0:
            raise LadderError(f"{cell}: cannot read capacitor '{line}'")
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return lines[heads[0]].split()[2:], totals


def node_wiring(text, shape):
    """Wiring capacitance of each ladder node: the core's, less what its probes carry. A core
    simulated on its schematic has none of its own; its top carries estimated wire loads."""
    ports, core = capacitances(text, shape.core)
    missing = [node for node in shape.placed if node not in ports]
    if missing:
        raise LadderError(f"{shape.core}: no port {', '.join(missing)}")
    if not extracted(text, shape.core):
        return {f"cw{node}": 0.0 for node in shape.placed}
    probes = {cell: capacitances(text, cell) for cell in shape.probes}
    values = {}
    for node, group in shape.placed.items():
        if node not in core:
            raise LadderError(f"{shape.core}: no port {node} with capacitance")
        carried = 0.0
        for cell, port in group:
            if port not in probes[cell][0] or port not in probes[cell][1]:
                raise LadderError(f"{cell}: no port {port} with capacitance")
            carried += probes[cell][1][port]
        # Magic prints to 1 aF or finer, so a node that a probe carries whole can come out a
        # rounding below zero; anything beyond that is a fault of the probe or the netlist.
        if core[node] < carried - 1e-18:
            raise LadderError(f"{node}: probes carry {carried * 1e15:.3f} fF, more than the core's "
                              f"{core[node] * 1e15:.3f} fF")
        values[f"cw{node}"] = max(core[node] - carried, 0.0)
    return values


# MODEL AND TRANSISTORS
def model_deck(shape, values, freq_hz):
    card = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    ports = list(shape.pads.values())
    lines = ["DOORS ladder model, insertion loss",
             f".model ladder {shape.name} {card}",
             f"nladder {' '.join(ports)} 0 ladder"]
    for index, port in enumerate(ports, 1):
        lines += [f"vp{index} s{index} 0 dc 0 ac {1 if index == 1 else 0}", f"rp{index} s{index} {port} {sparam.Z0}"]
    vectors = " ".join(f"real(v({port})) imag(v({port}))" for port in ports[1:])
    lines += [".control", f"ac lin {len(freq_hz)} {freq_hz[0]:.6e} {freq_hz[-1]:.6e}",
              f"wrdata out.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def model_losses(folder, shape, values, osdi, state, freq_hz=BAND_HZ):
    """Loss in dB of the ladder model from rfc to each throw in a state, at each frequency."""
    name = f"model_{state}"
    run_folder = Path(folder) / name
    values = {"sel": shape.selection(state), **values}
    spice.run(model_deck(shape, values, freq_hz), run_folder, name, osdi=[osdi])
    throws = list(shape.pads.values())[1:]
    scale, data = wrdata.read(run_folder / "out.txt", [f"{part}_{port}" for port in throws for part in ("re", "im")],
                              least=len(freq_hz))
    if len(scale) != len(freq_hz) or not np.allclose(scale, freq_hz, rtol=1e-9):
        raise LadderError(f"{name}: frequencies differ from the sweep")
    return {port: -20 * np.log10(np.abs(2 * (data[f"re_{port}"] + 1j * data[f"im_{port}"]))) for port in throws}


def transistor_losses(switch, folder, header, netlist, state, code, freq_hz=BAND_HZ):
    """Loss in dB of the switch on transistors from its common port to each throw, at each frequency."""
    s = sparam.simulate(switch, folder, header, netlist, freq_hz, state, code)
    common = switch.index(switch.common)
    return {port: -20 * np.log10(np.abs(s[:, switch.index(port), common])) for port in switch.throws}


def agreement(model, transistors, freq_hz=BAND_HZ):
    """Worst error over the states at FREQ_HZ and across the band, in dB."""
    at = int(np.argmin(abs(np.asarray(freq_hz) - FREQ_HZ)))
    if not math.isclose(freq_hz[at], FREQ_HZ, rel_tol=1e-6) or set(model) != set(transistors) or not model:
        raise LadderError("model and transistor losses must cover the same states and hold FREQ_HZ")
    errors = {state: np.abs(np.asarray(model[state]) - np.asarray(transistors[state])) for state in model}
    return max(error[at] for error in errors.values()), max(error.max() for error in errors.values())
