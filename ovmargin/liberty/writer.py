"""Liberty writer: 4-space indentation, one statement a line, values as in the source."""
from __future__ import annotations

from .tree import Attr, Comment, Complex, Group, _copy


def _v(v) -> str:
    return f'"{v.text}"' if v.quoted else v.text


def _complex(c: Complex, pad: str) -> str:
    more = "\\\n" + pad + "    "
    s = [c.name, "(", " " + more if c.br else ""]
    last = len(c.values) - 1
    for i, v in enumerate(c.values):
        s.append(_v(v))
        if i < last:
            s.append(",")
        if v.br:
            s.append(" " + more)
        elif i < last:
            s.append(" ")
    s.append(");")
    return "".join(s)


def _group(g: Group, pad: str, out: list) -> None:
    out.append(f"{pad}{g.kind} ({', '.join(_v(v) for v in g.names)}) {{\n")
    inner = pad + "    "
    for c in g.children:
        t = type(c)
        if t is Attr:
            out.append(f"{inner}{c.name} : {_v(c.value)};\n")
        elif t is Complex:
            out.append(inner + _complex(c, inner) + "\n")
        elif t is Group:
            _group(c, inner, out)
        else:
            out.append(inner + c.text + "\n")
    out.append(pad + "}\n")


def write(group: Group) -> str:
    out = [c.text + "\n" for c in group.before]
    _group(group, "", out)
    out += [c.text + "\n" for c in group.after]
    return "".join(out)


def header_only(library: Group) -> Group:
    """A copy of the library without its cells."""
    return Group(library.kind, [_copy(v) for v in library.names],
                 [_copy(c) for c in library.children if not (type(c) is Group and c.kind == "cell")],
                 [Comment(c.text) for c in library.before], [Comment(c.text) for c in library.after])


def write_cell_file(library: Group, cell_name: str) -> str:
    """Liberty text of the library header and the one cell `cell_name`."""
    g = header_only(library)
    g.children.append(library.cell(cell_name))
    return write(g)
