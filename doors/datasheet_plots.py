import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import route as route_bench
from doors import envelope, figures, hbm, product, route, sparam, spice, touchstone, wrdata

DPI = 80
LEVEL = "500v"
ZAP_SHOWN_NS = 60
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
PRINTED_NS = 0.0015             # the route bench prints its times to 1 ps
PRINTED_DB = 0.0015             # and the sparam bench its figures to 0.001 dB
BENCHES = ("sparam", "route", "esd")
SWITCHING_ROWS = {"select": "switching_time", "into_all_off": "switching_time_into_all_off",
                  "out_of_all_off": "switching_time_out_of_all_off"}
EDGE_WORDS = {"into_all_off": ", into all-off", "out_of_all_off": ", out of all-off"}
COLORS = ("C0", "C1", "C2", "C3")
# Each edge's label, as axes fraction. The third and fourth sit under the fall into all-off,
# once the rising envelopes have reached the top.
HEIGHTS = (0.97, 0.80, 0.30, 0.15)


class RunError(ValueError):
    pass


@dataclass(frozen=True)
class Sheet:
    switch: product.Product
    corners: tuple              # as the limits name them
    limits: dict
    extracted: dict             # bench: cells it runs on the project's extraction
    prefix: str                 # of the PNG names


# CONFIGURATION

def _toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise RunError(f"{path}: cannot read ({err})") from err


def configuration(path):
    """The product, corners, limits and extracted cells of a signoff configuration and the
    files it includes."""
    path = Path(path)
    files = [path]
    data = [_toml(path)]
    included = data[0].get("include", [])
    for name in [included] if isinstance(included, str) else included:
        files.append(product.ROOT / name)
        data.append(_toml(files[-1]))
    where = ", ".join(str(file) for file in files)

    try:
        corners = tuple(corner["name"] for part in data for corner in part.get("corner", []))
        rows = {row["name"]: row for part in data for row in part.get("spec", [])}
        switch = product.load(product.ROOT / data[0]["vars"]["product"])
        limits = {"il": rows["insertion_loss"]["max"], "iso": rows["isolation"]["min"],
                  "rl": rows["return_loss"]["max"], "esd_v": rows[f"esd_hbm_{LEVEL}"]["max"],
                  "switch_ns": {route_bench.name(edge): rows[SWITCHING_ROWS[route_bench.kind(edge)]]["max"]
                                for edge in switch.edges}}
        if switch.has_all_off:
            limits["iso_all_off"] = rows["isolation_all_off"]["min"]
        cells = {cell["name"] for cell in data[0].get("cell", []) if "extracted" in cell}
        benches = {bench["name"]: bench for bench in data[0].get("bench", [])}
        extracted = {name: tuple(cell for cell in benches[name]["cell"] if cell in cells) for name in BENCHES}
    except (KeyError, TypeError) as err:
        raise RunError(f"{where}: no readable product, corners, limits or benches (missing {err})") from err
    except product.ProductError as err:
        raise RunError(str(err)) from err
    if not corners:
        raise RunError(f"{where}: no corners")
    for bench, names in extracted.items():
        if not names:
            raise RunError(f"{path}: bench {bench} runs no cell on the project's extraction")

    # The SPDT keeps the datasheet's first names.
    tag = "" if switch.name == product.SPDT.stem else switch.name.removeprefix("doors_") + "_"
    return Sheet(switch, corners, limits, extracted, f"datasheet_{tag}")


def present(sheet, run, bench, partial):
    """The corners of a bench in the run: every corner the limits name, or with partial those
    that were run."""
    found = [corner for corner in sheet.corners if (run / "spec" / bench / corner).is_dir()]
    missing = [corner for corner in sheet.corners if corner not in found]
    if missing and not partial:
        raise RunError(f"{run / 'spec' / bench}: no run at {', '.join(missing)}, which the limits name "
                       "(--partial plots the corners run)")
    if not found:
        raise RunError(f"{run / 'spec' / bench}: no run at any of {', '.join(sheet.corners)}")
    return found


