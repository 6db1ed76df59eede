import os
import shlex
import sys
from pathlib import Path

from doors import ladder, product, spice, trim


def printed(name, value):
    """Figure name with its unit and the value scaled to it."""
    if name.startswith("r"):
        return f"{name}_ohm", value
    if name.startswith("c"):
        return f"{name}_ff", value * 1e15
    return f"{name}_ms", value * 1e3


def compiled_model(name):
    """The compiled ladder model that the running configuration's [spice] osdi loads, read from
    the start-up file signoff gives ngspice."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        raise spice.SimulationError("SPICE_USERINIT_DIR is not set; run through signoff")
    path = Path(folder) / ".spiceinit"
    try:
        loaded = [shlex.split(line)[1:] for line in path.read_text().splitlines() if line.startswith("osdi ")]
    except (OSError, ValueError) as err:
        raise spice.SimulationError(f"{path}: cannot read the compiled models ({err})") from err
    found = [Path(words[0]) for words in loaded if len(words) == 1 and Path(words[0]).stem == name]
    if len(found) != 1:
        raise spice.SimulationError(f"[spice] osdi does not list the compiled {name} model")
    if not found[0].is_file():
        raise spice.SimulationError(f"missing compiled model {found[0]}; run make model")
    return found[0]


def main():
    switch = product.from_argv()
    header, netlist = spice.corner_files()
    folder = spice.work_dir()
    code = trim.code_for(os.environ["SIGNOFF_PROCESS"], switch.trim_table)
    osdi = compiled_model(switch.name)

    # ELEMENTS FROM THE PROBES, THE CORE'S WIRING AND THE TOP
    top_text = switch.top.read_text()
    netlist_text = Path(netlist).read_text()
    shape = ladder.topology(switch, top_text)
    ports = ladder.capacitances(netlist_text, shape.core)[0]
    if ladder.core_nets(top_text, shape) != ports:
        raise ladder.LadderError("the top's core instance does not name its nets as the core's ports")
    ladder.check_probes(netlist_text, shape)
    admittances = ladder.probe_admittances(folder / "probes", header, netlist, top_text, code, shape)
    wiring = ladder.node_wiring(netlist_text, shape)
    for name, value in ladder.wire_loads(admittances, ladder.wires(top_text, shape)).items():
        wiring[name] = wiring.get(name, 0.0) + value
    values = {**ladder.inductor_values(top_text, shape), **ladder.path_resistances(top_text, shape),
              **ladder.elements(admittances, shape), **wiring}

    # MODEL AGAINST TRANSISTORS
    model, transistors = {}, {}
    for state in switch.selected_states:
        model[state] = ladder.model_losses(folder / "model", shape, values, osdi, state)[state]
        transistors[state] = ladder.transistor_losses(switch, folder / "transistors", header, netlist, state,
                                                      code)[state]
    at_freq, band = ladder.agreement(model, transistors)

    for name, value in values.items():
        if not name.startswith("l") and name != "ron":
            label, scaled = printed(name, value)
            print(f"{label} = {scaled:.4g}")
    at = int(abs(ladder.BAND_HZ - ladder.FREQ_HZ).argmin())
    for state in model:
        print(f"il_model_{state}_db = {model[state][at]:.3f}")
        print(f"il_transistors_{state}_db = {transistors[state][at]:.3f}")
        print(f"il_error_band_{state}_db = {abs(model[state] - transistors[state]).max():.3f}")

    # all-off isolation to the first throw, which the datasheet quotes
    if switch.has_all_off:
        first = switch.throws[0]
        off_model = ladder.model_losses(folder / "model", shape, values, osdi, product.ALL_OFF)[first]
        off_transistors = ladder.transistor_losses(switch, folder / "transistors", header, netlist,
                                                   product.ALL_OFF, code)[first]
        print(f"iso_model_all_off_{first}_db = {off_model[at]:.3f}")
        print(f"iso_transistors_all_off_{first}_db = {off_transistors[at]:.3f}")
        print(f"iso_error_band_all_off_{first}_db = {abs(off_model - off_transistors).max():.3f}")

    print(f"trim_code = {code}")
    print(f"ron_switch_ohm = {values['ron']:.3f}")
    # the series path that the ladder carries from lc to la: the probe's switch, xrj and xrn
    resistors = [values[f"rn{arm}"] for arm in shape.arms]
    print(f"ron_ohm = {values['ron'] + values['rj'] + max(resistors):.3f}")
    print(f"il_error_band_db = {band:.3f}")
    print(f"il_error_db = {at_freq:.3f}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as err:
        sys.exit(f"model: {err}")
