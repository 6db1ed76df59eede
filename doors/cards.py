import math
from pathlib import Path

from doors import hbm, losses

CARDS = ("plain", "rfcard")          # the discharge figure's two bounds
WELL_TRIPLED = "wellx3"
NEGLIGIBLE_OHM = "1m"               # stands in for a removed well resistance
WELL_SCALE = 3.0


def variant(text, card):
    """Netlist text with the well resistance of every gated diode set to NEGLIGIBLE_OHM, and on
    the RF card the diodes themselves given rfmode=1; for WELL_TRIPLED, every well resistance
    times WELL_SCALE and the diodes as written.

    A diode and its well resistance sit in one subcircuit, the ESD cell in the schematic and
    the flat core after extraction, so each subcircuit is read on its own, every copy of a
    twice defined one included. Every other line is kept as written."""
    if card not in CARDS + (WELL_TRIPLED,):
        raise ValueError(f"unknown card {card}, expected one of {', '.join(CARDS + (WELL_TRIPLED,))}")
    lines = text.splitlines()
    scopes = [("top", [])]
    top = scopes[0]
    scope = top
    for group in hbm.statements(text):
        parts = hbm.tokens(hbm.joined(lines, group))
        keyword = parts[0].lower()
        if keyword == ".subckt" and len(parts) > 1:
            scope = (parts[1].lower(), [])
            scopes.append(scope)
        elif keyword == ".ends":
            scope = top
        elif keyword[0] in "xr":
            positional, params = hbm.split_params(parts[1:])
            scope[1].append((group, parts[0], positional, params))

    changed = {}
    for name, elements in scopes:
        diodes = [element for element in elements if _gated(element)]
        bodies = {element[2][3].lower() for element in diodes}
        resistors = [element for element in elements if _well_resistor(element, bodies)]
        for group, instance, positional, params in diodes:
            body = positional[3].lower()
            if not any(body in _nodes(element) for element in resistors):
                raise hbm.NetlistError(f"{name}.{instance}: no well resistance beside the "
                                       f"diode's bulk {body} to remove")
            if card == "rfcard":
                changed[group[0]] = (group, instance, positional, dict(params, rfmode="1"))
        for group, instance, positional, params in resistors:
            if instance[0].lower() == "r" and len(positional) > 2:
                value = _resistance(name, instance, positional[2], card)
                positional = positional[:2] + [value] + positional[3:]
            else:
                params = dict(params, r=_resistance(name, instance, params.get("r", ""), card))
            changed[group[0]] = (group, instance, positional, params)

    for group, instance, positional, params in changed.values():
        lines[group[0]] = " ".join([instance] + positional + [f"{key}={value}" for key, value in params.items()])
        for index in group[1:]:
            lines[index] = ""
    rewritten = "\n".join(lines) + "\n"
    hbm.parse(rewritten)
    return rewritten


def _resistance(scope, instance, written, card):
    if card != WELL_TRIPLED:
        return NEGLIGIBLE_OHM
    ohm = hbm.number(written)
    if ohm is None or ohm <= 0:
        raise hbm.NetlistError(f"{scope}.{instance}: well resistance '{written}' is not a number")
    return f"{ohm * WELL_SCALE:.6g}"


def _nodes(element):
    _, instance, positional, _ = element
    count = 2 if instance[0].lower() == "r" else len(positional) - 1
    return [node.lower() for node in positional[:count]]


def _gated(element):
    _, instance, positional, _ = element
    return (instance[0].lower() == "x" and len(positional) == 5 and positional[4].lower() == "sg13_lv_pmos"
            and positional[0].lower() == positional[2].lower())


def _well_resistor(element, bodies):
    _, instance, positional, _ = element
    if instance[0].lower() == "x" and positional[-1].lower() != "ntap1":
        return False
    return bool(bodies & set(_nodes(element)))


def write_variant(netlist, card, folder):
    """Write the variant of a netlist file into folder; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"netlist_{card}.spice"
    path.write_text(variant(Path(netlist).read_text(), card))
    return path


def rfcard_string_loss(switch, folder, header, netlist, state, code, network, freq_hz, groups):
    """Loss of the ESD strings with their diodes on the RF card, at one frequency and state, from
    one dissipation run. groups gathers the dissipation by contribution, as the sparam bench does.

    The share of the strings is scaled as the bench scales every contribution, total loss in dB
    over lost power, so the figure reads against the plain-card loss of the strings."""
    index = int(abs(network.f - freq_hz).argmin())
    through = abs(network.s[index][switch.index(state), switch.index(switch.common)]) ** 2
    rfcard = write_variant(netlist, "rfcard", folder)
    shares = losses.dissipation(switch, Path(folder) / "power", header, rfcard, state, code, network.f[index])
    gathered = groups(switch, shares, state)
    if "esd_strings" not in gathered:
        raise ValueError("the RF-card dissipation run gathered nothing under esd_strings")
    return -10 * math.log10(through) * gathered["esd_strings"] / (1 - through)
