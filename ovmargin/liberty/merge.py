from __future__ import annotations

import re
from typing import NamedTuple

from .errors import LibertyError
from .header import THRESHOLDS, facts
from .tree import Attr, Comment, Complex, Group, Value, _CONT, _SEP, _copy
from .writer import header_only

_UNITS = ("time_unit", "capacitive_load_unit", "voltage_unit", "current_unit",
          "pulling_resistance_unit", "leakage_power_unit")

# simple attributes that the cells inherit from the library
_INHERITED = re.compile(r"slew_derate_from_library|default_\w+|nom_\w+|delay_model")

# complex attributes keyed by their first values as well as their name
_KEYED = {"define": 2, "define_group": 2, "voltage_map": 1}

# groups keyed by an attribute as well as their name (ASAP7 has three waveforms of one template)
_GROUP_KEYS = {"normalized_driver_waveform": "driver_waveform_name"}


class _Default(NamedTuple):
    name: str
    attribute: str  # what a cell or pin without it inherits
    directions: tuple[str, ...] = ()  # pin directions it applies to, none for a cell attribute
    scale: str | None = None  # cell attribute that multiplies the default


# Library defaults that a cell or pin attribute can stand in for, in order of precedence. The
# pin directions follow OpenSTA: limits and max_transition on outputs, fanout_load on inputs.
STANDS_FOR = (
    _Default("default_cell_leakage_power", "cell_leakage_power"),
    _Default("default_leakage_power_density", "cell_leakage_power", scale="area"),
    _Default("default_threshold_voltage_group", "threshold_voltage_group"),
    _Default("default_connection_class", "connection_class", ("input", "output", "inout", "internal")),
    _Default("default_input_pin_cap", "capacitance", ("input",)),
    _Default("default_output_pin_cap", "capacitance", ("output",)),
    _Default("default_inout_pin_cap", "capacitance", ("inout",)),
    _Default("default_fanout_load", "fanout_load", ("input", "inout")),
    _Default("default_max_capacitance", "max_capacitance", ("output", "inout")),
    _Default("default_max_fanout", "max_fanout", ("output", "inout")),
    _Default("default_max_transition", "max_transition", ("output", "inout")),
)
_STANDING = {default.name for default in STANDS_FOR}


def _comparable_value(value) -> tuple:
    parts = [part for part in _SEP.split(_CONT.sub("", value.text)) if part]
    try:
        return tuple(float(part) for part in parts) if parts else ("",)
    except ValueError:
        return (value.text.strip(),)


def _comparable(node):
    """Node without quoting, layout, comments or number spelling."""
    kind = type(node)
    if kind is Group:
        return ("group", node.kind, tuple(_comparable_value(value) for value in node.names),
                tuple(_comparable(child) for child in node.children if type(child) is not Comment))
    if kind is Attr:
        return ("attr", node.name, _comparable_value(node.value))
    return ("complex", node.name, tuple(_comparable_value(value) for value in node.values))


def _key(node):
    """What a library-level statement defines, None for a comment."""
    kind = type(node)
    if kind is Group:
        if node.kind not in _GROUP_KEYS:
            return ("group", node.kind, node.name)
        distinct = node.attr(_GROUP_KEYS[node.kind])
        return ("group", node.kind, node.name, distinct.text if distinct else None)
    if kind is Attr:
        return ("attr", node.name)
    if kind is Complex:
        count = _KEYED.get(node.name, 0)
        return ("complex", node.name) + tuple(value.text for value in node.values[:count])
    return None


def _label(key) -> str:
    return f"{key[1]} ({', '.join(str(part) for part in key[2:] if part is not None)})" if len(key) > 2 else key[1]


def _must_agree(key) -> bool:
    """A library attribute that the cells inherit and that no cell or pin attribute can stand in for."""
    return key[0] == "attr" and bool(_INHERITED.fullmatch(key[1])) and key[1] not in _STANDING


def _applies(default: _Default, direction: str | None) -> bool:
    return direction in default.directions if direction is not None else not default.directions


def _defaults(library: Group) -> dict:
    return {child.name: child.value for child in library.children
            if type(child) is Attr and child.name in _STANDING}


def _inherited(defaults: dict, cell: Group, attribute: str, direction: str | None) -> tuple | None:
    """The default and its value that `attribute` takes from a header's `defaults` where a cell
    (direction None) or a pin of `cell` leaves it out."""
    for default in STANDS_FOR:
        if default.attribute != attribute or not _applies(default, direction) or default.name not in defaults:
            continue
        value = defaults[default.name]
        if default.scale:
            factor = cell.attr(default.scale)
            if factor is None:
                continue
            value = Value(format((value.decimal() * factor.decimal()).normalize(), "f"))
        return default, value
    return None


