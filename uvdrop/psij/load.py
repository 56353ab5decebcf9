from .. import spice
from ..cells import Catalogue
from ..errors import UvdropError
from ..pins import characterise_pins
from .setup import FLAVOUR

LOAD_CELL = "INVx8"
LOAD_PIN = "A"
LOAD_FACTOR = 2
# The load takes the mean definition, not the one that the Liberty writer carries, so that the jitter
# example keeps the load that its reported figures were run with.
LOAD_DEFINITION = "mean"


def load_capacitance(
    corner,
    catalogue_path="cells.toml",
    kit_root="build/kit",
    out_root="build/psij/pins",
    cache_root=spice.CACHE_ROOT,
    run_root=spice.RUN_ROOT,
):
    """The chain's load in F: twice the input capacitance of INVx8's pin A at the corner.

    The pins step measures the pin with ngspice. The value taken is the larger of its rise and fall values
    by the mean definition: the mean of the charge over the whole swing and the charge up to the trip point,
    each divided by its swing.
    """
    catalogue = Catalogue(catalogue_path)
    _, data = characterise_pins(catalogue, FLAVOUR, corner, LOAD_CELL, out_root, kit_root, cache_root, run_root)
    capacitance = data["capacitance_ff"][LOAD_PIN][LOAD_DEFINITION]["capacitance"]
    if not capacitance > 0:
        raise UvdropError(f"{LOAD_CELL} pin {LOAD_PIN} at {corner} measured {capacitance!r} fF")
    return LOAD_FACTOR * capacitance * 1e-15
