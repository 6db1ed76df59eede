import math
from pathlib import Path

import numpy as np

from doors import hbm, sparam, spice, wrdata
from doors.sizes import GATE_RESISTORS, RESISTOR_WIDTH

FREQ_HZ = 28e9
OMEGA = 2 * math.pi * FREQ_HZ
BAND_HZ = np.linspace(24.25e9, 29.5e9, 8)         # holds FREQ_HZ
INDUCTORS = ("xlc", "xla1", "xlb1", "xlo1", "xla2", "xlb2", "xlo2", "xlsh", "xlp1", "xlp2")
VALUES = ("lc", "la", "lb", "lo", "lsh", "lp")
PADS = {"c": "rfc", "1": "rf1", "2": "rf2"}
CORE = "doors_core"
SERIES, SHUNT, ESD, TRIM = "doors_probe", "doors_probe_shunt", "doors_probe_esd", "doors_probe_trim"

# Core nets of the ladder and the probe ports that sit on each. J holds both series drains.
PLACED = {"j": [(SERIES, "d"), (SERIES, "d")],
          "a1n1": [(SERIES, "s"), (SHUNT, "d")], "a1n2": [(SHUNT, "d")], "a1n3": [(SHUNT, "d")],
          "a2n1": [(SERIES, "s"), (SHUNT, "d")], "a2n2": [(SHUNT, "d")], "a2n3": [(SHUNT, "d")],
          "rfc": [(TRIM, "rf")], "esdc": [(ESD, "pad")], "esd1": [(ESD, "pad")], "esd2": [(ESD, "pad")]}


class LadderError(ValueError):
    pass


# TOP
def nodes_of(tokens):
    """Nodes of a subcircuit instance, without its cell name and parameters."""
    return [token for token in tokens[1:] if "=" not in token][:-1]


def split_top(text):
    """The top's parameters, its inductors by instance name and its other statements as tokens."""
    try:
        lines = [line for _, line in hbm.logical_lines(text)]
        statements = [hbm.tokens(line) for line in lines]
    except hbm.NetlistError as err:
        raise LadderError(str(err)) from err
    heads = [index for index, line in enumerate(lines) if line.startswith(".subckt doors_spdt ")]
    ends = [index for index, line in enumerate(lines) if line.startswith(".ends")]
    if len(heads) != 1 or not ends or ends[-1] < heads[0]:
        raise LadderError("expected one .subckt doors_spdt ... .ends")
    params = dict(token.split("=", 1) for token in statements[heads[0]] if "=" in token)
    inductors, others = {}, []
    for tokens in statements[heads[0] + 1:ends[-1]]:
        if tokens[0] in INDUCTORS:
            nodes = nodes_of(tokens)
            if len(nodes) != 2:
                raise LadderError(f"inductor {tokens[0]} has {len(nodes)} nodes")
            inductors[tokens[0]] = nodes
        else:
            others.append(tokens)
    missing = [name for name in INDUCTORS if name not in inductors]
    if missing:
        raise LadderError(f"top has no inductor {', '.join(missing)}")
    for name in VALUES:
        if name not in params:
            raise LadderError(f"top has no parameter {name}")
    return params, inductors, others


def roles(inductors):
    """Ladder node of each inductor end; checks that the arms chain."""
    node = {"rfc": inductors["xlc"][0], "j": inductors["xlc"][1]}
    for arm in ("1", "2"):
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
    return node


def resistance(tokens):
    params = dict(token.split("=", 1) for token in tokens if "=" in token)
    value = hbm.number(params.get("r", ""))
    if value is None or not value > 0:
        raise LadderError(f"{tokens[0]}: no positive r= value")
    return value


def inductor_values(text):
    params, _, _ = split_top(text)
    values = {name: hbm.number(params[name]) for name in VALUES}
    if any(value is None or not value > 0 for value in values.values()):
        raise LadderError(f"top's inductor values are not positive numbers: {params}")
    return values


def path_resistances(text):
    """The top's path resistors on the line: before J (rj) and between each n1 and its la (rn)."""
    _, inductors, others = split_top(text)
    node = roles(inductors)
    found = {tokens[0]: tokens for tokens in others}
    wanted = {"rj": ("xrj", node["j"], "j"), "rn1": ("xrn1", "a1n1", node["a1n1"]),
              "rn2": ("xrn2", "a2n1", node["a2n1"])}
    values = {}
    for key, (name, first, second) in wanted.items():
        if name not in found:
            raise LadderError(f"top has no path resistor {name}")
        if sorted(nodes_of(found[name])) != sorted([first, second]):
            raise LadderError(f"{name} joins {nodes_of(found[name])}, expected {first} and {second}")
        values[key] = resistance(found[name])
    return values


