Second review of the plan
=========================

The cases below came from a second reading of the plan and the specification. Each entry
says what fails, what was run or reasoned to show it, and where it stands.

FAx1 input-to-SN delay with unequal loads
-----------------------------------------

SN switches only after CON, so a direct A, B or CI to SN table characterised with both
outputs at the same load carries the delay of charging that load on CON too. The test
test_fax1_sum_delay_depends_on_the_carry_load runs A rising with B high and CI low, a 20 ps
input and 11.52 fF on SN at tt_700mv_25c. It gave an A to SN delay of 131.8 ps with 1.44 fF
on CON and 235.0 ps with 11.52 fF on CON (``pytest tests/test_simulation.py -k fax1`` at
commit 67ecf32, 2026-12-19). A table
measured with equal loads is therefore about 100 ps late for a light CON under a heavy SN,
and maximum-delay analysis takes it over the correct path through CON.

Where CON switches (the other two inputs differ), the direct input-to-SN groups are to be
left out and SN timed through the input-to-CON and CON-to-SN groups. Direct groups stay where
CON is static. The timed-path design gets a path with a heavy SN and a light CON. FAx1 is
not characterised yet, and the rule stands on the pending list.

Unconditional groups over side states refined apart
---------------------------------------------------

Each side state of a unate pair is its own job with its own refined grid, so the states of
one pair share no full set of points, and the point-by-point largest value is never tested
between points. Two states crossing between grid points give a largest-value table that
misses the bound midway. The states of a pair are to be refined together on one shared
grid with the largest-value tables in the centre test. The Liberty writer stops with a
message when the states of a pair were refined on different grids. The cells with such
groups (AOI221xp5, MAJx2, FAx1 to CON) are not characterised yet, and the rule stands on the
pending list.

ECSM waveforms in unconditional groups
--------------------------------------

A worst-of-states group takes its largest delay from one state and its largest slew from
another, so no simulated waveform satisfies both identities. The writer puts ECSM groups
only in timing groups whose tables come from one simulated state. Unconditional groups over
several states carry NLDM tables only, and every state keeps its waveform in its
conditional group.

Cache entries after a change of the measurement code
----------------------------------------------------

The cache stored parsed results keyed by deck, models, netlist and ngspice version, so a
corrected parser would have been bypassed by a warm cache. The key now also holds the
digest of the code that renders decks and parses results, so any change to it misses the
cache and simulates again.
