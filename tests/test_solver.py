import pytest

from doors import spice

LOOSE = spice.Solver("method=trap reltol=1e-3", 2)
TIGHT = spice.Solver("method=gear reltol=1e-4", 1)
LAST = spice.Solver("reltol=2e-3", 1000)


def test_signoff_tries_its_own_setting_first_and_the_reference_alone_with_the_flag():
    assert spice.solvers(LOOSE, TIGHT, argv=["benches/products/doors_spdt.toml"]) == (LOOSE, TIGHT)
    assert spice.solvers(LOOSE, TIGHT, (LAST,), argv=["x.toml"]) == (LOOSE, TIGHT, LAST)
    assert spice.solvers(LOOSE, TIGHT, (LAST,), argv=["x.toml", "--reference"]) == (TIGHT, LAST)
    assert spice.solvers(TIGHT, TIGHT, argv=["x.toml"]) == (TIGHT,)
    with pytest.raises(spice.SimulationError, match="unknown option --fast"):
        spice.solvers(LOOSE, TIGHT, argv=["x.toml", "--fast"])


def test_solver_text_says_when_a_run_was_retried():
    assert spice.solver_line("rf1", LOOSE, (LOOSE, TIGHT)) == "rf1: solver method trap reltol 1e-3, step 2 ps"
    retried = spice.solver_text(TIGHT, (LOOSE, TIGHT))
    assert retried.startswith("solver method gear reltol 1e-4, step 1 ps, retried after method trap")
    assert "timestep too small" in retried
    assert str(spice.Solver("reltol=1e-3")) == "reltol 1e-3"


def fake_run(stops, calls):
    """A stand-in for spice.run that stops with the given message at the first settings."""
    def run(text, folder, name, timeout=1200, osdi=()):
        calls.append((text, folder.name))
        if len(calls) <= len(stops):
            raise spice.SimulationError(f"{name}: ngspice failed (exit 1): {stops[len(calls) - 1]}")
        return "done"
    return run


def test_timestep_too_small_moves_to_the_next_setting(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run(["doAnalyses: TRAN:  Timestep too small"], calls))
    folder, setting = spice.run_first(lambda solver: solver.options, tmp_path, "route", (LOOSE, TIGHT))
    assert setting == TIGHT and folder == tmp_path / "try1"
    assert calls == [(LOOSE.options, "try0"), (TIGHT.options, "try1")]


def test_other_failures_and_a_ladder_that_all_stops_raise(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(["Error: no such vector v(rf1)"], []))
    with pytest.raises(spice.SimulationError, match="no such vector"):
        spice.run_first(lambda solver: solver.options, tmp_path, "route", (LOOSE, TIGHT))
    monkeypatch.setattr(spice, "run", fake_run(["timestep too small"] * 2, []))
    with pytest.raises(spice.SimulationError, match="every one of 2 solver settings stopped"):
        spice.run_first(lambda solver: solver.options, tmp_path, "route", (LOOSE, TIGHT))


def test_finished_run_is_the_last_try(tmp_path):
    for name in ("try0", "try1", "try10", "tryout"):
        (tmp_path / name).mkdir()
    assert spice.finished(tmp_path) == tmp_path / "try10"
    with pytest.raises(spice.SimulationError, match="no try folder"):
        spice.finished(tmp_path / "try0")


def test_reference_run_reads_the_flag():
    assert spice.reference_run(["x.toml", "--reference"]) is True
    assert spice.reference_run(["x.toml"]) is False
    with pytest.raises(spice.SimulationError, match="unknown option"):
        spice.reference_run(["x.toml", "--wide"])
