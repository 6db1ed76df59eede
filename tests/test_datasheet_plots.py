import shutil
from pathlib import Path

import numpy as np
import pytest

from doors import datasheet_plots, product, route, sparam, touchstone

CASES = Path(__file__).parent / "cases"
SIGNOFF = product.ROOT / "signoff"
SPDT = datasheet_plots.configuration(SIGNOFF / "doors.toml")
SP4T = datasheet_plots.configuration(SIGNOFF / "doors_sp4t.toml")


# PRODUCT CHOICE

def test_missing_run_folder_ends_with_its_name(tmp_path):
    run = tmp_path / "no_such_run"
    with pytest.raises(SystemExit) as stop:
        datasheet_plots.main([str(run), str(tmp_path / "out")])
    assert str(run) in str(stop.value)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("folder, name, prefix, core", [
    ("doors", "doors_spdt", "datasheet_", "doors_core"),
    ("doors_sp4t", "doors_sp4t", "datasheet_sp4t_", "doors_sp4t_core"),
])
def test_product_is_told_by_the_run_folder(tmp_path, folder, name, prefix, core):
    sheet = datasheet_plots.configuration(datasheet_plots.configuration_path(tmp_path / folder))
    assert sheet.switch.name == name
    assert sheet.prefix == prefix
    assert all(cells == (core,) for cells in sheet.extracted.values())
    assert sheet.corners == ("tt", "slow_cold", "slow_hot", "fast_hot")


def test_limits_follow_the_product():
    assert SPDT.limits["switch_ns"] == {"rf1": 10, "rf2": 10}
    assert "iso_all_off" not in SPDT.limits
    assert SP4T.limits["switch_ns"] == {"rf4": 10, "rf1": 10, "into_all_off": 10, "out_of_all_off": 10}
    assert SP4T.limits["iso_all_off"] == 20 and SP4T.limits["iso"] == 20 and SP4T.limits["il"] == 4.5


def test_run_folder_of_another_name_needs_its_configuration(tmp_path):
    run = tmp_path / "sp_all"
    (run / "spec").mkdir(parents=True)
    with pytest.raises(SystemExit, match="signoff/sp_all.toml: no configuration .* name it with --config"):
        datasheet_plots.main([str(run), str(tmp_path / "out")])

    # named, the SP4T's configuration asks for its corners
    with pytest.raises(SystemExit, match=r"spec/sparam: no run at tt, slow_cold, slow_hot, fast_hot"):
        datasheet_plots.main([str(run), str(tmp_path / "out"), "--config", str(SIGNOFF / "doors_sp4t.toml")])
    assert not (tmp_path / "out").exists()


def test_missing_corner_fails_unless_partial(tmp_path):
    (tmp_path / "spec" / "route" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet_plots.RunError, match="no run at slow_cold, slow_hot, fast_hot, which the limits"):
        datasheet_plots.present(SP4T, tmp_path, "route", partial=False)
    assert datasheet_plots.present(SP4T, tmp_path, "route", partial=True) == ["tt"]
    with pytest.raises(datasheet_plots.RunError, match="no run at any of"):
        datasheet_plots.present(SP4T, tmp_path, "esd", partial=True)


# DISCHARGE

def test_worst_zap_is_read_from_the_log():
    assert datasheet_plots.zap_pick(CASES / "datasheet_esd.log", SPDT.switch.ports) == (
        3.38, "rf2", "positive", "xdut.xcore.x8 d-s (vss, xdut.a2n3) at 17.9 ns")


def test_pad_nodes_are_in_the_sp4t_top():
    assert datasheet_plots.pad_node("rfc") == "xdut.esdc"
    assert datasheet_plots.pad_node("rf4") == "xdut.esd4"
    text = SP4T.switch.top.read_text()
    assert all(f" {datasheet_plots.pad_node(port)[5:]} " in text for port in SP4T.switch.ports)


@pytest.mark.parametrize("name, message", [
    ("datasheet_esd_garbled_vmax.log", "cannot read 'vmax_500v_v = 3.3.80'"),
    ("datasheet_esd_garbled_worst.log", "cannot read 'worst 500v zap: rf2 upward"),
    ("datasheet_esd_no_worst.log", "0 lines begin with 'worst 500v zap:'"),
    ("no_such.log", "missing"),
])
def test_garbled_log_names_the_file(name, message):
    with pytest.raises(datasheet_plots.RunError) as error:
        datasheet_plots.zap_pick(CASES / name, SPDT.switch.ports)
    assert str(CASES / name) in str(error.value)
    assert message in str(error.value)