def core_nets(text):
    """Nets of the top on the core's ports, in the core's port order."""
    _, _, others = split_top(text)
    cores = [tokens for tokens in others if tokens[-1] == CORE]
    if len(cores) != 1:
        raise LadderError(f"expected one {CORE} instance in the top, found {len(cores)}")
    return nodes_of(cores[0])


def pad_elements(text, suffix):
    """The top's elements on one ESD cell's nets (pad path, ground path, n-well junctions),
    renamed to the probe deck's nets pad, esd, fmid, rmid, esdg and 0."""
    _, _, others = split_top(text)
    rename = {PADS[suffix]: "pad", f"esd{suffix}": "esd", f"fmid{suffix}": "fmid",
              f"rmid{suffix}": "rmid", f"esdg{suffix}": "esdg", "vss": "0"}
    inner = {f"esd{suffix}", f"fmid{suffix}", f"rmid{suffix}", f"esdg{suffix}"}
    lines, touched = [], set()
    for tokens in others:
        nodes = nodes_of(tokens)
        if tokens[-1] == CORE or tokens[0].startswith("xdrv") or not inner & set(nodes):
            continue
        strange = [node for node in nodes if node not in rename]
        if strange:
            raise LadderError(f"{tokens[0]} joins ESD cell {suffix} to {', '.join(strange)}")
        touched.update(nodes)
        count = len(nodes)
        lines.append(" ".join([tokens[0], *(rename[node] for node in nodes), *tokens[1 + count:]]))
    if PADS[suffix] not in touched or "vss" not in touched:
        raise LadderError(f"ESD cell {suffix} is not joined to {PADS[suffix]} and vss in the top")
    return lines


# PROBE DECK
def gate_resistor(name, gate, bus, length):
    return f"{name} {gate} {bus} 0 rhigh w={RESISTOR_WIDTH:g}u l={length:g}u b=0"


def probe_deck(header, netlist, top_text, code):
    """Every probe in both states at FREQ_HZ. Run a drives each probe's first port, run b the
    series switch's second port."""
    trim1, trim0 = divmod(code, 2)
    lines = ["DOORS probe cells at 28 GHz", f".include {header}", f".include {netlist}",
             "vgon gon 0 dc {vdd}", "vgoff goff 0 dc 0"]
    ports = {}
    for state in ("on", "off"):
        name = f"series_{state}"
        lines += [f"x{name} {name}_d {name}_g {name}_s 0 {SERIES}",
                  gate_resistor(f"xr{name}", f"{name}_g", f"g{state}", GATE_RESISTORS[0])]
        ports[name] = [f"{name}_d", f"{name}_s"]
        name = f"shunt_{state}"
        lines += [f"x{name} {name}_d {name}_g 0 {SHUNT}",
                  gate_resistor(f"xr{name}", f"{name}_g", f"g{state}", GATE_RESISTORS[1])]
        ports[name] = [f"{name}_d"]
    lines += [f"xtrim trim_rf trim_t0 trim_t1 0 {TRIM}",
              f"vtrim0 trim_t0 0 dc {{{trim0}*vdd}}", f"vtrim1 trim_t1 0 dc {{{trim1}*vdd}}"]
    ports["trim"] = ["trim_rf"]
    for suffix in PADS:
        name = f"esd{suffix}"
        lines.append(f"x{name} {name}_esd {name}_fmid {name}_rmid {name}_esdg {ESD}")
        for line in pad_elements(top_text, suffix):
            tokens = line.split()
            count = len(nodes_of(tokens))
            nodes = [node if node == "0" else f"{name}_{node}" for node in tokens[1:1 + count]]
            lines.append(" ".join([f"{tokens[0]}_{name}", *nodes, *tokens[1 + count:]]))
        ports[name] = [f"{name}_pad"]
    sources = {port: f"v{port}" for group in ports.values() for port in group}
    first = [group[0] for group in ports.values()]
    lines += [f"{source} {port} 0 dc 0 ac {1 if port in first else 0}" for port, source in sources.items()]
    currents = " ".join(f"real(i({source})) imag(i({source}))" for source in sources.values())
    lines += [".control", f"ac lin 1 {FREQ_HZ:.6e} {FREQ_HZ:.6e}", f"wrdata a.txt {currents}"]
    lines += [f"alter {source} ac = {0 if port in first else 1}" for port, source in sources.items()]
    lines += [f"ac lin 1 {FREQ_HZ:.6e} {FREQ_HZ:.6e}", f"wrdata b.txt {currents}", ".endc", ".end", ""]
    return "\n".join(lines), ports, list(sources)


