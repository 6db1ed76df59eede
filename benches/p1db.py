import os
import sys

import numpy as np

from doors import envelope, fixture, p1db, product, spice, trim, wrdata

TONE_HZ = 28e9
LEVELS_DBM = np.arange(-6.0, 16.1, 2.0)
SETTLE_NS = 0.5
STOP_NS = 1.6
WORKERS = 4             # ngspice runs at once, one level each

# Trap holds the tone at a fraction of gear's time points. At a 2 ps step it stopped with
# timestep too small at +16 dBm; at 1 ps every level finishes. make solver-check compares it
# with the reference at each level.
SOLVER = spice.Solver("method=trap reltol=1e-3 klu", 1)
REFERENCE = spice.Solver("method=gear reltol=1e-4 klu", 1)


def amplitude(dbm):
    """Open-circuit peak voltage of a 50 ohm source with this available power."""
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def watched(switch, state):
    """The selected port, or in all-off every throw."""
    return list(switch.throws) if state == product.ALL_OFF else [state]


def deck(switch, header, netlist, code, dbm, state, solver=SOLVER):
    ports = watched(switch, state)
    title = ("DOORS all-off leakage at 28 GHz" if state == product.ALL_OFF
             else f"DOORS compression at 28 GHz, {state} selected")
    vectors = " ".join(f"v({port})" for port in ports)
    return "\n".join([
        f"{title}, {dbm:+.1f} dBm",
        *fixture.powered(switch, header, netlist, code, state),
        f"vtone tone 0 dc 0 sin(0 {amplitude(dbm):.6f} {TONE_HZ:.6e})",
        f"rsource tone {switch.common} 50",
        *[f"rload{index} {throw} 0 50" for index, throw in enumerate(switch.throws, 1)],
        f".option {solver.options}",
        ".control",
        f"save {vectors}",
        f"tran {solver.step_ps:g}p {STOP_NS}n 0 {solver.step_ps:g}p",
        f"wrdata level.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


def level_run(switch, header, netlist, code, folder, dbm, state, settings):
    """Power delivered to each watched port (dBm) in one level's own run, and its solver."""
    def write(solver):
        return deck(switch, header, netlist, code, dbm, state, solver)

    run_folder, solver = spice.run_first(write, folder, "p1db", settings)
    ports = watched(switch, state)
    time, waves = wrdata.read(run_folder / "level.txt", ports)
    delivered = {}
    for port in ports:
        load = envelope.tone_amplitude(time, waves[port], TONE_HZ, SETTLE_NS * 1e-9, (STOP_NS - 0.05) * 1e-9)
        delivered[port] = 10 * np.log10(load ** 2 / (2 * 50) / 1e-3)
    return delivered, solver


def sweep(switch, header, netlist, code, folder, state, settings):
    """Each level in its own run; the highest levels take the most time steps, so they start
    first. Prints each level's solver; returns the delivered power (dBm) by port, one value a
    level."""
    done = spice.run_all({index: (level_run, switch, header, netlist, code, folder / f"level{index}", level,
                                  state, settings)
                          for index, level in reversed(list(enumerate(LEVELS_DBM)))}, WORKERS)
    for index, level in enumerate(LEVELS_DBM):
        print(spice.solver_line(f"{state} {label(level)}", done[index][1], settings))
    return {port: np.array([done[index][0][port] for index in range(len(LEVELS_DBM))])
            for port in watched(switch, state)}


def label(level):
    return f"{'m' if level < 0 else 'p'}{abs(level):.0f}"


def main():
    switch = product.from_argv()
    header, netlist = spice.corner_files()
    folder = spice.work_dir() / "p1db"
    code = trim.code_for(os.environ["SIGNOFF_PROCESS"], switch.trim_table)
    settings = spice.solvers(SOLVER, REFERENCE)

    # COMPRESSION, SELECTED PORT
    delivered = sweep(switch, header, netlist, code, folder, switch.p1db_state, settings)[switch.p1db_state]
    for level, out in zip(LEVELS_DBM, delivered):
        print(f"pout_{label(level)}_dbm = {out:.3f}")
    try:
        print(f"input_p1db_dbm = {p1db.input_p1db(LEVELS_DBM, delivered):.3f}")
    except p1db.NoCompressionError as err:
        sys.exit(f"p1db: no 1 dB compression up to {err.largest_dbm:.1f} dBm; widen the sweep")

    # ALL-OFF ISOLATION AT THE SAME LEVELS
    # J swings more than the incident wave in all-off, so the leak is swept as the through path is.
    if switch.has_all_off:
        leaks = sweep(switch, header, netlist, code, folder / "all_off", product.ALL_OFF, settings)
        worst = np.max(np.array(list(leaks.values())), axis=0)
        isolation = LEVELS_DBM - worst
        for level, value in zip(LEVELS_DBM, isolation):
            print(f"iso_all_off_{label(level)}_db = {value:.3f}")
        moved = p1db.first_move(LEVELS_DBM, worst)
        if moved is None:
            print(f"all-off isolation stays within {p1db.COMPRESSION_DB:g} dB of its small-signal value "
                  f"up to {LEVELS_DBM[-1]:+.0f} dBm")
        else:
            direction = "rises" if isolation[-1] > isolation[0] else "falls"
            print(f"iso_all_off_1db_dbm = {moved:.3f}")
            print(f"all-off isolation first moves {p1db.COMPRESSION_DB:g} dB from its small-signal value at "
                  f"{moved:+.1f} dBm, and {direction} with drive up to {LEVELS_DBM[-1]:+.0f} dBm")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as err:
        sys.exit(f"p1db: {err}")
