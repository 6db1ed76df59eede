import os
import sys

import numpy as np

from doors import fixture, route, spice, trim, wrdata

SOURCE_DBM = 0.0
EDGE_PS = 100           # logic edge at the sel pin
SEL_OHM = 1000          # output resistance of the logic that drives sel
STEP_PS = 1
WORKERS = 2             # one ngspice run for each edge


def deck(header, netlist, code, port):
    """One control edge that selects port, with sel settled at its old level from the start."""
    amplitude = 2 * np.sqrt(2 * 50 * 10 ** (SOURCE_DBM / 10) * 1e-3)
    before, after = route.SEL[port]
    edge = route.EDGE_NS
    wave = (f"pwl(0 {{{before}*vdd}} {edge}n {{{before}*vdd}} "
            f"{edge + EDGE_PS * 1e-3}n {{{after}*vdd}})")
    return "\n".join([
        f"DOORS routing of a 28 GHz tone to {port}",
        *fixture.powered(header, netlist, code),
        f"vsel selsrc 0 {wave}",
        f"rsel selsrc sel {SEL_OHM}",
        f"vtone tone 0 dc 0 sin(0 {amplitude:.6f} {route.TONE_HZ:.6e})",
        "rsource tone rfc 50",
        "rload1 rf1 0 50",
        "rload2 rf2 0 50",
        ".control",
        f"save v({port})",
        f"tran {STEP_PS}p {route.STOP_NS}n 0 {STEP_PS}p",
        f"wrdata route.txt v({port})",
        ".endc",
        ".end",
        "",
    ]), amplitude


def edge_run(header, netlist, code, folder, port):
    text, amplitude = deck(header, netlist, code, port)
    spice.run(text, folder / port, "route")
    time, waves = wrdata.read(folder / port / "route.txt", [port])
    try:
        return route.delivered(time, waves[port], amplitude)
    except ValueError as err:
        raise ValueError(f"{port}: {err}") from err


def main():
    header, netlist = spice.corner_files()
    folder = spice.work_dir()
    code = trim.code_for(os.environ["SIGNOFF_PROCESS"])
    results = spice.run_all({port: (edge_run, header, netlist, code, folder, port) for port in route.SEL},
                            WORKERS)

    for port, (settle, delivered) in results.items():
        print(f"switch_time_{port}_ns = {settle * 1e9:.3f}")
        print(f"delivered_{port}_db = {delivered:.3f}")
    print(f"switch_time_ns = {max(settle for settle, _ in results.values()) * 1e9:.3f}")
    print(f"delivered_db = {min(delivered for _, delivered in results.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as err:
        sys.exit(f"route: {err}")
