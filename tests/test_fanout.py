import re

import pytest

from conftest import KIT_CORNER, deck_fields, made_up_description, run_reference
from uvdrop import fanout, spice
from uvdrop.characterise import RAMP_START_PS
from uvdrop.measure import Thresholds

# The chain's stage delays against meas, which times them from a separate deck at half the step. They agreed within
# 0.005 ps at tt_700mv_25c, where a stage's rising and falling delays lie 0.11 ps apart, so a swapped edge fails.
STAGE_PS = 0.02


def receivers(instances):
    """The instances on each node, by the input pin A of each INVx1 line."""
    found = {}
    for line in instances:
        name, _, _, node, output, _ = line.split()
        found.setdefault(node, []).append((name, output))
    return found


@pytest.mark.parametrize("start_rises", [True, False])
def test_every_stage_drives_four_and_every_other_receiver_two(catalogue, start_rises):
    cell = catalogue.cell(fanout.CELL)
    instances, values = fanout.circuit(cell, made_up_description(), start_rises)
    on = receivers(instances)
    for stage in range(1, fanout.STAGES + 1):
        net = fanout.stage_net(stage)
        assert len(on[net]) == fanout.FANOUT, net
        others = [output for name, output in on[net] if not name.startswith("xstage")]
        assert len(others) == (fanout.FANOUT - 1 if stage < fanout.STAGES else fanout.FANOUT)
        for middle in others:
            assert len(on[middle]) == fanout.BRANCH
            assert all(output not in on for _, output in on[middle])
            assert values[middle] == 1 - values[net]

    # the nodes start at the values before the edge, each stage the inverse of its input
    assert values["in"] == (0 if start_rises else 1)
    for stage in range(1, fanout.STAGES + 1):
        assert values[fanout.stage_net(stage)] == 1 - values[fanout.stage_net(stage - 1)]
    assert len(instances) == fanout.STAGES * (1 + 3 * (1 + fanout.BRANCH)) + 1 + fanout.BRANCH


def test_timed_delay_is_the_sum_of_the_timed_stages():
    stages = [{"delay": 2.0 ** number} for number in range(fanout.STAGES)]
    assert fanout.timed_delay(stages) == 4.0 + 8.0 + 16.0 + 32.0


@pytest.mark.ngspice
def test_chain_stage_delays_against_meas(description, catalogue, kit_root, tmp_path):
    cell = catalogue.cell(fanout.CELL)
    run = spice.Run("chain", tmp_path / "run")
    simulator = fanout.ChainSimulator(description, cell, run, spice.Cache(tmp_path / "cache", measurer=fanout.__name__))
    measured = simulator(True)["stages"]

    vdd = description["vdd"]
    thresholds = Thresholds.from_header(description["header"])
    output, values = run_reference(
        "inverter_fo4_chain.sp",
        tmp_path / "meas",
        **deck_fields(description),
        options=spice.options(vdd),
        start="0",
        end=f"{vdd:g}",
        ramp_start=f"{RAMP_START_PS:g}",
        ramp_end=f"{RAMP_START_PS + thresholds.ramp(fanout.INPUT_SLEW_PS, True):.9g}",
        middle=f"{vdd / 2:.9g}",
        edge_even="rise",
        edge_odd="fall",
        stop="600",
    )
    for number in range(2, 7):
        assert f"cross{number}" in values, f"meas cross{number} missing:\n{output[-2000:]}"
    assert (thresholds.input_rise, thresholds.input_fall, thresholds.output_rise, thresholds.output_fall) == (0.5,) * 4

    for stage in range(fanout.FIRST_TIMED, fanout.LAST_TIMED + 1):
        expected = (values[f"cross{stage}"] - values[f"cross{stage - 1}"]) * 1e12
        print(f"{KIT_CORNER} stage {stage}: chain {measured[stage - 1]['delay']:.4f} ps, meas {expected:.4f} ps")
        assert measured[stage - 1]["delay"] == pytest.approx(expected, abs=STAGE_PS), stage

    # the rising and falling stages differ by more than twice the tolerance
    assert abs(measured[2]["delay"] - measured[3]["delay"]) > 2 * STAGE_PS
    expected_total = (values["cross6"] - values["cross2"]) * 1e12
    assert fanout.timed_delay(measured) == pytest.approx(expected_total, abs=4 * STAGE_PS)
    assert re.search(r"input rise at 20 ps", run.folder.joinpath("1-point1", "point1.sp").read_text())
