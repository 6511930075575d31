"""Liberty syntax tree: every statement in source order, every value as its source text."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation

from .errors import LibertyError

_CONT = re.compile(r"\\[ \t]*\r?\n")
_SEP = re.compile(r"[,\s]+")


@dataclass(slots=True)
class Value:
    """One value. `text` is the source text (without the quotes when `quoted`);
    `br` is true when a line continuation follows it in a complex attribute."""
    text: str
    quoted: bool = False
    br: bool = False

    def __str__(self):
        return self.text

    def number(self) -> float:
        try:
            return float(self.text)
        except ValueError:
            raise LibertyError(f"not a number: {self.text!r}") from None

    def decimal(self) -> Decimal:
        try:
            return Decimal(self.text)
        except InvalidOperation:
            raise LibertyError(f"not a number: {self.text!r}") from None

    def floats(self) -> list[float]:
        """The numbers of a list such as "1, 2, 3"."""
        try:
            return [float(x) for x in _SEP.split(_CONT.sub("", self.text)) if x]
        except ValueError:
            raise LibertyError(f"not a list of numbers: {self.text!r}") from None


@dataclass(slots=True)
class Attr:
    """Simple attribute `name : value ;`."""
    name: str
    value: Value


@dataclass(slots=True)
class Complex:
    """Complex attribute `name(v1, v2, ...);`, also define(...) and define_group(...).
    `br` is true when a line continuation follows the opening parenthesis."""
    name: str
    values: list[Value]
    br: bool = False


@dataclass(slots=True)
class Comment:
    """A comment with its delimiters, as in the source."""
    text: str


@dataclass(slots=True)
class Group:
    """Group `kind (names) { children }`. `before` and `after` hold the comments
    outside the top-level group of a file."""
    kind: str
    names: list[Value] = field(default_factory=list)
    children: list = field(default_factory=list)
    before: list[Comment] = field(default_factory=list)
    after: list[Comment] = field(default_factory=list)

    @property
    def name(self) -> str | None:
        return self.names[0].text if self.names else None

    def groups(self, kind: str | None = None) -> list[Group]:
        return [c for c in self.children if type(c) is Group and (kind is None or c.kind == kind)]

    def group(self, kind: str, name: str) -> Group:
        for c in self.children:
            if type(c) is Group and c.kind == kind and c.names and c.names[0].text == name:
                return c
        raise LibertyError(f"no {kind} ({name}) in {self.kind} ({self.name or ''})")

    def cells(self) -> list[Group]:
        return self.groups("cell")

    def cell(self, name: str) -> Group:
        return self.group("cell", name)

    def attr(self, name: str) -> Value | None:
        for c in self.children:
            if type(c) is Attr and c.name == name:
                return c.value
        return None

    def attrs(self, name: str) -> list[Value]:
        return [c.value for c in self.children if type(c) is Attr and c.name == name]

    def complexes(self, name: str) -> list[Complex]:
        return [c for c in self.children if type(c) is Complex and c.name == name]

    def set_attr(self, name: str, text: str, quoted: bool = False) -> None:
        """Replace the first simple attribute `name` in place, or append one."""
        for c in self.children:
            if type(c) is Attr and c.name == name:
                c.value = Value(text, quoted)
                return
        self.children.append(Attr(name, Value(text, quoted)))

    def delete(self, name: str) -> int:
        """Remove every simple and complex attribute `name`; return how many."""
        keep = [c for c in self.children if not (type(c) in (Attr, Complex) and c.name == name)]
        n = len(self.children) - len(keep)
        self.children = keep
        return n

    def append(self, node) -> None:
        self.children.append(node)

    def copy(self) -> Group:
        return _copy(self)

    def find(self, path: str) -> list:
        """Nodes at `path`, e.g. "cell[inv_1]/pin[Y]/timing[related_pin=A,when=!B]/cell_rise"."""
        return [n for _, n in _walk(self, path)]


def _copy(n):
    t = type(n)
    if t is Group:
        return Group(n.kind, [_copy(v) for v in n.names], [_copy(c) for c in n.children],
                     [Comment(c.text) for c in n.before], [Comment(c.text) for c in n.after])
    if t is Value:
        return Value(n.text, n.quoted, n.br)
    if t is Attr:
        return Attr(n.name, Value(n.value.text, n.value.quoted, n.value.br))
    if t is Complex:
        return Complex(n.name, [_copy(v) for v in n.values], n.br)
    return Comment(n.text)


_STEP = re.compile(r"([^\[\]/]+)(?:\[(.*)\])?")


def _steps(path: str) -> list[tuple[str, str | None, dict[str, str]]]:
    steps = []
    for part in path.strip("/").split("/"):
        m = _STEP.fullmatch(part.strip())
        if not m:
            raise LibertyError(f"bad path step {part!r} in {path!r}")
        kind, sel = m.group(1).strip(), m.group(2)
        name, where = None, {}
        if sel is not None:
            for item in sel.split(","):
                if "=" in item:
                    k, v = item.split("=", 1)
                    where[k.strip()] = v.strip()
                else:
                    name = item.strip()
        steps.append((kind, name, where))
    return steps


def _match(c, kind, name, where) -> bool:
    if type(c) is Group:
        if c.kind != kind or (name is not None and c.name != name):
            return False
        for k, v in where.items():
            a = c.attr(k)
            if a is None or a.text != v:
                return False
        return True
    return type(c) in (Attr, Complex) and c.name == kind and name is None and not where


def _walk(root: Group, path: str) -> list[tuple[Group, object]]:
    """(parent, node) pairs at `path` below `root`."""
    found = [(None, root)]
    for kind, name, where in _steps(path):
        found = [(g, c) for _, g in found if type(g) is Group
                 for c in g.children if _match(c, kind, name, where)]
    return found


def edit_set(lib: Group, path: str, text: str, quoted: bool = False) -> int:
    """Set simple attribute at `path` (its last step is the attribute name) in
    every group the rest of the path selects; return how many groups."""
    parent, _, attr = path.strip("/").rpartition("/")
    groups = [n for _, n in _walk(lib, parent)] if parent else [lib]
    groups = [g for g in groups if type(g) is Group]
    if not groups:
        raise LibertyError(f"no group at {parent!r}")
    for g in groups:
        if g.groups(attr):
            raise LibertyError(f"{path!r} names a group, not a simple attribute")
        g.set_attr(attr, text, quoted)
    return len(groups)


def edit_delete(lib: Group, path: str) -> int:
    """Remove every node at `path`; return how many."""
    found = _walk(lib, path)
    if not found:
        raise LibertyError(f"nothing at {path!r}")
    for parent, node in found:
        parent.children = [c for c in parent.children if c is not node]
    return len(found)
