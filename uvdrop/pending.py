import re
from pathlib import Path

from .corners import CORNERS
from .errors import UvdropError

# A missed accuracy gate is never excused by a row. The gates are signoff's arcs and reference
# checks and the project's ECSM playback, report_dcalc, timed paths and jitter bound. Only a named
# report_dcalc case with its measured error may stand on the list.
GATE_KEY = re.compile(r"^[^:\s]+:(arcs|reference)(:|$)|^uvdrop:(ecsm|dcalc|paths|psij)(:|$)")
WHOLE_CHECK_ITEM = re.compile(r"^[^:\s]+:[^:\s]+:(check/)?(report_)?(ecsm|dcalc)")
WHOLE_CHECK_REASON = re.compile(r"\bnot (yet )?a (CI )?gate\b", re.IGNORECASE)
CASE_PREFIX = "uvdrop:dcalc:"
CASE_FORM = "CORNER/DRIVING_CELL/DRIVING_ARC/RECEIVING_CELL/RECEIVING_ARC[/UPSTREAM_CELL]"
CASE_PART = re.compile(r"^[A-Za-z0-9][A-Za-z0-9_-]*$")
MEASURED_ERROR = re.compile(r"\d\s*(%|ps\b)")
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


def case_parts(key):
    """The parts of a report_dcalc case key, from the corner on. A key of another form fails."""
    parts = key[len(CASE_PREFIX) :].split("/") if key.startswith(CASE_PREFIX) else []
    if len(parts) not in (5, 6) or not all(CASE_PART.match(part) for part in parts) or parts[0] not in CORNERS:
        raise UvdropError(f"{key} is not a report_dcalc case {CASE_PREFIX}{CASE_FORM} at one of the nine corners")
    return parts


def is_case(key):
    try:
        case_parts(key)
    except UvdropError:
        return False
    return True


def excuses_a_gate(key, reason):
    if WHOLE_CHECK_REASON.search(reason):
        return True
    if key.startswith(CASE_PREFIX):
        return not (is_case(key) and MEASURED_ERROR.search(reason))
    return bool(GATE_KEY.match(key) or WHOLE_CHECK_ITEM.match(key))


def accuracy_rows(found):
    return [(key, reason) for key, reason in found if excuses_a_gate(key, reason)]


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
        raise UvdropError(
            f"{path} holds rows that excuse an accuracy check, where only a report_dcalc case named "
            f"{CASE_PREFIX}{CASE_FORM} with its measured error may stand: {keys}"
        )
    return found
