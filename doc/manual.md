# uvdrop reference manual

## Design

uvdrop characterises ASAP7 standard cells with ngspice at supply-droop corners and writes Liberty that OpenSTA and Yosys read. A library holds NLDM delay and slew tables, an ECSM voltage waveform at every point of each slew table, input pin capacitance and leakage. Every number comes from the project's own ngspice runs on the kit's extracted cell netlists. No table value is read from a shipped library, and a simulation that fails stops its job rather than leaving a gap or a default.

The work is split into steps, each a Python module with a command `uvdrop STEP`. make strings them together and runs one characterisation job for each arc and corner.

| Step | Reads | Writes |
| --- | --- | --- |
| `kit` | models, OSDI module and cell netlists under `$PDK_ROOT/asap7`; Liberty headers, index vectors and LEF under `$FLOW_HOME/platforms/asap7` | converted netlists build/kit/R/cells/CELL.sp and one corner description build/kit/R/CORNER.json |
| `characterise` | the corner description, one arc, decks/arc.sp and decks/arc_point.sp | build/arcs/R/CORNER/CELL/ARC.json |
| `pins` | the corner description, one cell, decks/pins*.sp | build/arcs/R/CORNER/CELL/pins.json |
| `liberty` | the arc and pin results of one cell and corner | the fragment build/cells/R/CORNER/CELL.lib and its digests CELL.inputs |
| `merge` | the fragments of one corner | one library per corner |
| `jobs` | cells.toml | the make rules of a set of cells and corners, build/make/SET.mk |
| `arcs` | cells.toml | a listing of each cell's arcs and timing groups |
| `progress` | the arc result just written | one line of progress for make's log |
| `clean-run` | build/run/ | deletes the run folders that no running job holds |
| `pending` | signoff/pending | the list, or a failure on a row that stands for a whole accuracy check or a line that is not a row |
| `summary` | the arc results of a run and of an earlier one, signoff's report.json, a .ci/run log and the step study's section | a short report such as reports/sample.md |
| `step-study` | whole arcs under candidate step policies, and a run of each at a 0.1 ps step | results under build/study/ and the study's report section |
| `report` | signoff's report.json and reference tables of one run, and the arc results of its job list | error histograms by arc class under build/reports/ and a report such as reports/droop_r.md |
| `con-sweep` | the corner description, INVx1's pin result, decks/arc.sp and decks/arc_point.sp | build/reports/con_sweep/CORNER.json and the section build/reports/con_sweep.md |
| `check carry` | the merged library and corner description of each corner, decks/carry_check.sp | FAx1's CON to SN tables against fresh ngspice runs, build/checks/carry/CORNER.json |
| `psij chain` | the corner description, the four inverters' netlists, decks/psij_*.sp | the first example of the jitter model against ngspice, build/psij/CORNER/chain.json, and the bench's figures |
| `psij zero` | the same | the jitter model at zero frequency against ngspice runs with each rail shifted, build/psij/CORNER/zero.json |
| `psij study` | the same | the step study of the reference transients, build/psij/step_study_CORNER.json |
| `psij report` | the results of `psij chain`, `psij zero`, the 1,000-bit run and the step study | reports/psij.md and the plot of PSIJ against amplitude |

Every command stops with a one-line message and exit status 1 on bad input, and writes nothing in that case. Every file is written to a temporary name and renamed, so an interrupted run leaves no half-written result and earlier results stay in place.

The package installs with pip like any other. The deck templates live in decks/ at the top of the repository and are installed as the package data of `uvdrop.decks`, so an installed copy renders its decks from its own templates. `make venv` installs the repository in editable form into build/venv.

## Kit and corners

The kit is the ASAP7 installation on the machine. Devices are BSIM-CMG, loaded from models/osdi/bsimcmg.osdi with the model cards models/ngspice/7nm_TT.pm, 7nm_SS.pm and 7nm_FF.pm. The cell netlists are netlist/asap7sc7p5t_28_R.sp with their PM_ parasitic subcircuits, which are also the netlists that signoff simulates.

`uvdrop kit` copies each catalogue cell's subcircuit and its parasitic subcircuits, renames the transistors from M to N (an OSDI instance in ngspice must start with N) and drops W, which BSIM-CMG does not take. It compares the pins and area in cells.toml with the kit's subcircuit line and LEF and stops on a difference.

Trip points, units and the process value are read with liberty-parser from the header of the kit's INVBUF library of the process corner. Each cell's slew and load vectors are read from the index_1 and index_2 of its own timing tables in the kit library that holds it, because the kit declares one load template and overrides index_2 in every cell. Only header attributes and index vectors are read. Where the platform holds two libraries of one family and process (SIMPLE at FF, dated 211120 and 250407), the first by name is read.

| Corner | Process | VDD (V) | Temperature (C) | Operating conditions | Kit ships tables |
| --- | --- | --- | --- | --- | --- |
| tt_700mv_25c | TT | 0.700 | 25 | PVT_0P7V_25C | yes |
| tt_665mv_25c | TT | 0.665 | 25 | PVT_0P665V_25C | no |
| tt_630mv_25c | TT | 0.630 | 25 | PVT_0P63V_25C | no |
| ss_630mv_100c | SS | 0.630 | 100 | PVT_0P63V_100C | yes |
| ss_595mv_100c | SS | 0.595 | 100 | PVT_0P595V_100C | no |
| ss_560mv_100c | SS | 0.560 | 100 | PVT_0P56V_100C | no |
| ff_770mv_0c | FF | 0.770 | 0 | PVT_0P77V_0C | yes |
| ff_735mv_0c | FF | 0.735 | 0 | PVT_0P735V_0C | no |
| ff_700mv_0c | FF | 0.700 | 0 | PVT_0P7V_0C | no |

## Cell catalogue

cells.toml names each cell with its kit Liberty family, its pins in the order of the kit's subcircuit line, its area from the LEF and the function of each output. Functions are written with `!`, `&`, `|` and `^` (Liberty's `*`, `+` and postfix `'` are read too). Precedence is Liberty's: negation, then `^`, then `&`, then `|`.

The `omit` table leaves a cell, a corner or an arc out of the written libraries. Its key is `CELL/CORNER` or `CELL/CORNER/ARC`, with `*` for every cell or every corner, and each entry carries the measured `error` that makes the part miss and the `run` that measured it. The build never writes this table or signoff/pending. A matching row in signoff/pending goes with every entry.

## Arcs

Arcs are derived from the function. For an input X and an output Y, a side state is an assignment of the other inputs under which Y depends on X, and its sense is that of Y in X under that state. Each side state is one simulated arc, named `X-Y-STATE` with a leading `n` on each input held low (XNOR2xp5 has `A-Y-B` and `A-Y-nB`).

| Pair | Timing groups written |
| --- | --- |
| no other input (INVx1) | one group with no `when` |
| states that share one sense | one conditional group per state, and one unconditional group of that sense |
| states that differ in sense (XNOR2xp5) | one conditional group per state only |

A conditional group carries `when` in Liberty syntax (`A1 * !B2`) and `sdf_cond` in Verilog syntax (`A1 & ~B2`). An unconditional group holds, point by point, the largest delay over the states and, separately, the largest slew, so both tables stay continuous where the slowest state changes. It carries no ECSM groups, because no single simulated waveform has both its delay and its slew. The states of such a pair are characterised in one job on one shared grid (see Grid refinement), and the writer stops when they were refined on different grids.

### Arcs from another output

FAx1's sum stage reads CON, so the cell has arcs from CON to SN as the kit does. cells.toml gives the function of SN's stage in terms of the inputs and CON, `!((A & B & CI) | ((A | B | CI) & CON))`, and the catalogue stops when that stage, with CON at its own value, differs from SN's function in any input state. For every input state in which SN's stage follows CON, the arc drives CON from the other value to its own value in that state, with A, B and CI held, so each state has one edge. That is the edge that CON takes after an input edge that switches it, with the inputs already at the state. Driving CON with an ideal ramp sets the table's input slew.

| Input state (`when`) | CON | SN | Group |
| --- | --- | --- | --- |
| `A * !B * !CI`, `!A * B * !CI`, `!A * !B * CI` | rises | falls | combinational_fall, cell_fall and fall_transition |
| `A * B * !CI`, `A * !B * CI`, `!A * B * CI` | falls | rises | combinational_rise, cell_rise and rise_transition |

The kit writes the same six groups with the state before the input edge, so its `A * B * !CI` group is a combinational_fall. Its tables hold CON's fall with one input high, where two pMOS devices of SN's stage in parallel conduct, while after A rises with B high and CI low only one does. `uvdrop check through` measured the difference: with the groups in the kit's states, OpenSTA's arrival at SN through CON was 14.9% to 20.6% below ngspice with 11.52 fF on SN at the nine corners, on the libraries that `make lib` built with the code of commit 9ae333b on 2026-12-21 (see Sum through the carry).

All six are negative_unate and share one job and one grid, and an unconditional combinational group takes each edge's largest delay and slew over the three states that have that edge.

Where CON switches with an input, which it does where the other two inputs differ, SN follows the input only after CON. A direct table from that input to SN, measured with both outputs at one load, would carry the time to charge SN's load on CON. So an arc from A, B or CI to SN under such a state is timed through CON: it has no job and no group of its own, and OpenSTA times SN through the input-to-CON group at CON's real load and then the CON to SN group. `uvdrop arcs` marks these six arcs `timed through CON`. The direct groups stay where CON is static (`!B * !CI` and `B * CI` for A, and likewise for B and CI), two negative_unate conditional groups for each input and no unconditional group, because a worst-of-states group would also stand for the states timed through CON. The rule follows from SN's stage in cells.toml and applies to any output whose stage reads another output. Signoff does not simulate these groups, so `uvdrop check carry` compares them with fresh ngspice runs (see Checks). OpenSTA 3.1 reads these groups and builds the CON to SN arcs, but it warns `timing group from output port` (1212) on every timing group whose related pin is an output, on the kit's own FAx1 as well. The warning is listed in signoff/pending.

## Characterisation

### Stimulus and measurement

The switching input is a straight ramp from rail to rail that starts at 10 ps. Its time between the slew trip points of the kit header equals the slew index, so with the kit's 10% and 90% the full ramp lasts the index divided by 0.8. The side inputs are tied to the rails of their state, every output is loaded by an ideal capacitor equal to the load index, and `.nodeset` places each output at its logic value before the edge. Each arc runs as two ngspice processes per refinement pass, one for each input edge, and each process runs its points one after another in the control block with `alter` on the ramp and the load capacitors. The points are written out literally, one block per point.

A point's waveform is written with `wrdata` and measured in Python at the trip points of the kit header, the same ones that the library declares.

| Header attribute | Use | ASAP7 value |
| --- | --- | --- |
| input_threshold_pct_rise, input_threshold_pct_fall | the input's crossing that starts the delay | 50 |
| output_threshold_pct_rise, output_threshold_pct_fall | the output's crossing that ends the delay | 50 |
| slew_lower_threshold_pct_rise, slew_upper_threshold_pct_rise | the slew of a rising edge, and the ramp of a rising input | 10, 90 |
| slew_lower_threshold_pct_fall, slew_upper_threshold_pct_fall | the same for a falling edge | 10, 90 |

The ECSM times are the crossings of 0.05, 0.1, 0.2 ... 0.9 and 0.95 of VDD, measured from the input's trip point. `uvdrop kit` stops with one line when a trip point is not one of these normalized voltages, because the waveform must hold the delay and slew times, and when slew_derate_from_library is not 1, because slews are written as measured.

A point resolves when the output starts within 10% of VDD of the rail opposite its final value and every level is crossed an odd number of times. Each level takes its last crossing, which lies on the edge. A fast input can kick the output away from its rail and back before it switches. With a 5 ps input and 0.72 fF at tt_700mv_25c, FAx1's SN rises past 10% of VDD and falls back before CI to SN switches it (test_characterise.py::test_sum_kicked_past_the_lower_trip_point_is_measured_from_its_edge), and XNOR2xp5's output is kicked across 5% of VDD. Such a kick is allowed below the output's delay trip point, as long as it is over before the edge passes its first slew trip point. The delay trip point and every level from there to the last slew trip point must be crossed exactly once, so a kick past the delay point or a ripple within the edge leaves the point unresolved.

### Window, step and options

Each point runs to 1.2 d + 2 s + 20 ps past the input's trip point, and at least 20 ps past the end of the ramp, where d and s are the point's expected delay and slew. Its largest step h keeps the error that the step makes in a crossing time within 0.2 ps or 0.2% of the smaller of d and s, whichever is larger. h is the square root of that allowance times s / 4, kept between 0.05 ps and 50 ps, and a point runs at 0.8 of it. The divisor 4 is the smallest that held in the step study, which also ran 8 and 2.

