from pathlib import Path

import numpy as np

from doors import figures, fixture, product, spice, wrdata

Z0 = 50.0


def sweep(start=20e9, stop=34e9, points=57):
    return np.linspace(start, stop, points)


def band_sweep():
    """The points of the sweep inside the band, the only ones a figure is taken from."""
    full = sweep()
    low, high = figures.BAND
    return full[(full >= low * (1 - 1e-9)) & (full <= high * (1 + 1e-9))]


def title(state):
    return "all off" if state == product.ALL_OFF else f"{state} selected"


def deck(switch, header, netlist, freq_hz, state, code, overrides=""):
    """S-parameter deck with a 50 ohm port at each of the product's ports. ngspice's own
    analysis solves the operating point once for every column, where one AC run a driven port
    took one each."""
    ports = switch.ports
    lines = [f"DOORS s-parameters, {title(state)}, trim code {code}"]
    lines += fixture.powered(switch, header, netlist, code, state, overrides=overrides)
    lines += [f"vp{index} {port} 0 dc 0 ac 1 portnum {index} z0 {Z0:g}" for index, port in enumerate(ports, 1)]
    points = len(freq_hz)
    vectors = " ".join(f"real(s_{row}_{column}) imag(s_{row}_{column})"
                       for column in range(1, len(ports) + 1) for row in range(1, len(ports) + 1))
    lines += [".control", f"sp lin {points} {freq_hz[0]:.6e} {freq_hz[-1]:.6e}", f"wrdata s.txt {vectors}",
              ".endc", ".end", ""]
    if points > 1 and not np.allclose(np.diff(freq_hz), (freq_hz[-1] - freq_hz[0]) / (points - 1),
                                      rtol=0, atol=1.0):
        raise ValueError("sweep must be linear")
    return "\n".join(lines)


def simulate(switch, folder, header, netlist, freq_hz, state, code, overrides=""):
    """S-matrix (N, P, P) of the switch in a state at the given trim code, ports in the
    product's order."""
    folder = Path(folder)
    count = len(switch.ports)
    name = f"sp_{state}_c{code}"
    run_folder = folder / name
    spice.run(deck(switch, header, netlist, freq_hz, state, code, overrides), run_folder, name)
    names = [f"{part}_{row}_{column}" for column in range(count) for row in range(count) for part in ("re", "im")]
    scale, data = wrdata.read(run_folder / "s.txt", names, least=len(freq_hz))
    if len(scale) != len(freq_hz) or not np.allclose(scale, freq_hz, rtol=1e-9):
        raise wrdata.WaveformError(f"{name}: frequencies differ from the sweep")
    s = np.zeros((len(freq_hz), count, count), dtype=complex)
    for row in range(count):
        for column in range(count):
            s[:, row, column] = data[f"re_{row}_{column}"] + 1j * data[f"im_{row}_{column}"]
    return s
