Design review table
===================

The document "Design review of the architecture" records eighteen findings, DR-1 to DR-18,
each with the change made to the design. DR-1 to DR-14 concern the plan, and DR-15 to DR-18 were
found by running the built sample. A second reading of the plan added four cases, and running
the project's own checks added three more. The table below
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
     - rows uvdrop:unbuilt:check/map, check/paths, check/dcalc and check/ecsm-playback
     - not built yet
   * - DR-3
     - CON of FAx1 drives the gates of the SN stage, so SN tables hold only for a stated CON
       load.
     - every output of the arc deck carries the table's load (decks/arc.sp); the CON to SN
       groups follow the kit (test_arcs.py::test_full_adder_carry_to_sum_groups_follow_the_kit)
       and `uvdrop check carry` compares them with fresh runs; `uvdrop con-sweep` reports SN
       delay against CON load in the report "Whole R library" (test_conload.py); the
       timed-path design with a loaded CON is not built (row uvdrop:unbuilt:check/paths)
     - partly built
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
     - the arc deck loads every output with the table's load; the reduced stage of the
       jitter model is not built (row uvdrop:unbuilt:psij/model)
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
     - row uvdrop:unbuilt:psij/model
     - not built yet
   * - DR-11
     - ECSM groups made AOI221xp5 fragments 11 MB at the 25-point cap.
     - index_3 is declared once and values carry four digits
       (test_liberty.py::test_ecsm_values_have_four_significant_digits); the fragment sizes of
       the whole library and their bound at the cap are in the report "Whole R library"
     - built
   * - DR-12
     - A whole-library budget of 20 minutes on 8 cores was set before any point was timed.
     - the build times against 75 minutes cold and 2 minutes warm in the report "Whole R
       library"; the warm build misses (row uvdrop:unmet:budget/warm-build)
     - measured, warm build unmet
   * - DR-13
     - The paper's frozen linearisation misses the jitter bound on this kit.
     - row uvdrop:unbuilt:psij/model
     - not built yet
   * - DR-14
     - BSIM-CMG operating-point variables are not the whole device Jacobian.
     - row uvdrop:unbuilt:psij/model
     - not built yet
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
     - test_spice.py::test_added_module_changes_every_key,
       test_spice.py::test_cache_key_follows_measurement_source (every module) and
       test_spice.py::test_changed_deck_template_changes_the_key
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
     - the direct groups stay as the kit writes them, beside the kit's CON to SN groups
       (test_arcs.py::test_full_adder_carry_to_sum_groups_follow_the_kit), and the sum
       delays against the CON load are in the report "Whole R library", where a light CON
       under 5.76 fF on SN moves them by 38% to 51%
       (test_conload.py::test_sum_delay_follows_the_con_load_only_where_con_switches)
     - reported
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
     - test_spice.py::test_changed_measurement_source_simulates_again and the tests of
       DR-17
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
     - The ECSM waveform is played at the receiving pin's capacitance, the charge over the
       whole swing, which is larger than the load that the pin presents up to its driver's
       trip point. INVx1's pin A takes 0.60 fF over the whole swing at tt_630mv_25c (the
       sample library) and 0.44 fF up to the trip point (the probe of the last case below),
       so INVx1 into INVx1 at the two slow slews of the table
       misses at every sample corner, at worst 1.67 of the bound at ss_560mv_100c (playback
       delay 6.54 ps or 8.4% late). On the whole library 22 to 33 of 348 points miss at each
       corner, 246 in all: the four inverters and AOI221xp5 into themselves at the slow slews
       and FAx1 into itself at the fast one, each with the driver's table delay at the
       receiving pin's capacitance 2.0 to 7.8 ps above its delay into the real pin. Leaving INVx1
       A-Y out would take away the driver of every other check's netlist, so the gate is not
       in CI.
     - test_ecsm.py::test_invx1_into_invx1_at_the_last_but_one_slew_meets_the_bound (strict
       xfail) and the report "Checks of the whole R library"
     - open, row uvdrop:unbuilt:check/ecsm-playback
   * - report_dcalc of arcs in a netlist
     - report_dcalc lumps the receiving pin into its full-swing capacitance and times each
       arc with a ramp, where the real input is the driver's output. On the sample, five arcs
       miss at ss_560mv_100c, at worst the fall slew of XNOR2xp5 A-Y-B, 27.26 ps against
       24.67 ps (1.29 of the bound). The tables agree within 0.05 ps with the project's arc
       deck at the slew that ngspice saw, so the difference lies in the two approximations.
       On the nine-cell netlist 23 to 146 of 214 arcs miss at each corner, most at the ss
       corners. The worst are FAx1's slews to CON, up to 17% short (34.68 ps against 41.87 ps
       at tt_630mv_25c), and the delay of an INVx1 that drives INVx8, up to 26% long
       (45.03 ps against 35.63 ps at ss_560mv_100c).
     - the report "Checks of the whole R library"
     - open, row uvdrop:unbuilt:check/dcalc
   * - Pin capacitance up to the trip point
     - A probe rewrote the pin capacitances of the four sample libraries with the charge up to
       the input's trip point over half the swing (INVx1 0.40 to 0.52 fF, XNOR2xp5 0.65 to
       0.96 fF) and ran both checks on them with the code of commit 1399bd2 on 2026-12-20.
       ECSM playback then passed at tt_700mv_25c, tt_630mv_25c and ff_770mv_0c and missed
       twice at ss_560mv_100c (INVx1 into INVx1 at 280 ps, slew 3.1 ps short), and
       report_dcalc missed 2, 2, 12 and 1 arcs at the four corners, on slews that came out
       short. One capacitance cannot hold both the delay and the slew of a driver within the
       bound, and the probe row of ECSM playback, which the check reproduces, was taken at
       the full-swing capacitance. The probe's script is not kept.
     - not committed
     - open, a decision on the receiver model

