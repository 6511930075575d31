from __future__ import annotations

import re
from dataclasses import dataclass

from .errors import LibertyError
from .tree import Group

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
_UNIT = re.compile(r"\s*([0-9.eE+-]+)\s*([fpnumkM]?)((?i:s|v|a|ohm|w|f))\s*")
THRESHOLDS = tuple(f"{name}_{edge}" for name in ("input_threshold_pct", "output_threshold_pct",
                                                 "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                   for edge in ("rise", "fall"))

# unit attribute and its base unit
_UNITS = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A",
          "pulling_resistance_unit": "ohm", "leakage_power_unit": "W"}


@dataclass(frozen=True)
class Unit:
    scale: float  # SI value of one unit, 1e-9 for "1ns"
    text: str


@dataclass(frozen=True)
class Header:
    time_unit: Unit
    capacitive_load_unit: Unit
    voltage_unit: Unit
    current_unit: Unit
    pulling_resistance_unit: Unit
    leakage_power_unit: Unit
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage: float | None
    nom_temperature: float | None
    nom_process: float | None
    default_operating_conditions: str | None
    voltage_map: dict[str, float]


def _unit(text: str, base: str, where: str) -> Unit:
    match = _UNIT.fullmatch(text)
    if not match or match.group(3).lower() != base.lower():
        raise LibertyError(f"{where}: cannot read unit {text!r} (expected a number, prefix and {base})")
    return Unit(float(match.group(1)) * _PREFIX[match.group(2)], text)


def facts(library: Group, filename: str) -> Header:
    """Units, thresholds and conditions of `library`. A missing unit, threshold
    or slew derate is a LibertyError naming `filename` and the attribute."""
    def required(name):
        value = library.attr(name)
        if value is None:
            raise LibertyError(f"{filename}: library has no {name}")
        return value

    def number(name, value):
        try:
            return float(value.text)
        except ValueError:
            raise LibertyError(f"{filename}: {name} is not a number: {value.text!r}") from None

    def optional(name):
        value = library.attr(name)
        return None if value is None else number(name, value)

    # units
    found = {name: _unit(required(name).text, base, f"{filename}: {name}") for name, base in _UNITS.items()}

    # capacitive_load_unit (1, pf)
    loads = library.complexes("capacitive_load_unit")
    if not loads:
        raise LibertyError(f"{filename}: library has no capacitive_load_unit")
    values = loads[0].values
    text = ", ".join(value.text for value in values)
    if len(values) != 2:
        raise LibertyError(f"{filename}: capacitive_load_unit({text}) needs two values")
    multiple = number("capacitive_load_unit", values[0])
    prefix_scale = _unit("1" + values[1].text, "F", f"{filename}: capacitive_load_unit").scale
    found["capacitive_load_unit"] = Unit(multiple * prefix_scale, text)

    # thresholds and derate
    for name in THRESHOLDS + ("slew_derate_from_library",):
        found[name] = number(name, required(name))

    # supplies
    voltage_map = {}
    for supply in library.complexes("voltage_map"):
        if len(supply.values) != 2:
            raise LibertyError(f"{filename}: voltage_map needs a name and a voltage")
        voltage_map[supply.values[0].text] = number("voltage_map", supply.values[1])

    conditions = library.attr("default_operating_conditions")
    return Header(nom_voltage=optional("nom_voltage"), nom_temperature=optional("nom_temperature"),
                  nom_process=optional("nom_process"),
                  default_operating_conditions=conditions.text if conditions else None,
                  voltage_map=voltage_map, **found)