def test_zap_without_its_waveforms_is_refused(tmp_path):
    folder = tmp_path / "spec" / "esd" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_esd.log", folder / "command.log")
    (folder / "cells.spice").write_text("* doors_core, extracted by the project\n")
    with pytest.raises(datasheet_plots.RunError, match="rf2_pos_500v: no try folder"):
        datasheet_plots.worst_zap(SPDT, tmp_path, ["tt"])


# S-PARAMETERS

def sparam_run(folder, code=2, states=("rf1", "off"), printed=28.0):
    """An SP4T corner's sparam folder: rf1 selected with rf3 the least isolated throw, and
    all-off 28 dB down to every throw."""
    ports = SP4T.switch.ports
    freq_hz = sparam.sweep()
    selected = np.diag([0.1, 0, 0, 0, 0]).astype(complex)
    selected[1:, 0] = [10 ** (-3 / 20), 10 ** (-30 / 20), 10 ** (-25 / 20), 10 ** (-32 / 20)]
    off = np.diag([0.9, 0, 0, 0, 0]).astype(complex)
    off[1:, 0] = 10 ** (-28 / 20)
    (folder / "trimmed").mkdir(parents=True)
    for state in states:
        s = np.broadcast_to({"rf1": selected, "off": off}[state], (freq_hz.size, 5, 5))
        touchstone.write(folder / "trimmed" / f"{state}_code{code}", freq_hz, s, ports)
    (folder / "cells.spice").write_text("* doors_sp4t_core, extracted by the project\n")
    (folder / "command.log").write_text(f"trim_code = {code}\niso_all_off_db = {printed:.3f}\n")


def test_sp4t_networks_and_their_worst_throw(tmp_path):
    sparam_run(tmp_path / "spec" / "sparam" / "tt")
    sparam_run(tmp_path / "spec" / "sparam" / "slow_cold", code=1)
    networks = datasheet_plots.sparam_networks(SP4T, tmp_path, ["tt", "slow_cold"])
    assert list(networks["tt"]) == ["rf1", "off"]
    switch = SP4T.switch
    assert datasheet_plots.worst_db(switch, networks["tt"]["rf1"], ["rf2", "rf3", "rf4"]) == pytest.approx(-25)
    assert datasheet_plots.worst_db(switch, networks["tt"]["rf1"], ["rf1"]) == pytest.approx(-3)
    assert datasheet_plots.worst_db(switch, networks["slow_cold"]["off"], switch.throws) == pytest.approx(-28)
    datasheet_plots.plot_sparam(SP4T, networks, tmp_path / "sparam.png")
    assert (tmp_path / "sparam.png").stat().st_size > 0


def test_missing_all_off_network_is_refused(tmp_path):
    sparam_run(tmp_path / "spec" / "sparam" / "tt", states=("rf1",))
    with pytest.raises(datasheet_plots.RunError, match=r"off_code2.s5p: missing, so the run holds no all off"):
        datasheet_plots.sparam_networks(SP4T, tmp_path, ["tt"])


def test_all_off_network_that_disagrees_with_the_log_is_refused(tmp_path):
    sparam_run(tmp_path / "spec" / "sparam" / "tt", printed=-28.0)
    with pytest.raises(datasheet_plots.RunError, match="all-off isolation 28.000 dB here, the bench printed -28.000"):
        datasheet_plots.sparam_networks(SP4T, tmp_path, ["tt"])


def test_sp4t_run_on_the_schematic_is_refused(tmp_path):
    sparam_run(tmp_path / "spec" / "sparam" / "tt")
    (tmp_path / "spec" / "sparam" / "tt" / "cells.spice").write_text("* doors_core, extracted by the project\n")
    with pytest.raises(datasheet_plots.RunError, match="did not use the extracted doors_sp4t_core"):
        datasheet_plots.sparam_networks(SP4T, tmp_path, ["tt"])


# SWITCHING

def route_run(folder, taus, printed=None, core="doors_core"):
    """A corner's route folder: one record for each edge, a tone that settles with time constant
    tau after the edge (or falls so into all-off), and the log that the bench would print."""
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* {core}, extracted by the project\n")
    lines = []
    for name, tau in taus.items():
        falls = name == "into_all_off"
        t = np.arange(0, (route.OFF_STOP_NS if falls else route.STOP_NS) * 1e-9 + 0.5e-12, 1e-12)
        after = np.clip(t - route.EDGE_NS * 1e-9, 0, None)
        if falls:
            amplitude = 0.8 * np.maximum(np.exp(-after / tau), 0.01)
            measured = route.falling(t, amplitude * np.sin(2 * np.pi * route.TONE_HZ * t))[0]
        else:
            amplitude = 0.8 - 0.75 * np.exp(-after / tau)
            measured = route.settling(t, amplitude * np.sin(2 * np.pi * route.TONE_HZ * t))
        (folder / name / "try0").mkdir(parents=True)
        wave = amplitude * np.sin(2 * np.pi * route.TONE_HZ * t)
        np.savetxt(folder / name / "try0" / "route.txt", np.column_stack((t, wave)))
        lines.append(f"switch_time_{name}_ns = {(printed or {}).get(name, measured * 1e9):.3f}")
    (folder / "command.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("sheet, edge, words", [
    (SPDT, ("rf2", "rf1"), "sel rises"),
    (SPDT, ("rf1", "rf2"), "sel falls"),
    (SP4T, ("rf1", "rf4"), "sel1 and sel0 rise"),
    (SP4T, ("rf1", "off"), "en falls"),
    (SP4T, ("rf2", "rf3"), "sel1 rises, sel0 falls"),
])
def test_edge_is_named_by_the_pins_it_moves(sheet, edge, words):
    assert datasheet_plots.change(sheet.switch, edge) == words


