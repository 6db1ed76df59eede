import sys
from pathlib import Path

from doors import cards, hbm, product, spice, wrdata

DROP_AMPS = 1e-3                # current at which a port's forward drop is taken
WORKERS = 2                     # ngspice runs at once
CARD_NAMES = {"plain": "plain card", "rfcard": "RF card"}

# The discharge drives every junction far past its fitted range. There the charge
# tolerance of 1e-14 C holds the step near 1 ps for minutes, and reltol=1e-4 stalls it;
# reltol=1e-3 with chgtol=1e-11 moves the peaks by under 0.1 % and runs in seconds. The
# reference keeps the default charge tolerance and a 0.2 ns step, tighter than the sign-off,
# so that a peak both miss would show (make solver-check). The sign-off's zap ends at 100 ns,
# past every peak at about 18 ns, and the reference and every retry at 400 ns. A zap that
# still stops with "timestep too small" is run again at the reference, then with each
# fallback in turn.
SOLVER = spice.Solver("reltol=1e-3 chgtol=1e-11 klu", 2000)
REFERENCE = spice.Solver("reltol=1e-3 klu", 200)
FALLBACKS = tuple(spice.Solver(options, 1000) for options in (
    "reltol=1e-3 chgtol=1e-11 trtol=20", "reltol=1e-3 trtol=20", "reltol=1e-3 method=trap", "reltol=2e-3"))
DROP_SOLVER = spice.Solver("reltol=1e-3 chgtol=1e-11 klu", 10000)  # a 100 ns ramp, read at 190 ns
DROP_REFERENCE = spice.Solver("reltol=1e-3 chgtol=1e-11 klu", 2000)

# On the RF card at slow_cold every setting above stops near 9 ns on a floating net of the
# unpowered chip (a switch gate or a driver node). 1 Mohm from every node to ground gets it
# through but ties those nets down, which moved the tt zaps by up to 1 % and the RF-card
# bound by 2 %, so it is the last resort of the bounds alone. At slow_hot the rf2 positive
# zap on the RF card still stops near 130 ns, in the pad well's junction, unless gear
# integration and a looser charge tolerance are added too, and at slow_cold only with
# reltol=5e-3 and 100 kohm; that last one moved the slow_hot bound by 1.3 %.
BOUND_FALLBACKS = FALLBACKS + tuple(spice.Solver(options, 1000) for options in (
    "reltol=1e-3 chgtol=1e-11 rshunt=1e6", "reltol=2e-3 chgtol=1e-10 method=gear rshunt=1e6",
    "reltol=5e-3 chgtol=1e-10 method=gear rshunt=1e5"))

UNPOWERED = """\
vvss vss 0 dc 0
* The chip is unpowered: vdd and the control pins float. Each has 1 Gohm to vss only so
* that the solver finds a DC path; the discharge does not see them.
"""

# JS-001's combination of one non-supply pin against all the others tied together: the
# other RF ports sit on the tester's ground, and the supplies and the control pins float.
FLOATING = """\
* The chip is unpowered and vss floats too: vss, vdd and the control pins each have 1 Gohm
* to the tester's ground only, so that the solver finds a DC path.
rvss vss 0 1g
"""

RETURNS = {"vss": "vss", "pin": "the other RF ports"}     # what each zap is against


def floating(switch):
    """vdd, the control pins and the trim pins, in the top's order after vdd."""
    return ["vdd"] + [pin for pin in switch.pins if pin not in switch.ports + product.SUPPLIES]


def chip(switch, port, against):
    """The unpowered chip's pins for a zap on port against vss or against the other RF ports."""
    if against == "vss":
        return (UNPOWERED + "".join(f"r{pin} {pin} vss 1g\n" for pin in floating(switch))
                + "* HBM network between the port and ground, where vss sits; the other RF ports stay open.")
    if against not in RETURNS:
        raise ValueError(f"unknown return {against}, expected one of {', '.join(RETURNS)}")
    ties = [f"vtie_{other} {other} 0 dc 0" for other in switch.ports if other != port]
    return (FLOATING + "".join(f"r{pin} {pin} 0 1g\n" for pin in floating(switch))
            + f"* HBM network between {port} and ground, where the other RF ports sit.\n" + "\n".join(ties))


def place(folder, against):
    """Folder of the runs against one return: the zaps against vss in folder itself."""
    return folder if against == "vss" else folder / against


def level_name(level, against):
    """Name of a figure's level and return, such as 500v or 500v_pin."""
    return level if against == "vss" else f"{level}_{against}"


def zap_deck(switch, header, netlist, port, volts, nodes, solver, against="vss"):
    vectors = " ".join(f"v({node})" for node in nodes)
    pins = chip(switch, port, against)
    return f"""DOORS HBM zap of {volts:+.0f} V on {port} against {RETURNS[against]}
.include {header}
.include {netlist}
.include {switch.top}
{switch.dut()}
{pins}
* The charged capacitor is an uncharged one behind a step source, so the run starts from a
* true operating point. The 0.1 ns step is far faster than the network's own rise.
vhbm step 0 pwl(0 0 0.1n {volts})
chbm step charge {hbm.HBM_FARAD}
rhbm charge coil {hbm.HBM_OHM}
lhbm coil {port} {hbm.HBM_HENRY}

.option {solver.options}
.control
save {vectors}
tran 0.2n {hbm.STOP_S if solver == SOLVER else hbm.REFERENCE_STOP_S} 0 {solver.step_ps:g}p
wrdata zap.txt {vectors}
.endc
.end
"""


