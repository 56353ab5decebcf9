import re
from pathlib import Path

from . import files
from .corners import CORNERS
from .errors import UvdropError

# A missed accuracy gate is never excused by a row. The gates are signoff's arcs and reference
# checks and the project's ECSM playback, report_dcalc, timed paths and jitter bound. Only a named
# ECSM playback, report_dcalc or timed-path case with its measured error may stand on the list.
GATE_KEY = re.compile(r"^[^:\s]+:(arcs|reference)(:|$)|^uvdrop:(ecsm|dcalc|paths|psij)(:|$)")
# signoff/psij.toml judges the jitter bound in its spec rows, so a row that covers them, by name or by
# a wildcard of the configuration or the check, would excuse the bound
JITTER_KEY = re.compile(r"^(\*|[^:\s]*psij[^:\s]*)(:(spec|\*)(:|$)|$)")
WHOLE_CHECK_ITEM = re.compile(r"^[^:\s]+:[^:\s]+:(check/)?(report_)?(ecsm|dcalc)")
WHOLE_CHECK_REASON = re.compile(r"\bnot (yet )?a (CI )?gate\b", re.IGNORECASE)
CASE_PREFIX = "uvdrop:dcalc:"
ECSM_PREFIX = "uvdrop:ecsm:"
PATHS_PREFIX = "uvdrop:paths:"
CASE_FORM = "CORNER/DRIVING_CELL/DRIVING_ARC/RECEIVING_CELL/RECEIVING_ARC"
PATH_FORM = "CORNER/DESIGN/START/EDGES/END"
# A report_dcalc case may name a sixth part where two cases would share a key: the cell upstream, the
# input through which a sum timed through its carry switched, the size of a receiver set, as fo4, or a
# ramp group, as ramp160-fo4.
CASE_FORMS = {
    CASE_PREFIX: (f"{CASE_FORM}[/UPSTREAM]", (5, 6)),
    ECSM_PREFIX: (CASE_FORM, (5,)),
    PATHS_PREFIX: (PATH_FORM, (5,)),
}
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


def case_prefix(key):
    return next((prefix for prefix in CASE_FORMS if key.startswith(prefix)), None)


def case_parts(key):
    """The parts of an ECSM playback, report_dcalc or timed-path case key, from the corner on. A key of another
    form fails."""
    prefix = case_prefix(key)
    form, counts = CASE_FORMS.get(prefix, (f"{CASE_FORM}[/UPSTREAM]", ()))
    parts = key[len(prefix) :].split("/") if prefix else []
    if len(parts) not in counts or not all(CASE_PART.match(part) for part in parts) or parts[0] not in CORNERS:
        kinds = prefix or " or ".join(CASE_FORMS)
        raise UvdropError(f"{key} is not a case {kinds}{form} at one of the nine corners")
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
    if case_prefix(key):
        return not (is_case(key) and MEASURED_ERROR.search(reason))
    return bool(GATE_KEY.match(key) or JITTER_KEY.match(key) or WHOLE_CHECK_ITEM.match(key))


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
            f"{path} holds rows that excuse an accuracy check, where only an ECSM playback case named "
            f"{ECSM_PREFIX}{CASE_FORM}, a report_dcalc case named {CASE_PREFIX}{CASE_FORM}[/UPSTREAM] "
            f"or a timed-path case named {PATHS_PREFIX}{PATH_FORM} with its measured error may stand: {keys}"
        )
    return found


def listed_cases(path, prefix, corner):
    """The cases of one check that the pending list holds at the corner, with their reasons, each of which must
    give the measured error."""
    listed = {}
    for key, reason in rows(files.read_text(path, "pending list"), path):
        if key.startswith(prefix) and case_parts(key)[0] == corner:
            if not MEASURED_ERROR.search(reason):
                raise UvdropError(f"{path} lists {key} without its measured error")
            listed[key] = reason
    return listed


def missing_no_more(data):
    """The line that asks for the listed rows of a check's result that no longer miss to be removed, or nothing."""
    stale = data.get("listed_rows_missing_no_more", [])
    if not stale:
        return ""
    verb, these = ("misses", "that row") if len(stale) == 1 else ("miss", "those rows")
    return f"{data['pending']} lists {', '.join(stale)}, which no longer {verb}; remove {these}"
