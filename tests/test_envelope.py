import numpy as np
import pytest

from doors.envelope import delivered_db, envelope, falling_time, settling_time, tone_amplitude

F0 = 28e9
TAU = 1e-9
T_EDGE = 2e-9
ONE_DB = 10 ** (-1 / 20)


def record(amplitude, stop=15e-9):
    """28 GHz tone on an uneven 1 ps grid, with a DC offset and a third harmonic."""
    generator = np.random.default_rng(3)
    steps = 1e-12 * generator.uniform(0.6, 1.0, size=int(stop / 0.6e-12))
    t = np.concatenate(([0], np.cumsum(steps)))
    t = t[t <= stop]
    a = amplitude(t)
    return t, 0.05 + a * np.sin(2 * np.pi * F0 * t + 0.3) + 0.1 * a * np.sin(6 * np.pi * F0 * t)


def rising(t, start=0.05, final=0.8, tau=TAU):
    after = np.clip(t - T_EDGE, 0, None)
    return final - (final - start) * np.exp(-after / tau)


def falling(t, start=0.8, final=0.05, tau=TAU):
    after = np.clip(t - T_EDGE, 0, None)
    return final + (start - final) * np.exp(-after / tau)


def test_envelope_of_steady_tone():
    t, v = record(lambda t: np.full_like(t, 0.4))
    t_env, amplitude = envelope(t, v, F0)
    assert t_env[0] == pytest.approx(0.5 / F0, rel=0.05)
    assert np.allclose(amplitude, 0.4, rtol=1e-4)


@pytest.mark.parametrize("tau, start", [(TAU, 0.0), (2 * TAU, 0.05)])
def test_rising_settling(tau, start):
    # start to 0.8 settles within 1 dB at tau ln((0.8 - start) / (0.8 (1 - 10^(-1/20))))
    t, v = record(lambda t: rising(t, start=start, tau=tau), stop=T_EDGE + 15 * tau)
    expected = tau * np.log((0.8 - start) / (0.8 * (1 - ONE_DB)))
    assert settling_time(t, v, F0, T_EDGE) == pytest.approx(expected, abs=10e-12)


@pytest.mark.parametrize("tau", [TAU, 2 * TAU])
def test_falling_settling(tau):
    # 0.8 to 0.05 settles within 1 dB at tau ln(0.75 / (0.05 (10^(1/20) - 1)))
    t, v = record(lambda t: falling(t, tau=tau), stop=T_EDGE + 15 * tau)
    expected = tau * np.log(0.75 / (0.05 * (1 / ONE_DB - 1)))
    assert settling_time(t, v, F0, T_EDGE) == pytest.approx(expected, abs=10e-12)


def test_settling_counts_from_the_given_edge():
    t, v = record(rising)
    late = settling_time(t, v, F0, T_EDGE + 0.5e-9)
    assert late == pytest.approx(settling_time(t, v, F0, T_EDGE) - 0.5e-9, abs=1e-12)


@pytest.mark.parametrize("amplitude, message", [
    (lambda t: rising(t, tau=100e-9), "never settles"),
    (lambda t: rising(t) * (1 + 0.3 * np.sin(2 * np.pi * 0.4e9 * t)), "never settles"),
    (lambda t: np.where(t < 10e-9, rising(t), 0.0), "final envelope is zero"),
    (lambda t: np.full_like(t, 0.8), "no switching is seen"),
])
def test_unsettled_traces_fail(amplitude, message):
    t, v = record(amplitude)
    with pytest.raises(ValueError, match=message):
        settling_time(t, v, F0, T_EDGE)


def test_garbled_traces_fail():
    t, v = record(rising)
    with pytest.raises(ValueError, match="outside the record"):
        settling_time(t, v, F0, 16e-9)
    with pytest.raises(ValueError, match="shorter than 5 periods"):
        settling_time(t, v, F0, T_EDGE, final_s=0.1e-9)
    broken = v.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        settling_time(t, broken, F0, T_EDGE)
    with pytest.raises(ValueError, match="not strictly increasing"):
        settling_time(t[::-1], v, F0, T_EDGE)


def test_tone_amplitude_and_delivered_power():
    t, v = record(lambda t: np.where(t < 5e-9, 0.2, 0.45), stop=10e-9)
    load = tone_amplitude(t, v, F0, 5.2e-9, 9.9e-9)
    assert 20 * np.log10(load / 0.45) == pytest.approx(0, abs=0.01)
    assert tone_amplitude(t, v, F0, 0.5e-9, 4.9e-9) == pytest.approx(0.2, rel=1e-3)
    assert delivered_db(load, 1.0) == pytest.approx(20 * np.log10(0.9), abs=0.01)
    assert delivered_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError, match="at least 10 needed"):
        tone_amplitude(t, v, F0, 5.2e-9, 5.5e-9)
    with pytest.raises(ValueError, match="not inside the record"):
        tone_amplitude(t, v, F0, 5.2e-9, 11e-9)
    with pytest.raises(ValueError, match="finite and positive"):
        delivered_db(0.0, 1.0)


@pytest.mark.parametrize("tau", [TAU, 2 * TAU])
def test_fall_by_twenty_db(tau):
    # 0.8 to 0.002 falls 20 dB below 0.8 at tau ln(0.798 / (0.08 - 0.002))
    t, v = record(lambda t: falling(t, final=0.002, tau=tau), stop=T_EDGE + 15 * tau)
    time, depth = falling_time(t, v, F0, T_EDGE, 0.8)
    assert time == pytest.approx(tau * np.log(0.798 / 0.078), abs=10e-12)
    assert depth == pytest.approx(20 * np.log10(0.002 / 0.8), abs=0.05)


@pytest.mark.parametrize("on, message", [
    (0.8, "never falls 20 dB"),
    (100.0, "already 20 dB below"),
])
def test_fall_that_is_not_seen_fails(on, message):
    t, v = record(lambda t: falling(t, final=0.1), stop=T_EDGE + 15 * TAU)
    with pytest.raises(ValueError, match=message):
        falling_time(t, v, F0, T_EDGE, on)
