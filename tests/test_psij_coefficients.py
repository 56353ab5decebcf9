from types import SimpleNamespace

import numpy as np
import pytest

from uvdrop.errors import UvdropError
from uvdrop.psij import coefficients


def device_entry(stage, polarity, gm, gds, cgd, cgs, cds):
    conductance = np.zeros((1, 4, 4))
    capacitance = np.zeros((1, 4, 4))
    conductance[0, 0, 1] = gm
    conductance[0, 0, 0] = gds
    capacitance[0, 1, 0] = -cgd
    capacitance[0, 1, 2] = -cgs
    capacitance[0, 0, 2] = -cds
    return {"stage": stage, "polarity": polarity, "G": conductance, "C": capacitance}


STAGES = [SimpleNamespace(index=1, devices=[SimpleNamespace(name="x1.n0", polarity="n"), SimpleNamespace(name="x1.n1", polarity="p")]),
          SimpleNamespace(index=2, devices=[SimpleNamespace(name="x2.n0", polarity="n"), SimpleNamespace(name="x2.n1", polarity="p")])]


def test_admittance_sums_take_the_drain_row_and_minus_the_charge_derivatives():
    extraction = {"devices": {
        "x1.n0": device_entry(1, "n", 1e-4, 2e-5, 1e-16, 2e-16, 3e-17),
        "x1.n1": device_entry(1, "p", 3e-4, 4e-5, 4e-16, 5e-16, 6e-17),
        "x2.n0": device_entry(2, "n", 5e-4, 6e-5, 7e-16, 8e-16, 9e-17),
    }}

    found = coefficients.from_admittance(STAGES, extraction)

    assert found[1]["gm_n"] == pytest.approx(1e-4)
    assert found[1]["gm_p"] == pytest.approx(3e-4)
    assert found[1]["gds_p"] == pytest.approx(4e-5)
    assert found[1]["cgd"] == pytest.approx(5e-16)
    assert found[1]["cgs_p"] == pytest.approx(5e-16)
    assert found[1]["cds_n"] == pytest.approx(3e-17)
    assert found[2]["gm_p"] == 0.0


def test_paper_coefficients_of_a_two_stage_chain_by_hand():
    parameters = {
        1: dict(gm_p=1.0, gm_n=2.0, gds_p=0.1, gds_n=0.2, cgd=10.0, cgs_p=1.0, cgs_n=2.0, cds_p=3.0, cds_n=4.0),
        2: dict(gm_p=5.0, gm_n=6.0, gds_p=0.5, gds_n=0.6, cgd=20.0, cgs_p=7.0, cgs_n=8.0, cds_p=9.0, cds_n=11.0),
    }

    rows = coefficients.paper_coefficients(parameters, load=100.0)

    assert rows[1]["d_real"] == pytest.approx(0.3)
    assert rows[1]["d_imag"] == pytest.approx(10 + 3 + 4 + 20 + 7 + 8)
    assert rows[2]["d_imag"] == pytest.approx(20 + 9 + 11 + 100)
    assert rows[1]["l_real"] == 0.0
    assert rows[2]["l_real"] == pytest.approx(-11.0)
    assert rows[2]["l_imag"] == pytest.approx(20.0)
    assert rows[1]["u_imag"] == pytest.approx(20.0)
    assert rows[2]["u_imag"] == 0.0
    assert rows[1]["b_supply_real"] == pytest.approx(1.1)
    assert rows[1]["b_supply_imag"] == pytest.approx(3 + 7)
    assert rows[2]["b_supply_imag"] == pytest.approx(9.0)
    assert rows[1]["b_ground_imag"] == pytest.approx(4 + 8)


def test_unknown_device_or_polarity_fails():
    with pytest.raises(UvdropError, match="no device"):
        coefficients.from_operating_points(STAGES, {"x9.n0": {"gm": 1, "gds": 1, "cgd": 1, "cgs": 1, "cds": 1}})
    with pytest.raises(UvdropError, match="polarity"):
        coefficients.from_admittance(STAGES, {"devices": {"x1.n0": device_entry(1, "q", 1, 1, 1, 1, 1)}})
