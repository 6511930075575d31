import math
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
    chain_stages: int
    fo4_ramp_max: float = None
    loop_checks: tuple = ()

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


def table():
    return tomllib.loads(resources.files("ovmargin").joinpath("kits.toml").read_text())


def ramp_cap(name, entry):
    """fo4_ramp_max in seconds, or None when the kit has no cap."""
    if "fo4_ramp_max" not in entry:
        return None
    value = entry["fo4_ramp_max"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise KitError(f"kit {name}: fo4_ramp_max must be a positive number of seconds, not {value!r}")
    return float(value)


def stage_count(name, entry):
    value = entry.get("chain_stages")
    if isinstance(value, bool) or not isinstance(value, int) or value < 4:
        raise KitError(f"kit {name}: chain_stages must be a whole number of at least 4, not {value!r}")
    return value


def from_entry(name, entry):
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
        chain_stages=stage_count(name, entry),
        fo4_ramp_max=ramp_cap(name, entry),
        loop_checks=tuple(tuple(arc) for arc in entry.get("loop_checks", ())),
    )


def load(name):
    kits = table()
    if name not in kits:
        raise KitError(f"unknown kit {name!r}; kits.toml has {', '.join(kits)}")
    return from_entry(name, kits[name])


def kit_names():
    return list(table())


CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$")


def parse_corner(name):
    """tt_025C_0v40 gives process tt, 25 C and 0.40 V."""
    match = CORNER_NAME.match(name)
    if not match:
        raise KitError(f"corner name {name!r} is not of the form tt_025C_0v40")
    process, negative, temp, volts, decimals = match.groups()
    temp = -float(temp) if negative else float(temp)
    return Corner(name, process, temp, float(f"{volts}.{decimals}"))
