Method
======

Every value in the written library is measured by the project's own ngspice
runs on the extracted netlist of the cell, at the corner's process, supply and
temperature. The kit's Liberty gives the thresholds, units, templates, index
values and the degradation fraction, and its tables are read only for the
comparison report.

Simulation
----------

ngspice 45 runs inside each worker process through libngspice. A worker
process holds one deck (``decks/cell.sp``, one cell at one corner) for its
life, and applies every point by ``alter`` on the PWL sources of the inputs
and on the load capacitor, followed by ``tran``. It loads the deck at the first
run that the cache cannot answer, so a rebuild that changes nothing loads no
deck. Items are grouped by deck. A worker whose deck has no item left ends,
and a fresh process takes the deck with the most items waiting for each of
its workers, because every further deck loaded into one libngspice process
loads more slowly than the last (8, 25 and 40 s for the first three).

===========================  ==================================================
Setting                      Value
===========================  ==================================================
models                       ``libs.tech/combined/sky130.lib.spice``, section of the corner's process
netlist                      ``build/netlists/extracted/CELL.spice`` from ``signoff extract``
options                      ``noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09``
maximum transient step       0.05 ns
threads                      one per run (``set num_threads=1``)
load of constraint runs      the smallest load index of the cell's delay tables in the kit (0.5 fF for both cells)
===========================  ==================================================

The options are those that signoff uses for its own arcs, so that the tables
and signoff's runs agree. A run whose output holds an ngspice error, a failed
alter, a time-step abort or a waveform that cannot be measured returns a
failure with its text. A failed run never gets a value, and an arc with a
failed point is left out of the library and named by ``vicorner liberty``.

Some failures end the whole run instead of one point, because no later item
could get past them:

==========================================  ==================================================
Failure                                     Handling
==========================================  ==================================================
a netlist that is empty, lacks the cell's   the parent stops before any worker starts, naming
``.subckt`` or is cut before its ``.ends``  the file (``vicorner.netlist.check``)
a missing model or included file            the parent stops before any worker starts, naming
                                            the file
a deck that ngspice does not load           the worker reports it and the run stops, naming
                                            the netlist
ngspice says it cannot recover              the session is never called again in that process,
                                            and the run stops
a worker process that ends while it holds   the run stops, naming the item, with the cache rows
an item                                     of every finished item kept
==========================================  ==================================================

Workers are plain processes fed one item at a time through a pipe. The parent
waits on the pipes and on the process sentinels together, so a worker that
dies wakes it at once. A worker ends with its parent (``PR_SET_PDEATHSIG``)
and ignores the terminal's interrupt, which the parent handles.

``vicorner characterise`` exits non-zero when an item failed, unless the
item's cell or arc stands on ``signoff/pending`` by name. ``vicorner liberty``
refuses to write a library that leaves out a cell or arc of the run that the
pending list does not name, and keeps the previous file. A row covers a name
when the last part of its key is that name or a leading part of it (a cell, or
``CELL/PIN-RELATED`` for an arc), or when it is signoff's
``liberty:CELL/CORNER/present`` row. Every error reaches the user as one line
that names its cause and file or item, and ``--debug`` adds the traceback.

The kit's numbers are range-checked when its header is read. Each threshold
lies strictly between 0 and 100, each lower slew threshold lies below its
upper one, the delay thresholds lie between the slew thresholds of their edge,
``slew_derate_from_library`` lies in (0, 1], and ``violation_delay_degrade_pct``
lies strictly between 0 and 100. A value outside stops the run, naming the
attribute and the file.

Criterion
---------

The data pin moves to the value v at setup S before the reference edge, or
leaves v at hold H after it. S and H are taken between 50% points, and both
are positive when the data is safe. The reference edge is CLK rising for the
flip-flops (dfxtp_4, dfrtp_2, sdfxtp_1 and edfxtp_1) and GATE falling (the
closing edge) for dlxtp_1.

==========================  ====================================================
Term                        Definition
==========================  ====================================================
expected Q                  ``next_state`` (flop) or ``data_in`` (latch) with the pin at v
start state                 an earlier edge loads the opposite of the expected Q
d_ref                       flop: CLK to Q with the data 3 ns ahead (longer at slews past 1.5 ns, see Resolution and the bound B) and never leaving; latch: D to Q while transparent, D as far before GATE falls
pass                        Q crosses 50% toward the expected value no later than (1 + f) d_ref after the reference, does not cross back before the window end, and lies within 10% of VDD of its rail at the window end
reference of the push-out   flop: the CLK edge; latch: the D edge, so GATE falling is only the origin of S and H
window end                  the test edge plus 4 d_ref
f                           ``violation_delay_degrade_pct`` of the kit's constraint groups, 10%
==========================  ====================================================

A Q that does not start within 10% of VDD of the opposite rail makes the run a
failure, not a fail, because the start state was not set.

dlxtp_1's setup of D falling depends on the value the latch held before its
gate opened, because the node between its two feedback nfets keeps that charge
while the gate is open. A latch that held 1 needs the larger setup. Each run
starts from ngspice's operating point with the gate closed, which with D at 1
and the bench's KLU solver stores 1, so the library holds the larger value.
``tests/test_latch_start.py`` holds that start at every corner with a library.
A corner whose operating point stores 0 needs a stimulus that sets the stored
value before it gets a library.

Side states
-----------

Each constraint arc is characterised at every side state that its ``when``
allows with the clear inactive. The cell's description lists the states, and
reading it fails when the list differs from what the ``when`` allows.

==========  =====  ========================  ==================================
Cell        Pin    ``when``                  Side states
==========  =====  ========================  ==================================
dfrtp_2     D      ``RESET_B``               RESET_B = 1
sdfxtp_1    D      ``!SCE``                  SCE = 0 with SCD = 0 or 1
sdfxtp_1    SCD    ``SCE``                   SCE = 1 with D = 0 or 1
sdfxtp_1    SCE    ``(D&!SCD) | (!D&SCD)``   D = 1 and SCD = 0, D = 0 and SCD = 1
edfxtp_1    D      ``DE``                    DE = 1
edfxtp_1    DE     ``(D&!Q) | (!D&Q)``       D = 1 and Q = 0, D = 0 and Q = 1
==========  =====  ========================  ==================================

The expected Q is ``next_state`` at the side state with the pin at v. Q
before the test edge is the state's own Q where it names one, and otherwise
the opposite of the expected Q. The state-setting edge keeps the pin values of
the test where they store that Q whatever Q held before, and otherwise changes
as few pins as it can, taken in input order. Only edfxtp_1's DE arc needs a
change: the state-setting edge sees DE = 1 and D equal to the Q to be stored,
and both pins move to their test values 1 ns after the end of that clock
ramp, while CLK is high, so nothing is captured. The test edge then follows
1 ns plus one data ramp later than the stimulus section gives, and every other
arc keeps that section's timing.

Where the expected Q is the stored one (DE falling, v = 0), Q must hold. Such
a run passes when Q stays within 10% of VDD of its rail from the start of the
test clock ramp to the window end. Its d_ref is taken with the pin settled at
the other level, which makes the cell capture D, so the window covers the time
that a capture would take.

The Liberty value is the largest over the side states. At each point the state
that was worst at the value before is bisected first, and every other state is
run once at the value found. A state that passes there has no larger value. A
state that fails is bisected from that value and becomes the worst. This
equals the largest of full bisections wherever pass and fail are monotone in
the value, which the bisection assumes anyway, and it costs one run and one
d_ref for a state that is not the worst. A state without a value leaves the
point without one. The results keep the worst state of every value.

Stimulus
--------

Every source is a PWL ramp whose full swing lasts the 20% to 80% slew divided
by 0.6 (the kit's thresholds, ``slew_derate_from_library`` 1.0). PWL times must
increase strictly. A source that breaks this stops the run with an error that
names the source.

With T the larger of the bracket's half width and 3 ns (the frame), rc and rd
the full clock and data ramps, L the data lead (3.5 ns) and g = 1 ns, the
state-setting edge is placed at 0.5 ns plus rc/2. Side pins that differ from
the state-setting values move 1 ns after that edge's ramp ends, which delays
the rest by s = 1 ns + rd (s = 0 without a side phase). The flop's clock falls
back to idle at s + rc + g after the state-setting edge, and the data may first
move g after that fall has ended. The test edge follows that point by
1.5 rd + L + T. The latch's gate opens at the state-setting edge and closes at
the test edge. For setup the data makes one transition, to v, at S before the
test edge. For hold it reaches v as soon as it may move and leaves at H after
the test edge, so at the bracket's earliest leave it has sat at v for L, and
for every H it has sat there longer. The state-setting edge therefore lies
more than one full clock ramp, one full data ramp, L and T ahead of the test
edge, and a hold's data reaches v only after the state is set, at every slew
of every committed grid (``tests/test_stimulus_grids.py`` builds every hold
stimulus of the committed libraries and grid files at both bracket ends, for
the first half width and the widest after two doublings).

The flop's clock falls at a fixed time after the state-setting phase, not at
the middle of the frame. With the fall at the middle, the order of the fall and
the data's first move changed with the frame, and edfxtp_1's DE hold of v = 0
(D = 0, Q = 1, 1.5 ns slews) moved from -183.00 ps with a 6 ns frame to
-195.75 ps with 12 ns. Reading the internal nodes 0.6 ns before the test edge
showed the cause: the middle nodes of the two keeper stacks (``a_1077_413`` in
the master, ``a_1500_413`` in the slave, each between two series pfets that are
both off) float, and held 2.06 V at 3 and 6 ns, where the clock fell before DE
moved, and 0.88 V at 12 ns and 0.86 V at 24 ns, where it fell after. With the
fall fixed before the data moves, the same hold gave -182.75, -183.00, -183.25
and -183.50 ps at 3, 6, 12 and 24 ns frames, -183.00 and -183.25 ps with the
data lead doubled to 7 and 14 ns, and the floating nodes stayed at 2.06 V.
This was a probe on the project's bench outside the package (2026-12-21,
commit 78c977b for the new timing and its parent for the old one), and
``vicorner resolution`` repeats the frame and lead doublings for every cell.

Bisection
---------

Each value is bisected with the other side of the data fixed. The first
bracket is [-1 ns, +1 ns]. Both ends are simulated first, and an end that does
not hold doubles T, at most three times (8 ns). After that the item ends with
``bisection not bracketed`` and no value. Bracket ends lie on a lattice of
0.25 ps, so a 2 ns bracket closes in 13 steps (12 where the boundary allows),
and the reported value is the pass end of the last interval. The stimulus
stays timed for a bracket of at least 3 ns either side, so every run of a value
inside it has the same sources whatever bracket found it.

The setup and hold tables of one captured value of an arc are one work item,
so the two share their d_ref runs. Inside a table the values are found in
index order, rows by clock slew and columns by data slew, and each bracket is
seeded from the values found before it. It then widens on the lattice until
both ends hold.

=================================  =====================================  ==========
Value                              Seed                                   Window
=================================  =====================================  ==========
first of the table                 none, the [-T, +T] bracket             none
first row                          the value before plus its step, or     32 ps
                                   the value before alone for the second
first column                       the value of the row before            64 ps
inside the table                   the value before plus the step that    4 ps
                                   the row before took between the same
                                   columns
=================================  =====================================  ==========

A point that the committed Liberty sample holds is seeded from the sample's
value instead, with a window of one lattice step, so a rebuild in CI closes an
unchanged value in three runs. A value that moved widens from there as any
seeded bracket does, and the final interval is simulated at both ends either
way, so ``rebuilt`` still compares two independent results.

The windows come from replaying the bisection on this corner's measured tables
(``runs/bench_tt_025C_1v80.md``). Because a table runs in a fixed order on
one worker, a value does not depend on how many workers ran the corner
(``tests/test_workers.py``).

Contours
--------

