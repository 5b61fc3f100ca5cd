CI and release runs
===================

CI
--

``.ci/run`` installs what it needs, sets the kit's location where the
environment does not, and calls ``make test``. That target writes the
extracted netlists, runs the unit tests beside the CI sample, runs the
project's gates, prints ``signoff/pending`` and runs
``signoff run signoff/vicorner.toml`` whole, then writes the kit comparison
report. Every step's wall and CPU seconds go to ``build/ci_steps.tsv``, which
the run prints at its end.

The CI sample is the five cells at tt_025C_1v80 on the index values of the
committed Liberty sample, each value seeded from the committed one, with one
contour (dfxtp_4, D rising, at its middle grid point). No other corner is in
the sample. A corner joins it, with dfxtp_4 and dlxtp_1 rebuilt into its
committed library by ``vicorner liberty --sample``, in the landing of its
release on the current stimulus (``SAMPLE_CORNERS`` in the Makefile).

=================================  ==========================================================================
Gate                               What it runs
=================================  ==========================================================================
``check unseen --ends``            each unseen point decided by two runs at the ends of its bound, its error
                                   binned in quarters of the bound by two more, at every point of dfxtp_4 and
                                   dlxtp_1 and at the two points in the last grid cell of every table of
                                   dfrtp_2, sdfxtp_1 and edfxtp_1
``check playback``                 fixed points of the committed contour files, and each 3-sigma record
                                   expanded from the kit and bisected afresh
``check statistics``               three fresh bisections of Monte Carlo points and one of the 3-sigma point
                                   for dfxtp_4 and dlxtp_1, and the search's value against the Monte Carlo
                                   interval
``check paths``                    six register-to-register paths of the mapped shift registers, OpenSTA
                                   against ngspice
``check manifest``                 the input and group digests of every cell of every committed library
=================================  ==========================================================================

Each figure above is described in the reference manual (Method). The
release runs bisect every unseen point of every cell
(``runs/unseen_tt_025C_1v80.md``).

CI time
-------

On a clean clone of commit 00076b9 with an empty HOME and a copy of the
shared folder beside it, pinned to 2 cores (``taskset -c 0,1``), ``.ci/run``
took 1,974 s and 3,664 CPU-seconds (2026-12-22), inside the architecture's
budget of 45 minutes, while the release run's unseen gate used the other six
cores. Commit a339ef5, which adds the statistics and checks rooms and the
cheaper unit tests, took 2,084 s and 3,872 CPU-seconds under the same
conditions, with resolution checks of the ss corners on the other six cores
for part of the run. Its sample took 1,253 s and 1,834 CPU-seconds against
1,157 and 1,538, which these runs do not explain, and its unit tests 746 s and
548 CPU-seconds. Commit a4c9463, with the other six cores idle, took 1,956 s
and 3,617 CPU-seconds: unit tests 632 s and 433 CPU-seconds beside a sample of
1,105 s, and 1,632 tests passed. In the first, the unit tests took 764 s beside the 1,157 s of the sample, the gates
361 s, and ``signoff run`` 410 s, of which the planted faults took 381 s
(the transmission-gate fault's commands 377 s). It ended ``SIGNOFF OPEN`` with
only signoff's ``liberty`` check open, on the ``present`` rows of the three
corners without a library. The last 2-core run before, of commit e78c26a,
took 2,823 s, with unit tests of 1,173 s wall and 974 CPU-seconds against
764 s and 644 here. Its sample also rebuilt dfxtp_4 and dlxtp_1 at
tt_n40C_1v80, whose steps took 233 s in the 2-core run of commit e06adf9
(``runs/bench_ci_steps.md`` at commit 2119994).

The unit tests run their simulations in spawned processes that hold one deck
each and are kept for the session where a later test loads the same deck
(``tests/conftest.py``), because each further deck loaded into one libngspice
process took about 5 s longer than the one before. Pinned to cores 2 and 3 the
whole suite took 412 and 436 s wall (515 and 541 CPU-seconds) before that
change and 306 to 330 s wall (400 to 429 CPU-seconds) after it, in runs made
in alternating pairs beside other work on the machine (2026-12-22).

``runs/bench_ci_steps.md`` (the runs of a339ef5 and a4c9463; that of 00076b9 is in its version at commit 7570a90) gives the wall and CPU seconds of every step,
signoff check and planted fault of the runs it names, written by
``vicorner report ci`` from the files that the runs left in their build
folders.

Release runs
------------

A corner's release run refines its grids from a start (the committed library
of the corner, another corner's library, or a grid file), characterises every
cell on the refined grids with contours at the kit's own 3 by 3 constraint
grid points, writes the library and its manifest, bisects every unseen point,
and plays the contour files back. ``make release-corner CORNER=C [START=LIB]
[CONTOURS=kit]`` runs these steps in order. The kit comparison, the contour
report and the timed paths follow with ``make report``,
``vicorner report contours`` and ``make paths``, after ``signoff run`` has
written the reference figures that the comparison reads.

The release run of tt_025C_1v80 on the current stimulus started from the
committed library's index values (``runs/refine_tt_025C_1v80.md``,
``runs/unseen_tt_025C_1v80.md``, ``runs/kit_comparison_tt_025C_1v80.md``,
``runs/contours_tt_025C_1v80.md``, ``runs/change_tt_025C_1v80.md``).

ss_100C_1v60's release run on the stimulus before the data lead started from
the index values of ``grids/ss_100C_1v60_round1.json`` and stopped after four
rounds with four tables still missing where a fifth would have passed 17 index
values (``runs/refine_ss_100C_1v60.md``), so its later steps were run one by
one. Its index values are in ``grids/ss_100C_1v60.json``, the start of the
next release run of either ss corner
(``make release-corner CORNER=C START=grids/ss_100C_1v60.json``).

``make hsmc`` runs the ordered search of dfxtp_4's setup of D rising at
tt_025C_1v80, 0.5 ns slews, and rewrites its report, points and record.
``make montecarlo`` runs the plain Monte Carlo of the same arc on the first
200 points of the search's population and rewrites its report and values.
