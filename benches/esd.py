import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from doors import cards, fixture, hbm, spice, wrdata

TOP = fixture.TOP
DUT = fixture.DUT

DROP_AMPS = 1e-3                # current at which a port's forward drop is taken
CARD_NAMES = {"plain": "plain card", "rfcard": "RF card"}

# The discharge drives every junction far past its fitted range. There the charge
# tolerance of 1e-14 C holds the step near 1 ps for minutes, and reltol=1e-4 stalls it;
# reltol=1e-3 with chgtol=1e-11 moves the peaks by under 0.1 % and runs in seconds. A zap
# that still stops with "timestep too small" is run again with the next setting.
SETTINGS = ("reltol=1e-3 chgtol=1e-11", "reltol=1e-3 chgtol=1e-11 trtol=20", "reltol=1e-3",
            "reltol=1e-3 trtol=20", "reltol=1e-3 method=trap", "reltol=2e-3")

# On the RF card at slow_cold every setting above stops near 9 ns on a floating net of the
# unpowered chip (a switch gate or a driver node). 1 Mohm from every node to ground gets it
# through but ties those nets down, which moved the tt zaps by up to 1 % and the RF-card
# bound by 2 %, so it is the last resort of the bounds alone. At slow_hot the rf2 positive
# zap on the RF card still stops near 130 ns, in the pad well's junction, unless gear
# integration and a looser charge tolerance are added too, and at slow_cold only with
# reltol=5e-3 and 100 kohm; that last one moved the slow_hot bound by 1.3 %.
BOUND_SETTINGS = SETTINGS + ("reltol=1e-3 chgtol=1e-11 rshunt=1e6",
                             "reltol=2e-3 chgtol=1e-10 method=gear rshunt=1e6",
                             "reltol=5e-3 chgtol=1e-10 method=gear rshunt=1e5")

UNPOWERED = """\
vvss vss 0 dc 0
* The chip is unpowered: vdd and the control pins float. Each has 1 Gohm to vss only so
* that the solver finds a DC path; the discharge does not see them.
rvdd vdd vss 1g
rsel sel vss 1g
rtrim0 trim0 vss 1g
rtrim1 trim1 vss 1g
"""


def zap_deck(header, netlist, port, volts, nodes, setting):
    vectors = " ".join(f"v({node})" for node in nodes)
    return f"""DOORS HBM zap of {volts:+.0f} V on {port}
.include {header}
.include {netlist}
.include {TOP}
{DUT}
{UNPOWERED}
* HBM network between the port and ground, where vss sits; the other RF ports stay open.
* The charged capacitor is an uncharged one behind a step source, so the run starts from a
* true operating point. The 0.1 ns step is far faster than the network's own rise.
vhbm step 0 pwl(0 0 0.1n {volts})
chbm step charge {hbm.HBM_FARAD}
rhbm charge coil {hbm.HBM_OHM}
lhbm coil {port} {hbm.HBM_HENRY}

.option {setting}
.control
save {vectors}
tran 0.2n {hbm.STOP_S} 0 1n
wrdata zap.txt {vectors}
.endc
.end
"""