A contour is traced for every arc (cell, constrained pin, data edge) and grid
point, at the worst side state of the setup and, where it differs, at that of
the hold. The independent value that a traced state lacks (the hold of the
worst setup's state, say) is bisected first. S is bisected at a fixed list of H values, and H
at the matching list of S values. Each list runs from the independent value
out to 3 ns by the shares 0.01, 0.02, 0.03, 0.045, 0.06, 0.08, 0.1, 0.125,
0.15, 0.18, 0.22, 0.27, 0.34, 0.44, 0.58, 0.77 and 1 of the way, dense near
the independent value, where the knee lies. A list of one family seeds each
bracket from the previous value, as a table row does.

The data pulse is the envelope of its two ramps: the lower envelope of the
ramp to v and the ramp back for a high pulse, the upper one for a low pulse.
Where the ramps overlap, the pulse is a runt, and its peak (as a share of the
swing) is written with the point.

Along the contour, u = (H - S) / sqrt 2 always grows, because S falls as H
rises. Points closer than 1 ps are averaged into one knot, because two
bisections that close carry lattice noise that makes the cubic's slopes swing.
H and S are each fitted against u with the monotone cubic of Fritsch and
Carlson (PCHIP), which is monotone wherever the points are and adds no
extremum of its own. The knee is the point of the fitted curve where dS/dH is
-1. The measured contours are not monotone everywhere. Near the knee the hold
can dip as the setup shrinks, and beyond it the setup can rise by a few ps as
the hold grows. Where they step back the fit follows the points, because a fit
forced monotone there would miss them by up to 9.7 ps
(``runs/contours_tt_025C_1v80.md``).

The fixed lists alone left the fit up to 20 ps from the contour where it bends
sharply or steps back (the unseen report of the first release, ``runs/unseen_tt_025C_1v80_first_release.md`` at commit 53c51c5). Each
contour is therefore densified: the point halfway along u between every pair
of fitted points is bisected and joins the contour, and where it lay more than
B/4 from the fit, the two places halfway to its neighbours are bisected too,
for at most six rounds. With B instead of B/4 and three rounds, ten of 9,848
unseen contour points still missed, by up to 5.35 ps
(the unseen report of the second release, ``runs/unseen_tt_025C_1v80_second_release.md`` at commit 53c51c5), and with B/2 one still
missed, by 2.10 ps (the unseen report of the third release, ``runs/unseen_tt_025C_1v80_third_release.md`` at commit 53c51c5). With B/4
and six rounds none of 10,370 missed, and the worst lay 1.65 ps from the fit
(``runs/unseen_tt_025C_1v80.md``). The unseen check probes halfway between the
final points, which no run has visited.

Contour files are written to ``contours/CORNER/CELL/PIN_EDGE__RELATED.csv``
with one row a point and the columns ``clock_slew_ns data_slew_ns setup_ns
hold_ns side_state bracket_ns pulse_peak d_ref_ns``. A release run traces
the contour of every arc and captured value at each of the kit's own 3 by 3
constraint grid points (``--contours kit``), with a second contour where the
worst side states of setup and hold differ, and commits the files. At
tt_025C_1v80 that is 170 contours, 600 to 700 transients each, in the 3,115 s
characterisation of the release run on 8 workers (commit ecb923b,
2026-12-21). CI traces one contour, dfxtp_4's D rising at its middle grid
point, into ``build/contours``.

Grid refinement
---------------

A release run (``make release``) refines every constraint table on its own.
It bisects at the midpoint of every interval of each axis, on every grid line
of the other axis, and adds the midpoint to its axis where the table's linear
interpolation along that line misses the direct value by more than 90% of the
bound between points (5% of it or 2 ps, whichever is larger). It also probes inside every grid cell at a quarter
and at three quarters along both axes, and at the centre of every cell but the
last (whose centre is an unseen point), and an inside probe that misses adds
both midpoints of its cell. Line midpoints alone left two unseen points inside
cells 0.14 ps past their bound
(the unseen report of the first release, ``runs/unseen_tt_025C_1v80_first_release.md`` at commit 53c51c5), and cell centres did not find
them, because the bound shrinks with the value toward the cell's low corner.
The 90% leaves room for the points between probes. With the full bound, the
quarter and half probes of one cell of dfrtp_2's setup table at v = 0 lay
1.92 and 1.94 ps from the interpolation against a 2 ps bound (the probe log
of the refinement run of commit aef2172), and its unseen point at one third
missed by 2.08 ps
(the first unseen report of dfrtp_2, sdfxtp_1 and edfxtp_1, ``runs/unseen_tt_025C_1v80_dfrtp_sdfxtp_edfxtp_first_release.md`` at commit 9f8432b). The three cells' grids were refined from the kit's with the full bound
(the refinement report of dfrtp_2, sdfxtp_1 and edfxtp_1 with the full bound, ``runs/refine_tt_025C_1v80_dfrtp_sdfxtp_edfxtp.md`` at commit 9f8432b) and then again from
there with 90% (the refinement report of dfrtp_2, sdfxtp_1 and edfxtp_1 with the 90% margin, ``runs/refine_tt_025C_1v80_dfrtp_sdfxtp_edfxtp_margin.md`` at commit 9f8432b).
The release of tt_025C_1v80 on the current stimulus (commit ecb923b,
2026-12-21, 8 workers) refined all five cells again from the committed
library's index values with the 90% margin. Its three rounds checked 5,749,
6,141 and 6,259 probes, of which 11, 3 and 0 missed, and grew 7 and then 2 of
the 32 tables, in 1,148 s (``runs/refine_tt_025C_1v80.md``). Every unseen
point of the written library and of its committed contour files was then
bisected, 1,214 table points and 12,003 contour points, and none missed. The
worst table error was +16.37 ps against its bound of 5% (edfxtp_1's D hold of
v = 1 at 1.375 and 1 ns), and the worst contour error 1.65 ps
(``runs/unseen_tt_025C_1v80.md``, 2,625 s on 8 workers pinned to 6 cores). The 144 playback
points of the contour files all lay on the pass boundary within B/2. A first
playback, of contour files that kept setup and hold to 10 fs, failed one
point: dfrtp_2's knee point of D rising at 0.5 ns slews was traced at a fixed
hold of 0.014433 ns, written as 0.01443 ns, and failed there, so the files now
keep 1 fs, the precision of a densified point's fixed side. The library's
change from the one before (``runs/change_tt_025C_1v80.md``): setups moved by
at most 1.00 ps, holds by a median of 0.25 ps and at most -6.00 ps (dfrtp_2's
hold of v = 1 at 0.07125 and 1.5 ns, where a doubled frame or data lead moves
it 0.25 ps, a probe on the project's bench outside the package), and delays
and transitions not at all.

A probe is decided by two runs at the ends of its margin (``vicorner refine
--probes ends``, the default) instead of a bisection: it passes where every
side state passes at the highest lattice value inside the margin and one
fails a lattice step below the lowest. The margin is taken at each lattice
value, as it is for a bisected value, so the two runs give the bisection's
verdict wherever pass and fail are monotone in the value, with a d_ref and
two runs where a bisection from the table's value takes about twelve. A miss
found this way is known only to exceed the margin, so a table that still
misses is listed by its margin, as a least error. ``--probes bisect`` bisects
every probe, as the refinements of tt_025C_1v80 and tt_n40C_1v80 did.

The table is then characterised on the larger grid and refined again, for at
most six rounds, and an axis grows to at most 17 index values. A table that
still misses at 17 values, or after the last round, is named with its worst
miss and fails ``vicorner refine``. The committed Liberty sample carries the refined index
values, and CI rebuilds at them without refining.

Unseen points and playback
--------------------------

``vicorner check unseen`` bisects directly at points that no table or fit was
built from, and its runs never feed a table.

==================  ==========================================================  ======================
Points              Place                                                        Bound
==================  ==========================================================  ======================
table               one third along both axes of every grid cell, and the        5% or 2 ps, whichever
                    centre of the last cell                                       is larger
contour             halfway along u between adjacent fitted points               B = 2 ps
==================  ==========================================================  ======================

A table point is compared with the written Liberty, interpolated bilinearly.
A contour point is bisected in S at the fitted H where the curve is flatter
than -1, and in H at the fitted S where it is steeper, and compared with the
fit. A point without a value is a miss. Any miss fails the check, and CI.

In CI the check runs with ``--ends``. Each point is then decided by runs at the
two ends of its allowed interval on the 0.25 ps lattice instead of a
bisection: it passes when every side state passes at the upper end and one
fails a lattice step below the lower end. Wherever pass and fail are monotone
in the value, which the bisection assumes anyway, the verdict is the
bisection's, and it costs two or three runs and a d_ref instead of a bisection
(8.64 transients a value in ``runs/bench_tt_025C_1v80.md``).

A point that passes then runs twice more, and the two runs only bin its
error. The error is the table's or the fit's value less the boundary, in units
of the point's own bound (5% of the boundary or 2 ps, whichever is larger, or
B). The first run is at the value itself and the second half the bound away,
on the side the first leaves open, so the error lands in one of four bins half
the bound wide from -1 to +1. Both values are rounded down onto the lattice,
to the highest lattice value whose error still reaches the bin's edge, so a
boundary on an edge is counted in the bin above it. A point that fails at the
upper end is counted below -1, one that passes below the lower end above +1,
and neither makes the two runs. At a value a table point passes when all of
its side states pass. A state that passed at a value is not run above it, and
one that failed is not run below it. A run that cannot be simulated fails its
point, which then has no bin. The report under ``build/reports`` and the CI
log give the bins for table and contour points. The release runs bisect every
point and bin the same errors in ps as well.

``vicorner check playback`` reads the committed contour files and simulates,
at every grid point, the first and last points along the curve and the point
nearest the knee. Each must pass as written and fail when the bisected side is
taken B short, so each lies on the pass boundary within B. The verdict is
one-sided, because a contour value is the pass end of a bisection. One more
run B/2 short of the value, or where the value fails up to two at B/2 and B
beyond it, places the error in bins of B/2 from -B to +B, so the two bins
below zero hold misses. An error of exactly B passes B short and is a miss, so
it is counted above +B. The playback report
(``build/reports/playback_CORNER.md``) gives the bins, and the command prints
them.

Liberty consumers and timed paths
---------------------------------

``synth/shift_register.v`` holds two eight-stage shift registers, one with an
asynchronous active-low reset. ``synth/map.tcl`` reads the written Liberty with
``read_liberty -lib`` and maps the registers with ``dfflibmap``, and each
register is renamed after the stage it holds. A unit test maps both onto the
committed Liberty sample, which signoff's ``rebuilt`` check holds equal to the
rebuilt library, and fails unless all eight registers are dfxtp_4 (dfrtp_2
with the reset) and no Yosys cell is left.

``sta/reg2reg.tcl`` reads the Liberty and the mapped netlist, creates a
propagated clock with its input transition, puts a wire capacitance on the net
between stages 3 and 4, and reports the setup and hold check of that path for
each data edge. A unit test reads the report and fails unless every library
setup and hold that OpenSTA used equals the written table at the path's clock
and data slews, by the project's interpolation and, at one point, by a
bilinear sum written out in the test, and differs from the kit's table at the
same slews. A report line that does not parse fails the read.

``vicorner check paths`` runs the paths of ``sta/paths.toml`` through Yosys,
OpenSTA and ngspice on the built library.

=======  ==================  ==================  ==================
Cell     Clock slew (ns)     Net load (pF)       Data edges
=======  ==================  ==================  ==================
dfxtp_4  0.05, 0.1, 0.2      0, 0.05, 0.15       rise, fall
dfrtp_2  0.05, 0.1, 0.2      0, 0.05, 0.15       rise, fall
=======  ==================  ==================  ==================

The path bench (``decks/path.sp``) is a chain of three stages of the extracted
cell on one ideal clock ramp, with the net load on each stage's output and
dfrtp_2's RESET_B tied high. Two clock edges 2 ns apart load the opposite
value into the first two stages, the launching edge follows 2 ns later, and
the capturing edge one period after it. The clock has a 50% duty cycle in that
last period, as ``create_clock -period`` gives it.

=================  ================================================================
Figure             Definition
=================  ================================================================
data arrival       launching clock's 50% point to the capturing D's 50% point, with
                   the capturing edge 4 ns after launch
shortest period    least period, on a 1 ps lattice, at which the capturing stage
                   passes the constraint criterion, with d_ref its own clock to Q
                   in the 4 ns run
OpenSTA period     the report's period less its setup slack
=================  ================================================================

Each edge's figures, and the period of the worst edge, must lie within 10% of
ngspice's. A path that could not be mapped, timed or simulated fails the
check. The period bisection starts around OpenSTA's figure, which decides
which transients run and not the value wherever passing is monotone in the
period. The report ``runs/paths_tt_025C_1v80.md`` bins the errors.

At the 0.05 ns clock, ngspice's shortest periods depend on the duty cycle,
so the clock's high and low phases limit them as well as the setup. Half of
those periods (0.21 to 0.27 ns in ``runs/paths_tt_025C_1v80.md``, commit
4ce22f5) is about the kit's ``min_pulse_width`` of
dfxtp_4 at that slew. The written library has no pulse-width group, so
OpenSTA's period is set by the setup alone and lies 2.9 to 8.1% below
ngspice's there. Moving the capturing period's falling edge from 50% of the
period to 35% and 65% changed ngspice's shortest periods as follows.

=========  ==========  ==========  ==========  ==========
Cell       Data edge   35% (ns)    50% (ns)    65% (ns)
=========  ==========  ==========  ==========  ==========
dfxtp_4    rise        0.495       0.418       0.549
dfxtp_4    fall        0.452       0.483       0.659
dfrtp_2    rise        0.488       0.449       0.591
dfrtp_2    fall        0.519       0.534       0.682
=========  ==========  ==========  ==========  ==========

That was a probe on the working tree of commit 2c5033a (2026-12-20), with the
falling edge moved in the bench, and it was not committed. At the 0.2 ns
clock no such probe fits, because a 35% phase of a 0.71 ns period is shorter
than the 0.33 ns clock ramp, and the 50% clock at that period stays only
24 ps at each rail. Over all twelve path edges, ngspice's shortest period less
its arrival lies from 24.5 ps below to 34.9 ps above the library setup
(``runs/paths_tt_025C_1v80.md``). That difference holds the phases' effect and
the launching stage's own output waveform, which the library's ramp stands
for.

Planted faults
--------------

Each planted fault is a patch under ``tests/faults`` whose first lines say it
is a deliberate test bug, and a ``[[fault]]`` entry of
``signoff/vicorner.toml``. signoff applies it to a copy of the project and its
build, which runs ``python -m vicorner`` against the copy's own sources.

=============================  ==========================================================  =============================
Fault                          Patch                                                       Caught by
=============================  ==========================================================  =============================
setup and hold exchanged       the Liberty writer swaps ``setup_rising`` and                ``vicorner check unseen``
                               ``hold_rising`` on dfxtp_4's D arc
master transmission gate       the built dfxtp_4 netlist stacks each device of the master  signoff ``rebuilt``
                               latch's input transmission gate (X7, X25) as two of the
                               original length, doubling its length
=============================  ==========================================================  =============================

The transmission-gate build characterises dfxtp_4 alone and keeps the other
cells' results, because the patch changes no other netlist, and the copy's
cache holds the rest. Each build and command runs as many workers as the
cores it may use, so a machine pinned to 2 cores no longer loads a deck in
8 workers for each fault. Together the two changes took the faults check
from 509 s to 378 s of CI on 2 cores (``runs/bench_ci_steps.md``).

Resolution and the bound B
--------------------------

The resolution is the spread of one value when the lattice is shifted by a
quarter and by half of its step and when the maximum transient step is
halved. ``vicorner resolution`` measures it at the slowest slews of the
corner's grid, for both tests and both captured values of every arc, at the
first side state the cell's description lists
(``runs/resolution_tt_025C_1v80.md``, run of 2026-12-21 on commit 78c977b).

=========  ==================  ====================
Cell       Resolution (ps)     Maximum step (ns)
=========  ==================  ====================
dfxtp_4    0.19                0.05
dfrtp_2    0.25                0.05
sdfxtp_1   0.31                0.05
edfxtp_1   0.25                0.05
dlxtp_1    0.12                0.05
=========  ==================  ====================

All are below B/4 = 0.5 ps, so B is 2 ps and the maximum step stays at
0.05 ns. The run of commit 15270f3 (2026-12-21) measured 0.12 to 0.25 ps at
0.5 ns slews on the stimulus before the data lead.

d_ref is taken with the data's 50% point 3 ns before the edge, or later where
the full data and clock ramps would overlap: the lead is the larger of 3 ns and
half of each full ramp plus 0.5 ns, so the data ramp ends 0.5 ns before the
clock ramp begins. Up to 1.5 ns slews on both pins (the whole tt grid) the
lead stays 3 ns. The kit's ss grids run to 5 ns, where a full ramp lasts
8.3 ns, so a 3 ns lead left the data ramping through the clock edge, and the
lead there is 8.83 ns.

Three leads are checked by doubling at the slowest slews, for every captured
value and side state: the d_ref lead, the stimulus frame (3 to 6 ns) and the
hold's data lead (3.5 to 7 ns). Values lie on the 0.25 ps lattice, so one
lattice step of change occurs with no cause, and a doubled lead counts as moved
only when a value changes by more than one lattice step plus the cell's
resolution. A moved value means that lead must grow. At tt_025C_1v80 every
cell passes all three (``runs/resolution_tt_025C_1v80.md``).

=========  ====================  ====================  ====================  ==============
Cell       d_ref lead (ps)       Frame (ps)            Data lead (ps)        Limit (ps)
=========  ====================  ====================  ====================  ==============
dfxtp_4    0.013                 0.00                  0.00                  0.44
dfrtp_2    0.012                 0.00                  0.00                  0.50
sdfxtp_1   0.016                 0.50                  0.50                  0.56
edfxtp_1   0.020                 0.25                  0.25                  0.50
dlxtp_1    0.000                 0.25                  0.25                  0.37
=========  ====================  ====================  ====================  ==============

The same checks at the other corners have not all converged. At
tt_n40C_1v80 (1.5 ns slews) sdfxtp_1's hold of SCD at v = 1 (D = 0,
SCE = 1) moves 0.75 ps when the data lead doubles, against a limit of 0.50 ps
(``runs/resolution_tt_n40C_1v80.md``). At ss_125C_1v60 (5 ns slews) dfxtp_4
and dlxtp_1 pass, and holds of v = 1 of dfrtp_2, sdfxtp_1 and edfxtp_1 move
0.50 to 1.25 ps when the data lead doubles and up to 1.00 ps when the frame
doubles, against limits of 0.44 to 0.63 ps (``runs/resolution_ss_125C_1v60.md``,
commit ea37c50). At ss_100C_1v60 (5 ns slews) dfxtp_4 and dfrtp_2 pass, and
sdfxtp_1's and edfxtp_1's holds of v = 1 and dlxtp_1's setup of v = 1 move
0.50 to 0.75 ps when the frame or the data lead doubles, against limits of
0.44 to 0.63 ps (``runs/resolution_ss_100C_1v60.md``, commit fbf2228). Each
miss stands on ``signoff/pending``, and the lead or frame grows at that corner
before its release.

