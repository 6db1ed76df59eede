import math
import os
import re
import sys

from doors import cards, figures, losses, product, spice, trim


def groups(switch, shares, state):
    """Dissipation at the top's terminals gathered by the contribution it stands for.

    The core counts by port: j and n1 of the selected arm hold the series switch with the
    junctions at J and the first shunt, n2 and n3 the other two off shunts."""
    arm = f"a{switch.index(state)}"
    gathered = {}
    for (instance, node), share in shares.items():
        if instance == "xcore":
            if node in ("j", f"{arm}n1"):
                key = "series_switch"
            elif node in (f"{arm}n2", f"{arm}n3"):
                key = "off_shunts"
            elif re.fullmatch(r"a\d+n\d+", node):
                key = "off_arm"
            elif node == "rfc" or node in ("t0", "t1"):
                key = "trim_bank"
            elif node.startswith(("esd", "fmid", "rmid")):
                key = "esd_strings"
            else:
                key = "control"
        elif instance.startswith("xl"):
            key = "inductors"
        elif instance.startswith("xw"):
            key = "esd_strings"
        elif instance.startswith("xr"):
            key = "wire_resistance"
        else:
            key = "control"
        gathered[key] = gathered.get(key, 0.0) + share
    return gathered


def breakdown(switch, folder, header, netlist, state, code, network, freq_hz):
    index = int(abs(network.f - freq_hz).argmin())
    freq_hz = network.f[index]
    common, selected = switch.index(switch.common), switch.index(state)
    s = network.s[index]
    through = abs(s[selected, common]) ** 2
    reflected = abs(s[common, common]) ** 2
    leaked = sum(abs(s[switch.index(port), common]) ** 2 for port in switch.throws if port != state)
    shares = losses.dissipation(switch, folder / f"loss_{state}", header, netlist, state, code, freq_hz)
    gathered = groups(switch, shares, state)
    lost = 1 - through
    total_db = -10 * math.log10(through)
    parts = dict(gathered, mismatch=reflected, unselected_port=leaked)
    accounted = sum(parts.values())
    if abs(accounted - lost) > 0.02 * lost:
        raise spice.SimulationError(f"dissipation adds to {accounted:.4f} of the power, "
                                    f"the S-parameters lose {lost:.4f}")
    for key in sorted(parts):
        print(f"loss_{key}_db = {total_db * parts[key] / lost:.3f}")


def main():
    switch = product.from_argv()
    header, netlist = spice.corner_files()
    folder = spice.work_dir()
    process = os.environ["SIGNOFF_PROCESS"]
    code = trim.code_for(process, switch.trim_table)
    mismatch = bool(os.environ.get("SIGNOFF_SEED"))
    held = os.environ.get("SIGNOFF_HELD_CODE") == "1"
    reference = spice.reference_run()

    # stale table check
    if held:
        print("trim code held from the table at a crossing of process with the other res and "
              "cap corner; the table is not searched again there")
    elif not mismatch:
        best, worst = trim.search(switch, folder / "search", trim.search_header(header, folder), netlist,
                                  reference)
        trim.check_table(process, code, best, worst)

    networks = trim.measure(switch, folder / "trimmed", header, netlist, code, reference=reference)
    trimmed = figures.band_worst(networks, ports=switch.ports)
    print(f"il_db = {trimmed['il_db']:.3f}")
    print(f"iso_db = {trimmed['iso_db']:.3f}")
    print(f"rl_db = {trimmed['rl_db']:.3f}")
    print(f"trim_code = {code}")
    print(f"il_at_ghz = {trimmed['il_at_ghz']:.2f}")
    print(f"iso_at_ghz = {trimmed['iso_at_ghz']:.2f}")
    print(f"rl_at_ghz = {trimmed['rl_at_ghz']:.2f}")

    # A mismatch sample is held only to the return loss, so it stops here.
    if mismatch:
        spice.print_cpu()
        return

    # untrimmed, at the nominal code; the trimmed networks where the code is the nominal one
    if code != trim.NOMINAL_CODE:
        networks_nominal = trim.measure(switch, folder / "untrimmed", header, netlist, trim.NOMINAL_CODE,
                                        reference=reference)
    else:
        networks_nominal = networks
    print(f"rl_untrimmed_db = {figures.band_worst(networks_nominal, ports=switch.ports)['rl_db']:.3f}")

    # all-off, at the trimmed code
    if switch.has_all_off:
        off = trim.measure(switch, folder / "trimmed", header, netlist, code, states=[product.ALL_OFF],
                           reference=reference)
        worst = figures.all_off_worst(off[product.ALL_OFF], ports=switch.ports)
        print(f"iso_all_off_db = {worst['iso_db']:.3f}")
        print(f"iso_all_off_at_ghz = {worst['iso_at_ghz']:.2f}")
        print(f"all-off isolation is worst to {worst['iso_port']}")

    # loss by contribution, at the worst frequency and state
    state = trimmed["il_state"]
    breakdown(switch, folder, header, netlist, state, code, networks[state], trimmed["il_at_ghz"] * 1e9)
    bound = cards.rfcard_string_loss(switch, folder / "loss_rfcard", header, netlist, state, code,
                                     networks[state], trimmed["il_at_ghz"] * 1e9, groups)
    print(f"loss_esd_strings_rfcard_db = {bound:.3f}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as err:
        sys.exit(f"sparam: {err}")
