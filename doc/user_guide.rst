OPVAR user guide
================

OPVAR turns ngspice Monte Carlo runs of ring oscillators into on-chip variation
data that timing tools read. For each kit it simulates rings built from six
standard cells, measures every stage arc in every sample, and writes a Liberty
library with NLDM tables. The variation data built on these runs (POCV and AOCV
derates, SDF for each ring and a Verilog specify view) is added part by part,
and every part that is missing stands on the unmet list described under
Sign-off. Every number in the output comes from the project's own ngspice runs
on the kit's device models and cell netlists. The kit's Liberty file is read
only for its header (units, thresholds, slew derate, nominal voltage and
temperature) and its index grids.

Commands
--------

You need only two commands, run from the top of the work tree.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Command
     - What it does
   * - ``make``
     - Sets up the virtual environment in .venv if needed and runs the main
       job for both kits.
   * - ``make test``
     - Runs the test suite and the project's own checks.

The kits are read from the folder that ``$PDK_ROOT`` names. Every ngspice run is
single-threaded, and ``WORKERS`` sets how many run at once.

Sign-off
--------

The project needs ``signoff``, a sign-off command installed on the machine. It
is not part of OPVAR. You run it on each kit's configuration:

.. code-block:: sh

   signoff run signoff/sky130.toml
   signoff run signoff/ihp.toml

It re-simulates the written libraries in ngspice and compares them with the
kit's own tables. Only a last line of SIGNOFF PASS means that a library is
signed off. SIGNOFF OPEN means that every failure stands on the unmet list,
signoff/pending.

The unmet list holds one row for every part, cell, case and fault that is not
built or not met yet, so it is empty only when everything is. A row is a key
and a plain reason. The project's own keys have the form opvar:PART:ITEM (for
example opvar:nldm:sky130/nor3_1). You can print the list with this command:

.. code-block:: sh

   .venv/bin/python -m opvar.checks.pending signoff/pending

It fails when a line cannot be read, when a key repeats (keys are compared
without regard to case), and when a row names a check that is built or a cell
whose files are committed, whatever its reason says. The built checks and
cells are listed once, with their keys, in opvar/checks/registry.py. The
design review findings that count as built are read from the table in
doc/design_review.rst when the registry is loaded. A finding whose "Covered by"
cell names a test file, a ``make`` run or a signoff check, and not its own row
opvar:review:finding_N, is covered, and a row under its key fails the reader.
The accuracy gates among them are signoff's arcs and reference checks, the
project's timed paths, the stage consistency of the inv and nand rings (its
stages between test cells) and the
NLDM midpoints at the specification's bound. A gate that runs and misses on a
written part fails CI, and a part that misses is left out and stands on the
list as its presence row. Gates that are not built yet (statistical timed
paths, the LVF unseen points) stand on the list as parts until they are built.
The stage consistency of the nor, xor, mux and buf rings runs but misses
between test cells, and each of these rings stands on the list under
opvar:consistency:KIT/STAGE with its worst figures until it is met.

Three checks hold a row to the figures of its misses: the ring prediction, the
stages next to the enable and the array checks. Each reads a row's reason with
its own print format and compares the figures it finds, repeats counted, with
the ones it prints. A row that lacks a printed figure, quotes one that is no
longer printed, or quotes one in another form (``N=13 sys -0.15 pp`` for
``N=13 sys -0.150 pp``) fails the check, and the rest of the reason is free
text.

Some rows are written by the build. ``make lib`` merges the presence and
refinement rows of the cells it characterised (see NLDM characterisation), and
CI fails when the committed list differs from the one the build leaves, so the
list can never fall behind the libraries.

Kits
----

Both kits are characterised at the typical corner and 25 C. The model sections
are found by reading the kit's model library.

.. list-table::
   :header-rows: 1
   :widths: 10 14 18 8 30 20

   * - Kit
     - PDK
     - Cell library
     - Supply
     - Typical, mismatch and global sections
     - Library written
   * - sky130
     - sky130A
     - sky130_fd_sc_hd
     - 1.8 V
     - tt, tt_mm, mc
     - opvar_sky130_tt_025C_1v80
   * - ihp
     - ihp-sg13g2
     - sg13g2_stdcell
     - 1.2 V
     - mos_tt, mos_tt_mismatch, mos_tt_stat
     - opvar_ihp_tt_025C_1v20

Each kit has its configuration in config/sky130.toml and config/ihp.toml.

NLDM characterisation
---------------------

Each arc of each cell is characterised on the kit's own index grid at the
typical corner with nominal models. One deck covers one arc, one input slew and
a group of loads. Every load has two copies of the cell in the deck, one driven
by a rising and one by a falling ramp, and both ramps start from the operating
point, as signoff's re-simulation does. No edge therefore starts from the state
that another edge left in the cell's internal nodes. The input is a straight
ramp whose 20 to 80% time equals the index slew, and side inputs sit at the
values that let the arc's input control the output.

Each deck runs for its ramp plus two output edges of its heaviest copy. The
output edge against load is measured once per arc and side state, on a probe
deck that holds every grid load at the grid's largest slew, as the rail-to-rail
time of the slower output edge of each copy. An edge between probe loads is
interpolated linearly and never falls with load. The loads that one slew needs
are split into decks where a copy's edge falls under half the edge of the
heaviest copy of its deck, so that light copies are not simulated over the
window of a heavy one. On sky130 nor3_1 A, for example, the edges of 317 to
2810 ps over the seven grid loads give three decks per slew. The probe itself
gives the grid row at the largest slew, because its copies also start from the
operating point. The measurement
checks that both inputs and every output are within 1% of a rail before the
input edges and at the end of the run. A deck that has not settled is run once
more with its window doubled, and the build fails if it still has not.
Doubling the window moves no delay or slew at all (tests/test_settle.py, on
sky130 nand2_1 B and IHP xor2_1 A), because nothing is measured after the
output edge.

After the first pass every table is simulated at the centres of its grid
cells. Where bilinear interpolation misses a centre by more than 2.5% or 1 ps,
whichever is larger, the slew or load interval is split and the table is run
again, up to five passes. The slowest-state table of a pin with several side
states is refined the same way on the union grid of its states. The added
points are written into the library's own ``lu_table_template`` groups, so a
refined table has more than 7 points on an axis.

A table whose worst centre still misses the specification's 5% or 2 ps after
the last pass leaves its cell out of the written library. The build then writes
the row KIT:liberty:CELL/tt/present with the arc, the table and the measured
error into build/lib/KIT/unmet.rows. A table that meets the specification but
misses the 2.5% or 1 ps target gives the row opvar:refine:KIT/CELL with its
figures. ``make lib`` merges these rows into signoff/pending, where they replace
the rows of an earlier build for the same cells.

A pin whose output sense depends on its side inputs (both xor2_1 inputs and
the mux select) gets one arc with ``when`` for each side state that lets it
switch the output, with that state's own timing sense, and an arc without
``when`` that is ``non_unate`` and carries the slowest state at every point. A
data pin of the mux has one sense in both states of the other data input, and
it gets one arc for each, whose ``when`` holds the select level that passes the
pin and the other input's level (A0 when !A1&!S and when A1&!S). One slowest
table for both would pair the rise of one state with the fall of the other,
which no state gives. On sky130 such a table timed the 7-stage mux2i_1 chain 15%
to 20% slow. OpenSTA times a pin with ``when`` arcs by the worst of its arcs
whose ``when`` holds and of its arc without ``when``, and it takes the output
transition of every arc of the pin, also of those that a constant side input
disables. A path through a xor2_1 or mux stage whose side input is tied is
therefore timed with the slowest state, and the whole path can miss the
specification's 10% although the tables of the tied state are right. To time
the tied state alone, you disable the arc without ``when`` and each arc whose
``when`` the tie makes false, with ``set_disable_timing`` on the edges that
``get_timing_edges`` returns for that instance.
The table below gives the arcs written and the worst midpoint of each cell
after its last pass, as a share of the specification's bound. Every table of
every cell met the 2.5% or 1 ps target, so the build wrote no row. The figures
come from the records of ``make cells`` and ``make lib`` with config/sky130.toml
and config/ihp.toml.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Cell
     - Arcs (both kits)
     - Worst midpoint, share of the 5% or 2 ps bound
   * - inv_2
     - A
     - sky130 0.49 (A cell_fall), ihp 0.48 (A cell_rise)
   * - nand2_1
     - A, B
     - sky130 0.46 (A fall_transition), ihp 0.49 (A cell_rise)
   * - nor3_1
     - A, B, C
     - sky130 0.49 (A cell_fall), ihp 0.47 (C fall_transition)
   * - xor2_1
     - A and B ``non_unate``, each with ``when`` of the other input high
       (negative_unate) and low (positive_unate)
     - sky130 0.50 (A when !B cell_rise), ihp 0.50 (A slowest cell_fall)
   * - mux2i_1, mux2_1
     - A0 when !A1&!S and A1&!S, A1 when !A0&S and A0&S, S ``non_unate``
       with S when !A0&A1 and S when A0&!A1
     - sky130 0.49 (A0 when !A1&!S cell_fall), ihp 0.50 (A0 when !A1&!S
       fall_transition)
   * - buf_8
     - A (positive_unate)
     - sky130 0.49 (A cell_rise), ihp 0.45 (A cell_rise)

Pin capacitance is measured on a deck of its own for each input pin. It holds
one copy of the cell with the smallest load of its grid, driven by the ramp at
the middle grid slew. The charge that the ramp source delivers is integrated
from the start of the ramp until the input and the output are within 1% of
their rails and one more step adds less than 0.1% of the charge. The step is
the measured rail-to-rail output edge time or 200 ps, whichever is longer,
because at the smallest load the output edges take only 30 to 118 ps, which is
too short to catch the charge that still creeps into a stack. Internal nodes of
series stacks are not waited for, because they stop short of a rail (a stack
node of sky130 nand2_1 sits near 1.15 V after B falls). A pin that has not
settled, or whose hold ends before one step fits, is run again with its hold
doubled, up to three times. ``rise_capacitance`` and ``fall_capacitance`` are
that charge over the swing for a rising and a falling input, and
``capacitance`` is their mean.

