import os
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


def main():
    switch = product.from_argv()
    header, netlist = spice.corner_files()
    folder = spice.work_dir()
    code = trim.code_for(os.environ["SIGNOFF_PROCESS"], switch.trim_table)
    osdi = [path for path in spice.project_osdi() if path.stem == "doors_spdt"]
    if len(osdi) != 1:
        raise spice.SimulationError("[spice] osdi does not list the compiled doors_spdt model")

    # ELEMENTS FROM THE PROBES, THE CORE'S WIRING AND THE TOP
    top_text = switch.top.read_text()
    netlist_text = Path(netlist).read_text()
    ports = ladder.capacitances(netlist_text, ladder.CORE)[0]
    if ladder.core_nets(top_text) != ports:
        raise ladder.LadderError("the top's core instance does not name its nets as the core's ports")
    admittances = ladder.probe_admittances(folder / "probes", header, netlist, top_text, code)
    values = {**ladder.inductor_values(top_text), **ladder.path_resistances(top_text),
              **ladder.elements(admittances), **ladder.node_wiring(netlist_text)}

    # MODEL AGAINST TRANSISTORS
    model, transistors = {}, {}
    for state, sel in (("rf1", 1), ("rf2", 2)):
        model[state] = ladder.model_loss(folder / "model", {"sel": sel, **values}, osdi[0], state)
        transistors[state] = ladder.transistor_loss(switch, folder / "transistors", header, netlist, state, code)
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
    print(f"trim_code = {code}")
    print(f"ron_switch_ohm = {values['ron']:.3f}")
    # the series path that the ladder carries from lc to la: the probe's switch, xrj and xrn
    print(f"ron_ohm = {values['ron'] + values['rj'] + max(values['rn1'], values['rn2']):.3f}")
    print(f"il_error_band_db = {band:.3f}")
    print(f"il_error_db = {at_freq:.3f}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as err:
        sys.exit(f"model: {err}")
