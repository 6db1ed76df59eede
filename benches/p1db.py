import os
import sys

import numpy as np

from doors import envelope, fixture, p1db, spice, trim, wrdata

TONE_HZ = 28e9
LEVELS_DBM = np.arange(-6.0, 16.1, 2.0)
SETTLE_NS = 0.5
STOP_NS = 1.6
STEP_PS = 1
WORKERS = 4             # ngspice runs at once, one level each


def amplitude(dbm):
    """Open-circuit peak voltage of a 50 ohm source with this available power."""
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def deck(header, netlist, code, dbm):
    return "\n".join([
        f"DOORS compression at 28 GHz, rf1 selected, {dbm:+.1f} dBm",
        *fixture.powered(header, netlist, code, sel=1),
        f"vtone tone 0 dc 0 sin(0 {amplitude(dbm):.6f} {TONE_HZ:.6e})",
        "rsource tone rfc 50",
        "rload1 rf1 0 50",
        "rload2 rf2 0 50",
        ".control",
        "save v(rf1)",
        f"tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p",
        "wrdata level.txt v(rf1)",
        ".endc",
        ".end",
        "",
    ])


def level_run(header, netlist, code, folder, dbm):
    """Power delivered to rf1 (dBm) in one level's own run."""
    spice.run(deck(header, netlist, code, dbm), folder, "p1db")
    time, waves = wrdata.read(folder / "level.txt", ["rf1"])
    load = envelope.tone_amplitude(time, waves["rf1"], TONE_HZ, SETTLE_NS * 1e-9, (STOP_NS - 0.05) * 1e-9)
    return 10 * np.log10(load ** 2 / (2 * 50) / 1e-3)


def main():
    header, netlist = spice.corner_files()
    folder = spice.work_dir() / "p1db"
    code = trim.code_for(os.environ["SIGNOFF_PROCESS"])

    # The highest levels take the most time steps, so they are started first.
    done = spice.run_all({index: (level_run, header, netlist, code, folder / f"level{index}", level)
                          for index, level in reversed(list(enumerate(LEVELS_DBM)))}, WORKERS)
    delivered = np.array([done[index] for index in range(len(LEVELS_DBM))])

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
