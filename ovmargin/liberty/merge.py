"""Join per-cell libraries into one, and cut a library down to some cells."""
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
# complex attributes keyed by their first value(s) rather than by name alone
_KEYED = {"define": 2, "define_group": 2, "voltage_map": 1}


def _norm_value(v) -> tuple:
    """A value as numbers when it reads as a list of numbers, else as text."""
    parts = [p for p in _SEP.split(_CONT.sub("", v.text)) if p]
    try:
        return tuple(float(p) for p in parts) if parts else ("",)
    except ValueError:
        return (v.text.strip(),)


def _norm(n):
    """Comparison form: quoting, layout, comments and number spelling left out."""
    t = type(n)
    if t is Group:
        return ("g", n.kind, tuple(_norm_value(v) for v in n.names),
                tuple(_norm(c) for c in n.children if type(c) is not Comment))
    if t is Attr:
        return ("a", n.name, _norm_value(n.value))
    return ("c", n.name, tuple(_norm_value(v) for v in n.values))


def _key(n):
    """What a library-level statement defines, or None for a comment."""
    t = type(n)
    if t is Group:
        return ("group", n.kind, n.name)
    if t is Attr:
        return ("attr", n.name)
    if t is Complex:
        k = _KEYED.get(n.name, 0)
        return ("complex", n.name) + tuple(v.text for v in n.values[:k])
    return None


def _label(key) -> str:
    return f"{key[1]} ({', '.join(str(k) for k in key[2:])})" if len(key) > 2 else key[1]


def _source(lib: Group, i: int) -> str:
    return f"input {i + 1} (library {lib.name})"


def merge(libraries: list[Group], cell_order: list[str] | None = None) -> Group:
    """One library with the header of the first input, every library-level
    definition of the others that it lacks, and all cells (in `cell_order` when given)."""
    if not libraries:
        raise LibertyError("merge of no libraries")
    first = libraries[0]
    out = header_only(first)
    h0 = facts(first, _source(first, 0))
    have = {}
    for c in out.children:
        k = _key(c)
        if k is not None and k not in have:
            have[k] = (c, 0)
    cells = {}
    for i, lib in enumerate(libraries):
        src = _source(lib, i)
        if i:
            h = facts(lib, src)
            for k in _UNITS + THRESHOLDS:
                a, b = getattr(h0, k), getattr(h, k)
                if getattr(a, "scale", a) != getattr(b, "scale", b):
                    raise LibertyError(f"{src}: {k} {getattr(b, 'text', b)} differs from "
                                       f"{getattr(a, 'text', a)} in {_source(first, 0)}")
        seen = set()
        for c in lib.children:
            if type(c) is Group and c.kind == "cell":
                if c.name in cells:
                    raise LibertyError(f"cell {c.name} is in {cells[c.name][1]} and in {src}")
                cells[c.name] = (c, src)
                continue
            k = _key(c)
            if k is None or not i:
                continue
            seen.add(k)
            inherited = k[0] == "attr" and _INHERITED.fullmatch(k[1])
            if k in have:
                other, j = have[k]
                if (k[0] != "attr" or inherited) and _norm(other) != _norm(c):
                    raise LibertyError(f"{src} defines {_label(k)} differently from "
                                       f"{_source(libraries[j], j)}")
            elif k[0] != "attr":
                out.children.append(_copy(c))
                have[k] = (c, i)
            elif inherited:
                raise LibertyError(f"{src} sets {k[1]}, which {_source(first, 0)} lacks")
        if i:
            for k in have:
                if k[0] == "attr" and _INHERITED.fullmatch(k[1]) and k not in seen:
                    raise LibertyError(f"{src} lacks {k[1]}, which {_source(first, 0)} sets")
    order = list(cells) if cell_order is None else list(cell_order)
    unknown = [n for n in order if n not in cells]
    if unknown:
        raise LibertyError(f"cell_order names cells no input has: {', '.join(unknown)}")
    if len(set(order)) != len(order):
        raise LibertyError("cell_order names a cell twice")
    left = [n for n in cells if n not in set(order)]
    if left:
        raise LibertyError(f"cell_order leaves out cells: {', '.join(left)}")
    out.children += [_copy(cells[n][0]) for n in order]
    return out


def _names(n, acc: set) -> None:
    """Collect every group name and value text in `n`: what a template could be referenced by."""
    t = type(n)
    if t is Group:
        acc.update(v.text for v in n.names)
        for c in n.children:
            _names(c, acc)
    elif t is Attr:
        acc.add(n.value.text)
    elif t is Complex:
        acc.update(v.text for v in n.values)


def subset(library: Group, cells: list[str]) -> Group:
    """The library with only `cells` (in that order) and the templates they use."""
    if len(set(cells)) != len(cells):
        raise LibertyError("subset names a cell twice")
    out = header_only(library)
    picked = [_copy(library.cell(n)) for n in cells]
    used = set()
    for c in picked:
        _names(c, used)
    for c in out.children:
        if not (type(c) is Group and c.kind.endswith("_template")):
            _names(c, used)
    out.children = [c for c in out.children if not (type(c) is Group and c.kind.endswith("_template")
                                                    and c.name not in used)]
    out.children += picked
    return out
