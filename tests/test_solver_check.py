import shutil
from pathlib import Path

import pytest

from doors import solver_check

CASES = Path(__file__).parent / "cases" / "solver_check"


def run_folder(root, product, bench, corner, signoff, reference):
    """A signoff sim output holding one bench and its reference at one corner."""
    folder = root / product / "corners"
    for name, log in ((bench, signoff), (f"{bench}_reference", reference)):
        (folder / "spec" / name / corner).mkdir(parents=True, exist_ok=True)
        shutil.copy(log, folder / "spec" / name / corner / "command.log")
    return folder


def test_route_within_tolerance_passes_and_names_the_figures(tmp_path, capsys):
    folder = run_folder(tmp_path, "doors", "route", "tt", CASES / "route_signoff.log", CASES / "route_reference.log")
    assert solver_check.main([folder]) == 0
    out = capsys.readouterr().out
    assert "switch_time_rf1_ns" in out and "+0.004" in out
    assert "every figure within its tolerance" in out


def test_tone_moved_past_its_tolerance_fails_either_way(tmp_path, capsys):
    text = (CASES / "route_signoff.log").read_text()
    for moved in ("-2.461", "-2.503"):
        log = tmp_path / f"signoff{moved}.log"
        log.write_text(text.replace("delivered_rf1_db = -2.480", f"delivered_rf1_db = {moved}"))
        folder = run_folder(tmp_path / moved, "doors", "route", "tt", log, CASES / "route_reference.log")
        assert solver_check.main([folder]) == 1
        assert "outside" in capsys.readouterr().out


def test_switching_time_held_to_ten_ps(tmp_path):
    reference = solver_check.read(CASES / "route_reference.log")[0]
    signoff = solver_check.read(CASES / "route_signoff.log")[0]
    signoff["switch_time_rf2_ns"].value = 1.812 + 0.011
    rows = {row.name: row for row in solver_check.compare("route", signoff, reference)}
    assert rows["switch_time_rf2_ns"].verdict == "outside"
    assert rows["switch_time_rf1_ns"].verdict == "ok"
    assert rows["delivered_rf2_db"].difference == pytest.approx(0.020)
    assert rows["delivered_rf2_db"].verdict == "ok"


def test_zap_voltage_pair_and_worst_zap(tmp_path, capsys):
    folder = run_folder(tmp_path, "doors", "esd", "tt", CASES / "esd_signoff.log", CASES / "esd_reference.log")
    assert solver_check.main([folder]) == 0
    capsys.readouterr()

    text = (CASES / "esd_signoff.log").read_text()
    moved = tmp_path / "pair.log"
    moved.write_text(text.replace("worst 500v zap: rf1 positive, xdut.xcore.X4 d-s",
                                  "worst 500v zap: rf1 positive, xdut.xcore.X4 d-b"))
    folder = run_folder(tmp_path / "pair", "doors", "esd", "tt", moved, CASES / "esd_reference.log")
    assert solver_check.main([folder]) == 1
    assert "differs" in capsys.readouterr().out


def test_retried_run_is_no_validation(tmp_path, capsys):
    text = (CASES / "route_signoff.log").read_text()
    retried = tmp_path / "retried.log"
    retried.write_text(text.replace("rf2: solver method trap reltol 1e-3, step 2 ps",
                                    "rf2: solver method gear reltol 1e-4, step 1 ps, retried after method trap "
                                    "reltol 1e-3, step 2 ps stopped with timestep too small"))
    folder = run_folder(tmp_path, "doors", "route", "tt", retried, CASES / "route_reference.log")
    assert solver_check.main([folder]) == 1
    assert "retried, so no validation" in capsys.readouterr().out


def test_missing_figure_fails(tmp_path, capsys):
    text = (CASES / "route_signoff.log").read_text()
    short = tmp_path / "short.log"
    short.write_text(text.replace("delivered_rf2_db = -2.470\n", ""))
    folder = run_folder(tmp_path, "doors", "route", "tt", short, CASES / "route_reference.log")
    assert solver_check.main([folder]) == 1
    assert "missing" in capsys.readouterr().out