def drop_deck(switch, header, netlist, port, sign, solver, against="vss"):
    """Forward drop at DROP_AMPS into one port of the top, against vss or the other RF ports.

    The current is ramped in a transient with the pins as in a zap, because an operating point
    of the unpowered chip with a forced current does not converge when cold.
    """
    amps = sign * DROP_AMPS
    pins = chip(switch, port, against)
    return f"""DOORS forward drop at {amps * 1e3:+.0f} mA into {port} against {RETURNS[against]}
.include {header}
.include {netlist}
.include {switch.top}
{switch.dut()}
{pins}
iport 0 {port} pwl(0 0 100n {amps})
.option {solver.options}
.control
tran 1n 200n 0 {solver.step_ps:g}p
meas tran vport find v({port}) at=190n
echo "drop $&vport"
.endc
.end
"""


def read_drop(text):
    """Port drop magnitude from a drop_deck log."""
    found = [line.split() for line in text.splitlines() if line.startswith("drop ")]
    if len(found) != 1 or len(found[0]) != 2:
        raise spice.SimulationError("forward drop run did not print its value")
    try:
        return abs(float(found[0][1]))
    except ValueError as err:
        raise spice.SimulationError(f"forward drop run printed {' '.join(found[0])}") from err


def drop(switch, header, netlist, folder, port, sign, settings, against="vss"):
    """A port's forward drop and the solver that made it."""
    name = f"drop_{port}_{'pos' if sign > 0 else 'neg'}"

    def write(solver):
        return drop_deck(switch, header, netlist, port, sign, solver, against)

    run_folder, solver = spice.run_first(write, folder / name, name, settings)
    return read_drop((run_folder / f"{name}.log").read_text()), solver


def zap(switch, header, netlist, folder, port, volts, found, nodes, settings, against="vss"):
    name = hbm.zap_name(port, volts)

    def write(solver):
        return zap_deck(switch, header, netlist, port, volts, nodes, solver, against)

    run_folder, solver = spice.run_first(write, folder / name, name, settings)
    time, waves = wrdata.read(run_folder / "zap.txt", nodes)
    return hbm.largest_pair(found, time, waves), solver


def check_floor(name, worst, floor):
    # The pad well junction conducts before the reverse string does, so a negative zap is
    # held to the port's own drop, which is the floor here rather than the string's.
    if worst.volts < floor:
        raise hbm.WaveformError(f"{name}: largest pair {worst.volts:.3f} V is below the port's "
                                f"forward drop {floor:.3f} V")


def zaps(switch, header, netlist, folder, volts, found, nodes, settings, returns=tuple(RETURNS), drops=None,
         drop_settings=None):
    """Every port in both polarities against each return, two ngspice runs at a time; without
    drops, each case's forward drop first, with the solvers it printed. The zaps against the
    other RF ports run in the folder pin. Returns the zaps and the drops by (return, polarity,
    port)."""
    cases = [(against, polarity, port) for against in returns for polarity in hbm.POLARITIES
             for port in switch.ports]
    calls = {} if drops is not None else {
        ("drop", case): (drop, switch, header, netlist, place(folder, case[0]), case[2],
                         hbm.POLARITIES[case[1]], drop_settings, case[0])
        for case in cases}
    calls.update({("zap", case): (zap, switch, header, netlist, place(folder, case[0]), case[2],
                                  hbm.POLARITIES[case[1]] * volts, found, nodes, settings, case[0])
                  for case in cases})
    done = spice.run_all(calls, WORKERS)
    if drops is None:
        for case in cases:
            print(spice.solver_line(f"drop {case[2]} {case[1]} against {case[0]}", done[("drop", case)][1],
                                    drop_settings))
        drops = {case: done[("drop", case)][0] for case in cases}
    return {case: done[("zap", case)] for case in cases}, drops


def report(name, results, drops, settings, against="vss"):
    """Each zap's line against one return, then the figure and the worst zap; returns the worst
    (return, polarity, port)."""
    mine = {case: result for case, result in results.items() if case[0] == against}
    if not mine:
        raise hbm.WaveformError(f"no zap against {against} to report")
    for (_, polarity, port), (worst, setting) in mine.items():
        print(f"zap {port} {polarity} {name}: {worst.volts:.2f} V across {hbm.describe(worst)}, "
              f"{spice.solver_text(setting, settings)}")
        check_floor(f"zap {port} {polarity} {name}", worst, drops[(against, polarity, port)])
    case = max(mine, key=lambda case: mine[case][0].volts)
    worst = mine[case][0]
    print(f"vmax_{name}_v = {worst.volts:.3f}")
    print(f"worst {name} zap: {case[2]} {case[1]}, {hbm.describe(worst)}")
    return case


