import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..errors import UvdropError
from ..measure import Thresholds

STAGES = ("INVx1", "INVx2", "INVx4", "INVx8")
FLAVOUR = "R"
INPUT_SLEW = 20e-12
HEADER_VARIABLE = "SIGNOFF_HEADER"
NETLIST_VARIABLE = "SIGNOFF_NETLIST"
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.IGNORECASE)


def header_models(header):
    """The model card files that a deck header includes, in its order."""
    return [match.group(1) for match in map(INCLUDE.match, header.splitlines()) if match]


@dataclass(frozen=True)
class Setup:
    """What every jitter deck of one corner needs: the header, the OSDI module and the stage netlists."""

    corner: str
    vdd: float
    temp: float
    header: str
    osdi: str
    netlists: tuple
    full_names: tuple
    thresholds: Thresholds

    def netlist_text(self):
        return "\n".join(Path(path).read_text() for path in dict.fromkeys(self.netlists))

    def deck_inputs(self):
        """The files that a jitter deck reads besides its own text: the OSDI module and the header's model
        cards, whose digests join the cache key."""
        paths = [self.osdi, *header_models(self.header)]
        missing = [path for path in paths if not Path(path).is_file()]
        if missing:
            raise UvdropError(f"the jitter decks of {self.corner} read {', '.join(missing)}, which does not exist")
        return paths

    def input_ramp(self):
        """Full rail-to-rail time of the chain's input ramp, which has INPUT_SLEW between the slew points."""
        return self.thresholds.ramp(INPUT_SLEW * 1e12, True) * 1e-12


def own_header(description):
    return f".include {description['models']}\n.temp {description['temp']:g}\n"


def _signoff_netlist(path, full_names):
    try:
        blocks = kit.subcircuits(Path(path).read_text())
    except OSError as error:
        raise UvdropError(f"cannot read the cell netlist {path}: {error.strerror}") from None
    missing = [name for name in full_names if name not in blocks]
    if missing:
        raise UvdropError(f"the cell netlist {path} holds no subcircuit {', '.join(missing)}")
    return str(path)


def corner_setup(corner, header_path=None, kit_root="build/kit", stages=STAGES, netlist_path=None):
    """The setup of one corner from the kit step's corner description.

    Under signoff the header and the cell netlist that it writes for the corner are taken as they are,
    so that its model card, temperature and cells are the ones signoff uses. Their text goes into the
    decks, not their paths, because each signoff run writes them to a new folder and the cache is keyed
    by the deck text. Elsewhere the kit step's converted netlists serve.
    """
    description = kit.corner_description(FLAVOUR, corner, kit_root)
    if header_path is None:
        header_path = os.environ.get(HEADER_VARIABLE) or None
    if header_path is None:
        header = own_header(description)
    else:
        try:
            header = Path(header_path).read_text()
        except OSError as error:
            raise UvdropError(f"cannot read the corner header {header_path}: {error.strerror}") from None
    missing = [name for name in stages if name not in description["cells"]]
    if missing:
        raise UvdropError(f"the corner description of {corner} holds no {', '.join(missing)}; run 'uvdrop kit' again")
    cells = [description["cells"][name] for name in stages]
    full_names = tuple(cell["full_name"] for cell in cells)
    if netlist_path is None:
        netlist_path = os.environ.get(NETLIST_VARIABLE) or None
    if netlist_path is None:
        netlists = tuple(cell["netlist"] for cell in cells)
    else:
        netlists = (_signoff_netlist(netlist_path, full_names),) * len(cells)
    return Setup(
        corner=corner,
        vdd=float(description["vdd"]),
        temp=float(description["temp"]),
        header=header.rstrip("\n") + "\n",
        osdi=description["osdi"],
        netlists=netlists,
        full_names=full_names,
        thresholds=Thresholds.from_header(description["header"], f"header of {corner}"),
    )
