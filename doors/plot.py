import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from doors import figures, product, sparam, touchstone


def load(folder, switch=None, states=None):
    """The trimmed networks of a product's states (the SPDT's selected ones unless told) in a
    sparam run's folder."""
    switch = switch or product.load(product.SPDT)
    folder = Path(folder) / "trimmed"
    rank = len(switch.ports)
    networks = {}
    for state in switch.selected_states if states is None else states:
        found = sorted(folder.glob(f"{state}_code*.s{rank}p"))
        if len(found) != 1:
            raise touchstone.TouchstoneError(f"{folder}: expected one {state}_code*.s{rank}p, found {len(found)}")
        networks[state] = touchstone.read(found[0], switch.ports, sparam.sweep())
    return networks


def table(networks):
    print("| GHz | state | IL (dB) | isolation (dB) | S11 (dB) |")
    print("|---|---|---|---|---|")
    for state, network in networks.items():
        on, off = (1, 2) if state == "rf1" else (2, 1)
        for ghz in (24.25, 26.0, 28.0, 29.5):
            index = int(np.argmin(abs(network.f - ghz * 1e9)))
            s = network.s[index]
            print(f"| {ghz:.2f} | {state} | {-20 * np.log10(abs(s[on, 0])):.2f} | "
                  f"{-20 * np.log10(abs(s[off, 0])):.1f} | {20 * np.log10(abs(s[0, 0])):.1f} |")


def plot(networks, out):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for state, network in networks.items():
        on, off = (1, 2) if state == "rf1" else (2, 1)
        ghz = network.f / 1e9
        axes[0].plot(ghz, 20 * np.log10(abs(network.s[:, on, 0])), label=f"S({state},rfc), {state} on")
        axes[0].plot(ghz, 20 * np.log10(abs(network.s[:, off, 0])), "--", label=f"isolation, {state} on")
        axes[1].plot(ghz, 20 * np.log10(abs(network.s[:, 0, 0])), label=f"S11 rfc, {state} on")
    for axis in axes:
        axis.axvspan(figures.BAND[0] / 1e9, figures.BAND[1] / 1e9, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, alpha=0.4)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("dB")
    axes[0].set_title("transmission, extracted core, tt")
    axes[1].set_title("common-port match, extracted core, tt")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m doors.plot RUN_FOLDER OUT.png")
    networks = load(sys.argv[1])
    table(networks)
    plot(networks, sys.argv[2])