On the stimulus before the data lead, with the hold's data at v only 0.5 ns
before the bracket's earliest leave and the flop's clock falling at the middle
of the frame, no cell passed at tt_025C_1v80. Holds of v = 1 moved by 1.25 to
3.25 ps when the frame doubled from 3 to 6 ns, and edfxtp_1's DE hold of v = 0
moved 12.75 ps from 6 to 12 ns (commit 15270f3 and the working tree of commit
ed075ee, 2026-12-21, in the history of ``runs/resolution_tt_025C_1v80.md``).
The first came from the time the hold's data spends at v, which the data lead
now sets apart from the bracket, and the second from the floating keeper
nodes described under Stimulus.

Delays, transitions and capacitance
-----------------------------------

A delay run gives both output edges. The flop's clock makes three rising
edges that load 0, 1 and 0, and the data moves 1 ns before each while the
clock is low. The data pin is any input that Q follows at the clock edge
whatever it held, with the clear inactive, and the other inputs are held at
each state that allows it: D with RESET_B = 1 (dfrtp_2), D with DE = 1
(edfxtp_1), and on sdfxtp_1 D with SCE = 0, SCD with SCE = 1 (the other data
pin at 0 or 1), and SCE with D = 0 and SCD = 1. Each table entry is the
slowest of these states.

dfrtp_2's RESET_B to Q arc is written as ``clear`` with ``timing_sense :
positive_unate`` and only ``cell_fall`` and ``fall_transition``. A clock edge
with D = 1 stores 1, then CLK and D take the side state (each at 0 or 1, CLK
settling first), and RESET_B falls one half period later. Each entry is the
slowest of the four states. The latch's GATE to Q run does the same with GATE rising, and
its D to Q run holds GATE high and moves D up and down. The half period is the
full input ramp plus 1.5 ns plus 10 ns for every pF of load. Q must be within
10% of its rail before each measured edge and at the end of the run. The delay
is taken between 50% points and the transition between the 20% and 80% points
of the output's own edge.

The rise and fall capacitance of an input are the charge that its source
delivers over a 10 ps ramp and 1 ns of settling, divided by VDD. The load of a
pin depends on the other inputs and on the stored value, so each input is
measured in every state of the other inputs (the clock included) and of Q, and
the largest rise and the largest fall are written, each from its own state. A
loading phase sets Q first. A flop's data inputs take values that store Q and
the clock makes one active edge, and the latch's GATE opens with D equal to Q
and closes. The other inputs then take the state and the measured pin goes to
0, each step 2 ns after the one before, and the pin ramps up and down 2 ns
later. A flop's clock stays high in a state that has it high, so the flop
captures once. States that cannot exist are skipped (Q = 1 with the clear
active, or an open latch whose Q differs from D). Q must lie within 10% of its
rail before the ramp. Only the charge of the measured ramps is counted,
because the loading phase moves the pin's own source too. The pin's
``capacitance`` is the mean of the two figures, and the results name the
state of each.

Cache
-----

Measured figures are kept in ``build/cache.sqlite``. The key is the SHA-256 of
the rendered deck, every alter of the run, the analysis line, the SHA-256 of
every file the deck includes (the model files of the ``.lib`` section followed
through their nested includes, and the netlist), the ngspice version and a
hash of the measurement code with its settings. Paths in the deck and in the
file list are taken relative to the project root or the kit root
(``$PDK_ROOT/$PDK``) before hashing, so a copy of the project with its
``build/`` hits every row, while one changed byte in any included file still
changes the key. A failure is stored with its text and comes back as a
failure. Workers read the database and return new entries, which the parent
alone writes.

Each row carries the SHA-256 of its key, flag, value and reason. A row that
does not decode or whose digest does not match is reported with the file's
name, dropped and simulated again. A database that cannot be read, or one
written before rows had digests, is reported and rebuilt empty.

Liberty
-------

The header copies the kit's units, thresholds, ``slew_derate_from_library``
and nominal conditions. Templates are named by their shape in the kit's manner
(``vio_3_3_1``, ``del_1_7_7``), with the kit's variables. Constraint tables are
indexed by the related pin transition (``index_1``) and the constrained pin
transition (``index_2``), and they are paired as follows.

=============  =========================================  =========================================
Captured v     Setup table                                Hold table
=============  =========================================  =========================================
1 (flop)       ``setup_rising``, ``rise_constraint``       ``hold_rising``, ``fall_constraint``
0 (flop)       ``setup_rising``, ``fall_constraint``       ``hold_rising``, ``rise_constraint``
1 (latch)      ``setup_falling``, ``rise_constraint``      ``hold_falling``, ``fall_constraint``
0 (latch)      ``setup_falling``, ``fall_constraint``      ``hold_falling``, ``rise_constraint``
=============  =========================================  =========================================

A constraint group of an arc with a ``when`` carries it, and the same
condition as ``sdf_cond`` with Verilog's operators (``(D && !SCD) || (!D &&
SCD)``). The value is the worst side state's, so one group serves every state
that the ``when`` allows. dfrtp_2's ``ff`` group carries ``clear :
"!RESET_B"``.

Values are written in ns to five decimals, which holds every point of the
0.25 ps lattice exactly. The area is the product of the cell's ``SIZE`` in the
kit's LEF. ``max_transition`` is the largest slew index and ``max_capacitance``
the largest load index. The index values of every table are those of the
committed sample ``liberty/vicorner__CORNER.lib`` where it exists, and the
kit's otherwise, so a rebuild in CI reproduces the committed grid.

The results file of a corner (``build/results/CORNER.VIEW.json``) holds every
cell characterised there. A run replaces the tables, failures and contour
entries of its own cells and records each cell's grid source, so ``vicorner
liberty`` writes every cell of the corner whichever run built it, and prints
the cells it wrote.

