Design review table
===================

The document "Design review of the architecture" records its findings, each with the change made
to the design. DR-1 to DR-14 concern the plan, DR-15 to DR-18 were found by running the built
sample, DR-19 to DR-21 by the second review of the built library, and DR-22 to DR-26 by the
review of the receiver model. A second reading of the plan added four cases, and running the
project's own checks added four more. DR-27 concerns the timing of FAx1's sum, and timing it
through the carry added one more case. The table below
gives, for each finding and case, what failed, the test or run that shows the change in the
code, and where it stands. Tests are named by file and function under tests/, and rows of
signoff/pending by their key. The figures in the Case column are those that the design review
records from its own runs. The project has repeated one only where the Shown by column names
a test or run.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 8 40 40 12

   * - Finding
     - Case
     - Shown by
     - Status
   * - DR-1
     - XNOR2xp5 A to Y at 5 ps: state B is slower below about 1.7 fF and state !B above it.
       Taking the slew of the slowest-delay state puts a step into the table that no
       refinement removes.
     - test_arcs.py::test_xnor_gets_conditional_groups_only,
       test_liberty.py::test_unconditional_tables_stay_continuous_where_the_slowest_state_changes,
       test_liberty.py::test_three_state_unconditional_group_takes_each_largest_value_separately
       and test_characterise.py::test_joint_simulator_takes_each_worst_table_over_the_states_that_have_it;
       the states of a unate pair are refined on one grid with the largest-value tables in the
       centre test, and the whole library is signed off in the report "Whole R library"
     - built
   * - DR-2
     - The timed-path design and the jitter paths use cells that CI does not build, and a
       library of INVx1 and XNOR2xp5 maps no AND or OR.
     - ECSM playback, report_dcalc, the timed paths and the SDF check run on CI's own designs
       of the sample cells (tests/cases/dcalc_sample.v, the sample's pairs in ecsm_pairs.toml
       and tests/cases/parity_tree_gates.v). Yosys's ABC maps the parity tree onto no written
       library, the sample's two cell classes among the reasons, so the mapping check stands
       as the 'tool:' row uvdrop:tool:abc/no-mapping, with the gate-level tree proven against the RTL
       through the sample library's functions
       (test_mapping.py::test_gate_level_parity_tree_is_proven_through_the_functions_of_the_sample_library)
     - built, mapping a tool row
   * - DR-3
     - CON of FAx1 drives the gates of the SN stage, so SN tables hold only for a stated CON
       load.
     - every output of the arc deck carries the table's load (decks/arc.sp); the CON to SN
       groups follow the kit (test_arcs.py::test_full_adder_carry_to_sum_groups_follow_the_kit)
       and `uvdrop check carry` compares them with fresh runs; `uvdrop con-sweep` reports SN
       delay against CON load in the report "Whole R library" (test_conload.py); SN is timed
       through CON where CON switches (second reading, first case), `uvdrop check through`
       judges the arrival through CON at two CON loads, and tests/cases/paths_cells.v loads
       each CON with the next adder's INVx1 in the timed-path check (report "Timed paths of the
       whole R library")
     - built
   * - DR-4
     - The kit declares one load template and overrides index_2 in each cell, so the
       template would put INVx8 on 0.72 to 46.08 fF.
     - test_kit.py::test_index_vectors_come_from_the_cells_own_tables (INVx8 starts at
       5.76 fF, XNOR2xp5 at 0.36 fF)
     - built
   * - DR-5
     - index_3 declared as V/VDD held the completed share of the swing, which mirrors every
       falling waveform for a reader that follows the template.
     - test_measure.py::test_falling_edge_times_run_against_the_normalized_voltage,
       test_liberty.py::test_swapped_falling_waveform_stops_the_writer and
       test_measure.py::test_ecsm_times_against_ngspice_meas
     - built
   * - DR-6
     - INVx8 at ss_560mv_100c, 320 ps and 368.64 fF needs well over 1.4 ns, past a fixed
       window, and an unresolved point had two conflicting outcomes.
     - test_characterise.py::test_short_first_window_is_extended,
       test_characterise.py::test_output_that_never_crosses_names_the_point,
       test_characterise.py::test_ngspice_error_names_the_point,
       test_liberty.py::test_missing_fragment_fails_the_merge and
       test_liberty.py::test_stale_fragment_fails_the_merge
     - built
   * - DR-7
     - Signoff, the dcalc check and the jitter model could each put a different load on the
       FAx1 output that is off the path.
     - the arc deck loads every output with the table's load; the jitter chain has no FAx1, and
       the jitter paths whose reduced stages keep CON's load are not built (rows
       uvdrop:unbuilt:psij/path-1 to path-3)
     - partly built
   * - DR-8
     - One serial job per cell and corner leaves FAx1's arcs on one core.
     - `make -j lib` runs one job per arc, or per unate pair on one grid, and corner, and
       prints one progress line per job; job times are in the report "Whole R library"
     - built
   * - DR-9
     - XNOR2xp5 at nine corners used up CI's time on 2 cores.
     - the measured CI time in the report "Sample characterisation"
     - built
   * - DR-10
     - The jitter benches repeat long transients for every amplitude, corner and fault.
     - every reference transient is cached by its deck with its CPU seconds, the amplitudes run
       as parallel processes, and the trajectory, reference and extraction modules import no
       model code (test_psij_extract.py::test_extraction_imports_no_model_code); in each fault run
       of `signoff run signoff/psij.toml` the bench's log reads "10 of 10 transients from the
       cache"
     - built
   * - DR-11
     - ECSM groups made AOI221xp5 fragments 11 MB at the 25-point cap.
     - index_3 is declared once and values carry four digits
       (test_liberty.py::test_ecsm_values_have_four_significant_digits); the fragment sizes of
       the whole library and their bound at the cap are in the report "Whole R library", where
       the receiver tables take AOI221xp5 to 9.20 MB and FAx1 to 8.14 MB at the cap (row
       uvdrop:unmet:budget/fragment-size)
     - measured, unmet at the cap
   * - DR-12
     - A whole-library budget of 20 minutes on 8 cores was set before any point was timed.
     - the build times against 75 minutes cold and 2 minutes warm in the report "Whole R
       library", 26.4 and 1.62 minutes; 13 of 289 jobs spend less than 90% of their CPU in
       ngspice (row uvdrop:unmet:budget/ngspice-share)
     - measured, ngspice share of some jobs unmet
   * - DR-13
     - The paper's frozen linearisation misses the jitter bound on this kit.
     - the first example in the report "Jitter model of the INVx1 to INVx8 chain", both models
       and ngspice at every amplitude; signoff/psij.toml gates the edge-resolved model and prints
       the frozen model's ratios as stretch rows
     - built
   * - DR-14
     - BSIM-CMG operating-point variables are not the whole device Jacobian.
     - extraction by AC analysis of each transistor; `make psij-zero` compares the model at zero
       frequency with one-bit runs with each rail shifted by 10 mV, within 10%, as a CI step; the
       report "Jitter model of the INVx1 to INVx8 chain" gives both sets of parameters at t_m
     - built
   * - DR-15
     - A table value of a fragment changed to ``abc`` reached the merged library, and make
       exited 0.
     - test_liberty.py::test_edited_fragment_fails_the_merge_with_one_line,
       test_liberty.py::test_non_number_in_a_table_fails_the_merge_with_one_line and
       test_liberty.py::test_non_number_outside_a_table_row_fails_the_merge
     - built
   * - DR-16
     - Two ``make -j2 sample`` in one clone shared run folders, deleted each other's files,
       and .DELETE_ON_ERROR removed the other's results.
     - test_run.py::test_runs_of_one_name_get_their_own_folders,
       test_run.py::test_each_ngspice_process_has_its_own_folder,
       test_make.py::test_second_make_of_a_set_stops_and_the_first_build_is_intact and
       test_make.py::test_clean_run_leaves_the_folders_of_running_jobs
     - built
   * - DR-17
     - The cache key's digest named four modules by hand, so a new module that renders decks
       or parses results would reuse stale entries.
     - the key takes the import closure of the measuring module from the code's imports
       (see DR-21): test_spice.py::test_closure_follows_every_form_of_import and
       test_spice.py::test_module_imported_through_another_changes_characterisation_keys
     - built
   * - DR-18
     - OpenSTA takes a non-unate output's slew from arcs that case analysis disables. INVx1
       behind XNOR2xp5 with B held high, tt_630mv_25c, 20 ps input: report_dcalc gave
       13.96 ps where ngspice gave 11.17 ps. The dcalc check shows the same receiver, with
       2 fF on its output, timed at an input slew of 23.64 ps taken from the disabled arc B to
       Y when !A, where the enabled arc gives 13.16 ps and ngspice saw 12.02 ps, and its delay
       2.83 ps (18.4%) above ngspice (report "Checks of the whole R library", sample section).
     - test_dcalc.py::test_reported_receiver_shows_the_slew_used_and_the_disabled_arc_it_came_from;
       the check reports such receivers beside the judged arcs
     - reported

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 28 12

   * - Case
     - What fails
     - Shown by
     - Status
   * - FAx1 input-to-SN delay with unequal loads
     - SN switches only after CON, so a direct A, B or CI to SN table measured with both
       outputs at one load carries the delay of charging that load on CON. A rising with B
       high and CI low, 20 ps input, 11.52 fF on SN at tt_700mv_25c gave 131.8 ps with
       1.44 fF on CON and 235.0 ps with 11.52 fF (``pytest tests/test_characterise.py -k
       fax1`` at commit 1360794, 2026-12-20). Where CON switches, the direct input-to-SN
       groups were to be left out and SN timed through CON.
     - the direct groups are left out where CON switches and SN is timed through the
       input-to-CON and CON to SN groups
       (test_arcs.py::test_sum_is_timed_through_the_carry_where_the_carry_switches); the carry
       check fails on a direct group where CON switches
       (test_carry.py::test_a_direct_sum_group_where_the_carry_switches_or_a_missing_one_fails);
       `uvdrop check through` at the nine corners: OpenSTA's arrival at SN within -0.5% to
       +8.2% of ngspice at SN 1.44 and 11.52 fF and CON at one and eight INVx1 loads on the
       libraries built with the code of commit 1b6684f, where the direct groups of the libraries
       of commit eee3724 gave up to +93.1% (runs of 2026-12-21, manual, Sum through the carry)
     - built
   * - Unconditional groups over side states refined apart
     - Each side state of a unate pair is refined on its own grid, so the point-by-point
       largest value is never tested between points and two states crossing there miss the
       bound midway. The states of a pair are to be refined together on one shared grid.
     - one job refines all states of a pair, with the largest-value tables in the centre
       test (test_characterise.py::test_joint_simulator_takes_each_worst_table_over_the_states_that_have_it),
       and the writer stops on states refined on different grids
       (test_liberty.py::test_states_on_different_grids_raise)
     - built
   * - ECSM waveforms in unconditional groups
     - A worst-of-states group takes its delay from one state and its slew from another, so
       no simulated waveform satisfies both identities.
     - test_liberty.py::test_timing_lines_write_ecsm_groups_only_in_single_state_groups
     - built
   * - Cache entries after a change of the measurement code
     - A corrected parser would have been bypassed by a warm cache keyed by deck, models,
       netlist and ngspice version alone.
     - test_spice.py::test_measurement_source_edit_simulates_again and the tests of DR-17
     - built

