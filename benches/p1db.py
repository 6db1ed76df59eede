import os
import sys

import numpy as np

from doors import envelope, fixture, p1db, spice, trim, wrdata

TONE_HZ = 28e9
LEVELS_DBM = np.arange(-6.0, 16.1, 2.0)
SETTLE_NS = 0.5
STOP_NS = 1.6


def amplitude(dbm):
    """Open-circuit peak voltage of a 50 ohm source with this available power."""
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def deck(header, netlist, code):
    lines = [
        "DOORS compression at 28 GHz, rf1 selected",
        *fixture.powered(header, netlist, code, sel=1),
        f"vtone tone 0 dc 0 sin(0 {amplitude(LEVELS_DBM[0]):.6f} {TONE_HZ:.6e})",
        "rsource tone rfc 50",
        "rload1 rf1 0 50",
        "rload2 rf2 0 50",
        ".control",
        "save v(rf1)",
    ]
    for index, level in enumerate(LEVELS_DBM):
        lines += [f"alter @vtone[sin] = [ 0 {amplitude(level):.6f} {TONE_HZ:.6e} ]",
                  f"tran 1p {STOP_NS}n 0 1p",
                  f"wrdata level{index}.txt v(rf1)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    header, netlist = spice.corner_files()
    folder = spice.work_dir() / "p1db"
    code = trim.code_for(os.environ["SIGNOFF_PROCESS"])
    spice.run(deck(header, netlist, code), folder, "p1db")
    delivered = []
    for index, level in enumerate(LEVELS_DBM):
        time, waves = wrdata.read(folder / f"level{index}.txt", ["rf1"])
        load = envelope.tone_amplitude(time, waves["rf1"], TONE_HZ, SETTLE_NS * 1e-9,
                                      (STOP_NS - 0.05) * 1e-9)
        delivered.append(10 * np.log10(load ** 2 / (2 * 50) / 1e-3))
    delivered = np.array(delivered)
    for level, out in zip(LEVELS_DBM, delivered):
        print(f"pout_{'m' if level < 0 else 'p'}{abs(level):.0f}_dbm = {out:.3f}")
    try:
        print(f"input_p1db_dbm = {p1db.input_p1db(LEVELS_DBM, delivered):.3f}")
    except p1db.NoCompressionError as err:
        sys.exit(f"p1db: no 1 dB compression up to {err.largest_dbm:.1f} dBm; widen the sweep")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as err:
        sys.exit(f"p1db: {err}")
