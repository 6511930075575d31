from __future__ import annotations

import re
from typing import Iterator

from .errors import LibertyError

# This scanner is written apart from the grammar. A test compares the tokens of
# a source file with those of the written file and so catches a statement that
# the parser loses on both sides.
_SCAN = re.compile(r"""
    (?P<skip>(?:\s|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s"{}():;,\\/\[]|/(?![/*])|\[[^\]\s"]*\])+)
""", re.S | re.X)
_CONT = re.compile(r"\\[ \t]*\r?\n")


def tokenize(text: str) -> Iterator[tuple[str, str, int]]:
    """(kind, text, offset) of each comment, string, punct or word token.
    Backslash-newline is dropped, inside strings too."""
    position, end = 0, len(text)
    scan = _SCAN.match
    while position < end:
        match = scan(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"line {line}: cannot tokenize {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind != "skip":
            token = match.group()
            if kind == "string" and "\\" in token:
                token = _CONT.sub("", token)
            yield kind, token, position
        position = match.end()


def first_difference(a: str, b: str, semicolons: bool = True) -> str | None:
    """None when the two texts have the same tokens, else the first difference.
    With semicolons=False every ';' is left out, for a source that ends some
    statements without one where the writer always adds it."""
    first_tokens, second_tokens = tokenize(a), tokenize(b)
    if not semicolons:
        first_tokens = (token for token in first_tokens if token[1] != ";")
        second_tokens = (token for token in second_tokens if token[1] != ";")
    index = 0
    while True:
        first, second = next(first_tokens, None), next(second_tokens, None)
        if first is None and second is None:
            return None
        if first is None or second is None or first[:2] != second[:2]:
            first_line = a.count("\n", 0, first[2]) + 1 if first else "end"
            second_line = b.count("\n", 0, second[2]) + 1 if second else "end"
            first_text = first[1] if first else "end of text"
            second_text = second[1] if second else "end of text"
            return (f"token {index}: {first_text!r} (first, line {first_line}) "
                    f"!= {second_text!r} (second, line {second_line})")
        index += 1
