from pathlib import Path

from . import files
from .checks import section_head
from .errors import UvdropError
from .results import DEFINITIONS, is_number

STUDY_ROOT = Path("build/study/capacitance")
WORDS = {
    "swing": "the charge over the whole swing divided by VDD",
    "trip": "the charge up to the input's trip point divided by that swing",
    "mean": "the mean of the two",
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


def study(root, corners, definitions=DEFINITIONS):
    """Each definition's result at each corner, its worst share over the corners, and the chosen one.

    The chosen definition has the smallest worst share; of equal shares the first in the order given.
    """
    unknown = [name for name in definitions if name not in DEFINITIONS]
    if unknown or not definitions or not corners:
        raise UvdropError(f"the study needs corners and definitions among {', '.join(DEFINITIONS)}, not {', '.join(unknown)}")
    results = {name: {corner: corner_result(root, name, corner) for corner in corners} for name in definitions}
    worst = {name: max(entry["share"] for entry in by_corner.values()) for name, by_corner in results.items()}
    chosen = min(definitions, key=lambda name: worst[name])
    return {"results": results, "worst": worst, "chosen": chosen}


def section(found, corners, command, heading="Choosing the pin capacitance"):
    lines = section_head(command, heading) + [
        "The report_dcalc check ran on the nine-cell netlist with the libraries written with each definition of the",
        "single pin capacitance. Misses count every judged arc beyond the check's bound, listed cases included, and a",
        "share is an arc's error over that bound. The definition with the smallest worst share over the corners is",
        "written.",
        "",
        "| Definition | " + " | ".join(f"{corner} misses | {corner} worst share" for corner in corners) + " | Worst share |",
        "| --- | " + " | ".join("--- | ---" for _ in corners) + " | --- |",
    ]
    for name, by_corner in found["results"].items():
        cells = " | ".join(f"{by_corner[corner]['misses']} of {by_corner[corner]['gated']} | {by_corner[corner]['share']:.2f}" for corner in corners)
        lines.append(f"| {name}, {WORDS[name]} | {cells} | {found['worst'][name]:.2f} |")
    chosen = found["chosen"]
    lines += ["", f"The library writes {chosen}, {WORDS[chosen]}, whose worst share is {found['worst'][chosen]:.2f}."]
    return lines