def test_garbled_missing_and_empty_logs_are_errors(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text((CASES / "route_signoff.log").read_text().replace("delivered_db = -2.480", "delivered_db -2.480"))
    with pytest.raises(solver_check.CheckError, match="unread line"):
        solver_check.read(garbled)
    with pytest.raises(solver_check.CheckError, match="missing"):
        solver_check.read(tmp_path / "none.log")
    empty = tmp_path / "empty.log"
    empty.write_text("")
    with pytest.raises(solver_check.CheckError, match="no figure"):
        solver_check.read(empty)
    no_cpu = tmp_path / "no_cpu.log"
    no_cpu.write_text((CASES / "route_signoff.log").read_text().replace("cpu_s = 226.0\n", ""))
    with pytest.raises(solver_check.CheckError, match="no cpu_s"):
        solver_check.read(no_cpu)
    with pytest.raises(solver_check.CheckError, match="no spec folder"):
        solver_check.main([tmp_path / "doors" / "corners"])


def test_idle_current_held_to_one_percent():
    assert solver_check.tolerance("idle", "control_current_ua") == (0.01, True)
    assert solver_check.tolerance("esd_1kv", "vmax_1kv_v") == (0.02, False)
    assert solver_check.tolerance("sparam", "il_db") == (0.005, False)
    assert solver_check.tolerance("sparam", "trim_code") == (0, False)
    with pytest.raises(solver_check.CheckError, match="no tolerance"):
        solver_check.tolerance("model", "il_error_db")


def worst_line(log, tmp_path, zap, pair):
    text = (CASES / log).read_text()
    path = tmp_path / f"{zap.replace(' ', '_')}.log"
    path.write_text(text.replace("worst 500v zap: rf1 positive, xdut.xcore.X4 d-s (xdut.a1n1, vss)",
                                 f"worst 500v zap: {zap}, {pair}"))
    return solver_check.read(path)[0]


def test_a_mirror_twin_picked_worst_ties_only_within_the_zap_tolerance(tmp_path):
    reference = solver_check.read(CASES / "esd_reference.log")[0]
    # rfc positive reads 1.96 V in the reference, 0.08 V under its worst: no tie
    far = worst_line("esd_signoff.log", tmp_path, "rfc positive", "xdut.xcore.X3 d-b (xdut.j, vss)")
    rows = {row.name: row for row in solver_check.compare("esd", far, reference)}
    assert rows["worst 500v zap"].verdict == "differs"

    close = dict(reference)
    close["rfc positive 500v"] = solver_check.Record("rfc positive 500v", 2.03, (),
                                                    {"pair": "xdut.xcore.X3 d-b (xdut.j, vss)", "t": "12.3"})
    rows = {row.name: row for row in solver_check.compare("esd", far, close)}
    assert rows["worst 500v zap"].verdict == "tie"

    # the same zap with another pair than the reference printed for it is no tie
    other = worst_line("esd_signoff.log", tmp_path, "rfc positive", "xdut.xcore.X3 d-s (xdut.j, xdut.a1n1)")
    rows = {row.name: row for row in solver_check.compare("esd", other, close)}
    assert rows["worst 500v zap"].verdict == "differs"


def test_a_zap_that_is_not_the_worst_may_move_to_another_pair_at_the_same_voltage(tmp_path):
    reference = solver_check.read(CASES / "esd_reference.log")[0]
    text = (CASES / "esd_signoff.log").read_text()
    moved = tmp_path / "moved.log"
    moved.write_text(text.replace("zap rfc positive 500v: 1.95 V across xdut.xcore.X3 d-b",
                                  "zap rfc positive 500v: 1.95 V across xdut.xcore.X3 g-b"))
    rows = {row.name: row for row in solver_check.compare("esd", solver_check.read(moved)[0], reference)}
    assert rows["rfc positive 500v"].verdict == "ok"
    far = tmp_path / "far.log"
    far.write_text(text.replace("zap rfc positive 500v: 1.95 V", "zap rfc positive 500v: 1.99 V"))
    rows = {row.name: row for row in solver_check.compare("esd", solver_check.read(far)[0], reference)}
    assert rows["rfc positive 500v"].verdict == "outside"