The expected delay and slew come from points already run. A first pass over a grid runs in three batches for each input edge: the four corners of the grid, the rest of its border, then its interior. A corner has no estimate, so it is probed over 500 ps past the ramp with about 200 steps, and the probe only sizes the corner's own run. Every other point is estimated by interpolation between the nearest simulated points of its row or its column, or in the smallest simulated rectangle around it, whichever spans the least. A later pass runs as one batch.

After a point is measured, its step is checked against the step that its own measured delay and slew give. A point that ran coarser runs again at that step, so the accuracy rests on the measurement and only the cost rests on the estimate. A point that does not resolve runs again with its window doubled past the input's trip point, and a probe doubles its step with it. A point fails the job, with the cell, arc, corner, slew, load and input edge in the message, when it has not resolved after three doublings or still ran too coarse after three reruns.

The policy was chosen by the step study in the report "Sample characterisation". Of fifteen policies run over whole arcs of INVx1, XNOR2xp5 and FAx1 at ss_560mv_100c and ff_770mv_0c, it is the fastest that kept every table entry within 0.2 ps or 0.2% of a run at a 0.1 ps largest step. `uvdrop step-study` repeats the study, and a test keeps the comparison on one whole arc, INVx1 A-Y at ss_560mv_100c.

The simulator options are those of signoff's own arc decks, read from its decks after a run: `noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15` and `abstol` proportional to the supply (1.667 nA per volt). `itl1=500` is added, which allows an operating point 500 Newton iterations instead of 100 and changes no converged value. Without it FAx1 with A, B and CI high reached no operating point at ff_700mv_0c, and gmin and source stepping failed after it. The pins runs are grouped by the input state they start from, one ngspice process a state, and each state is run by the first of three routes under which every run measures: the sparse solver with the outputs set by `.nodeset` to the state's values, the sparse solver alone, then KLU with the nodesets. The routes change how ngspice converges and not what it converges to. Each was needed by one case: with KLU, FAx1 with every input high had no operating point at ff_700mv_0c; without the nodesets its charge runs had none at ff_735mv_0c; with them AOI221xp5 with every input high had none at ff_770mv_0c. The pin result records the route of each state. Every process runs with `set num_threads=1`.

### Grid refinement

A table starts from the kit's seven slews (5 to 320 ps) and the cell's own seven loads, with one load more below them where the cell's first load lies above 0.36 fF, the lowest first load of the kit's tables over the catalogue's cells. That load keeps the receiving pins of the library's own cells inside the tables that drive them. INVx1's kit tables start at 0.72 fF, while INVx1's input takes about 0.4 fF up to its trip point, and INVx1's ECSM waveforms extrapolated below 0.72 fF at ss_560mv_100c and 280 ps came out up to 3.8 ps late against ArcSimulator runs at 0.413 fF and 0.516 fF. Those runs were made on 2026-12-20 with the code of commit 32a88b7, by a script that is not kept. The tables of an arc share one grid. A job is one arc, or all side states of a pair that share one sense (AOI221xp5, MAJx2, FAx1 to CON and CON to SN), which are refined together: each centre is tested on every table of every state and on the largest delay and largest slew over the states, which are the unconditional group's tables. In each pass the centre of every grid cell is simulated and compared with bilinear interpolation of the four tables. Where a centre misses by more than 2.5% or 1 ps, whichever is larger, the midpoints of the cell's four edges are simulated, and the centre is inserted into the axis whose line through it interpolates the centre better. The pass repeats until every centre holds, with at most 25 points on an axis. An arc that reaches the cap fails its job with its largest residual. The residuals of the last pass are kept in the arc result.

### Cache

Each point's result is cached under build/cache/ by the SHA-256 of the rendered deck with that point, the digests of the model card, OSDI module and converted netlist, the ngspice version, and one digest of the code that measures the deck. That code is the module that parses the deck's results, which is uvdrop.characterise for arc decks, uvdrop.pins for pin decks and each check's own module for its decks, together with every module of the package that it imports directly or through others, as its import statements name them. Each file enters the digest with its path in the package. No template enters the key apart from the rendered deck, which already holds its template's text. An edit to a check's module or template therefore keeps every characterisation result, an edit to one template misses only the decks made from it, and an edit to a module that the characteriser imports misses every result measured with it. A run whose measuring module imports a module that is not in the package fails. An entry is written atomically. An entry that does not parse, or that holds anything but a finite number where a delay, slew, ECSM time, charge or leakage belongs, is deleted, simulated again and logged.

### Receiver capacitances

Each arc run also records the current of the ramp source that drives the related input, so the receiver model of the input costs no simulation of its own. For each point and input edge, the charge that the source delivers is integrated over two windows of the ramp, each bounded by the header's trip points of the input edge:

| Table | Window of a rising input | Window of a falling input | Divided by |
| --- | --- | --- | --- |
| receiver_capacitance1_EDGE | 10% to 50% of VDD | 90% to 50% of VDD | 0.4 VDD |
| receiver_capacitance2_EDGE | 50% to 90% of VDD | 50% to 10% of VDD | 0.4 VDD |

EDGE is the edge of the input, not of the output. The windows start and end at the ramp's crossing times, between simulated time points, and the current is interpolated there. A point whose charge in a window is not positive does not resolve. The values are kept in fF beside the delay, slew and ECSM times of the point, and every table of an arc shares its grid. Grid refinement tests the delay and slew tables only. A test takes one point of XNOR2xp5 A-Y-B at tt_700mv_25c (20 ps, 0.36 fF) and compares both capacitances of both edges with the charge that `.meas ... integ` gives in a reference deck of the same circuit, and the charge up to the trip point with the pins step's, each within 0.5%.

### Pin capacitance and leakage

The pins step drives each input with a 20 ps ramp, with the outputs loaded by the cell's first load index, for a rising and a falling input in every state of the other inputs. It measures the charge drawn from the ramp source over the whole swing and up to the input's trip point, and gives three single capacitances for each run:

| Definition | Capacitance |
| --- | --- |
| swing | the charge over the whole swing divided by VDD, which is signoff's definition |
| trip | the charge up to the input's trip point divided by the swing up to it, 0.5 VDD with the kit's trip point |
| mean | the mean of the two |

For each definition apart, rise and fall are the largest over states and capacitance is the larger of the two. The pin result keeps the charges of every run with VDD, so each definition can be computed again from them.

The liberty step adds two definitions from the arc runs, and the library writes the second:

| Definition | Capacitance |
| --- | --- |
| window | the charge drawn between the input's two slew trip points divided by the swing between them, which is the mean of receiver_capacitance1 and receiver_capacitance2 (see Receiver capacitances), read at the first load of the arc's grid and at the corner's FO4 slew |
| matched | the window times the corner's chain factor |

The first load of every grid is 0.36 fF (see Grid refinement), the lightest that the library describes, where the receiving cell's own output switches soonest and the most of its Miller charge falls inside its driver's edge. The FO4 slew is the slew at which a chain of INVx1 settles when each stage drives four times INVx1's charge over the swing: starting at the first slew of INVx1's tables, the larger of its rise_transition and fall_transition at that load is taken as the next slew until it moves by less than 1e-6 ps. The slew is read between the grid's slews, linearly, and rise and fall are each the largest over the pin's arcs, which are its side states.

A receiving pin draws less charge up to its driver's trip point than the window stands for, and more after it, so OpenSTA times the driver late and its slew fast, and the next stage early (DR-19 in the design review table). How much of that cancels along a path depends on the corner, and on how heavily the receivers are loaded themselves. The chain factor takes the corner's part from a direct run. The chain step, `uvdrop chain --flavour R --corner CORNER`, runs seven INVx1 stages in ngspice from a straight 20 ps ramp. Each stage drives four INVx1, the next stage and three others, and each of the others drives two INVx1 whose outputs are left open. That load lies between receivers that switch no load and receivers that switch a fanout of four. The step measures each stage's delay at the library's trip points for a rising and a falling input and writes build/arcs/R/CORNER/INVx1/chain.json. The liberty step then seeks the factor on INVx1's rising and falling window capacitance under which INVx1's own tables give the same delay from the third stage's input to the sixth stage's output, summed over both input edges. In the tables' chain each stage is loaded by four times the capacitance of its output's edge and takes the slew that the stage before it gives, as OpenSTA's delay calculation does. The factor is found by bisection to within 1e-9, from 0.5 to 2 and within the loads of INVx1's grid, and a chain delay that no factor there gives stops the step with one line. Every input pin's window capacitances are multiplied by the factor of their corner.

| Corner | FO4 slew (ps) | Chain factor | INVx1 A, window (fF) | INVx1 A, matched (fF) |
| --- | --- | --- | --- | --- |
| tt_700mv_25c | 26.3 | 0.963 | 0.608 | 0.586 |
| tt_630mv_25c | 29.6 | 1.026 | 0.576 | 0.591 |
| ss_560mv_100c | 48.1 | 1.052 | 0.531 | 0.558 |
| ff_770mv_0c | 19.4 | 0.897 | 0.699 | 0.628 |

The figures come from the arc, pin and chain results of `make -j8 sample` at commit 2d15a07 on 2026-12-21. The chain runs at a fixed largest step of 0.2 ps, each input edge as one ngspice process along the solver routes of the ECSM check, cached by its rendered deck (see Cache). Its first window ends 1450 ps after the ramp, ten times the input slew for each stage and 50 ps, and doubles past the ramp, at most three times, where a stage does not resolve. A test compares its stage delays with `meas` in a deck of its own at tt_700mv_25c. Every fragment therefore also depends on INVx1's arc, pin and chain results at its corner, which the merge's digest and make's rules include. The library writes one definition as rise_capacitance, fall_capacitance and capacitance, and no capacitance range (see Receiver model). Leakage is the supply current times VDD at the operating point of every static input state, written per state with `when` and as the cell's mean. The operating point of a leakage state is solved with abstol set to 10 pA, because the arc decks' abstol of about 1 nA is larger than the smallest leakage currents. At 1 pA and tighter, FAx1's operating point with only CI high at tt_700mv_25c failed gmin and source stepping. INVx1's leakage is compared with the settled supply current of a transient in the tests.

## Liberty

A fragment holds the library header of its corner and one cell. The header takes its units, trip points and `slew_derate_from_library` from the kit header of the process corner, and sets `nom_voltage`, `voltage_map (VDD)`, the input and output voltage groups and the operating conditions to the corner's supply. Tables use `delay_template`, which declares the two variables only, and each table carries its own index_1 and index_2.

Inside rise_transition and fall_transition there is one `ecsm_waveform` group for each point on `ecsm_waveform_template`, whose index_3 holds the normalized voltages V/VDD once. index_1 is the slew, index_2 the load and values the times in ps at which the output reaches each voltage. In a fall_transition group the times therefore decrease along the index. Before writing, the writer checks for every point that the time at the output trip point equals the delay, and that the time at the upper slew trip point minus the time at the lower one (rising) or the reverse (falling) equals the slew. With the kit's trip points these are the times at 0.5, 0.9 and 0.1. Tables are written to six significant digits and ECSM times to four.

The liberty step records two digests beside each fragment, in CELL.inputs: that of the arc and pin results it read and that of the fragment text it wrote. The merge takes the header once and the cell groups of the fragments of one corner in catalogue order. It fails with one line naming the fragment in each of these cases:

- the fragment is missing;
- its arc or pin results changed after it was written, so it is out of date;
- its own text differs from what the liberty step wrote, for example after an edit by hand;
- a table value, index or numeric attribute is not a finite number.

The line says to delete the fragment and run make again. The library in place is left as it was.

### Receiver model

Every timing group whose related pin is an input carries receiver_capacitance1_rise, receiver_capacitance1_fall, receiver_capacitance2_rise and receiver_capacitance2_fall on `delay_template`, with the index vectors of the group's delay tables. A conditional group takes the tables of its side state. A group without `when` takes, at each point, the largest value over the states that it covers. FAx1's groups from CON to SN carry none, because CON is an output. OpenSTA 3.1 and Yosys read these groups without a warning, and no delay calculator of OpenSTA uses them (design review, DR-20), so the project's ECSM playback is their reader.

The pin groups carry one single value, which is all that OpenSTA's delay calculation uses. A rise_capacitance_range or fall_capacitance_range would replace that value in OpenSTA's max and min analysis, so none is written. Which of the five definitions is written was chosen by the timed paths and the report_dcalc check (see Choosing the pin capacitance), and `uvdrop liberty --capacitance DEFINITION` writes another one for that comparison.

### Corrupt results

Every reader of an arc or pin result (the liberty step, `progress` and `summary`) checks each value and the shape of each table against what `characterise` and `pins` write. A text, NaN or infinite value, or a table whose size differs from its index vectors, stops the step with one line that names the file and the field, such as `tables.cell_rise[2][3] is 'abc', not a number`. The result is not repaired. Delete it and run make again, which simulates it again or takes it from the cache.

## Job control

