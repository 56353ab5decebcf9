import pytest

from uvdrop.arcs import (
    NEGATIVE,
    POSITIVE,
    Arc,
    cell_arcs,
    cell_jobs,
    find_arc,
    find_job,
    side_states,
    timed_through,
    timing_groups,
    written_arcs,
)
from uvdrop.cells import Cell
from uvdrop.errors import UvdropError
from uvdrop.function import Expression


def groups_of(cell, related, output):
    return [group for group in timing_groups(cell) if group.related == related and group.output == output]


@pytest.mark.parametrize(
    "name, count",
    [
        ("INVx1", 1),
        ("INVx2", 1),
        ("INVx4", 1),
        ("INVx8", 1),
        ("BUFx4f", 1),
        ("XNOR2xp5", 4),
        ("AOI221xp5", 21),
        ("MAJx2", 6),
        ("FAx1", 24),
    ],
)
def test_arc_count_per_cell(catalogue, name, count):
    assert len(cell_arcs(catalogue.cell(name))) == count


def test_arc_count_over_the_nine_cells(catalogue):
    assert len(catalogue.cells) == 9
    assert sum(len(cell_arcs(cell)) for cell in catalogue.cells.values()) == 60


def test_arc_names_are_unique_within_each_cell(catalogue):
    for cell in catalogue.cells.values():
        names = [arc.name for arc in cell_arcs(cell)]
        assert len(names) == len(set(names)), cell.name


def test_inverter_gets_one_unconditional_group(catalogue):
    cell = catalogue.cell("INVx1")
    (arc,) = cell_arcs(cell)
    assert (arc.related, arc.output, arc.state, arc.sense) == ("A", "Y", (), NEGATIVE)
    assert arc.name == "A-Y"
    assert arc.when == "" and arc.sdf_cond == ""

    (group,) = timing_groups(cell)
    assert not group.conditional
    assert group.single_state
    assert group.when == "" and group.sdf_cond == ""
    assert group.sense == NEGATIVE


def test_buffer_is_positive_unate(catalogue):
    (group,) = timing_groups(catalogue.cell("BUFx4f"))
    assert group.sense == POSITIVE and not group.conditional


def test_xnor_gets_conditional_groups_only(catalogue):
    cell = catalogue.cell("XNOR2xp5")
    groups = timing_groups(cell)
    assert len(groups) == 4
    assert all(group.conditional and group.single_state for group in groups)

    found = {(group.related, group.when, group.sdf_cond): group.sense for group in groups}
    assert found == {
        ("A", "B", "B"): POSITIVE,
        ("A", "!B", "~B"): NEGATIVE,
        ("B", "A", "A"): POSITIVE,
        ("B", "!A", "~A"): NEGATIVE,
    }


def test_xnor_arc_names(catalogue):
    names = sorted(arc.name for arc in cell_arcs(catalogue.cell("XNOR2xp5")))
    assert names == ["A-Y-B", "A-Y-nB", "B-Y-A", "B-Y-nA"]


def test_unate_pair_with_several_states_gets_an_unconditional_group(catalogue):
    cell = catalogue.cell("AOI221xp5")
    groups = groups_of(cell, "A1", "Y")
    conditional = [group for group in groups if group.conditional]
    unconditional = [group for group in groups if not group.conditional]
    assert len(conditional) == 3
    assert len(unconditional) == 1
    assert unconditional[0].sense == NEGATIVE
    assert unconditional[0].when == "" and unconditional[0].sdf_cond == ""
    assert not unconditional[0].single_state
    assert set(unconditional[0].arcs) == {group.arcs[0] for group in conditional}

    # side pins follow the netlist's pin order, B1 B2 C A2
    assert {group.when for group in conditional} == {"!B1 * !B2 * !C * A2", "!B1 * B2 * !C * A2", "B1 * !B2 * !C * A2"}
    assert {group.sdf_cond for group in conditional} == {"~B1 & ~B2 & ~C & A2", "~B1 & B2 & ~C & A2", "B1 & ~B2 & ~C & A2"}


def test_majority_groups(catalogue):
    cell = catalogue.cell("MAJx2")
    groups = timing_groups(cell)
    assert len(groups) == 9
    assert all(group.sense == POSITIVE for group in groups)
    assert sum(not group.conditional for group in groups) == 3
    assert {group.when for group in groups_of(cell, "A", "Y") if group.conditional} == {"!B * C", "B * !C"}


def test_full_adder_sum_is_conditional_only_and_carry_has_an_unconditional_group(catalogue):
    cell = catalogue.cell("FAx1")
    assert cell.inputs == ["A", "B", "CI"]
    assert cell.outputs == ["CON", "SN"]
    for related in cell.inputs:
        carry = groups_of(cell, related, "CON")
        assert len(carry) == 3
        assert sum(not group.conditional for group in carry) == 1
        assert all(group.sense == NEGATIVE for group in carry)

        # only the two states with CON static, which share one sense and still get no worst-of-states group
        total = groups_of(cell, related, "SN")
        assert len(total) == 2
        assert all(group.conditional for group in total)
        assert {group.sense for group in total} == {NEGATIVE}