Running the own checks
----------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 28 12

   * - Case
     - What fails
     - Shown by
     - Status
   * - A receiving pin's capacitance in ECSM playback
     - The ECSM waveform was played at the receiving pin's capacitance over the whole swing,
       which is larger than the load that the pin presents up to its driver's trip point.
       INVx1 into INVx1 at the two slow slews of the table missed at every sample corner, at
       worst 1.67 of the bound at ss_560mv_100c, and 22 to 33 of 348 points missed at each
       corner of the whole library.
     - the waveform is played through the receiver model (DR-19, DR-25);
       test_ecsm.py::test_invx1_into_invx1_at_the_last_but_one_slew_meets_the_bound now holds
     - built, with the listed cases of DR-19
   * - report_dcalc of arcs in a netlist
     - report_dcalc lumps the receiving pin into one capacitance and times each arc with a
       ramp, where the real input is the driver's output. At 5% or 2 ps, 23 to 146 of 214
       arcs of the nine-cell netlist missed at each corner.
     - the check's own bound of 10% or 4 ps (DR-20) and its listed cases (DR-22). With the
       matched capacitance, the nine-cell netlist has 3 to 13 misses at each corner of the
       whole library, 60 cases in all (make check-dcalc-lib at commit 2d15a07 on 2026-12-21).
       OpenSTA gives 49 slews of FAx1 and INVx8 into INVx1 10.2% to 29.0% fast, and 18 delays
       of INVx1 and INVx2 into INVx4 and INVx8 21.8% to 32.0% late. They stand as listed
       cases in signoff/pending (report "Checks of the whole R library"). On the sample
       netlist the arcs with one receiver hold at every sample corner, and the arcs into
       three XNOR2xp5 or four INVx1 that switch a load of their own miss at some corners
       (manual, report_dcalc).
     - built, with listed cases
   * - Receivers sharing a net
     - With the mean pin capacitance an INVx1 chain at a fanout of four came 14.0% fast at
       ss_560mv_100c, and with the window an INVx1 tree whose off-path receivers each drive
       four came 11.6% slow at ff_770mv_0c.
     - the matched definition (DR-19); the FO4 chain and tree in make check-sample
     - built, report_dcalc cases listed
   * - Pin capacitance up to the trip point
     - A probe that rewrote the sample's pin capacitances with the charge up to the trip
       point made ECSM playback hold at three corners and report_dcalc miss on slews at all
       four. One capacitance cannot hold both.
     - the five definitions are measured and compared (DR-19)
     - built
   * - CON to SN groups in the state before the input edge
     - Timed through CON with the CON to SN groups in the kit's states, where CON is driven
       away from its value under a state, OpenSTA's arrival at SN came 14.9% to 20.6% below
       ngspice with 11.52 fF on SN at the nine corners (`uvdrop check through` on the
       libraries built with the code of commit 9ae333b, 2026-12-21). After A rises with B high and CI low,
       CON falls with two inputs high, where one pMOS device of SN's stage conducts, while the
       kit's group for that edge holds one input high and two devices.
     - the CON to SN arcs drive CON to its own value under the state after the edge
       (test_arcs.py::test_full_adder_carry_to_sum_groups_take_the_state_after_the_input_edge,
       test_characterise.py::test_carry_driven_to_its_value_switches_the_sum); the arrival
       through CON then holds at every corner (manual, Sum through the carry)
     - built