| Target | Builds |
| --- | --- |
| `make sample` | INVx1 and XNOR2xp5 at tt_700mv_25c, tt_630mv_25c, ss_560mv_100c and ff_770mv_0c, merged into build/sample/lib/R/CORNER/ |
| `make lib` | the nine cells at the nine corners, merged into build/lib/R/CORNER/ |
| `make samples` | copies the INVx1 fragment at tt_630mv_25c to libs/samples/ |
| `make test` | the unit tests |
| `make venv` | the Python environment in build/venv |
| `make clean-run` | deletes the run folders of finished or failed jobs |
| `make report` | the error report of the last droop_r sign-off, reports/droop_r.md, with its figures in build/reports/droop_r/ |
| `make sample-report` | the same for the sample sign-off, build/reports/sample.md with its figures in build/reports/sample/ |
| `make con-sweep` | INVx1's arc, pin and chain results at the nine corners, then the CON load sweep of FAx1 at those corners |
| `make check-carry` | `uvdrop check carry` over the nine corners of the whole library, after `make lib` |

`uvdrop jobs` writes the rules of a set, one job for each arc, or each pair refined on one grid, at each corner. Jobs are ordered by the cell's transistor count times the states of the job, so that the longest jobs start first. A job's result is build/arcs/R/CORNER/CELL/JOB.json, named after the arc (`A-Y-nB`) or the pair (`A1-Y`, `CON-SN`), and a pair's result holds each state under `states`. The set also holds one chain step for each corner, whose result is build/arcs/R/CORNER/INVx1/chain.json. A fragment depends on its arc and pin results and on INVx1's arc, pin and chain results at its corner. `RUN` prefixes each characterisation job and chain step. Each finished job prints a line with its place among the finished arcs of the set, counted in the order in which their results were written, and the job's time.

### Two builds at once

A build holds one lock for the clone, build/make/build.lock, from before it writes its job rules until its last job ends. The lock covers the sample and the whole library together, because they share arc results and fragments. A second make started in the same clone while the lock is held stops at once with the line `another make is building in this clone (build/make/build.lock is held); wait for it to finish`, and touches no file. A make that reaches the lock in the same instant as another waits for it and then finds its targets up to date. `make test` and `make venv` take no lock. Separate clones have separate locks and never share files.

Each job makes a run folder of its own under build/run/, named after its arc with a unique suffix, and each ngspice process of the job runs in a subfolder of it. A job deletes its folder when it succeeds and keeps it when it fails, so that the decks and logs can be read. `make clean-run` deletes only the run folders that no running job holds.

## CON load sweep

Every FAx1 arc is characterised with CON and SN both loaded by the table's load, which is also the condition of signoff's arc decks. CON drives the gates of the SN stage, so the delays from A, B and CI to SN hold for that CON load only. `uvdrop con-sweep --flavour R --corner CORNER` measures how far they move when CON carries another load. Where CON switches, the library has no direct group and times SN through CON (see Arcs from another output), so those rows of the sweep show what a direct table would carry, and `uvdrop check through` judges the arrival that OpenSTA gives through CON (see Checks).

For each corner given, the sweep takes the twelve arcs from an input to SN and runs both input edges of each at an input slew of 20 ps and SN loads of 1.44 fF and 5.76 fF. Each of these runs once under the table's condition and once at each of five CON loads. The CON loads are spaced geometrically from 0.72 fF up to four input loads of INVx1, the capacitance of pin A that the library writes, from INVx1's arc, pin and chain results in build/arcs/R/CORNER/INVx1/. The runs use the characteriser's deck templates, windows, step check, cache and measurement. Only the `alter` line of `cload_con` differs from a characterisation point, so the table's condition renders the same deck as the characteriser. A delay holds when it lies within 5% or 2 ps, whichever is larger, of the delay under the table's condition, the arc bound of signoff's arcs check.

| Output | Holds |
| --- | --- |
| build/reports/con_sweep/CORNER.json | the INVx1 capacitance and the CON loads; for each arc, output edge and SN load the delay under the table's condition, the delay at each CON load, each change in ps and percent, whether each change holds and the largest change; the CON loads at which every delay holds, for each SN load; points run, points from the cache and ngspice CPU |
| build/reports/con_sweep.md | a report section that begins with the command that wrote it, with one table per corner and one sentence per corner that names the CON loads at which every delay holds |

The arc column of the section names the side state, and a second column says whether CON switches with the input, which it does where the other two inputs differ. `--jobs N` runs the arcs in N worker processes, each with one single-threaded ngspice at a time. One corner is 288 points and about 90 s of ngspice CPU at tt_700mv_25c.

`make con-sweep` builds INVx1's pin and arc results at the nine corners through the job rules of the whole library, then runs the sweep at those corners with `CON_SWEEP_JOBS` workers (3 unless set). It holds the build lock like any build and stops at once when combined with `make sample`.

The command stops with one line and writes nothing when a corner is unknown, a corner description is missing, or INVx1's pin or arc result is missing, garbled or written for another corner. The line for a missing pin result gives the `uvdrop pins` command that writes it. A point that does not resolve stops the sweep as it stops a characterisation job, and its message names the CON load.

## Sign-off

`signoff run signoff/sample.toml` judges the sample and `signoff run signoff/droop_r.toml` the whole R library. `signoff run signoff/psij.toml` judges the jitter model (see Jitter model). Each includes the locked limits of the specification (signoff/sample.limits.toml, signoff/droop_r.limits.toml and signoff/psij.limits.toml). The sample configuration also compares the committed INVx1 sample in libs/samples/ with the one just built. Only `SIGNOFF PASS` is signed off.

On the whole library, signoff's arcs check simulates every side state of a timing group that has no `when`, and its item gives the least and the largest value over the states in `ngspice_ps`, as in `ngspice 40.96 to 44.29 ps`. The comparison of the slew table takes in the slews of all the states, not the slew of the state with the largest delay. In the run of the report "Whole R library", FAx1's A to CON fall_transition at tt_700mv_25c passed with 44.04 ps in the table, the largest slew over the two states, while the state with the largest delay (A-CON-nB_CI) has a slew of 40.79 ps in its own table, 7.4% lower. Four more such items passed at ss_630mv_100c, ss_595mv_100c and ff_700mv_0c. The report does not say how the check places the table within the range of the states.

Signoff's arcs check does not simulate FAx1's groups from CON to SN (see Checks). Its liberty item fails at every corner on OpenSTA's warning 1212 for those groups, which is listed in signoff/pending as a fault of the tool. A cell that an omit entry leaves out at a corner fails the liberty item CELL/CORNER/present there, and signoff/pending lists that item with the omission's measured error. Signoff does not simulate the receiver tables, whose second simulation is the project's own test (see Receiver capacitances).

signoff/pending is the one list of what is not met. A row's key is signoff's `NAME:CHECK:ITEM` for a part that a configuration judges, `uvdrop:unbuilt:ITEM` for a part of the specification that is not built, or `uvdrop:unmet:ITEM` for a budget figure that is measured and missed. `uvdrop pending` prints the list and fails on a line that is not a row and on a row that stands for a whole accuracy check. Such a row has a key of signoff's arcs or reference check or of the project's ECSM playback, report_dcalc, timed paths or jitter bound, or an item that names the ECSM playback or report_dcalc check (`uvdrop:unbuilt:check/dcalc`), or a reason that calls a check not yet a gate. The exceptions are an ECSM playback case, a report_dcalc case and a timed-path case named by its full key (see ECSM playback, report_dcalc and Timed paths) whose reason gives its measured error in ps or percent. An ECSM playback or timed-path key of other than five parts, a report_dcalc key with fewer than five parts or more than six, a part that is not a name (such as `*`) or an unknown corner fails.

## Checks

`uvdrop check NAME` runs one of the project's own checks on the written libraries and writes its results under build/checks/NAME/. A check exits with status 1 when a figure misses its bound. A check that cannot run stops with one line and status 1, never with a pass or a skip, and leaves earlier results in place.

### CON to SN tables

Signoff's arcs check does not simulate FAx1's groups from CON to SN, because no allowed sequence of input values shows those arcs, and its report lists them as not simulated. `uvdrop check carry --flavour R --corner CORNER [--corner ...] [--library-root build/lib]` judges them instead against fresh ngspice runs of a deck of its own, decks/carry_check.sp. The bound is that of the arcs: each delay and slew lies within 5% of the ngspice value or 2 ps, whichever is larger.

The check reads each corner's merged library with liberty-parser and takes the timing groups of FAx1's pin SN whose related pin is CON. They must be exactly the groups that the catalogue gives (see Arcs from another output), with the same `when` and timing_type, less the groups of omitted arcs. The groups of pin SN related to A, B and CI must be those of the states where CON stays static, and a direct group under a state where CON switches fails the check. The result lists the direct groups kept and the arcs timed through CON. Each table of a group is judged at two points, where its value is the bilinear interpolation of the table:

| Point | Slew | Load |
| --- | --- | --- |
| grid | the middle entry of index_1 | the middle entry of index_2 |
| between | the mean of the last two entries of index_1 | the mean of the last two entries of index_2 |

A conditional group is compared with the run of its own state. The unconditional group is compared with the largest value over the states that have its table's edge, which is the writer's rule.

The deck holds A, B and CI at the rails of the state and drives CON with a straight ramp from the other value to its value in that state. The ramp's time between the header's slew trip points equals the point's slew, and SN and CON are both loaded by the point's load. `.meas tran` measures the delay from CON's crossing of its input trip point to SN's last crossing of its output trip point, and the slew between SN's last crossings of its two slew trip points. The deck also reads SN at the start of the ramp and at the end of the window. The edges of CON and SN come from the catalogue's functions and SN's stage, apart from the arc list.

The largest step is fixed at 0.2 ps. Against a 0.1 ps step it moved no delay or slew by more than 0.004 ps, in runs made on 2026-12-20 while the check was written, before commit 8a85e9a, of which no command is kept. Those runs covered CON-SN-A_B_nCI and CON-SN-nA_nB_CI at three points (5 ps and 0.72 fF, 40 ps and 5.76 fF, 240 ps and 34.56 fF) at tt_700mv_25c and ss_560mv_100c. The first window ends 50 ps plus twice the library's delay and slew after CON's trip point, and no more than 2000 ps after it. A run whose measure fails, or whose SN ends more than 10% of VDD from its final rail, runs again with its window doubled past CON's trip point, at most three times. Each point is one ngspice process in the check's run folder, and its result is cached by its rendered deck (see Cache).

The result of a corner is build/checks/carry/CORNER.json, which holds the bound, the step and one record for each point:

| Field | Holds |
| --- | --- |
| group | the group's `when`, or `unconditional` |
| timing_type, table, kind | the group's timing type, the table and the point (grid or between) |
| slew, load | the point in ps and fF |
| table_ps | the library's interpolated value |
| ngspice_ps | the fresh value, for the unconditional group the largest over its states |
| states_ps | the fresh value of each state that the point used |
| error_ps, error_pct | the table value less the ngspice value, in ps and in percent of the ngspice value |
| share | the error's share of the bound, where more than 1 is a miss |

The command prints one line for each corner with its verdict, its number of points and its worst share, and exits with status 1 when any point misses. It stops with one line and writes no result for the corner in these cases, and a failed ngspice run keeps its run folder for the diagnosis:

- the library is missing, or holds no FAx1 or no group from CON to SN;
- the groups differ from those that the catalogue gives, a direct group to SN stands where CON switches, or a table is missing, is not a list of numbers or does not match its index vectors;
- SN does not start within 10% of VDD of its starting rail;
- an ngspice run errors, or a measure has not resolved after three doublings of the window.

A test compares the deck with the characteriser's measurement of CON-SN-A_B_nCI and CON-SN-nA_nB_CI at 20 ps and 1.44 fF at tt_700mv_25c and requires delay and slew to agree within 1%. `make check-carry` runs the check over the nine corners after `make lib`. It takes no build lock, like `make report`, and CI does not run it, because CI builds only INVx1 and XNOR2xp5.

### Sum through the carry

`uvdrop check through --flavour R --corner CORNER [--corner ...] [--library-root build/lib] [--out build/checks/through] [--section FILE]` judges the arrival that OpenSTA gives at FAx1's SN where the library times it through CON. sta/through.tcl reads the library and a netlist of one FAx1 whose pins are ports, holds B high and CI low with set_case_analysis, gives A a 20 ps input transition and reports the worst path from A rising to SN at four load points:

| SN load (fF) | CON load |
| --- | --- |
| 1.44 | one input capacitance of INVx1 pin A in the same library |
| 1.44 | eight of them |
| 11.52 | one |
| 11.52 | eight |

