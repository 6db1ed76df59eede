import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from doors import fixture, hbm, spice, wrdata

TOP = fixture.TOP
DUT = fixture.DUT
PORTS = ("rfc", "rf1", "rf2")
LEVELS = {"500v": 500.0, "1kv": 1000.0}
POLARITIES = {"positive": 1, "negative": -1}

# HBM NETWORK
HBM_FARAD = 100e-12
HBM_OHM = 1500.0
HBM_HENRY = 7.5e-6              # 2.2 L / R gives the 10 ns rise
STOP_S = 400e-9

PHYSICAL_OHM_UM = 100.0         # hand estimate, per diode
DROP_AMPS = 1e-3                # current at which a string's forward drop is taken

# The discharge drives every junction far past its fitted range. There the charge
# tolerance of 1e-14 C holds the step near 1 ps for minutes, and reltol=1e-4 stalls it;
# reltol=1e-3 with chgtol=1e-11 moves the peaks by under 0.1 % and runs in seconds. A zap
# that still stops with "timestep too small" is run again with the next setting.
SETTINGS = ("reltol=1e-3 chgtol=1e-11", "reltol=1e-3 chgtol=1e-11 trtol=20", "reltol=1e-3",
            "reltol=1e-3 trtol=20", "reltol=1e-3 method=trap", "reltol=2e-3")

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
chbm step charge {HBM_FARAD}
rhbm charge coil {HBM_OHM}
lhbm coil {port} {HBM_HENRY}

.option {setting}
.control
save {vectors}
tran 0.2n {STOP_S} 0 1n
wrdata zap.txt {vectors}
.endc
.end
"""


def drop_deck(header, netlist, port, sign):
    """Forward drop at DROP_AMPS into one port of the top, and into a lone doors_esd without wells.

    The current is ramped in a transient with the other ports open, as in a zap, because an
    operating point of the unpowered chip with a forced current does not converge when cold.
    """
    amps = sign * DROP_AMPS
    ramp = f"pwl(0 0 100n {amps})"
    return f"""DOORS forward drop at {amps * 1e3:+.0f} mA into {port}