.. list-table::
   :header-rows: 1

   * - Pin
     - sky130 rise, fall (fF)
     - ihp rise, fall (fF)
   * - inv_2 A
     - 4.114, 4.112
     - 6.719, 6.720
   * - nand2_1 A
     - 2.056, 2.056
     - 3.749, 3.749
   * - nand2_1 B
     - 2.022, 1.995
     - 3.693, 3.610
   * - nor3_1 A
     - 2.016, 2.020
     - 3.642, 3.645
   * - nor3_1 B
     - 2.021, 2.023
     - 3.657, 3.664
   * - nor3_1 C
     - 2.057, 2.056
     - 3.816, 3.816
   * - xor2_1 A
     - 3.841, 3.819
     - 5.802, 5.757
   * - xor2_1 B
     - 3.316, 3.359
     - 4.914, 5.058
   * - mux A0
     - 2.056, 2.056
     - 3.523, 3.523
   * - mux A1
     - 2.057, 2.056
     - 3.523, 3.523
   * - mux S
     - 4.043, 4.017
     - 6.120, 6.042
   * - buf_8 A
     - 6.170, 6.168
     - 9.689, 9.691

A second calculation, ngspice's own integral of the source current over the
whole hold of the same run (``make pin-capacitance``, every pin of both
libraries), agreed with every figure above within 0.21% (IHP xor2_1 A rise
5.812 against 5.802 fF, limit 1%).

The first landing integrated only until one ramp time after the ramp, which cut
off the Miller charge of its heavy load copies, and gave 2.1% to 7.8% less
(sky130 inv_2 A 3.999 and 3.891 fF). You build the libraries with ``make lib``.
They are written to build/lib/KIT/, one file per cell under cells/ and the
merged library beside it. The figures above come from ``make liberty`` with
config/sky130.toml and config/ihp.toml.

Committed cells
~~~~~~~~~~~~~~~

``make lib`` characterises inv_2 and nand2_1 afresh (``LIB_CELLS``) and takes
the other four cells of each kit from liberty/cells/KIT/, where ``make cells``
writes them. Beside each committed cell file lies its record, CELL.json, whose
first line names the command that generated it. The record holds every deck
that made the cell, one a line, with its share of the run (edge probe, grid,
midpoints, refinement pass, slowest state, rerun or pin capacitance), its
name, its cache key, the CPU seconds of its ngspice run and its measurement.
It also holds the worst midpoint of every table and the pin capacitance of
every pin.

``make lib`` replays every record without running ngspice. The current code
renders each deck that the characterisation needs, and the deck's key must be
in the record, so a change to a deck, the models, the ngspice version, the
settings or the measurement code fails. Every recorded deck must also be
rendered, so a change to the refinement fails too. The replay writes the cell
file again with the current writer, and it must equal the committed file. Its
midpoint figures and pin capacitances must equal the recorded ones, and the
midpoints must lie within the specification's 5% or 2 ps. One grid deck of
every committed cell, the one with the fewest loads, is then run again and
must measure exactly as recorded. A cell of the kit that is neither
characterised nor committed fails the build. A cell whose record misses the
specification has no committed cell file, and the replay writes its presence
row into the unmet list.

After a change that moves any of this, you run ``make cells`` and commit
liberty/cells/ with the new records. A full run of the four cells takes
about an hour on 8 cores.

Monte Carlo
-----------

The stage-delay pool is a 13-stage ring of each stage cell with the nand2_1
enable, run with the kit's mismatch section for 100 samples (seeds 1001 to
1100). Every arc gives its rise and fall delay and its slews in every sample.
A run holds the enable edge, one settling period and two measured laps, where a
lap is one period in which every stage switches once each way. Each arc's rise
and fall delay must agree between the two laps within 0.05 ps, and each lap's
rise and fall delays must add up to its period within 0.1 ps. The lap rule is
applied to every run of a batch once the batch has finished, and a batch with
a run over the limit fails and names every such run with its spread, so no
sample is dropped. The value kept is the mean of the two laps. Stages near the
enable see other slews, so each value is taken as a residual from the mean of
its own position, and a cell's statistics come from the interior positions 3 to
11. In a two-cell stage (buf_8 then inv_2 on both kits, mux2_1 then inv_2 on
IHP) the node between the two cells is saved, so each cell arc has its own rise
and fall delay and sigma, and depth is counted in cell arcs: a 13-stage ring of
such stages passes 25 arcs in one lap. A stage's period contribution is the sum
of its arcs.
The direct rings of 7 and 19 stages have their own seeds (2001 to 2100 and
3001 to 3100), and their period sigma over mean is measured directly. A
nominal run (mismatch off) of every ring length, 7, 13, 19, 29 and 59 stages,
gives the mean periods. The direct and process summaries store the nominal
period of their own length with its cache key, and these must equal the rows of
the nominal file.

Process samples are 20 runs of the 13-stage ring with the kit's global
statistical section and mismatch off (seeds 5001 to 5020, the same for every
stage, so chip k has one process for all stages). A chip's shift is its period
over the nominal 13-stage period, and the D2D sigma is the standard deviation
(ddof=1) of the 20 shifts. A kit without a global section fails this step
before any deck runs; it is never skipped. On sky130 the ``mc`` section varies
only sw_polycd, sw_activecd and a few resistor and junction terms for the core
devices. Its Vth and oxide ``_mc`` parameters are fixed at 0, because their
``vary`` lines in models_global.spice are comments, so the sky130 D2D sigma
comes out small (0.21% on the inv ring and 0.27% on the nand ring) against
7.4% and 8.2% on IHP.

The ring prediction builds the covariance matrix of the stage period
contributions (rise plus fall) of an N-stage ring from the pool. The enable
block, ring positions 0, 1, 2 and N - 1, takes the pool's own entries at pool
positions 0, 1, 2 and 12 for every pair inside the block. Two interior stages
take the interior average covariance at their lag 0, 1 or 2, and zero beyond.
A block stage and an interior stage within two steps of each other, counted
round the ring, take the pool entry at the same signed offset from the block
stage's pool position: ring N - 2 against ring 0 is pool 11 against pool 0, and
ring 4 against ring 2 is pool 4 against pool 2. The predicted sigma over mean is
the square root of the sum of all entries over the nominal period of the
N-stage ring, and the prediction for independent stages (the square root of the
trace) is printed beside it. It must agree with the direct sigma over mean
within 0.25 percentage point at N = 7 and 19. A prediction that misses is not a
CI failure: it stands on the unmet list as opvar:ring:KIT/STAGE/prediction,
quoting the misses as the check prints them (for example ``N = 19: -0.251 pp``),
while one that passes is in the registry and has no row.
``python -m opvar.checks.prediction`` holds the committed prediction files, the
registry and the unmet list to that.

Every direct sigma over mean, every prediction and every D2D sigma is given with
its standard error, which is found by bootstrap. The samples are drawn with
replacement 2000 times from ``numpy.random.default_rng(1234)``, the figure is
worked out again on every resample, and the standard error is the standard
deviation (ddof=1) of those 2000 figures. The direct rings resample their 100
periods and the D2D sigma its 20 chip shifts. A prediction resamples the 100
pool samples, so each resample gets its own stage covariance and lag
covariances, while the nominal period of the direct ring is kept. The
independent-stage prediction is resampled the same way. The standard errors
are reported, not gated, and the 0.25 pp limit does not change with them. On
the sky130 inv ring at N = 19, for example, the prediction lies 0.079 pp above
the direct figure, which is 2.6 times the 0.030 pp standard error of the direct
figure alone. In results/ the direct and process summaries hold them in the
rows ``sigma_over_mean_standard_error`` and ``d2d_sigma_standard_error``, and
prediction_STAGE.csv in a column after each figure, all in percentage points.
``python -m opvar.montecarlo`` and ``python -m opvar.checks.prediction`` print
them after the figure (``0.3809 % +- 0.0299 pp``). A reader of these files fails
on a standard error that is missing, is not a number or is negative, and
``make mc-check`` recomputes them from the committed samples like every other
figure, so a stale one fails CI.

The table below comes from the committed files of ``make mc`` with
config/sky130.toml and config/ihp.toml at the recorded Monte Carlo step and
integration method, and with the Makefile's ``MC_STAGES`` (inv and nand) and
``MC_LENGTHS`` (7 and 19). Every figure is rounded from the full-precision value
in the files. Because prediction_STAGE.csv keeps only four decimals, the
predictions are rounded from the values that ``make mc-check`` recomputes from
the committed samples. Sigma is over the interior mean of the same arc. The
standard error after +- comes from the same files and run, by the bootstrap
above.
Every sample row of results/ carries its widest lap difference
(``lap_spread_ps``, per arc in the pool files and per run in the direct,
process and nominal files), and the reader of these files fails on one over
0.05 ps, so ``make mc-check`` applies the lap rule again to the kinds that it
does not simulate.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - sky130 inv_2
     - sky130 nand2_1
     - ihp inv_2
     - ihp nand2_1
   * - Interior rise delay, sigma, sigma over mean
     - 31.23 ps, 0.473 ps, 1.51%
     - 40.02 ps, 0.803 ps, 2.01%
     - 22.44 ps, 0.484 ps, 2.16%
     - 36.95 ps, 0.841 ps, 2.28%
   * - Interior fall delay, sigma, sigma over mean
     - 21.73 ps, 0.810 ps, 3.73%
     - 30.78 ps, 1.422 ps, 4.62%
     - 22.80 ps, 0.467 ps, 2.05%
     - 42.76 ps, 1.027 ps, 2.40%
   * - Stage (rise plus fall) sigma over mean
     - 1.81%
     - 2.27%
     - 1.63%
     - 1.75%
   * - Stage covariance at lag 0, 1 and 2
     - 0.922, 0.090, -0.039 ps\ :sup:`2`
     - 2.577, 0.272, 0.057 ps\ :sup:`2`
     - 0.543, 0.189, 0.026 ps\ :sup:`2`
     - 1.950, 0.639, 0.233 ps\ :sup:`2`
   * - Nominal period, 7, 13, 19, 29 and 59 stages (ps)
     - 409.84, 727.72, 1045.49, 1575.11, 3163.96
     - 495.40, 920.14, 1344.82, 2052.63, 4176.05
     - 367.97, 639.08, 910.10, 1361.80, 2716.90
     - 557.15, 1034.77, 1512.35, 2308.31, 4696.19
   * - Direct 7-stage sigma over mean
     - 0.869% +- 0.062 pp
     - 0.989% +- 0.068 pp
     - 0.794% +- 0.059 pp
     - 0.758% +- 0.064 pp
   * - Predicted at N = 7 with covariance, independent, difference
     - 0.801% +- 0.043 pp, 0.755% +- 0.020 pp, -0.068 pp
     - 0.948% +- 0.046 pp, 0.863% +- 0.017 pp, -0.041 pp
     - 0.840% +- 0.044 pp, 0.620% +- 0.017 pp, +0.045 pp
     - 0.876% +- 0.039 pp, 0.651% +- 0.015 pp, +0.118 pp
   * - Direct 19-stage sigma over mean
     - 0.381% +- 0.030 pp
     - 0.603% +- 0.048 pp
     - 0.568% +- 0.031 pp
     - 0.543% +- 0.041 pp
   * - Predicted at N = 19 with covariance, independent, difference
     - 0.459% +- 0.021 pp, 0.434% +- 0.008 pp, +0.079 pp
     - 0.580% +- 0.023 pp, 0.522% +- 0.009 pp, -0.023 pp
     - 0.506% +- 0.023 pp, 0.376% +- 0.009 pp, -0.061 pp
     - 0.546% +- 0.026 pp, 0.400% +- 0.010 pp, +0.003 pp
   * - D2D sigma, mean shift (20 chips)
     - 0.209% +- 0.027 pp, 1.0008
     - 0.275% +- 0.034 pp, 1.0010
     - 7.41% +- 0.97 pp, 0.9822
     - 8.21% +- 1.11 pp, 0.9819

