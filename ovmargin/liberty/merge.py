from __future__ import annotations

import re

from .errors import LibertyError
from .header import THRESHOLDS, facts
from .tree import Attr, Comment, Complex, Group, _CONT, _SEP, _copy
from .writer import header_only

_UNITS = ("time_unit", "capacitive_load_unit", "voltage_unit", "current_unit",
          "pulling_resistance_unit", "leakage_power_unit")

# simple attributes that the cells inherit from the library
_INHERITED = re.compile(r"slew_derate_from_library|default_\w+|nom_\w+|delay_model")

# complex attributes keyed by their first values as well as their name
_KEYED = {"define": 2, "define_group": 2, "voltage_map": 1}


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
        return ("group", node.kind, node.name)
    if kind is Attr:
        return ("attr", node.name)
    if kind is Complex:
        count = _KEYED.get(node.name, 0)
        return ("complex", node.name) + tuple(value.text for value in node.values[:count])
    return None


def _label(key) -> str:
    return f"{key[1]} ({', '.join(str(part) for part in key[2:])})" if len(key) > 2 else key[1]


def _source(library: Group, index: int) -> str:
    return f"input {index + 1} (library {library.name})"


def merge(libraries: list[Group], cell_order: list[str] | None = None) -> Group:
    """One library with the header of the first input, every library-level
    definition of the others that it lacks, and all cells (in `cell_order` when given)."""
    if not libraries:
        raise LibertyError("merge of no libraries")
    first = libraries[0]
    first_source = _source(first, 0)
    merged = header_only(first)
    first_facts = facts(first, first_source)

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
                cells[child.name] = (child, source)
                continue
            key = _key(child)
            if key is None or not index:
                continue
            seen.add(key)
            inherited = key[0] == "attr" and _INHERITED.fullmatch(key[1])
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

        # An inherited attribute that an input leaves out would change its cells.
        if index:
            for key in defined:
                if key[0] == "attr" and _INHERITED.fullmatch(key[1]) and key not in seen:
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