def configuration_path(run, given=None):
    """The configuration given, or the one signoff run names its output folder after."""
    path = Path(given) if given else product.ROOT / "signoff" / f"{Path(run).resolve().name}.toml"
    if not path.is_file():
        raise RunError(f"{path}: no configuration for the run {run}; name it with --config")
    return path


# READING

def printed(log, key, pattern):
    """The one line of a bench log that begins with key, read by pattern."""
    if not log.is_file():
        raise RunError(f"{log}: missing")
    lines = [line.strip() for line in log.read_text().splitlines() if line.startswith(key)]
    if len(lines) != 1:
        raise RunError(f"{log}: {len(lines)} lines begin with '{key}', expected one")
    match = re.fullmatch(pattern, lines[0])
    if match is None:
        raise RunError(f"{log}: cannot read '{lines[0]}'")
    return match


def printed_number(log, name):
    return float(printed(log, f"{name} =", rf"{name} = ({NUMBER})").group(1))


def extracted(folder, cells):
    path = folder / "cells.spice"
    if not path.is_file():
        raise RunError(f"{path}: missing")
    lines = path.read_text().splitlines()
    for cell in cells:
        if not any(line.startswith(f"* {cell}, extracted") for line in lines):
            raise RunError(f"{path}: the run did not use the extracted {cell}")
    return path


def whole(path, time, stop_s):
    """Refuse a record cut at a line boundary, which wrdata alone reads as a shorter run."""
    if time[-1] < stop_s * (1 - 1e-6):
        raise RunError(f"{path}: record ends at {time[-1] * 1e9:.4g} ns, "
                       f"the bench runs to {stop_s * 1e9:.4g} ns")


def _finished(folder):
    """The try folder of a run: a bench moves on to the next try only when ngspice stops, so
    the last try holds the figure."""
    try:
        return spice.finished(folder)
    except spice.SimulationError as err:
        raise RunError(str(err)) from err


def sparam_networks(sheet, run, corners):
    """Trimmed networks of each corner: the first throw selected, and all-off where the product
    has it."""
    switch = sheet.switch
    states = [switch.throws[0]] + ([product.ALL_OFF] if switch.has_all_off else [])
    networks = {}
    for corner in corners:
        folder = run / "spec" / "sparam" / corner
        extracted(folder, sheet.extracted["sparam"])
        log = folder / "command.log"
        code = printed(log, "trim_code =", r"trim_code = (\d)").group(1)
        networks[corner] = {}
        for state in states:
            path = folder / "trimmed" / f"{state}_code{code}.s{len(switch.ports)}p"
            if not path.is_file():
                raise RunError(f"{path}: missing, so the run holds no {sparam.title(state)} network "
                               f"at its trim code {code}")
            try:
                networks[corner][state] = touchstone.read(path, switch.ports, sparam.sweep())
            except touchstone.TouchstoneError as err:
                raise RunError(str(err)) from err

        # all-off, checked against the figure its row judges
        if switch.has_all_off:
            worst = figures.all_off_worst(networks[corner][product.ALL_OFF], ports=switch.ports)["iso_db"]
            logged = printed_number(log, "iso_all_off_db")
            if abs(worst - logged) > PRINTED_DB:
                raise RunError(f"{folder / 'trimmed'}: all-off isolation {worst:.3f} dB here, the bench "
                               f"printed {logged:.3f} dB in {log}")
    return networks


def edge_records(sheet, folder):
    """Each edge's record in a corner's route folder, measured as the bench does and checked
    against the time it printed."""
    records, times = {}, {}
    for edge in sheet.switch.edges:
        name, port = route_bench.name(edge), route_bench.watched(edge)
        falls = route_bench.kind(edge) == "into_all_off"
        path = _finished(folder / name) / "route.txt"
        try:
            time, waves = wrdata.read(path, [port])
            whole(path, time, (route.OFF_STOP_NS if falls else route.STOP_NS) * 1e-9)
            times[name] = route.falling(time, waves[port])[0] if falls else route.settling(time, waves[port])
        except ValueError as err:
            raise RunError(f"{path}: {err}") from err
        logged = printed_number(folder / "command.log", f"switch_time_{name}_ns")
        if abs(times[name] * 1e9 - logged) > PRINTED_NS:
            raise RunError(f"{path}: {name} switches in {times[name] * 1e9:.3f} ns here, the bench "
                           f"printed {logged:.3f} ns in {folder / 'command.log'}")
        records[name] = time, waves[port]
    return records, times