The reference is FAx1's netlist in ngspice with the same two loads, run by the CON load sweep's simulator, with the characteriser's deck, step policy and measurement. The arrival holds when it lies within 10% or 4 ps of ngspice, whichever is larger, which is the report_dcalc check's bound, and the path must pass CON. The result, build/checks/through/CORNER.json, gives for each point the path's pins, OpenSTA's arrival at CON and at SN, the ngspice delay, the error and its share of the bound. The command stops with one line when the library or the corner description is missing, when OpenSTA prints a line that the check does not read or a warning other than 1212 on the CON to SN groups, or when it finds no path. `make check-through-lib` runs it at the nine corners after `make lib`, and `make check-lib` includes it.

The errors of OpenSTA's arrival against ngspice, in percent of ngspice, on three forms of the library at the nine corners:

| Library | SN 1.44 fF, CON 1 load | SN 1.44 fF, CON 8 loads | SN 11.52 fF, CON 1 load | SN 11.52 fF, CON 8 loads |
| --- | --- | --- | --- | --- |
| direct groups from A, B and CI to SN in every state | +18.9 to +24.9 | -4.9 to -2.2 | +89.3 to +93.1 | +40.8 to +49.1 |
| SN through CON, CON to SN groups in the kit's states | -9.9 to -4.9 | -4.9 to -2.2 | -20.6 to -17.7 | -17.2 to -14.9 |
| SN through CON, CON to SN groups in the state after the edge | +4.2 to +8.2 | +2.6 to +6.0 | +1.7 to +3.5 | -0.5 to 0.0 |

With the direct groups, OpenSTA took the direct A to SN group at three of the four points and passed through CON only at SN 1.44 fF with eight loads on CON, where the path through CON was the longer. The first row is `uvdrop check through --library-root build/lib-before-carry` on the libraries of commit eee3724, the second the libraries that `make lib` built with the code of commit 9ae333b, and the third those it built with the code of commit 1b6684f, all on 2026-12-21. Only the last passes, with a largest share of 0.63 of the bound.

### ECSM playback

`uvdrop check ecsm --flavour R --corner CORNER [--corner ...] [--library-root build/lib] [--pairs ecsm_pairs.toml] [--out build/checks/ecsm] [--section FILE]` plays the ECSM waveform of a driving cell through the receiver model of a receiving cell and compares the receiver's output with a direct run of the two cells.

The pairs are listed in ecsm_pairs.toml, which `uvdrop check ecsm-pairs --out ecsm_pairs.toml` writes from the written arcs of cells.toml, so FAx1's arcs timed through CON are in no pair and a pair list that names one fails. Each pair names a driver arc and a receiver arc. The driver arc's output drives the related pin of the receiver arc, and the receiver's other inputs are held at that arc's side state. The first pair is INVx1 A-Y into XNOR2xp5 A-Y-B, and the next two are XNOR2xp5 A-Y-B and B-Y-nA into INVx1 A-Y. After them, the arcs of each cell drive the receiving arcs of the same cell in turn, so that the pairs among any set of cells cover those cells. At a corner the check takes the pairs whose two arcs are both written, so a pair whose driving or receiving cell the catalogue omits at that corner is left out. It stops unless the pairs cover every written arc of the library's cells as a driver, FAx1's CON to SN arcs included, and every written arc from an input pin as a receiver.

Each pair is run for each input edge of the driver arc at three slews of the driver's table:

| Slew | Place in index_1 |
| --- | --- |
| second | the second entry |
| last but one | the last entry but one |
| last interval | the mean of the last two entries |

The played waveform is the driver's ECSM waveform read at two loads and joined at the receiving pin's input trip point. The ECSM times of each normalized voltage of index_3 are bilinear in slew and load over the driver's grid. The levels from the start of the edge up to the trip level take their times at receiver_capacitance1 (C1), and the levels from the trip level on take theirs at receiver_capacitance2 (C2), shifted so that the time at the trip level is the one at C1. The trip points are those of the library's header.

C1 and C2 are read from the timing group of the receiving arc: the conditional group of its side state where it has one, and otherwise the group without `when`. The tables are those of the receiving pin's input edge, which is the driver's output edge, so a falling driver output reads receiver_capacitance1_fall and receiver_capacitance2_fall. Both are bilinear at the receiving cell's own load of 2 fF, the load that the deck puts on the receiver's output, and at a slew found in two passes:

| Pass | Slew of the lookup | Its waveform |
| --- | --- | --- |
| first | the driver's NLDM slew at the receiving pin's single capacitance | gives the slew of the second pass, its time between the slew trip points |
| second | the slew of the first pass's waveform | is played |

Outside the receiving group's grid the lookup is extended linearly along the end intervals of each axis, and the point is marked. Every table starts at 0.36 fF (see Grid refinement), so no receiver's grid starts above the 2 fF of the lookup. A C1 or C2 below the driver's first load is extrapolated along the first interval of index_2 and the point is marked extrapolated. A C1 or C2 past the driver's last load stops the check.

The ramp baseline takes the driver's NLDM delay and transition at the receiving pin's single capacitance, its rise_capacitance for a rising waveform and its fall_capacitance for a falling one, read from the same library. That capacitance also loads any other output of the driver in the direct circuit. A capacitance past the driver's last load stops the check.

The deck, decks/ecsm_check.sp, holds three copies of the receiver in one transient:

| Circuit | The receiver's input |
| --- | --- |
| direct | the driver cell's netlist, its related pin driven by a straight ramp whose time between the header's slew trip points is the slew, its side inputs on the rails and any other output loaded by the receiving pin's single capacitance |
| playback | a PWL source through the ECSM times of the second pass, with its first and last segments extended to the rails |
| ramp | a straight ramp that crosses the output trip point at the driver's NLDM delay and takes the NLDM transition between the slew trip points |

The playback and ramp sources are placed so that the driver input's trip point falls at the same time in all three circuits. A CON to SN driver arc drives CON with the ramp, as the characteriser does. Every output of each receiver carries 2 fF. The deck writes the driver's output and the three receiver outputs to an ngspice binary raw file, which the check reads with spicelib's RawRead. The receiver's delay runs from the driver input's trip point to the output's trip point, and its slew is taken between the slew trip points, both as the characteriser measures an edge (see Stimulus and measurement).

A point holds when the playback's delay and slew each lie within 5% or 2 ps of the direct run's, whichever is larger. The share is the larger error over that bound. The ramp is reported beside the playback with its own share and is never judged.

A miss is a miss of the receiving pin's model, never of the driver. For each receiving cell with a missed point, the check gives the entry of the `omit` table of cells.toml that would leave that cell out at the corner, keyed `RECEIVER/CORNER`, with the measured error of its worst miss and the check's command as its run. The command prints each entry beneath the corner's line, and CORNER.md and the report section list them. The check never writes cells.toml.

Where leaving the receiving cell out would take away the driver of a check's netlist, as for INVx1 on the sample, into which INVx1 A-Y and XNOR2xp5 A-Y-B and B-Y-nA miss at ss_560mv_100c (design review, DR-19), the pair stays in as a case listed by name in the pending list, signoff/pending unless `--pending` gives another. Its key is `uvdrop:ecsm:CORNER/DRIVER/DRIVER_ARC/RECEIVER/RECEIVER_ARC`, and its reason gives the measured error and its cause. A missed point of a listed case is a listed miss, which the corner's line, CORNER.md and the section give with the row's reason, and which neither fails the check nor gives an omit entry. One pending list serves the sample and the whole library, so a row whose driving or receiving cell the library neither holds nor leaves out by an omit entry is left alone. The check fails on a listed row of its corner whose case misses no more, with one line that asks for the row to be removed, and stops with one line on a row of its corner that names no pair that it plays or that gives no measured error.

The largest step is fixed at 0.2 ps. Against 0.1 ps it moved no receiver delay or slew of the three circuits by more than 0.0061 ps, and the driver's own delay by 0.0083 ps, at the sample's slowest point (ss_560mv_100c, XNOR2xp5 A-Y-B into itself at 240 ps) and its fastest (ff_770mv_0c, INVx1 A-Y into itself at 10 ps), both driver input edges. Those runs were made on 2026-12-20 while the check was written, before commit 5b32def, and no command of them is kept. The first window ends 50 ps plus twice the sum of the driver's and the receiver's table delay and slew after the driver input's trip point, and a run whose edges do not all resolve runs again with its window doubled, at most three times. A deck whose transient or operating point stops runs again along the solver routes in this order: KLU with the output nodesets, the sparse solver with them, and the sparse solver alone. Where every route stops, the three circuits run as three decks, each along the same routes. Three or more FAx1 in one deck found no operating point on any route for FAx1 A-SN-B_CI into itself at ff_770mv_0c and ff_735mv_0c, driver input rising at 10 ps, while each circuit alone did. ngspice's transient operating point (optran) finished there, but its starting point left the driver 1 ps faster than the one that Newton's method found for the direct circuit alone, so the check does not use it. Those runs of the stopped ff_770mv_0c deck were made on 2026-12-20 at commit 1399bd2, and no command of them is kept. The runs of the report "Checks of the whole R library" show where the routes and the runs apart were taken. The route, or `split`, is recorded with the point. Each deck is one ngspice process in the check's run folder, and its result is cached by its rendered deck (see Cache).

The result of a corner is build/checks/ecsm/CORNER.json, with a table of every point in CORNER.md beside it. Each point records:

| Field | Holds |
| --- | --- |
| driver, driver_arc, receiver, receiver_arc | the pair |
| driver_input, slew | the driver input's edge and the slew in ps |
| receiver_model | for each pass, the slew of the lookup, C1 and C2 in fF, whether the lookup lay outside the receiving group's grid, whether C1 or C2 lay below the driver's first load, and the slew of the joined waveform |
| extrapolated | whether C1 or C2 of the played waveform lay below the driver's first load |
| load, ramp_extrapolated | the receiving pin's single capacitance in fF, and whether it lay below the driver's first load |
| driver_nldm, driver_direct | the driver's interpolated table delay and slew at that capacitance, and those of the direct run at its output |
| direct, playback, ramp | the receiver's delay and slew in each circuit |
| playback_delay, playback_slew, ramp_delay, ramp_slew | error in ps and percent, and share of the bound |
| share, ramp_share | the larger share of the playback and of the ramp |
| stop, solver | the window's end and the solver route |

The result also holds `omit`, the entries for the missed receiving cells that are not listed, the listed misses and the listed rows that miss no more. The command prints one line for each corner and exits with status 1 when a point that is not listed misses or a listed case misses no more. It stops with one line and writes no result for the corner in these cases:

- the library is missing, has no ECSM template, or has no ECSM waveforms where a driver arc needs them;
- its header lacks a trip point, or a table does not parse;
- a receiving arc's group lacks one of the four receiver tables or holds one twice, or a receiver table is not a list of numbers, lies on another index than the group's delay tables or holds a value at or below zero;
- a pin capacitance is missing, or a C1 or C2 lies past the driver's last load;
- the pairs leave a written arc out;
- an ngspice run fails on every route, or an edge does not resolve after three doublings.

A test reproduces the row of the design's probe for INVx1 into XNOR2xp5 pin A with B high, 2 fF, tt_630mv_25c, driver input rising at 10 ps. It takes the committed INVx1 sample, XNOR2xp5's pin capacitance from the pins step and the receiver model of its A-Y-B group from the characteriser's runs at the kit's grid points around both passes (5, 10 and 20 ps, 1.44 and 2.88 fF). It requires the direct delay within 1% of 45.88 ps and the playback error within 0.3 ps of -0.54 ps, the probe row of the check on the sample library. Another test plays INVx1 into INVx1 at tt_630mv_25c with the driver input falling at 240 ps, the point that missed by 4.81 ps with the waveform at the full-swing capacitance, through INVx1's receiver model measured the same way, and requires it to hold.

### report_dcalc

`uvdrop check dcalc --flavour R --corner CORNER [--corner ...] --netlist FILE [--library-root build/lib] [--pending signoff/pending] [--out build/checks/dcalc] [--section FILE]` compares OpenSTA's report_dcalc with a direct ngspice run of the same netlist.

`uvdrop check dcalc-netlist --library LIBRARY --cell CELL [--cell ...] [--receiver-set N] [--ramp-group SLEW:COUNT:CELL:PIN ...] --out FILE` writes the netlist. tests/cases/dcalc_sample.v holds INVx1 and XNOR2xp5, with receiver sets of four and the three ramp groups below, and is written from the sample library at tt_700mv_25c, and tests/cases/dcalc_cells.v holds the nine cells of the catalogue and is written from the whole library at tt_700mv_25c. There is one instance under test for each input pin of a cell and each side state under which an output follows it. Its switching input is driven by an INVx1 whose input is a port, each side input is a port of its own, and each output drives an INVx1 receiver whose output is a port. FAx1's CON to SN arcs have no instance of their own, because CON is an output and no port drives it. Where an instance's input switches CON, its arc to SN is timed through CON, and the check judges the stage from CON to SN instead, under the CON to SN arc of the input state before the edge (for A falling with B high and CI low, CON-SN-A_B_nCI). Each such arc appears in two instances, so its case takes the switching input as a sixth part, as in `uvdrop:dcalc:tt_700mv_25c/FAx1/CON-SN-nA_B_nCI/INVx1/A-Y/CI`.

