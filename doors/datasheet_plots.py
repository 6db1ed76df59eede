import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from doors import envelope, figures, hbm, plot, product, route, spice, wrdata

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "doors.limits.toml"
DPI = 80
LEVEL = "500v"
ZAP_SHOWN_NS = 60
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
PRINTED_NS = 0.0015             # the route bench prints its times to 1 ps

# The pad itself is not saved in a zap, so the pad's own ESD cell, one wire resistor
# inside, stands for it.
SPDT = product.load(product.SPDT)
SEL = {after: (SPDT.states[before]["sel"], SPDT.states[after]["sel"]) for before, after in SPDT.edges}
PAD_NODES = {"rfc": "xdut.esdc", "rf1": "xdut.esd1", "rf2": "xdut.esd2"}



class RunError(ValueError):
    pass


# READING

def specification():
    """Corner names and the limits drawn on the plots."""
    try:
        text = tomllib.loads(LIMITS.read_text())
        corners = [corner["name"] for corner in text["corner"]]
        rows = {row["name"]: row for row in text["spec"]}
        limits = {"il": rows["insertion_loss"]["max"], "iso": rows["isolation"]["min"],
                  "rl": rows["return_loss"]["max"], "switch_ns": rows["switching_time"]["max"],
                  "esd_v": rows[f"esd_hbm_{LEVEL}"]["max"]}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as err:
        raise RunError(f"{LIMITS}: no readable corners and limits ({err})") from err
    return corners, limits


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