Every prediction meets the 0.25 pp limit. The direct standard errors are 0.059
to 0.068 pp at N = 7 and 0.030 to 0.048 pp at N = 19, and those of the
predictions with covariance 0.039 to 0.046 pp and 0.021 to 0.026 pp. On IHP the
independent-stage figure falls 0.11 to 0.19 pp below the direct one, which is
the covariance share that finding 2 of the design review named. The lag-1
covariance of sky130 is about a tenth of its lag-0 covariance, against a third
on IHP, but its independent-stage figure still falls 0.08 to 0.13 pp below the
direct one, except on the 19-stage inv ring, where it lies 0.05 pp above. On
IHP the global section also moves the mean, and the chips run about 1.8% faster
than the typical section.

The four other stage kinds were run the same way, each at the reltol chosen
for its kind (nor3_1 at 3e-4, the others at 1e-3, see Steps). The tables below
come from the same ``make mc`` run. For the two-cell stages both cell arcs are
given, the first cell first.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13

   * - Figure
     - sky130 nor3_1
     - sky130 xor2_1
     - sky130 mux2i_1
     - sky130 buf_8, inv_2
   * - Interior rise delay, sigma, sigma over mean
     - 125.91 ps, 1.597 ps, 1.27%
     - 136.74 ps, 2.345 ps, 1.71%
     - 72.41 ps, 1.341 ps, 1.85%
     - 62.32 ps, 1.293 ps, 2.07%; 38.58 ps, 0.576 ps, 1.49%
   * - Interior fall delay, sigma, sigma over mean
     - 51.35 ps, 3.895 ps, 7.58%
     - 71.23 ps, 4.329 ps, 6.08%
     - 61.46 ps, 3.775 ps, 6.14%
     - 77.36 ps, 0.942 ps, 1.22%; 20.62 ps, 0.627 ps, 3.04%
   * - Stage (rise plus fall) sigma over mean
     - 2.28%
     - 2.33%
     - 2.98%
     - 0.92%
   * - Stage covariance at lag 0, 1 and 2
     - 16.319, 0.661, 0.177 ps\ :sup:`2`
     - 23.498, -0.229, 0.202 ps\ :sup:`2`
     - 15.948, 0.035, 0.922 ps\ :sup:`2`
     - 3.373, 0.134, -0.200 ps\ :sup:`2`
   * - Nominal period, 7, 13, 19, 29 and 59 stages (ps)
     - 1118.06, 2190.45, 3265.86, 5062.80, 10470.73
     - 1294.82, 2546.43, 3799.89, 5891.42, 12175.85
     - 866.05, 1672.40, 2478.31, 3822.63, 7859.62
     - 1311.21, 2504.57, 3697.92, 5686.85, 11653.61
   * - Direct 7-stage sigma over mean
     - 0.910% +- 0.065 pp
     - 0.720% +- 0.049 pp
     - 0.936% +- 0.060 pp
     - 0.393% +- 0.025 pp
   * - Predicted at N = 7 with covariance, independent, difference
     - 0.882% +- 0.048 pp, 0.919% +- 0.019 pp, -0.027 pp
     - 0.867% +- 0.051 pp, 0.907% +- 0.019 pp, +0.147 pp
     - 1.220% +- 0.061 pp, 1.144% +- 0.026 pp, +0.284 pp
     - 0.427% +- 0.021 pp, 0.396% +- 0.009 pp, +0.034 pp
   * - Direct 19-stage sigma over mean
     - 0.540% +- 0.034 pp
     - 0.527% +- 0.040 pp
     - 0.622% +- 0.052 pp
     - 0.218% +- 0.016 pp
   * - Predicted at N = 19 with covariance, independent, difference
     - 0.542% +- 0.026 pp, 0.532% +- 0.011 pp, +0.002 pp
     - 0.531% +- 0.028 pp, 0.539% +- 0.011 pp, +0.005 pp
     - 0.729% +- 0.032 pp, 0.687% +- 0.014 pp, +0.107 pp
     - 0.227% +- 0.011 pp, 0.222% +- 0.004 pp, +0.008 pp
   * - D2D sigma, mean shift (20 chips)
     - 0.253% +- 0.044 pp, 1.0002
     - 0.306% +- 0.038 pp, 1.0007
     - 0.315% +- 0.055 pp, 1.0002
     - 0.145% +- 0.020 pp, 1.0007

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13

   * - Figure
     - ihp nor3_1
     - ihp xor2_1
     - ihp mux2_1, inv_2
     - ihp buf_8, inv_2
   * - Interior rise delay, sigma, sigma over mean
     - 98.65 ps, 1.481 ps, 1.50%
     - 97.93 ps, 1.667 ps, 1.70%
     - 92.82 ps, 1.804 ps, 1.94%; 27.28 ps, 0.551 ps, 2.02%
     - 54.64 ps, 0.833 ps, 1.52%; 24.84 ps, 0.538 ps, 2.17%
   * - Interior fall delay, sigma, sigma over mean
     - 64.23 ps, 2.090 ps, 3.25%
     - 86.93 ps, 2.214 ps, 2.55%
     - 113.72 ps, 2.424 ps, 2.13%; 25.77 ps, 0.615 ps, 2.39%
     - 56.92 ps, 1.062 ps, 1.87%; 22.58 ps, 0.444 ps, 1.97%
   * - Stage (rise plus fall) sigma over mean
     - 1.61%
     - 1.51%
     - 1.33%
     - 1.12%
   * - Stage covariance at lag 0, 1 and 2
     - 6.838, 1.708, 0.398 ps\ :sup:`2`
     - 7.760, 1.556, -0.006 ps\ :sup:`2`
     - 11.885, 0.197, -0.025 ps\ :sup:`2`
     - 3.149, 0.291, -0.005 ps\ :sup:`2`
   * - Nominal period, 7, 13, 19, 29 and 59 stages (ps)
     - 1043.79, 2027.04, 3012.77, 4659.45, 9615.90
     - 1171.69, 2284.25, 3399.43, 5261.79, 10864.99
     - 1632.57, 3192.56, 4753.82, 7357.71, 15176.72
     - 1071.77, 2025.16, 2978.54, 4567.51, 9334.44
   * - Direct 7-stage sigma over mean
     - 0.679% +- 0.048 pp
     - 0.706% +- 0.050 pp
     - 0.600% +- 0.043 pp
     - 0.457% +- 0.028 pp
   * - Predicted at N = 7 with covariance, independent, difference
     - 0.771% +- 0.034 pp, 0.637% +- 0.014 pp, +0.092 pp
     - 0.689% +- 0.035 pp, 0.579% +- 0.015 pp, -0.017 pp
     - 0.528% +- 0.045 pp, 0.527% +- 0.014 pp, -0.073 pp
     - 0.502% +- 0.029 pp, 0.446% +- 0.011 pp, +0.045 pp
   * - Direct 19-stage sigma over mean
     - 0.464% +- 0.033 pp
     - 0.439% +- 0.032 pp
     - 0.323% +- 0.026 pp
     - 0.353% +- 0.024 pp
   * - Predicted at N = 19 with covariance, independent, difference
     - 0.466% +- 0.020 pp, 0.373% +- 0.008 pp, +0.002 pp
     - 0.411% +- 0.018 pp, 0.347% +- 0.008 pp, -0.028 pp
     - 0.313% +- 0.016 pp, 0.310% +- 0.007 pp, -0.010 pp
     - 0.288% +- 0.013 pp, 0.261% +- 0.005 pp, -0.065 pp
   * - D2D sigma, mean shift (20 chips)
     - 6.899% +- 0.892 pp, 0.9839
     - 7.233% +- 0.930 pp, 0.9838
     - 7.898% +- 1.031 pp, 0.9817
     - 7.314% +- 0.959 pp, 0.9819

Every prediction of these kinds meets the 0.25 pp limit except sky130 mux at
N = 7, where the prediction with covariance lies 0.284 pp above the direct
figure (standard errors 0.061 and 0.060 pp). It stands on the unmet list as
opvar:ring:sky130/mux/prediction. The falling arcs of sky130 nor3_1,
mux2i_1 and xor2_1 have the largest sigma over mean of any arc (7.6%, 6.1% and
6.1%), and the D2D sigma of these kinds lies between 0.15% and 0.32% on sky130
and between 6.9% and 7.9% on IHP.

