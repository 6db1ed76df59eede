import re
import warnings
from pathlib import Path

import numpy as np
import skrf

RELATIVE_TOLERANCE = 1e-9
PAIRS_PER_LINE = 4  # Touchstone v1 limit for files of three or more ports
PORTS_COMMENT = re.compile(r"^!\s*ports:(.*)$", re.IGNORECASE)
RANK_SUFFIX = re.compile(r"^\.s(\d+)p$", re.IGNORECASE)


class TouchstoneError(ValueError):
    pass


def _number(value):
    return format(float(value), ".12g")


def _records(freq_hz, s):
    for frequency, matrix in zip(freq_hz, s):
        ports = matrix.shape[0]

        # v1 keeps the two-port order S11 S21 S12 S22 on one line
        if ports == 2:
            pairs = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
            yield " ".join([_number(frequency)] + [f"{_number(z.real)} {_number(z.imag)}" for z in pairs])
            continue

        lines = []
        for row in matrix:
            for start in range(0, ports, PAIRS_PER_LINE):
                lines.append(" ".join(f"{_number(z.real)} {_number(z.imag)}"
                                      for z in row[start:start + PAIRS_PER_LINE]))
        lines[0] = f"{_number(frequency)} {lines[0]}"
        lines[1:] = [f"  {line}" for line in lines[1:]]
        yield "\n".join(lines)


def _sweep(freq_hz, what):
    freq_hz = np.asarray(freq_hz, dtype=float)
    if freq_hz.ndim != 1 or freq_hz.size == 0:
        raise TouchstoneError(f"{what}: frequencies must be a non-empty 1-D array")
    if not np.all(np.isfinite(freq_hz)) or np.any(freq_hz <= 0):
        raise TouchstoneError(f"{what}: frequencies must be finite and positive")
    if np.any(np.diff(freq_hz) <= 0):
        raise TouchstoneError(f"{what}: frequencies are not strictly increasing")
    return freq_hz


def _ports(ports, what):
    ports = [str(name) for name in ports]
    if not ports:
        raise TouchstoneError(f"{what}: no port names")
    if len(set(ports)) != len(ports):
        raise TouchstoneError(f"{what}: repeated port name in {ports}")
    if any(not name or re.search(r"\s", name) for name in ports):
        raise TouchstoneError(f"{what}: port names must be non-empty words, got {ports}")
    return ports


def write(path, freq_hz, s, ports, comments=()):
    """Write S-parameters as a Touchstone v1 file (Hz, RI, 50 ohm).

    s is complex with shape (N, P, P) and ports names the P ports in order. The
    suffix .sPp is added to path unless it is there already. Each entry of comments
    becomes a comment line at the top. Returns the path written.
    """
    path = Path(path)
    freq_hz = _sweep(freq_hz, str(path))
    ports = _ports(ports, str(path))
    s = np.asarray(s, dtype=complex)
    count = len(ports)
    if s.shape != (freq_hz.size, count, count):
        raise TouchstoneError(f"{path}: S has shape {s.shape}, expected {(freq_hz.size, count, count)}")
    if not np.all(np.isfinite(s)):
        raise TouchstoneError(f"{path}: S holds a value that is not finite")

    # suffix by port count
    match = RANK_SUFFIX.match(path.suffix)
    if match is None:
        path = path.with_name(f"{path.name}.s{count}p")
    elif int(match.group(1)) != count:
        raise TouchstoneError(f"{path}: suffix does not match {count} ports")

    lines = []
    for comment in comments:
        if "\n" in comment:
            raise TouchstoneError(f"{path}: a comment must be one line")
        lines.append(f"! {comment}")
    lines.append("! ports: " + " ".join(ports))
    lines.append("# Hz S RI R 50")
    lines.extend(_records(freq_hz, s))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _scan(path, text, rank):
    """Port names of the ports comment and the count of numbers in the data lines."""
    names = None
    numbers = 0
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("!"):
            match = PORTS_COMMENT.match(stripped)
            if match:
                if names is not None:
                    raise TouchstoneError(f"{path}: more than one ports comment")
                if numbers:
                    raise TouchstoneError(f"{path}: ports comment after the first record")
                names = match.group(1).split()
            continue
        if not stripped or stripped.startswith("#") or stripped.startswith("["):
            continue
        numbers += len(stripped.partition("!")[0].split())

    if names is None:
        raise TouchstoneError(f"{path}: no '! ports:' comment, so the port order is unknown")
    record = 1 + 2 * rank * rank
    if numbers % record:
        raise TouchstoneError(f"{path}: {numbers} numbers do not fill whole records of {record}; "
                              "file cut mid-record")
    return names