Each committed library has a manifest beside it
(``liberty/vicorner__CORNER.manifest``), which ``vicorner manifest`` writes in
the release run that commits the library. It holds one SHA-256 for each cell,
taken over the cell's deck at the corner (process section, supply, temperature
and load), the SHA-256 of every file that the deck includes, the hash of the
measurement code, the measurement settings (maximum step, lattice, first
bracket, degradation fraction and the kit's thresholds), the Liberty writer
with the readers it takes the corner's results and the committed library's cell
groups from (``liberty.py``, ``libread.py`` and ``results.py``) and the cell's
description. Paths are replaced by the root tokens of the cache key, so the
digest is the same in every copy of the project and of the kit. The ngspice
version of the cache key is left out, because reading it loads libngspice.
The same line holds a second SHA-256, taken over the text of the cell's
``cell`` group as it stands in the committed library, from its ``cell``
keyword to its closing brace. Input digests alone let a hand edit of a table
value pass.

Where CI rebuilds only the sample cells of a corner, the other cells' committed
tables are held by their inputs and their written groups. ``vicorner check
manifest`` recomputes both digests of every cell without simulating and fails,
naming the corner and the cell, where either differs from the manifest. A
missing or garbled manifest, a line without its group digest, a cell listed
that the library lacks or the reverse, and a library that does not parse fail
as well. A manifest of the earlier form, which held input digests only, fails
with a line that says so, and ``vicorner manifest --corner CORNER`` writes it
again in the current form. A unit test renders each cell's deck at ss_125C_1v60 with the sources of
a setup run of every constrained pin and side state and of every delay run,
and fails unless every supply and every PWL level is 0 or 1.6 V.

At a corner of the CI sample other than tt_025C_1v80, CI characterises only
dfxtp_4 and dlxtp_1, and ``vicorner liberty --sample dfxtp_4 dlxtp_1`` writes
the corner's library as its committed sample with those two cells' ``cell``
groups replaced by the ones just built. Every other byte stays the committed
file's: the header, the templates and the three other cells. signoff therefore
reads and simulates the just-built groups whole, and ``rebuilt`` compares them
with the committed ones. The three other cells are not simulated in CI. Their
committed groups are kept honest by the corner's manifest
(``liberty/vicorner__CORNER.manifest``), whose digests ``vicorner check
manifest`` recomputes. Before it assembles the file, ``liberty --sample``
refuses to copy a cell whose committed group no longer has the digest that its
manifest line gives, or that no line lists, and names the cell. A sample that
rebuilds every cell of the library copies none and reads no manifest.

A group is found by matching its braces, not counting those in quoted strings
or comments. The assembly fails, naming the file and the cell, when either
library lacks a sample cell, when a built group uses a template that the
committed header lacks or defines otherwise (a refined grid's template name
carries its size), and when the two headers differ in library name, operating
conditions or any other attribute. The one exception is
``default_max_transition``, which the written library takes from every cell it
holds. The committed figure covers all five cells, so the built one, from the
two sample cells on the same index values, may be smaller but must not be
larger.

Corners
-------

``vicorner corners`` lists the corners that the kit ships, read from the
operating conditions of its Liberty files, beside the four of the
specification (the locked limits file) and any corner named on the command
line. Each row gives the process, supply and temperature, whether the corner
is shipped, new or extrapolated, and whether its library is committed.

A corner is simulated on its own deck: the models section of its process,
its supply on every supply and input source, and its temperature. A corner
that the kit ships takes its index values, loads, thresholds and degradation
fraction from its own kit file. A corner that the kit does not ship takes them
from the shipped corner of the same process nearest in supply and then in
temperature, so ss_125C_1v60 is gridded to 5 ns slews and 1.16 pF as
ss_100C_1v60 is, and tt_n40C_1v80 as tt_025C_1v80. Its Liberty header keeps
that corner's units, thresholds and templates and carries its own operating
conditions, nominal values and voltage map. A corner outside -40 to 125 C is
characterised as any other, and ``vicorner corners``, ``vicorner
characterise`` and a comment in the second line of its Liberty say that it is
extrapolation.

Each corner gets its own resolution, d_ref lead and frame checks
(``runs/resolution_CORNER.md``) and its own grid refinement. A refinement
may start from the index values of another corner's library
(``vicorner refine --start``), which only saves rounds, because every
midpoint and inside probe is still decided at the corner and points are only
added. A refinement may also start from a grid file (the form that
``vicorner refine`` writes to ``build/grids``) or from the same index values
on both axes of every table (``--start-index``).

The release run of tt_n40C_1v80 (2026-12-21) started from the index values
of the committed tt_025C_1v80 library. Its three rounds checked 5,749, 6,887
and 7,108 probes, of which 36, 5 and 0 missed, and grew 16 and then 4 of the
32 tables (the refinement report of tt_n40C_1v80, ``runs/refine_tt_n40C_1v80.md`` at commit 6191ae3, 5,013 s on 8 cores shared with
the ss corners, 25,665 CPU seconds). Every unseen point was then bisected,
1,379 table points and 1,384 contour points, and none missed; the worst table
error was -14.00 ps against its bound of 5% (sdfxtp_1's D setup of v = 0 at
1.375 and 1 ns), and the worst contour error 0.58 ps
(the unseen report of tt_n40C_1v80, ``runs/unseen_tt_n40C_1v80.md`` at commit ef93035). That run read the library before edfxtp_1
was withheld, so its points are in it. The 60 playback points of the
corner's contour files all lay on the pass boundary within B/2. The ss
corners' release runs have not finished. Refined from the kit's grid of 0.01,
2.5 and 5 ns, ss_100C_1v60 needed 9 clock slews on every table after two
rounds, and its third round of 8,793 probes was stopped unfinished. A second
run started from 0.01, 0.32125, 0.6325, 1.255, 2.5, 3.75 and 5 ns on both
axes of every table (``vicorner refine --start-index``, commit a1cba1a,
2026-12-21, bisected probes on 7 workers). Its first round bisected 6,112
probes in about 90 minutes and grew 31 of the 32 tables, most of them to 13
clock slews by 11 data slews (3,521 values in all, against 1,568), with
points added at both ends of both axes. The second round's 15,001 probes
would have taken about three hours more, so the run was stopped there. The
index values after its first round are committed as
``grids/ss_100C_1v60_round1.json``, for a later release run to start from
(``vicorner refine --start grids/ss_100C_1v60_round1.json``), with its probes
decided at their ends.

That release run (commit 219ac3a, 2026-12-21, 6 workers and then 8 on an
8-core machine, with a cold cache) checked 15,001, 19,649, 19,959 and 20,238
probes in four rounds, of which 152, 49, 45 and 41 missed, and grew 21, 2, 2
and 0 tables (``runs/refine_ss_100C_1v60.md``). Its index values are
committed as ``grids/ss_100C_1v60.json`` (32 tables, 4,642 values). The
fourth round's misses lay in four tables, scattered over both axes, and
adding their midpoints would have taken an axis past 17 values, so the
refinement stopped with them still missing by at least 2.66 ps (dfrtp_2's D
hold of v = 0), 3.31 and 2.84 ps (dlxtp_1's D hold and setup of v = 0) and
4.39 ps (edfxtp_1's DE setup of v = 1). The library was then characterised
on that grid with each arc's middle contour (11,995 transients and 51,340
cached, 449 s on 8 workers) and every unseen point bisected
(``runs/unseen_ss_100C_1v60.md``). Of 3,947 table points, 7 missed, all
in those four tables, the largest by 6.00 ps against its bound of 3.35 ps
(edfxtp_1's DE setup of v = 1 at 2.604 and 0.192 ns), and all 1,310 contour
points passed, the worst by 0.54 ps. The 54 playback points of the corner's
contour files all lay on the pass boundary.

The library is left out, because it misses signoff's reference check. Its
delays and slews lie 14.3% from the kit's ss_100C_1v60 tables at the median
(at most 10%), every cell faster than the kit, and its constraints 28.7%
(``runs/kit_comparison_ss_100C_1v60.md``, from ``signoff run
signoff/vicorner.toml --only logic,liberty,arcs,reference`` on a working
copy of commit 2af81b2 whose configuration named the built library as the
corner's ``lib``). The same run simulated the library's arcs, constraints
and capacitances at the corner in its own decks, and all 98 items passed, so
the library agrees with ngspice on the kit's ss models. The gap lies between
the kit's tables and its models. The kit's own inverter, simulated from the
kit's netlist at one index point of each corner, is 16% (cell_fall) and 6%
(cell_rise) slower in the kit's ss_100C_1v60 table against the ss models
than in its tt_025C_1v80 table against the tt models
(``runs/kit_ss_100C_1v60_inverter.md``). Under the Corners section of the
architecture, the slow process is compared with the kit at ss_100C_1v60
before it is used elsewhere, so ss_125C_1v60 is not run on it either.

A cell whose model signoff finds wrong at a corner is left out of that
corner's library: ``vicorner liberty`` withholds every cell that stands on the
pending list as signoff's ``liberty:CELL/CORNER/present`` row. At
tt_n40C_1v80 this was edfxtp_1, whose D ``fall_capacitance`` of 0.941 fF,
measured with every other input low, lay below signoff's charge over swing of
1.333 to 1.955 fF over the cell's states by more than the factor of 1.35. The
bench now takes every state and writes the largest, 1.954 fF rise and
1.952 fF fall there (a probe of the new bench outside the package,
2026-12-21). The whole tt_n40C_1v80 library was then taken out, because it
was made on the stimulus before the hold's data lead, and it returns with its
release on the current stimulus.

The worst corner of an arc is the corner whose table holds the greatest
value, for setup and for hold alike, because a greater value constrains more.
The grids of two corners differ, so ``vicorner corners`` reads every committed
library by bilinear interpolation, as a timing tool reads it, at each index
value of any corner inside the slew range that all corners share, and gives
the greatest value over those points with its corner and slews, and the other
corners that are worst somewhere in that range. A tie goes to the corner
listed first.

Population      k       N p +/- 1.96 sd     Interval
==============  ======  ==================  =============
100,000         135     112.23 to 157.75    112 to 158
10,000          14      6.30 to 20.70       6 to 21
==============  ======  ==================  =============

The figures are those of ``vicorner sigma 3`` with the default population of
100,000 and with ``--population 10000``. The exact binomial bears out the
interval at 100,000 points, because the quantile lies between ranks 112 and
158 with a probability of 95.23%, and moving either end in by one rank takes
it below 95%. Other readings of a 95% interval differ at the ends. The
binomial's own 2.5% and 97.5% quantiles are 113 and 158, and exact tails of
at most 2.5% on each side give ranks 113 and 159.

The command refuses a population that holds fewer than one point beyond n
sigma on average (N p < 1) and an interval that would reach below rank 1 or
past rank N, where the approximation no longer holds. At 3 sigma the
interval needs at least 4,193 points.
=======
Mismatch
--------

The kit models local mismatch as ``AGAUSS(0,1,1)`` draws that the model
sections ``*_mm`` switch on with ``MC_MM_SWITCH = 1``. ``vicorner mismatch``
reads the statements of the corner's section (``.lib`` of the combined models,
followed through every ``.include`` as the deck reads them) for each model that
the cells' extracted netlists use. For every instance it evaluates the kit's
own expression text from the instance's l, w, mult and nf, the section's
parameters and ``MC_MM_SWITCH = 1``. A term's sigma is the change of the
parameter that it reaches for one standard normal, and its base is the value
that the loaded deck holds at the corner, with every draw at zero. A draw
that moves a value with the switch at 0 is process variation and is not
read.

=================  ==========================================  ===============  =====================================================
Model              Term (matching constant)                    Reaches          Set per instance by
=================  ==========================================  ===============  =====================================================
nfet_01v8          ``sw_mm_vth0_sky130_fd_pr__nfet_01v8``      ``delvto`` (V)   ``alter @m.xdut.xN.msky130_fd_pr__nfet_01v8[delvto]``
pfet_01v8_hvt      ``sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt``  ``delvto`` (V)   ``alter @m.xdut.xN.msky130_fd_pr__pfet_01v8_hvt[delvto]``
special_nfet_01v8  ``..._special_nfet_01v8__vth0_slope``       ``vth0`` (V)     ``altermod @xdut.xN:sky130_fd_pr__special_nfet_01v8__model.B[vth0]``
special_nfet_01v8  ``..._special_nfet_01v8__voff_slope``       ``voff`` (V)     the same card, ``[voff]``
special_nfet_01v8  ``..._special_nfet_01v8__toxe_slope``       ``toxe`` (m)     the same card, ``[toxe]``
=================  ==========================================  ===============  =====================================================

The nfet_01v8 draw sits in the subcircuit parameter ``swx_vth``, which
``delvto`` multiplies by the three geometry factors, so a 0.42/0.15 device
has 4.15 times the area term (55.4 mV). The pfet_01v8_hvt draw is added after
its geometry factors. The special_nfet_01v8 draws are in its model card, which
ngspice copies for every instance, and only the card of the instance's bin
exists (B is 1 for the cells' 0.36 um devices). A size within 1 nm of a bin
edge counts as inside, and the last card defined that holds it is taken, as
ngspice 45 does (probed on the kit's pfet_01v8_hvt bins and on two made-up
cards). The ``sw_mm_tox_*`` constants are read only by commented-out
``deltox`` lines, and the special nfet's ``lint_slope``, ``nfactor_slope``,
``wint_slope`` and ``vth0_slope1`` by no statement, so none of them is a
term. ``vicorner mismatch`` names such constants and every model without a
term.

A statement that a term needs and that is missing or cannot be read stops
the run, naming the term and the file. So do a draw that does not enter its
value linearly, a size that no bin holds and a draw in a model card shared by
every instance. A draw taken once for the whole circuit (a top-level
``.param``) cannot be set per instance, and is listed as pending with its
sigma. The command fails when such a term is not on ``signoff/pending``.

The kit's own draw checks the sigmas and the alter names.
``tests/test_mismatch.py`` loads 40 instances of each model at the cells'
sizes with ``.lib ... tt_mm`` and a fixed seed (``setseed``, because ``set
rndseed`` does not seed libngspice again), reads every drawn value with
``print`` at 12 digits (``set numdgt=12``, ``show`` prints 6), and loads the
same instances at tt. There every base must equal the value read, each term's
draws over its sigma must have a mean within 0.5 and a spread between 0.75
and 1.3, and the tt deck altered to the drawn values must give the drain
current of the tt_mm deck within 1e-6. A second test reads back the base of
every alter name of dlxtp_1's own deck at ss_100C_1v60, where a 0.42/0.15
nfet_01v8 starts at 62.2 mV, and alters each to base plus 3 sigma.

``vicorner mismatch CELL --kit-draws N --seed S`` repeats that check on the
cells themselves. It draws every term of the cell's own netlist N times
from the kit's ``tt_mm`` section. Each load holds 40 copies of the cell
(``--copies``) and runs in a process of its own, with ngspice seed S, S + 1
and so on, and every term of every copy is read with ``let`` at full
precision. Each value less the
computed base, over the computed sigma, should be a standard normal. Its
mean is held to 0 by the normal interval and its spread to 1 by the
chi-square interval, for each device kind pooled over its instances and for
each instance alone. Every interval of a run is taken at 1% over the number
of intervals (Bonferroni), so a run misses by sampling alone with a chance
of at most 1%, and the command fails when one misses. A kind's spread
interval whose upper end lies below twice its lower end catches a sigma that
is twice or half the kit's. Two loads that draw the same values also stop
the command, since ngspice would then not have taken the seed.

With 200 draws of dfxtp_4 and dlxtp_1 (seeds 1 to 5), all 144 intervals
hold. The kinds' spreads over sigma lie between 0.971 and 1.040, inside
intervals no wider than 0.887 to 1.116, and their means within 0.044 sigma
of the base. The 62 instance terms' spreads lie between 0.879 and 1.107
(``runs/mismatch_tt_mm_tt_025C_1v80.md``, which bins them). CI draws
dlxtp_1 40 times in one load, where the smallest kind holds 120 draws and
its interval of 0.765 to 1.250 still catches a factor of 2.

Process points
--------------

A process point is a vector z of standard normals, one for each term of each
transistor, so its dimension D is the number of rows of the cell's mismatch
table (38 for dfxtp_4, 24 for dlxtp_1). The order of z is the order of the
rows: the instances as the extracted netlist lists them, and within one
instance the kit's statements in their order (the device line, then the
card's ``toxe``, ``vth0`` and ``voff``). Point i of seed s is the i-th run of
D normals that numpy's ``PCG64(s)`` draws, and
``vicorner.statistics.points.points`` gives it. A term's shift is its sigma
times its z, and terms that reach one parameter add their shifts.

A point is applied to the loaded session by ``alter`` and ``altermod``. Before
a point first moves a target after a load, the session keeps the target's
loaded value in a vector of the const plot (``let base_x4_delvto =
@m.xdut.x4.msky130_fd_pr__nfet_01v8[delvto]``), so the base is read from the
deck once and never computed. The point then sets every target to that
vector plus its shift (``alter ... = base_x4_delvto + 2.498784693235e-02``), before
every run of the point, so the kit's own corner value stays under the shift.
A run without a point on a session that a point has moved first sets every
moved target back to its vector. The vectors survive ``destroy all``, and a
new load clears them.

The point rides on the bench (``Bench.point``) and on the work item
(``Item.point``), and the worker sets the one on the other, so a bisection at
a point is the same call of ``constraint.independent`` as at nominal and runs
through the same workers and cache. A point's alter lines stand before the
run's own in its key, so the key holds the whole altered state: every target,
its base vector and its shift to 13 digits. The values in the base vectors
follow from the deck and its files, which the key holds already. The restore
before a nominal run does not enter its key, and a nominal run's key and
commands are those of before points existed
(``tests/test_points.py::test_a_nominal_run_keeps_the_key_and_commands_it_had_before_points``).
The d_ref run and 15 bisection runs of dfxtp_4's D setup at ss_100C_1v60,
0.01 ns slews, computed with this code, were all found in a copy of the
release run's cache. A z = 0 point has a key of its own, and must give the
nominal figures exactly.

At dfxtp_4's D rising setup, 0.5 ns clock and data slews and 0.5 fF
(``tests/test_points_spice.py``):

==============  =============  ================  ======================  =============================
Corner          Nominal setup  Nominal d_ref     z = 0                   Nominal after a shifted point
==============  =============  ================  ======================  =============================
tt_025C_1v80    99.25 ps       0.4269547093 ns   equal in every digit    equal in every digit
ss_100C_1v60    179.25 ps      0.6923350558 ns   equal in every digit    equal in every digit
==============  =============  ================  ======================  =============================

The shifted point there is point 0 of seed 10, scaled so that its largest
term lies at 3 sigma. It moves d_ref at tt to 0.4525118 ns and the setup at
ss to 192.00 ps.

Statistical corner files
------------------------

A point can be written as a statistical corner file,
``corners/stat/CELL__CORNER__NAME.spice`` (``vicorner mismatch CELL --seed S
--point I`` writes point I of seed S), which a cell bench reads in place of
the cell's netlist (``points.corner_bench``). Its comment lines give the
cell, corner, seed, point index, name, D and z, and one line a term with its
sigma, shift and the value written. The file holds the cell's subcircuit,
in which every transistor with a term calls a copy of the kit's device
subcircuit made for it alone. Each copy holds the kit's parameter lines and
device line, and only the model card that the instance's size takes, with
each term's parameter written as a number, the base plus the shift. The
folder is not committed, because a file of dfxtp_4 runs to about 2,300
lines, most of them the kit's model cards.

The file does not use the alter path. No base vector is read and no
``alter`` is issued. The values are the reader's bases (the kit's
expressions evaluated in Python) plus the shifts, and ngspice takes them as
any other netlist value. A bin chosen wrongly by the reader leaves
no card that holds the size, and ngspice then refuses the file. So a second
simulation with the file checks the session's alters. At ss_100C_1v60, with
the shifted point above, the two routes give:

=========================================  ============  =============
Route                                      Setup (ps)    d_ref (ns)
=========================================  ============  =============
alters in the loaded session               192.00        0.73568242153
corner file in a fresh session             192.00        0.73568242153
alters with each delvto set to the shift   186.50        0.63244237071
=========================================  ============  =============

Every one of the 38 values that the file's session loads agrees with the
value that the alters set within 2.4e-13 relative, since the reader's base
and the loaded one can differ in the last digits. The test allows the setups
one lattice step (0.25 ps, above the cell's resolution of 0.19 ps) and
requires the replaced delvto, the fault of finding 6 of the design review,
to lie further away, which it does by 5.50 ps.

Sigma and yield
---------------

Sigma is a yield unit. The yield at n sigma is the one-sided normal
probability Phi(n), and the tail fraction is 1 - Phi(n). Both are computed
from the complementary error function, so the far tail keeps its digits. At 3
sigma the yield is 99.865% and the tail fraction 1.35e-3. The paper's
footnote gives 99.86%, which is the same yield cut after two decimals, not a
different one (rounded, it would be 99.87%).

In a population of N standard-normal points, the tail rank is
k = ceil(N p) with p = 1 - Phi(n), counted from the worst point. The number of
points beyond the Phi(n) quantile is binomial with mean N p and standard
deviation sqrt(N p (1 - p)). The 95% interval of the rank is the normal
approximation of that count, N p +/- 1.96 sqrt(N p (1 - p)), rounded outward
to whole ranks.

==============  ======  ==================  =============
Population      k       N p +/- 1.96 sd     Interval
==============  ======  ==================  =============
100,000         135     112.23 to 157.75    112 to 158
10,000          14      6.30 to 20.70       6 to 21
==============  ======  ==================  =============

The figures are those of ``vicorner sigma 3`` with the default population of
100,000 and with ``--population 10000``. The exact binomial bears out the
interval at 100,000 points, because the quantile lies between ranks 112 and
158 with a probability of 95.23%, and moving either end in by one rank takes
it below 95%. Other readings of a 95% interval differ at the ends. The
binomial's own 2.5% and 97.5% quantiles are 113 and 158, and exact tails of
at most 2.5% on each side give ranks 113 and 159.

The command refuses a population that holds fewer than one point beyond n
sigma on average (N p < 1) and an interval that would reach below rank 1 or
past rank N, where the approximation no longer holds. At 3 sigma the
interval needs at least 4,193 points.

The ordered search takes this interval wherever it holds. Below 4,193 points,
where the normal interval would reach below rank 1, it takes the exact
binomial instead (``sigma.search_ranks``). There the lower rank r is the
largest with at most 2.5% of populations holding fewer than r points beyond
the quantile, held at rank 1, and the upper rank s the smallest with at most
2.5% holding s or more. At 2,000 points N p is 2.70, so k = 3 and the
interval runs from rank 1 to rank 7 (P(X >= 7) = 2.05%, P(X >= 6) = 5.66%).
Its coverage is only 91.2%, because 6.7% of such populations hold no point
beyond the quantile at all, and the stopping rule uses only the upper rank.

Ordered search
--------------

``vicorner hsmc CELL --arc setup --pin D --edge rise`` finds the 3-sigma
value of one constraint of a cell over its process points, after the
high-sigma flow of Analog Behavior in Custom IC Variation-Aware Design
(section III.A and its figure 5). A population is drawn and never simulated
whole. The points farthest from nominal run first, a model fitted to them
predicts the value at every other point, and the points predicted worst run
next, in batches, until the tail is settled or the budget is spent. Setup and
hold are worse when larger, so the k-th worst is the k-th largest. Only the
setup of dfxtp_4 has been searched so far, and ``--arc hold`` runs the same
search on the hold.

Every point that runs is one bisection of the independent value at that
point: a ``probes`` work item that carries the point (Process points), seeded
at the model's prediction and bisected from the 8 ps window about it. It runs
through the same workers and cache as the tables, so a search that is stopped
and started again finds every point it had finished in the cache and runs
none twice. The workers are kept from one batch to the next
(``workers.Pool``), so each loads its deck once in a search.

==================  ============================================================================
Step                Rule
==================  ============================================================================
population          N = 100,000 points of D standard normals (D = 38 for dfxtp_4), numpy's PCG64 with the stated seed (``--seed``, default 1), held in memory (30 MB). No population file is written.
tail rank           k = 135, with the interval of ranks 112 to 158 (Sigma and yield)
nominal             one bisection with no point, from 0 ps, which seeds the start and audit points
start               the 200 points of largest norm of z, a tie going to the lower index
audit               50 points drawn without replacement with PCG64(1001) from the points outside the start, run with the start
model               scikit-learn's ``ARDRegression`` on z and z squared less one, refitted after each batch on every point with a value except the audit points
spread              the root mean square of simulated less predicted on the audit points, by the model of that batch, so an offset counts in it
order               the open points of largest prediction, 50 a batch, a tie going to the lower index
rule                at least 158 values known, and no open point predicted, plus 3 spreads, above the 158th worst simulated value
settled             the 135th worst value moved by no more than B = 2 ps over the last two batches (its range over the last three states)
budget              1,000 points in predicted order, with the 250 start and audit points on top
result              the 135th worst value with its point z and per-instance shifts, the values at ranks 158 and 112, the audit's rank correlation (Spearman) and spread, the number of points simulated and the order they ran in
==================  ============================================================================

The model is sparse because the setup of dfxtp_4 hangs on a few of its
terms. Refitted on the 450 points of the release run below that are not
the audit's, it gives -27.69 ps a sigma to the delvto of X28 (the nfet of
the CLK input inverter) and +27.40 ps to that of X23 (the nfet of the D input
inverter), 99.3% of the variance of its linear part, and keeps 32 of its 76
weights. Automatic relevance determination finds such terms from a few dozen
points, where least squares needs more points than the 38 terms, and the
squares carry a tail that stretches along one term. A product of two terms
is not modelled, and shows in the spread.

The search stops with success when the rule is met and the tail is settled.
It fails when the budget ends first or a point has no value:

===========================  ==================================================================
Failure                      Meaning
===========================  ==================================================================
``budget exhausted``         the rule was not met: open points were still predicted above the 158th worst within 3 spreads, or fewer than 158 values were known
``tail not converged``       the 135th worst moved by more than B over the last two batches
``bisection not bracketed``  a point's bisection found no bracket; the line names each such point by its population index, with the reason
``bisection failed``         a point failed otherwise (a d_ref run whose Q did not switch, a simulation error), named the same way
===========================  ==================================================================

A point whose bisection fails keeps no value and is not run again. The search
still runs to its end, so that every such point is named, and then fails.
Each failure is printed and written to the report, the command exits non-zero,
and no corner file is written.

The 3-sigma point is written twice. Its record,
``corners/stat/CELL__ARC__CORNER__3sigma.point`` with ARC the pin, edge, test
and the two slews (``D_rise_setup_0.5ns_0.5ns``), is committed. It is made of
comment lines only: the cell, corner, seed, index and z of every corner file,
then the arc, slews, population, rank, the value found and the interval, and
one line per term with its sigma, z, shift and the value written. It holds
no netlist and nothing of the kit (57 lines for dfxtp_4). Its corner file,
``build/stat/CELL__ARC__CORNER__3sigma.spice``, is the statistical corner
file above, with copies of the kit's device subcircuits (2,396 lines for
dfxtp_4). It is not committed, because the kit's files are read where they
lie. ``vicorner expand RECORD`` writes it again from the cell's extracted
netlist and the kit's models at the record's corner. Before it writes, every
term's value from the kit must equal the record's within 1e-9 relative, so a
record whose values were edited, or a kit or reader that gives other values,
is refused with the term named. The same reader and kit give the same value
in every digit, and the tolerance only absorbs a last-digit difference of
floating point (``tests/test_points.py``, a value 0.9e-9 off either way
expands and 1.1e-9 off does not).

``vicorner check playback`` finds every record of its cells at its corner,
checks that its z is point I of seed S of the cell, expands it into
build/stat, reads the corner file as the cell's netlist in a deck of its own
(no alters) and bisects it afresh from the unseeded bracket. The value must
lie within B of the one the search reported. CI's playback at tt_025C_1v80
therefore bisects the release run's record of dfxtp_4 (16 transients).
``make hsmc`` runs the release search below.

================================  ===============================================  ===============================================
Release run                       dfxtp_4                                          dlxtp_1
================================  ===============================================  ===============================================
arc                               setup of D rising at CLK's rising edge           setup of D rising at GATE's closing edge
nominal setup                     99.25 ps                                         169.00 ps
points simulated                  500: 200 start, 50 audit, 250 predicted          500: 200 start, 50 audit, 250 predicted
135th worst of 100,000            215.25 ps (point 19763 of seed 1)                250.50 ps (point 49309 of seed 1)
interval (ranks 158 and 112)      213.50 to 217.75 ps                              249.00 to 251.75 ps
audit                             rank correlation 0.9990, spread 0.57 ps          rank correlation 0.9995, spread 0.59 ps
playback of the record            215.25 ps                                        not run yet
wall time                         351 s on 6 cores (1,905 worker-seconds,          646 s on 2 cores (1,245 worker-seconds,
                                  5,165 transients)                                4,984 transients)
================================  ===============================================  ===============================================

Both arcs are taken at 0.5 ns clock and data slews, 0.5 fF and tt_025C_1v80,
and both searches converged after 500 points.

For dfxtp_4 the tail was found by the third ordered batch, the rule was
met after the fourth, and the tail had settled after the fifth. The 50 audit
setups, a plain sample of the population, have a mean of 102.11 ps and a
standard deviation of 41.06 ps. Run:
``runs/hsmc_dfxtp_4_D_rise_setup_tt_025C_1v80.md``, with its points in the
CSV beside it. dlxtp_1's search found its tail in the fourth ordered batch
and met the rule after the fifth (``runs/hsmc_dlxtp_1_D_rise_setup_tt_025C_1v80.md``,
commit 60721f3), and its record has not been played back. That run wrote the corner file before records existed, so its
report names the ``.spice`` file. The record was written at commit 566c245
plus the record's change by the same command on the release run's cache
(every one of the 500 points a cached run, 23 s on 2 cores), which gave the
same points, CSV and result. Played back afresh from the record it gave
215.25 ps in 16 transients.

A search's CSV holds its simulated points in the order of their runs (index,
value in ps with two decimals, batch), under header lines that name the same
facts as a Monte Carlo result's: cell, corner, arc, slews, load, population,
seed, count (the points simulated), nominal value, commit and date. The two
committed CSVs were written before the header existed. Their header lines
were added later, without simulating, from each run's report and record, and
a comment line in each says so. Their rows are unchanged.

The small case of CI and of the planted fault is the same search on 2,000
points of seed 7, with k = 3, the upper rank 7 of the exact binomial, 20
start and 10 audit points, batches of 10 and a budget of 60, its record and
corner file going to ``build/stat``. The clean case must converge inside its budget
(``tests/test_hsmc_spice.py``), and converged after 30 points in predicted
order (60 in all) at 225.00 ps. The fault ``tests/faults/nearest_first.patch``
runs the open points of smallest norm first. It spent its 60 points and
ended ``budget exhausted``, with 149 open points still predicted above the
7th worst simulated setup of 157.25 ps. Both were run on a copy of commit
c34e87f pinned to two cores, the clean case in 156 s with an empty cache and
the fault in 127 s from the clean case's cache, as signoff's copy has it.

The analytic tests (``tests/test_search.py``) stand in a function of z for
the bisections. On a linear setup whose first term takes evenly spaced
values, the search finds the k-th worst by hand (259.52 ps at rank 3 of
2,000, 259.568 ps at 135 of 100,000), and on Gaussian populations with a
linear and a skewed setup it finds the population's own k-th worst. The audit
measures the spread at typical points, so a part of the tail that few points
reach and that the model cannot follow escapes the rule. With 100 ps a sigma
added past 3 sigma of one term, the rule is met with 11 of the 158 worst
never simulated and the tail rank's value 0.70 ps low
(``tests/test_search.py::test_a_tail_that_the_audit_never_sees_can_be_missed_in_part``).
Nothing bounds that error by B in general.

Plain Monte Carlo
-----------------

``vicorner montecarlo CELL --arc setup --pin D --edge rise --population N
--seed S`` bisects points 0 to 199 (``--count``) of the ordered search's
population, in population order, with the same arc, corner and slews. Point
i is the i-th run of D normals of PCG64(S) (``points.draw``), so these are
the first 200 points of the search with the same seed whatever N is, and N
only pairs the result with its search. After the nominal bisection, every
point is one ``probes`` item seeded at the nominal value, as the search's
start and audit points are, on workers kept for the run and through the same
cache. A point whose bisection fails keeps no value, and the command names it
by its index and exits non-zero.

The 3-sigma value is the Phi(3) quantile of the 200 values by the
Cornish-Fisher expansion cut after its first skewness term. With the
sample's mean m, standard deviation s (divided by n - 1) and skewness g (the
adjusted Fisher-Pearson G1, sqrt(n (n - 1)) / (n - 2) times m3 / m2^1.5),
the quantile at the normal point z is::

    q = m + s w,    w = z + (z^2 - 1) g / 6