def rerun(switch, header, netlist, folder, case, volts, found, nodes, drops, name, settings, label=None):
    """One zap again on a variant of the netlist, printed as vmax_NAME_v and on the line that
    label begins, by default "worst NAME zap"; returns its figure."""
    against, polarity, port = case
    worst, setting = zap(switch, header, netlist, folder, port, hbm.POLARITIES[polarity] * volts, found,
                         nodes, settings, against)
    check_floor(f"zap {port} {polarity} {name}", worst, drops[case])
    print(f"vmax_{name}_v = {worst.volts:.3f}")
    print(f"{label or f'worst {name} zap'}: {port} {polarity}, {hbm.describe(worst)}, "
          f"{spice.solver_text(setting, settings)}")
    return worst


def bench(switch, level, tripled=None, bounds=(), returns=tuple(RETURNS)):
    """Six zaps at one level against each of returns, vss and the other RF ports. tripled is
    "every" to run them all again with every well resistance tripled, or "worst" to run the
    worst zap against each return again so; bounds names the cards on which the worst zap
    against vss runs again."""
    if tripled not in (None, "every", "worst"):
        raise ValueError(f"tripled is {tripled}, expected None, 'every' or 'worst'")
    if bounds and "vss" not in returns:
        raise ValueError("the card bounds rerun the worst zap against vss, which returns leaves out")
    header, netlist = spice.corner_files()
    folder = spice.work_dir()
    volts = hbm.LEVELS[level]
    settings = spice.solvers(SOLVER, REFERENCE, FALLBACKS)
    bound_settings = spice.solvers(SOLVER, REFERENCE, BOUND_FALLBACKS)
    drop_settings = spice.solvers(DROP_SOLVER, DROP_REFERENCE)

    # DEVICES, DIODES AND NODES
    text = Path(netlist).read_text() + "\n" + switch.top.read_text()
    blocks = sorted(Path("blocks").glob("*.spice"))
    found = hbm.devices(text, switch.dut())
    hbm.check_count(found, hbm.expected_count(blocks, switch.dut()))
    diodes = hbm.groups(hbm.diodes(text, switch.dut()))
    hbm.check_groups(diodes, hbm.expected_groups(blocks, switch.dut()))
    nodes = hbm.terminal_nodes(found)

    # FORWARD DROPS AND THE ZAPS
    results, drops = zaps(switch, header, netlist, folder, volts, found, nodes, settings, returns,
                          drop_settings=drop_settings)
    worst = {against: report(level_name(level, against), results, drops, settings, against)
             for against in returns}

    # BOUNDS, THE WORST ZAP AGAINST VSS ON EACH CARD
    if bounds:
        spice.run_all({card: (rerun, switch, header, cards.write_variant(netlist, card, folder / card), folder / card,
                              worst["vss"], volts, found, nodes, drops, f"{level}_{card}", bound_settings,
                              f"worst {level} zap on the {CARD_NAMES[card]}")
                       for card in bounds}, WORKERS)

    # The well law is scaled from the kit's ESD diode and is likely optimistic at the drawn
    # spacing, so the zaps run again with every well resistance tripled.
    scaled = folder / cards.WELL_TRIPLED
    if tripled:
        tripled_netlist = cards.write_variant(netlist, cards.WELL_TRIPLED, scaled)
    if tripled == "every":
        results, _ = zaps(switch, header, tripled_netlist, scaled, volts, found, nodes, settings, returns, drops)
        for against in returns:
            report(f"{level_name(level, against)}_{cards.WELL_TRIPLED}", results, drops, settings, against)
    elif tripled == "worst":
        spice.run_all({against: (rerun, switch, header, tripled_netlist, place(scaled, against), worst[against], volts,
                                 found, nodes, drops, f"{level_name(level, against)}_{cards.WELL_TRIPLED}",
                                 settings)
                       for against in returns}, WORKERS)

    # NETLIST AS READ
    for against in returns:
        for polarity in hbm.POLARITIES:
            prefix = "port_drop" if against == "vss" else f"{against}_drop"
            print(f"{prefix}_{polarity}_v = "
                  f"{min(drops[(against, polarity, port)] for port in switch.ports):.3f}")
    print(f"devices = {hbm.device_count(found)}")
    for (anode, well), group in sorted(diodes.items()):
        print(f"diode {anode} to {well}: {group.fingers} fingers, {group.width_um:.0f} um, "
              f"well {group.well_ohm:.2f} ohm")
    spice.print_cpu()


def run(level, tripled=None, bounds=(), returns=tuple(RETURNS)):
    try:
        bench(product.from_argv(), level, tripled, bounds, returns)
    except (spice.SimulationError, hbm.NetlistError, hbm.WaveformError, wrdata.WaveformError,
            product.ProductError, OSError) as err:
        sys.exit(f"esd {level}: {err}")


if __name__ == "__main__":
    run("500v", tripled="every", bounds=("plain",))
