from pathlib import Path

import numpy as np

from doors import fixture, product, spice, wrdata

Z0 = 50.0


def sweep(start=20e9, stop=34e9, points=57):
    return np.linspace(start, stop, points)


def title(state):
    return "all off" if state == product.ALL_OFF else f"{state} selected"


def _linear(freq_hz):
    points = len(freq_hz)
    if points > 1 and not np.allclose(np.diff(freq_hz), (freq_hz[-1] - freq_hz[0]) / (points - 1),
                                      rtol=0, atol=1.0):
        raise ValueError("sweep must be linear")


def deck(switch, header, netlist, freq_hz, state, code, overrides=""):
    """S-parameter deck with a 50 ohm port at each of the product's ports. ngspice's own
    analysis solves the operating point once for every column, where an AC run a driven port
    solves it once a column."""
    _linear(freq_hz)
    ports = switch.ports
    lines = [f"DOORS s-parameters, {title(state)}, trim code {code}"]
    lines += fixture.powered(switch, header, netlist, code, state, overrides=overrides)
    lines += [f"vp{index} {port} 0 dc 0 ac 1 portnum {index} z0 {Z0:g}" for index, port in enumerate(ports, 1)]
    vectors = " ".join(f"real(s_{row}_{column}) imag(s_{row}_{column})"
                       for column in range(1, len(ports) + 1) for row in range(1, len(ports) + 1))
    lines += [".control", f"sp lin {len(freq_hz)} {freq_hz[0]:.6e} {freq_hz[-1]:.6e}", f"wrdata s.txt {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def ac_deck(switch, header, netlist, freq_hz, state, code, overrides=""):
    """The reference: an AC run that drives each port in turn through 50 ohm, one wrdata file
    a driven port."""
    _linear(freq_hz)
    ports = switch.ports
    lines = [f"DOORS s-parameters by AC runs, {title(state)}, trim code {code}"]
    lines += fixture.powered(switch, header, netlist, code, state, overrides=overrides)
    for index, port in enumerate(ports, 1):
        lines += [f"vp{index} s{index} 0 dc 0 ac 0", f"rp{index} s{index} {port} {Z0}"]
    lines.append(".control")
    for index in range(1, len(ports) + 1):
        for other in range(1, len(ports) + 1):
            lines.append(f"alter vp{other} ac = {1 if other == index else 0}")
        lines.append(f"ac lin {len(freq_hz)} {freq_hz[0]:.6e} {freq_hz[-1]:.6e}")
        vectors = " ".join(f"real(v({port})) imag(v({port}))" for port in ports)
        lines.append(f"wrdata drive{index}.txt {vectors}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _read(path, names, freq_hz, name):
    scale, data = wrdata.read(path, names, least=len(freq_hz))
    if len(scale) != len(freq_hz) or not np.allclose(scale, freq_hz, rtol=1e-9):
        raise wrdata.WaveformError(f"{name}: frequencies differ from the sweep")
    return data


def simulate(switch, folder, header, netlist, freq_hz, state, code, overrides="", reference=False):
    """S-matrix (N, P, P) of the switch in a state at the given trim code, ports in the
    product's order; with reference, from the AC runs."""
    count = len(switch.ports)
    name = f"sp_{state}_c{code}"
    run_folder = Path(folder) / name
    s = np.zeros((len(freq_hz), count, count), dtype=complex)
    if reference:
        spice.run(ac_deck(switch, header, netlist, freq_hz, state, code, overrides), run_folder, name)
        names = [f"{part}_{port}" for port in switch.ports for part in ("re", "im")]
        for column in range(count):
            data = _read(run_folder / f"drive{column + 1}.txt", names, freq_hz, name)
            for row, port in enumerate(switch.ports):
                voltage = data[f"re_{port}"] + 1j * data[f"im_{port}"]
                s[:, row, column] = 2 * voltage - (1 if row == column else 0)
        return s
    spice.run(deck(switch, header, netlist, freq_hz, state, code, overrides), run_folder, name)
    names = [f"{part}_{row}_{column}" for column in range(count) for row in range(count) for part in ("re", "im")]
    data = _read(run_folder / "s.txt", names, freq_hz, name)
    for row in range(count):
        for column in range(count):
            s[:, row, column] = data[f"re_{row}_{column}"] + 1j * data[f"im_{row}_{column}"]
    return s
