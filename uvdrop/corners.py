from dataclasses import dataclass

from .errors import UvdropError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_ships: bool

    @property
    def nominal_vdd(self):
        return NOMINAL_VDD[self.process]

    @property
    def condition_name(self):
        return condition_name(self.vdd, self.temp)


NOMINAL_VDD = {"TT": 0.70, "SS": 0.63, "FF": 0.77}

CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt_700mv_25c", "TT", 0.700, 25, True),
        Corner("tt_665mv_25c", "TT", 0.665, 25, False),
        Corner("tt_630mv_25c", "TT", 0.630, 25, False),
        Corner("ss_630mv_100c", "SS", 0.630, 100, True),
        Corner("ss_595mv_100c", "SS", 0.595, 100, False),
        Corner("ss_560mv_100c", "SS", 0.560, 100, False),
        Corner("ff_770mv_0c", "FF", 0.770, 0, True),
        Corner("ff_735mv_0c", "FF", 0.735, 0, False),
        Corner("ff_700mv_0c", "FF", 0.700, 0, False),
    )
}

SAMPLE_CORNERS = ("tt_700mv_25c", "tt_630mv_25c", "ss_560mv_100c", "ff_770mv_0c")


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        known = ", ".join(CORNERS)
        raise UvdropError(f"unknown corner '{name}' (known: {known})") from None


def condition_name(vdd, temp):
    """Operating-condition name in the kit's style, PVT_0P63V_25C."""
    volts = f"{vdd:.3f}".rstrip("0")
    if volts.endswith("."):
        volts += "0"
    return f"PVT_{volts.replace('.', 'P')}V_{temp:g}C"