def test_slowest_corner_is_read_from_the_edge_runs(tmp_path):
    route_run(tmp_path / "spec" / "route" / "tt", {"rf1": 0.5e-9, "rf2": 0.6e-9})
    route_run(tmp_path / "spec" / "route" / "slow_cold", {"rf1": 0.8e-9, "rf2": 0.7e-9})
    corner, records, times = datasheet_plots.switching(SPDT, tmp_path, ["tt", "slow_cold"])
    assert corner == "slow_cold"
    assert list(records) == ["rf1", "rf2"]
    assert times["rf1"] == pytest.approx(0.8e-9 * np.log(0.75 / (0.8 * (1 - 10 ** (-1 / 20)))), abs=10e-12)
    datasheet_plots.plot_switching(SPDT, corner, records, times, tmp_path / "switching.png")
    assert (tmp_path / "switching.png").stat().st_size > 0


def test_sp4t_slowest_edge_may_be_the_fall_into_all_off(tmp_path):
    selects = {"rf4": 0.5e-9, "rf1": 0.5e-9, "out_of_all_off": 0.5e-9}
    route_run(tmp_path / "spec" / "route" / "tt", selects | {"into_all_off": 0.3e-9}, core="doors_sp4t_core")
    route_run(tmp_path / "spec" / "route" / "slow_cold", selects | {"into_all_off": 0.9e-9}, core="doors_sp4t_core")
    corner, records, times = datasheet_plots.switching(SP4T, tmp_path, ["tt", "slow_cold"])
    assert corner == "slow_cold"
    assert list(records) == ["rf4", "rf1", "into_all_off", "out_of_all_off"]
    assert times["into_all_off"] == pytest.approx(0.9e-9 * np.log(10), abs=10e-12)
    datasheet_plots.plot_switching(SP4T, corner, records, times, tmp_path / "switching.png")
    assert (tmp_path / "switching.png").stat().st_size > 0


def test_sp4t_route_without_the_fall_into_all_off_is_refused(tmp_path):
    folder = tmp_path / "spec" / "route" / "tt"
    route_run(folder, {"rf4": 0.5e-9, "rf1": 0.5e-9, "out_of_all_off": 0.5e-9}, core="doors_sp4t_core")
    with pytest.raises(datasheet_plots.RunError, match="0 lines begin with 'switch_time_into_all_off_ns ='"):
        datasheet_plots.switching(SP4T, tmp_path, ["tt"])
    with open(folder / "command.log", "a") as log:
        log.write("switch_time_into_all_off_ns = 1.000\n")
    with pytest.raises(datasheet_plots.RunError, match="tt/into_all_off: no try folder"):
        datasheet_plots.switching(SP4T, tmp_path, ["tt"])


def test_edge_run_that_disagrees_with_the_log_is_refused(tmp_path):
    route_run(tmp_path / "spec" / "route" / "tt", {"rf1": 0.5e-9, "rf2": 0.6e-9}, printed={"rf1": 2.5})
    with pytest.raises(datasheet_plots.RunError, match="the bench printed 2.500 ns"):
        datasheet_plots.switching(SPDT, tmp_path, ["tt"])


def test_missing_edge_run_names_its_file(tmp_path):
    route_run(tmp_path / "spec" / "route" / "tt", {"rf1": 0.5e-9})
    with pytest.raises(ValueError, match="0 lines begin with 'switch_time_rf2_ns ='"):
        datasheet_plots.switching(SPDT, tmp_path, ["tt"])
    with open(tmp_path / "spec" / "route" / "tt" / "command.log", "a") as log:
        log.write("switch_time_rf2_ns = 0.600\n")
    with pytest.raises(ValueError, match=r"tt/rf2: no try folder"):
        datasheet_plots.switching(SPDT, tmp_path, ["tt"])
