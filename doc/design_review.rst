Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, and who reported only faults that they could show
with a failing case. The plan was changed for each finding, and any later change
to the architecture is reviewed the same way.

Findings 13 and 14 came from a second review of the plan, made by reading the
plan and the requirements. Nothing was simulated for them, and both hold for the
plan as it stands. Findings 1 and 2 were confirmed before the plan was changed,
by a 40-sample mismatch run of the sky130 inv_2 13-stage ring.

Findings 15 to 19 came from a review of the plan as it was changed after the
first landing. A reviewer who had only the requirements and the plan worked
concrete cases and short ngspice probes through the changed parts. Three cases
held and are not findings: two laps of a 13-stage ring under trapezoidal
integration differ by at most 0.028 ps, the Monte Carlo budget recomputes to
9.1 CPU hours, and signoff's run on the two committed libraries takes under
6 s on two cores.

Findings 20 to 25 came from a review of the changed stage-consistency check.
Stage consistency was planned as a gate on every stage of the nominal rings,
and the first build missed at the stages that touch the enable (sky130 inv
stage 1 rise by -3.04 ps, IHP inv stage 0 fall by +5.58 ps). ngspice probes
traced the misses to the receiver and the input edge, and two method changes
did not close them, so the changed check gates the stages between test cells
and lists the enable's neighbours with their measured errors. A reviewer who
had only the requirements and the changed design ran short ngspice probes of
7-stage rings against it. Cases that held and are not findings: the published
ring delays reproduced within 0.2 ps, the sky130 fault at stage 3 is caught
(its fall gains 8.97 ps), the load rule picks the receiver's rising capacitance
for a rising output, and every stage of the IHP nand ring has one delay.

Findings 26 to 34 came from a review of the virtual arrays and the decomposer
as first built. A reviewer who had only the requirements, the architecture and
the changed design text worked numpy probes on arrays drawn from the committed
pool, nominal and process files. Cases that held and are not findings: a
noise-free stress array is recovered exactly, the changed det correction is
right once the mean plane is counted in the planted det, the paper and stress
cases meet 0.1 pp at every kit, stage and length over 30 seeds (worst
0.049 pp), the bare-sum fault moves the random sigma by 78 to 111 pp, a clean
decomposer passes stage scaling within 0.002, a clipped sys variance reads
exactly 0, and the stage covariance and period sigma of the pool summaries
recompute from the pool files.

Findings 35 to 40 came from a second review of the arrays, after the fixes
of findings 26 to 34. A fresh reviewer who had only the requirements, the
architecture, the changed design text and the committed Monte Carlo files
worked numpy probes against it. Cases that held and are not findings: the
plain-subtraction fault misses by +0.26 to +0.51 pp over 300 seeds while the
clean error stays within 0.011 pp, the bare sum misses by 94 to 98 pp, the
changed det correction and the ddof=1 planted random are right, the flatness
case at 3% and 32 lots separates the estimators (corrected 0.014 to 0.027 pp,
plain 0.246 to 0.271 pp), and the composed rings have N stages at every length
with the 13-stage ring equal to the pool ring.

Findings 41 to 44 came from a third review, which read the Monte Carlo, array
and unmet-list code after the fixes of findings 20 to 40 and worked numpy
probes on the committed files. Finding 41 is a fault of the plan itself, and
42 to 44 are faults of the code against the plan. Cases that held and are not
findings: the ring prediction and its covariance indexing, the pool
statistics, D2D, the composed-ring positions, the lap and settle checks, the
cache keys and the three fault patches, and an independent recomputation of
every committed prediction, direct sigma, lag covariance and D2D figure from
the results files agreed to the printed digits.

Findings 45 to 49 came from a review of the derates as planned in full (the
edge-level covariance, the path sigma, one D2D, the side files, the nor3_1
chain check and the OpenSTA Tcl), before any of them was built. A fresh
reviewer who had only the requirements and the plan worked numpy probes of the
committed pools. Cases that held and are not findings: the corrected-variance
formulas of finding 41, the Fig. 8 arithmetic (4.8%, 2.2% and 12% at depth 2)
and the bootstrap standard errors (0.057 to 0.062 pp at N = 7 and 0.027 to
0.040 pp at N = 19, as sigma over sqrt(2(n - 1))).

Findings 50 to 60 came from a review of the NLDM decks as changed to cut the
run time (each deck's window from the output edge of its heaviest copy, and the
loads of a slew split into decks by output edge) and of the committed cell
records that CI replays. A fresh reviewer who had only the requirements and the
changed design worked concrete cases on paper and ran nothing. Case that held
and is not a finding: every side state of a pin has its own edge probe, so one
state never sizes the windows of another. Finding 50 was confirmed before the
design was changed, on sky130 nor3_1 (see its row), and its response, one
input edge per copy from the operating point, is the deck that is built.

Findings 61 to 69 came from a review of two changes of issue 15: the lap rule
judged over each batch of ring runs after the batch ends, and the error control
(reltol 1e-3, 3e-4 or 1e-4) chosen for each ring kind. A fresh reviewer who had
only the requirements and the changed design ran about 45 short ngspice probes
of sky130 and IHP rings at the three settings and lengths 7 to 59. Cases that
held and are not findings: a seed draws the same sample at every reltol while
the decks get distinct keys, the samples of one kind stay comparable on one
setting (the period moves by 6.9e-5 relative from 1e-3 to 1e-4 and the sigma
over mean by under 1e-5 pp), in-ring arcs move by at most 0.038 ps from 1e-3
to 1e-4, one settling lap is enough on all twelve kinds (laps 2 and 3 differ by
at most 0.033 ps at 1e-3), and the measured laps are bit-identical for any
window length from 4.2 to 5.0 ns.

