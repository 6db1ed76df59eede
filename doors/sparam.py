from pathlib import Path

import numpy as np

from doors import fixture, product, spice, wrdata

Z0 = 50.0


def sweep(start=20e9, stop=34e9, points=57):
    return np.linspace(start, stop, points)


def title(state):
    return "all off" if state == product.ALL_OFF else f"{state} selected"


def deck(switch, header, netlist, freq_hz, state, code, overrides=""):
    """AC deck that drives each port in turn through 50 ohm; one wrdata file per port."""
    ports = switch.ports
    lines = [f"DOORS s-parameters, {title(state)}, trim code {code}"]
    lines += fixture.powered(switch, header, netlist, code, state, overrides=overrides)
    for index, port in enumerate(ports, 1):
        lines += [f"vp{index} s{index} 0 dc 0 ac 0", f"rp{index} s{index} {port} {Z0}"]
    points = len(freq_hz)
    lines.append(".control")
    for index in range(1, len(ports) + 1):
        for other in range(1, len(ports) + 1):
            lines.append(f"alter vp{other} ac = {1 if other == index else 0}")
        lines.append(f"ac lin {points} {freq_hz[0]:.6e} {freq_hz[-1]:.6e}")
        vectors = " ".join(f"real(v({port})) imag(v({port}))" for port in ports)
        lines.append(f"wrdata drive{index}.txt {vectors}")
    lines += [".endc", ".end", ""]
    if points > 1 and not np.allclose(np.diff(freq_hz), (freq_hz[-1] - freq_hz[0]) / (points - 1),
                                      rtol=0, atol=1.0):
        raise ValueError("sweep must be linear")
    return "\n".join(lines)


def simulate(switch, folder, header, netlist, freq_hz, state, code, overrides=""):
    """S-matrix (N, P, P) of the switch in a state at the given trim code, ports in the
    product's order."""
    folder = Path(folder)
    ports = switch.ports
    name = f"sp_{state}_c{code}"
    run_folder = folder / name
    spice.run(deck(switch, header, netlist, freq_hz, state, code, overrides), run_folder, name)
    names = [f"{part}_{port}" for port in ports for part in ("re", "im")]
    s = np.zeros((len(freq_hz), len(ports), len(ports)), dtype=complex)
    for column in range(len(ports)):
        scale, data = wrdata.read(run_folder / f"drive{column + 1}.txt", names, least=len(freq_hz))
        if len(scale) != len(freq_hz) or not np.allclose(scale, freq_hz, rtol=1e-9):
            raise wrdata.WaveformError(f"{name}: frequencies differ from the sweep")
        for row, port in enumerate(ports):
            voltage = data[f"re_{port}"] + 1j * data[f"im_{port}"]
            s[:, row, column] = 2 * voltage - (1 if row == column else 0)
    return s
