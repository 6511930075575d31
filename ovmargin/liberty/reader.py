"""Liberty reader: lark LALR parser that builds the tree while it parses."""
from __future__ import annotations

import gzip
import threading
from pathlib import Path

from lark import Lark, Transformer, Token
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from .errors import LibertyError
from .tree import Attr, Comment, Complex, Group, Value

_NAMES = {"WORD": "a name or bare value", "STRING": "a quoted string", "COMMENT": "a comment",
          "LPAR": "'('", "RPAR": "')'", "LBRACE": "'{'", "RBRACE": "'}'", "COLON": "':'",
          "SEMICOLON": "';'", "COMMA": "','", "$END": "end of file"}


def _value(t: Token) -> Value:
    return Value(t[1:-1], True) if t.type == "STRING" else Value(str(t))


class _Build(Transformer):
    text = ""

    def head(self, c):
        # c = [WORD, LPAR, values..., RPAR]; a backslash in a gap is a continuation
        text = self.text
        vals = []
        for i in range(2, len(c) - 1):
            v = _value(c[i])
            v.br = "\\" in text[c[i].end_pos:c[i + 1].start_pos]
            vals.append(v)
        return str(c[0]), vals, "\\" in text[c[1].end_pos:c[2].start_pos]

    def group(self, c):
        kind, names, _ = c[0]
        for v in names:
            v.br = False
        return Group(kind, names, [Comment(str(x)) if type(x) is Token else x for x in c[1:]])

    def complex(self, c):
        return Complex(*c[0])

    def simple(self, c):
        return Attr(str(c[0]), _value(c[1]))

    def start(self, c):
        i = next(i for i, x in enumerate(c) if type(x) is Group)
        g = c[i]
        g.before = [Comment(str(x)) for x in c[:i]]
        g.after = [Comment(str(x)) for x in c[i + 1:]]
        return g


_build = _Build()
_parser = Lark.open("liberty.lark", rel_to=__file__, parser="lalr", lexer="contextual",
                    transformer=_build)
_lock = threading.Lock()


def _expected(names) -> str:
    return ", ".join(sorted(_NAMES.get(n, n) for n in names))


def parse(text: str, filename: str = "<string>") -> Group:
    """Parse Liberty source; return the top-level (library) group."""
    try:
        with _lock:
            _build.text = text
            try:
                return _parser.parse(text)
            finally:
                _build.text = ""
    except UnexpectedInput as e:
        where = f"{filename}:{e.line}:{e.column}:"
        if isinstance(e, UnexpectedToken):
            got = "end of file" if e.token.type == "$END" else repr(str(e.token))
            msg = f"unexpected {got}, expected {_expected(e.expected)}"
        elif isinstance(e, UnexpectedCharacters):
            ch = text[e.pos_in_stream]
            msg = "string without its closing quote" if ch == '"' else f"unexpected character {ch!r}"
            if e.allowed and ch != '"':
                msg += f", expected {_expected(e.allowed)}"
        elif isinstance(e, UnexpectedEOF):
            line = text.count("\n") + 1
            where = f"{filename}:{line}:{len(text) - text.rfind(chr(10))}:"
            msg = f"unexpected end of file, expected {_expected(e.expected)}"
        else:
            msg = str(e)
        raise LibertyError(f"{where} {msg}") from None


def load(path) -> str:
    """The text of a Liberty file, gunzipped when it starts with the gzip magic bytes."""
    data = Path(path).read_bytes()
    if data[:2] == b"\x1f\x8b":
        data = gzip.decompress(data)
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError:
        return data.decode("latin-1")


def read(path) -> Group:
    return parse(load(path), str(path))