At z = 3 this is w = 3 + 4 g / 3, so a sample with no skewness gives mean
plus 3 sd exactly. The truncation was chosen on the coverage run below.

The interval is the 95% truncation hull interval. 2,000 resamples of the 200
values are drawn with replacement as one array of indices by PCG64(2002).
On each resample the quantile is taken twice, with the first truncation and
with the second, which adds the g^2 and kurtosis terms (Coverage of the
interval). For either truncation, with q the sample's value and q_lo and
q_hi the 0.25% and 99.75% points of its 2,000 resample values, interpolated
linearly between order statistics, the basic bootstrap interval at 99.5%
is::

    2 q - q_hi  to  2 q - q_lo

The hull runs from the lower of the two low ends to the higher of the two
high ends, so it holds the quantile wherever either interval does. The first
truncation leaves out the kurtosis, so on a flat population it lies above
the quantile, and the second truncation's interval then holds it. Where the
kurtosis is 0 or more the second truncation is the noisier of the two, and
the first one's interval holds the quantile more often. Each basic interval
is taken at 99.5%, because at 95% the bootstrap of 200 values understates
how far the sample's skewness and kurtosis can lie from the population's.
The 95% is the level that the coverage run measured, not a property of the
bootstrap, so ``quantile.estimate`` refuses any other level for the hull.