The figures are in results/KIT/pool_STAGE_summary.csv,
direct_STAGE_N_summary.csv, nominal_STAGE.csv, process_STAGE_summary.csv and
prediction_STAGE.csv, and every sample row carries the cache key of its deck.
``make mc-check`` runs every inv deck again (pool, direct 7 and 19, the nominal
lengths and the process samples) and fails unless the files it writes equal the
committed ones. For nand it only renders every deck and compares each deck's
cache key with the one in the committed files, then recomputes the statistics
and predictions from the committed samples and compares them with the committed
summaries. ``MC_SIMULATED`` names the stages that are run again.

A fresh ``make mc WORKERS=4`` of both kits and both stages, with an empty cache,
took 0.72 CPU hours (13.5 minutes) and wrote files equal to the committed ones.
The six stages of both kits were run by ``make steps``, whose chosen runs are
the Monte Carlo runs, and ``make mc`` then found every deck in the cache.
``python -m opvar.bench --mc-split --kits sky130 ihp`` (part of ``make bench``)
sums the ngspice CPU time that the cache recorded for every deck of the plan
into results/bench_mc_split.csv. It gives 18.56 CPU hours for all six stages
and 17.35 for the nor, xor, mux and buf rings, against the bench's estimate of
6.8 and 6.3 hours. The runs shared the 8 cores with 8 to 16 other runs the whole
time, which put each stage's recorded time without its nominal rings at 2.0 to
2.9 times the bench's estimate (3.1 and 3.2 on nor, which also runs at the
tighter reltol), so the 13-hour budget is missed as measured here and stands on
the unmet list as opvar:budget:mc_measured until a run at one ngspice per core
is measured. sky130 buf took 6.13 of the 18.56 hours and IHP mux 4.57.
``make mc-check`` with an empty cache, pinned to 2 cores, took 633 s against
184 s for the inv pool and 7-stage ring that it ran before. A whole ``.ci/run``
on a fresh clone with an empty HOME, pinned to 2 cores, took 1712 s with the
six-cell libraries (the run below). The bootstrap standard errors add about
0.6 s of CPU time to ``make mc-check`` and 1.5 s to ``make arrays-check``,
measured on the committed inv and nand files of both kits.

Checks
------

``make test`` runs the test suite and then ``make check``, which runs the
project's own checks below. Each fails when it cannot run (a missing tool,
file or report line counts as a failure).

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Check
     - What it compares
     - Limit
   * - Timed paths
     - OpenSTA arrival through an open chain of 7 and 19 cells of each of the
       six stage cells, wired as in its ring stage (50 ps input slew, one more
       cell as the load), and through eight mixed chains of 7 or 19 stages,
       against ngspice on the same chain, each input edge. The mixed chains
       enter nand2_1 on A and B, nor3_1 on A, B and C, xor2_1 on A and B with
       the other pin high (inverting) or low (non-inverting), and the mux
       (mux2i_1 on sky130, mux2_1 on IHP) on A0, A1 and S, with S switching
       the output in both senses. buf_8 drives four, six and eight pins. The
       edge at every stage output must agree between the two tools. The worst
       stage error is printed beside each path and each chain and has no limit
       of its own. ``make timed-paths`` chains the first cell of each stage in
       the Makefile's ``TIMED_STAGES`` (all six by default).
     - 10%
   * - Stage consistency
     - nominal in-ring delay of every cell arc of the 7- and 19-stage rings
       of every stage kind, each output edge, against ``cell_rise`` or
       ``cell_fall`` of the arc's input pin in the written library; the arcs
       between test cells gate, and those that touch the enable are reported
       and listed (see Stage consistency)
     - 5% or 2 ps
   * - Committed cells
     - ``make lib`` replays the record of every committed cell: every deck
       that the current code renders must be recorded under its key and every
       recorded deck rendered, the rewritten cell file must equal the
       committed one, the midpoints and pin capacitance must come out as
       recorded, and one grid deck a cell is run again (see Committed cells)
     - equal keys, files and figures; 5% or 2 ps
   * - Pin capacitance
     - ``make pin-capacitance``: written ``rise_capacitance`` and
       ``fall_capacitance`` of every pin of both libraries against the
       pin-capacitance deck run again, and that run against ngspice's own
       integral of the source current over the whole hold, each input edge
     - 0.1% (written), 1% (integral)
   * - Mapping
     - Yosys maps a 4-bit adder with compare outputs and a 4-bit carry-select
       adder onto each library, and Icarus Verilog simulates each mapped
       netlist against its RTL on all 512 input vectors (see Mapping)
     - every vector equal, every required cell used
   * - Monte Carlo repeat
     - ``make mc-check`` runs the inv pool, direct, nominal and process decks
       again and compares the files with results/; for nand it compares the
       rendered deck keys with the committed ones and recomputes every
       statistic from the committed samples
     - equal files and keys
   * - Ring prediction
     - pool prediction with covariance against the direct sigma over mean at
       N = 7 and 19 (``python -m opvar.checks.prediction``), printed with the
       standard errors of both; a miss stands on the unmet list with its error
       instead of failing CI
     - 0.25 pp
   * - D2D hand check
     - D2D sigma of three chip shifts against a hand calculation (part of the
       test suite)
     - 1e-9 relative
   * - Virtual arrays
     - ``make arrays-check`` decomposes the arrays again, compares
       results/KIT/decomposition.csv and .md with the committed files, and
       runs array recovery, stage scaling and det flatness (see Virtual arrays
       and decomposition); a miss stands on the unmet list with its figure
     - equal files; 0.1 pp, 0.05, 0.1 pp
   * - Unmet list
     - every row of signoff/pending can be read, no key repeats, and no row
       names a built check or committed cell (opvar/checks/registry.py)
     - no fault

A clean CI run (``.ci/run`` on a fresh clone with an empty HOME, pinned to
2 cores, 1712 s) gave these figures. The sign-off columns come from
build/signoff/KIT/report.json of the same run, where a table without ``when``
is compared with the slowest state that ngspice gives.

.. list-table::
   :header-rows: 1

   * - Figure
     - sky130
     - ihp
   * - Sign-off verdict
     - SIGNOFF PASS
     - SIGNOFF PASS
   * - Median error against the kit's own tables
     - 9.31% (buf_8 14.76%, nor3_1 10.08%, xor2_1 9.47%, mux2i_1 8.46%,
       nand2_1 6.64%, inv_2 5.63%)
     - 2.67% (inv_2 7.43%, buf_8 6.16%, nand2_1 5.17%, nor3_1 3.52%, xor2_1
       1.92%, mux2_1 1.80%)
   * - Worst arc at a point between grid points
     - +2.08% (inv_2 fall slew, +0.29 ps)
     - +2.47% (xor2_1 A fall delay, slowest state, +4.40 ps)
   * - Worst timed path
     - +5.78% (nor3_1, 7 stages, falling input)
     - +8.36% (mixed nor3_1 chain of 7 stages, falling input)
   * - Worst stage of a timed path (no limit)
     - +84.1% (stage 4 of the mixed nor3_1 chain, inv_2 driving nor3_1 C,
       13 ps)
     - +26.6% (stage 3 of the mixed xor2_1 chain, inv_2)
   * - Mapping
     - 43 and 36 cells (adder with compare, carry-select adder), 0 of 512
       vectors differ in each
     - 43 and 33 cells, 0 of 512 vectors differ in each

The per-cell medians are the median of |own - kit| / kit over that cell's
entries of models/reference.tt.csv in the same run, which gives the kit figure
back to the printed digits. sky130 buf_8 and nor3_1 stand over signoff's 10% on
their own, and the kit median leaves 0.69 pp.

Stage consistency
-----------------

The stage-consistency check (``make consistency``) runs the nominal 7- and
19-stage rings of the stage kinds in the Makefile's ``CONSISTENCY_STAGES`` (all
six), with no seed, and takes the mean of each arc's rise and fall delay over
the two measured laps. Every cell arc of a ring is compared on its own. In a
two-cell stage (buf_8 followed by inv_2 on both kits, mux2_1 followed by inv_2
on IHP) the node between the cells is measured too, so a 7-stage ring of such
stages has 13 arcs. Each ring runs with the error control chosen for its kind
in ``[steps] ring_reltol`` of config/KIT.toml, and a kind without an entry
there fails the check.

Each delay is compared with the written library at the operating point that
the arc saw in the ring. The table is the ``cell_rise`` or ``cell_fall`` group
of the arc's input pin. Its first index is the measured 20 to 80% time of the
input edge over the library's ``slew_derate_from_library``, and its second
index is the ``rise_capacitance`` or ``fall_capacitance`` of the pin that the
arc drives, for a rising or a falling output. In a buf stage, buf_8 is loaded
by the A pin of its own inv_2, and the inv_2 by the A pin of the next buf_8 or
of the enable. Inside the grid the table is interpolated bilinearly, and
outside it the edge interval of each axis is extended linearly. An arc passes
when it is within 5% or within 2 ps, and the worst arc of a ring is the one
nearest to failing, its error over the looser of the two bounds. The check
reads the library with its own reader, so a missing cell, pin, table or number
fails it. The ring decks are the ones of the Monte Carlo step and share its
cache entries.

Most pins have one timing group. Where the library gives a pin one group per
state of the other inputs (both inputs of xor2_1, and the data and select pins
of the mux), the check reads the group whose ``when`` equals the levels at
which the ring ties those inputs (``tied`` of the stage in config/KIT.toml).
The mux rings are compared against A0 ``when "!A1&!S"``, and the xor rings
against A ``when "B"``. A ``when`` must be a product of single pin levels. A
side state without a group of its own fails the check. The default group
without ``when`` is not read in its place, because it can hold the delays of
another state.

In every ring the arcs whose driver and receiver are both test cells gate: a
miss there fails ``make check``. In the inv and nand rings the bound is the
specification's 5% or 2 ps. In the nor, xor, mux and buf rings
(``CONSISTENCY_CLASS`` in the Makefile) it is a class bound of 10% or 4 ps,
twice the specification's, because there the in-ring delay differs from a
table of the cell for two measured reasons that a table taken from the
operating point cannot hold. The interior nor3_1 rise of one nominal ring
differs by about 2 ps between N = 7 and N = 19, although every interior stage
sees the same cells, so the ring's own history (the charge that the series PMOS
stack keeps from the last lap) shifts the delay. In a review probe on IHP it
was 8.5 ps faster than a single edge from the operating point. And where a cell drives another kind of
cell (every arc of the buf and IHP mux rings) or has a large Miller charge
(nor3_1 and xor2_1 falling), the receiver and edge-shape terms described below
do not cancel as they do between two inverters. Signoff's re-simulation of the
same cells and the timed-path chains, which hold whole paths within 10%, are
unaffected.

