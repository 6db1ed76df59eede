import shutil
from pathlib import Path

import numpy as np
import pytest

from doors import datasheet_plots, route

CASES = Path(__file__).parent / "cases"


def test_missing_run_folder_ends_with_its_name(tmp_path):
    run = tmp_path / "no_such_run"
    with pytest.raises(SystemExit) as stop:
        datasheet_plots.main([str(run), str(tmp_path / "out")])
    assert str(run) in str(stop.value)
    assert not (tmp_path / "out").exists()


def test_worst_zap_is_read_from_the_log():
    assert datasheet_plots.zap_pick(CASES / "datasheet_esd.log") == (
        3.38, "rf2", "positive", "xdut.xcore.x8 d-s (vss, xdut.a2n3) at 17.9 ns")


@pytest.mark.parametrize("name, message", [
    ("datasheet_esd_garbled_vmax.log", "cannot read 'vmax_500v_v = 3.3.80'"),
    ("datasheet_esd_garbled_worst.log", "cannot read 'worst 500v zap: rf2 upward"),
    ("datasheet_esd_no_worst.log", "0 lines begin with 'worst 500v zap:'"),
    ("no_such.log", "missing"),
])
def test_garbled_log_names_the_file(name, message):
    with pytest.raises(datasheet_plots.RunError) as error:
        datasheet_plots.zap_pick(CASES / name)
    assert str(CASES / name) in str(error.value)
    assert message in str(error.value)


def test_zap_without_its_waveforms_is_refused(tmp_path):
    folder = tmp_path / "spec" / "esd" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_esd.log", folder / "command.log")
    (folder / "cells.spice").write_text("* doors_core, extracted by the project\n")
    with pytest.raises(datasheet_plots.RunError, match="rf2_pos_500v: no try folder"):
        datasheet_plots.worst_zap(tmp_path, ["tt"])


def route_run(folder, taus, printed=None):
    """A corner's route folder: one record for each edge, a tone that settles with time constant
    tau after the edge, and the log that the bench would print."""
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* doors_core, extracted by the project\n")
    t = np.arange(0, route.STOP_NS * 1e-9 + 0.5e-12, 1e-12)
    after = np.clip(t - route.EDGE_NS * 1e-9, 0, None)
    lines = []
    for port, tau in taus.items():
        (folder / port / "try0").mkdir(parents=True)
        wave = (0.8 - 0.75 * np.exp(-after / tau)) * np.sin(2 * np.pi * route.TONE_HZ * t)
        np.savetxt(folder / port / "try0" / "route.txt", np.column_stack((t, wave)))
        settle = route.settling(t, wave)
        lines.append(f"switch_time_{port}_ns = {(printed or settle * 1e9):.3f}")
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_slowest_corner_is_read_from_the_edge_runs(tmp_path):
    route_run(tmp_path / "spec" / "route" / "tt", {"rf1": 0.5e-9, "rf2": 0.6e-9})
    route_run(tmp_path / "spec" / "route" / "slow_cold", {"rf1": 0.8e-9, "rf2": 0.7e-9})
    corner, records, settles = datasheet_plots.switching(tmp_path, ["tt", "slow_cold"])
    assert corner == "slow_cold"
    assert list(records) == ["rf1", "rf2"]
    assert settles["rf1"] == pytest.approx(0.8e-9 * np.log(0.75 / (0.8 * (1 - 10 ** (-1 / 20)))), abs=10e-12)
    datasheet_plots.plot_switching(corner, records, settles, {"switch_ns": 10}, tmp_path / "switching.png")
    assert (tmp_path / "switching.png").stat().st_size > 0


def test_edge_run_that_disagrees_with_the_log_is_refused(tmp_path):
    route_run(tmp_path / "spec" / "route" / "tt", {"rf1": 0.5e-9, "rf2": 0.6e-9}, printed=2.5)
    with pytest.raises(datasheet_plots.RunError, match="the bench printed 2.500 ns"):
        datasheet_plots.switching(tmp_path, ["tt"])


def test_missing_edge_run_names_its_file(tmp_path):
    route_run(tmp_path / "spec" / "route" / "tt", {"rf1": 0.5e-9})
    with pytest.raises(ValueError, match=r"tt/rf2: no try folder"):
        datasheet_plots.switching(tmp_path, ["tt"])
