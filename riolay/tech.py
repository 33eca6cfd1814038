import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE = Path(__file__).with_name("sky130.toml")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    threshold: str
    w: tuple[float, float]
    l: tuple[float, float]


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    widths: tuple[float, ...]
    l: tuple[float, float]


@dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    w: tuple[float, float]
    l: tuple[float, float]


SECTIONS = ("grid", "layers", "rules", "devices", "resistors", "capacitors", "library")
DEVICE_KEYS = ("model", "polarity", "threshold", "w", "l")
RESISTOR_KEYS = ("model", "widths", "l")
CAPACITOR_KEYS = ("model", "w", "l")


def is_length(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


def is_range(bounds):
    return (isinstance(bounds, list) and len(bounds) == 2 and all(map(is_length, bounds))
            and bounds[0] < bounds[1])


def load(path=TABLE):
    """Read and check a technology table; a missing or garbled one raises ValueError."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise ValueError(f"technology table {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"technology table {path}: {error}") from error
    missing = [section for section in SECTIONS if not isinstance(table.get(section), dict)]
    if missing:
        raise ValueError(f"technology table {path}: missing section {', '.join(missing)}")
    for name, entry in table["devices"].items():
        absent = [key for key in DEVICE_KEYS if key not in entry]
        if absent:
            raise ValueError(f"technology table {path}: device {name} lacks {', '.join(absent)}")
        for key in ("w", "l"):
            bounds = entry[key]
            if (not isinstance(bounds, list) or len(bounds) != 2
                    or not all(isinstance(v, (int, float)) for v in bounds) or bounds[0] >= bounds[1]):
                raise ValueError(f"technology table {path}: device {name} {key} must be [least, greatest]")
    for name, entry in table["resistors"].items():
        absent = [key for key in RESISTOR_KEYS if key not in entry]
        if absent:
            raise ValueError(f"technology table {path}: resistor {name} lacks {', '.join(absent)}")
        widths, bounds = entry["widths"], entry["l"]
        if not isinstance(widths, list) or not widths or not all(map(is_length, widths)):
            raise ValueError(f"technology table {path}: resistor {name} widths must be a list of lengths")
        if not is_range(bounds):
            raise ValueError(f"technology table {path}: resistor {name} l must be [least, greatest]")
    for name, entry in table["capacitors"].items():
        absent = [key for key in CAPACITOR_KEYS if key not in entry]
        if absent:
            raise ValueError(f"technology table {path}: capacitor {name} lacks {', '.join(absent)}")
        for key in ("w", "l"):
            if not is_range(entry[key]):
                raise ValueError(f"technology table {path}: capacitor {name} {key} must be [least, greatest]")
    for name, pair in table["layers"].items():
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(v, int) for v in pair)):
            raise ValueError(f"technology table {path}: layer {name} must be [layer, datatype]")
    for name, value in table["rules"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise ValueError(f"technology table {path}: rule {name} must be a length in um")
    return table


_table = load()

DBU_UM = _table["grid"]["dbu_um"]
STEP_UM = _table["grid"]["step_um"]
STEP = round(STEP_UM / DBU_UM)
LAYERS = {name: tuple(pair) for name, pair in _table["layers"].items()}
RULES_UM = dict(_table["rules"])
LIBRARY = {name: tuple(pair) for name, pair in _table["library"].items()}
DEVICES = {
    name: Device(name, entry["model"], entry["polarity"], entry["threshold"],
                 tuple(entry["w"]), tuple(entry["l"]))
    for name, entry in _table["devices"].items()
}
RESISTORS = {
    name: Resistor(name, entry["model"], tuple(entry["widths"]), tuple(entry["l"]))
    for name, entry in _table["resistors"].items()
}
CAPACITORS = {
    name: Capacitor(name, entry["model"], tuple(entry["w"]), tuple(entry["l"]))
    for name, entry in _table["capacitors"].items()
}


def nm(um):
    """Convert um to database units (nm), on the drawing grid."""
    return round(um / DBU_UM)


class Rules:
    """Design rules in database units, as attributes."""

    def __init__(self, table):
        for name, value in table.items():
            if name.endswith("_area"):
                setattr(self, name, round(value / DBU_UM / DBU_UM))
            else:
                setattr(self, name, nm(value))


RULES = Rules(RULES_UM)


def snap_up(value):
    return -(-value // STEP) * STEP


def snap_down(value):
    return value // STEP * STEP


def on_grid(um):
    return abs(um / STEP_UM - round(um / STEP_UM)) < 1e-6


def device(name):
    if name not in DEVICES:
        raise ValueError(f"kind must be one of {', '.join(sorted(DEVICES))}, not {name!r}")
    return DEVICES[name]
