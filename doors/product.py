import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

SUPPLIES = ("vdd", "vss")
TRIM_PINS = ("trim0", "trim1")
ALL_OFF = "off"
ROOT = Path(__file__).resolve().parents[1]
KEYS = {"top", "pins", "ports", "driver_outputs", "trim_table", "states", "edges", "p1db_state"}
MODEL_KEYS = {"first_shunt", "j_shunt"}         # [model], each optional


class ProductError(ValueError):
    pass


@dataclass(frozen=True)
class Product:
    name: str
    top: Path
    pins: tuple
    ports: tuple
    driver_outputs: tuple
    trim_table: Path
    states: dict
    edges: tuple
    p1db_state: str
    model: dict

    @property
    def common(self):
        return self.ports[0]

    @property
    def throws(self):
        return self.ports[1:]

    @property
    def controls(self):
        return _controls(self.pins, self.ports)

    @property
    def selected_states(self):
        return {state: levels for state, levels in self.states.items() if state in self.throws}

    @property
    def has_all_off(self):
        return ALL_OFF in self.states

    def dut(self, overrides=""):
        return f"xdut {' '.join(self.pins)} {self.name} {overrides}".strip()

    def index(self, port):
        return self.ports.index(port)


def _controls(pins, ports):
    """Logic pins that set the state, in the top's order."""
    return tuple(pin for pin in pins if pin not in ports + SUPPLIES + TRIM_PINS)


def _subckt_ports(top, name):
    lines = []
    for line in top.read_text().splitlines():
        if lines and line.startswith("+"):
            lines.append(line[1:])
        elif lines:
            break
        elif re.match(rf"\.subckt\s+{re.escape(name)}\b", line, re.I):
            lines.append(line)
    if not lines:
        raise ProductError(f"{top}: no .subckt {name}")
    return tuple(token for token in " ".join(lines).split()[2:] if "=" not in token)


def load(path):
    """A product's description: its top, pins, ports, states with their pin levels, the route
    edges, the trim table and the ladder model's own elements. The subcircuit is named as the
    file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ProductError(f"{path}: cannot read the product description ({err})") from err
    unknown = set(data) - KEYS - {"model"}
    missing = KEYS - set(data)
    if unknown or missing:
        raise ProductError(f"{path}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")

    # PINS AND PORTS
    top = ROOT / data["top"]
    if not top.is_file():
        raise ProductError(f"{path}: missing top {top}")
    pins, ports = tuple(data["pins"]), tuple(data["ports"])
    written = _subckt_ports(top, path.stem)
    if written != pins:
        raise ProductError(f"{path}: pins {list(pins)}, the top's .subckt has {list(written)}")
    if len(ports) < 3 or not set(ports) <= set(pins) or not set(SUPPLIES + TRIM_PINS) <= set(pins):
        raise ProductError(f"{path}: needs a common port, two throws or more, the supplies and the "
                           "trim pins among its pins")
    controls = _controls(pins, ports)

    # STATES
    states = {}
    for state, levels in data["states"].items():
        if state not in ports[1:] + (ALL_OFF,):
            raise ProductError(f"{path}: state {state} is neither a throw nor {ALL_OFF}")
        if sorted(levels) != sorted(controls) or any(level not in (0, 1) for level in levels.values()):
            raise ProductError(f"{path}: state {state} must set each of {list(controls)} to 0 or 1")
        states[state] = {pin: levels[pin] for pin in controls}
    if set(ports[1:]) - set(states):
        raise ProductError(f"{path}: no state for {sorted(set(ports[1:]) - set(states))}")
    if len({tuple(levels.values()) for levels in states.values()}) != len(states):
        raise ProductError(f"{path}: two states share their pin levels")

    # EDGES
    edges = tuple(tuple(edge) for edge in data["edges"])
    for edge in edges:
        if len(edge) != 2 or not set(edge) <= set(states) or edge[0] == edge[1]:
            raise ProductError(f"{path}: edge {list(edge)} must join two different states")
    if data["p1db_state"] not in ports[1:]:
        raise ProductError(f"{path}: p1db_state {data['p1db_state']} is not a throw")

    # LADDER MODEL
    model = data.get("model", {})
    if not isinstance(model, dict) or set(model) - MODEL_KEYS or not all(isinstance(value, str)
                                                                            for value in model.values()):
        raise ProductError(f"{path}: [model] may name only {sorted(MODEL_KEYS)}, each as a string")
    return Product(path.stem, top, pins, ports, tuple(data["driver_outputs"]), ROOT / data["trim_table"], states,
                   edges, data["p1db_state"], model)


def from_argv(argv=None):
    """The product named on a bench's command line, as its configuration writes it; options
    (--reference) are the bench's own."""
    argv = [arg for arg in (sys.argv[1:] if argv is None else argv) if not arg.startswith("--")]
    if len(argv) != 1:
        raise ProductError("name the product's description, as the configuration's benches do "
                           "(python3 -m benches.BENCH benches/products/NAME.toml)")
    return load(argv[0])


SPDT = ROOT / "benches" / "products" / "doors_spdt.toml"