Two rings miss even the class bound, IHP nor (nor3_1 rise) and IHP buf (buf_8
rise). They are named in ``CONSISTENCY_LISTED_ihp``, and their misses stand on
the unmet list under ``opvar:consistency:KIT/STAGE``, quoting the worst miss of
each ring length as the check prints it (for example ``N=7 worst stage 4 arc
0 rise +16.22 ps (+16.7%), 4 of 8 edges miss``, where arc 0 is the first cell
of the stage and the worst is the largest error over its bound). They are held
to it like the rows of the enable below. The specification takes a cell whose
model misses out of the written library, and that step is not built yet
(``opvar:review:finding_70``). The three arcs that touch the enable, counted in cell arcs, are
the enable itself, the arc that it drives and the arc that drives it. They are
compared and printed the same way, marked "reported", but they do not gate. In
a ring of two-cell stages they are the enable, the first cell of stage 1 and
the inv_2 of stage N - 1, while the inv_2 of stage 1 and the first cell of
stage N - 1 gate. The check names an arc by its stage, so "stage 1" next to
the enable is the first cell of that stage and "stage N-1" its inv_2. Each
miss next to the enable must stand in signoff/pending under
``opvar:enable_stages:KIT/STAGE``, and the row must quote exactly the misses
that the check prints, so ``--pending signoff/pending`` fails on a miss with no
row, on a row whose figures are out of date and on a row with no miss under it.

Next to the enable, the library misses the ring for two reasons that ngspice
probes of the 7-stage inv rings separated. The ring's own input edge, cut from
the ring's raw file and fed to the stage with the real next cells as its load,
gives the ring delay back within 0.04 ps. Against that, a capacitor of the
whole-charge pin value loads the driver more than the real receiver does during
the driver's edge (+2 to +8.5 ps), and a straight ramp has a shorter tail than
the real edge of the same 20 to 80% time (-1.5 to -5.3 ps). Between two test
cells the two terms nearly cancel (-0.4 to +1.3 ps at stage 3), but not next to
the enable, where a nand2_1 drives an inv_2 or is driven by one. Two method
changes were probed and neither brought every stage inside the bound. A pin
capacitance taken over the input ramp alone at the fastest grid slew clears IHP
by the 2 ps floor but moves sky130 stage 1 rise to -4.9 ps. An input edge
shaped like an interior inv_2 output makes both kits worse, alone or together
with the first change. The capacitor that reproduces the ring delay with a
straight ramp ranges from 3.7 to 4.9 fF over the sky130 stages and from 5.35 to
7.07 fF over the IHP stages, so no single pin capacitance fits every stage.

The tables below come from ``make consistency`` on the written libraries of
``make lib``, with config/sky130.toml and config/ihp.toml and the Makefile's
stage lists. Every ring ran with the reltol chosen for its kind, and the rings
are the nominal decks of the Monte Carlo step. Errors are Liberty minus ring.
An arc between test cells misses when it is outside both parts of its ring's
bound, and an arc next to the enable when it is outside both 5% and 2 ps.

.. list-table:: sky130
   :header-rows: 1

   * - Ring
     - Bound between test cells
     - Worst arc between test cells
     - Edges that miss
     - Worst arc next to the enable
     - Edges next to the enable outside 5% or 2 ps
   * - inv, 7
     - 5% or 2 ps
     - stage 2 inv_2 rise, +0.879 ps, +2.677%
     - 0 of 8
     - stage 1 inv_2 rise, -3.044 ps, -7.028%
     - 2 of 6
   * - inv, 19
     - 5% or 2 ps
     - stage 2 inv_2 rise, +0.877 ps, +2.670%
     - 0 of 32
     - stage 1 inv_2 rise, -3.055 ps, -7.053%
     - 2 of 6
   * - nand, 7
     - 5% or 2 ps
     - stage 2 nand2_1 rise, -1.848 ps, -4.624%
     - 0 of 8
     - stage 0 nand2_1 rise, -1.848 ps, -4.624%
     - 0 of 6
   * - nand, 19
     - 5% or 2 ps
     - stage 11 nand2_1 rise, -1.852 ps, -4.633%
     - 0 of 32
     - stage 0 nand2_1 rise, -1.852 ps, -4.632%
     - 0 of 6
   * - nor, 7
     - 10% or 4 ps
     - stage 4 nor3_1 rise, +11.951 ps, +9.652%
     - 0 of 8
     - stage 0 nand2_1 fall, +5.325 ps, +11.584%
     - 4 of 6
   * - nor, 19
     - 10% or 4 ps
     - stage 10 nor3_1 rise, +9.318 ps, +7.369%
     - 0 of 32
     - stage 0 nand2_1 fall, +5.333 ps, +11.606%
     - 4 of 6
   * - xor, 7
     - 10% or 4 ps
     - stage 5 xor2_1 fall, +4.420 ps, +6.222%
     - 0 of 8
     - stage 6 xor2_1 fall, +4.674 ps, +7.915%
     - 2 of 6
   * - xor, 19
     - 10% or 4 ps
     - stage 17 xor2_1 fall, +4.232 ps, +5.939%
     - 0 of 32
     - stage 18 xor2_1 fall, +4.502 ps, +7.596%
     - 2 of 6
   * - mux, 7
     - 10% or 4 ps
     - stage 4 mux2i_1 rise, +3.948 ps, +5.489%
     - 0 of 8
     - stage 0 nand2_1 fall, +4.935 ps, +11.395%
     - 1 of 6
   * - mux, 19
     - 10% or 4 ps
     - stage 12 mux2i_1 rise, +3.572 ps, +4.934%
     - 0 of 32
     - stage 0 nand2_1 fall, +5.004 ps, +11.521%
     - 1 of 6
   * - buf, 7
     - 10% or 4 ps
     - stage 3 buf_8 rise, -4.386 ps, -7.040%
     - 0 of 20
     - stage 0 nand2_1 fall, +4.066 ps, +8.956%
     - 3 of 6
   * - buf, 19
     - 10% or 4 ps
     - stage 17 buf_8 rise, -4.389 ps, -7.044%
     - 0 of 68
     - stage 0 nand2_1 fall, +4.067 ps, +8.959%
     - 3 of 6

.. list-table:: ihp
   :header-rows: 1

   * - Ring
     - Bound between test cells
     - Worst arc between test cells
     - Edges that miss
     - Worst arc next to the enable
     - Edges next to the enable outside 5% or 2 ps
   * - inv, 7
     - 5% or 2 ps
     - stage 2 inv_2 rise, +1.394 ps, +5.773%
     - 0 of 8
     - stage 0 nand2_1 fall, +5.583 ps, +12.115%
     - 3 of 6
   * - inv, 19
     - 5% or 2 ps
     - stage 2 inv_2 rise, +1.394 ps, +5.772%
     - 0 of 32
     - stage 0 nand2_1 fall, +5.570 ps, +12.081%
     - 3 of 6
   * - nand, 7
     - 5% or 2 ps
     - stage 5 nand2_1 fall, +1.750 ps, +4.099%
     - 0 of 8
     - stage 6 nand2_1 fall, +1.748 ps, +4.093%
     - 0 of 6
   * - nand, 19
     - 5% or 2 ps
     - stage 15 nand2_1 fall, +1.746 ps, +4.088%
     - 0 of 32
     - stage 0 nand2_1 fall, +1.746 ps, +4.088%
     - 0 of 6
   * - nor, 7
     - 10% or 4 ps
     - stage 4 nor3_1 rise, +16.213 ps, +16.673%
     - 4 of 8
     - stage 6 nor3_1 rise, +17.774 ps, +18.392%
     - 4 of 6
   * - nor, 19
     - 10% or 4 ps
     - stage 14 nor3_1 rise, +14.411 ps, +14.546%
     - 16 of 32
     - stage 18 nor3_1 rise, +15.980 ps, +16.228%
     - 4 of 6
   * - xor, 7
     - 10% or 4 ps
     - stage 4 xor2_1 rise, +5.535 ps, +5.694%
     - 0 of 8
     - stage 6 xor2_1 rise, +7.932 ps, +9.605%
     - 1 of 6
   * - xor, 19
     - 10% or 4 ps
     - stage 17 xor2_1 rise, +4.704 ps, +4.796%
     - 0 of 32
     - stage 18 xor2_1 rise, +7.114 ps, +8.525%
     - 1 of 6
   * - mux, 7
     - 10% or 4 ps
     - stage 2 mux2_1 fall, +8.799 ps, +7.752%
     - 0 of 20
     - stage 0 nand2_1 fall, +3.226 ps, +8.663%
     - 3 of 6
   * - mux, 19
     - 10% or 4 ps
     - stage 1 inv_2 rise, +3.079 ps, +11.235%
     - 0 of 68
     - stage 0 nand2_1 fall, +3.233 ps, +8.682%
     - 3 of 6
   * - buf, 7
     - 10% or 4 ps
     - stage 4 buf_8 rise, -6.180 ps, -11.313%
     - 5 of 20
     - stage 0 nand2_1 fall, +8.764 ps, +15.993%
     - 4 of 6
   * - buf, 19
     - 10% or 4 ps
     - stage 4 buf_8 rise, -6.178 ps, -11.309%
     - 17 of 68
     - stage 0 nand2_1 fall, +8.764 ps, +15.993%
     - 4 of 6


Every ring meets its bound between test cells except the IHP nor and buf
rings, which stand on the unmet list. The errors repeat from one interior
position to the next and differ little between the two lengths, so they come
from the library at the ring's operating point and not from noise. The largest
is the nor3_1 rise of the 7-stage rings (+11.95 ps, +9.65% on sky130 and
+16.21 ps, +16.67% on IHP). In the buf rings the library puts the buf_8 rise
short (sky130 -4.4 ps, IHP -6.2 ps).