def _as_merged(cell: Group, defaults: dict, merged_defaults: dict, source: str, first_source: str) -> Group:
    """`cell` with each attribute written in that it inherits from its own header's `defaults` and
    would inherit otherwise from the merged header's. Groups that change are new, and the rest
    is shared with `cell`."""
    def settle(group, direction):
        written = []
        for attribute in dict.fromkeys(default.attribute for default in STANDS_FOR if _applies(default, direction)):
            if group.attr(attribute) is not None:
                continue
            own = _inherited(defaults, cell, attribute, direction)
            merged = _inherited(merged_defaults, cell, attribute, direction)
            if own is None and merged is None:
                continue
            if own is None:
                raise LibertyError(f"{source} lacks {merged[0].name}, which {first_source} sets")
            if merged is None or _comparable_value(own[1]) != _comparable_value(merged[1]):
                written.append(Attr(attribute, Value(own[1].text, own[1].quoted)))
        return _with(group, written)

    # A bus or bundle passes what it carries to its members, so they are left alone.
    children = list(cell.children)
    for index, child in enumerate(children):
        if type(child) is Group and child.kind in ("pin", "bus", "bundle"):
            direction = child.attr("direction")
            children[index] = settle(child, direction.text if direction else "")
    if any(new is not old for new, old in zip(children, cell.children)):
        cell = Group(cell.kind, cell.names, children, cell.before, cell.after)
    return settle(cell, None)


def _with(group: Group, attributes: list) -> Group:
    """`group` with `attributes` placed ahead of its first subgroup."""
    if not attributes:
        return group
    at = next((index for index, child in enumerate(group.children) if type(child) is Group), len(group.children))
    return Group(group.kind, group.names, group.children[:at] + attributes + group.children[at:],
                 group.before, group.after)


def _source(library: Group, index: int) -> str:
    return f"input {index + 1} (library {library.name})"


def merge(libraries: list[Group], cell_order: list[str] | None = None) -> Group:
    """One library with the header of the first input, every library-level
    definition of the others that it lacks, and all cells (in `cell_order` when given).
    A later input's cell gets written in each attribute that it would inherit otherwise
    from the first header than from its own."""
    if not libraries:
        raise LibertyError("merge of no libraries")
    first = libraries[0]
    first_source = _source(first, 0)
    merged = header_only(first)
    first_facts = facts(first, first_source)
    first_defaults = _defaults(first)

    # definitions of the first input
    defined = {}
    for child in merged.children:
        key = _key(child)
        if key is not None and key not in defined:
            defined[key] = (child, 0)

    cells = {}
    for index, library in enumerate(libraries):
        source = _source(library, index)

        # units and thresholds
        if index:
            defaults = _defaults(library)
            library_facts = facts(library, source)
            for name in _UNITS + THRESHOLDS:
                expected, actual = getattr(first_facts, name), getattr(library_facts, name)
                if getattr(expected, "scale", expected) != getattr(actual, "scale", actual):
                    raise LibertyError(f"{source}: {name} {getattr(actual, 'text', actual)} differs from "
                                       f"{getattr(expected, 'text', expected)} in {first_source}")

        # cells and library-level definitions
        seen = set()
        for child in library.children:
            if type(child) is Group and child.kind == "cell":
                if child.name in cells:
                    raise LibertyError(f"cell {child.name} is in {cells[child.name][1]} and in {source}")
                cells[child.name] = (_as_merged(child, defaults, first_defaults, source, first_source)
                                     if index else child, source)
                continue
            key = _key(child)
            if key is None or not index:
                continue
            seen.add(key)
            inherited = _must_agree(key)
            if key in defined:
                other, other_index = defined[key]

                # other simple attributes, such as date, keep the first input's value
                if (key[0] != "attr" or inherited) and _comparable(other) != _comparable(child):
                    raise LibertyError(f"{source} defines {_label(key)} differently from "
                                       f"{_source(libraries[other_index], other_index)}")
            elif key[0] != "attr":
                merged.children.append(_copy(child))
                defined[key] = (child, index)
            elif inherited:
                raise LibertyError(f"{source} sets {key[1]}, which {first_source} lacks")

        # An inherited attribute that an input leaves out would change its cells. Defaults in
        # STANDS_FOR are checked on the cells that rely on them instead.
        if index:
            for key in defined:
                if _must_agree(key) and key not in seen:
                    raise LibertyError(f"{source} lacks {key[1]}, which {first_source} sets")

    # cell order
    order = list(cells) if cell_order is None else list(cell_order)
    unknown = [name for name in order if name not in cells]
    if unknown:
        raise LibertyError(f"cell_order names cells no input has: {', '.join(unknown)}")
    if len(set(order)) != len(order):
        raise LibertyError("cell_order names a cell twice")
    ordered = set(order)
    left = [name for name in cells if name not in ordered]
    if left:
        raise LibertyError(f"cell_order leaves out cells: {', '.join(left)}")
    merged.children += [_copy(cells[name][0]) for name in order]
    return merged


def _collect_names(node, names: set) -> None:
    """Every group name and value text in `node`, which is all a template could be referenced by."""
    kind = type(node)
    if kind is Group:
        names.update(value.text for value in node.names)
        for child in node.children:
            _collect_names(child, names)
    elif kind is Attr:
        names.add(node.value.text)
    elif kind is Complex:
        names.update(value.text for value in node.values)


def _is_template(node) -> bool:
    return type(node) is Group and node.kind.endswith("_template")


def subset(library: Group, cells: list[str]) -> Group:
    """The library with only `cells` (in that order) and the templates they use."""
    if len(set(cells)) != len(cells):
        raise LibertyError("subset names a cell twice")
    result = header_only(library)
    picked = [_copy(library.cell(name)) for name in cells]

    used = set()
    for cell in picked:
        _collect_names(cell, used)
    for child in result.children:
        if not _is_template(child):
            _collect_names(child, used)

    result.children = [child for child in result.children
                       if not (_is_template(child) and child.name not in used)]
    result.children += picked
    return result
