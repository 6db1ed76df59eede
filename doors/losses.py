from pathlib import Path

import numpy as np

from doors import fixture, spice, wrdata

GROUND = ("0", "vss", "vdd")


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _nodes(tokens):
    """Node tokens of an instance line: between the name and the subcircuit name."""
    plain = [token for token in tokens[1:] if "=" not in token]
    return plain[:-1]


def probe(text, name):
    """Copy of a netlist with a 0 V source in each signal terminal of every instance inside
    the named subcircuit. Returns the text and {instance: [(node, tap, source)]}."""
    out, probes, inside = [], None, False
    for line in joined(text):
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt":
            inside = tokens[1] == name
            if inside:
                probes = {}
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            terminals = []
            for position, node in enumerate(_nodes(tokens), 1):
                if node.lower() in GROUND:
                    continue
                tap = f"{node}_pk_{tokens[0]}_{position}"
                source = f"vpk_{tokens[0]}_{position}"
                out.append(f"{source} {node} {tap} 0")
                tokens[tokens.index(node, 1)] = tap
                terminals.append((node, tap, source))
            probes[tokens[0]] = terminals
            line = " ".join(tokens)
        out.append(line)
    if probes is None:
        raise ValueError(f"subcircuit {name} not found in the netlist to probe")
    return "\n".join(out) + "\n", probes


def dissipation(switch, folder, header, netlist, state, code, freq_hz):
    """Power taken at each terminal of every instance of the top at one frequency, as a
    share of the available source power, with rfc driven. Keys are (instance, node).

    The core is taken by its ports, so the same split holds for its schematic and for
    its extraction, whose devices are renumbered."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    upper, probes = probe(switch.top.read_text(), switch.name)
    (folder / "probed_top.spice").write_text(upper)

    vectors, terms = [], []
    for instance, terminals in probes.items():
        for node, tap, source in terminals:
            terms.append(((instance, node), len(vectors)))
            vectors.extend([f"real(v(xdut.{tap}))", f"imag(v(xdut.{tap}))",
                            f"real(i(v.xdut.{source}))", f"imag(i(v.xdut.{source}))"])

    lines = [f"DOORS dissipation, {state} selected, code {code}"]
    lines += fixture.powered(switch, header, netlist, code, state, folder / "probed_top.spice")
    lines += ["vp1 s1 0 dc 0 ac 1", f"rp1 s1 {switch.common} 50"]
    lines += [f"rp{index} {port} 0 50" for index, port in enumerate(switch.throws, 2)]
    lines += [".control", f"ac lin 1 {freq_hz:.6e} {freq_hz:.6e}",
              f"wrdata power.txt {' '.join(vectors)}", ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, "power")
    names = [f"c{index}" for index in range(len(vectors))]
    _, data = wrdata.read(folder / "power.txt", names, least=1)
    columns = np.array([data[name][0] for name in names])
    power = {}
    for key, start in terms:
        volt = columns[start] + 1j * columns[start + 1]
        amp = columns[start + 2] + 1j * columns[start + 3]
        power[key] = power.get(key, 0.0) + 0.5 * np.real(volt * np.conj(amp))
    available = 1.0 / (8 * 50.0)
    return {key: value / available for key, value in power.items()}