Each receiving pin is also placed behind the smallest single-arc driver whose input capacitance is at least a quarter of the pin's, so that every pin has a case inside a fanout of four. The single-arc drivers are the cells of the catalogue with one timing group (INVx1, INVx2, INVx4, INVx8 and BUFx4f) that the given library holds, and the smallest is the one with the least input capacitance, INVx1 first among equal values and then the names in order. Each capacitance is the pin's `capacitance` attribute in that library. Where the rule gives INVx1, the pin has no second instance. Otherwise every instance of the pin is placed again after all the INVx1-driven instances, with the chosen driver in place of INVx1. The library is named in the command on the netlist's first line. The check takes the drivers from the netlist, requires the file to be exactly what the generator writes for them, and applies the rule again to the library of the first line. A netlist whose drivers disagree with that library stops the check with one line that gives the command to write it again.

Receiver sets place several lightly loaded receivers on one net. A receiving INVx1 whose own output switches within its driver's edge draws its Miller charge inside that edge. `--receiver-set N`, a whole number of 2 or more, adds them. After the second-driver instances, every instance behind INVx1 is placed once more in the same order, with the same driver and side ports, and each of its outputs drives N INVx1 receivers. Each receiver drives one more INVx1, whose output is a wire left open, with no port and no load. For u7 with output Y, the receivers are u7_receive_y_1 to u7_receive_y_N on nets u7_y_1 to u7_y_N, and the INVx1 behind them are u7_load_y_1 to u7_load_y_N with open outputs u7_y_1_open to u7_y_N_open. The option stands in the command on the first line, and the check reads the set size from there. A value below 2 or not a whole number stops the generator with one line and writes nothing.

Ramp groups time each cell without a driver, from an ideal input ramp. `--ramp-group SLEW:COUNT:CELL:PIN` adds one group, and the option may be given several times. After the set instances, each group in the order given places the instances behind INVx1 once more, in the same order and with the same side ports but with no driver. The switching input of each is its port, which ramps at SLEW ps, a whole number above 0. Each output of the instance drives COUNT receivers of CELL on PIN, and each receiver drives one more INVx1 whose output is a wire left open. The receiver's other inputs take the first state under which its output follows PIN, counting up in binary over them in the cell's pin order (A low for XNOR2xp5 pin B), and each of them is a port of its own, held by set_case_analysis in OpenSTA and by a DC source in the deck. For u16 with output Y and receivers on XNOR2xp5 pin B, the receivers are u16_receive_y_1 to u16_receive_y_3 on nets u16_y_1 to u16_y_3, their held pins A are the ports u16_y_1_a to u16_y_3_a, and the INVx1 behind them are u16_load_y_1 to u16_load_y_3. The name of a group is `rampSLEW-foCOUNT`. The sample's groups are these:

| Option | Group | Port ramp | Receivers on each output |
| --- | --- | --- | --- |
| `--ramp-group 10:1:INVx1:A` | ramp10-fo1 | 10 ps | one INVx1 on A |
| `--ramp-group 10:3:XNOR2xp5:B` | ramp10-fo3 | 10 ps | three XNOR2xp5 on B, each with A held low |
| `--ramp-group 160:4:INVx1:A` | ramp160-fo4 | 160 ps | four INVx1 on A |

The options stand in the command on the first line, and the check reads the groups from there. A value that is not four fields, a slew or count that is not a whole number above 0, an unknown cell, a cell with more than one output, a pin that is not an input of the cell, a pin that the cell's output follows in no state, or a group given twice stops the generator with one line and writes nothing.

sta/dcalc.tcl reads the library and the netlist, sets the input transition of each group of switching ports with set_input_transition, 20 ps on the ports into a driver and the group's slew on the ports of a ramp group, holds each side port and each held receiver port with set_case_analysis and puts 2 fF on each receiver's output port. A set instance and an instance of a ramp group have no output port. For the output of every driver, instance under test and single receiver it prints report_edges and report_dcalc, and then report_slews of each single receiver's input and report_disabled_edges. It uses OpenSTA's default delay calculator, dmp_ceff_elmore. With ccs_ceff, OpenSTA 3.1 crashed with signal 11 inside report_dcalc on these libraries, which test_dcalc.py::test_opensta_crash_fails_the_run plants in a copy of the script. OpenSTA warns 1212 on each of FAx1's CON to SN groups (see Sign-off). The check drops exactly those warnings, by the library line that each names, and fails on any other warning or error line and on any line of the output that its parser does not know.

The ngspice deck, decks/dcalc.sp, holds the whole netlist in one transient. Every switching port rises once and falls once along a straight ramp whose time between the header's slew trip points is the port's transition, the side ports and held receiver ports are held on the rails, and each receiver's output port carries 2 fF. All rising ramps start 20 ps into the run. The falling ramps all start once the slowest rising ramp has ended and a tail has passed, and the run ends the same tail after the slowest falling ramp. The tail is 50 ps plus twice the largest, over the instances and both port edges, of the sum of OpenSTA's delays along an instance's stages and the largest of their slews. The receivers of a set or a ramp group and the INVx1 behind each are placed from the kit netlists, their open outputs carry no capacitor, and every net has a nodeset at its logic value before the port switches. The deck saves every net that an arc uses into a binary raw file. An arc's delay runs from its input net's trip point to its output net's, and its slew is taken on the output net, all at the library's trip points. A deck that stops runs again along the solver routes of the ECSM check. Where the whole netlist stops on every route, each instance under test runs with its driver and receivers in a transient of its own, along the same routes, which is the same circuit, because the instances share no net but the rails. In the whole-library runs of the report "Checks of the whole R library", the nine-cell netlist found no operating point at ff_770mv_0c, ff_735mv_0c and ff_700mv_0c, and at ff_735mv_0c one FAx1 instance alone needed the sparse solver. Runs of the stopped ff_770mv_0c deck on 2026-12-20 at commit 3020431, of which no command is kept, failed with KLU and with the sparse solver, with and without the nodesets. The largest step is fixed at 0.2 ps. Halved, it moved no delay, slew or input slew of the sample netlist by more than 0.0062 ps at the four sample corners, in runs made on 2026-12-20 while the check was written, before commit a1e3f26, of which no command is kept.

The check judges these arcs:

| Arc | Judged |
| --- | --- |
| each driver, INVx1 or the second driver | delay and slew of both edges |
| each instance under test | delay and slew of both edges of the arc that case analysis leaves enabled |
| each receiver behind an INVx1, INVx2, INVx4, INVx8 or BUFx4f under test | delay and slew of both edges |
| each receiver behind a cell with several arcs to its output | reported, never judged |
| each receiver of a set and the INVx1 behind it | a load, neither judged nor reported |
| each instance of a ramp group | delay and slew of both edges of the arc that case analysis leaves enabled |
| each receiver of a ramp group and the INVx1 behind it | a load, neither judged nor reported |

A set instance is thus judged on its driver and on its arc under test into the N receivers, and an instance of a ramp group on its arc under test alone.

An arc holds when its delay and its slew each lie within 10% or 4 ps of ngspice's, whichever is larger. The arcs of this check form one class with the specification's wider bound, which no other check takes, for a measured reason. Over 80 driver-receiver points, no single pin capacitance held both a driver's delay and its slew within 5% or 2 ps at more than 59 (DR-19 in the design review table), and every delay calculator of OpenSTA 3.1 loads a driver with a constant pin capacitance and ignores the receiver_capacitance groups (DR-20).

On the sample netlist, the drivers, the arcs under test with one receiver and the arcs under test of the 10 ps ramp into one INVx1 hold at the four sample corners. The arcs under test whose receivers each switch a load of their own, three XNOR2xp5 or four INVx1, miss at some corners, and stand in signoff/pending as listed cases with their errors. Each cell of the table gives the judged values beyond the bound among the 20 of the group, the delay and slew of both edges of its five arcs under test, and the range of their errors, in `make check-dcalc-sample` at commit 2d15a07 on 2026-12-21:

| Receivers on each output | Input of the arc under test | tt_700mv_25c | tt_630mv_25c | ss_560mv_100c | ff_770mv_0c |
| --- | --- | --- | --- | --- | --- |
| one INVx1 with 2 fF | INVx1 from a 20 ps port | none | none | none | none |
| one INVx1 driving one INVx1 | 10 ps ramp | none | none | none | none |
| three XNOR2xp5 on pin B, each driving one INVx1 | 10 ps ramp | none | 4: delay +12% to +19% | 6: delay +13% to +21%, slew +17% | 2: slew -13% |
| four INVx1, each driving one INVx1 | INVx1 from a 20 ps port | 10: delay +17%, slew -19% to -10% | 10: delay +20% to +21%, slew -18% to -14% | 13: delay +17% to +22%, slew -18% to -13% | 8: slew -24% to -11% |
| four INVx1, each driving one INVx1 | 160 ps ramp | 8: slew -16% to -10% | 11: delay +10% to +11%, slew -16% to -10% | 11: delay +10% to +13%, slew -14% to -12% | 6: slew -16% to -10% |

Receivers that switch within their driver's edge take more charge between its slew trip points, and less up to its trip point, than any single pin capacitance stands for, so OpenSTA mostly gives the driver's delay late and its slew fast. INVx1 into the three XNOR2xp5 at ss_560mv_100c is the exception, whose slew comes out slow. No value of INVx1's and XNOR2xp5's pin capacitances from 0.85 to 1.5 times the charge over the swing held both the delays and the slews of the set instances (design review, DR-19).

OpenSTA takes the slew at an output with several arcs from every arc into it, including the arcs that case analysis disables (DR-18 in the design review table). For each such receiver the report gives the slew that OpenSTA used, the arc it came from and whether case analysis disables that arc, the enabled arc's slew, ngspice's slew and the receiver's delay error.

A judged arc beyond the bound fails the check unless its case is listed by name in the pending list, signoff/pending unless `--pending` gives another. A listed case that misses stays in the netlist as a listed miss, which the corner's result, its line and the section give with its key, error and share, and which does not fail the check. The key of a case is `uvdrop:dcalc:CORNER/DRIVING_CELL/DRIVING_ARC/RECEIVING_CELL/RECEIVING_ARC`, where the driving arc is the arc that misses and the receiving arc is the arc that its output drives:

| Arc that misses | Driving cell and arc | Receiving cell and arc | Upstream |
| --- | --- | --- | --- |
| a driver | INVx1/A-Y or the second driver's arc | the instance's arc, which names its pin and side state (XNOR2xp5/A-Y-B), and for FAx1 the arc to CON | port |
| an instance under test | its arc, as XNOR2xp5/A-Y-B | INVx1/A-Y, the receiver | the instance's driver |
| a receiver | INVx1/A-Y | port/load, the output port with its 2 fF | the cell under test |
| a set instance's arc under test | its arc, as XNOR2xp5/A-Y-B | INVx1/A-Y, the receivers | fo and the set size, as fo4 |
| a ramp group's arc under test | its arc, as XNOR2xp5/A-Y-B | the group's receiving cell and its arc in the held state, as XNOR2xp5/B-Y-nA | the group's name, as ramp10-fo3 |

A key covers both edges and both quantities of its arc. Where five parts name more than one arc of the netlist, each of those keys takes the upstream of the table as a sixth part. This is the case for an arc under test placed behind INVx1 and behind a second driver (`XNOR2xp5/B-Y-nA/INVx1/A-Y/INVx2`), for INVx1 as driver and as instance under test, and for the receivers of every cell. It is also the case for an arc under test placed with one receiver and in a set (`XNOR2xp5/A-Y-B/INVx1/A-Y/INVx1` and `XNOR2xp5/A-Y-B/INVx1/A-Y/fo4`), and for an arc of FAx1 timed through CON in a set instance, which takes fo4 in place of the switching input. The receivers behind the two instances of one single-arc cell under test share their six-part key, so one row covers both, and so do the drivers of an instance with one receiver and of its set instance. The arc under test of a ramp group always takes the group's name as its sixth part, as in `uvdrop:dcalc:tt_700mv_25c/XNOR2xp5/A-Y-B/INVx1/A-Y/ramp160-fo4`, and the ramp groups add no sixth part to the key of any other instance.

A row's reason gives the measured error and its cause in words. One pending list serves both netlists, so a row that names a cell the netlist does not place, as driving, receiving or upstream cell, or a set size or ramp group that it does not hold, belongs to the other netlist and is left alone. The check fails on a listed row of its corner whose case misses no more, with one line that asks for the row to be removed. It stops with one line on a row of its corner that names no judged arc of the netlist and on a report_dcalc row that does not parse, and leaves the rows of other corners alone.

