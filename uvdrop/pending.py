import re
from pathlib import Path

from .errors import UvdropError

# A missed accuracy gate is never excused by a row. The gates are signoff's arcs and reference
# checks and the project's ECSM playback, report_dcalc, timed paths and jitter bound.
ACCURACY_KEY = re.compile(r"^[^:\s]+:(arcs|reference)(:|$)|^uvdrop:(ecsm|dcalc|paths|psij)(:|$)")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


def rows(text, path="signoff/pending"):
    """Each row's key and reason. A line that is neither blank nor a keyed row with a reason fails."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = ROW.match(line)
        if not match or ":" not in match.group(1):
            raise UvdropError(f"{path}:{number}: not a row of a NAME:CHECK key and a reason: {line!r}")
        found.append((match.group(1), match.group(2).strip()))
    return found


def accuracy_rows(found):
    return [(key, reason) for key, reason in found if ACCURACY_KEY.match(key)]


def check(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise UvdropError(f"missing pending list {path}") from None
    found = rows(text, path)
    excused = accuracy_rows(found)
    if excused:
        keys = ", ".join(key for key, _ in excused)
        raise UvdropError(f"{path} holds rows of an accuracy check, which may never be excused: {keys}")
    return found
