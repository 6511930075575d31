"""Liberty tokenizer, written apart from the grammar and the tree.

It lets a test compare the token stream of a source file with that of the
written file, which catches a statement the parser loses on both sides."""
from __future__ import annotations

import re
from typing import Iterator

from .errors import LibertyError

_SCAN = re.compile(r"""
    (?P<skip>(?:\s|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s"{}():;,\\/\[]|/(?![/*])|\[[^\]\s"]*\])+)
""", re.S | re.X)
_CONT = re.compile(r"\\[ \t]*\r?\n")


def tokenize(text: str) -> Iterator[tuple[str, str, int]]:
    """Yield (kind, text, offset) for each token; kind is comment, string,
    punct or word. Backslash-newline is dropped, inside strings too."""
    pos, n = 0, len(text)
    match = _SCAN.match
    while pos < n:
        m = match(text, pos)
        if not m:
            line = text.count("\n", 0, pos) + 1
            raise LibertyError(f"line {line}: cannot tokenize {text[pos:pos + 20]!r}")
        kind = m.lastgroup
        if kind != "skip":
            s = m.group()
            if kind == "string" and "\\" in s:
                s = _CONT.sub("", s)
            yield kind, s, pos
        pos = m.end()


def first_difference(a: str, b: str, semicolons: bool = True) -> str | None:
    """None when the two texts have the same tokens, else a description of the
    first difference. With semicolons=False the ';' tokens are left out, for
    sources that end some statements without one (the writer always adds it)."""
    ta, tb = tokenize(a), tokenize(b)
    if not semicolons:
        ta = (t for t in ta if t[1] != ";")
        tb = (t for t in tb if t[1] != ";")
    k = 0
    while True:
        x, y = next(ta, None), next(tb, None)
        if x is None and y is None:
            return None
        if x is None or y is None or x[:2] != y[:2]:
            la = a.count("\n", 0, x[2]) + 1 if x else "end"
            lb = b.count("\n", 0, y[2]) + 1 if y else "end"
            return (f"token {k}: {x[1] if x else 'end of text'!r} (first, line {la}) "
                    f"!= {y[1] if y else 'end of text'!r} (second, line {lb})")
        k += 1