.include {header}
.include {netlist}
.include {TOP}
{DUT}
{UNPOWERED}
xprobe probe probe_fmid probe_rmid 0 doors_esd
iport 0 {port} {ramp}
iprobe 0 probe {ramp}
.option {SETTINGS[0]}
.control
tran 1n 200n 0 2n
let first = v(probe) - v(probe_fmid)
meas tran vport find v({port}) at=190n
meas tran vstring find v(probe) at=190n
meas tran vdiode find first at=190n
echo "drop $&vport $&vstring $&vdiode"
.endc
.end
"""


def read_drop(text):
    """Port, string and single diode drop magnitudes from a drop_deck log."""
    found = [line.split() for line in text.splitlines() if line.startswith("drop ")]
    if len(found) != 1 or len(found[0]) != 4:
        raise spice.SimulationError("forward drop run did not print its three values")
    try:
        return tuple(abs(float(value)) for value in found[0][1:])
    except ValueError as err:
        raise spice.SimulationError(f"forward drop run printed {' '.join(found[0])}") from err


def drop(header, netlist, folder, port, sign):
    name = f"drop_{port}_{'pos' if sign > 0 else 'neg'}"
    return read_drop(spice.run(drop_deck(header, netlist, port, sign), folder / name, name))


def string_widths(netlist, sign):
    """Widths (um) of the gated diodes in doors_esd that a zap of this sign drives from pad to vss."""
    if "doors_esd" not in netlist.subcircuits:
        raise hbm.NetlistError("no doors_esd subcircuit in the netlist")
    diodes = []
    for instance in netlist.subcircuits["doors_esd"].instances:
        if instance.cell == "sg13_lv_pmos":
            if len(instance.nodes) != 4:
                raise hbm.NetlistError(f"doors_esd.{instance.name}: {len(instance.nodes)} nodes, expected 4")
            anode, gate, source, well = instance.nodes
            if anode == gate == source:
                diodes.append((anode, well, instance))
    widths, node, visited = [], "pad", set()
    while node not in visited:
        visited.add(node)
        step = [diode for diode in diodes if (diode[0] if sign > 0 else diode[1]) == node]
        if len(step) != 1:
            raise hbm.NetlistError(f"doors_esd: {len(step)} gated diodes lead on from {node}, expected one")
        anode, well, instance = step[0]
        width = hbm.number(instance.params.get("w", ""))
        count = hbm.number(instance.params.get("m", "1"))
        if width is None or count is None:
            raise hbm.NetlistError(f"doors_esd.{instance.name}: w or m is not a number")
        widths.append(width * 1e6 * count)
        node = well if sign > 0 else anode
        if node == "vss":
            return widths
    raise hbm.NetlistError(f"doors_esd: the {sign:+d} string from pad loops back to {node}")


def zap(header, netlist, folder, port, volts, found, nodes):
    name = f"{port}_{'pos' if volts > 0 else 'neg'}_{abs(volts):.0f}v"
    for attempt, setting in enumerate(SETTINGS):
        run_folder = folder / name / f"try{attempt}"
        try:
            spice.run(zap_deck(header, netlist, port, volts, nodes, setting), run_folder, name)
        except spice.SimulationError as err:
            if "timestep too small" not in str(err).lower():
                raise
            if attempt == len(SETTINGS) - 1:
                raise spice.SimulationError(f"{name}: every one of {len(SETTINGS)} solver settings "
                                            f"stopped, the last with: {err}") from err
            continue
        time, waves = wrdata.read(run_folder / "zap.txt", nodes)
        return hbm.largest_pair(found, time, waves), setting


def main():
    header, netlist = spice.corner_files()
    folder = spice.work_dir()

    # DEVICES AND NODES
    text = Path(netlist).read_text() + "\n" + TOP.read_text()
    found = hbm.devices(text, DUT)
    blocks = sorted(Path("blocks").glob("*.spice"))
    hbm.check_count(found, hbm.expected_count(blocks, DUT))
    nodes = hbm.terminal_nodes(found)

    # FORWARD DROPS, THEN THE ZAPS, TWO NGSPICE RUNS AT A TIME
    pairs = [(polarity, port) for polarity in POLARITIES for port in PORTS]
    cases = [(level, polarity, port) for level in LEVELS for polarity, port in pairs]
    with ThreadPoolExecutor(max_workers=2) as pool:
        drop_jobs = {pair: pool.submit(drop, header, netlist, folder, pair[1], POLARITIES[pair[0]])
                     for pair in pairs}
        zap_jobs = {case: pool.submit(zap, header, netlist, folder, case[2],
                                      POLARITIES[case[1]] * LEVELS[case[0]], found, nodes)
                    for case in cases}
        try:
            drops = {pair: job.result() for pair, job in drop_jobs.items()}
            results = {case: job.result() for case, job in zap_jobs.items()}
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise

    # HAND ESTIMATE
    parsed = hbm.parse(text)
    string_ohm = {polarity: sum(PHYSICAL_OHM_UM / width for width in string_widths(parsed, sign))
                  for polarity, sign in POLARITIES.items()}
    string_drop = {polarity: drops[(polarity, PORTS[0])][1] for polarity in POLARITIES}
    hand = {(level, polarity): string_drop[polarity] + volts / HBM_OHM * string_ohm[polarity]
            for level, volts in LEVELS.items() for polarity in POLARITIES}

    for (level, polarity, port), (worst, setting) in results.items():
        print(f"zap {port} {polarity} {level}: {worst.volts:.2f} V across {worst.device} "
              f"{worst.terminals[0]}-{worst.terminals[1]} ({worst.nodes[0]}, {worst.nodes[1]}) "
              f"at {worst.time * 1e9:.1f} ns, solver {setting.replace('=', ' ')}")
        # The pad well junction conducts before the reverse string does, so a negative zap is
        # held to the port's own drop, which is the floor here rather than the string's.
        floor = drops[(polarity, port)][0]
        if worst.volts < floor:
            raise hbm.WaveformError(f"zap {port} {polarity} {level}: largest pair {worst.volts:.3f} V is "
                                    f"below the port's forward drop {floor:.3f} V")

    # FIGURES
    for level in LEVELS:
        case = max((case for case in cases if case[0] == level), key=lambda case: results[case][0].volts)
        worst = results[case][0]
        print(f"vmax_{level}_v = {worst.volts:.3f}")
        print(f"worst {level} zap: {case[2]} {case[1]}, {worst.device} "
              f"{worst.terminals[0]}-{worst.terminals[1]} at {worst.time * 1e9:.1f} ns")
        print(f"hand_{level}_v = {max(hand[(level, polarity)] for polarity in POLARITIES):.3f}")
    print(f"diode_drop_v = {drops[('positive', PORTS[0])][2]:.3f}")
    for polarity in POLARITIES:
        print(f"string_drop_{polarity}_v = {string_drop[polarity]:.3f}")
        print(f"string_{polarity}_ohm = {string_ohm[polarity]:.3f}")
        print(f"port_drop_{polarity}_v = {min(drops[(polarity, port)][0] for port in PORTS):.3f}")
    print(f"devices = {hbm.device_count(found)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, hbm.NetlistError, hbm.WaveformError, wrdata.WaveformError,
            OSError) as err:
        sys.exit(f"esd: {err}")
