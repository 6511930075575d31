from __future__ import annotations

import gzip
import threading
from pathlib import Path

from lark import Lark, Token, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from .errors import LibertyError
from .tree import Attr, Comment, Complex, Group, Value

# terminal names in error messages
_NAMES = {"WORD": "a name or bare value", "STRING": "a quoted string", "COMMENT": "a comment",
          "LPAR": "'('", "RPAR": "')'", "LBRACE": "'{'", "RBRACE": "'}'", "COLON": "':'",
          "SEMICOLON": "';'", "COMMA": "','", "$END": "end of file"}


def _value(token: Token) -> Value:
    return Value(token[1:-1], True) if token.type == "STRING" else Value(str(token))


# tree built during the LALR parse
class _TreeBuilder(Transformer):
    source = ""

    def head(self, children):
        # WORD, LPAR, values, RPAR
        source = self.source

        # A backslash in the gap after a token is a line continuation there.
        values = []
        for i in range(2, len(children) - 1):
            value = _value(children[i])
            value.br = "\\" in source[children[i].end_pos:children[i + 1].start_pos]
            values.append(value)
        opening_br = "\\" in source[children[1].end_pos:children[2].start_pos]
        return str(children[0]), values, opening_br

    def group(self, children):
        kind, names, _ = children[0]

        # Drop continuations in group names, which the writer puts on one line.
        for value in names:
            value.br = False

        body = [Comment(str(child)) if type(child) is Token else child for child in children[1:]]
        return Group(kind, names, body)

    def complex(self, children):
        return Complex(*children[0])

    def simple(self, children):
        return Attr(str(children[0]), _value(children[1]))

    def start(self, children):
        index = next(i for i, child in enumerate(children) if type(child) is Group)
        library = children[index]
        library.before = [Comment(str(child)) for child in children[:index]]
        library.after = [Comment(str(child)) for child in children[index + 1:]]
        return library


_builder = _TreeBuilder()
_parser = Lark.open("liberty.lark", rel_to=__file__, parser="lalr", lexer="contextual",
                    transformer=_builder)

# The builder holds the text being parsed, so one parse runs at a time.
_lock = threading.Lock()


def _expected(names) -> str:
    return ", ".join(sorted(_NAMES.get(name, name) for name in names))


def parse(text: str, filename: str = "<string>") -> Group:
    """The top-level (library) group of Liberty source `text`."""
    try:
        with _lock:
            _builder.source = text
            try:
                return _parser.parse(text)
            finally:
                _builder.source = ""
    except UnexpectedInput as error:
        where = f"{filename}:{error.line}:{error.column}:"
        if isinstance(error, UnexpectedToken):
            found = "end of file" if error.token.type == "$END" else repr(str(error.token))
            message = f"unexpected {found}, expected {_expected(error.expected)}"
        elif isinstance(error, UnexpectedCharacters):
            character = text[error.pos_in_stream]
            if character == '"':
                message = "string without its closing quote"
            else:
                message = f"unexpected character {character!r}"
                if error.allowed:
                    message += f", expected {_expected(error.allowed)}"
        elif isinstance(error, UnexpectedEOF):
            line = text.count("\n") + 1
            column = len(text) - text.rfind("\n")
            where = f"{filename}:{line}:{column}:"
            message = f"unexpected end of file, expected {_expected(error.expected)}"
        else:
            message = str(error)
        raise LibertyError(f"{where} {message}") from None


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
