# uvdrop

uvdrop re-characterises ASAP7 standard cells with ngspice at supply-droop corners. It writes Liberty with NLDM delay and slew tables and ECSM voltage waveforms that OpenSTA and Yosys read. Every number in a written library comes from the project's own ngspice runs on the kit's extracted cell netlists.

Release 1 covers the R flavour at nine corners: the three process corners of the kit at their nominal supply, and each 35 mV and 70 mV below it. Release 2 adds a model of the power-supply-induced jitter of an INVx1 to INVx8 buffer chain by the Thomas-algorithm method, checked against ngspice transients with the same noise on the rails. The CI sample is INVx1 and XNOR2xp5 at tt_700mv_25c, tt_630mv_25c, ss_560mv_100c and ff_770mv_0c. The reference manual and the design review table are in doc/.

## Requirements

| Tool | Use |
| --- | --- |
| ASAP7 in `$PDK_ROOT/asap7` | BSIM-CMG models, the OSDI module and the cell netlists |
| ASAP7 platform in `$FLOW_HOME/platforms/asap7` | Liberty headers, index vectors and the LEF |
| ngspice 45 with OSDI | every simulation |
| OpenSTA (`sta`) and Yosys | reading the written Liberty |
| `signoff` | the project's sign-off of the written libraries and of the jitter model |
| Python 3.11, GNU make | the package and its job control |

The Python packages are numpy, liberty-parser, matplotlib, spicelib and pytest, installed from PyPI into build/venv by `make venv`. matplotlib draws the figures of `uvdrop report` and the plot of `uvdrop psij report`, and spicelib reads the binary raw files of ngspice that the checks write. The design also names scipy. No code imports it yet, so it is not installed, and it is added with the first code that imports it.

`signoff` is the machine's sign-off command and the project needs it. It simulates every table again with ngspice and judges the libraries, and it judges the jitter model's figures and plants its faults. Only a run whose last line is `SIGNOFF PASS` is signed off.

## Use

Build the sample libraries on this machine's kit:

    make -j$(nproc) sample

Run the tests:

    make test

The sample libraries are written to build/sample/lib/R/CORNER/. `make lib` builds all nine cells at all nine corners into build/lib/R/CORNER/. Sign them off with

    signoff run signoff/sample.toml
    signoff run signoff/droop_r.toml

After `make lib`, these targets cover what signoff does not:

| Target | Does |
| --- | --- |
| `make check-carry` | compares FAx1's CON to SN tables, which signoff does not simulate, with fresh ngspice runs |
| `make -j3 con-sweep` | measures how far FAx1's delays from A, B and CI to SN move with the load on CON |
| `make report` | writes the error histograms by arc class of the droop_r sign-off and reports/droop_r.md |
| `make check-lib` | on the whole library: plays the ECSM waveforms back through the receiver models of the receiving cells, compares report_dcalc with ngspice, times FAx1's sum through its carry, times the five worst paths of tests/cases/paths_cells.v against ngspice, and reads its SDF back |
| `make check-map-lib` | maps the parity tree of tests/cases/parity_tree.v onto each library with Yosys and proves it against the RTL |
| `make capacitance-study` | runs report_dcalc and the timed paths on the whole library written with each of the five definitions of the single pin capacitance |
| `make kit-library` | merges the kit's own tables of the nine cells at its three nominal corners, for the timed paths beside the project's library (`make check-paths-kit`) |

`make check-sample` runs ECSM playback, report_dcalc, the timed paths and the SDF check on the sample after `make sample`, and CI runs it as a gate. `make checks-report` and `make paths-report` write their sections into reports/checks_r.md and reports/paths_r.md. A miss of an accuracy check fails it unless its case is listed by name, with its measured error, in signoff/pending. Yosys's ABC maps the parity tree onto none of the written libraries, so the mapping check is not part of `make check-sample` and stands in signoff/pending as a fault of the tool. The reference manual in doc/ describes each check.

Each characterisation job is one arc, or the side states of one unate pair, at one corner. `RUN` prefixes every job, so that a batch scheduler can take them:

    make -j200 lib RUN="srun -n1 -c1"

The jitter model runs on its own, with no library built:

    make psij
    signoff run signoff/psij.toml

`make psij` compares the model with ngspice at every amplitude of the first example at tt_700mv_25c and at zero frequency. signoff/psij.toml runs the same bench, judges its bound and plants the model's three faults, and CI runs it and `make psij-zero` after the sample. `make psij-study`, `make psij-budget` and `make psij-report` write the step study, the 1,000-bit speed-up run and reports/psij.md. `make psij-corners` runs the chain at the eight other corners, which only the project's own runs cover, since the locked limits of signoff/psij.toml hold tt_700mv_25c alone.

One build runs in a clone at a time. A second `make` started while it runs stops with one line and leaves the first one's results alone.

## Unmet figures

signoff/pending lists every cell, corner, check and fault of the specification that is not built yet. No release is cut while it holds a row.