def switching(sheet, run, corners):
    """The corner with the slowest edge by the times its log printed, and its records, one run
    for each edge."""
    names = [route_bench.name(edge) for edge in sheet.switch.edges]
    slowest = {}
    for corner in corners:
        folder = run / "spec" / "route" / corner
        extracted(folder, sheet.extracted["route"])
        slowest[corner] = max(printed_number(folder / "command.log", f"switch_time_{name}_ns") for name in names)
    corner = max(corners, key=lambda name: slowest[name])
    return corner, *edge_records(sheet, run / "spec" / "route" / corner)


def pad_node(port):
    """The pad itself is not saved in a zap, so the pad's own ESD cell, one wire resistor
    inside, stands for it (rfc: esdc, rf1: esd1)."""
    return f"xdut.esd{port.removeprefix('rf')}"


def zap_pick(log, ports):
    """Largest pair voltage, port and polarity of a corner's worst zap, as its log prints them."""
    volts = printed_number(log, f"vmax_{LEVEL}_v")
    worst = printed(log, f"worst {LEVEL} zap:",
                    rf"worst {LEVEL} zap: ({'|'.join(ports)}) ({'|'.join(hbm.POLARITIES)}), (.+)")
    return volts, *worst.groups()


def worst_zap(sheet, run, corners):
    """Waveforms of the worst zap over the corners, its largest pair found as the bench finds it."""
    switch = sheet.switch
    picks = [(*zap_pick(run / "spec" / "esd" / corner / "command.log", switch.ports), corner)
             for corner in corners]
    volts, port, polarity, described, corner = max(picks, key=lambda pick: pick[0])
    folder = run / "spec" / "esd" / corner
    cells = extracted(folder, sheet.extracted["esd"])

    zap_folder = folder / hbm.zap_name(port, hbm.POLARITIES[polarity] * hbm.LEVELS[LEVEL])
    path = _finished(zap_folder) / "zap.txt"

    try:
        found = hbm.devices(cells.read_text() + "\n" + switch.top.read_text(), switch.dut())
        time, waves = wrdata.read(path, hbm.terminal_nodes(found))
        whole(path, time, hbm.STOP_S)
        worst = hbm.largest_pair(found, time, waves)
    except (hbm.NetlistError, hbm.WaveformError) as err:
        raise RunError(f"{path}: {err}") from err
    if hbm.describe(worst) != described or abs(worst.volts - volts) > 0.0005:
        raise RunError(f"{path}: largest pair {worst.volts:.3f} V across {hbm.describe(worst)}, the bench "
                       f"printed {volts:.3f} V across {described}")
    if pad_node(port) not in waves:
        raise RunError(f"{path}: no waveform of {pad_node(port)}")
    return corner, port, polarity, worst, time, waves


# PLOTS

def worst_db(switch, network, ports):
    """20 log10 of the largest |S| from the common port to any of ports, at each frequency."""
    rows = [switch.index(port) for port in ports]
    return 20 * np.log10(np.abs(network.s[:, rows, switch.index(switch.common)]).max(axis=1))


def isolation_title(switch, ports):
    if len(ports) == 1:
        return f"S{switch.index(ports[0]) + 1}{switch.index(switch.common) + 1}, isolation of {ports[0]}"
    return f"isolation, worst of {', '.join(ports)}"