The planted fault tests/faults/nmos_length_doubled.patch renders stage 3 of
every ring as a copy of its cell, read from the kit netlist when the deck is
rendered, in which every NMOS device has twice the drawn length (sky130 0.30 um,
IHP 260 nm). ngspice's ``alter`` cannot stand in for the copy on sky130, because
it keeps the 0.15 um model bin and the run ends with a model error. The
``[[fault]]`` entries of both sign-off configurations run the check on the
7-stage inv and nand rings, whose gated stages are 2 to 5.

.. list-table::
   :header-rows: 1

   * - Fault command
     - sky130
     - ihp
   * - Clean copy, worst gated stage
     - inv stage 2 rise, +0.88 ps, +2.68%, pass
     - inv stage 2 rise, +1.39 ps, +5.77%, pass
   * - Patched copy, gated misses
     - 8 of 16, worst nand stage 3 fall, -11.70 ps, -26.3%
     - 3 of 16, worst inv stage 2 fall, -2.31 ps, -8.03%

On IHP the longer NMOS adds only 2.5 ps to the fall of stage 3 of the inv ring
(22.9 to 25.4 ps), which stays within 2 ps of the library at its slower input
edge. The misses are found at inv stage 2, whose load has grown, and at nand
stages 2 and 3 (-2.46 and -2.50 ps), so the IHP catch has a margin of 0.3 to
0.5 ps over the 2 ps bound.

Mapping
-------

The mapping check (``make mapping``) synthesises each design below onto each
written library with Yosys and ABC. Icarus Verilog then applies every input
vector to the mapped netlist and to the RTL side by side. A design passes when no
vector differs and when the netlist uses each of its required cells that the
library holds. A required cell that the library does not hold is printed as "not
in the library", so the output shows what the run did not cover. A design can
have at most 16 input bits.

.. list-table::
   :header-rows: 1

   * - Design
     - File
     - Input bits
     - Required cells
   * - adder_compare
     - tests/cases/mapping/small.v
     - 9
     - xor2_1, nor3_1
   * - carry_select
     - tests/cases/mapping/carry_select.v
     - 9
     - xor2_1, and mux2i_1 (sky130) or mux2_1 (IHP)

The carry-select adder is written as modules: three two-bit ripple adders and
the select stage. ABC maps each module on its own and the netlist is flattened
afterwards. Given the flat design, ABC finds that the select stage only repeats
the ripple sum and maps a plain ripple adder with no mux.

A library without a buffer, such as the two-cell libraries, is given to ABC as a
copy with a placeholder buffer class added. ABC refuses a library of fewer than
three cell classes and crashes on one without a buffer. The placeholder is too
large and slow to be picked, and the check fails if the netlist uses it.

Mapped onto the six-cell libraries of both kits (``make mapping``), the designs
gave these netlists, each equal to its RTL on all 512 vectors. Areas are in
square micrometres. Neither design uses buf_8, which no design requires.

.. list-table::
   :header-rows: 1

   * - Design
     - sky130
     - ihp
   * - adder_compare
     - 11 inv_2, 22 nand2_1, 4 nor3_1, 6 xor2_1 (196.4)
     - 11 inv_2, 22 nand2_1, 4 nor3_1, 6 xor2_1 (362.9)
   * - carry_select
     - 3 inv_2, 3 mux2i_1, 18 nand2_1, 12 xor2_1 (214.0)
     - 3 mux2_1, 18 nand2_1, 12 xor2_1 (359.3)

You can map one design with ``python -m opvar.checks.mapping --lib LIBRARY
--design carry_select``. Two test libraries of the six cells of each kit,
with constant tables and not characterised, are in tests/cases/mapping/.

Virtual arrays and decomposition
--------------------------------

A virtual array has 7 by 20 sites and 20 chips, as the 65 nm test structure (a)
of "Variability Characterization Using an RO-array Test Structure and Its
Impact on Design" (Section II). It holds ring periods, and the period of chip i
at site (x, y) is

   d_i(x, y) = mu_i (1 + det(x, y) + sys_i(x, y) + rand_i(x, y))

where mu_i is the nominal period of the N-stage ring times chip i's shift. The
terms are drawn as follows (config/array.toml holds the cases, their magnitudes
and seeds).

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Term
     - How it is drawn
     - Source
   * - mu_i
     - nominal period of the N-stage ring times the chip shift; the paper and
       flatness cases take the 20 process samples in seed order, and the stress
       case draws 20 Gaussian shifts scaled to a mean of 1 and a standard
       deviation (ddof=1) of exactly 15%
     - results/KIT/nominal_STAGE.csv and process_STAGE.csv, or planted
   * - det
     - one independent Gaussian value a site, with the site mean removed and
       the standard deviation over sites set to the planted magnitude, the
       same on every chip and at every length
     - planted, synthetic
   * - sys_i
     - a plane a_i (x - x0) + b_i (y - y0) through the array centre, with a_i
       and b_i Gaussian, each axis carrying half the variance, scaled so that
       the root mean square over chips of each plane minus the mean plane is
       the planted magnitude
     - planted, synthetic
   * - rand_i
     - the period residual of one composed ring over the nominal period of the
       N-stage ring
     - results/KIT/pool_STAGE.csv

A residual is a stage's rise plus fall delay minus the mean of its position
over the 100 pool samples. A composed ring is the 13-stage pool ring of one
random sample, the base, cut short or lengthened. A ring shorter than 13 stages
keeps the enable block (pool positions 0, 1, 2 and 12) and the first and last
interior stages of the base, half the interior need (rounded up) from position
3 upward and the rest from position 11 downward, so the 7-stage ring is made of
positions 0, 1, 2, 3, 4, 11 and 12. A longer ring keeps the whole base and adds
windows of contiguous interior positions (3 to 11), each as long as the
remaining need or 9, until N - 4 interior stages are filled. Each window comes
from a sample other than the base, and no two windows of a ring share a sample,
so no stage is counted twice. The 13-stage composed ring is thus the pool ring itself, and the
covariance inside each window and between the enable block and its neighbours
is the pool's own. Only the covariance across a junction between windows, or
across the cut of a shorter ring, is lost. The composed sigma is printed beside
the ring prediction with covariance in results/KIT/decomposition.md. The two
differ by up to about 12%, because the composed rings resample the pool's 100
samples while the prediction smooths its covariance into lags 0 to 2.

Each case has one lot or more, and a lot is one full array at every length.
The det map, the gradients and the chip shifts of a lot come from the case
seed and the lot number alone, and the random term from the case seed, the lot
number and N, so the same map is planted at every length.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 32 30

   * - Case
     - det
     - sys
     - Random term
     - Chip shifts
   * - paper
     - 0.6%
     - 0.15%
     - pool residuals
     - process samples
   * - stress
     - 5%
     - 0.5%
     - pool residuals
     - planted, 15% sigma
   * - flatness (32 lots)
     - 0.6%
     - 0.15%
     - pool residuals times 3% over the pool's 7-stage prediction with
       covariance
     - process samples

The planted values that recovery is judged against are the realised
statistics of the drawn fields as fractions of mu_i. The planted det is the
standard deviation over sites of the det map plus the mean plane over chips,
because equation (1) cannot tell the two apart. The planted sys is the root
mean square over chips of each chip's plane minus the mean plane, and the
planted random is the root mean square over chips of each chip's random term.
The det map and the planes are fixed fields, so their standard deviations over
the 140 sites take ddof=0. The random term is a sample of its distribution, so
its variance over sites takes ddof=1, which is what the corrected estimator
recovers.

The decomposer (opvar/decompose.py) follows Section III-B of the paper. Chip
means mu_i are the site means of each chip and mu_all is their mean.

1. The deterministic map d_det(x, y) is the mean over chips of
   d_i(x, y) mu_all / mu_i. The paper prints a sum, which lacks the 1/N.
2. The systematic term d_sys,i is the least-squares plane a_i x + b_i y + c_i
   through d_i - d_det mu_i / mu_all.
3. The random term d_rand,i is d_i - d_det mu_i / mu_all - d_sys,i.

Each term's raw variance is taken in units of its own mean (d_det over
mu_all, each chip's plane and random term over mu_i) and averaged over chips.
The plain estimators are the square roots of the raw variances. The corrected
ones, with N chips and n sites, are as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Term
     - Corrected variance
   * - random
     - raw random variance times N / (N - 1) times n / (n - 3)
   * - systematic
     - raw systematic variance minus the corrected random variance times
       2 (N - 1) / (N n)
   * - deterministic
     - raw det variance minus the corrected random variance times
       (n - 1) / (N n)
   * - D2D
     - standard deviation (ddof=1) of the chip means over their mean (the
       process summary's D2D sigma is taken over the nominal period instead,
       and differs by the mean shift, 1.8% on IHP)

The random residual loses the share 1/N that went into the map and the three
degrees of freedom of the plane. Equation (1) has already taken the chip mean
of the noise out of every site, so the noise that reaches the plane has the
random variance times (N - 1) / N, and the plane's two slopes hold
2 (N - 1) / (N n) of the random variance. The map holds the chip mean of the
noise less its own mean over sites, which is (n - 1) / (N n) of the random
variance. The mean plane over chips is counted in the planted det, so the chip
average of what is left of each plane is zero and the det correction subtracts
the random term alone. These are the corrections of design review finding 41,
which replaced 2 / n for sys and 1 / N for det. A corrected variance below
zero is clipped to zero and marked ``clipped`` in the results, and a
non-finite figure fails the run.

The single-stage random sigma is fitted by least squares as sigma_rand(N) =
sigma_1 / sqrt(N) over the five lengths, and against 2N (one cell arc a stage)
beside it. The same fit on the random column of Table III gives 3.56%, 3.53%
and 3.42% for structures (a), (b) and (c) against N, and 5.03%, 4.99% and
4.84% against 2N, where the paper quotes 4%. The paper's tables and its 4% are
compared, never used as pass marks.

