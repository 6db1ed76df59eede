import importlib.util
from pathlib import Path

import numpy as np
import pytest
import skrf

from doors.touchstone import TouchstoneError, read, write

CASES = Path(__file__).parent / "cases"
FREQ_HZ = np.linspace(24.25e9, 29.5e9, 6)
PORTS = ["rfc", "rf1", "rf2"]


def test_pad_loss():
    pad = read(CASES / "pad_6db.s2p", ["in", "out"], FREQ_HZ)
    assert np.allclose(-20 * np.log10(np.abs(pad.s[:, 1, 0])), 6.0, atol=0.01)
    assert np.all(np.abs(pad.s[:, 0, 0]) < 1e-6)


def test_swapped_ports_are_read_as_swapped():
    # series 30 ohm at "in", shunt 100 ohm at "out": S11 = 2/17, S22 = -1/17, S21 = 10/17
    lpad = read(CASES / "lpad_swapped.s2p", ["in", "out"], FREQ_HZ)
    assert np.allclose(lpad.s[:, 0, 0], 0.117647, atol=1e-6)
    assert np.allclose(lpad.s[:, 1, 1], -0.058824, atol=1e-6)
    assert np.allclose(lpad.s[:, 1, 0], 0.588235, atol=1e-6)
    assert lpad.port_names == ["in", "out"]

    reverse = read(CASES / "lpad_swapped.s2p", ["out", "in"], FREQ_HZ)
    assert np.allclose(reverse.s[:, 0, 0], -0.058824, atol=1e-6)


def test_round_trip_in_another_order(tmp_path):
    generator = np.random.default_rng(7)
    s = generator.normal(size=(6, 3, 3)) + 1j * generator.normal(size=(6, 3, 3))
    path = write(tmp_path / "switch", FREQ_HZ, s, PORTS)
    assert path.name == "switch.s3p"
    assert np.allclose(skrf.Network(str(path)).s, s, rtol=1e-10)

    order = [2, 0, 1]
    network = read(path, [PORTS[index] for index in order], FREQ_HZ)
    assert np.allclose(network.s, s[:, order][:, :, order], rtol=1e-10)


@pytest.mark.parametrize("name, ports, freq_hz, message", [
    ("absent.s2p", ["in", "out"], FREQ_HZ, "missing"),
    ("divider_cut_record.s3p", PORTS, FREQ_HZ, "4 frequencies.*cut at a record boundary"),
    ("divider_cut_mid.s3p", PORTS, FREQ_HZ, "cut mid-record"),
    ("pad_cut_line.s2p", ["in", "out"], FREQ_HZ, "cut mid-record"),
    ("pad_nan.s2p", ["in", "out"], FREQ_HZ, "not finite at 2.635e\\+10 Hz"),
    ("pad_wrong_freq.s2p", ["in", "out"], FREQ_HZ, "frequency 3 is 2.64e\\+10 Hz"),
    ("pad_unsorted.s2p", ["in", "out"], FREQ_HZ, "not strictly increasing"),
    ("pad_no_ports.s2p", ["in", "out"], FREQ_HZ, "no '! ports:' comment"),
    ("pad_6db.s2p", PORTS, FREQ_HZ, "2 ports in the file, 3 expected"),
    ("pad_6db.s2p", ["in", "rf1"], FREQ_HZ, "expected an order of"),
    ("pad_6db.s2p", ["in", "out"], FREQ_HZ[:-1], "6 frequencies, the sweep has 5"),
    ("pad_6db.s2p", ["in", "out"], FREQ_HZ + 1e6, "first frequency"),
    ("divider.s3p", PORTS, np.append(FREQ_HZ[:-1], 29.6e9), "last frequency"),
])
def test_refused(name, ports, freq_hz, message):
    with pytest.raises(TouchstoneError, match=message):
        read(CASES / name, ports, freq_hz)


def test_generator_reproduces_cases(tmp_path):
    spec = importlib.util.spec_from_file_location("make_measure_cases", CASES / "make_measure_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    written = generator.main(tmp_path)
    assert len(written) == 10
    for path in written:
        assert path.read_bytes() == (CASES / path.name).read_bytes(), path.name
