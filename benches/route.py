import os
import sys

import numpy as np

from doors import envelope, product, route, spice, trim, wrdata
from doors.fixture import powered

SOURCE_DBM = 0.0
AMPLITUDE = 2 * np.sqrt(2 * 50 * 10 ** (SOURCE_DBM / 10) * 1e-3)     # open-circuit peak (V)
EDGE_PS = 100           # logic edge at a control pin
SEL_OHM = 1000          # output resistance of the logic that drives the control pins
WORKERS = 2             # one ngspice run for each edge

# The kit's gear at reltol 1e-4 holds the step near 0.43 ps on the 28 GHz tone, and at 1e-3 it
# damps the tone by about 0.03 dB. Trap at a looser tolerance keeps both figures for a third of
# the time points; make solver-check compares it with the reference at every corner. The edge
# into all-off reads a tone 20 dB down, whose fall time and depth moved by 0.016 ns and 0.04 dB
# at a 2 ps step, so it runs at 1 ps. Every transient bench solves with KLU, which takes the
# same steps as ngspice's own solver at about half the CPU on the extracted SP4T; the AC decks
# keep the own solver, because the SP4T's RF-card dissipation deck found no operating point
# under KLU at tt and slow_cold.
SOLVER = spice.Solver("method=trap reltol=1e-3 klu", 2)
FALL_SOLVER = spice.Solver("method=trap reltol=1e-3 klu", 1)
REFERENCE = spice.Solver("method=gear reltol=1e-4 klu", 1)


def kind(edge):
    before, after = edge
    if after == product.ALL_OFF:
        return "into_all_off"
    if before == product.ALL_OFF:
        return "out_of_all_off"
    return "select"


def name(edge):
    """The edge's folder and figure suffix: the newly selected port, or into_all_off and
    out_of_all_off."""
    return edge[1] if kind(edge) == "select" else kind(edge)


def watched(edge):
    """The port whose tone the edge's run records: the newly selected one, or on the way into
    all-off the previously selected one."""
    return edge[0] if kind(edge) == "into_all_off" else edge[1]


def deck(switch, header, netlist, code, edge, solver=SOLVER):
    """One control edge, with the pins settled at the old state from the start. The pins that
    change are driven through SEL_OHM with EDGE_PS edges."""
    before, after = (switch.states[state] for state in edge)
    port = watched(edge)
    stop = route.OFF_STOP_NS if kind(edge) == "into_all_off" else route.STOP_NS
    start = route.EDGE_NS
    title = (f"DOORS routing of a 28 GHz tone to {port}" if kind(edge) != "into_all_off"
             else f"DOORS 28 GHz tone at {port} into all-off")
    pins = []
    for pin in switch.controls:
        if before[pin] == after[pin]:
            pins.append(f"v{pin} {pin} 0 dc {{{before[pin]}*vdd}}")
            continue
        wave = (f"pwl(0 {{{before[pin]}*vdd}} {start}n {{{before[pin]}*vdd}} "
                f"{start + EDGE_PS * 1e-3}n {{{after[pin]}*vdd}})")
        pins += [f"v{pin} {pin}src 0 {wave}", f"r{pin} {pin}src {pin} {SEL_OHM}"]
    return "\n".join([
        title,
        *powered(switch, header, netlist, code),
        *pins,
        f"vtone tone 0 dc 0 sin(0 {AMPLITUDE:.6f} {route.TONE_HZ:.6e})",
        f"rsource tone {switch.common} 50",
        *[f"rload{index} {throw} 0 50" for index, throw in enumerate(switch.throws, 1)],
        f".option {solver.options}",
        ".control",
        f"save v({port})",
        f"tran {solver.step_ps:g}p {stop}n 0 {solver.step_ps:g}p",
        f"wrdata route.txt v({port})",
        ".endc",
        ".end",
        "",
    ])


def edge_run(switch, header, netlist, code, folder, edge, settings):
    """Switching time and tone level of one edge, and the solver that made them."""
    def write(solver):
        return deck(switch, header, netlist, code, edge, solver)

    run_folder, solver = spice.run_first(write, folder / name(edge), "route", settings)
    port = watched(edge)
    time, waves = wrdata.read(run_folder / "route.txt", [port])
    try:
        if kind(edge) == "into_all_off":
            return route.falling(time, waves[port]) + (solver,)
        return route.delivered(time, waves[port], AMPLITUDE) + (solver,)
    except envelope.NeverFalls as err:
        # printed without its time, so that its row fails
        print(f"{name(edge)}: {err}")
        return None, err.depth_db, solver
    except ValueError as err:
        raise ValueError(f"{name(edge)}: {err}") from err


def main():
    switch = product.from_argv()
    header, netlist = spice.corner_files()
    folder = spice.work_dir()
    code = trim.code_for(os.environ["SIGNOFF_PROCESS"], switch.trim_table)
    settings = {edge: spice.solvers(FALL_SOLVER if kind(edge) == "into_all_off" else SOLVER, REFERENCE)
                for edge in switch.edges}
    results = spice.run_all({edge: (edge_run, switch, header, netlist, code, folder, edge, settings[edge])
                             for edge in switch.edges}, WORKERS)

    for edge, (time, level, solver) in results.items():
        print(spice.solver_line(name(edge), solver, settings[edge]))
        if kind(edge) == "into_all_off":
            if time is not None:
                print(f"switch_time_{name(edge)}_ns = {time * 1e9:.3f}")
            print(f"depth_{name(edge)}_db = {level:.3f}")
        else:
            print(f"switch_time_{name(edge)}_ns = {time * 1e9:.3f}")
            print(f"delivered_{name(edge)}_db = {level:.3f}")
    selects = [time for edge, (time, _, _) in results.items() if kind(edge) == "select"]
    delivering = [level for edge, (_, level, _) in results.items() if kind(edge) != "into_all_off"]
    print(f"switch_time_ns = {max(selects) * 1e9:.3f}")
    print(f"delivered_db = {min(delivering):.3f}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as err:
        sys.exit(f"route: {err}")
