"""Library-level facts: units, thresholds, slew derate, nominal conditions."""
from __future__ import annotations

import re
from dataclasses import dataclass

from .errors import LibertyError
from .tree import Group

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
_UNIT = re.compile(r"\s*([0-9.eE+-]+)\s*([fpnumkM]?)((?i:s|v|a|ohm|w|f))\s*")
THRESHOLDS = tuple(f"{k}_{e}" for k in ("input_threshold_pct", "output_threshold_pct",
                                         "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                   for e in ("rise", "fall"))
_UNITS = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A",
          "pulling_resistance_unit": "ohm", "leakage_power_unit": "W"}


@dataclass(frozen=True)
class Unit:
    scale: float  # SI value of one unit, e.g. 1e-9 for "1ns"
    text: str     # source text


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
    m = _UNIT.fullmatch(text)
    if not m or m.group(3).lower() != base.lower():
        raise LibertyError(f"{where}: cannot read unit {text!r} (expected a number, prefix and {base})")
    return Unit(float(m.group(1)) * _PREFIX[m.group(2)], text)


def facts(library: Group, filename: str) -> Header:
    """Units, thresholds and conditions of `library`; a missing unit, threshold
    or slew derate is a LibertyError naming `filename` and the attribute."""
    def need(name):
        v = library.attr(name)
        if v is None:
            raise LibertyError(f"{filename}: library has no {name}")
        return v

    def num(name, v):
        try:
            return float(v.text)
        except ValueError:
            raise LibertyError(f"{filename}: {name} is not a number: {v.text!r}") from None

    def opt(name):
        v = library.attr(name)
        return None if v is None else num(name, v)

    got = {k: _unit(need(k).text, b, f"{filename}: {k}") for k, b in _UNITS.items()}
    cap = library.complexes("capacitive_load_unit")
    if not cap:
        raise LibertyError(f"{filename}: library has no capacitive_load_unit")
    vals = cap[0].values
    text = ", ".join(v.text for v in vals)
    if len(vals) != 2:
        raise LibertyError(f"{filename}: capacitive_load_unit({text}) needs two values")
    got["capacitive_load_unit"] = Unit(num("capacitive_load_unit", vals[0]) *
                                       _unit("1" + vals[1].text, "F", f"{filename}: capacitive_load_unit").scale, text)
    for k in THRESHOLDS + ("slew_derate_from_library",):
        got[k] = num(k, need(k))
    vmap = {}
    for c in library.complexes("voltage_map"):
        if len(c.values) != 2:
            raise LibertyError(f"{filename}: voltage_map needs a name and a voltage")
        vmap[c.values[0].text] = num("voltage_map", c.values[1])
    doc = library.attr("default_operating_conditions")
    return Header(nom_voltage=opt("nom_voltage"), nom_temperature=opt("nom_temperature"),
                  nom_process=opt("nom_process"),
                  default_operating_conditions=doc.text if doc else None, voltage_map=vmap, **got)