Findings 70 to 76 came from a review of the changed stage-consistency check,
after its first run on the nor, xor, mux and buf rings missed the bound between
test cells (up to +16.7% on IHP nor3_1). The change under review listed those
kinds' misses instead of gating them. A fresh reviewer who had only the
requirements and the changed design ran about 45 ngspice probes, driving each
cell by a straight ramp from the operating point into its whole-charge pin
capacitance as a stand-in for the table, which reproduced every quoted miss
within about one percentage point. Cases that held and are not findings: the
ring history exists and cannot be put into a table that signoff re-simulates
from the operating point, a pin capacitance counted only up to the input's
50% crossing breaks the gated IHP inv ring (fall -11.9%), a swapped rise and
fall table of nor3_1 is caught by signoff's re-simulation, a doubled pin
capacitance of nor3_1 or buf_8 is caught by the IHP timed paths, and the
planted fault of the sky130 inv ring is caught with 4.87 ps to spare.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In the 13-stage sky130 inv_2 pool, the stages next to the enable are
       slower or faster than the interior (71, 55 and 42 ps against 53 ps).
       Pooling every position counted that fixed spread as random, so the stage
       sigma came out at 11.4% instead of 1.85%, and the 7-stage prediction was
       3.5% where direct Monte Carlo gave 0.86%.
     - high
     - Residuals are taken per position, and a cell's statistics use the
       interior positions only. Mean ring periods come from nominal runs at
       each length.
     - tests/test_montecarlo.py (interior positions, per-position residuals)
       and the pool run ``make mc``, whose nominal runs of every length are in
       results/KIT/nominal_STAGE.csv for all six stages.
   * - 2
     - A slow edge also slows the next stage, so adjacent stages are
       correlated. The period sigma was 1.26 times the root-sum-square of the
       stage sigmas in the planning run, and a prediction that treats stages as
       independent misses by more than 0.25 pp once the ring sigma passes about
       1.4%.
     - high
     - The pool keeps the residual covariance by lag. Ring prediction, the
       random term of the virtual arrays and the AOCV random term use it, and
       the independent figure is printed beside.
     - tests/test_prediction.py (ring covariance by hand, the 0.25 pp limit)
       and the ring prediction of ``make mc`` for inv and nand
       (results/KIT/prediction_STAGE.csv); tests/test_arrays.py
       (test_compose_variance_matches_the_exact_figure) for the virtual
       arrays, which keep the pool's covariance inside each composed window;
       the AOCV derates wait on opvar:review:finding_2.
   * - 3
     - For buf_8 followed by inv_2, the pool saw only the sum of both cells
       (buf_8 fall of 108 ps plus inv_2 rise of 52 ps), so buf_8 had no arc
       sigma of its own. The IHP mux2_1 stage had the same gap.
     - high
     - The node between the two cells is saved and every cell arc is measured
       on its own. Depth is counted in cell arcs, 2(N - 1) + 1 in one lap.
     - tests/test_spice_render.py (inner node of two-cell stages),
       tests/test_montecarlo.py (test_two_cell_pool_counts_cell_arcs,
       test_two_cell_pool_without_the_inner_node_fails) and the buf rings of
       both kits and the IHP mux rings in ``make mc``
   * - 4
     - Costs were scaled from inv_2, but xor2_1, mux2i_1 and buf_8 with inv_2
       have 10 to 26 devices a stage and three to four times the delay. With an
       empty cache, the checks on every cell needed 54 to 113 minutes before
       signoff started, and CI must end within 60 minutes on 2 cores.
     - high
     - CI re-simulates Monte Carlo for inv_2 on each kit only. For the other
       cells it reads the committed per-position residuals and checks their
       cache keys. Every cell is timed at the chosen steps.
     - tests/test_montecarlo.py (test_render_only_check_finds_a_changed_key)
       and ``make mc-check``, which simulates inv on both kits and renders
       the decks of nand, nor, xor, mux and buf
   * - 5
     - For the sky130 inv_2 fall at a 1.5 ns input slew and 0.5 fF load, the
       table delay is negative, and LVF taken as coefficient times delay gave
       -0.8 ps where the spread of the input threshold predicts about 9 ps. A
       single spot check at the largest load could not see it, and a 25% bound
       was not three standard errors of a 100-sample sigma.
     - medium
     - LVF becomes a later step, fitted per arc to mismatch runs on a 3 by 3
       sub-grid with a slew term, and checked within 21% at two points that the
       fit did not see.
     - opvar:review:finding_5
   * - 6
     - The paper's single stage was read both as one ring stage and as one
       arc. With sigma_arc = sqrt(2) sigma_1 and a random term of
       3 sigma_arc / sqrt(d), the test of Fig. 8 could reach 12% only at
       depth 2.
     - medium
     - One ring stage is the paper's stage, and the Fig. 8 test expects 12% at
       a depth of 2 cell arcs. The fit against 2N (about 5.0%) is printed
       beside the fit against N (about 3.6%).
     - tests/test_decompose.py (test_single_stage_fit_of_table_three_a, 3.56%
       against N and 5.03% against 2N) and results/KIT/decomposition.md; the
       Fig. 8 test comes with the AOCV derates (opvar:derate:aocv)
   * - 7
     - Every ring carries the nand2_1 enable, so the planted random sigma falls
       with a slope of -0.51 to -0.56 from N = 7 to 59, and a correct
       decomposer missed a fixed target of -0.5 by more than 0.05.
     - medium
     - The recovered slope is held to the planted slope within 0.05.
     - tests/test_array_checks.py (test_scaling_limit) and ``make
       arrays-check``, whose planted slopes run from -0.47 to -0.56 in
       the committed results/KIT/decomposition.md
   * - 8
     - A fix in the measurement code left every deck unchanged, so every run
       hit the cache and the old figures came back. The ``.spiceinit`` and the
       OSDI files were not part of the key either.
     - medium
     - The cache key also holds the measurement settings, a version string of
       the measurement code, the ``.spiceinit`` and the OSDI files. Committed
       results carry their keys, which CI compares with freshly rendered decks.
     - tests/test_cache.py (measurement settings, code version,
       ``.spiceinit`` and OSDI files in the key)
   * - 9
     - In the paper case with a 2% random term, the corrected sys variance was
       below zero in 12% of draws, which gave NaN, and a check that fails only
       above its limit let NaN pass. The planted sys also held the mean plane,
       which equation (1) moves into det.
     - medium
     - Corrected variances are clipped at zero and reported, a non-finite
       figure fails, and the mean plane is counted in the planted det.
     - tests/test_decompose.py (test_negative_corrected_variance_is_clipped_to_zero,
       test_bad_period_fails), tests/test_array_checks.py
       (test_recovery_of_a_clipped_term_says_so,
       test_recovery_with_garbled_figures_fails) and tests/test_arrays.py
       (test_common_gradient_is_planted_in_det)
   * - 10
     - At a 2% random term the sys error exceeds 0.1 pp for about 8% of fixed
       seeds. A fault command that can fail on a clean copy proves nothing.
     - medium
     - Each fault command checks one named case that passes with margin (stress
       case, sky130 inv_2, N = 7). Every cell and length is still reported,
       and misses are listed.
     - signoff's faults check on sky130 (eq3_plain_subtraction and
       eq1_bare_sum on the stress case of sky130 inv_2 at N = 7) and
       tests/test_array_checks.py (test_clean_stress_case_passes,
       test_faults_miss_on_the_stress_case)
   * - 11
     - The same det map is planted at every length, so the recovered det
       spread was 0.005 pp with or without the correction, and the flatness
       check could never fail.
     - medium
     - A flatness case scales the random term to 2% at N = 7. There the plain
       estimators spread by 0.13 pp and fail, while the corrected ones pass.
     - tests/test_array_checks.py (test_flatness_limits) and ``make
       arrays-check``; finding 26 changed the case to 3% and 32 lots
   * - 12
     - A 5 ps step moved the 19-stage period by 0.2% against 1 ps, so halving
       it moves the period by 0.13 to 0.18%, over the plan's 0.1% rule. Every
       planning time had been taken at 5 ps.
     - medium
     - Monte Carlo decks must move sigma over mean by less than 1% of its value
       and the mean by less than 0.3% when the step is halved. NLDM decks must
       move every delay and slew by less than 0.1% or 0.1 ps. Both rules are
       measured, and the runs are timed at the chosen steps.
     - the step-rule run ``make steps`` and its results/KIT/steps.csv
   * - 13
     - On the nor3_1 ring, whose rise and fall delays differ widely, an SDF
       writer that indexes delays by input edge exchanges the rise and fall
       triplets of every IOPATH. Each stage still adds one rise and one fall to
       each period, so the Icarus period, the min <= typ <= max check and
       OpenSTA's reading all pass. Stage consistency and timed paths read the
       Liberty, not the SDF.
     - medium
     - The SDF rise and fall typ values of one nor3_1 stage are compared, each
       edge on its own, with the ngspice arc delays of that stage, within a
       bound smaller than their difference.
     - opvar:sdf:rise_fall_check (not built yet)
   * - 14
     - A POCV writer that exchanges the nor3_1 rise and fall sigmas, or AOCV
       code that takes the period-based sigma_1 as the arc sigma (a random
       derate about sqrt(2) too small), passes every planned check. Ring
       prediction adds rise and fall through the pool's covariance and never
       reads the derate files, the AOCV unit test is given sigma_arc directly,
       the SDF simulation takes its derates from the same AOCV tables, and the
       LVF check covers other tables.
     - medium
     - The written POCV sigma and AOCV random term are compared with seeded
       mismatch samples of one open nor3_1 chain, rise and fall separately,
       tightly enough to catch a swap.
     - opvar:derate:rise_fall_check (not built yet)
   * - 15
     - After B falls on sky130 nand2_1, an internal node of the stack is still
       at 1.27 V 49 ns later, where the rail band starts at 1.782 V, and the
       stack nodes of nor3_1 sit at 0.65 V. Charge integration that waits for
       every node to reach its rail never ends, so the nand2_1 B deck of the CI
       sample would fail on every landing.
     - high
     - Charge is integrated until the input and output are within 1% of their
       rails and one more output edge time adds under 0.1% of it. Internal
       nodes are not tested. Finding 44 later set the step to the longer of
       the output edge time and 200 ps.
     - tests/test_pincap.py and tests/test_pin_capacitance.py (a window that
       closes while an output still moves, a stacked cell whose internal node
       never reaches its rail)
   * - 16
     - Every deck holds every load, so its largest load is always the grid's.
       A window sized from the deck's own slew comes to about 1.2 ns, while
       the heaviest output edges take 1.2 to 3.7 ns (IHP inv_2 and nor3_1), so
       the settle check would fail the build. Keeping the load term instead left
       the 1.6 CPU-hour NLDM budget without a basis.
     - high
     - The heaviest output edge of each arc is measured once, and every deck
       of the arc is sized as its own ramp plus a multiple of that edge. A deck
       that has not settled runs once more with its window doubled and fails
       if it still has not. The bench measures the NLDM budget after the
       change.
     - tests/test_settle.py (a deck that has not settled, one that settles
       only on its rerun) and the bench ``make bench``
   * - 17
     - With NLDM midpoints as a gate and gate rows allowed only as "not built
       yet", the committed IHP refinement row (a miss of the own 2.5% or 1 ps
       target inside the specification) would fail CI on every landing, and
       so would the row of a left-out table. The words "not built yet" are free
       text and could hide a built cell.
     - high
     - Gates judge what is written. A left-out part stands on the list as a
       presence row with its measured error, and a miss of the own target is
       an unmet figure under opvar:refine, which is no gate. The build writes
       both kinds of row into the list. The reader keeps one registry of the
       built checks and committed cells and fails on any row whose key names
       one of them, compared without regard to case.
     - tests/test_pending.py (gate and built-part keys in any case, a "not
       built yet" row of a built part, the build's rows merged twice) and
       tests/test_nldm.py (a table 4.9% and 5.1% off after the last pass)
   * - 18
     - CI rebuilds only inv_2 and nand2_1, so after a change to pin
       capacitance, solver and windows the committed nor3_1, xor2_1, mux and
       buf_8 files keep their old figures. Signoff tests one grid point and
       one point between per table, and pin capacitance only within a factor
       of 1.35.
     - high
     - Each committed cell file carries the cache keys of its decks, its
       measurements and its midpoint errors. CI renders the decks and fails on
       a changed key, rewrites the file with the current writer and compares
       it, and holds the midpoint errors to the gate.
     - tests/test_records.py (a changed deck key, a garbled measurement,
       midpoints at 4.9% and 5.1%, a cell file edited by one digit, a kit
       cell with neither file nor record), ``make lib``
   * - 19
     - Read as half a period, a lap makes the lap test compare an arc's rise
       with its fall (the enable arc alone is 84 ps), which fails. Read as a
       period, the telescoping sum comes to two periods and the 0.1 ps
       assertion fails, so every sample would fail one of the two.
     - medium
     - A lap is one period. Each arc and edge is compared between the two
       measured laps, and each lap's sum of rise and fall delays must equal
       its period.
     - tests/test_measure.py (two laps compared arc by arc, each lap's
       telescoping sum)
   * - 20
     - A stage 1 with twice the NMOS length on the sky130 inv ring moves only
       stages that are not gated (stage 1 fall 27.32 to 38.25 ps, stage 0 fall
       36.46 to 43.64 ps), while gated stage 2 stays inside at its slower input
       edge. If the listed row only had to exist, the fault would pass.
     - high
     - The row of the enable's neighbours must give every miss exactly as the
       check prints it (ring length, position, edge, ps and percent), and
       ``make consistency`` fails on a miss without a row, on other figures
       and on a row with no miss.
     - tests/test_consistency.py (test_enable_rows_of_the_unmet_list,
       test_command_holds_the_enable_rows_to_the_unmet_list) and a run of the
       fault patch moved to stage 1 (sky130, inv and nand, 7 and 19 stages),
       which failed on the listed figures of both rings and on nand stage 2
       rise (-4.54 ps, -9.4%)
   * - 21
     - The requirements allow a wider bound for a class of arcs, with a
       measured reason, at twice theirs at most. Taking the enable's neighbours
       out of the gate is wider than that. At 10% or 4 ps, every listed miss
       would pass except IHP stage 0 fall (+5.58 ps against 4.61 ps).
     - high
     - No bound is widened. The requirements name the kit median, the unseen
       points and the timed paths as accuracy gates, and signoff judges the
       arcs at their own straight-ramp and capacitor points, which they meet.
       The in-ring comparison is the project's own check, the enable's
       neighbours stand on the unmet list with their errors, and the gate
       keeps the specification's 5% or 2 ps on every stage between test cells.
       The IHP enable fall is a nand2_1 driving a larger inv_2, where the
       receiver term alone is +8.5 ps, against +2.7 ps at an interior stage.
     - opvar:enable_stages:sky130/inv and opvar:enable_stages:ihp/inv, which
       stay until a receiver model or another method meets the bound there
   * - 22
     - On IHP the planted fault was caught only at inv stage 2, 0.31 ps past
       the 2 ps floor, because the doubled stage's own fall moves from 22.9 to
       25.4 ps and stays inside. A small drift of the library would lose the
       catch, and a crash must not count as one.
     - medium
     - The fault entries run the inv and nand rings. IHP then misses at three
       gated edges (inv stage 2 fall -2.31 ps, nand stages 2 and 3 fall -2.46
       and -2.50 ps), and sky130 at eight. The entry's words are printed only
       for gated misses, and a check that cannot run prints "FAILED to run"
       and exits 2.
     - signoff's faults check on both configurations, and the fault command
       run on a patched copy of the project (figures in the user guide)
   * - 23
     - A two-cell stage (buf_8 followed by inv_2, IHP mux2_1 followed by
       inv_2) has two arcs per position, so "the stage's arc" and "the pin it
       drives" are not defined, and the inner inverter of stage 1 drives a test
       cell.
     - medium
     - The check works arc by arc. Each arc takes the pin of the next arc as
       its load and its own measured input slew, the inner node included, and
       only the enable arc, the arc it drives and the arc that drives it are
       left out of the gate.
     - tests/test_consistency.py (test_arcs_that_touch_the_enable,
       test_two_cell_stage_has_an_arc_per_cell, 13 arcs of a 7-stage ring of
       two-cell stages, and test_two_cell_rows_take_the_load_of_the_driven_pin);
       the buf and mux rings run in ``make consistency``
   * - 24
     - One row per kit and position would be shared by six cell kinds, two
       lengths and two edges, so a miss of any size in another ring could
       satisfy it, and the row would never go stale while any of them missed.
     - medium
     - The key is opvar:enable_stages:KIT/STAGE, one per kit and ring kind,
       and its reason must hold that ring's figures exactly.
     - tests/test_consistency.py (test_enable_rows_of_the_unmet_list, a stale
       row and a row without a miss)
   * - 25
     - The kit's xor2_1 has one timing group per side state, and the design
       did not say which one the ring with B high is compared against.
     - low
     - The check takes the group whose ``when`` equals the ring's tied side
       inputs. Where the pin has groups with ``when`` and none matches, the
       check fails and does not read the default group, which can hold the
       delays of another state. A pin without such groups must have one group.
     - tests/test_consistency.py (test_timing_group_of_the_tied_side_state,
       test_side_state_without_its_when_group_fails and
       test_ring_arc_without_its_when_group_fails); the xor and mux rings run
       in ``make consistency``
   * - 26
     - With the random term at 2% at N = 7 and one lot, the det flatness
       verdict came down to the seed. Over 60 seeds, the corrected spread
       passed 0.1 pp on 3 to 7 seeds a stage and the plain spread stayed
       within it on 9 to 16 (median 0.12 to 0.14 pp), and one seed failed the
       corrected estimators while it passed the plain ones.
     - high
     - The flatness case plants 3% at N = 7 and has 32 lots, and the check
       takes the spread of the det sigma averaged over the lots. In the run
       ``make arrays`` with config/array.toml, the corrected spread is 0.008
       to 0.021 pp and the plain one 0.215 to 0.264 pp.
     - tests/test_array_checks.py (test_flatness_limits) and ``make
       arrays-check`` (results/KIT/decomposition.md)
   * - 27
     - At a 2% random term, one lot's sys misses 0.1 pp on 6 to 13 of 60 seeds
       a stage (worst -0.163 pp) and det on some, so a correct decomposer
       cannot meet the limit on every flatness array.
     - medium
     - Recovery of the flatness case is judged on its first lot and its misses
       stand on the unmet list with their figures; the paper and stress cases
       carry the requirement's 0.1 pp. No limit was widened.
     - opvar:recovery:KIT/STAGE/flatness, held to the check's figures by
       ``make arrays-check``
   * - 28
     - A composed random term that does not fall with N (one residual repeated
       N - 4 times) grows from 0.55% to 7.58% with a slope of +1.226, and the
       recovered slope follows it within 0.003, so stage scaling passes a
       broken generator.
     - medium
     - The composed random variance is compared, at N = 7 and 19, with its
       exact expectation computed from the pool's covariance, and the composed
       sigma and its slope are printed beside the ring prediction at every
       length.
     - tests/test_arrays.py (test_compose_variance_matches_the_exact_figure)
       and results/KIT/decomposition.md
   * - 29
     - Composed rings lost the covariance between the enable block and the
       interior, even at N = 13, where the pool ring itself could serve. IHP
       nand at N = 13 gave 0.644% against the pool ring's own 0.715%.
     - medium
     - A composed ring is one pool sample's 13-stage ring, cut short by
       dropping interior stages or lengthened by windows from other samples,
       so the 13-stage composed ring is the pool ring.
     - tests/test_arrays.py (test_thirteen_stage_composed_ring_is_a_pool_ring,
       test_compose_windows_by_hand)
   * - 30
     - The arc covariance rows of the pool summaries are the rise plus fall
       covariance of each arc, equal to the stage covariance for one-cell
       stages, while a path takes one edge an arc. For sky130 inv the edge
       covariance is 0.439 / 0.0745 / -0.0005 ps2 against 0.922 / 0.090 /
       -0.039, so an in-chain arc sigma taken from these rows is about 1.45
       times too large.
     - medium
     - The derates must take an edge-level covariance by lag, with a hand
       calculation of two positions.
     - opvar:review:finding_30, beside the derate rows
   * - 31
     - The process summary takes D2D over the nominal period and the
       decomposer over the mean of the chip means. For IHP inv that is 7.405%
       against 7.540%, 0.40 to 0.46 pp at three sigma in a derate.
     - low
     - The user guide states both. The derates must take one and say which.
     - opvar:review:finding_31, beside the derate rows
   * - 32
     - The plain-subtraction fault's error is about the det map times the
       realised spread of the chip shifts. Over 2000 seeds it fell below
       0.1 pp on 6 and below 0.15 pp on 43, against 0.29 pp in planning.
     - low
     - The stress shifts and det map are scaled to exactly 15% and 5%, and the
       fault's error is +0.386 pp with the clean error at +0.001 pp.
     - signoff's faults check on sky130 (eq3_plain_subtraction) and
       tests/test_arrays.py
       (test_stress_shifts_and_fields_take_their_planted_magnitudes)
   * - 33
     - The architecture's det correction also subtracts the systematic
       variance over N. With the mean plane counted in the planted det, a
       noise-free array with det 0.3% and sys 2% is recovered at -0.171 pp
       by that formula and exactly by the project's.
     - low
     - The project subtracts a share of the corrected random variance alone,
       and the architecture now does the same. Finding 41 later changed the
       share from 1 / N to (n - 1) / (N n).
     - tests/test_decompose.py (test_noise_free_array_is_recovered_exactly)
   * - 34
     - The planted random sigma was taken over sites with ddof=0, while the
       corrected estimator recovers the variance of the distribution, so it
       read +0.0066 pp high on average over 300 seeds of pure 2% noise.
     - low
     - The planted random variance over sites takes ddof=1.
     - tests/test_decompose.py
       (test_pure_noise_random_sigma_is_recovered_without_bias)
   * - 35
     - No check could see a fault in the composed rings, because recovery and
       stage scaling compare with the same composed field. Dropping the enable
       block (44% low at N = 7, slope -0.285 against -0.521), counting
       position 3 twice (+12 to +17% at N = 7) and drawing the added windows
       from the base sample all passed every check.
     - high
     - The stage positions of every composed ring are returned by their own
       function and tested at every length (N stages, the enable block of the
       base, no stage twice, contiguous windows of distinct samples), and
       stage scaling also holds the planted slope to the slope of the ring
       prediction with covariance within 0.05. IHP inv misses that limb by
       0.051 and 0.052 in the paper and stress cases.
     - tests/test_arrays.py (test_ring_indices_of_every_length,
       test_compose_variance_matches_the_exact_figure at N = 7, 19 and 59),
       tests/test_array_checks.py
       (test_scaling_limit_against_the_ring_prediction) and
       opvar:scaling:ihp/inv/paper and opvar:scaling:ihp/inv/stress
   * - 36
     - A wrong random correction factor moves the named stress case by
       -0.005 to -0.028 pp, which no check sees, and stage scaling ignores any
       constant factor.
     - medium
     - The corrections are tested on Gaussian arrays over 100 and 200 seeds,
       where the mean error must stay within 0.003 pp (random) and 0.02 pp
       (det, sys), while each plain estimator is shown to miss by more.
     - tests/test_decompose.py
       (test_corrections_remove_the_noise_bias_of_every_term,
       test_pure_noise_random_sigma_is_recovered_without_bias)
   * - 37
     - Every array check runs on self-made cases, whose misses may be listed,
       so a decomposer without its det correction (flatness spread 0.246 to
       0.268 pp) could land with CI green.
     - medium
     - The corrections are held by the unit tests of finding 36, which fail
       CI on a missing correction whatever the unmet list holds. The
       self-made cases keep the listed-miss rule that the requirements give
       them.
     - tests/test_decompose.py
       (test_corrections_remove_the_noise_bias_of_every_term)
   * - 38
     - Chip shifts taken from another stage's process samples leave every
       recovery figure unchanged, because the decomposer sees ratios, while
       the reported D2D moves by 11 to 35%.
     - low
     - A test compares each chip's period over the nominal with the stage's
       own process file, read directly, in seed order.
     - tests/test_arrays.py
       (test_chip_shifts_are_the_stage_own_process_samples)
   * - 39
     - The fault commands run N = 7 alone, which leaves stage scaling one
       point to fit and an arbitrary slope.
     - low
     - A run of fewer lengths than the five judges recovery alone and prints
       that scaling and flatness were not selected, never a pass.
     - tests/test_array_checks.py
       (test_judge_of_part_of_the_lengths_has_no_scaling,
       test_clean_stress_case_passes)
   * - 40
     - The cut of a short ring could be read two ways (at N = 7 the sigma
       moves by -3.4 to -4.3%), and windows that may repeat a sample count a
       stage twice (+2.9% at N = 59).
     - low
     - The positions of the 7-stage ring (0, 1, 2, 3, 4, 11 and 12) are
       stated, and the windows of a ring come from distinct samples other
       than the base.
     - tests/test_arrays.py (test_ring_indices_of_every_length,
       test_compose_windows_by_hand)
   * - 41
     - Equation (1) already takes the mean of the random term over the chips
       out of each site, so over N chips of n sites the noise left for the
       plane has variance sigma^2 (N - 1) / N, and the two slopes hold
       2 sigma^2 (N - 1) / (N n) of it, not 2 sigma^2 / n. On 2000 Gaussian
       arrays of the flatness case (sys 0.15%, random 3%), the corrected sys
       variance came out 23% below the planted one (0.0052 against 0.0225 in
       squared percent). On the committed first flatness lot, the IHP inv sys
       miss of the 7-stage rings moves from -0.122 to -0.067 pp with the fix,
       and sky130 nand sys becomes a new miss at +0.102 pp.
     - medium
     - The sys correction subtracts the random variance times
       2 (N - 1) / (N n), and the det correction subtracts it times
       (n - 1) / (N n). A unit test at sys 0.15% and random 3% holds the mean
       error over seeds.
     - tests/test_decompose.py
       (test_corrections_hold_a_faint_plane_under_strong_noise) and the run
       ``make arrays`` (results/KIT/decomposition.md)
   * - 42
     - The enable-stage, recovery and prediction rows of the unmet list were
       held only to contain the figures that their check prints now, so a row
       that still quotes a miss that has gone passes. With both N = 19 enable
       stages of sky130 inv inside the bound, the committed row, which quotes
       them, raises no problem.
     - medium
     - The figures of a row are parsed with the check's own print format and
       must equal the set that the check prints.
     - tests/test_consistency.py, tests/test_array_checks.py and
       tests/test_prediction.py (test_row_figures_must_equal_the_printed_set in
       each)
   * - 43
     - The registry of built checks held findings 6, 7, 9, 10 and 11, while
       this table named a covering test or run for 1, 3, 8, 12, 15 to 17, 19,
       20, 22 to 29 and 32 to 40, so a row "opvar:review:finding_36 not built
       yet" passed the unmet-list reader.
     - low
     - The registry reads the covered findings from this table by the rule
       given below it, and a garbled or missing table fails every reader of
       the unmet list.
     - tests/test_registry.py (test_committed_table_gives_the_covered_findings,
       test_named_test_makes_a_finding_built,
       test_own_row_keeps_a_finding_open, test_garbled_table_fails,
       test_review_rows_of_the_unmet_list_match_the_table)
   * - 44
     - The user guide says that one more output edge time of 200 ps must add
       under 0.1% of the charge, while the code stepped by the measured edge
       (30 to 118 ps), a test two to seven times shorter on a slowly creeping
       stack.
     - low
     - The step is the larger of the measured edge and the documented time,
       and the user guide states the rule that the code applies.
     - tests/test_pincap.py (test_charge_converges_over_the_documented_step)
   * - 45
     - At depth 7 the late derates of rise and fall differ by 0.31% on sky130
       inv, 0.03% on IHP inv and 0.0002% on IHP nand, so a rise and fall swap
       moves the whole arrival by 0.0002 to 0.098% and stays inside the 0.1%
       limit of the AOCV check in OpenSTA.
     - high
     - Every arc's derated delay is held to its nominal delay times the derate
       of its own output edge, at depths 1 and 7, within 0.01%.
     - opvar:review:finding_45
   * - 46
     - A POCV tool adds arc sigmas root-sum-square. With the uncorrelated
       coefficient, IHP inv at depth 8 gives 0.744% where the edge covariance
       gives 0.966% (-23%), and the error reaches -25% at depth 64, past the
       plan's own 21%, while nothing was checked above depth 1.
     - high
     - The coefficient is the in-chain sigma_eff, and the uncorrelated value
       stays in the CSV. The chain check holds the chain's sigma at depths 2,
       4 and 8 to the coefficient over sqrt(d).
     - opvar:review:finding_46
   * - 47
     - A path of even depth holds as many rise as fall arcs (sky130 inv rise
       over fall 0.83, 0.91 and 0.96 at depths 2, 4 and 8), so the chain check
       saw a swap only at depth 1, where a ramp drives the arc. The arc after
       the enable has a fall sigma of 4.74% against 3.71% inside (+28%, 3.9
       standard errors) from its input edge alone, and the 21% limit also left
       out the written figure's own noise.
     - medium
     - Two shaping stages come first, and depths are counted from the third.
       The limit is three times the combined bootstrap standard error of the
       chain and the written figure.
     - opvar:review:finding_47
   * - 48
     - In the paper case of IHP inv, the planted slope is -0.558 against a
       predicted -0.506 (0.052). The bootstrap standard error of the
       prediction slope over the pool samples is 0.020 to 0.030, so the 0.05
       limit of the second stage-scaling limb is under two standard errors,
       and it fails from noise.
     - medium
     - The limit is kept, with its misses listed. The bootstrap standard error
       is printed beside the difference, so that a reader can tell noise from
       a fault.
     - tests/test_array_checks.py (test_scaling_standard_error_is_printed_and_no_gate),
       tests/test_arrays.py (test_predicted_slope_error_is_the_spread_of_resampled_slopes)
   * - 49
     - inv_2 is a stage of its own, and also the second cell of the buf stage
       (both kits) and of the IHP mux stage, each time with another driver and
       load. Another driver alone moved the sigma by 28% (finding 47), and the
       side files would hold two or three rows for one key, of which
       set_timing_derate keeps the last.
     - medium
     - inv_2 takes its rows from the inverter ring, two-cell stages write rows
       for their other cell only, and the derate writer fails on a repeated
       key.
     - opvar:review:finding_49
   * - 50
     - Every deck switched its input twice, so the second edge started from
       the state that the first edge's hold left in the stack nodes. Once the
       window follows the load, that hold differs between neighbouring load
       groups. sky130 nor3_1 A cell_rise at 53.1 ps and 0.5 fF measured
       101.8 ps with the window of the heaviest load, 99.1 ps with its own
       group's window and 105.2 ps from the operating point, where signoff's
       re-simulation starts.
     - high
     - Every load has two copies, one driven by a rising and one by a falling
       ramp, both from the operating point, so no edge inherits another's
       state. Doubling a deck's window moves no delay or slew by more than
       0.1% or 0.1 ps (both figures came out bit for bit equal).
     - tests/test_settle.py (test_doubled_window_moves_no_figure on sky130
       nand2_1 B and IHP xor2_1 A), tests/test_spice_render.py (test_arc_deck)
   * - 51
     - If the NLDM key held a fixed version string, an edit of the
       measurement code would change no key, and the replay would keep the
       committed cells of xor2_1 and the mux, which CI never simulates afresh.
       One string for every kind of deck would instead make an edit of the
       NLDM class change the keys of every Monte Carlo result.
     - medium
     - The key holds the source of opvar/raw.py and opvar/measure.py (the
       crossings and rail checks that both kinds share) and of the module that
       defines the measurement class. The NLDM measurement sits whole in
       opvar/arc_measure.py, so an edit of the refinement changes no key and
       an edit of the NLDM measurement leaves the Monte Carlo keys alone.
       Moving it there once renewed every key, and ``make mc`` and
       ``make cells`` were run again.
     - tests/test_pool.py (test_key_follows_the_measurement_module)
   * - 52
     - A cell whose committed files were deleted and replaced by a presence row
       with any figure would pass, and a cell that a later fix brings inside
       the bound would stay out unnoticed.
     - high
     - Every cell of the kit is characterised afresh or has a committed record,
       also when it is left out, and the replay writes its presence row with
       the replayed figure. A kit cell with neither fails ``make lib``.
     - tests/test_records.py (test_kit_cell_without_a_file_or_record_fails)
   * - 53
     - A measurement edited in a record together with the committed cell file
       replays to the edited file, and the keys still match.
     - medium
     - ``make lib`` runs one grid deck of every committed cell again (the one
       with the fewest loads) and requires its measurement to equal the
       record exactly. An edit of another deck is not seen by that check and
       is left to signoff's re-simulation of every cell at 5% or 2 ps.
     - tests/test_records.py (test_spot_deck_runs_again_as_recorded)
   * - 54
     - With a model load of 0.9 s a deck, splitting the loads of one slew into
       three decks could cost more than it saves.
     - medium
     - A deck of one load (two copies) takes a median of 0.50 s of CPU on
       sky130 and 0.55 s on IHP in the committed records (0.32 to 1.03 s
       between the 10th and 90th percentile), so the model load is a small
       share. The bench sums the recorded CPU seconds of every cell by share.
       The records of every cell sum to 1.56 CPU hours against 2.45 before
       the change.
     - ``make bench`` (python -m opvar.bench --split), tests/test_records.py
       (test_seconds_by_share)
   * - 55
     - CPU seconds taken when a record is written from cached decks would be
       either none or those of another run, counted once per role.
     - medium
     - The pool reads the CPU seconds of every ngspice child with os.wait4,
       stores them in the cache entry and hands them on for a cache hit. A
       record keeps each deck once.
     - tests/test_pool.py (test_cpu_seconds_reach_the_cache_and_its_notes),
       tests/test_records.py (test_recorder_keeps_each_deck_once)
   * - 56
     - Two uses of one deck would give one record entry under the first role.
     - low
     - A deck is rendered once per cell, because every sweep simulates only
       its missing points and the decks of other side states differ. A repeat
       would be the same run with the same measurement and is kept once.
     - tests/test_records.py (test_recorder_keeps_each_deck_once)
   * - 57
     - The probe's window doubling needs a bound, and "full swing" needs
       thresholds.
     - low
     - The probe is doubled at most three times and then fails, naming the
       arc. The full-swing time is the Liberty slew over the slew thresholds
       of the kit (20 to 80%).
     - tests/test_settle.py (heaviest edge and probe doubling tests)
   * - 58
     - The largest slew is assumed to give the longest output edge. A cell
       whose edge is longer at a smaller slew would show only as reruns.
     - low
     - A deck that has not settled is run again with its window doubled and
       fails if it still has not, and every rerun is counted in the record
       under its own share.
     - tests/test_settle.py (test_deck_settles_first_time_or_on_its_rerun)
   * - 59
     - The running maximum of the edge curve, its interpolation and the half
       edge split need limit tests.
     - low
     - Tests cover the edge curve off the probe loads, in its last interval
       and past both ends, a curve that falls with load, split ratios of 0.499
       and 0.501 of the heaviest edge, loads in both orders, and a garbled
       probe.
     - tests/test_nldm.py (edge curve, load group and probe tests)
   * - 60
     - A window printed as a float could change its last digit after a Python
       update, and a parameter file reached through a nested include could
       change without changing a key.
     - low
     - The deck prints numbers with 10 significant digits of IEEE 754 double
       arithmetic, which Python does not change between releases. The key
       hashes every file of the include chain, and the sky130 subset is one
       flattened file.
     - tests/test_cache.py (test_key_follows_included_file)

   * - 61
     - The widest lap spread of a batch grows with its arc count. sky130
       nor3_1 at reltol 1e-3 stayed within 0.036 ps in fourteen 7-stage runs,
       while the 29-stage nominal ring gave 0.061 ps and a 59-stage sample
       0.067 ps, and the nominal rings were judged last.
     - medium
     - The nominal rings of all five lengths are judged first, then the
       7-stage set at the step and at half the step, the pool, the process
       samples and the 19-stage set. The 59-stage stretch run is judged by the
       same rule whenever it runs, and a miss there stands on the unmet list
       under its own row (opvar:ring:KIT/STAGE/direct_59) instead of changing
       the choice.
     - tests/test_steps.py (test_ring_groups_judge_the_nominal_rings_first)
       and ``make steps`` (results/KIT/steps.csv)
   * - 62
     - The cost of the choice was not counted. 3e-4 takes 1.56 and 1e-4 2.25
       times the timepoints of 1e-3, the half-step set adds 100 runs a kind,
       and a candidate given up late costs nearly a second Monte Carlo of its
       kind.
     - medium
     - steps.csv gives the CPU seconds of every group of every candidate
       tried, and ``make bench`` sums the recorded CPU seconds of every
       Monte Carlo deck by kit and stage (results/bench_mc_split.csv) beside
       the bench's estimate.
     - ``make steps`` (results/KIT/steps.csv, cpu_s rows) and
       tests/test_bench.py (test_mc_split_counts_every_planned_deck)
   * - 63
     - The recorded choice could go stale. A hand edit of ring_reltol, or a
       kit change that renews every deck, left nothing in CI that compares the
       configuration with the choice.
     - medium
     - ``make mc-check`` fails when a kit's ring_reltol differs from the
       chosen_reltol rows of its steps.csv, or when a kind has no such row. A
       kit change renews the keys of the chosen runs, which are the Monte Carlo
       runs, and CI already fails on every key that differs from results/.
     - tests/test_steps.py
       (test_configured_reltol_must_equal_the_recorded_choice) and
       ``make mc-check``
   * - 64
     - The step rule cannot tell reltol candidates apart. At 1e-3, halving the
       step moves the periods by at most 7.8e-5 relative, so the choice rests
       on the lap rule alone.
     - low
     - The user guide says that the lap rule makes the choice and the step
       rule is a check that every candidate passes, and steps.csv records the
       step-rule figures of every candidate that reaches them.
     - ``make steps`` (results/KIT/steps.csv) and the user guide's Steps
       section
   * - 65
     - A kind whose every candidate fails had no defined outcome.
     - low
     - steps.csv records "chosen_reltol (no candidate passes)", ``make steps``
       fails after it has tried every kind, and the kind's Monte Carlo rows stay
       on the unmet list, because its rings cannot be rendered.
     - tests/test_steps.py (test_reltol_needs_the_step_rule_too,
       test_configured_reltol_must_equal_the_recorded_choice)
   * - 66
     - The timed-path chains, the derate chain and the LVF decks have no
       stated reltol.
     - low
     - Every deck that is not a ring keeps the kit's own options line, so
       only ring decks take the reltol of their kind.
     - tests/test_spice_render.py
       (test_ring_takes_the_error_control_of_its_kind)
   * - 67
     - The planted NMOS-length fault could fail on the lap rule, whose spread
       is a fresh draw for the fault deck, before the check printed the delay
       comparison that the fault entry looks for.
     - low
     - The stage-consistency check prints every ring's comparison and its
       verdict first, and judges the laps after that.
     - tests/test_consistency.py
       (test_laps_are_judged_after_every_ring_is_printed) and signoff's
       nmos_length_doubled fault entry
   * - 68
     - CI cannot apply the lap rule again to the kinds that it does not
       simulate, because the spreads live only in the cache.
     - low
     - Every committed sample row carries its widest lap difference
       (lap_spread_ps, per arc in the pool files and per run in the direct,
       process and nominal files), and the reader of results/ fails on a
       spread over 0.05 ps, so ``make mc-check`` applies the rule again to
       every kind that it only renders.
     - tests/test_montecarlo.py
       (test_committed_lap_spread_is_held_to_the_limit) and
       ``make mc-check``
   * - 69
     - The study's deck of the chosen candidate must equal the Monte Carlo
       deck, or the chosen runs are simulated twice under other keys.
     - low
     - The study sets the candidate on a copy of the kit, so both paths render
       reltol with one formatter, and the keys of the study's groups at the
       chosen reltol are the keys that results/ stores.
     - tests/test_steps.py (test_chosen_study_decks_are_the_monte_carlo_decks)
   * - 70
     - Listing a kind's misses left its arcs without any bound, while the
       specification allows a wider bound only as one measured figure for a
       class of arcs, twice its own at most. IHP nor3_1 rise (+16.7% at
       N = 7) and IHP buf_8 rise (-11.3%, -6.19 ps) miss even that.
     - high
     - The arcs between test cells of the nor, xor, mux and buf rings gate at
       a class bound of 10% or 4 ps, with the measured reason in the user
       guide. The IHP nor and buf rings miss it and stand on the unmet list
       with their figures. The specification takes such cells out of the
       written library, which is not built yet.
     - opvar:review:finding_70
   * - 71
     - The ring history does not explain every miss. sky130 nor3_1 fall and
       xor2_1 fall have no history (ring, open chain and the 19-stage ring
       agree) and miss by +5.9% and +5.0% against a stand-in with the lumped
       pin capacitance, but by +0.8% and +1.7% with a real receiver. IHP
       nor3_1 rise misses its open chain by +7.5% on top of its history.
     - medium
     - The class reason names both terms, the ring history and the receiver
       and edge shape against a lumped capacitance and a straight ramp, and the
       class bound holds every arc of sky130 and of the IHP xor and mux rings.
     - tests/test_consistency.py (test_class_bound_just_inside_and_outside)
       and ``make consistency``
   * - 72
     - The history of a ring also reaches an NLDM deck that measures an output
       edge after another edge: IHP nor3_1 rise would be off the
       operating-point value by -5.8% in a 1 ns window.
     - medium
     - Every NLDM copy switches once from the operating point (finding 50), so
       no measured edge follows another.
     - tests/test_settle.py (test_doubled_window_moves_no_figure)
   * - 73
     - A listed row that quotes only the worst edge of a ring misses an error
       on the other edge, and refreshing the row makes any error its new
       baseline.
     - medium
     - The worst edge is ranked by its error over its bound, the row also
       quotes the count of edges that miss, and only the IHP nor and buf rings
       are listed. Every other ring gates each of its edges.
     - tests/test_consistency.py
       (test_listed_figure_names_the_worst_gated_miss_in_both_orders)
   * - 74
     - The changed design contradicted itself: its sign-off section still
       called stage consistency a gate, the unmet-list reader refuses rows of
       built checks, and the argument about inv_2 does not hold for cells
       outside the buf and mux stages.
     - medium
     - The user guide states which rings gate at which bound and which are
       listed, and the registry of built checks names the gated rings only,
       so the reader refuses a row of a gated ring.
     - tests/test_registry.py and ``make pending``
   * - 75
     - The planted NMOS-length fault is caught with margin on sky130 only.
       On IHP it shows at the arc that drives the faulted stage, 0.29 ps past
       the 2 ps floor.
     - medium
     - Both fault entries run the inv and nand rings at the specification's
       bound, and both pass in signoff. The margin on IHP is small and is
       named here.
     - ``make signoff`` (the nmos_length_doubled fault entries of both kits)
   * - 76
     - "The timed-path chains hold" is true only for whole paths. On IHP
       nor3_1 rise misses the chain by +4.4% and fall by -2.0%, and the path
       comes out at +2.0%.
     - low
     - The user guide says that the timed paths hold whole paths.
     - ``make timed-paths``, whose gate is the end arrival of each chain

A finding whose fix waits on a part that is not built has a row of its own on
the unmet list (signoff/pending), under opvar:review, beside the rows of the
parts it waits on, and its Covered by cell names that row. Findings 13, 14 and
21 wait on new checks or a new method, so their cells name the rows of those
instead.

The unmet-list reader takes the covered findings from this table. A finding
is open while its Covered by cell names its own row (opvar:review:finding_N),
or names no test file, no ``make`` run and no signoff check. Every other
finding is covered, and a row of a covered finding fails the reader, so the
row must be removed when the test or run that covers its finding is named
here.
