import numpy as np

MINIMUM_POINTS = 4
COMPRESSION_DB = 1.0


class NoCompressionError(ValueError):
    """Raised when the sweep ends before the gain falls 1 dB."""

    def __init__(self, largest_dbm, compression_db):
        self.largest_dbm = largest_dbm
        self.compression_db = compression_db
        super().__init__(f"gain never falls {COMPRESSION_DB:g} dB below its small-signal value: "
                         f"{compression_db:.3g} dB of compression at the largest input power, "
                         f"{largest_dbm:.4g} dBm")


def _sweep(pin_dbm, pout_dbm):
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    if pin_dbm.ndim != 1 or pout_dbm.shape != pin_dbm.shape:
        raise ValueError(f"input and output powers must be 1-D arrays of equal length "
                         f"(got {pin_dbm.shape} and {pout_dbm.shape})")
    if pin_dbm.size < MINIMUM_POINTS:
        raise ValueError(f"{pin_dbm.size} sweep points, at least {MINIMUM_POINTS} needed")
    if not (np.all(np.isfinite(pin_dbm)) and np.all(np.isfinite(pout_dbm))):
        raise ValueError("power sweep holds a value that is not finite")
    if np.any(np.diff(pin_dbm) <= 0):
        raise ValueError("input power is not strictly increasing")
    return pin_dbm, pout_dbm


def input_p1db(pin_dbm, pout_dbm):
    """Input power (dBm) where the gain first falls 1 dB below the gain at the lowest input."""
    pin_dbm, pout_dbm = _sweep(pin_dbm, pout_dbm)

    gain_db = pout_dbm - pin_dbm
    target_db = gain_db[0] - COMPRESSION_DB
    below = np.flatnonzero(gain_db <= target_db)
    if below.size == 0:
        raise NoCompressionError(float(pin_dbm[-1]), float(gain_db[0] - gain_db[-1]))

    # first crossing, linear in input power
    index = below[0]
    fraction = (gain_db[index - 1] - target_db) / (gain_db[index - 1] - gain_db[index])
    return float(pin_dbm[index - 1] + fraction * (pin_dbm[index] - pin_dbm[index - 1]))


def first_move(pin_dbm, pout_dbm, step_db=COMPRESSION_DB):
    """Input power (dBm) where the gain first moves step_db away from the gain at the lowest
    input, up or down, or None if it stays within step_db over the sweep. For a leak, whose
    gain may rise with drive."""
    pin_dbm, pout_dbm = _sweep(pin_dbm, pout_dbm)

    moved = np.abs(pout_dbm - pin_dbm - (pout_dbm[0] - pin_dbm[0]))
    beyond = np.flatnonzero(moved >= step_db)
    if beyond.size == 0:
        return None
    index = beyond[0]
    fraction = (step_db - moved[index - 1]) / (moved[index] - moved[index - 1])
    return float(pin_dbm[index - 1] + fraction * (pin_dbm[index] - pin_dbm[index - 1]))
