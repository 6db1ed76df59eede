import numpy as np
from scipy.interpolate import CubicSpline

SAMPLES_PER_PERIOD = 64
MINIMUM_FINAL_PERIODS = 5
MINIMUM_TONE_PERIODS = 10
ZERO_LEVEL = 1e-9  # relative to the largest envelope value


class NeverFalls(ValueError):
    """The envelope ends above the threshold; depth_db is where it ends."""

    def __init__(self, message, depth_db):
        super().__init__(message)
        self.depth_db = depth_db


def _trace(t, v, f0):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 4:
        raise ValueError(f"time and voltage must be 1-D arrays of equal length (got {t.shape} and {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    if not (np.isfinite(f0) and f0 > 0):
        raise ValueError(f"tone frequency {f0} must be finite and positive")
    return t, v


def _resampled(t, v, f0, start, count):
    step = 1 / (f0 * SAMPLES_PER_PERIOD)
    grid = start + step * np.arange(count)
    return grid, CubicSpline(t, v)(grid)


def envelope(t, v, f0):
    """Amplitude of the f0 tone over time, stamped at the centre of each window."""
    t, v = _trace(t, v, f0)
    step = 1 / (f0 * SAMPLES_PER_PERIOD)
    count = int(np.floor((t[-1] - t[0]) / step * (1 + 1e-12))) + 1
    if count < 2 * SAMPLES_PER_PERIOD:
        raise ValueError(f"record of {(t[-1] - t[0]) * 1e12:.4g} ps is shorter than two periods")
    grid, samples = _resampled(t, v, f0, t[0], count)

    # Fourier projection over a sliding window of exactly one period, so DC steps and harmonics drop out
    phasor = samples * np.exp(-2j * np.pi * f0 * grid)
    sums = np.concatenate(([0], np.cumsum(phasor)))
    amplitude = 2 / SAMPLES_PER_PERIOD * np.abs(sums[SAMPLES_PER_PERIOD:] - sums[:-SAMPLES_PER_PERIOD])
    t_env = grid[:amplitude.size] + (SAMPLES_PER_PERIOD - 1) / 2 * step
    return t_env, amplitude


def _final_window(t_env, f0, t_edge, final_s):
    """Start of the final window, which must follow an edge inside the record."""
    if not (np.isfinite(final_s) and final_s >= MINIMUM_FINAL_PERIODS / f0):
        raise ValueError(f"final window of {final_s * 1e9:.4g} ns is shorter than "
                         f"{MINIMUM_FINAL_PERIODS} periods")
    if not (np.isfinite(t_edge) and t_env[0] <= t_edge <= t_env[-1]):
        raise ValueError(f"edge at {t_edge * 1e9:.4g} ns is outside the record "
                         f"({t_env[0] * 1e9:.4g} to {t_env[-1] * 1e9:.4g} ns of envelope)")
    final_start = t_env[-1] - final_s
    if final_start <= t_edge:
        raise ValueError(f"final window of {final_s * 1e9:.4g} ns reaches back past the edge")
    return final_start


def settling_time(t, v, f0, t_edge, tol_db=1.0, final_s=2e-9):
    """Time from t_edge until the envelope enters and stays within tol_db of its final value.

    The final value is the mean envelope over the last final_s of the record.
    """
    t_env, amplitude = envelope(t, v, f0)
    if not (np.isfinite(tol_db) and tol_db > 0):
        raise ValueError(f"tolerance {tol_db} dB must be finite and positive")
    final_start = _final_window(t_env, f0, t_edge, final_s)

    # final value
    in_final = t_env >= final_start
    final = amplitude[in_final].mean()
    if final <= ZERO_LEVEL * amplitude.max():
        raise ValueError("final envelope is zero")
    level_db = 20 * np.log10(np.maximum(amplitude, ZERO_LEVEL * final) / final)
    # A final window that moves by more than half the tolerance has no final value. This also
    # keeps the last exit from the band ahead of the final window.
    drift_db = level_db[in_final].max() - level_db[in_final].min()
    if drift_db > tol_db / 2:
        raise ValueError(f"envelope never settles: it moves {drift_db:.3g} dB within the final window")

    # start level
    start_db = 20 * np.log10(max(np.interp(t_edge, t_env, amplitude), ZERO_LEVEL * final) / final)
    if abs(start_db) <= tol_db:
        raise ValueError(f"envelope at the edge is already within {tol_db} dB of its final value, "
                         "so no switching is seen")

    # last exit from the band
    outside = np.flatnonzero((np.abs(level_db) > tol_db) & (t_env >= t_edge))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    before, after = level_db[last], level_db[last + 1]
    boundary = np.copysign(tol_db, before)
    crossing = t_env[last] + (before - boundary) / (before - after) * (t_env[last + 1] - t_env[last])
    return float(crossing - t_edge)


def falling_time(t, v, f0, t_edge, on_amplitude, drop_db=20.0, final_s=2e-9):
    """Time from t_edge until the envelope falls drop_db below on_amplitude and stays there, and
    the mean depth (dB, negative) of the envelope over the last final_s of the record."""
    t_env, amplitude = envelope(t, v, f0)
    if not (np.isfinite(on_amplitude) and on_amplitude > 0):
        raise ValueError(f"on amplitude {on_amplitude} must be finite and positive")
    if not (np.isfinite(drop_db) and drop_db > 0):
        raise ValueError(f"drop {drop_db} dB must be finite and positive")
    final_start = _final_window(t_env, f0, t_edge, final_s)
    level_db = 20 * np.log10(np.maximum(amplitude, ZERO_LEVEL * on_amplitude) / on_amplitude)

    # the envelope must end below the threshold
    in_final = t_env >= final_start
    depth_db = float(20 * np.log10(max(amplitude[in_final].mean(), ZERO_LEVEL * on_amplitude) / on_amplitude))
    if level_db[in_final].max() > -drop_db:
        raise NeverFalls(f"envelope never falls {drop_db:g} dB below its on level: "
                         f"{level_db[in_final].max():.2f} dB in the final window", depth_db)
    if level_db[np.searchsorted(t_env, t_edge)] <= -drop_db:
        raise ValueError(f"envelope at the edge is already {drop_db:g} dB below its on level, "
                         "so no switching is seen")

    # last time above the threshold
    above = np.flatnonzero((level_db > -drop_db) & (t_env >= t_edge))
    last = above[-1]
    before, after = level_db[last], level_db[last + 1]
    crossing = t_env[last] + (before + drop_db) / (before - after) * (t_env[last + 1] - t_env[last])
    return float(crossing - t_edge), depth_db


def tone_amplitude(t, v, f0, t_start, t_stop):
    """Peak amplitude of the f0 component over a whole number of periods from t_start."""
    t, v = _trace(t, v, f0)
    if not (np.isfinite(t_start) and np.isfinite(t_stop) and t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError(f"window {t_start * 1e9:.4g} to {t_stop * 1e9:.4g} ns is not inside the record "
                         f"({t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns)")
    periods = int(np.floor((t_stop - t_start) * f0 * (1 + 1e-12)))
    if periods < MINIMUM_TONE_PERIODS:
        raise ValueError(f"window holds {periods} periods, at least {MINIMUM_TONE_PERIODS} needed")
    grid, samples = _resampled(t, v, f0, t_start, periods * SAMPLES_PER_PERIOD)
    projection = np.sum(samples * np.exp(-2j * np.pi * f0 * grid))
    return float(2 / grid.size * np.abs(projection))


def delivered_db(load_amplitude, source_amplitude):
    """Power into a 50 ohm load relative to the available power of a 50 ohm source.

    source_amplitude is the source's open-circuit peak amplitude.
    """
    for name, value in (("load", load_amplitude), ("source", source_amplitude)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} amplitude {value} must be finite and positive")
    return float(20 * np.log10(2 * load_amplitude / source_amplitude))