The report and the command's printout name the interval with its level. The
report gives the interval's width in ps and in the sample's s, the second
truncation's quantile and mean plus 3 sd beside the first truncation's, the
sample's excess kurtosis (G2), and the expansion at the 90th and 95th
percentiles (z = 1.2816 and 1.6449) against the sample's own, interpolated
linearly between order statistics.

The test populations are known in closed form:

====================================================  ========  ===========  ==============  ==================
Population (200 values)                               Quantile  Mean + 3 sd  Cornish-Fisher  95% hull interval
====================================================  ========  ===========  ==============  ==================
normal plotting positions, 40 ps about 100 ps         220.00    219.89       219.89          186.93 to 254.83
gamma of shape 44 shifted by 56, its own moments      122.584   119.900      122.566         -
gamma of shape 44 shifted by 56, plotting positions   122.584   119.879      122.421         116.020 to 128.953
====================================================  ========  ===========  ==============  ==================

The normal sample lies on the 0.25 ps lattice and is mirrored about 100 ps,
so every sum of its moments is exact and its skewness is exactly zero. Its
quantile (of the normal it was drawn from) is 220 ps, and the sample's sd is
39.96 ps.

The second row is the hand calculation: the gamma has mean 100, sd
sqrt(44) = 6.633 and skewness 2 / sqrt(44) = 0.3015, so w = 3.402, and its
Phi(3) quantile lies at mean plus 3.405 sd, 0.405 sd above mean plus 3 sd.
On the plotting-position sample the 95% basic bootstrap interval of mean
plus 3 sd, on the same resamples, runs from 117.617 to 122.302 ps and misses
the quantile, which the expansion's basic interval (118.250 to 126.373 ps)
holds. This is finding 5 of the design review. Over the samples of seeds 1 to
50 drawn from the same gamma, the expansion's basic interval held the
quantile in 41 and that of mean plus 3 sd in 20, and from a normal in 48 and
44
(``tests/test_quantile.py::test_over_fifty_drawn_samples_the_expansion_holds_the_quantile_at_least_as_often``).
On both plotting-position samples the hull's ends are those of the second
truncation (``tests/test_quantile.py::test_a_symmetric_sample_gives_exactly_mean_plus_three_sd``
and ``::test_the_hull_spans_the_basic_intervals_of_both_truncations_on_one_set_of_resamples``).

The command writes ``runs/montecarlo_CELL_PIN_EDGE_TEST_CORNER.csv`` with
``--csv``: comment lines ``# key: value`` with the cell, corner, arc, slews,
load, population, seed, count, nominal value, commit and date, then the row
``index,setup_ps`` and one row a point in population order, a failed point's
value left empty. ``montecarlo.read_result`` refuses, naming the file and the
key or point, a missing file or key, a key given twice, a value that is not a
number, a point given twice, out of order or past the count, a point without
a value, and fewer rows than the count. The slews are not in the file's name,
so one arc at one corner has one committed result.