def probe_admittances(folder, header, netlist, top_text, code):
    """Admittance of every probe at FREQ_HZ: 2 x 2 for the series switch, 1 x 1 for the others."""
    folder = Path(folder)
    text, ports, order = probe_deck(header, netlist, top_text, code)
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


def shunt_on(y, omega=OMEGA):
    """On shunt as its resistance to ground beside its capacitance."""
    value = complex(np.asarray(y).reshape(-1)[0])
    if not value.real > 0:
        raise LadderError(f"shunt switch on: unphysical admittance {value:.4g}")
    return checked({"ronsh": 1 / value.real, "consh": value.imag / omega}, "shunt switch on")


def elements(y, omega=OMEGA):
    """Model card values of every block from the probes' admittances."""
    values = {**series_on(y["series_on"], omega), **series_off(y["series_off"], omega),
              **shunt_on(y["shunt_on"], omega), **one_port(y["shunt_off"], "offsh", omega),
              **one_port(y["trim"], "trim", omega)}
    for suffix in PADS:
        values.update(one_port(y[f"esd{suffix}"], f"esd{suffix}", omega))
    return values


# WIRING FROM THE EXTRACTION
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


def node_wiring(text, placed=PLACED):
    """Wiring capacitance of each ladder node: the core's, less what its probes carry."""
    ports, core = capacitances(text, CORE)
    probes = {cell: capacitances(text, cell) for cell in sorted({cell for group in placed.values()
                                                                 for cell, _ in group})}
    values = {}
    for node, group in placed.items():
        if node not in ports or node not in core:
            raise LadderError(f"{CORE}: no port {node} with capacitance")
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
def model_deck(osdi_card, values, freq_hz):
    card = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    lines = ["DOORS ladder model, insertion loss",
             f".model ladder {osdi_card} {card}",
             "nladder rfc rf1 rf2 0 ladder"]
    for index, port in enumerate(("rfc", "rf1", "rf2"), 1):
        lines += [f"vp{index} s{index} 0 dc 0 ac {1 if index == 1 else 0}", f"rp{index} s{index} {port} {sparam.Z0}"]
    lines += [".control", f"ac lin {len(freq_hz)} {freq_hz[0]:.6e} {freq_hz[-1]:.6e}",
              "wrdata out.txt real(v(rf1)) imag(v(rf1)) real(v(rf2)) imag(v(rf2))", ".endc", ".end", ""]
    return "\n".join(lines)


def model_loss(folder, values, osdi, state, freq_hz=BAND_HZ):
    """Insertion loss in dB of the ladder model from rfc to the selected port, at each frequency."""
    name = f"model_{state}"
    run_folder = Path(folder) / name
    spice.run(model_deck("doors_spdt", values, freq_hz), run_folder, name, osdi=[osdi])
    scale, data = wrdata.read(run_folder / "out.txt", ["re_rf1", "im_rf1", "re_rf2", "im_rf2"],
                              least=len(freq_hz))
    if len(scale) != len(freq_hz) or not np.allclose(scale, freq_hz, rtol=1e-9):
        raise LadderError(f"{name}: frequencies differ from the sweep")
    through = 2 * (data[f"re_{state}"] + 1j * data[f"im_{state}"])
    return -20 * np.log10(np.abs(through))


def transistor_loss(switch, folder, header, netlist, state, code, freq_hz=BAND_HZ):
    """Insertion loss in dB of the switch on transistors, at each frequency."""
    s = sparam.simulate(switch, folder, header, netlist, freq_hz, state, code)
    return -20 * np.log10(np.abs(s[:, switch.index(state), switch.index(switch.common)]))


def agreement(model, transistors, freq_hz=BAND_HZ):
    """Worst error over the states at FREQ_HZ and across the band, in dB."""
    at = int(np.argmin(abs(np.asarray(freq_hz) - FREQ_HZ)))
    if not math.isclose(freq_hz[at], FREQ_HZ, rel_tol=1e-6) or set(model) != set(transistors) or not model:
        raise LadderError("model and transistor losses must cover the same states and hold FREQ_HZ")
    errors = {state: np.abs(np.asarray(model[state]) - np.asarray(transistors[state])) for state in model}
    return max(error[at] for error in errors.values()), max(error.max() for error in errors.values())
