import numpy as np
import pytest
import skrf

from doors.figures import all_off_worst, at_frequency, band_worst

FREQ_HZ = np.array([20e9, 24.25e9, 26e9, 28e9, 29.5e9, 32e9])
OUTSIDE = [0, 5]


def state(selected, il_db, iso_db, rl_db, freq_hz=FREQ_HZ):
    """Switch with rf1 or rf2 selected; the figures are given per sweep point."""
    on, off = (1, 2) if selected == "rf1" else (2, 1)
    s = np.full((freq_hz.size, 3, 3), 0.01, dtype=complex)
    s[:, on, 0] = s[:, 0, on] = 10 ** (-np.asarray(il_db) / 20)
    s[:, off, 0] = s[:, 0, off] = 10 ** (-np.asarray(iso_db) / 20) * 1j
    s[:, 0, 0] = -10 ** (np.asarray(rl_db) / 20)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq_hz, unit="Hz"), s=s, z0=50)
    network.port_names = ["rfc", "rf1", "rf2"]
    return network


def flat(value, worst=None, at=None, outside=None):
    values = np.full(FREQ_HZ.size, float(value))
    if worst is not None:
        values[at] = worst
    if outside is not None:
        values[OUTSIDE] = outside
    return values


# The worst of each figure sits in a different state and band edge in the two cases, and
# every figure is worse still outside the band.
CASES = {
    "rf1 low, rf2 high": (
        {"rf1": state("rf1", flat(3.0, 3.8, 1, outside=9.0), flat(30.0, outside=5.0), flat(-15.0, outside=-2.0)),
         "rf2": state("rf2", flat(3.2, outside=9.0), flat(30.0, 22.5, 4, outside=5.0),
                      flat(-15.0, -10.5, 1, outside=-2.0))},
        {"il_db": 3.8, "il_at_ghz": 24.25, "il_state": "rf1",
         "iso_db": 22.5, "iso_at_ghz": 29.5, "iso_state": "rf2",
         "rl_db": -10.5, "rl_at_ghz": 24.25, "rl_state": "rf2"}),
    "rf2 low, rf1 high": (
        {"rf1": state("rf1", flat(3.2, outside=9.0), flat(30.0, 22.5, 1, outside=5.0),
                      flat(-15.0, -10.5, 4, outside=-2.0)),
         "rf2": state("rf2", flat(3.0, 3.8, 4, outside=9.0), flat(30.0, outside=5.0), flat(-15.0, outside=-2.0))},
        {"il_db": 3.8, "il_at_ghz": 29.5, "il_state": "rf2",
         "iso_db": 22.5, "iso_at_ghz": 24.25, "iso_state": "rf1",
         "rl_db": -10.5, "rl_at_ghz": 29.5, "rl_state": "rf1"}),
}


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("case", CASES)
def test_worst_over_band_and_states(case, reverse):
    states, expected = CASES[case]
    if reverse:
        states = dict(reversed(list(states.items())))
    worst = band_worst(states)
    assert set(worst) == set(expected)
    for key, value in expected.items():
        assert worst[key] == (pytest.approx(value, abs=1e-9) if isinstance(value, float) else value), key


def test_sweep_missing_a_band_edge():
    short = FREQ_HZ[:4]
    states = {name: state(name, flat(3.0)[:4], flat(30.0)[:4], flat(-15.0)[:4], freq_hz=short)
              for name in ("rf1", "rf2")}
    with pytest.raises(ValueError, match="does not reach both band edges"):
        band_worst(states)


def test_too_few_points_in_band():
    sparse = np.array([20e9, 24.25e9, 29.5e9, 32e9])
    states = {name: state(name, np.full(4, 3.0), np.full(4, 30.0), np.full(4, -15.0), freq_hz=sparse)
              for name in ("rf1", "rf2")}
    with pytest.raises(ValueError, match="2 sweep points in the band"):
        band_worst(states)


def test_missing_state():
    with pytest.raises(ValueError, match="expected one for each"):
        band_worst({"rf1": state("rf1", flat(3.0), flat(30.0), flat(-15.0))})


def test_at_frequency():
    network = state("rf1", flat(3.0, 4.5, 3), flat(30.0), flat(-15.0))
    assert at_frequency(network, 28e9, "rf1", "rfc") == pytest.approx(-4.5, abs=1e-9)
    assert at_frequency(network, 28e9, 2, 0) == pytest.approx(-30.0, abs=1e-9)
    with pytest.raises(ValueError, match="not a sweep point"):
        at_frequency(network, 27.9e9, "rf1", "rfc")


FIVE = ("rfc", "rf1", "rf2", "rf3", "rf4")


def five_port(leaks_db, selected=None):
    """Four-throw switch with a given isolation to each throw, one throw selected at 3 dB or none."""
    s = np.full((FREQ_HZ.size, 5, 5), 0.01, dtype=complex)
    for index, leak in enumerate(leaks_db, 1):
        s[:, index, 0] = s[:, 0, index] = 10 ** (-np.asarray(leak) / 20)
    if selected is not None:
        s[:, FIVE.index(selected), 0] = 10 ** (-3 / 20)
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQ_HZ, unit="Hz"), s=s, z0=50)
    network.port_names = list(FIVE)
    return network


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_isolation_over_every_unselected_throw(order):
    leaks = [flat(30.0), flat(30.0, 24.0, 3), flat(27.0), flat(28.0)]
    leaks = [leaks[index] for index in order]
    states = {throw: five_port(leaks, throw) for throw in FIVE[1:]}
    result = band_worst(states, ports=FIVE)
    assert result["iso_db"] == pytest.approx(24.0)
    assert result["iso_at_ghz"] == pytest.approx(28.0)
    assert result["il_db"] == pytest.approx(3.0)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_all_off_worst_throw(order):
    leaks = [flat(25.0), flat(25.0, 21.0, 2), flat(23.0, outside=10.0), flat(24.0)]
    leaks = [leaks[index] for index in order]
    result = all_off_worst(five_port(leaks), ports=FIVE)
    assert result["iso_db"] == pytest.approx(21.0)
    assert result["iso_at_ghz"] == pytest.approx(26.0)
    assert result["iso_port"] == FIVE[1 + order.index(1)]