With ``--from-csv F`` the command reads the values of the committed result F
instead of bisecting, and writes only the report, which names F and the
commit and date in F's header. F must be of the cell, arc, corner, slews,
population, seed and count given, and ``--csv`` is refused beside it, so that
the CSV always names the commit that simulated its values.

Coverage of the interval
~~~~~~~~~~~~~~~~~~~~~~~~

``vicorner quantile-coverage`` draws 1,000 samples of 200 values from each
of eleven populations whose Phi(3) quantile is known in closed form or by an
exact inverse. Each sample's quantile is taken with three truncations of the
expansion and given the percentile, the basic and the BCa interval at 95% on
the resamples above, and the first truncation's quantile is also given the
gate's truncation hull. The BCa interval takes its bias correction z0 from
the share of resample estimates below q (a tie counted half) and its
acceleration from the jackknife of the expansion, a = sum(d^3) / (6
sum(d^2)^1.5) with d the jackknife mean less each leave-one-out value.

================  ==================================================================
Truncation        w
================  ==================================================================
first             z + (z^2 - 1) g / 6
skewness squared  z + (z^2 - 1) g / 6 - (2 z^3 - 5 z) g^2 / 36
second            z + (z^2 - 1) g / 6 - (2 z^3 - 5 z) g^2 / 36 + (z^3 - 3 z) k / 24
================  ==================================================================

Here k is the sample's excess kurtosis, the adjusted G2. The first seven
populations are a normal, gammas of skewness 0.3 and 0.6, the first of them
reflected (skewness -0.3), a lognormal of skewness 0.5, and x = z + c (z^2 -
1) of a standard normal z with c = 0.0502 and 0.1017 (skewness 0.3 and 0.6).
The last shape is the one that the setups roughly follow, with an excess
kurtosis of about 4 g^2 / 3. Its quantile is 3 + 8 c, because x rises with
z above z = -1 / (2 c) and the normal's share below the other root of the
same x is about Phi(-23) at c = 0.05, which a double does not show
(``tests/test_quantile.py::test_the_quadratic_populations_quantile_is_the_map_of_three``).

These seven have an excess kurtosis of 0 to 0.54, and dlxtp_1's sample has
-0.49, so four populations of excess kurtosis -0.5 follow, one bounded and
one not at each of skewness 0 and 0.3. The bounded ones are betas of shapes
4.5 and 4.5 and of 2.570 and 4.092, found from the skewness and kurtosis by
the method of moments (``quantile.beta_shapes``), and their quantile is
scipy's inverse of the incomplete beta. The others are x = sinh((asinh(z) +
e) / d) of a standard normal z (Jones and Pewsey, 2009), smooth in z like the
quadratic, with (e, d) = (0, 1.4427) and (0.5752, 1.6468). That map rises
everywhere, so the quantile is sinh((asinh(3) + e) / d), and the moments
follow in closed form from the modified Bessel function K. Each one's
quantile and moments are checked against scipy's integral of its density or
map and against a draw of 1,000,000
(``tests/test_quantile.py::test_the_beta_populations_quantile_and_moments_agree_with_scipy``
and ``::test_the_sinh_arcsinh_populations_quantile_and_moments_agree_with_scipy``).

An interval states 95% on a population when it holds the quantile in at
least 936 of the 1,000 samples, the binomial's 2.5% point at 95%
(``quantile.coverage_floor``). An interval that holds 95% exactly shows
fewer 2.1% of the time, and between 93.6% and 96.3% nineteen times in
twenty. The run of commit 464118c (``runs/quantile_coverage.md``, 2026-12-22
00:11 UTC) took 133 s on one core. The first seven populations give the
figures of the run of commit c77cdd4 to every digit, because their draws
and the resamples are the same.

============================  ======  ======  ========  ===========  ============  ======  =====  =====  =====
Population                    g       k       Quantile  First basic  Second basic  Hull    Below  Above  Width
============================  ======  ======  ========  ===========  ============  ======  =====  =====  =====
normal                        +0.000  +0.000  3.000     91.3%        87.9%         99.3%   7      0      1.835
gamma, skewness 0.3           +0.300  +0.135  3.403     90.5%        80.5%         97.6%   23     1      2.124
gamma, skewness 0.6           +0.600  +0.540  3.807     89.5%        77.5%         96.5%   35     0      2.421
reflected gamma, -0.3         -0.300  +0.135  2.605     91.6%        88.4%         99.5%   5      0      1.581
lognormal, skewness 0.5       +0.500  +0.448  3.717     86.9%        78.0%         95.7%   42     1      2.422
quadratic, skewness 0.3       +0.300  +0.120  3.393     91.1%        81.1%         97.9%   20     1      2.080
quadratic, skewness 0.6       +0.600  +0.482  3.775     89.4%        76.4%         96.0%   40     0      2.380
beta 4.5 and 4.5              +0.000  -0.500  2.551     34.7%        89.3%         97.9%   0      21     1.451
beta 2.57 and 4.09            +0.300  -0.500  2.823     25.3%        87.2%         97.0%   0      30     1.643
sinh-arcsinh, skewness 0      +0.000  -0.500  2.636     55.0%        89.9%         99.3%   0      7      1.517
sinh-arcsinh, skewness 0.3    +0.300  -0.500  2.899     38.6%        90.0%         98.8%   0      12     1.689
============================  ======  ======  ========  ===========  ============  ======  =====  =====  =====

The quantile is in the population's sd above its mean. First basic and
second basic are the shares of samples whose 95% basic interval of that
truncation holds it, and hull the share for the gate's interval. Below and
above count the samples whose hull lies wholly below or wholly above the
quantile, and the width is the hull's mean width in the population's sd. The
report gives the point errors and the percentile and BCa intervals of every
truncation as well.

The first truncation's basic interval holds 86.9 to 91.6% on the first seven
populations and 25.3 to 55.0% on the last four. The expansion leaves out the
kurtosis, so at an excess kurtosis of -0.5 it lies 0.36 to 0.58 sd above
the quantile with no sampling at all (3.000 against 2.551 and 2.636 at
skewness 0, 3.400 against 2.823 and 2.899 at 0.3), and every miss leaves the
interval above the quantile. The second truncation's kurtosis term, 3 k / 4
at z = 3, brings it within 0.11 sd of those quantiles
(``tests/test_quantile.py::test_on_the_platykurtic_populations_the_first_truncation_lies_above_the_quantile``).
The kurtosis of 200 values is noisy, though, so on the first seven
populations the second truncation's basic interval holds only 76.4 to 88.4%
and its root mean square error is 0.30 to 0.65 sd, against 0.25 to 0.42 sd
for the first. Neither truncation reaches 95% on both groups, and both fall
short even where their bias is small, because the bootstrap of 200 values
understates how far the sample's skewness and kurtosis can lie from the
population's. Most misses of the first truncation on the first seven leave
the interval below the quantile (75 below and 14 above on the quadratic of
skewness 0.3). The percentile and BCa intervals do no better, and lie within
2.1 points of the basic interval's coverage with the first truncation on
the first seven populations.

The gate's interval therefore spans both truncations at a wider bootstrap
level. The hull holds 95.7 to 99.5%, at least 936 of 1,000 on every
population, so it states 95%. Its misses lie where the two groups predict,
below the quantile on the heavy tails (42 of 1,000 on the lognormal) and
above it on the flat shapes (30 on the skewed beta). The 99.5% was chosen
on the samples of seed 1001 (``runs/quantile_coverage_seed1001.md``, commit
5d3367d, 2026-12-22 00:17 UTC), on which the hull holds 95.1 to 99.7%, and
the run of seed 1 above checks that choice. It is not wholly apart from it,
because the first 300 samples of seed 1 were read for other levels before
99.5% was fixed. The price is
width. The hull is 1.45 to 2.42 sd wide, against 0.90 to 1.46 sd for the
first truncation's basic interval on the first seven populations, so the
gate cannot tell a search that is off by less than about 0.8 sd.

The quantile that the report gives stays the first truncation's, which the
architecture names and which has the smaller root mean square error where
the kurtosis is 0 or more, and the report gives the second truncation's
quantile beside it. The skewness squared truncation takes no part. It holds
94.1 and 94.2% at skewness 0 and -0.3 but 62.8 to 72.7% at 0.5 and 0.6,
where the g^2 term leaves w 0.32 to 0.40 sd short of the quantile, and 24.5
to 48.4% on the flat populations. The release runs measured a skewness of
-0.07 (dfxtp_4) and 0.28 (dlxtp_1), and the skewness of 200 values has a
standard error of about 0.17, so a setup measured at 0.28 may have a
population skewness of 0.5 or more.

Statistics gate
~~~~~~~~~~~~~~~

``vicorner check statistics [CELL...] [--corner C]`` checks every committed
result ``runs/montecarlo_CELL_*_C.csv`` of its cells, by default the cells
expected at the corner (dfxtp_4 and dlxtp_1 at tt_025C_1v80). A cell with no
result fails. Each result is paired with the search record of the same cell,
corner, arc and slews (``hsmc.stat_files`` and ``hsmc.read_search``), whose
population and seed must be the result's. The search's CSV
(``runs/hsmc_CELL_PIN_EDGE_TEST_C.csv``) must name the record's cell, corner,
arc, slews, population and seed, and its k-th worst value must be the one the
record gives. A result of other than 200 points fails, because a smaller
sample widens the interval.

Every file of every cell is read whole first: the results, the records and
the search CSVs. Each record is then checked against its cell's draw and
expanded from the kit into its corner file, and the interval and verdict are
computed. Only when every cell's inputs pass does any point run, so a
garbled file fails the gate in seconds and not after the replays, and a
cell whose own inputs pass is reported as not simulated. Then, in this
order:

1. Three points are bisected afresh and must lie within B of their committed
   values: point 0, the point of the largest value and the point of the
   smallest, a tie going to the lower index. The extremes weigh most in the
   standard deviation and the skewness, so an edit that moves a value past
   either one is replayed, and point 0 does not depend on the values. Each
   starts from the unseeded bracket, as the nominal bisection does, in a
   cache of its own that is removed afterwards, so every run is simulated.
2. The search's 3-sigma point is played back as ``vicorner check playback``
   does (``hsmc.playback``), within B of the value the search reported.
3. The search's k-th worst value must lie inside the Monte Carlo's 95%
   truncation hull interval, both ends included.

The command prints both figures, ``statistics: PASS`` or
``statistics: FAIL``, and exits non-zero on a fail. A missing, garbled or
truncated result, a missing search record, or a pair of different
populations fails it. Every writer ends its last line and writes each value
in ps with two decimals, so a file whose last line has no newline, or a value
without its two decimals, fails naming the file and the line. A result cut
inside its last line would otherwise read ``199,17`` for ``199,175.00``. An edit of a value that is not among the three
replayed points and moves no extreme is not caught.

=======================================  =============================================  =============================================
Release run                              dfxtp_4                                        dlxtp_1
=======================================  =============================================  =============================================
arc                                      setup of D rising at CLK's rising edge         setup of D rising at GATE's closing edge
nominal setup                            99.25 ps                                       169.00 ps
mean, sd                                 99.54 ps, 37.01 ps                             167.22 ps, 26.48 ps
skewness, excess kurtosis                -0.070, -0.097                                 0.285, -0.495
smallest, largest                        -13.75 ps, 203.75 ps                           109.75 ps, 243.50 ps
Cornish-Fisher Phi(3) quantile           207.14 ps (mean + 2.907 sd)                    256.72 ps (mean + 3.380 sd)
second truncation, with kurtosis         204.24 ps (mean + 2.829 sd)                    244.56 ps (mean + 2.921 sd)
95% truncation hull interval             174.79 to 234.95 ps                            225.86 to 273.33 ps
interval width                           60.16 ps, 1.625 sd                             47.47 ps, 1.793 sd
mean + 3 sd                              210.59 ps                                      246.66 ps
90th percentile, sample and expansion    146.50 and 146.70 ps (+0.20 ps)                203.50 and 201.97 ps (-1.53 ps)
95th percentile, sample and expansion    156.40 and 159.69 ps (+3.29 ps, +0.089 sd)     209.57 and 212.92 ps (+3.35 ps, +0.126 sd)
ordered search, 135th worst              215.25 ps, inside the interval: PASS           250.50 ps, inside the interval: PASS
wall time on 2 cores                     300 s (585 worker-seconds, 2,165 transients,   328 s (635 worker-seconds, 2,064 transients,
                                         24 cached runs)                                28 cached runs)