A part that the catalogue omits at the corner is not in the library, and the check leaves it out too. An omitted arc is left out with its receiver. Where the catalogue omits a whole cell, every instance of that cell is left out with its driver and receivers, and so is every instance behind it as second driver and every ramp group whose receivers it is. OpenSTA and ngspice then time the netlist that the generator writes for the instances that are left, which the check keeps beside the corner's result as CORNER.v, while the given netlist is still read and checked against its library. The cases keep the keys of the whole netlist, so a listed case of a part that is left out names no judged arc. The corner's result gives the omitted cells and arcs, and CORNER.md and the section name the omitted cells.

The result of a corner is build/checks/dcalc/CORNER.json, with CORNER.md beside it. Each arc records its instance, cell, pins, condition, edge, OpenSTA's and ngspice's delay and slew, the input slew and load of report_dcalc, whether they lay inside the table's index, its case key, whether the case is listed, and for each quantity the error and share. The result also holds the receiver set size, the ramp groups with the instances of each, the input transition of each switching port, the listed misses, each with the row's reason, and the listed rows that miss no more. The command prints one line for each corner and exits with status 1 when a judged arc that is not listed misses or a listed case misses no more. It stops with one line and writes nothing for the corner when the library, the netlist's library, a cell of the netlist that the catalogue does not omit at the corner, the pending list or an arc of report_dcalc is missing, when the netlist's drivers disagree with its library, when the catalogue's omissions leave no instance of the netlist, when a listed row names no judged arc, when OpenSTA crashes, exits with an error or prints a line that the parser does not take, and when the ngspice run fails or an edge has not resolved after three doublings of the window.

Two tests stand in for a hand calculation and a second simulation. One interpolates a table of a made-up library by hand at the slew and load that report_dcalc printed, in the last interval of both axes, and requires report_dcalc's delay within 0.0001 ps. The other times the first chain of the sample netlist with a deck of its own and `.meas` and requires every delay and slew of the netlist run within 0.05 ps.

### The kit's library beside

The reports of the whole library show the kit's own tables beside the project's library in the timed-path check, at the three corners where the kit ships tables. `uvdrop kit-library --flavour R --corner CORNER [--corner ...] [--out build/kitlib]` writes that library for each corner given, at build/kitlib/R/CORNER/asap7sc7p5t_R_CORNER.lib, where `uvdrop check paths --library-root build/kitlib` finds it. The report_dcalc check judged it too until SN was timed through CON. It now stops on the kit's library, because the kit's CON to SN groups hold the state before the input edge and report_dcalc gives no arc for the CON to SN stage that the check judges, so the report "Checks of the whole R library" keeps the kit's section of the earlier run. `make kit-library` writes it at tt_700mv_25c, ss_630mv_100c and ff_770mv_0c and takes no build lock. The library is built at run time, is never committed and is never an input to the project's own libraries.

The library is the header of the kit's INVBUF library of the corner's process, which is everything before its first cell group, followed by the groups of the catalogue's cells in catalogue order and the closing brace. Each cell group is copied unchanged, found by its braces in the kit library of the cell's family, which is chosen as `uvdrop kit` chooses it (see Kit and corners). The first line names the command and says that the tables are the kit's own, merged for comparison.

The kit's files of one process do not all declare the same templates. At FF the SIMPLE library names its tables' templates delay_template_7x7, power_template_7x7 and passive_power_template_7x1, which the INVBUF header does not declare, and OpenSTA does not read a table whose template it cannot find. The merge therefore copies each template that a cell's tables use and the INVBUF header lacks from the header of the cell's own file, beneath a comment that names that file. A template that the two headers declare differently stops the merge. OpenSTA reads each of the three libraries with no warning but 1212 on the seven groups of the kit's FAx1 from CON to SN, which the report_dcalc check drops as it does for the project's library.

The command stops with one line and writes no library for any corner given when a corner is not one where the kit ships tables, a kit file is missing, a kit library does not hold a catalogue cell, or a cell uses a template that no header declares.

### Choosing the pin capacitance

The pins step and the liberty step give five definitions of the single pin capacitance (see Pin capacitance and leakage), and the library writes the one that keeps every timed path within its bound and, among those, lets report_dcalc come closest to ngspice. `make capacitance-study`, after `make lib`, writes the nine cells' fragments and libraries again with each definition under build/study/capacitance/DEFINITION/, at tt_700mv_25c, ss_560mv_100c and ff_770mv_0c. On each it runs the report_dcalc check of the nine-cell netlist and the timed-path check of tests/cases/paths_cells.v, tests/cases/fo4_chain.v and tests/cases/fo4_tree.v. The first definition's run of a corner fills the cache with the netlist's transient, which the other four share. The path decks load the receivers of the off-path receivers with the library's pin capacitances, so each definition has path runs of its own. paths_cells.v does not run at ss_560mv_100c, where the catalogue omits four of its cells. `uvdrop check capacitance --results build/study/capacitance --corner CORNER [--corner ...] [--definition NAME ...] [--design MODULE ...] --section FILE` then reads the results and writes a section with the misses and the worst share of report_dcalc, and the misses and the worst error of each design's paths, for each definition at each corner. Misses count every judged arc or path beyond its bound, listed cases included, and a design that did not run at a corner is written so with its reason. The section says for each design whether its paths hold under each definition, and which definitions hold them all. A definition qualifies where every timed path that ran holds. Of those, the one with the smallest worst report_dcalc share over the corners is chosen, the first in the order swing, trip, mean, window, matched on equal shares, and it stands as PIN_CAPACITANCE in uvdrop/liberty.py. Where no definition qualifies the command writes the section and fails. The command stops with one line on a missing or foreign result, on a design that ran at none of the corners and on an unknown definition. The figures of the study are in the design review table under DR-19.

### Timed paths

`uvdrop check paths --flavour R --corner CORNER [--corner ...] --netlist FILE [--library-root build/lib] [--pending signoff/pending] [--out build/checks/paths] [--section FILE] [--heading TEXT]` times a gate-level design with OpenSTA on each corner's library and runs its worst paths in ngspice. `{corner}` in the netlist's path stands for the corner. The netlist holds one module, which is the top.

| Design | Cells | Where it runs |
| --- | --- | --- |
| tests/cases/paths_cells.v | all nine: three FAx1 ripple their carry through INVx1 into the next CI, and the last sum runs through XNOR2xp5, AOI221xp5, the inverter taper INVx2, INVx4 and INVx8, and MAJx2, with BUFx4f and INVx4 as other receivers | after `make lib` |
| tests/cases/parity_tree_gates.v | XNOR2xp5 and INVx1, the parity tree written out as instances, since ABC maps nothing onto the sample (see Mapping onto the library) | on the sample |
| tests/cases/fo4_chain.v | eight INVx1 in a chain, each driving the next stage or the output port and three more INVx1, each of which drives one INVx1 with its output open | on the sample |
| tests/cases/fo4_tree.v | the same chain, with each of the three other INVx1 driving four INVx1 with their outputs open | on the sample |

`python3 tests/cases/fo4_designs.py` writes the FO4 chain and the FO4 tree.

sta/paths.tcl reads the library and the netlist, sets an input transition of 20 ps on every input and a load of 2 fF on every output (uvdrop/designs.py), and finds the five worst paths to the output ports with `find_timing_paths -to [all_outputs] -unconstrained -path_delay max -group_path_count 5 -endpoint_path_count 5 -unique_edges_to_endpoint`, so that no two paths share their pins and edges. An output left open, as in the FO4 chain, is no endpoint. It prints the instances and the pins of every net, `report_checks` of the same paths with the fields input_pin, net, cap and slew, and for each cell arc of each path `report_edges` and `report_dcalc` of that arc. OpenSTA's default delay calculator times the design. The check drops the warnings 1212 on FAx1's CON to SN groups as the report_dcalc check does, and fails on any other warning or error line and on a line that its parser does not know. The pins of each path must be those that report_checks gave, and report_checks' arrival must be the last pin's time.

#### The timed arc and the held inputs

For each cell arc of a path, the arc that OpenSTA timed is the one among report_edges' arcs with the path's edges whose delay equals the path's increment within 0.00012 ps. Where a conditional arc and the group without `when` have that delay, the condition of the conditional arc stands. Where only the group without `when` has it, the stage takes the condition of the slowest conditional arc with those edges and the result marks the stage.

The other inputs of each instance on the path are held at values under which the cell's function gives the path's edges and the first arc through the instance meets its condition. A path through FAx1's CON to SN passes the instance twice, from an input to CON and from CON to SN. OpenSTA takes the slowest CON to SN arc whether or not its condition can hold while that input switches CON, so a state that meets the second condition too is taken where there is one, and otherwise the stage keeps OpenSTA's condition and the result marks it contradicted. The CON to SN condition is read with the switching input at its last value, because CON switches only after that input has moved. On the written libraries no stage is contradicted; on the kit's own tables, whose CON to SN groups hold the state before the edge, two stages are at tt_700mv_25c, two at ss_630mv_100c and one at ff_770mv_0c (`make check-paths-kit` at commit 6c1d1d4 on 2026-12-21). Of several such states the first in binary order of the cell's inputs is taken.

#### Decks

write_path_spice writes the deck of each path in an OpenSTA process of its own, because it can stop the process. It reads a flat subcircuit file that the check writes into its run folder from the converted kit netlists, in which each cell's PM_ subcircuits are placed inline, since write_path_spice copies only the subcircuit that a cell names. Its path arguments name the start with its edge, every output pin on the path with its edge and the end with its edge.

The check reads write_path_spice's deck, stage by stage, and fails on a line it does not know. It compares the deck with OpenSTA's path:

| Compared | Fault where it differs | Outcome |
| --- | --- | --- |
| the title, the gate of each stage, its cell, its arc and the nodes of its pins | differs | the check's own deck |
| each held input of each gate, against the held inputs above | side-input | corrected |
| the receiver pins on each output net of each gate, the other output of FAx1 included, against the netlist | missing-load, extra-load | corrected |
| a capacitor on each output port, the set_load of 2 fF | missing-load | corrected |
| the supplies of every gate and load, on the deck's global VDD and VSS | local-supply | corrected |
| the input source, a 20 ps ramp of the path's start edge between the slew trip points | input-source | corrected |
| the OSDI module that the BSIM-CMG models need | no-osdi | corrected |

The supplies matter to the run and not only to the deck's form. write_path_spice's deck of the first path of paths_cells.v at tt_700mv_25c on the whole library before FAx1's sum was timed through its carry, with only the OSDI module and the temperature added, found no operating point in ngspice 45 after gmin and source stepping, and ran with every supply pin moved to one global node, in runs on 2026-12-21 at commit b5e5f29, of which no command is kept. Where OpenSTA stops inside write_path_spice with a signal, the fault is stops and the check writes the deck itself. A corrected deck is the circuit of the timed path, with every difference above mended. Both it and the check's own deck are rendered from the timed path with decks/path.sp, so they differ only in the words of their second line and in the faults that the result records. Every fault that makes the check write its own deck must stand in the pending list as a 'tool:' row keyed `uvdrop:tool:write_path_spice/FAULT`. A corner with such a fault and no row fails.

The circuit holds:

| Part | In the deck |
| --- | --- |
| the start port | a straight ramp from the rail opposite its end value, whose time between the header's slew trip points is 20 ps |
| each instance on the path | the kit netlist of its cell, with each held input on a DC source of its own |
| each other receiver of a net that an instance on the path drives | the receiving cell, its other inputs held at the first state under which its first output follows the net, and each of its outputs loaded by its own receivers and the set_load of an output port |
| each receiver of such an output | the receiving cell, placed and held in the same way, with each of its outputs loaded by the single pin capacitances of that output's receivers in the library and the set_load of an output port. An instance that the deck already holds stays its pin capacitance. |
| each output port that an instance on the path drives | 2 fF |
| the supplies | VDD and VSS, one source each for the whole deck |

The start port's other receivers are not placed, because an ideal source drives them. The operating point is seeded with the logic value of every node before the start port switches, and a deck that stops runs again along the solver routes of the ECSM check. The largest step is fixed at 0.2 ps, the step of the report_dcalc check. Halved, it moved no path delay by more than 0.0083 ps and no stage's delay or slew by more than 0.0066 ps, on the five paths of the sample's parity tree at the four sample corners and of paths_cells.v at tt_700mv_25c and ff_770mv_0c on the whole library before FAx1's sum was timed through its carry, in runs made on 2026-12-21 at commit bc4ee57, of which no command is kept. The window ends 50 ps plus twice the sum of OpenSTA's arrival and the largest slew on the path after the ramp. A run whose edges do not all resolve runs again with its window doubled, at most three times. Each path is one ngspice process in the check's run folder, and its result is cached by its rendered deck (see Cache).

#### Judging a path

