# Review table

The design review of the plan recorded fourteen findings, DR-1 to DR-14, each with the change made to the plan. The table names, for each finding, the test or run that shows the change in the code, or says that the part is not built yet. Tests are named by file and function under tests/.

| Finding | Subject | Status | Shown by |
| --- | --- | --- | --- |
| DR-1 | slew of the unconditional group where the slowest state changes | built | test_arcs.py::test_xnor_gets_conditional_groups_only; test_liberty.py::test_unconditional_tables_stay_continuous_where_the_slowest_state_changes and test_combine_states_takes_delay_and_slew_maxima_separately |
| DR-2 | CI's own small designs for mapping, paths, report_dcalc and ECSM playback | not built yet | rows uvdrop:unbuilt:check/map, check/paths, check/dcalc and check/ecsm-playback in signoff/pending |
| DR-3 | FAx1 outputs interact | not built yet | FAx1 is not characterised; rows uvdrop:unbuilt:fax1/con-sn and fax1/con-load-sweep. The arc deck already loads every output with the table's load |
| DR-4 | index vectors from each cell's own tables | built | test_kit.py::test_index_vectors_come_from_the_cells_own_tables (INVx8 starts at 5.76 fF, XNOR2xp5 at 0.36 fF) |
| DR-5 | ECSM falling waveforms against V/VDD | built | test_measure.py::test_falling_edge_times_run_against_the_normalized_voltage; test_liberty.py::test_swapped_falling_waveform_stops_the_writer; test_simulation.py::test_ecsm_times_against_ngspice_meas |
| DR-6 | an unresolved measurement | built | test_simulation.py::test_short_first_window_is_extended, test_output_that_never_crosses_names_the_point and test_ngspice_error_names_the_point; test_liberty.py::test_missing_fragment_fails_the_merge and test_stale_fragment_fails_the_merge |
| DR-7 | the other output's load during characterisation | partly built | every output of the arc deck carries the table's load (decks/arc.sp); the reduced stage of the jitter model is not built |
| DR-8 | one job per arc and corner | built | `make -j sample` prints one progress line per arc job (reports/sample.md) |
| DR-9 | CI budget of the sample | built | the measured CI time in reports/sample.md |
| DR-10 | jitter benches repeating long transients | not built yet | row uvdrop:unbuilt:psij/model |
| DR-11 | size of Liberty fragments with ECSM groups | partly built | index_3 is declared once and values carry four digits (test_liberty.py::test_ecsm_values_have_four_significant_digits); fragment sizes of the sample are in reports/sample.md; the size at the 25-point cap is measured with the whole library (row uvdrop:unbuilt:budget/whole-library) |
| DR-12 | whole-library budget | not measured yet | row uvdrop:unbuilt:budget/whole-library |
| DR-13 | the frozen linearisation misses the bound | not built yet | row uvdrop:unbuilt:psij/model |
| DR-14 | operating-point variables are not the whole Jacobian | not built yet | row uvdrop:unbuilt:psij/model |

The cases of the second review of the plan and where each stands are recorded in the document "Second review of the plan".