values simulated on commit               f0953a5                                        60721f3
=======================================  =============================================  =============================================

Both runs take points 0 to 199 of their search's 100,000 of seed 1, at 0.5
ns clock and data slews, 0.5 fF and tt_025C_1v80, and every point has a
value. Runs: ``runs/montecarlo_dfxtp_4_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80.md`` and
``runs/montecarlo_dlxtp_1_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80.md``, with the values in
the CSVs beside them. The 200 values of each were simulated on the commit in
the table, in the wall time above, dfxtp_4's started from the cache of its
search's release run. Both reports were written again on commit 8bb96a0
from those runs' caches, with no transient, when the expansion became the
first truncation, and the CSVs' header lines name commit 8bb96a0. They were
written once more on commit 7df66a0 from the committed CSVs by
``--from-csv``, with no simulation, when the interval became the truncation
hull, and the CSVs were left as they were. Their 200 values are the same
throughout. The earlier intervals of the same values held their searches
too: the first truncation's basic interval ran from 188.69 to 226.34 ps
(dfxtp_4) and 244.58 to 269.59 ps (dlxtp_1) on commit 8bb96a0, dfxtp_4's
percentile interval of the skewness squared truncation from 182.67 to 224.13
ps (commit f0953a5) and its basic interval from 189.76 to 231.22 ps (commit
3d447ba), and dlxtp_1's percentile interval from 243.29 to 263.54 ps (commit
60721f3). A first run of the dfxtp_4 command on commit babeaf5, with the
test files not yet committed, gave the same 200 values in 342 s.

dfxtp_4's search lies 8.11 ps (0.22 sd) above the expansion, 40.46 ps above
the hull's low end and 19.70 ps below its high end. dlxtp_1's lies 6.22 ps
(0.23 sd) below the first truncation and 5.94 ps above the second, 24.64 ps
above the low end and 22.83 ps below the high end. dlxtp_1's sample has an
excess kurtosis of -0.49, so the second truncation gives the hull's low end.
The hulls are 1.63 and 1.79 sd wide, so the gate cannot tell a search that
is off by less than about 0.8 sd. The first dfxtp_4 report read the search's
record from the corner file that its release run wrote, and the later ones
from the committed record (Ordered search), which gives the same 215.25 ps.
``vicorner check statistics dfxtp_4 --jobs 2`` passed with the percentile
interval in 44 s on 2 cores with an empty cache, and bisected points 0, 183
(the largest, 203.75 ps) and 111 (the smallest, -13.75 ps) and the 3-sigma
point to their committed values exactly. It has not been run since the
interval became the basic one and the expansion the first truncation, nor
since it became the hull, nor on dlxtp_1, and ``make test`` does not run it.

Departures from the architecture
--------------------------------

======================================  ==========================================================================
Departure                               Reason
======================================  ==========================================================================
plain netlists of requirement 1         Requirement 1 names the kit's plain netlists, and its acceptance holds them to 25% from the kit's tt tables at the median. On the plain netlists the setups and holds of the five cells lie 28.48% from the kit's tt_025C_1v80 tables at the median (26.26 to 32.17% a cell), where the library on the extracted layout lies 13.93% by the same comparison (``runs/kit_comparison_tt_025C_1v80.md``, commit 00076b9), so a library from the plain netlists would miss the acceptance of requirement 1 itself, and the two parts of the requirement cannot both be met. The library is characterised on the extracted layout, and the plain netlists stand on the pending list as not used for it (``runs/plain_view_tt_025C_1v80.md``, characterised at commit 0574cc4 on the committed index values, compared at the kit's 3 by 3 points).
later release in ``doc/roadmap.rst``    Recovery and removal, LVF and the ihp-sg13g2 cells belong to a later release. As pending rows they would block every release of the cells that are finished (second review of the plan, case 2).
transient time                          A flop transient takes 0.25 to 0.35 s, not the 0.2 s of the budget, because the extracted netlist with the kit's body-resistance model has 167 equations (``runs/bench_tt_025C_1v80.md``).
first bracket of 1 ns                   The architecture starts at [-3 ns, +3 ns] and doubles at most twice. Every value of tt_025C_1v80 lies between -0.49 and +0.66 ns, so a first bracket of [-1 ns, +1 ns] saves two steps, and a third doubling keeps the reach at 8 ns for the slow corners. Replayed on this corner's 72 values of the 3 by 3 grid, the bisection with the seeds above takes 9.90 runs a value against 13.47 with the row seeding and the 3 ns bracket (``runs/bench_tt_025C_1v80.md`` of commit c735581), and on the 394 values of the refined grid 8.02 against 11.90 (the same report, commit c9d9028).
stimulus frame of 3 ns                  The stimulus stays timed for a bracket of at least 3 ns. With the hold's data lead set apart from the bracket and the flop's clock falling at a fixed time, doubling the frame moves no value at tt_025C_1v80 past one lattice step plus the resolution (``runs/resolution_tt_025C_1v80.md``, Resolution and the bound B). A frame cut to 1 ns moved 36 of 72 values by up to 1.75 ps on the stimulus before the data lead (``vicorner bench --jobs 2`` and ``make lib`` on the working tree of commit 86179c6, 2026-12-20).
clock falls at a fixed time             The architecture places the state-setting edge, the clock ramp, the data ramp, the data lead and the half width ahead of the test edge, and says nothing of the flop's falling edge between them. It falls at a fixed time after the state-setting phase, before the data first moves, because a fall at the middle of the frame changed its order with the data's move as the frame grew and left edfxtp_1's keeper stack nodes at 2.06 or 0.88 V (Stimulus, design review F1).
release run of all cells at once        The architecture runs a corner's release cell by cell and commits each cell as it ends. The tt_025C_1v80 release on the current stimulus refined and characterised the five cells in one run and committed their groups together, because a cell has only two to six constraint items (one for each arc and captured value), so one cell at a time would leave most of the 8 workers idle. The run ended within the session, so no cell was lost.
no second corner in the CI sample       The architecture's CI sample rebuilds dfxtp_4 and dlxtp_1 at tt_n40C_1v80. That corner's library was made on the stimulus before the data lead, so it was taken out with the change, and it rejoins the sample in the landing of its release on the new stimulus, as a corner's first release does (Corners).
17 index values an axis                 The architecture caps a refined axis at seven index values, the size of the kit's delay grids, and leaves out an arc that still misses there. The refinement here also probes inside every grid cell, because the unseen check does (first release run, the unseen report of the first release, ``runs/unseen_tt_025C_1v80_first_release.md`` at commit 53c51c5), and six of the eight constraint tables of dfxtp_4 and dlxtp_1 then need eight or nine values on an axis (``runs/refine_tt_025C_1v80.md``). With a cap of nine, four tables of the three later cells still missed after four rounds, by 3.0 to 12.5 ps where the bound was 2 to 11.9 ps, all where the values bend at the fastest slews or the largest clock slews: dfrtp_2's D setup at v = 1 and D hold at v = 0, and sdfxtp_1's D hold at v = 1 and SCE hold at v = 0 (build/grids of the refinement run at commit 3180302, 2026-12-20). Left out, they would have taken dfrtp_2's D setup and hold and two of sdfxtp_1's hold groups out of the library, where one more index value fixes each. The cap is therefore 17, three halvings of every interval of the kit's 3 by 3 grid, with six rounds, and points are still added only where a probe misses. The CI time this costs is given in the README.
worst side state by one run             The architecture characterises every side state and takes the worst. Here only the state that was worst at the value before is bisected, and every other state is run at the value found and bisected only where it fails there. The maximum is the same wherever pass and fail are monotone in the value, and a second state costs its d_ref and one run instead of a bisection.
unseen points decided at their ends     The architecture bisects every unseen point. CI decides each by runs at the two ends of its bound (``--ends``), which gives the bisection's verdict wherever pass and fail are monotone, with two or three runs a point, and two more runs bin the error in quarters of the bound. Release runs bisect every point, and their reports bin the errors in ps too.
unseen list of CI                       The architecture's CI sample holds the whole unseen list. CI checks every point of dfxtp_4 and dlxtp_1, and only the two points in the last grid cell of each table of dfrtp_2, sdfxtp_1 and edfxtp_1 (48 of 818). With the whole list, CI on a clean clone pinned to 2 cores was on course for about 70 minutes: its unit tests took 351 s and its constraint items 0.37 s a transient, and the three cells' 818 points take about 4,500 transients at their ends (commit c371b4b, 2026-12-20, stopped after 15 minutes; the time is an estimate from those figures). The release run of the three cells bisected all 818 and decided them, with 1,080 contour points, at their ends (the unseen report of dfrtp_2, sdfxtp_1 and edfxtp_1, ``runs/unseen_tt_025C_1v80_dfrtp_sdfxtp_edfxtp.md`` at commit 9f8432b and ``..._ends.md``).
one contour in CI                       The architecture's CI sample holds one contour a flip-flop. A contour takes about 570 transients, and its unseen points about 200 more, so the four flip-flops' contours took 2,290 of the 10,831 transients of the CI sample on a clean clone (commit 9f8432b, 2026-12-20), which would take CI on 2 cores past its budget. CI traces dfxtp_4's, and the other cells' contours are checked by ``vicorner check playback`` on the committed files.
timed path as a three-stage chain       The architecture asks for the two-register path at transistor level. A third stage loads the captured Q with a real D pin, as the shift register does, so the capturing stage's clock to Q and its criterion see the load that OpenSTA's path has.
work item of one captured value         The architecture makes a table row one work item. The table seeds need the row before, and setup and hold of one point share a d_ref run, so the setup and hold tables of one captured value of an arc are one item, in index order.
ordered search stops when settled       The architecture names ``tail not converged`` as a failure when the search stops. Here the search also stops with success only once the tail has settled within B over the last two batches, because a search that stops when the rule is first met cannot tell whether its last batches still moved the tail. On a setup that the model fits exactly the rule is met as soon as the 158 worst are in, and the tail settles two batches later (``tests/test_search.py``). The release run spent one more batch on it (``runs/hsmc_dfxtp_4_D_rise_setup_tt_025C_1v80.md``).
ordered-search model                    The architecture asks for a scikit-learn regressor on z. It is ``ARDRegression`` on z and its squares, because the small case has 20 start points for 38 terms, which least squares cannot fit, and the squares carry a tail that stretches along one term.
failed points and a fourth failure      The architecture ends a run with ``bisection not bracketed`` at the failed sample. Here the search runs to its end so that every failed point is named by its index, and a point that failed other than by bracketing is named under ``bisection failed``, so no failure takes a name that is not its own.
nominal bisection and a joint start     The architecture starts with the start points. A nominal bisection runs first to seed them, and the start and audit points run in one batch, the audit drawn from outside the start so that none of its points is fitted.
small case sizes and ranks              The architecture fixes N = 2,000, k = 3 and the budget of 60 for the fault's case. It also needs a start, an audit, a batch and an upper rank, which are 20, 10, 10 and 7 (the exact binomial, Sigma and yield), so that 60 points in predicted order are six batches.
3-sigma point committed as a record     The architecture writes the 3-sigma point as a SPICE include of per-device shifts, ``corners/stat/CELL__ARC__CORNER__3sigma.spice``, and adds the shifts to each base at load time. The include that ngspice reads here holds a copy of the kit's device subcircuit for each moved instance with the value written in (Statistical corner files), because the kit's bases come from expressions inside those subcircuits. Committed, it would copy the kit's model cards (2,396 lines for dfxtp_4). So the committed file is the record (``.point``): z, seed and each term's shift and value as comment lines, and ``vicorner expand`` and the playback write the include from the kit into build/stat, refusing a value the kit no longer gives.
nearest-first fault caught by the case  The architecture catches the fault with ``vicorner check statistics`` on the small case. That check compares a committed search record with a committed Monte Carlo of the same population, and a search that ends ``budget exhausted`` writes no record, so the check would only fail for the missing record. The fault's command is the small case of ``vicorner hsmc`` itself, which must print ``budget exhausted``.
hull with the kurtosis term             The architecture's 3-sigma value takes the mean, standard deviation and skewness, and the reported quantile still does. Its interval also spans the second truncation, which adds the kurtosis, because without it the interval held 25.3 to 55.0% on populations of excess kurtosis -0.5, and dlxtp_1's sample has -0.49 (``runs/quantile_coverage.md``).
======================================  ==========================================================================
