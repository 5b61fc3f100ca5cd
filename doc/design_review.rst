Design review
=============

The plan was reviewed twice before and during the first build. The first
round found eleven faults, each with a fix in the plan. The second round, by
reading the plan and the specification, raised two more cases (12 and 13
below). Every row names the test or run that covers it, or the pending row of
the part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - sdfxtp_1 SCE setup with D = 1 and SCD = 0, and edfxtp_1 DE falling,
       could not bracket, because the start state put the pin at the
       opposite value and asked Q to move toward it.
     - high
     - The expected Q comes from ``next_state`` at the chosen side state.
       Q before the test edge is the state's Q where it names one (edfxtp_1
       DE), and otherwise the opposite of the expected Q, and the
       state-setting edge sets pins that store it whatever Q held, with
       DE = 1 for edfxtp_1 (``constraint.start_values``). An arc where Q
       must hold is judged by the 10% rail window (``measure.judge`` with
       ``must_change`` false).
     - ``tests/test_side_spice.py`` (every side state of sdfxtp_1 SCE and
       edfxtp_1 DE brackets, passes at its value and fails a lattice step
       short), ``tests/test_side_states.py`` (pin values of each side
       state), ``tests/test_measure.py`` (rail-window cases).
   * - 2
     - The latch's push-out timed from GATE falling let a 77% push-out pass
       at 0.01 ns slews, so the setup came out optimistic.
     - high
     - The latch's push-out is t_Q - t_D against (1 + f) d_ref. GATE falling
       is only the origin of S and H.
     - ``tests/test_spice_crosscheck.py::test_latch_setup_matches_hand_stepped_deck``,
       which also shows that the step just short of the setup would pass if
       timed from GATE.
   * - 3
     - A hold at 1.5 ns data slew with two data ramps that overlapped, PWL
       times that ran backwards without an error, and values that reach past
       the first bracket.
     - high
     - Independent values use a single data transition, PWL times must
       increase strictly, and the bracket starts at [-1, +1] ns on a 0.25 ps
       lattice with at most three doublings before ``bisection not
       bracketed`` (the plan's [-3, +3] ns with two, narrowed as
       ``doc/method.rst`` says under its departures).
     - ``tests/test_stimulus.py`` (overlapping ramps raise),
       ``tests/test_contour.py`` (pulse envelopes, runts and their peaks),
       ``tests/test_bisection.py`` (doubling limits),
       ``tests/test_workers.py`` (negative holds of dlxtp_1, and a flop that
       never captures gets no value).
   * - 4
     - The nearest-first fault declared convergence after 300 runs at about
       mean - 0.6 sigma.
     - high
     - Convergence needs the 158 worst all simulated, with no unsimulated
       point predicted above the 158th worst within three residual spreads.
     - The planted fault ``tests/faults/nearest_first.patch`` and its
       ``[[fault]]`` in ``signoff/vicorner.toml``: the small case (dfxtp_4,
       N = 2,000, k = 3, budget 60) run nearest first must print
       ``budget exhausted``, which signoff ``faults`` checks in CI, and
       ``tests/test_hsmc.py::test_the_nearest_first_patch_exhausts_the_budget_of_the_small_case``
       on an analytic setup. The clean small case must converge inside its
       budget (``tests/test_hsmc_spice.py``), and the rule is tested just
       inside and past each limit in ``tests/test_search.py``. The release
       run converged after 500 points
       (``runs/hsmc_dfxtp_4_D_rise_setup_tt_025C_1v80.md``).
   * - 5
     - The 200-sample Monte Carlo estimated mean + 3 sd, which is not the
       Phi(3) quantile of a skewed setup.
     - high
     - Cornish-Fisher quantile to the first skewness term, with the 95%
       truncation hull interval since M1 and M2 below.
     - ``tests/test_quantile.py::test_on_a_skewed_sample_mean_plus_three_sd_misses_and_the_expansion_holds_the_quantile``
       (a gamma of shape 44, skewness 0.30, whose Phi(3) quantile lies at
       mean + 3.405 sd: the interval of mean + 3 sd misses it, the
       expansion's holds it),
       ``::test_a_symmetric_sample_gives_exactly_mean_plus_three_sd`` and
       ``::test_over_fifty_drawn_samples_the_expansion_holds_the_quantile_at_least_as_often``;
       the gate in ``tests/test_montecarlo.py``
       (``::test_the_gate_fails_a_search_just_past_either_end_and_prints_both_figures``);
       ``vicorner check statistics`` and the release runs of dfxtp_4 and
       dlxtp_1 (``runs/montecarlo_dfxtp_4_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80.md``,
       ``runs/montecarlo_dlxtp_1_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80.md``). The
       interval's coverage on eleven populations of known quantile is
       measured by ``vicorner quantile-coverage``
       (``runs/quantile_coverage.md``): the hull holds 95.7 to 99.5%
       (Method, Coverage of the interval).
   * - 6
     - At ss an alter of ``delvto`` replaced the kit's own corner shift, and
       a later nominal point kept the last sample's alters.
     - high
     - Each target's loaded value is kept in a vector once after loading,
       a point sets the vector plus its shift, and a run without a point
       sets every moved target back first. A point's alters lead the key of
       each of its runs, and the restore enters no key. A statistical corner
       file names its cell, corner, seed and z.
     - ``tests/test_points_spice.py::test_the_zero_point_gives_the_nominal_d_ref_and_setup_exactly``
       (dfxtp_4 at tt_025C_1v80 and ss_100C_1v60, where a 0.42/0.15
       nfet_01v8 starts at +62 mV: d_ref and setup equal in every digit),
       ``::test_a_nominal_run_after_a_point_gives_the_nominal_figures_again``
       (the same figures and keys as before the point, every target back at
       its loaded value) and
       ``::test_the_corner_file_gives_the_setup_of_the_alters_and_a_replaced_base_does_not``
       (a delvto set to the shift alone lies 5.50 ps from the corner file's
       192.00 ps at ss). The keys:
       ``tests/test_points.py::test_a_nominal_run_keeps_the_key_and_commands_it_had_before_points``,
       ``::test_a_point_reads_each_base_once_and_its_alters_lead_the_key`` and
       ``::test_a_run_without_a_point_restores_every_base_first_and_keeps_the_nominal_key``.
       The second simulation of the sigmas holds means as well as spreads
       (``tests/test_points_spice.py::test_the_kits_own_draws_have_the_computed_mean_and_spread``,
       ``runs/mismatch_tt_mm_tt_025C_1v80.md``).
   * - 7
     - The transmission-gate fault drawn at l = 0.30 um stops ngspice,
       because special_nfet_01v8 has no bin there.
     - medium
     - The patch stacks two devices of the original length in series with a
       common gate and says so in its first lines.
     - ``tests/faults/master_transmission_gate.patch`` and its ``[[fault]]``
       in ``signoff/vicorner.toml``, whose build re-characterises dfxtp_4
       and which signoff ``rebuilt`` catches as a setup shift.
   * - 8
     - Unseen points at interval midpoints were the refinement's own points.
     - medium
     - Unseen points lie one third along both axes of every grid cell and at
       the centre of the last cell, and their runs never feed a table.
     - ``tests/test_check.py::test_unseen_points_are_neither_grid_points_nor_refinement_midpoints``,
       ``vicorner check unseen`` in CI, and the planted fault
       ``tests/faults/setup_hold_exchanged.patch`` that it catches.
   * - 9
     - An absolute 2 ps between all grid points needs seven points an axis,
       over the CI budget.
     - high
     - B holds for contour points, Liberty values between grid points are
       held to 5% or 2 ps, refined grids come from release runs, and CI
       rebuilds at the committed index values.
     - ``tests/test_grids.py`` (the committed grid comes first),
       ``tests/test_check.py`` (bounds just past 5% and 2 ps, and a
       refinement midpoint that misses), ``tests/test_interp.py``, and the
       refined grids of ``runs/refine_tt_025C_1v80.md``.
   * - 10
     - A transient was priced at 0.1 s on a 2 ns window, and a finer step
       could cost 1 s.
     - medium
     - The resolution is measured before the step is fixed.
     - ``runs/resolution_tt_025C_1v80.md`` (0.19 ps and 0.12 ps at a
       0.05 ns step) and ``runs/bench_tt_025C_1v80.md`` (0.25 to 0.35 s a flop
       transient).
   * - 11
     - Brackets seeded from whichever neighbour had finished made a value
       depend on the worker schedule.
     - medium
     - Bracket ends lie on a fixed lattice and are seeded only in a fixed
       order within one table row.
     - ``tests/test_workers.py::test_rows_do_not_depend_on_the_worker_count``,
       and signoff ``rebuilt`` between the committed sample and CI's rebuild
       on fewer workers.
   * - 12
     - Only tt is signed off. A corner deck that kept the wrong temperature
       would pass every check, because the checks reuse its deck.
     - high
     - Every written corner gets its own ``[[corner]]`` in
       ``signoff/vicorner.toml`` with its process, supply and temperature,
       so signoff simulates it on its own deck.
     - ``signoff/vicorner.toml`` gives tt_025C_1v80 and tt_n40C_1v80
       their ``lib``, and signoff's ``arcs`` simulates both on its own decks
       in CI. At ss_100C_1v60 it passed all 98 items of the built library
       in a run that named it (Method, Corners). That library is left out,
       because it lies 14.3% from the kit's tables at the median, so
       ``vicorner:liberty:ss_100C_1v60/present`` and
       ``vicorner:liberty:ss_125C_1v60/present`` stand on the pending list.
   * - 13
     - Rows that can never clear would block every release. The plain
       view's kit median (a gate) was planned as a pending row, and the
       later-release parts had rows too.
     - medium
     - Requirement 1's plain netlists stand on the pending list as not
       used, because their setups and holds lie 28.48% from the kit's tt
       tables at the median, past its 25%, so that row stays. Later-release
       parts are in ``doc/roadmap.rst``.
     - ``tests/test_pending.py`` (a row that waives a gate is refused),
       ``runs/plain_view_tt_025C_1v80.md`` and the pending row
       ``unbuilt:netlists:plain``.

Cases from running the first library
------------------------------------

These cases were run on the first library (commit 08e6a65 and the commits
before it), not read from the plan, but for R9, which came from the release
run of the three later cells. The numbers follow the design review's own
table of them, and R7 to R9 are added here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bilinear interpolation of dfxtp_4's constraint tables missed 5% or
       2 ps between grid points at 18 of 40 direct bisections.
     - high
     - Refinement until no midpoint or inside probe misses 90% of the
       bound, at most 17 index values an axis.
     - ``vicorner check unseen`` in CI, ``tests/test_refine.py``,
       ``runs/refine_tt_025C_1v80.md``
   * - R2
     - A worker killed during ``characterise`` left ``Pool.imap`` waiting
       for ever with no output and no CPU in use.
     - high
     - Own worker processes, fed through pipes. The parent waits on the
       pipes and the process sentinels together, and a worker that ends
       while it holds an item stops the run, naming the item. Finished
       items stay in the cache.
     - ``tests/test_pool.py::test_a_killed_worker_names_its_item``
   * - R3
     - A netlist cut in half made ngspice say that it cannot recover. The
       worker reused the session and reloaded the deck for every item,
       each load slower than the last, until the run hung.
     - high
     - The parent checks every netlist before any worker starts. A session
       that says it cannot recover raises ``SessionLost`` on every later
       call, and a deck that does not load stops the run, naming the
       netlist.
     - ``tests/test_workers.py`` (a cut netlist, a deck that does not load,
       a session that cannot recover), ``tests/test_netlist.py``
   * - R4
     - With the kit's models missing, with a threshold of 500 in the kit's
       header, or with an empty dfxtp_4 netlist, ``make lib`` exited 0 and
       wrote a library with fewer cells or none. The kit's thresholds were
       not range-checked at all.
     - high
     - Missing files stop the run before any worker starts.
       ``characterise`` exits non-zero on a failed item that the pending
       list does not name, and ``liberty`` refuses to leave out an unlisted
       cell or arc and keeps the previous file. Every threshold, the slew
       derate and ``violation_delay_degrade_pct`` are range-checked, naming
       the attribute and the file.
     - ``tests/test_cli.py``, ``tests/test_pending.py`` (which row covers
       which part), ``tests/test_kit.py`` with a case just past each limit
       in ``tests/cases``
   * - R5
     - The cache key held the checkout's absolute path, so a copy of the
       project with its ``build/`` hit no row. A damaged row crashed every
       later run without naming the file, or a changed digit was served
       into the library.
     - medium
     - The key takes paths relative to the project root or the kit root.
       Each row carries a digest, and a row that does not decode or match
       is reported, dropped and simulated again.
     - ``tests/test_cache.py`` (a copied checkout, garbage bytes, a changed
       digit, a flipped flag, an older file)
   * - R6
     - Each further deck loaded into one libngspice process took longer
       (8, 25, 40 s), every worker loaded every cell's deck, and a rebuild
       with every figure cached still loaded a deck in every worker.
     - medium
     - A worker process holds one deck for its life and loads it at the
       first run the cache cannot answer. Items are grouped by deck.
     - ``tests/test_workers.py`` (a worker never loads a second deck, a
       warm rerun loads none), ``tests/test_pool.py`` (one group a
       worker), ``runs/bench_tt_025C_1v80.md``
   * - R7
     - Each error reached the user as a traceback of 15 to 31 lines, and
       orphaned workers printed ``BrokenPipeError`` after their parent was
       killed.
     - low
     - One line naming the cause, a non-zero exit and the traceback only
       with ``--debug``. Workers end with their parent and exit quietly.
     - ``tests/test_cli.py`` (one line, ``--debug``),
       ``tests/test_pool.py::test_workers_end_quietly_with_their_parent``
   * - R8
     - d_ref is taken with the data 3 ns ahead, and a slow corner could
       need more lead.
     - medium
     - ``vicorner resolution`` takes d_ref again with twice the lead at the
       slowest slews and fails unless it moves by less than the resolution.
     - ``runs/resolution_tt_025C_1v80.md``, ``tests/test_worst.py`` (the
       verdict). The slow corners keep the check on their pending rows.
   * - R9
     - The first release run of dfrtp_2, sdfxtp_1 and edfxtp_1 refined to
       the full bound left dfrtp_2's setup at v = 0 2.08 ps from the table
       at one unseen point against a 2 ps bound, between probes that lay
       1.92 and 1.94 ps from it. With a cap of nine index values four
       tables still missed.
     - high
     - A probe misses past 90% of the bound, and the cap is 17 index
       values with six rounds.
     - the first unseen report of dfrtp_2, sdfxtp_1 and edfxtp_1, ``runs/unseen_tt_025C_1v80_dfrtp_sdfxtp_edfxtp_first_release.md`` at commit 9f8432b,
       the refinement report of dfrtp_2, sdfxtp_1 and edfxtp_1 with the 90% margin, ``runs/refine_tt_025C_1v80_dfrtp_sdfxtp_edfxtp_margin.md`` at commit 9f8432b,
       ``tests/test_refine.py``

Review of the corner change
---------------------------

These four faults were found in the plan's Corners and Budgets sections when
three corners were added to the locked limits. The parts that cover them
come with the corners' release runs (issue 6). Until then each corner stands
on the pending list as signoff's ``present`` row, so none of these parts is
in CI yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - C1
     - With the three corners unbuilt, CI would have rebuilt dfxtp_4 and
       dlxtp_1 there on committed index values and a committed sample that
       did not exist, and run the unseen gate on no table.
     - high
     - A corner joins the CI sample (its ``lib``, ``[[rebuilt]]``,
       committed library and unseen list) in the landing that commits its
       first release run. Until then its ``present`` row stands.
     - The ``vicorner:liberty:CORNER/present`` rows of ``signoff/pending``,
       and the CI log, which ends ``SIGNOFF OPEN`` with those items open.
       tt_n40C_1v80 joined with its release run; the rows of ss_100C_1v60
       and ss_125C_1v60 stand until theirs land (issue 6).
   * - C2
     - At a corner other than tt, signoff judged only the copied committed
       library, so a +0.9% delay change in the just-built sample passed
       ``rebuilt`` and was never judged by ``arcs``.
     - medium
     - CI writes each sample corner's library as the committed one with the
       two sample cells' groups replaced by the ones just built.
     - ``vicorner liberty --sample`` and ``tests/test_assemble.py``, and
       in CI signoff ``liberty``, ``arcs`` and ``rebuilt`` at
       tt_n40C_1v80, the sample corner built so far.
   * - C3
     - A change that drove RESET_B, DE, SCE or SCD from a literal 1.8 V
       left the 1.8 V corners and the sample cells unchanged, so the
       committed dfrtp_2, sdfxtp_1 and edfxtp_1 tables at ss would go stale
       unseen.
     - medium
     - Each committed library has a manifest of input digests a cell, which
       CI recomputes, failing with the corner and cell named.
     - ``vicorner check manifest`` in CI on every committed library, its
       tests in ``tests/test_manifest.py``, and the deck test there that
       every supply and PWL level at ss_125C_1v60 is 0 or 1.6 V.
   * - C4
     - The unseen gate at the ends of each bound reported only a count, so
       a +1.9 ps shift of 250 ps setups passed ``rebuilt`` and showed in no
       histogram.
     - medium
     - Two more runs a point bin each error into quarters of the bound,
       and CI draws that histogram.
     - ``vicorner check unseen --ends`` in CI at tt_025C_1v80, its bin
       counts in the CI log and ``build/reports/unseen_tt_025C_1v80.md``,
       and ``tests/test_check.py``. The added corners get it with issue 6.

Cases from the review of main b1e11f5
-------------------------------------

These were run on main at commit b1e11f5 (2026-12-21), not read from the
plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - ``outputs = 5``, ``supplies = "VPWR"``, ``variables = 3``,
       ``inputs = 7`` or ``name = 42`` in a cell description stopped with a
       bare ``TypeError`` or ``ValueError`` that named no file, and
       ``inputs = "CLK D"`` was read letter by letter. A slew of ``"fast"``
       in a ``--grid`` file failed only after the workers started, naming
       the item and not the file.
     - medium
     - Every value of a description is checked for its type when it is
       read, and a grid file is checked whole before any worker starts.
       Each stops with one line naming the file and the key.
     - ``tests/test_cells.py`` (each wrong type, the string read as a list,
       unknown keys), ``tests/test_refine.py`` (``"fast"``, values just
       inside and past each limit, garbled and missing grid files, and
       ``characterise --grid`` failing before any run)
   * - R11
     - ``vicorner characterise dfxtp_4`` on its own replaced the corner's
       results with dfxtp_4's, and the next ``vicorner liberty`` wrote a
       one-cell library over the five-cell one and exited 0.
     - high
     - A run folds its cells' results into the corner's results file and
       keeps every other cell's. ``liberty`` prints the cells it writes.
     - ``tests/test_results.py`` (one cell characterised after five still
       writes five, the re-run cell's values and failures replaced, results
       files in the earlier form read)
   * - R12
     - Holds moved by up to 1.75 ps when the stimulus frame was cut from 3
       to 1 ns, and nothing showed that 3 ns had converged.
     - medium
     - ``vicorner resolution`` bisects every setup and hold at the slowest
       slews with the frame doubled, and fails unless each moves by less
       than the cell's resolution. At tt_025C_1v80 every cell fails, by 0.50
       to 3.25 ps. A 6 ns frame removes the changes of several ps but is not
       converged either (edfxtp_1 moves 12.75 ps from 6 to 12 ns).
     - ``runs/resolution_tt_025C_1v80.md``, ``tests/test_worst.py`` (the
       verdict just either side of the resolution, both orders, a missing
       value). The misses stand on ``signoff/pending`` as
       ``frame:tt_025C_1v80/CELL`` until a frame is shown converged and
       the library is released with it.

Review of the stimulus and slow-corner change
---------------------------------------------

The fourth review read the plan's change to the stimulus, the slow corners and
the Monte Carlo interval. Findings S1, S2 and S5 belong to the slow corners and
stand with their release. The last row is the frame finding that the
resolution check made on the built library.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S3
     - Lead and frame checks compared values on the 0.25 ps lattice with
       resolutions of 0.12 to 0.19 ps, so one lattice step of noise failed
       them (26 of 120 setups moved one step with a doubled frame, though a
       setup has one data transition), and the rows could never clear.
     - high
     - A doubled lead or frame counts as moved when a value changes by
       more than one lattice step plus the resolution measured at the
       corner's slowest slews (``characterise.moved``). The resolution is
       measured there too, and a missing or garbled resolution or change
       fails the check.
     - ``tests/test_worst.py`` (values one step apart pass and two steps
       apart fail, changes just either side of the limit, the largest
       change over arcs in both orders, a missing or garbled resolution and
       change), ``runs/resolution_tt_025C_1v80.md``
   * - S4
     - With a 3.5 ns hold data lead and the old spacing, 32 of dfxtp_4's 63
       hold points at tt_n40C_1v80 gave a PWL error and 6 had the data at v
       before the state edge.
     - high
     - The state-setting edge lies the clock ramp, the data ramp, the data
       lead and the half width before the test edge, and a flop's clock is
       back at idle before the data first moves (``constraint.timing``).
     - ``tests/test_stimulus_grids.py`` (every hold stimulus of every
       committed library and grid file, fastest slews included, at both
       bracket ends for the first half width and the widest after two
       doublings, with cases that must fail), ``tests/test_side_states.py``
       (the clock's fall and the data's arrival fixed whatever the frame and
       lead, and the data at v for the lead before the earliest leave)
   * - F1
     - edfxtp_1's DE hold of v = 0 (D = 0, Q = 1) at 1.5 ns slews moved
       12.75 ps from a 6 ns to a 12 ns frame. The flop's clock fell at the
       middle of the frame, so the fall came before DE moved at 3 and 6 ns
       and after it at 12 ns. The middle nodes of the master's and the
       slave's keeper stacks (``a_1077_413`` and ``a_1500_413``) float and
       held 2.06 V in the first case and 0.88 V in the second at the test
       edge.
     - high
     - A flop's clock falls at a fixed time after the state-setting phase,
       before the data first moves, so those nodes start each run from the
       same history. The same hold gave -182.75 to -183.50 ps over frames
       of 3, 6, 12 and 24 ns and data leads of 3.5, 7 and 14 ns (Method,
       Stimulus).
     - ``runs/resolution_tt_025C_1v80.md`` (every cell's frame and data
       lead doublings at 1.5 ns slews pass), ``tests/test_side_states.py``

   * - L1
     - The manifest hashes the bytes of the writer, so moving the Liberty
       readers and the stored results out of it changes every committed
       library's digest without changing a value.
     - low
     - The readers moved to ``libread.py`` and ``results.py``, below the
       writer and characterisation, in the landing of the tt_025C_1v80
       release on the new stimulus, and the writer's digest covers
       ``liberty.py``, ``libread.py`` and ``results.py``.
     - ``tests/test_imports.py`` (no circle of imports, no method module
       importing a room), ``vicorner check manifest`` in CI on the
       manifest written with the release

Cases from the probe of bad inputs
----------------------------------

A probe fed the gates committed files that were cut, garbled or edited by
hand (issue 25). Each row is a fault of the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - ``vicorner check manifest`` passed after one table value of the
       committed tt_025C_1v80 library was changed from 0.07300 to 0.07301,
       because the manifest held input digests only. ``liberty --sample``
       would have copied the edited group into the sample unseen.
     - high
     - Each manifest line holds a second digest, taken over the cell's
       group as written in the committed library. The check fails naming
       the corner and the cell where it differs, a line without it fails,
       and a manifest of the earlier form fails with a line that says so.
       ``liberty --sample`` refuses to copy a kept cell whose group no
       longer has its listed digest.
     - ``tests/test_manifest.py`` (the 0.07300 edit, a garbled and a
       missing group digest, the earlier form, an unchanged library, and
       the sample refusing an edited or unlisted kept cell)
   * - P2
     - ``vicorner check statistics`` passed a Monte Carlo result cut inside
       its last line (``199,17`` for ``199,175.00``) and read point 199 as
       17 ps. The statistical corner records were read the same way.
     - high
     - A committed Monte Carlo result, search CSV or statistical corner
       file whose last line has no newline fails naming the file and the
       line, and so does a value in ps without its two decimals. The
       records, the search notes and the results share one header reader
       (``vicorner/statistics/headers.py``).
     - ``tests/test_montecarlo.py`` (the cut ``199,17`` with and without a
       newline, values of other decimals), ``tests/test_points.py`` (a cut
       corner file and record), ``tests/test_headers.py``
   * - P3
     - ``vicorner check statistics`` bisected the replayed points for about
       18 s before it failed on a garbled record, because each cell's
       record was expanded only when its playback began.
     - medium
     - Every result, record and search CSV of every cell is read whole,
       and every record checked against its draw and expanded, before any
       point runs. When one input is at fault nothing is simulated, and
       the cells whose inputs pass are reported as not simulated.
     - ``tests/test_montecarlo.py`` (a record that cannot be played back, a
       cut result of the second cell, a missing cell, a cut or foreign
       search CSV and a cut record, each with no worker call)
   * - P4
     - The search CSV held only its rows, so neither the Monte Carlo report
       nor the gate could tell whether it came from the search of the
       record's population and seed.
     - low
     - The CSV's header names the same facts as a Monte Carlo result's, and
       the gate requires them to be the record's and the CSV's k-th worst
       value to be the record's value. The two committed CSVs got the
       header from their reports and records without simulating.
     - ``tests/test_hsmc.py`` (the header read back, each garbled or cut
       form), ``tests/test_montecarlo.py`` (the committed CSVs against
       their records and results)

Review of the Monte Carlo interval
----------------------------------

These notes of issue 25 were read against the coverage run of commit c77cdd4
and the two release runs of the Monte Carlo.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The gate's interval was called 95%, and the first truncation's
       basic interval held the quantile in only 86.9 to 91.6% of the
       samples of the coverage run, so the gate looked stricter than it
       was.
     - high
     - The interval is chosen again on the coverage run. The 95%
       truncation hull runs from the lowest to the highest end of the basic
       intervals at 99.5% of the first and second truncations. It states
       95% because it holds the quantile in at least 936 of 1,000 samples,
       the binomial's 2.5% point, on every population, and the printouts
       and reports name it with that level.
     - ``runs/quantile_coverage.md`` (commit 464118c, 95.7 to 99.5%) and
       ``runs/quantile_coverage_seed1001.md`` (commit 5d3367d, 95.1 to
       99.7%), ``tests/test_quantile.py``
       (``::test_the_hull_agrees_with_scipys_basic_intervals_on_resamples_of_its_own``,
       ``::test_the_coverage_floor_is_the_binomials_two_and_a_half_percent_point``,
       ``::test_a_garbled_sample_or_setting_of_the_hull_is_refused``) and
       ``tests/test_montecarlo.py``
       (``::test_the_gate_fails_a_search_just_past_either_end_and_prints_both_figures``,
       the search just inside and past both ends of the hull)
   * - M2
     - dlxtp_1's Monte Carlo sample has an excess kurtosis of -0.49,
       outside the coverage run's populations, so the run gains a
       population with negative excess kurtosis. On such populations the
       first truncation's basic interval held 25.3 to 55.0%, because
       without the kurtosis term the expansion lies 0.36 to 0.58 sd above
       the quantile.
     - high
     - Four populations of excess kurtosis -0.5 join the run, betas of
       shapes 4.5 and 4.5 and of 2.570 and 4.092 and sinh-arcsinh maps of a
       normal at skewness 0 and 0.3. The hull of M1 takes the second
       truncation's low end for them and holds 97.0 to 99.3%.
     - ``tests/test_quantile.py``
       (``::test_the_beta_populations_quantile_and_moments_agree_with_scipy``,
       ``::test_the_sinh_arcsinh_populations_quantile_and_moments_agree_with_scipy``,
       ``::test_on_the_platykurtic_populations_the_first_truncation_lies_above_the_quantile``),
       ``runs/quantile_coverage.md``