def plot_sparam(sheet, networks, out, note=""):
    switch, limits = sheet.switch, sheet.limits
    selected = switch.throws[0]
    others = [throw for throw in switch.throws if throw != selected]
    common = switch.index(switch.common)
    panels = [(f"S{switch.index(selected) + 1}{common + 1}, selected {selected}", selected, [selected],
               -limits["il"]),
              (isolation_title(switch, others), selected, others, -limits["iso"]),
              (f"S{common + 1}{common + 1}, common port", selected, [switch.common], limits["rl"])]
    if switch.has_all_off:
        panels.append((f"all off, {isolation_title(switch, switch.throws)}", product.ALL_OFF,
                       list(switch.throws), -limits["iso_all_off"]))

    if len(panels) == 3:
        figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.4), sharex=True)
    else:
        figure, axes = plt.subplots(2, 2, figsize=(9, 6), sharex=True)
    axes = axes.flatten()
    for axis, (title, state, ports, limit) in zip(axes, panels):
        axis.axvspan(figures.BAND[0] / 1e9, figures.BAND[1] / 1e9, color="0.9")
        for corner, states in networks.items():
            network = states[state]
            axis.plot(network.f / 1e9, worst_db(switch, network, ports), label=corner)
        axis.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
        axis.set_title(title, fontsize=9)
        axis.grid(True, alpha=0.4)
    for axis in axes[-3 if len(panels) == 3 else -2:]:
        axis.set_xlabel("frequency (GHz)")
    for axis in axes[::3 if len(panels) == 3 else 2]:
        axis.set_ylabel("dB")
    axes[2].legend(fontsize=7)
    mirror = f" ({others[0]} is the mirror)" if len(others) == 1 else ""
    off = " and all off at each corner's trim code" if switch.has_all_off else ""
    figure.suptitle(f"Extracted core, {selected} selected{mirror}{off}, corners {', '.join(networks)}{note}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def change(switch, edge):
    """The control pins an edge moves, as 'sel rises' or 'sel1 and sel0 fall'."""
    before, after = (switch.states[state] for state in edge)
    words = []
    for verb, pins in (("rise", [pin for pin in switch.controls if after[pin] > before[pin]]),
                       ("fall", [pin for pin in switch.controls if after[pin] < before[pin]])):
        if pins:
            words.append(f"{' and '.join(pins)} {verb}{'s' if len(pins) == 1 else ''}")
    return ", ".join(words)


def plot_switching(sheet, corner, records, times, out, note=" (slowest corner)"):
    switch, limits = sheet.switch, sheet.limits
    control = switch.controls[0] if len(switch.controls) == 1 else "control"
    figure, axis = plt.subplots(figsize=(8, 3.6))
    highest = -np.inf
    for edge, color, height in zip(switch.edges, COLORS, HEIGHTS):
        name, port, kind = route_bench.name(edge), route_bench.watched(edge), route_bench.kind(edge)
        time, wave = records[name]
        t_env, amplitude = envelope.envelope(time, wave, route.TONE_HZ)
        level_db = 20 * np.log10(np.maximum(amplitude, 1e-9))
        highest = max(highest, level_db.max())
        label = f"{port} envelope, {change(switch, edge)}{EDGE_WORDS.get(kind, '')}"
        axis.plot(t_env * 1e9 - route.EDGE_NS, level_db, color=color, label=label)
        switched = times[name] * 1e9
        axis.axvline(switched, color=color, linestyle=":", linewidth=1.5)
        what = f"{port} {route.OFF_DROP_DB:g} dB down" if kind == "into_all_off" else f"{port} selected"
        axis.annotate(f"{what}\n{switched:.2f} ns", (switched, height),
                      xycoords=("data", "axes fraction"), xytext=(4, 0), textcoords="offset points",
                      va="top", fontsize=8, color=color)
    axis.axvline(0, color="0.4", linestyle="--", linewidth=1)
    axis.set_xlim(-route.EDGE_NS, route.STOP_NS - route.EDGE_NS)
    axis.set_ylim(top=highest + 8)
    axis.set_xlabel(f"time from the {control} edge (ns), each edge its own run")
    axis.set_ylabel("28 GHz envelope (dBV)")
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8, loc="center right", bbox_to_anchor=(1, 0.5 + 0.05 * (len(switch.edges) - 2)))

    worst = max(times.values()) * 1e9
    limit = ", ".join(f"{value:g}" for value in sorted(set(limits["switch_ns"].values())))
    falls = "" if not switch.has_all_off else f", or {route.OFF_DROP_DB:g} dB down into all-off"
    axis.set_title(f"Extracted core, {corner}{note}: switching time {worst:.2f} ns, limit {limit} ns\n"
                   f"{control} edge (dashed) to the envelope within 1 dB of its final value{falls} (dotted)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_esd(sheet, corner, port, polarity, worst, time, waves, out, note=""):
    def volts(node):
        return np.zeros_like(time) if node in hbm.GROUND else waves[node]

    limit = sheet.limits["esd_v"]
    shown = time <= ZAP_SHOWN_NS * 1e-9
    pair = np.abs(volts(worst.nodes[0]) - volts(worst.nodes[1]))
    figure, axis = plt.subplots(figsize=(8, 3.6))
    axis.plot(time[shown] * 1e9, waves[pad_node(port)][shown], label=f"{port} ESD cell, v({pad_node(port)})")
    axis.plot(time[shown] * 1e9, pair[shown],
              label=f"{worst.device} {worst.terminals[0]}-{worst.terminals[1]}, largest pair")
    axis.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g} V")
    axis.plot(worst.time * 1e9, worst.volts, "k.")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8)
    axis.set_title(f"Extracted core, {corner}{note}: {hbm.LEVELS[LEVEL]:.0f} V HBM on {port}, {polarity}, "
                   f"the worst zap\nlargest sg13_lv pair {worst.volts:.2f} V across {hbm.describe(worst)}",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# COMMAND LINE

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m doors.datasheet_plots",
                                     description="Datasheet plots of a signoff run of the SPDT or the SP4T.")
    parser.add_argument("run", type=Path, help="output folder of the run (build/signoff/NAME)")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    parser.add_argument("--config", type=Path,
                        help="configuration of the run; by default signoff/NAME.toml, NAME being the run "
                             "folder's name")
    parser.add_argument("--partial", action="store_true",
                        help="plot the corners the run holds, for a signoff sim run that left some out")
    return parser.parse_args(argv)