def drop_deck(header, netlist, port, sign):
    """Forward drop at DROP_AMPS into one port of the top.

    The current is ramped in a transient with the other ports open, as in a zap, because an
    operating point of the unpowered chip with a forced current does not converge when cold.
    """
    amps = sign * DROP_AMPS
    return f"""DOORS forward drop at {amps * 1e3:+.0f} mA into {port}
.include {header}
.include {netlist}
.include {TOP}
{DUT}
{UNPOWERED}
iport 0 {port} pwl(0 0 100n {amps})
.option {SETTINGS[0]}
.control
tran 1n 200n 0 2n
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


def drop(header, netlist, folder, port, sign):
    name = f"drop_{port}_{'pos' if sign > 0 else 'neg'}"
    return read_drop(spice.run(drop_deck(header, netlist, port, sign), folder / name, name))


def zap(header, netlist, folder, port, volts, found, nodes, settings=SETTINGS):
    name = hbm.zap_name(port, volts)
    for attempt, setting in enumerate(settings):
        run_folder = folder / name / f"try{attempt}"
        try:
            spice.run(zap_deck(header, netlist, port, volts, nodes, setting), run_folder, name)
        except spice.SimulationError as err:
            if "timestep too small" not in str(err).lower():
                raise
            if attempt == len(settings) - 1:
                raise spice.SimulationError(f"{name}: every one of {len(settings)} solver settings "
                                            f"stopped, the last with: {err}") from err
            continue
        time, waves = wrdata.read(run_folder / "zap.txt", nodes)
        return hbm.largest_pair(found, time, waves), setting


def check_floor(name, worst, floor):
    # The pad well junction conducts before the reverse string does, so a negative zap is
    # held to the port's own drop, which is the floor here rather than the string's.
    if worst.volts < floor:
        raise hbm.WaveformError(f"{name}: largest pair {worst.volts:.3f} V is below the port's "
                                f"forward drop {floor:.3f} V")


def six_zaps(header, netlist, folder, volts, found, nodes, drops=None):
    """Every port in both polarities, two ngspice runs at a time; without drops, each port's
    forward drop first. Returns the zaps and the drops by (polarity, port)."""
    cases = [(polarity, port) for polarity in hbm.POLARITIES for port in hbm.PORTS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        drop_jobs = {} if drops is not None else {
            case: pool.submit(drop, header, netlist, folder, case[1], hbm.POLARITIES[case[0]]) for case in cases}
        zap_jobs = {case: pool.submit(zap, header, netlist, folder, case[1],
                                      hbm.POLARITIES[case[0]] * volts, found, nodes)
                    for case in cases}
        try:
            if drops is None:
                drops = {case: job.result() for case, job in drop_jobs.items()}
            results = {case: job.result() for case, job in zap_jobs.items()}
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise
    return results, drops


def report(name, results, drops):
    """Each zap's line, then the figure and the worst zap; returns the worst (polarity, port)."""
    for (polarity, port), (worst, setting) in results.items():
        print(f"zap {port} {polarity} {name}: {worst.volts:.2f} V across {hbm.describe(worst)}, "
              f"solver {setting.replace('=', ' ')}")
        check_floor(f"zap {port} {polarity} {name}", worst, drops[(polarity, port)])
    case = max(results, key=lambda case: results[case][0].volts)
    worst = results[case][0]
    print(f"vmax_{name}_v = {worst.volts:.3f}")
    print(f"worst {name} zap: {case[1]} {case[0]}, {hbm.describe(worst)}")
    return case


def bench(level, tripled=False, bounds=()):
    """Six zaps at one level; with tripled, the six again with every well resistance tripled,
    and the worst one again on each card that bounds names."""
    header, netlist = spice.corner_files()
    folder = spice.work_dir()
    volts = hbm.LEVELS[level]

    # DEVICES, DIODES AND NODES
    text = Path(netlist).read_text() + "\n" + TOP.read_text()
    blocks = sorted(Path("blocks").glob("*.spice"))
    found = hbm.devices(text, DUT)
    hbm.check_count(found, hbm.expected_count(blocks, DUT))
    diodes = hbm.groups(hbm.diodes(text, DUT))
    hbm.check_groups(diodes, hbm.expected_groups(blocks, DUT))
    nodes = hbm.terminal_nodes(found)

    # FORWARD DROPS AND THE ZAPS
    results, drops = six_zaps(header, netlist, folder, volts, found, nodes)
    polarity, port = case = report(level, results, drops)

    # BOUNDS, THE WORST ZAP ON EACH CARD
    if bounds:
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {card: pool.submit(zap, header, cards.write_variant(netlist, card, folder / card),
                                      folder / card, port, hbm.POLARITIES[polarity] * volts, found, nodes,
                                      BOUND_SETTINGS)
                    for card in bounds}
        for card, job in jobs.items():
            bound, setting = job.result()
            check_floor(f"zap {port} {polarity} {level} on the {CARD_NAMES[card]}", bound, drops[case])
            print(f"vmax_{level}_{card}_v = {bound.volts:.3f}")
            print(f"worst {level} zap on the {CARD_NAMES[card]}: {port} {polarity}, {hbm.describe(bound)}, "
                  f"solver {setting.replace('=', ' ')}")

    # The well law is scaled from the kit's ESD diode and is likely optimistic at the drawn
    # spacing, so the six zaps run again with every well resistance tripled.
    if tripled:
        scaled = folder / cards.WELL_TRIPLED
        results, _ = six_zaps(header, cards.write_variant(netlist, cards.WELL_TRIPLED, scaled), scaled,
                              volts, found, nodes, drops)
        report(f"{level}_{cards.WELL_TRIPLED}", results, drops)

    # NETLIST AS READ
    for polarity in hbm.POLARITIES:
        print(f"port_drop_{polarity}_v = {min(drops[(polarity, port)] for port in hbm.PORTS):.3f}")
    print(f"devices = {hbm.device_count(found)}")
    for (anode, well), group in sorted(diodes.items()):
        print(f"diode {anode} to {well}: {group.fingers} fingers, {group.width_um:.0f} um, "
              f"well {group.well_ohm:.2f} ohm")


def run(level, tripled=False, bounds=()):
    try:
        bench(level, tripled, bounds)
    except (spice.SimulationError, hbm.NetlistError, hbm.WaveformError, wrdata.WaveformError,
            OSError) as err:
        sys.exit(f"esd {level}: {err}")


if __name__ == "__main__":
    run("500v", tripled=True, bounds=("plain",))