def extracted(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise RunError(f"{cells}: missing")
    if not any(line.startswith("* doors_core, extracted") for line in cells.read_text().splitlines()):
        raise RunError(f"{cells}: the run did not use the extracted doors_core")
    return cells


def whole(path, time, stop_s):
    """Refuse a record cut at a line boundary, which wrdata alone reads as a shorter run."""
    if time[-1] < stop_s * (1 - 1e-6):
        raise RunError(f"{path}: record ends at {time[-1] * 1e9:.4g} ns, "
                       f"the bench runs to {stop_s * 1e9:.4g} ns")


def sparam_networks(run, corners):
    """rf1-selected network of each corner."""
    networks = {}
    for corner in corners:
        folder = run / "spec" / "sparam" / corner
        extracted(folder)
        networks[corner] = plot.load(folder)["rf1"]
    return networks


def switching(run, corners):
    """Route records of the corner with the slowest edge, one run for each edge, measured as
    the bench does."""
    measured = {}
    for corner in corners:
        folder = run / "spec" / "route" / corner
        extracted(folder)
        records, settles = {}, {}
        for port in SEL:
            path = _finished(folder / port) / "route.txt"
            time, waves = wrdata.read(path, [port])
            whole(path, time, route.STOP_NS * 1e-9)
            try:
                settles[port] = route.settling(time, waves[port])
            except ValueError as err:
                raise RunError(f"{path}: {err}") from err
            logged = float(printed(folder / "command.log", f"switch_time_{port}_ns =",
                                   rf"switch_time_{port}_ns = ({NUMBER})").group(1))
            if abs(settles[port] * 1e9 - logged) > PRINTED_NS:
                raise RunError(f"{path}: {port} settles in {settles[port] * 1e9:.3f} ns here, the bench "
                               f"printed {logged:.3f} ns in {folder / 'command.log'}")
            records[port] = time, waves[port]
        measured[corner] = records, settles
    corner = max(corners, key=lambda name: max(measured[name][1].values()))
    return corner, *measured[corner]


def _finished(folder):
    """The try folder of a run: a bench moves on to the next try only when ngspice stops, so
    the last try holds the figure."""
    try:
        return spice.finished(folder)
    except spice.SimulationError as err:
        raise RunError(str(err)) from err


def zap_pick(log):
    """Largest pair voltage, port and polarity of a corner's worst zap, as its log prints them."""
    volts = float(printed(log, f"vmax_{LEVEL}_v =", rf"vmax_{LEVEL}_v = ({NUMBER})").group(1))
    ports, polarities = "|".join(SPDT.ports), "|".join(hbm.POLARITIES)
    worst = printed(log, f"worst {LEVEL} zap:", rf"worst {LEVEL} zap: ({ports}) ({polarities}), (.+)")
    return volts, *worst.groups()


def worst_zap(run, corners):
    """Waveforms of the worst zap over the corners, its largest pair found as the bench finds it."""
    picks = [(*zap_pick(run / "spec" / "esd" / corner / "command.log"), corner) for corner in corners]
    volts, port, polarity, described, corner = max(picks, key=lambda pick: pick[0])
    folder = run / "spec" / "esd" / corner
    cells = extracted(folder)

    zap_folder = folder / hbm.zap_name(port, hbm.POLARITIES[polarity] * hbm.LEVELS[LEVEL])
    path = _finished(zap_folder) / "zap.txt"

    try:
        found = hbm.devices(cells.read_text() + "\n" + SPDT.top.read_text(), SPDT.dut())
        time, waves = wrdata.read(path, hbm.terminal_nodes(found))
        whole(path, time, hbm.STOP_S)
        worst = hbm.largest_pair(found, time, waves)
    except (hbm.NetlistError, hbm.WaveformError) as err:
        raise RunError(f"{path}: {err}") from err
    if hbm.describe(worst) != described or abs(worst.volts - volts) > 0.0005:
        raise RunError(f"{path}: largest pair {worst.volts:.3f} V across {hbm.describe(worst)}, the bench "
                       f"printed {volts:.3f} V across {described}")
    if PAD_NODES[port] not in waves:
        raise RunError(f"{path}: no waveform of {PAD_NODES[port]}")
    return corner, port, polarity, worst, time, waves


# PLOTS

def plot_sparam(networks, limits, out):
    figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.4), sharex=True)
    panels = (("S21, selected rf1", 1, -limits["il"]), ("S31, isolation of rf2", 2, -limits["iso"]),
              ("S11, common port", 0, limits["rl"]))
    for axis, (title, row, limit) in zip(axes, panels):
        axis.axvspan(figures.BAND[0] / 1e9, figures.BAND[1] / 1e9, color="0.9")
        for corner, network in networks.items():
            axis.plot(network.f / 1e9, 20 * np.log10(abs(network.s[:, row, 0])), label=corner)
        axis.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, alpha=0.4)
    axes[0].set_ylabel("dB")
    axes[2].legend(fontsize=7)
    figure.suptitle(f"Extracted core, rf1 selected (rf2 is the mirror), corners {', '.join(networks)}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_switching(corner, records, settles, limits, out):
    figure, axis = plt.subplots(figsize=(8, 3.6))
    highest = -np.inf
    for (port, (time, wave)), color, height in zip(records.items(), ("C0", "C1"), (0.97, 0.80)):
        t_env, amplitude = envelope.envelope(time, wave, route.TONE_HZ)
        level_db = 20 * np.log10(np.maximum(amplitude, 1e-9))
        highest = max(highest, level_db.max())
        edge = "sel rises" if SEL[port][1] else "sel falls"
        axis.plot(t_env * 1e9 - route.EDGE_NS, level_db, color=color, label=f"{port} envelope, {edge}")
        settled = settles[port] * 1e9
        axis.axvline(settled, color=color, linestyle=":", linewidth=1.5)
        axis.annotate(f"{port} selected\n{settled:.2f} ns", (settled, height),
                      xycoords=("data", "axes fraction"), xytext=(4, 0), textcoords="offset points",
                      va="top", fontsize=8, color=color)
    axis.axvline(0, color="0.4", linestyle="--", linewidth=1)
    axis.set_xlim(-route.EDGE_NS, route.STOP_NS - route.EDGE_NS)
    axis.set_ylim(top=highest + 8)
    axis.set_xlabel("time from the sel edge (ns), each edge its own run")
    axis.set_ylabel("28 GHz envelope (dBV)")
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8, loc="center right")
    worst = max(settles.values()) * 1e9
    axis.set_title(f"Extracted core, {corner} (slowest corner): switching time {worst:.2f} ns, "
                   f"limit {limits['switch_ns']:g} ns\nsel edge (dashed) to the envelope within 1 dB "
                   "of its final value (dotted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_esd(corner, port, polarity, worst, time, waves, limits, out):
    def volts(node):
        return np.zeros_like(time) if node in hbm.GROUND else waves[node]

    shown = time <= ZAP_SHOWN_NS * 1e-9
    pair = np.abs(volts(worst.nodes[0]) - volts(worst.nodes[1]))
    figure, axis = plt.subplots(figsize=(8, 3.6))
    axis.plot(time[shown] * 1e9, waves[PAD_NODES[port]][shown],
              label=f"{port} ESD cell, v({PAD_NODES[port]})")
    axis.plot(time[shown] * 1e9, pair[shown],
              label=f"{worst.device} {worst.terminals[0]}-{worst.terminals[1]}, largest pair")
    axis.axhline(limits["esd_v"], color="red", linestyle="--", linewidth=1,
                 label=f"limit {limits['esd_v']:g} V")
    axis.plot(worst.time * 1e9, worst.volts, "k.")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8)
    axis.set_title(f"Extracted core, {corner}: {hbm.LEVELS[LEVEL]:.0f} V HBM on {port}, {polarity}, "
                   f"the worst zap\nlargest sg13_lv pair {worst.volts:.2f} V across {hbm.describe(worst)}",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m doors.datasheet_plots RUN_FOLDER OUT_FOLDER")
    run, out = (Path(argument) for argument in arguments)
    if not (run / "spec").is_dir():
        sys.exit(f"datasheet plots: {run}: not the output folder of a signoff run (no spec folder)")
    try:
        corners, limits = specification()
        networks = sparam_networks(run, corners)
        switched = switching(run, corners)
        zapped = worst_zap(run, corners)
        out.mkdir(parents=True, exist_ok=True)
        plot_sparam(networks, limits, out / "datasheet_sparam.png")
        plot_switching(*switched, limits, out / "datasheet_switching.png")
        plot_esd(*zapped, limits, out / "datasheet_esd.png")
    except (ValueError, OSError) as err:
        sys.exit(f"datasheet plots: {err}")
    print(f"switching: worst corner {switched[0]}, {max(switched[2].values()) * 1e9:.3f} ns")
    print(f"esd: worst zap {zapped[1]} {zapped[2]} at {zapped[0]}, {zapped[3].volts:.3f} V")


if __name__ == "__main__":
    main(sys.argv[1:])