def read(path, ports, freq_hz):
    """Read a Touchstone file written for the sweep freq_hz, ports in the caller's order.

    Refuses (TouchstoneError) a file whose rank, port names, frequencies or values
    differ from what the sweep wrote, since scikit-rf alone reads a file cut at a
    record boundary as a shorter sweep.
    """
    path = Path(path)
    ports = _ports(ports, str(path))
    freq_hz = _sweep(freq_hz, f"{path}: expected sweep")
    if not path.is_file():
        raise TouchstoneError(f"{path}: missing")

    # rank and port names
    match = RANK_SUFFIX.match(path.suffix)
    if match is None:
        raise TouchstoneError(f"{path}: not a Touchstone v1 file (suffix .sNp)")
    rank = int(match.group(1))
    if rank != len(ports):
        raise TouchstoneError(f"{path}: {rank} ports in the file, {len(ports)} expected ({' '.join(ports)})")
    text = path.read_text()
    if not text.strip():
        raise TouchstoneError(f"{path}: empty")
    if not text.endswith("\n"):
        raise TouchstoneError(f"{path}: last line is incomplete; file cut mid-record")
    names = _scan(path, text, rank)
    if sorted(names) != sorted(ports) or len(set(names)) != len(names):
        raise TouchstoneError(f"{path}: ports comment names {names}, expected an order of {ports}")

    # parse
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as err:
        raise TouchstoneError(f"{path}: scikit-rf cannot read it ({err})") from err
    if network.nports != rank:
        raise TouchstoneError(f"{path}: scikit-rf read {network.nports} ports, expected {rank}")

    # frequencies
    found = network.f
    if network.noisy:
        raise TouchstoneError(f"{path}: frequencies are not strictly increasing "
                              "(scikit-rf took the records after the drop as noise data)")
    if np.any(np.diff(found) <= 0):
        raise TouchstoneError(f"{path}: frequencies are not strictly increasing")
    if found.size != freq_hz.size:
        raise TouchstoneError(f"{path}: {found.size} frequencies, the sweep has {freq_hz.size}; "
                              "file cut at a record boundary or written by another sweep")
    for label, index in (("first", 0), ("last", -1)):
        if not np.isclose(found[index], freq_hz[index], rtol=RELATIVE_TOLERANCE, atol=0):
            raise TouchstoneError(f"{path}: {label} frequency {found[index]:.9g} Hz, "
                                  f"the sweep has {freq_hz[index]:.9g} Hz")
    wrong = np.flatnonzero(~np.isclose(found, freq_hz, rtol=RELATIVE_TOLERANCE, atol=0))
    if wrong.size:
        index = wrong[0]
        raise TouchstoneError(f"{path}: frequency {index + 1} is {found[index]:.9g} Hz, "
                              f"the sweep has {freq_hz[index]:.9g} Hz")

    # values
    if not np.all(np.isfinite(network.s)):
        record = np.flatnonzero(~np.all(np.isfinite(network.s), axis=(1, 2)))[0]
        raise TouchstoneError(f"{path}: value that is not finite at {found[record]:.9g} Hz")
    if not np.allclose(network.z0, 50.0):
        raise TouchstoneError(f"{path}: reference impedance is not 50 ohm")

    # caller's port order
    order = [names.index(name) for name in ports]
    s = network.s[:, order][:, :, order]
    result = skrf.Network(frequency=network.frequency, s=s, z0=network.z0[:, order], name=path.stem)
    result.port_names = list(ports)
    return result