Each stage's delay runs from its input net's trip point to its output net's and its slew is taken on its output net, at the library's trip points as the report_dcalc check measures them. The path delay runs from the start port's trip point to the end port's. A path holds when ngspice's path delay lies within 10% of OpenSTA's arrival. The error is the arrival less ngspice's delay, in ps and in percent of the arrival, and the worst path is the one with the largest error in percent of its arrival, the first of equal ones.

A path that misses stays in as a listed case where the pending list names it by the key `uvdrop:paths:CORNER/DESIGN/START/EDGES/END`. EDGES holds r or f for the start port and for each output pin on the path, and a name that holds other characters than letters, digits, `_` and `-` (`data[3]`) has each run of them written as `_`. The row's reason gives the measured error. One pending list serves every design, so a row of another design is left alone. The check fails on a listed row of its corner and design whose path misses no more, and stops with one line on such a row that names none of the five paths.

A corner at which the catalogue omits a cell that the design places, and the library therefore lacks it, cannot be timed. The check then writes a result that says so with the omitted cells, prints NOT RUN on the corner's line and fails. paths_cells.v is not run at ss_560mv_100c for this reason, where INVx2, INVx4, INVx8 and AOI221xp5 are omitted.

The result of a corner is build/checks/paths/CORNER.json. Each path records its key, ends and edges, OpenSTA's arrival, ngspice's delay, the error and share, whether it is listed, the deck and its faults, and each stage:

| Field | Holds |
| --- | --- |
| from, to, input_edge, edge | the arc and its edges |
| when, unconditional, contradicted | the condition that the held inputs follow, whether OpenSTA timed the group without `when`, and whether the held inputs contradict the condition |
| held | the held inputs |
| opensta | the increment, the slew at the output pin, the slew of the stage's own arc from report_dcalc, the input slew and the arrival |
| ngspice | delay, slew and input slew |

OpenSTA's slew at a pin is the worst over every arc into it, and the section gives the slew of the stage's own arc beside it where they differ. The command prints one line for each corner and exits with status 1 when a path that is not listed misses, a listed path misses no more, a fault that made the check write its own deck has no 'tool:' row, or a corner did not run. It stops with one line and writes nothing for the corner when the library, the design, the corner description or the pending list is missing, when OpenSTA is not on PATH, crashes in the timing run, exits with an error or prints a line that the parser does not take, when write_path_spice exits with an error, prints anything or writes other than one deck, when no arc or no held state fits the path, and when an ngspice run fails on every route or an edge has not resolved after three doublings.

Two tests stand in for a hand calculation and a second simulation, both on the committed INVx1 sample at tt_630mv_25c with tests/cases/paths_chain.v. One sums report_dcalc's delays of the timed arcs along a path and requires OpenSTA's arrival within 0.001 ps. The other runs each arc of the first path alone with the characteriser at the input slew that ngspice measured in the path and at the library's pin capacitances of its receivers, and requires each stage within 1.5 ps. The direct runs load each arc with a constant capacitance and drive it with a ramp, where the path has real receivers and the driver's waveform. On that path, in the direct runs of tests/test_paths.py on the sample committed in 2d15a07, read out on 2026-12-21 by a probe that is not kept, no stage was off by more than 1.36 ps. The sum came 6.3% above the path's delay, past the 3% first set for it, and the first stage's slew 0.823 ps below its direct run, past the 0.6 ps set for it, and a strict xfail test keeps each of the two misses.

### Mapping onto the library

`uvdrop check map --flavour R --corner CORNER [--corner ...] --design FILE [--library-root build/lib] [--out build/checks/map] [--section FILE] [--heading TEXT]` maps an RTL design onto each corner's library with Yosys and proves the mapped netlist equivalent to the RTL. The design is tests/cases/parity_tree.v, the parity of a byte and of its low nibble, which INVx1 and XNOR2xp5 can build. The file's name gives the top module.

Two Yosys scripts run, each in a Yosys process of its own, with the fields in braces filled in:

| Script | Steps |
| --- | --- |
| sta/map.ys | read the library's cells as blackboxes and the RTL, `synth -flatten -noabc`, `abc -liberty` with ABC's own script for a Liberty target less scorr, `stat -json -liberty` and `write_verilog -noattr` |
| sta/prove.ys | read the RTL as the gold module, the library's cells as logic from their functions and the mapped netlist as the gate module, build their miter with `miter -equiv -flatten` and prove it with `sat -prove-asserts` |

scorr acts on registers only and warns on a design without them, so the script leaves it out. Each Yosys process has a TMPDIR of its own, because Yosys 0.69 keeps ABC's reading of a library there, keyed by the library's path and checked against its modification time in whole seconds.

A corner fails on any of these, each given as one plain line in the result and on the corner's line:

- a line of either log that says warning;
- a mapped cell that the library does not hold, such as a register that no cell implements, in which case the proof is not run, because sat stops on a register;
- a mapped cell without an area in the library, or a stat area that differs from the sum of the cells' areas times their counts by more than 1e-6, the last decimal that stat prints;
- an equivalence that sat does not prove.

The result of a corner is build/checks/map/CORNER.json. The folder CORNER/ beside it holds both scripts as they ran, their logs, stat's report and the mapped netlist TOP.v, which the SDF check times, and each recorded command runs again in that folder.

| Field | Holds |
| --- | --- |
| area, cells | the area from stat and the count of each cell type |
| proven | whether sat proved the equivalence, or null where the proof was not run |
| warnings, problems | the warning lines of both logs and the plain line of each failure |
| command, log, proof_command, proof_log | the two Yosys command lines and the paths of their logs |
| netlist, passed | the mapped netlist and the verdict |

The command prints one line for each corner and exits with status 1 when a corner fails. It stops with one line and writes nothing for the corner when the library or the design is missing, when Yosys is not on PATH, crashes, exits with an error or writes no netlist, when stat's report lacks the area or the cell counts, and when sat's log holds neither verdict.

The tests map on a made-up library of INVx1, BUFx2, NAND2xp33 and XNOR2xp5, because ABC maps onto no library of the sample cells (see below). One sums the made-up areas of the cells that the netlist places and requires stat's area within 1e-6, and another applies a deliberate test bug, tests/faults/parity_tree_inverter_as_buffer.patch, to a copy of the mapped netlist and requires the proof to fail. The library that the writer makes for the sample cells is the subject of a strict xfail test.

No library that the project writes has been mapped. `uvdrop check map --corner CORNER --library-root build/sample/lib --design tests/cases/parity_tree.v` at the four sample corners, and the same at tt_700mv_25c on the whole library as built before FAx1's sum was timed through its carry (build/lib-before-carry), stopped each time at commit 0113444 on 2026-12-21 on `ERROR: ABC failed with status B`, after ABC's reading of the library ended in a segmentation fault. Runs of yosys-abc and Yosys on the same day, of which no command is kept beyond the table, found four causes:

| Seen | Run |
| --- | --- |
| ABC's Liberty reader stops with signal 11 on a lu_table_template that declares its variables and no index vectors, as the writer's delay_template does, and on an assertion where the template's index has another length than a table's | `yosys-abc -c "read_lib -v LIBRARY"` on the sample library at tt_700mv_25c and on the whole library. Each read with the template's name left out of every table, and the kit's library, whose template holds the vectors of its tables, read. |
| ABC refuses a library of fewer than three cell classes with "Library with only 2 cell classes cannot be used.", and the sample holds two | the sample library at tt_700mv_25c with the template's name left out of every table |
| ABC finds no match for some AND node of the parity tree among the nine cells, none of which makes a two-input AND: &nf stops on an assertion in Nf_ManCutMatch, and `map` gives "Could not match both phases of AIG node" | `abc -liberty` on the kit's own library of the nine cells (build/kitlib) at tt_700mv_25c |
| &nf stops with signal 11 on a library without a buffer | the made-up library of the tests less BUFx2 |

### SDF written and read back

`uvdrop check sdf --flavour R --corner CORNER [--corner ...] --netlist FILE [--library-root build/lib] [--out build/checks/sdf] [--section FILE] [--heading TEXT]` writes the SDF of a gate-level netlist with OpenSTA and reads it back in a fresh OpenSTA. `{corner}` in the netlist's path stands for the corner, so that the check can time the netlist that the mapping check wrote at each corner. The netlist holds one module, which is the top.

sta/sdf.tcl runs twice, each time in an OpenSTA process of its own, on the same library, netlist and constraints: a 20 ps input transition on every input and a 2 fF load on every output (uvdrop/designs.py), with OpenSTA's default delay calculator.

| Run | Does |
| --- | --- |
| write | `write_sdf -digits 6 -no_timestamp` into the run folder |
| read | `read_sdf` of that file |

Both runs then print `report_annotated_delay -cell -report_unannotated` and, for each output port, the latest and the earliest arrival of each edge from `find_timing_paths -unconstrained`, with the path's startpoint. `-constant_arcs` only adds a count of the arcs at pins held by a constant, which the timed designs do not have, while the totals count every arc either way, so the script does not use it.

A corner fails without running OpenSTA when the library lacks a cell that the netlist places, as at ss_560mv_100c, where the catalogue omits four cells of tests/cases/paths_cells.v, and its result names the cells. It fails when an arc of the read run is not annotated, when the two runs count different numbers of cell arcs, when an arrival of the read run differs from the write run's by more than 0.1 ps, and when an arrival stands in one run only. The result of a corner is build/checks/sdf/CORNER.json, with the SDF as CORNER/MODULE.sdf beside it. It holds the cell arcs (total, annotated and not annotated), the arcs that are not annotated, each arrival with and without the SDF and their difference, the largest difference and the plain line of each failure.

The command prints one line for each corner and exits with status 1 when a corner fails. It stops with one line and writes nothing for the corner when the library or the netlist is missing, the netlist holds other than one module, OpenSTA is not on PATH, crashes or exits with an error, OpenSTA writes no SDF, a run prints a warning or an error other than 1212 on FAx1's CON to SN groups (which the check drops as the report_dcalc check does), a line that the parser does not know or counts that do not add up, and when it finds no path to any output.

A test times one INVx1 of a made-up library and requires each arrival, with and without the SDF, within 0.0001 ps of its table by hand at 20 ps and 2 fF.

OpenSTA 3.1's write_sdf writes IOPATH entries from input pins only. FAx1's seven groups from CON to SN therefore have no IOPATH, read_sdf leaves those seven arcs of every FAx1 unannotated, and the check fails on any netlist that places FAx1. read_sdf annotates all seven from an IOPATH CON SN added to the file, without a warning, which a test shows on tests/cases/carry_library.lib. At commit 0113444 on 2026-12-21, `uvdrop check sdf --corner tt_700mv_25c --netlist tests/cases/paths_cells.v` on the whole library of commit eee3724 left 21 of 132 cell arcs unannotated, all from CON to SN of the three FAx1, and no arrival moved by more than 0.00001 ps. In the same runs on the sample libraries, `uvdrop check sdf --library-root build/sample/lib --netlist tests/cases/parity_tree_gates.v` at the four sample corners had all 30 cell arcs of the parity tree of XNOR2xp5 and INVx1 instances annotated, and no arrival moved.

### State of the checks

`make check-sample` runs ECSM playback, report_dcalc, the timed paths of the three sample designs and the SDF check at the four sample corners after `make sample`, and `make check-lib` runs them and the check of FAx1's sum through its carry at the nine corners after `make lib`. The mapping check runs on its own as `make check-map-sample` and `make check-map-lib`, because ABC maps onto none of the libraries (see Mapping onto the library). Each corner is one make job, which removes the corner's result and writes it again, and a miss there does not stop make. The last step of each check, `uvdrop check section NAME --corner CORNER [--corner ...] --results FOLDER [--section FILE] [--heading TEXT]`, reads the result of every corner, writes build/checks/SET/NAME.md and fails on a missing or foreign result and on any miss. `make checks-report` puts the sections into reports/checks_r.md under the words of CHECKS_RUN, and `make paths-report` the timed-path sections of the sample's two designs, the whole library and the kit's tables into reports/paths_r.md under PATHS_RUN. The four checks of `make check-sample` gate CI, and each fails on a miss whose case the pending list does not name. On the whole library the timed paths and the SDF check do not run at ss_560mv_100c, where the catalogue omits four cells of tests/cases/paths_cells.v, and the SDF check fails at every corner on write_sdf's fault (see SDF written and read back). The reports "Checks of the whole R library" and "Timed paths of the whole R library" give the figures, with the listed cases, and the design review table the measured causes.

## Jitter model

`uvdrop psij` predicts the power-supply-induced jitter (PSIJ) of a buffer chain by the method of the paper "A Thomas Algorithm-Based Generic Approach for Modeling of Power Supply Induced Jitter in CMOS Buffers" (Sections II and III) and compares it with ngspice transients that carry the same noise on the rails. The code is the subpackage uvdrop/psij/, and its decks are decks/psij_chain.sp, decks/psij_device.sp and decks/psij_operating.sp.