def test_sum_is_timed_through_the_carry_where_the_carry_switches(catalogue):
    cell = catalogue.cell("FAx1")
    through = {arc.name: timed_through(cell, arc) for arc in cell_arcs(cell) if arc.output == "SN"}
    for related, others in (("A", ("B", "CI")), ("B", ("A", "CI")), ("CI", ("A", "B"))):
        for first in (0, 1):
            for second in (0, 1):
                name = f"{related}-SN-" + "_".join(pin if value else "n" + pin for pin, value in zip(others, (first, second)))
                assert through[name] == ("CON" if first != second else None), name
    assert all(value is None for name, value in through.items() if name.startswith("CON-"))

    written = {arc.name for arc in written_arcs(cell)}
    assert "A-SN-B_nCI" not in written and "A-SN-B_CI" in written and "A-CON-B_nCI" in written
    assert len(written) == len(cell_arcs(cell)) - 6
    assert all(timed_through(catalogue.cell(name), arc) is None for name in ("XNOR2xp5", "MAJx2", "AOI221xp5")
               for arc in cell_arcs(catalogue.cell(name)))


def test_a_pair_with_an_arc_timed_through_gets_no_worst_of_states_group():
    # a made-up cell whose output Y's stage reads Z: Y follows A in every state with one sense, and
    # Z switches with A where B is high, so that the pair keeps one state and no unconditional group
    cell = Cell("MADE", "MADE_nokit", "SIMPLE", ["VSS", "VDD", "A", "B", "Z", "Y"], 1.0,
                functions={"Z": Expression("!(A & B)"), "Y": Expression("A")},
                stages={"Y": Expression("A | (!Z & B)")})
    (kept,) = [arc for arc in written_arcs(cell) if arc.output == "Y" and arc.related == "A"]
    assert kept.state == (("B", 0),)
    groups = [group for group in timing_groups(cell) if group.related == "A" and group.output == "Y"]
    assert [group.conditional for group in groups] == [True]
    assert [job.name for job in cell_jobs(cell) if job.arcs[0].related == "A" and job.arcs[0].output == "Y"] == ["A-Y-nB"]


def test_full_adder_carry_to_sum_groups_take_the_state_after_the_input_edge(catalogue):
    # CON moves to its own value under the state: it falls where two inputs are high and SN rises,
    # the other way round from the kit's groups, which hold the state before the input edge
    cell = catalogue.cell("FAx1")
    groups = groups_of(cell, "CON", "SN")
    conditional = {group.when: group.timing_type for group in groups if group.conditional}
    assert conditional == {
        "A * B * !CI": "combinational_rise",
        "A * !B * CI": "combinational_rise",
        "!A * B * CI": "combinational_rise",
        "A * !B * !CI": "combinational_fall",
        "!A * B * !CI": "combinational_fall",
        "!A * !B * CI": "combinational_fall",
    }
    assert all(group.sense == NEGATIVE for group in groups)
    (unconditional,) = [group for group in groups if not group.conditional]
    assert unconditional.timing_type == "combinational"
    assert len(unconditional.arcs) == 6
    assert {group.sdf_cond for group in groups if group.conditional} >= {"A & B & ~CI", "~A & ~B & CI"}


def test_carry_to_sum_arcs_drive_carry_to_its_own_value(catalogue):
    cell = catalogue.cell("FAx1")
    for arc in cell_arcs(cell):
        if arc.related != "CON":
            continue
        (input_rises,) = arc.input_edges
        state = dict(arc.state)
        assert cell.functions["CON"].evaluate(state) == (1 if input_rises else 0)
        assert cell.functions["SN"].evaluate(state) == (0 if input_rises else 1)
        assert arc.output_edges == (("fall",) if input_rises else ("rise",))
        assert arc.tables == (("cell_fall", "fall_transition") if input_rises else ("cell_rise", "rise_transition"))


def test_jobs_join_the_states_of_unate_pairs_only(catalogue):
    jobs = {job.name: len(job.arcs) for job in cell_jobs(catalogue.cell("FAx1"))}
    assert jobs["A-CON"] == 2 and jobs["CON-SN"] == 6
    assert jobs["A-SN-B_CI"] == 1 and "A-SN-B_nCI" not in jobs and "A-SN" not in jobs
    assert {job.name: len(job.arcs) for job in cell_jobs(catalogue.cell("AOI221xp5"))} == {
        "A1-Y": 3, "A2-Y": 3, "B1-Y": 3, "B2-Y": 3, "C-Y": 9,
    }
    assert [job.name for job in cell_jobs(catalogue.cell("XNOR2xp5"))] == ["A-Y-nB", "A-Y-B", "B-Y-nA", "B-Y-A"]
    assert [job.name for job in cell_jobs(catalogue.cell("INVx1"))] == ["A-Y"]
    assert find_job(catalogue.cell("MAJx2"), "B-Y").arcs[0].related == "B"
    with pytest.raises(UvdropError, match="no job 'A-Y-B_C'"):
        find_job(catalogue.cell("MAJx2"), "A-Y-B_C")


def test_side_states_sense_follows_the_function(catalogue):
    cell = catalogue.cell("XNOR2xp5")
    assert side_states(cell, "A", "Y") == [((("B", 0),), NEGATIVE), ((("B", 1),), POSITIVE)]


def test_arc_inputs_and_output_edge():
    arc = Arc("XNOR2xp5", "A", "Y", (("B", 0),), NEGATIVE)
    assert arc.inputs(1) == {"A": 1, "B": 0}
    assert arc.output_rises(input_rises=False)
    assert not arc.output_rises(input_rises=True)
    assert Arc("XNOR2xp5", "A", "Y", (("B", 1),), POSITIVE).output_rises(input_rises=True)


def test_unknown_arc_raises(catalogue):
    cell = catalogue.cell("XNOR2xp5")
    assert find_arc(cell, "A-Y-nB").state == (("B", 0),)
    with pytest.raises(UvdropError, match="no arc 'A-Y'"):
        find_arc(cell, "A-Y")
