import numpy as np

BAND = (24.25e9, 29.5e9)
PORTS = ("rfc", "rf1", "rf2")
RELATIVE_TOLERANCE = 1e-9
MINIMUM_POINTS = 3


def _port_index(network, port):
    if isinstance(port, (int, np.integer)):
        if not 0 <= port < network.nports:
            raise ValueError(f"port {port} outside 0..{network.nports - 1}")
        return int(port)
    names = list(network.port_names or [])
    if port not in names:
        raise ValueError(f"port {port!r} not among the network's ports {names}")
    return names.index(port)


def _checked(network, ports):
    if network.nports != len(ports):
        raise ValueError(f"{network.nports}-port network, expected ports {list(ports)}")
    if network.port_names is not None and list(network.port_names) != list(ports):
        raise ValueError(f"network ports {list(network.port_names)}, expected {list(ports)}")
    if not np.all(np.isfinite(network.s)):
        raise ValueError("network holds a value that is not finite")
    if np.any(np.diff(network.f) <= 0):
        raise ValueError("network frequencies are not strictly increasing")
    return network


def _in_band(freq_hz, band):
    low, high = band
    slack = RELATIVE_TOLERANCE * high
    if freq_hz.size == 0 or freq_hz[0] > low + slack or freq_hz[-1] < high - slack:
        span = f"{freq_hz[0] / 1e9:.4g} to {freq_hz[-1] / 1e9:.4g} GHz" if freq_hz.size else "empty"
        raise ValueError(f"sweep ({span}) does not reach both band edges "
                         f"{low / 1e9:.4g} and {high / 1e9:.4g} GHz")
    inside = (freq_hz >= low - slack) & (freq_hz <= high + slack)
    if np.count_nonzero(inside) < MINIMUM_POINTS:
        raise ValueError(f"{np.count_nonzero(inside)} sweep points in the band, "
                         f"at least {MINIMUM_POINTS} needed")
    return inside


def _db(value):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(value))


def band_worst(states, band=BAND, ports=PORTS):
    """Worst insertion loss, isolation and common-port return loss over band and states.

    states maps the selected port name to a network with ports in the order of ports, common
    first. Isolation is taken to every unselected port. Losses are positive dB, rl_db is
    20 log10 |S11| (negative for a good match).
    """
    common, *throws = ports
    if sorted(states) != sorted(throws):
        raise ValueError(f"states {sorted(states)}, expected one for each of {throws}")

    # per state candidates
    candidates = {"il": [], "iso": [], "rl": []}
    for selected, network in states.items():
        _checked(network, ports)
        inside = _in_band(network.f, band)
        freq_hz = network.f[inside]
        s = network.s[inside]
        rfc, on = (list(ports).index(name) for name in (common, selected))
        rows = [("il", -_db(s[:, on, rfc])), ("rl", _db(s[:, rfc, rfc]))]
        rows += [("iso", -_db(s[:, list(ports).index(name), rfc])) for name in throws if name != selected]
        for key, values in rows:
            candidates[key].extend(zip(values, freq_hz, [selected] * freq_hz.size))

    # worst picks
    result = {}
    for key, pick in (("il", max), ("iso", min), ("rl", max)):
        value, freq_hz, selected = pick(candidates[key], key=lambda item: item[0])
        result[f"{key}_db"] = float(value)
        result[f"{key}_at_ghz"] = float(freq_hz / 1e9)
        result[f"{key}_state"] = selected
    return result


def all_off_worst(network, band=BAND, ports=PORTS):
    """Worst isolation from the common port to any throw over band, with every throw off: the
    figure, its frequency and its throw."""
    common, *throws = ports
    _checked(network, ports)
    inside = _in_band(network.f, band)
    freq_hz = network.f[inside]
    s = network.s[inside]
    rfc = list(ports).index(common)
    candidates = []
    for name in throws:
        values = -_db(s[:, list(ports).index(name), rfc])
        candidates.extend(zip(values, freq_hz, [name] * freq_hz.size))
    value, freq_hz, throw = min(candidates, key=lambda item: item[0])
    return {"iso_db": float(value), "iso_at_ghz": float(freq_hz / 1e9), "iso_port": throw}


def at_frequency(network, f_hz, out_port, in_port):
    """20 log10 |S(out_port, in_port)| at a sweep point (negative for a loss).

    Ports are indices or names from network.port_names. f_hz must be a sweep point.
    """
    if not np.isfinite(f_hz):
        raise ValueError(f"frequency {f_hz} is not finite")
    matches = np.flatnonzero(np.isclose(network.f, f_hz, rtol=RELATIVE_TOLERANCE, atol=0))
    if matches.size != 1:
        nearest = network.f[np.argmin(np.abs(network.f - f_hz))] if network.f.size else float("nan")
        raise ValueError(f"{f_hz / 1e9:.6g} GHz is not a sweep point (nearest {nearest / 1e9:.6g} GHz); "
                         "interpolation is not done")
    value = network.s[matches[0], _port_index(network, out_port), _port_index(network, in_port)]
    if not np.isfinite(value):
        raise ValueError(f"S value at {f_hz / 1e9:.6g} GHz is not finite")
    return float(_db(value))
