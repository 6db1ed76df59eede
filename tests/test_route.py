import numpy as np
import pytest

from doors import route

F0 = route.TONE_HZ
EDGE = route.EDGE_NS * 1e-9
ONE_DB = 10 ** (-1 / 20)
SOURCE = 2.0


def record(amplitude, stop=route.STOP_NS * 1e-9):
    """28 GHz tone on an uneven 1 ps grid, with a DC offset."""
    generator = np.random.default_rng(5)
    steps = 1e-12 * generator.uniform(0.6, 1.0, size=int(stop / 0.6e-12))
    t = np.concatenate(([0], np.cumsum(steps)))
    t = t[t <= stop]
    return t, 0.02 + amplitude(t) * np.sin(2 * np.pi * F0 * t + 0.4)


def rising(t, start=0.05, final=0.8, tau=0.5e-9, delay=0.0):
    after = np.clip(t - EDGE - delay, 0, None)
    return final - (final - start) * np.exp(-after / tau)


def test_settling_and_delivered_power():
    # 0.05 to 0.8 settles within 1 dB at tau ln(0.75 / (0.8 (1 - 10^(-1/20))))
    t, v = record(rising)
    settle, delivered = route.delivered(t, v, SOURCE)
    assert settle == pytest.approx(0.5e-9 * np.log(0.75 / (0.8 * (1 - ONE_DB))), abs=10e-12)
    assert delivered == pytest.approx(20 * np.log10(2 * 0.8 / SOURCE), abs=0.002)
    assert route.settling(t, v) == settle


def test_slower_edge_takes_longer():
    t, fast = record(rising)
    _, slow = record(lambda t: rising(t, tau=0.7e-9))
    assert route.settling(t, slow) > route.settling(t, fast) + 0.3e-9


def test_settling_inside_the_final_window_is_refused():
    late = (route.FINAL_NS[0] - route.EDGE_NS + 0.1) * 1e-9
    t, v = record(lambda t: rising(t, tau=0.05e-9, delay=late))
    with pytest.raises(ValueError, match="inside the final window"):
        route.delivered(t, v, SOURCE)


def test_tone_that_moves_ahead_of_the_edge_is_refused():
    t, v = record(lambda t: np.where(t < EDGE, 0.05 * (1 + t / 1e-9), rising(t)))
    with pytest.raises(ValueError, match=r"tone moves \+\d\.\d+ dB ahead of the edge"):
        route.delivered(t, v, SOURCE)


def test_garbled_records_fail():
    t, v = record(rising)
    broken = v.copy()
    broken[700] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        route.delivered(t, broken, SOURCE)
    short = t <= route.FINAL_NS[0] * 1e-9
    with pytest.raises(ValueError, match="not inside the record"):
        route.delivered(t[short], v[short], SOURCE)
    with pytest.raises(ValueError, match="no switching is seen"):
        route.delivered(*record(lambda t: np.full_like(t, 0.8)), SOURCE)