Second review of the built library
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 40 12

   * - Finding
     - Case
     - Shown by
     - Status
   * - DR-19
     - One pin capacitance cannot hold a driver's delay and slew in context. INVx1 driving
       INVx8 at ss_560mv_100c with a 10 ps input: the full-swing capacitance puts the
       driver's delay 29.7% late and the charge up to the trip point its slew 33.7% fast.
     - The arc runs record the input source's current, and every timing group from an input
       carries receiver_capacitance1 and receiver_capacitance2 on its grid
       (test_measure.py::test_receiver_capacitances_of_a_pin_that_changes_at_its_trip_point,
       test_characterise.py::test_receiver_capacitances_against_meas_and_the_pins_charge,
       test_liberty.py::test_unconditional_receiver_tables_are_the_largest_over_the_states_at_each_point).
       ECSM playback plays through them and gates CI on the sample. The single value is
       matched, the window times the factor under which INVx1's tables give a direct run of
       its FO4 chain at the corner. The window is the charge between the input's slew trip
       points over that swing, at the corner's FO4 slew and the lightest load. Matched is the
       only one of five definitions under which every timed path holds, from
       `make -k -j3 capacitance-study` at commit 2d15a07 on 2026-12-21:

       ========== ============= ============= ============= =========== ====================
       Definition tt_700mv_25c  ss_560mv_100c ff_770mv_0c   Worst share Worst path error
       ========== ============= ============= ============= =========== ====================
       swing      6, 1.42       8, 1.53       2, 1.07       1.53        +10.7% (fo4_tree)
       trip       39, 2.93      35, 2.31      29, 2.28      2.93        -30.5% (fo4_chain)
       mean       18, 1.72      19, 1.92      7, 1.34       1.92        -13.8% (fo4_chain)
       window     7, 1.48       6, 1.68       2, 1.05       1.68        +11.6% (fo4_tree)
       matched    8, 1.53       6, 1.55       3, 1.23       1.55        +7.2% (paths_cells)
       ========== ============= ============= ============= =========== ====================

       Each entry gives the report_dcalc misses of the nine-cell netlist (220 judged arcs, 112
       at ss_560mv_100c) and the worst share. The last column is the timed path of
       paths_cells.v, the FO4 chain or the FO4 tree farthest from OpenSTA's arrival over the
       three corners. Under the matched value the sample's arcs into three XNOR2xp5 or four
       INVx1 that switch a load of their own miss at some sample corners (manual,
       report_dcalc), because those receivers draw more charge inside the driver's slew window
       and less up to its trip point than any single value stands for.
       ECSM playback through the receiver model still misses where a receiver's slew comes
       out fast. Into INVx1 it misses with every driver played into it. At ss_560mv_100c
       these are INVx1 A-Y with its input falling at 240 ps and 280 ps (up to 1.45 of the
       bound), XNOR2xp5 A-Y-B at each of its slews but 10 ps rising (up to 1.11) and XNOR2xp5
       B-Y-nA at all six (up to 1.48). At ss_595mv_100c they are INVx1 A-Y falling at 240 ps
       and 280 ps (up to 1.15), XNOR2xp5 A-Y-B falling at 10 ps, 160 ps and 240 ps (up to
       1.04) and B-Y-nA rising at 10 ps and 240 ps and falling at 10 ps (up to 1.14), all
       from make check-ecsm-lib at commit b406b11. INVx2, INVx4, INVx8 and AOI221xp5 miss
       into themselves at ss_560mv_100c by up to 1.12 (make check-lib at commit e72069f).
     - built; the four cells are left out at ss_560mv_100c by omit entries, and the pairs
       into INVx1 stand as listed cases at ss_560mv_100c and ss_595mv_100c, keyed by
       INVx1/A-Y, XNOR2xp5/A-Y-B and XNOR2xp5/B-Y-nA as drivers of INVx1/A-Y
   * - DR-20
     - OpenSTA ignores receiver models and lets a capacitance range replace the pin
       capacitance.
     - No range is written, and report_dcalc's load on a driver is the written single value
       (test_dcalc.py::test_report_dcalc_loads_a_driver_with_the_single_pin_capacitance_and_not_the_receiver_tables);
       report_dcalc's arcs take the bound of 10% or 4 ps
       (test_dcalc.py::test_judge_takes_ten_percent_or_four_ps_whichever_is_larger)
     - built
   * - DR-21
     - A change to any module emptied the whole cache.
     - test_spice.py::test_check_edit_keeps_characterisation_keys and
       test_spice.py::test_module_imported_through_another_changes_characterisation_keys
     - built

