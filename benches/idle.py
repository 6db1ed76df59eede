import sys

import numpy as np

from doors import fixture, product, spice, trim, wrdata

STATE_NS = 100
QUIET_NS = 20
EDGE_NS = 0.1
PIN_OHM = "1k"

# A largest step over 0.1 ns stops with timestep too small just after a control or trim
# edge: 0.5 ns at 601 ns on the SPDT's t1, 1 ns at 801 ns on the SP4T's J. The sign-off keeps
# the reference's step.
SOLVER = spice.Solver("method=gear reltol=1e-4 klu", 100)
REFERENCE = SOLVER


def sequence(switch):
    """(state, code) of each STATE_NS slot: the states in the order of their pin levels read as a
    binary number, the codes up in one state and down in the next, then the first state again,
    so every control edge and every trim edge is seen."""
    states = sorted(switch.states, key=lambda state: tuple(switch.states[state].values()))
    slots = []
    for index, state in enumerate(states):
        codes = trim.CODES if index % 2 == 0 else tuple(reversed(trim.CODES))
        slots += [(state, code) for code in codes]
    return slots + [(states[0], slots[-1][1])]


def driven(switch):
    return list(switch.controls) + list(product.TRIM_PINS)


def levels(switch, slots):
    """Each driven pin's level (0 or 1) in each slot."""
    pins = {pin: [switch.states[state][pin] for state, _ in slots] for pin in switch.controls}
    for pin in product.TRIM_PINS:
        pins[pin] = [fixture.trim_levels(code)[pin] for _, code in slots]
    return pins


def vectors(switch):
    """What the deck saves and writes, in the order of its columns."""
    return (["v(vdd)"] + [f"v({pin})" for pin in switch.controls]
            + [f"v(xdut.{node})" for node in switch.driver_outputs]
            + ["i(vvdd)"] + [f"i(v{pin})" for pin in driven(switch)])


def pwl(values):
    """Piecewise-linear source text for levels held STATE_NS each, with EDGE_NS edges."""
    level = ["0", "{vdd}"]
    points = [f"0 {level[values[0]]}"]
    for slot in range(1, len(values)):
        if values[slot] != values[slot - 1]:
            start = slot * STATE_NS
            points += [f"{start}n {level[values[slot - 1]]}", f"{start + EDGE_NS:.1f}n {level[values[slot]]}"]
    return f"pwl({' '.join(points)})"


def deck(switch, header, netlist, slots, solver=SOLVER):
    pins = levels(switch, slots)
    saved = " ".join(vectors(switch))
    lines = [f"DOORS idle current and driver delay, {len(slots)} states",
             f".include {header}", f".include {netlist}", f".include {switch.top}", switch.dut(),
             "vvdd vdd 0 dc {vdd}", "vvss vss 0 dc 0"]
    lines += [f"r{port} {port} 0 50" for port in switch.ports]
    lines += [f"v{pin} {pin}_in 0 {pwl(pins[pin])}" for pin in driven(switch)]
    lines += [f"r{pin} {pin}_in {pin} {PIN_OHM}" for pin in driven(switch)]
    lines += [f".option {solver.options}", ".control", f"save {saved}",
              f"tran {solver.step_ps:g}p {len(slots) * STATE_NS}n 0 {solver.step_ps:g}p",
              f"wrdata idle.txt {saved}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(time, wave, level, after, rising):
    """First time after 'after' that wave crosses level in the given direction, linear between
    points, as a measure 'when' takes it."""
    above = wave > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if edges.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after "
                         f"{after * 1e9:.1f} ns")
    index = edges[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def average(time, wave, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, wave)
    return np.trapezoid(values, grid) / (stop - start)


def driver_delay(switch, slots, time, waves, half):
    """Worst delay from the first control pin that moves at a state change to each driver output
    that changes state, both at half supply."""
    worst = 0.0
    for slot in range(1, len(slots)):
        before, after = (switch.states[slots[index][0]] for index in (slot - 1, slot))
        moved = [pin for pin in switch.controls if before[pin] != after[pin]]
        if not moved:
            continue
        start = slot * STATE_NS * 1e-9
        pin_time = min(crossing(time, waves[f"v({pin})"], half, start, bool(after[pin])) for pin in moved)
        for node in switch.driver_outputs:
            wave = waves[f"v(xdut.{node})"]
            old, new = (np.interp(moment, time, wave) > half for moment in (start, start + STATE_NS * 1e-9))
            if old != new:
                worst = max(worst, crossing(time, wave, half, start, new) - pin_time)
    if worst <= 0:
        raise ValueError("no driver output changed state at any control edge")
    return worst


def main():
    switch = product.from_argv()
    header, netlist = spice.corner_files()
    folder = spice.work_dir()
    slots = sequence(switch)
    settings = spice.solvers(SOLVER, REFERENCE)
    run_folder, solver = spice.run_first(lambda setting: deck(switch, header, netlist, slots, setting),
                                         folder / "idle", "idle", settings)
    print(spice.solver_line("idle", solver, settings))

    time, waves = wrdata.read(run_folder / "idle.txt", vectors(switch))
    half = waves["v(vdd)"][0] / 2
    print(f"driver_delay_ps = {driver_delay(switch, slots, time, waves, half) * 1e12:.6g}")

    # CONTROL CURRENT, LAST QUIET_NS OF EACH STATE
    # Supply current plus whatever the logic sources deliver into the pins, so gate leakage of
    # the first stages is not lost.
    worst = 0.0
    for slot, (state, code) in enumerate(slots):
        stop = (slot + 1) * STATE_NS * 1e-9
        start = stop - QUIET_NS * 1e-9
        current = -average(time, waves["i(vvdd)"], start, stop)
        current += sum(abs(average(time, waves[f"i(v{pin})"], start, stop)) for pin in driven(switch))
        print(f"state {slot} ({state}, code {code}) current {current * 1e6:.6g} uA")
        worst = max(worst, current * 1e6)
    print(f"control_current_ua = {worst:.6g}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as err:
        sys.exit(f"idle: {err}")
