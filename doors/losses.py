from pathlib import Path

import numpy as np

from doors import fixture, sparam, spice, wrdata

PROBED = ("doors_spdt", "doors_arm")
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


def probe(text, names=PROBED):
    """Copy of a netlist with a 0 V source in each signal terminal of every instance
    inside the named subcircuits. Returns the text and {subckt: {instance: [(node, probe)]}}."""
    out, probes, current = [], {}, None
    for line in joined(text):
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt":
            current = tokens[1] if tokens[1] in names else None
            if current:
                probes[current] = {}
        elif head == ".ends":
            current = None
        elif current and head.startswith("x"):
            nodes = _nodes(tokens)
            terminals = []
            for position, node in enumerate(nodes, 1):
                if node.lower() in GROUND:
                    continue
                tap = f"{node}_pk_{tokens[0]}_{position}"
                source = f"vpk_{tokens[0]}_{position}"
                out.append(f"{source} {node} {tap} 0")
                tokens[tokens.index(node, 1)] = tap
                terminals.append((tap, source))
            probes[current][tokens[0]] = terminals
            line = " ".join(tokens)
        out.append(line)
    for name in names:
        if name not in probes:
            raise ValueError(f"subcircuit {name} not found in the netlist to probe")
    return "\n".join(out) + "\n", probes


def dissipation(folder, header, netlist, state, code, freq_hz, top=fixture.TOP):
    """Power taken by each instance of the top and of the two arms at one frequency,
    as a share of the available source power, with rfc driven."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells, cell_probes = probe(Path(netlist).read_text(), ("doors_arm",))
    upper, top_probes = probe(Path(top).read_text(), ("doors_spdt",))
    (folder / "probed_cells.spice").write_text(cells)
    (folder / "probed_top.spice").write_text(upper)

    vectors, terms = [], []
    def add(path, instance, terminals):
        for tap, source in terminals:
            volt = f"v({path}.{tap})"
            amp = f"i(v.{path}.{source})"
            terms.append((instance, len(vectors)))
            vectors.extend([f"real({volt})", f"imag({volt})", f"real({amp})", f"imag({amp})"])
    for instance, terminals in top_probes["doors_spdt"].items():
        add("xdut", instance, terminals)
    for arm in ("xarm1", "xarm2"):
        for instance, terminals in cell_probes["doors_arm"].items():
            add(f"xdut.{arm}", f"{arm}.{instance}", terminals)

    lines = [f"DOORS dissipation, {state} selected, code {code}"]
    lines += fixture.powered(header, folder / "probed_cells.spice", code, sparam.STATES[state],
                             folder / "probed_top.spice")
    lines += ["vp1 s1 0 dc 0 ac 1", "rp1 s1 rfc 50", "rp2 rf1 0 50", "rp3 rf2 0 50"]
    lines += [".control", f"ac lin 1 {freq_hz:.6e} {freq_hz:.6e}",
              f"wrdata power.txt {' '.join(vectors)}", ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, "power")
    names = [f"c{index}" for index in range(len(vectors))]
    _, data = wrdata.read(folder / "power.txt", names, least=1)
    columns = np.array([data[name][0] for name in names])
    power = {}
    for instance, start in terms:
        volt = columns[start] + 1j * columns[start + 1]
        amp = columns[start + 2] + 1j * columns[start + 3]
        power[instance] = power.get(instance, 0.0) + 0.5 * np.real(volt * np.conj(amp))
    available = 1.0 / (8 * 50.0)
    return {instance: value / available for instance, value in power.items()}