def partial_note(found, corners, whole, pick):
    """How a plot names its corner when the run left some out."""
    if len(found) == len(corners):
        return f" ({whole})" if whole else ""
    if len(found) == 1:
        return f" (the only corner run of {', '.join(corners)})"
    return f" ({pick} of the corners run, {', '.join(found)})"


def main(argv):
    options = arguments(argv)
    run, out = options.run, options.out
    if not (run / "spec").is_dir():
        sys.exit(f"datasheet plots: {run}: not the output folder of a signoff run (no spec folder)")

    try:
        sheet = configuration(configuration_path(run, options.config))
        corners = {bench: present(sheet, run, bench, options.partial) for bench in BENCHES}
        notes = {bench: "" if len(found) == len(sheet.corners) else f" (of {', '.join(sheet.corners)})"
                 for bench, found in corners.items()}
        networks = sparam_networks(sheet, run, corners["sparam"])
        switched = switching(sheet, run, corners["route"])
        zapped = worst_zap(sheet, run, corners["esd"])
        out.mkdir(parents=True, exist_ok=True)
        plot_sparam(sheet, networks, out / f"{sheet.prefix}sparam.png", notes["sparam"])
        plot_switching(sheet, *switched, out / f"{sheet.prefix}switching.png",
                       partial_note(corners["route"], sheet.corners, "slowest corner", "slowest"))
        plot_esd(sheet, *zapped, out / f"{sheet.prefix}esd.png",
                 partial_note(corners["esd"], sheet.corners, "", "worst"))
    except (ValueError, OSError) as err:
        sys.exit(f"datasheet plots: {err}")
    for bench, found in corners.items():
        if len(found) < len(sheet.corners):
            print(f"{bench}: corners {', '.join(found)} only, of {', '.join(sheet.corners)}")
    print(f"switching: worst corner {switched[0]}, {max(switched[2].values()) * 1e9:.3f} ns")
    print(f"esd: worst zap {zapped[1]} {zapped[2]} at {zapped[0]}, {zapped[3].volts:.3f} V")


if __name__ == "__main__":
    main(sys.argv[1:])