### Chain and noise

The chain is INVx1, INVx2, INVx4 and INVx8 of the R flavour, instances x1 to x4, driven at node `in` by an ideal ramp of 20 ps slew against the clean ground and loaded at node `out` by a capacitor to the clean ground. The load is twice the input capacitance of INVx8's pin A at the corner by the pins step's mean definition (see Pin capacitance and leakage), whichever definition the library writes. Every stage takes its supply from node `vddn` and its ground from node `vssn`.

| Node | Connects |
| --- | --- |
| `in` | the data input, a PWL source from 0 V to VDD |
| `n1`, `n2`, `n3` | the outputs of x1, x2 and x3 |
| `out` | the output of x4 and the load |
| `vddc` | the clean supply, VDD against the clean ground |
| `vddn` | the supply pin of every stage, `vddc` plus the supply noise |
| `vssn` | the ground pin of every stage, the ground noise against the clean ground |

Each noise source is the sum of the first eight sine harmonics of a sawtooth, with phase zero at the start of the transient: 3.1 ns a period on the supply and 4.7 ns on ground. Harmonic k has an amplitude proportional to (-1)^(k+1)/k, scaled so that the peak-to-peak of the eight-term sum itself equals the amplitude asked for. The sweep applies the same amplitude to both rails, from 0 to 180 mV in 20 mV steps. Data run at 1 Gbps with PRBS7 (x^7 + x^6 + 1, seed 0x7F), 127 bits a period.

### One-bit trajectory

A noiseless run with one rising and one falling input edge, 1 ns apart and with a largest step of 0.25 ps, gives the trajectory of the chain nodes and of every transistor terminal of the four cells, as the stage netlists are read for the model. For each output edge it records t_m, the time at which `out` crosses half the nominal supply, those voltages at samples 0.5 ps apart that end at t_m and start at least 10 ps ahead of the input ramp, and `in` and `out` on a 0.05 ps grid around the edge. The slope α is the slope of a straight line fitted to `out` within 0.5 ps of t_m.

### Extraction

Each transistor is simulated alone, with its drain, gate, source and bulk forced by DC sources to their voltages at a sample. Four copies of the device share those sources, and copy k has a 1 V AC source in series with terminal k, so that one AC analysis gives the 4×4 admittance Y = G + jωC, with currents flowing into the device. One deck runs every sample of a device, with `destroy all` after each analysis. The analysis runs at 1 GHz. At the last sample it also runs at 10 GHz, and the extraction fails when G or C differ by more than 1% between the two, which would mean that the device is not quasi-static. An operating point that needed gmin or source stepping, or fell back to the transient operating point, is counted and reported.

BSIM-CMG's operating-point variables (gm, gds, cgs, cgd, cds and their kin) are read at t_m for the report only, because they are not the whole device Jacobian (design review DR-14).

### Stamping and Kron reduction

Each stage is stamped by nodal analysis with currents leaving each node. Its extracted resistors and capacitors are stamped as they are, and each transistor's G and C at the sample are stamped at its four terminals, so that the transconductance of each pMOS and nMOS device stands on its own. The chain input and the clean ground carry no small-signal voltage. The rails carry the noise and become the right-hand side. Kron reduction removes every node inside a stage, which leaves a tridiagonal system in the four stage outputs. The Thomas algorithm solves it: the forward sweep of the paper's eqs. (27) and (28), whose first row divides b_1 by d_1, and back substitution. The inner nodes then follow from the reduced solution.

### Frozen and edge-resolved models

The frozen model is the paper's: for each harmonic ω of each rail, the system at t_m with Y = G + jωC gives the output phasor b'_Q(jω) per unit rail phasor.

The edge-resolved model integrates the same system along the edge, from the first sample to t_m, with G and C taken at each sample and linearly between samples. Backward Euler acts on the charges, so that d(C v)/dt is used, in four steps between samples, and each step is reduced and solved by the Thomas algorithm. The run starts from the phasor response of the first sample's system. It runs once with the rail driven by sin(ωτ) and once by cos(ωτ), with τ = 0 at t_m, which gives the response at t_m for any phase of that harmonic. The zero-frequency run holds the rail at 1 V. The bound applies to this model.

### TIE and PSIJ

Four inverting stages make the output follow the input, so each output edge of the pattern lies at its input ramp's start plus the one-bit run's delay from ramp start to t_m for that direction. At each edge the responses of all harmonics of both rails are superposed with the noise's phase at that edge. TIE is the noise voltage at t_m divided by α, with the sign that makes a positive voltage on a rising edge an early crossing. PSIJ is the peak-to-peak of TIE over the edges of one direction, reported separately for rising and falling output edges.

### Reference transients

The ngspice reference runs the whole pattern with the summed harmonics on the rails, one transient for each amplitude, and takes TIE as the shift of each output crossing of VDD/2 against the noiseless run at 0 mV. The amplitudes run as parallel processes of one ngspice thread each. The largest step of the transients is chosen by the step study (`make psij-study`). At tt_700mv_25c, ss_560mv_100c and ff_770mv_0c the 127-bit pattern runs at 0, 20 and 180 mV with several steps against a run at 0.1 ps and reltol 1e-4. Each corner chooses the largest step whose crossings stay within 0.1 ps, a fifth of the bound's 0.5 ps floor, and the transients run at every corner with the least of the three. A noiseless run with no output crossing, a differing count of crossings between a noisy run and the noiseless one, a missing run and an ngspice output that does not read all fail.

Every transient, trajectory, extraction and operating-point run is cached under build/cache by the text of its deck, with the header's and the netlist's text in place of their paths, and by the code of the module that measures it. The cached entry keeps the ngspice CPU seconds of the run that made it, never a waveform. The trajectory, reference and extraction modules import no model code, so a fault patch that changes the model finds every ngspice result in the cache.

### Judging the model

An amplitude is small-signal for one edge direction when ngspice's PSIJ divided by the amplitude lies within 10% of the same ratio at 20 mV, decided from the ngspice results alone. At every small-signal amplitude the edge-resolved model must hold |PSIJ_model − PSIJ_ngspice| ≤ max(15% of PSIJ_ngspice, 0.5 ps). The bench prints these figures:

| Figure | Meaning |
| --- | --- |
| `bound_ratio_rise`, `bound_ratio_fall` | the worst ratio of the edge-resolved model's error to its bound over the small-signal amplitudes; the bound holds at 1 or less |
| `small_signal_amplitudes` | the smaller of the two directions' counts of small-signal amplitudes |
| `frozen_ratio_rise`, `frozen_ratio_fall` | the same ratio for the frozen model, with no bound |
| `speedup` | the ngspice CPU seconds of the sweep's transients over the model's, which count the trajectory, the extraction, the stamping and the superposition |

`uvdrop psij zero` compares the edge-resolved model at zero frequency with one-bit ngspice runs whose supply or ground is held 10 mV higher. The model's TIE per volt of each rail on each edge direction must lie within 10% of ngspice's, which catches a factor of 2 or a swapped sign in the extraction or the stamp.

signoff/psij.toml includes the locked signoff/psij.limits.toml and runs the bench `chain` at tt_700mv_25c with `python -m uvdrop psij chain`, so that a fault's patched copy of the project runs its own model code. Under signoff the decks take signoff's header and cell netlist. The three faults are patches in tests/faults/, each of which must push the bound's figures past 1:

| Fault | The patch changes |
| --- | --- |
| pmos_gm_sign | the sign of every pMOS transconductance term in the stamp |
| first_harmonic_only | the model superposes only the first harmonic of each source |
| slope_at_input | α is taken from the input at its mid-point |

### Commands

| Command | Does |
| --- | --- |
| `make psij` | `uvdrop psij chain` and `uvdrop psij zero` at tt_700mv_25c, into build/psij/tt_700mv_25c/ |
| `make psij-zero` | the zero-frequency comparison alone, as CI runs it |
| `make psij-study` | `uvdrop psij study`, the step study of the reference transients at the three corners, into build/psij/step_study_CORNER.json |
| `make psij-budget` | the chain with 1,000 bits at the ten amplitudes, for the speed-up budget of 100 |
| `make psij-corners` | the chain at the eight other corners, into build/psij/corners/ |
| `make psij-report` | reports/psij.md from the results above, and the plot of PSIJ against amplitude in build/reports/ |

`uvdrop psij chain --corner CORNER [--bits N] [--jobs N] [--out FILE]` runs at any of the nine corners, always with the step that the studies chose. The report "Jitter model of the INVx1 to INVx8 chain" gives the figures of the last runs. Only tt_700mv_25c is signed off, because the locked limits hold that corner alone.

## Error report

`uvdrop report` collects the relative error of the written tables from three sources of one sign-off run and draws a histogram for each arc class. Every error is in percent of its reference.

| Source | Read from | Error | Corners |
| --- | --- | --- | --- |
| the kit's tables | own_ps and kit_ps of every row of models/reference.CORNER.csv in signoff's run folder | (own_ps - kit_ps) / kit_ps | the nominal corners of the run |
| direct runs | table_ps and ngspice_ps of the arcs items in the run's report.json, one grid point and one point between grid points of every table | (table_ps - ngspice_ps) / ngspice_ps | every corner of the run |
| refinement residuals | centres_pct of each table in the arc results of the job list, the residual at every grid-cell centre of the last pass | (interpolated - simulated) / simulated | every corner of the job list |

The corners of the run are those that the arcs items name. Its nominal corners are those among them at which the kit ships tables (tt_700mv_25c, ss_630mv_100c and ff_770mv_0c), and reference tables of other corners are not read. Where ngspice_ps holds two different values, the one nearer the table value is the reference. For a group without `when` they are the least and the largest over the side states, and the table holds the largest. In the run of the report "Whole R library", for one state of FAx1's CI to SN at ss_560mv_100c, 10 ps and 0.72 fF, whose output is kicked past 10% of VDD before its edge, signoff gave slews of 49.9 and 88.59 ps, apparently from the last and the first crossing of the lower trip point. The table's 49.62 ps is measured from the last crossing (see Stimulus and measurement).

### Classes

Each of cell_rise, cell_fall, rise_transition and fall_transition is split into unate and non-unate arcs, which gives eight classes. A pair of related pin and output is non-unate when its side states differ in sense (XNOR2xp5, and FAx1 from its inputs to SN), as the arcs derived from the catalogue say. Every timing group and side state of a pair falls in the pair's class. The related pin is taken from the derived arcs, so a group whose related pin is an output of the cell is classed in the same way.

A signoff item is named CELL/CORNER/QUANTITY/ARC/EDGE, with an optional last part for a point between grid points. The quantity delay gives cell_rise or cell_fall and slew gives rise_transition or fall_transition, by the output edge. ARC is RELATED-OUTPUT, followed by @ and the condition for a conditional group (`A-Y@!B`). A reference row names the cell, the arc in the same form and the table. Items of the arcs check that hold no table value (capacitance and leakage) are not read.

### Output

The report writes one PNG per source, with a panel per class, into the folder given by `--figures` (default build/reports/), and the markdown file given by `--out` (default reports/droop_r.md). Its first line names `uvdrop report` and the command that was run. The title is given by `--title` (`make report` gives "Whole R library"), and the words given by `--run` (the run's command, commit and date) follow it. For each source a table gives the count, the median and the worst error of each class, the worst being the error of largest magnitude with its sign and its place. The direct runs also get a table per corner. Each file given by `--section` is appended as it is, so that other sections of a review can share the report.

### Faults

The command stops with one line and writes nothing in these cases:

- report.json has no arcs check, or the check holds no item with table_ps and ngspice_ps;
- an item or reference row names an unknown cell, corner, pin pair, condition or table, or holds a value that is not a number or a reference of zero;
- the reference table of a nominal corner of the run is missing, has another header or holds no row;
- an arc result of the job list is missing or garbled, or holds a number of residuals other than its count of centres;
- the job list and the signoff run hold different cells or corners;
- a class of a cell that the run holds has no error in one of the sources;
- a section file is missing.

## Continuous integration

.ci/run installs the Debian packages that it needs where they are missing (make, util-linux for flock, patch and python3-venv), creates the environment, runs `make test`, builds the sample from an empty cache, runs ECSM playback, report_dcalc, the timed paths and the SDF check on it with `make check-sample`, runs `signoff run signoff/sample.toml` and `signoff run signoff/psij.toml` with its three faults, compares the jitter model with ngspice at zero frequency with `make psij-zero`, and prints signoff/pending. It sets HOME to an empty folder of its own and uses as many make jobs as `nproc` gives. It fails when a step fails, a miss of a check that the pending list does not name included, when a signoff run's last line is neither `SIGNOFF PASS` nor `SIGNOFF OPEN`, and when signoff/pending holds a row that excuses an accuracy check. Each step prints its start time, and the report "Sample characterisation" gives the time of each step on 2 cores against the budget of 45 minutes.
