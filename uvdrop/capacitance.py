from pathlib import Path

from . import files
from .checks import section_head
from .errors import UvdropError
from .results import is_number
from .window import WRITTEN_DEFINITIONS

STUDY_ROOT = Path("build/study/capacitance")
WORDS = {
    "swing": "the charge over the whole swing divided by VDD",
    "trip": "the charge up to the input's trip point divided by that swing",
    "mean": "the mean of the two",
    "window": "the charge between the input's slew trip points divided by that swing, at the corner's FO4 slew and the lightest load",
    "matched": "the window times the factor under which INVx1's tables give its FO4 chain's delay in ngspice",
}


def corner_result(root, definition, corner):
    """The report_dcalc result of one definition at one corner, with every miss, listed or not."""
    path = Path(root) / definition / "dcalc" / f"{corner}.json"
    data = files.read_json(path, "report_dcalc result")
    if not isinstance(data, dict) or data.get("check") != "dcalc" or data.get("corner") != corner:
        raise UvdropError(f"{path} is not the report_dcalc result of {corner}")
    try:
        misses = list(data["misses"]) + list(data["listed_misses"])
        worst = data["worst"]
        share = worst["share"]
        gated = data["gated"]
    except (KeyError, TypeError):
        raise UvdropError(f"{path} lacks the gated count, the misses or the worst point of a report_dcalc result") from None
    if not is_number(share) or not isinstance(gated, int):
        raise UvdropError(f"{path}: worst share {share!r} or gated count {gated!r} is not a number")
    return {"gated": gated, "misses": len(misses), "share": share, "worst": worst}


def paths_result(root, definition, design, corner):
    """The timed-path result of one design under one definition at one corner, with every path beyond the
    bound, listed or not. A corner where the check could not time the design keeps its reason."""
    path = Path(root) / definition / "paths" / design / f"{corner}.json"
    data = files.read_json(path, "timed-path result")
    if not isinstance(data, dict) or data.get("check") != "paths" or data.get("corner") != corner or data.get("module") != design:
        raise UvdropError(f"{path} is not the timed-path result of {design} at {corner}")
    if data.get("ran") is False:
        if not isinstance(data.get("reason"), str) or not data["reason"]:
            raise UvdropError(f"{path} did not run and gives no reason")
        return {"ran": False, "reason": data["reason"]}
    try:
        timed = list(data["paths"])
        misses = list(data["misses"]) + list(data["listed_misses"])
        worst = data["worst"]
        share, error = worst["share"], worst["error_pct"]
    except (KeyError, TypeError):
        raise UvdropError(f"{path} lacks the paths, the misses or the worst path of a timed-path result") from None
    if not timed or not is_number(share) or not is_number(error):
        raise UvdropError(f"{path}: no path, or worst share {share!r} or error {error!r} is not a number")
    return {"ran": True, "paths": len(timed), "misses": len(misses), "share": share, "error_pct": error, "worst": worst}


def study(root, corners, definitions=WRITTEN_DEFINITIONS, designs=()):
    """Each definition's results at each corner, its worst report_dcalc share over the corners, and the chosen one.

    A definition qualifies where every timed path of the designs holds. Of the qualifying definitions the one
    with the smallest worst report_dcalc share is chosen, the first in the order given of equal shares. None is
    chosen where none qualifies.
    """
    unknown = [name for name in definitions if name not in WRITTEN_DEFINITIONS]
    if unknown or not definitions or not corners:
        raise UvdropError(f"the study needs corners and definitions among {', '.join(WRITTEN_DEFINITIONS)}, not {', '.join(unknown)}")
    results = {name: {corner: corner_result(root, name, corner) for corner in corners} for name in definitions}
    paths = {
        name: {design: {corner: paths_result(root, name, design, corner) for corner in corners} for design in designs}
        for name in definitions
    }
    for design in designs:
        if not any(found[design][corner]["ran"] for found in paths.values() for corner in corners):
            raise UvdropError(f"the timed-path check timed {design} at none of the corners")
    worst = {name: max(entry["share"] for entry in by_corner.values()) for name, by_corner in results.items()}
    qualified = [
        name for name in definitions
        if all(entry["misses"] == 0 for by_corner in paths[name].values() for entry in by_corner.values() if entry["ran"])
    ]
    chosen = min(qualified, key=lambda name: worst[name]) if qualified else None
    return {"results": results, "paths": paths, "worst": worst, "qualified": qualified, "chosen": chosen}


def path_cells(entry):
    """The misses and the worst error of one timed-path result, as two table cells."""
    if not entry["ran"]:
        return "not run | -"
    return f"{entry['misses']} of {entry['paths']} | {entry['error_pct']:+.1f}%"


def section(found, corners, command, heading="Choosing the pin capacitance"):
    designs = list(next(iter(found["paths"].values()), {}))
    lines = section_head(command, heading) + [
        "The report_dcalc check ran on the nine-cell netlist, and the timed-path check on each design below, with the",
        "libraries written with each definition of the single pin capacitance. Misses count every judged arc or path",
        "beyond its check's bound, listed cases included, and a share is an arc's error over that bound. A definition",
        "qualifies where every timed path holds, and of those the one with the smallest worst report_dcalc share over",
        "the corners is written.",
        "",
        "| Definition | " + " | ".join(f"{corner} misses | {corner} worst share" for corner in corners) + " | Worst share |",
        "| --- | " + " | ".join("--- | ---" for _ in corners) + " | --- |",
    ]
    for name, by_corner in found["results"].items():
        cells = " | ".join(f"{by_corner[corner]['misses']} of {by_corner[corner]['gated']} | {by_corner[corner]['share']:.2f}" for corner in corners)
        lines.append(f"| {name}, {WORDS[name]} | {cells} | {found['worst'][name]:.2f} |")
    for design in designs:
        lines += [
            "",
            f"Timed paths of {design}, the paths beyond the bound and the worst error in percent of OpenSTA's arrival:",
            "",
            "| Definition | " + " | ".join(f"{corner} misses | {corner} worst error" for corner in corners) + " | Holds |",
            "| --- | " + " | ".join("--- | ---" for _ in corners) + " | --- |",
        ]
        for name, by_design in found["paths"].items():
            cells = " | ".join(path_cells(by_design[design][corner]) for corner in corners)
            holds = all(entry["misses"] == 0 for entry in by_design[design].values() if entry["ran"])
            lines.append(f"| {name} | {cells} | {'yes' if holds else 'no'} |")
        reasons = sorted({entry["reason"] for by_design in found["paths"].values() for entry in by_design[design].values()
                          if not entry["ran"]})
        if reasons:
            lines += ["", *[f"Not run: {reason}." for reason in reasons]]
    chosen = found["chosen"]
    if designs:
        lines += ["", f"Definitions that hold every timed path: {', '.join(found['qualified']) or 'none'}."]
    if chosen is None:
        lines += ["", "No definition holds every timed path, so none is chosen."]
    else:
        lines += ["", f"The library writes {chosen}, {WORDS[chosen]}, whose worst share is {found['worst'][chosen]:.2f}."]
    return lines
