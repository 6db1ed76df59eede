def trim_levels(code):
    """Levels (0 or 1) of the trim pins at a code."""
    trim1, trim0 = divmod(code, 2)
    return {"trim0": trim0, "trim1": trim1}


def pins(switch, code, state=None):
    """Sources of the supply and the trim pins at a code, and of the control pins at a state's
    levels unless state is None, when the bench drives them."""
    levels = trim_levels(code)
    lines = ["vvdd vdd 0 dc {vdd}", "vvss vss 0 dc 0"]
    lines += [f"v{pin} {pin} 0 dc {{{level}*vdd}}" for pin, level in levels.items()]
    if state is not None:
        lines += [f"v{pin} {pin} 0 dc {{{level}*vdd}}" for pin, level in switch.states[state].items()]
    return lines


def powered(switch, header, netlist, code, state=None, top=None, overrides=""):
    """Include lines, the switch, its supply and its trim pins at a code.

    overrides are instance parameters of the top, such as inductor values; top replaces the
    product's top file, for a probed copy.
    """
    top = switch.top if top is None else top
    return ([f".include {header}", f".include {netlist}", f".include {top}", switch.dut(overrides)]
            + pins(switch, code, state))