``make arrays`` writes results/KIT/decomposition.csv (planted, plain and
corrected sigma of every stage, case, length and term, the D2D and WID, and
the single-stage fits) and results/KIT/decomposition.md, with tables in the
style of Tables I and III of the paper beside the paper's own figures.
``make arrays-check``, part of ``make check``, decomposes the arrays again,
compares the files with the committed ones and runs the three checks below
for every stage, case and length.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Check
     - What it compares
     - Limit
   * - Array recovery
     - corrected det, sys and random sigma against the planted ones, every
       stage, case and length, on the first lot of each case
     - 0.1 pp
   * - Stage scaling
     - least-squares slope of log corrected random sigma against log N over
       the five lengths, against the same slope of the planted random sigma,
       which includes the enable block, on the first lot of each case; and the
       planted slope against the slope of the ring prediction with covariance,
       so that a fault in the composed rings is seen, printed with the
       standard error of that difference
     - 0.05 on each
   * - Det flatness
     - spread (largest minus smallest) over the five lengths of the det
       sigma averaged over the 32 lots of the flatness case; the corrected
       estimators must stay within the limit and the plain ones must exceed
       it, or the case cannot tell them apart
     - 0.1 pp

Noise alone scatters one lot's corrected det at N = 7 by 0.065 to 0.075 pp and
its sys by 0.085 to 0.102 pp (standard deviation over the 32 lots that
``make arrays`` draws for each kit and stage with config/array.toml), so the flatness check averages 32 lots, and the recovery of the
first flatness lot misses 0.1 pp at a few lengths (design review finding 27).
In the committed run (``make arrays`` with config/array.toml as committed) the
32-lot det spread is
0.008 to 0.023 pp corrected and 0.215 to 0.298 pp plain. A 2% random term at
N = 7 gives a plain spread of only 0.103 to 0.131 pp, so on IHP nand the plain
estimators would clear the limit by just 0.003 pp, and 3% is used. Those 2%
figures come from ``make arrays`` with ``random_at_7_pct = 2.0`` in the
flatness case of config/array.toml and the corrections above.

The cases are self-made, so a miss does not fail CI. It must stand on the
unmet list under opvar:recovery:KIT/STAGE/CASE, opvar:scaling:KIT/STAGE/CASE
or opvar:flatness:KIT/STAGE, quoting the figure in the form that the check
gives it (for example ``N=7 det -0.101 pp``). The check fails on a miss
without its row, on a row that lacks a printed figure or quotes one that the
check no longer prints, and on a row under which nothing misses. ``make arrays-check`` on the committed files of ``make arrays`` (with
config/array.toml as committed) gives the misses below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Unmet row
     - Figure
   * - opvar:recovery:sky130/inv/flatness
     - N=7 det -0.101 pp
   * - opvar:recovery:sky130/nand/flatness
     - N=7 sys +0.102 pp, N=13 sys -0.150 pp (corrected variance clipped at zero)
   * - opvar:recovery:sky130/nor/flatness
     - N=7 det -0.114 pp, N=7 sys -0.150 pp, N=13 sys +0.133 pp
   * - opvar:recovery:sky130/xor/flatness
     - N=7 sys +0.147 pp
   * - opvar:recovery:sky130/mux/flatness
     - N=7 sys +0.120 pp
   * - opvar:recovery:ihp/nand/flatness
     - N=7 det -0.114 pp
   * - opvar:recovery:ihp/mux/flatness
     - N=13 sys -0.150 pp
   * - opvar:scaling:ihp/inv/paper
     - planted slope -0.558 against predicted -0.506 (-0.052), standard error 0.024
   * - opvar:scaling:ihp/inv/stress
     - planted slope -0.558 against predicted -0.506 (-0.051), standard error 0.024
   * - opvar:scaling:ihp/buf/flatness
     - planted slope -0.594 against predicted -0.536 (-0.058), standard error 0.025

The IHP inv misses are between the planted slope and the ring prediction,
and the recovered slope follows the planted one within 0.002. The gap comes
from the composed rings, which resample the 100 pool samples, whose covariance
beyond lag 2 sums to -1.6 ps\ :sup:`2` over the interior window, while the
prediction stops at lag 2 (design review finding 35).

The check prints the difference of the planted and predicted slopes with the
standard error of the predicted slope, found by the bootstrap of the ring
prediction (see Monte Carlo). Each of the 2000 resamples of the 100 pool
samples gives a prediction at each of the five lengths with the nominal
period of that length, and a least-squares slope of their logarithms. The
planted slope is held fixed, so this is also the standard error of the
difference. The same figure follows the predicted slope in
results/KIT/decomposition.md. ``make arrays`` on the committed results of
``make mc`` gives 0.025 on sky130 inv, 0.027 on sky130 nand, 0.024 on IHP inv
and 0.020 on IHP nand, so the IHP inv misses are about two standard errors.
The standard error is reported, not gated, and a miss stays listed whatever
its size.

A run of fewer lengths than the five, as in the fault commands below, judges
recovery alone and prints that stage scaling and det flatness were not
selected. It never counts them as passed. The corrections themselves are held
by unit tests on Gaussian arrays (tests/test_decompose.py), which fail CI on a
missing or wrong correction whatever the self-made cases show.

The two planted faults of the decomposer, equation (3) by plain subtraction
and equation (1) as a bare sum, are checked on the stress case of sky130 inv_2
at N = 7 (``python -m opvar.checks.arrays --kit sky130 --stages inv --cases
stress --lengths 7``). With the committed results/sky130 files and
config/array.toml, that command recovers the clean random sigma within
0.001 pp, and with each patch of tests/faults applied in turn it finds plain
subtraction off by +0.386 pp and the bare sum by +97.7 pp. The stress shifts
and det map are scaled to exactly their planted magnitudes, so the
plain-subtraction error does not depend on a lucky seed.

Steps
-----

Every deck runs its transient with one step as both the print step and the
maximum step (``tran STEP TSTOP 0 STEP``). Each kit sets three values in the
``[steps]`` table of its configuration: ``method`` (``gear`` or ``trap``, the
integration method of every deck), ``mc_ps`` for ring decks and ``nldm_ps`` for
arc decks, both in ps. For each method, a step is the coarsest candidate for
which halving it moves the results by less than the rule below. When no
candidate passes, the finest is kept and results/KIT/steps.csv says so, and the
rule is never loosened. Of the methods that pass both rules, the one with the
fewest time points at its chosen steps (the 100 ring decks plus the arc decks)
is chosen. ``abstol`` is left at the ngspice default of 1 pA. The 1.8 nA and
1.2 nA of the first landing changed the time points of a 13-stage inv ring by
at most 1.2% and its periods by at most 0.008 ps, and left the arc decks
unchanged.

.. list-table::
   :header-rows: 1
   :widths: 14 36 14 36

   * - Decks
     - Testbench
     - Candidates (ps)
     - Rule when the step is halved
   * - Ring (Monte Carlo)
     - 7-stage inv ring with the mismatch section, 100 samples, seeds 2001 to
       2100 (the direct-MC seeds)
     - 5, 2, 1, 0.5
     - The period sigma over mean moves by less than 1 % of its value, and the
       mean period by less than 0.3 %.
   * - Arc (NLDM)
     - inv_2 arc decks at every slew of the kit grid, with every load, both
       output edges, in the production window
     - 2, 1, 0.5, 0.25
     - Every delay and slew moves by less than 0.1 % or 0.1 ps, whichever is
       larger.

You measure the rules with ``make steps``, which runs
``python -m opvar.steps --kit KIT`` for each kit and both methods, prints every
comparison and writes results/KIT/steps.csv. Its runs go through the cache like
any other deck. You then enter the chosen method and steps in the kit
configuration, so a change is always an edit of that file. The figures below
come from ``make steps`` with config/sky130.toml and config/ihp.toml. Every
candidate passed at the coarsest step, so each row compares that step with half
of it.

.. list-table::
   :header-rows: 1
   :widths: 8 8 30 30 24

   * - Kit
     - Method
     - Ring at 5 ps: sigma over mean change, mean change
     - Arc at 2 ps: worst change of 196 points
     - Time points (ring, arc)
   * - sky130
     - gear
     - 0.020 %, 0.0003 %
     - 0.064 ps
     - 194190, 23464
   * - sky130
     - trap
     - 0.019 %, 0.0011 %
     - 0.063 ps
     - 137330, 23275
   * - ihp
     - gear
     - 0.031 %, 0.0001 %
     - 0.081 ps
     - 150237, 21607
   * - ihp
     - trap
     - 0.010 %, 0.0010 %
     - 0.052 ps
     - 107320, 21561

The arc figures come from the one-edge decks with windows by load group, which
need about a third of the time points of the first decks. Trapezoidal
integration needs 0.71 times the ring time points of gear on both kits and the
same arc time points, so both kits use ``method = "trap"``,
``mc_ps = 5`` and ``nldm_ps = 2``. The worst difference between the two laps
of any arc in the 100 rings at 5 ps was 0.036 ps on sky130 and 0.017 ps on IHP
with trapezoidal integration, and 0.017 and 0.008 ps with gear.

Error control of the ring kinds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lap spread of a ring run is integration noise that depends on the cell: at
reltol 1e-3, nor3_1 rings gave samples whose two laps differ by more than
0.05 ps, while the other kinds stay inside it. Each ring kind therefore gets
its own reltol, recorded in ``[steps] ring_reltol`` of the kit configuration.
Every ring of a kind runs with it (pool, direct, process and nominal rings, and
the rings of the stage-consistency check), so the samples of one kind stay
comparable. The arc decks, the timed-path chains and every other deck keep the
reltol of the kit's options line.

``make steps`` tries reltol 1e-3, 3e-4 and 1e-4 in that order and takes the
first that passes. A candidate passes when every run of the kind at that
setting keeps each arc's laps within 0.05 ps, judged group by group in this
order: the five nominal rings, the 7-stage direct set at the step and at half
the step, the pool, the process samples and the 19-stage direct set. The
nominal rings come first because the widest spread of a run grows with its arc
count. A candidate is given up at its first group with a run over the limit,
and its later groups are not run. The step rule of the table above is checked
on the 7-stage set too, but every candidate passes it by a wide margin, so the
lap rule makes the choice. The runs of the chosen candidate are the Monte Carlo
runs themselves, so ``make mc`` finds them in the cache. When no candidate
passes, steps.csv says so, ``make steps`` fails after trying every kind, and
the kind's rings cannot be rendered until a setting is recorded.
``make mc-check`` compares ring_reltol with the choices that steps.csv records
and fails on any difference.

