import os
import re
import tomllib
from dataclasses import dataclass
from importlib import resources


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Kit:
    name: str
    library: str
    netlist: str
    models: tuple
    spiceinit: tuple
    rename_m_to_n: bool
    power: tuple
    ground: tuple
    liberty: tuple
    nominal_corner: str
    nominal_vdd: float
    studied: tuple
    mapping: tuple
    inverter: str
    inverter_pins: tuple
    benchmark: dict

    @property
    def cells(self):
        return self.studied + self.mapping


def expand(path):
    """Expand $PDK_ROOT and $FLOW_HOME, failing when either is unset."""
    def lookup(match):
        name = match.group(1)
        value = os.environ.get(name)
        if not value:
            raise KitError(f"environment variable {name} is not set (needed for {path})")
        return value
    return re.sub(r"\$\{?([A-Z_]+)\}?", lookup, path)


def load(name):
    table = tomllib.loads(resources.files("ovmargin").joinpath("kits.toml").read_text())
    if name not in table:
        raise KitError(f"unknown kit {name!r}; kits.toml has {', '.join(table)}")
    entry = table[name]
    return Kit(
        name=name,
        library=entry["library"],
        netlist=entry["netlist"],
        models=tuple(entry["models"]),
        spiceinit=tuple(entry["spiceinit"]),
        rename_m_to_n=entry["rename_m_to_n"],
        power=tuple(entry["power"]),
        ground=tuple(entry["ground"]),
        liberty=tuple(entry["liberty"]),
        nominal_corner=entry["nominal_corner"],
        nominal_vdd=float(entry["nominal_vdd"]),
        studied=tuple(entry["studied"]),
        mapping=tuple(entry["mapping"]),
        inverter=entry["inverter"],
        inverter_pins=tuple(entry["inverter_pins"]),
        benchmark=dict(entry["benchmark"]),
    )


def kit_names():
    return list(tomllib.loads(resources.files("ovmargin").joinpath("kits.toml").read_text()))


CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$")


def parse_corner(name):
    """tt_025C_0v40 gives process tt, 25 C and 0.40 V."""
    match = CORNER_NAME.match(name)
    if not match:
        raise KitError(f"corner name {name!r} is not of the form tt_025C_0v40")
    process, negative, temp, volts, decimals = match.groups()
    temp = -float(temp) if negative else float(temp)
    return Corner(name, process, temp, float(f"{volts}.{decimals}"))