Review of the receiver model
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 40 12

   * - Finding
     - Case
     - Shown by
     - Status
   * - DR-22
     - Sorting report_dcalc misses into 'tool:' rows would have put the gate on the list.
     - A judged arc beyond the bound fails the check unless its case is listed by name with
       its measured error (test_dcalc.py::test_a_missed_case_that_is_not_listed_fails,
       test_dcalc.py::test_a_listed_case_that_misses_stays_in_and_does_not_fail), and
       `uvdrop pending` refuses a row that stands for a whole check
       (test_pending.py::test_rows_that_excuse_an_accuracy_check_are_found)
     - built
   * - DR-23
     - A writer that divides the full-swing charge by 0.8 VDD writes every pin capacitance
       25% high, inside signoff's factor of 1.35.
     - test_liberty.py::test_written_capacitances_follow_their_definition_from_the_charges and
       test_liberty.py::test_planted_full_swing_divisor_fails_the_comparison, which applies
       tests/faults/pins_swing_over_0p8_vdd.patch to a copy
     - built
   * - DR-24
     - A confirmed playback miss would have left out the driver.
     - the check names the receiving cell's omit entry
       (test_ecsm.py::test_a_playback_miss_names_the_receiving_cell_in_its_omit_entry); where
       the receiving cell is INVx1 itself, the driver of every report_dcalc netlist, the pair
       stays in as a listed case (test_ecsm.py::test_a_listed_case_misses_without_failing)
     - built
   * - DR-25
     - A pin-level receiver table indexed by slew alone cannot follow the receiving cell's
       load or side state.
     - the receiver tables are written in each timing group under its `when`, and playback
       reads them from the receiving arc's group at the receiving cell's load
       (test_ecsm.py::test_receiver_model_comes_from_the_conditional_group_of_the_receiving_arc,
       test_ecsm.py::test_receiver_model_is_looked_up_for_the_drivers_output_edge_in_two_passes)
     - built
   * - DR-26
     - The cache key still covered every deck template.
     - test_spice.py::test_check_edit_keeps_characterisation_keys (an edit to
       decks/dcalc.sp among them) and test_spice.py::test_template_edit_misses_only_its_decks
     - built
   * - DR-27
     - OpenSTA reads related_output_pin but times it at no load, so the sum cannot follow
       CON's load through a third index.
     - no related_output_pin is written; SN is timed through the CON to SN groups where CON
       switches, as in the second reading's first case, and the warning 1212 stays the 'tool:'
       row droop_r:liberty:*/opensta
     - built, warning a tool row