To choose again for some kinds only, run
``python -m opvar.steps --kit KIT --rings-only --stages nor xor``, which keeps
the other rows of steps.csv.

The table below comes from ``make steps`` (``python -m opvar.steps --kit KIT
--rings-only`` for every ring kind) with config/sky130.toml and
config/ihp.toml. A candidate that was given up shows the widest spread of the
group where it stopped. The CPU hours were recorded while 8 to 16 runs shared
the machine's 8 cores (see Run budget).

.. list-table::
   :header-rows: 1
   :widths: 8 8 10 26 22 14 12

   * - Kit
     - Kind
     - Chosen reltol
     - Given up (widest spread, group)
     - Widest spread at the choice
     - Step rule (sigma over mean, mean)
     - CPU hours of every run tried, the Monte Carlo runs included
   * - sky130
     - inv
     - 0.001
     - none
     - 0.0361 ps (direct 7)
     - 0.019 %, 0.0011 %
     - 0.33
   * - sky130
     - nand
     - 0.001
     - none
     - 0.0230 ps (direct 19)
     - 0.052 %, 0.0038 %
     - 0.25
   * - sky130
     - nor
     - 0.0003
     - 0.001: 0.0582 ps in nominal
     - 0.0350 ps (direct 19)
     - 0.004 %, 0.0035 %
     - 0.76
   * - sky130
     - xor
     - 0.001
     - none
     - 0.0338 ps (direct 19)
     - 0.002 %, 0.0054 %
     - 0.93
   * - sky130
     - mux
     - 0.001
     - none
     - 0.0315 ps (nominal)
     - 0.039 %, 0.0016 %
     - 0.65
   * - sky130
     - buf
     - 0.001
     - none
     - 0.0418 ps (direct 19)
     - 0.007 %, 0.0001 %
     - 6.36
   * - ihp
     - inv
     - 0.001
     - none
     - 0.0167 ps (direct 7 half step)
     - 0.010 %, 0.0010 %
     - 0.30
   * - ihp
     - nand
     - 0.001
     - none
     - 0.0211 ps (process)
     - 0.027 %, 0.0035 %
     - 0.47
   * - ihp
     - nor
     - 0.0003
     - 0.001: 0.0559 ps in pool
     - 0.0292 ps (direct 19)
     - 0.002 %, 0.0012 %
     - 1.64
   * - ihp
     - xor
     - 0.001
     - none
     - 0.0223 ps (process)
     - 0.014 %, 0.0115 %
     - 1.64
   * - ihp
     - mux
     - 0.001
     - none
     - 0.0216 ps (direct 19)
     - 0.003 %, 0.0032 %
     - 4.80
   * - ihp
     - buf
     - 0.001
     - none
     - 0.0205 ps (direct 7)
     - 0.021 %, 0.0016 %
     - 2.02

The ring decks pass the step rule at the coarsest candidate by a wide margin
because ngspice's truncation-error control, not the maximum step, sets their
time step.
An arc deck spends most of its window waiting for the outputs to settle, where
the maximum step does bind, so its cost is in proportion to 1/step and hardly
depends on the method.

Run budget
----------

The budget was measured with ``make bench`` (``python -m opvar.bench --kits
sky130 ihp``) with config/sky130.toml and config/ihp.toml at the method and
steps above. The bench renders the product's own decks, runs each one alone
with ``rusage all`` added, never from the cache, and writes results/bench.csv
and results/bench_nldm.csv. CPU time is that of the ngspice process. Other jobs
shared the machine while it ran, so a single sample can be somewhat slow.

Each ring sample is one mismatch run at seed 1001, and the global column is
one 13-stage run of the global section at seed 5001. The share outside the
transient (parsing and model loading) is given for the 13-stage sample. A full
run of a stage is 100 pool samples, 100 samples each of the 7- and 19-stage
direct rings and 20 process samples.

.. list-table::
   :header-rows: 1
   :widths: 9 8 10 10 10 11 11 14

   * - Kit
     - Stage
     - CPU s, N = 7
     - CPU s, N = 13
     - CPU s, N = 19
     - CPU s, N = 13, global
     - Outside the transient
     - Full run, CPU h
   * - sky130
     - inv
     - 0.4
     - 1.2
     - 2.3
     - 1.2
     - 19.1%
     - 0.11
   * - sky130
     - nand
     - 0.4
     - 1.1
     - 2.0
     - 1.1
     - 19.2%
     - 0.10
   * - sky130
     - nor
     - 0.6
     - 1.8
     - 3.9
     - 1.9
     - 14.0%
     - 0.19
   * - sky130
     - xor
     - 1.1
     - 3.5
     - 7.2
     - 3.4
     - 11.0%
     - 0.35
   * - sky130
     - mux
     - 0.9
     - 2.5
     - 5.5
     - 2.6
     - 13.4%
     - 0.26
   * - sky130
     - buf
     - 4.6
     - 17.5
     - 42.7
     - 17.8
     - 2.6%
     - 1.90
   * - ihp
     - inv
     - 0.5
     - 1.1
     - 2.1
     - 1.1
     - 16.2%
     - 0.11
   * - ihp
     - nand
     - 0.6
     - 1.8
     - 3.5
     - 1.8
     - 13.7%
     - 0.18
   * - ihp
     - nor
     - 1.1
     - 3.5
     - 6.9
     - 3.4
     - 8.5%
     - 0.34
   * - ihp
     - xor
     - 1.9
     - 6.3
     - 13.0
     - 6.2
     - 7.3%
     - 0.62
   * - ihp
     - mux
     - 5.3
     - 16.7
     - 39.2
     - 17.3
     - 3.9%
     - 1.80
   * - ihp
     - buf
     - 2.4
     - 8.8
     - 17.6
     - 9.3
     - 3.8%
     - 0.85

Monte Carlo of every stage on both kits comes to 6.80 CPU hours (2.91 on
sky130 and 3.89 on IHP), against 33.0 hours with the nine-period gear runs of
the first landing and a budget of 13. The sky130 buf stage (1.90 hours) and the
IHP mux stage (1.80 hours) are the largest parts.

For NLDM the figure comes from the cell records. Every deck of a record keeps
the CPU seconds of its ngspice process, taken when the deck was run, and
``make bench`` (``python -m opvar.bench --split --kits sky130 ihp``) sums them
by share for the cells of the last ``make lib`` and the committed cells, into
results/bench_nldm_split.csv. The table below gives CPU seconds from the
records of ``make cells`` and ``make lib`` with config/sky130.toml and
config/ihp.toml, run on 8 cores with other jobs. The NLDM of every cell comes
to 1.56 CPU hours (0.66 on sky130 and 0.90 on IHP), inside the budget of 1.6.
The refinement passes are the largest share (0.78 hours, 50%).

.. list-table::
   :header-rows: 1

   * - Kit
     - Cell
     - Edge probe
     - Grid
     - Midpoints
     - Refinement
     - Slowest state
     - Reruns and pin capacitance
     - Total
   * - sky130
     - inv_2
     - 3
     - 10
     - 8
     - 80
     - 0
     - 0
     - 102
   * - sky130
     - nand2_1
     - 8
     - 21
     - 19
     - 149
     - 0
     - 0
     - 198
   * - sky130
     - buf_8
     - 63
     - 45
     - 34
     - 484
     - 0
     - 1
     - 627
   * - sky130
     - mux2i_1
     - 66
     - 86
     - 76
     - 369
     - 27
     - 1
     - 625
   * - sky130
     - nor3_1
     - 18
     - 34
     - 34
     - 193
     - 0
     - 1
     - 280
   * - sky130
     - xor2_1
     - 48
     - 63
     - 64
     - 156
     - 218
     - 2
     - 549
   * - ihp
     - inv_2
     - 7
     - 11
     - 10
     - 62
     - 0
     - 0
     - 90
   * - ihp
     - nand2_1
     - 27
     - 43
     - 36
     - 169
     - 0
     - 1
     - 276
   * - ihp
     - buf_8
     - 12
     - 18
     - 15
     - 31
     - 0
     - 0
     - 76
   * - ihp
     - mux2_1
     - 236
     - 212
     - 187
     - 400
     - 82
     - 6
     - 1124
   * - ihp
     - nor3_1
     - 65
     - 128
     - 108
     - 431
     - 0
     - 2
     - 734
   * - ihp
     - xor2_1
     - 141
     - 165
     - 144
     - 283
     - 209
     - 1
     - 943
   * - both
     - all
     - 694
     - 837
     - 736
     - 2808
     - 536
     - 16
     - 5626

The first full run, with two input edges in every deck and every deck held for
three edges of the arc's heaviest load, took 2.45 CPU hours by ``time -v``
(1.18 on sky130 and 1.27 on IHP). The cut came from three changes. Every copy
now sees one edge from the operating point, so a deck is held for one output
edge instead of two. The loads of a slew are split into decks by their own
output edge, so light copies no longer run over the window of the heaviest
one. The probe gives the grid row at the largest slew. On IHP nor3_1 the
record went from about 2400 s to 734 s, and on sky130 nor3_1 from about 430 s
to 281 s (the first figures are wall seconds of the pool's lines at four
workers, so they are rough). With the Monte Carlo of every stage (6.80 CPU
hours), a full run of both kits comes to 8.36 CPU hours.

results/bench_nldm.csv keeps the bench's own count of one sweep of every cell:
a one-load probe and one deck per grid slew holding every load, each run alone
(``python -m opvar.bench --nldm-only --kits sky130 ihp``). Scaled by 13/7 for
the centres and by the sweeps of each cell, it gives 0.27 CPU hours on sky130
and 0.52 on IHP without refinement, as a cost per deck and no budget figure.

CI runs the inv Monte Carlo on both kits (pool, direct 7 and 19, nominal
lengths and process samples), checks the nand Monte Carlo from its committed
files and deck keys, runs the NLDM tables of inv_2 and nand2_1, and replays the
four committed cells of each kit from their records.
