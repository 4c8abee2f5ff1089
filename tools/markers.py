"""markers: replace the text between two marker lines of a document (the README's
results table, the datasheet's margin table). Both markers must be there once each,
the start marker first; anything else is an error, never a silent append."""
from __future__ import annotations

from pathlib import Path


def replace_between(doc: str, start: str, end: str, text: str,
                    where: Path | str = "the document") -> str:
    """doc with the text between its lines `start` and `end` replaced by `text`."""
    if doc.count(start) != 1 or doc.count(end) != 1 or doc.index(start) > doc.index(end):
        raise SystemExit(f"{where} needs one line {start} and, after it, one line {end}")
    head, rest = doc.split(start, 1)
    _, tail = rest.split(end, 1)
    return head + start + "\n" + text.rstrip("\n") + "\n" + end + tail
