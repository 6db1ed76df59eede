import numpy as np
import pytest

from doors.p1db import NoCompressionError, first_move, input_p1db

GAIN_DB = -3.0
SMOOTHNESS = 2.0
SATURATION_DBM = 5.0


def rapp(pin_dbm):
    """Rapp amplitude model, gain falls by (10 / p) log10(1 + u^p) with u the power over saturation."""
    ratio = 10 ** ((pin_dbm - SATURATION_DBM) / 10)
    return pin_dbm + GAIN_DB - 10 / SMOOTHNESS * np.log10(1 + ratio ** SMOOTHNESS)


def test_rapp_one_db_point():
    expected = SATURATION_DBM + 10 / SMOOTHNESS * np.log10(10 ** (SMOOTHNESS / 10) - 1)
    pin = np.arange(-20.0, 10.01, 0.5)
    assert input_p1db(pin, rapp(pin)) == pytest.approx(expected, abs=0.05)


def test_first_crossing_is_taken():
    pin = np.array([-10.0, -5.0, 0.0, 2.0, 4.0, 6.0])
    gain = np.array([0.0, 0.0, -0.5, -1.5, -0.8, -3.0])
    assert input_p1db(pin, pin + gain) == pytest.approx(1.0, abs=1e-9)


def test_sweep_that_never_compresses():
    pin = np.arange(-20.0, 0.01, 1.0)
    with pytest.raises(NoCompressionError, match="largest input power, 0 dBm") as error:
        input_p1db(pin, rapp(pin))
    assert error.value.largest_dbm == 0.0
    assert 0 < error.value.compression_db < 1


@pytest.mark.parametrize("pin, pout, message", [
    ([-10.0, -5.0, 0.0], [-13.0, -8.0, -4.0], "at least 4"),
    ([-10.0, -5.0, -5.0, 0.0], [-13.0, -8.0, -8.0, -5.0], "not strictly increasing"),
    ([-10.0, -5.0, 0.0, 5.0], [-13.0, np.nan, -3.0, -2.0], "not finite"),
    ([-10.0, -5.0, 0.0, 5.0], [-13.0, -8.0, -3.0], "equal length"),
])
def test_garbled_sweep(pin, pout, message):
    with pytest.raises(ValueError, match=message):
        input_p1db(pin, pout)


def test_leak_that_rises_moves_either_way():
    pin = np.array([-6.0, -4.0, -2.0, 0.0, 2.0])
    assert first_move(pin, pin - 25 + np.array([0.0, 0.0, 0.5, 1.5, 3.0])) == pytest.approx(-1.0, abs=1e-9)
    assert first_move(pin, pin - 25 - np.array([0.0, 0.0, 0.5, 1.5, 3.0])) == pytest.approx(-1.0, abs=1e-9)
    assert first_move(pin, pin - 25 + np.array([0.0, 0.2, -0.3, 0.5, 0.9])) is None
