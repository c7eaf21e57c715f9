Design review
=============

The plan was reviewed before any design work, with each case worked in ngspice on
the kit's models, and changed to fix what was found. Findings 1 to 9 come from that
review. Findings 10 to 18 came later, from a second review of the plan, from
measuring the first drawn gates, and from a review of the changed plan. Findings 19
to 21 came from reading the landed completion and chain checks against the plan and
from a run of 40 new mismatch seeds at 1.0 and 1.2 V, in which every cell completed
every change. The table
gives each failing case, its severity, the fix and the test or run that covers it.
Where that test comes with a part that is not built yet, the row says so, and the
part is open in ``signoff/pending`` until it lands.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 3 34 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pfet_01v8 input pair in the sense amplifier sits below threshold at the
       networks' common mode of (VDD + 0.25 V)/2, about 1.0 V at tt and 0.93 V at ss.
       A 4 um by 1 um device carries 8 nA at tt and 17 nA at ss, and a StrongARM
       built that way made no decision in 20 ns even with 300 mV at its input. The
       offset runs, resolving rows and error study would measure an amplifier that
       is switched off.
     - blocker
     - The first fix, an nfet_01v8 input pair, was reversed by finding 11. The
       pair is a pfet_01v8 pair again, short enough to conduct at VDD/2 and at the
       rails' crossing, and the datasheet gives its current at both common modes
       at ss and at the study supply.
     - The locked rows ``sa_resolve`` and ``sadfe_resolve`` (stated input, wrong
       decisions over 30 mismatch samples, decision time), the Register sizing
       study (``make register``, the pair's current at both common modes) and
       ``make mc``, which is not written yet.
   * - 2
     - Setup and hold taken as the worst over the stored decision fail signoff's
       arcs check, which needs the cell to be disturbed 30 % short of the stated
       value. The captures that signoff simulates change Q, which is the state the
       tap helps, so the worst-case setup is too long for them. Clock to Q does not
       depend on the stored decision at all.
     - blocker
     - Setup and hold per stored state, with ``when`` on the stored value.
       ``[models] differs`` is used only with evidence and a project bench for both
       states. Clock to Q gets no worst-of step.
     - signoff's arcs check on prism_sadfe_1, and a characteriser unit test with
       unequal per-state values in both orders. Comes with prism_sadfe_1's
       sequential arcs. The gates' worst-of step over side states is tested so in
       ``tests/test_char.py`` already.
   * - 3
     - prism_s2d_2 built from inverters puts both rails above VDD/2 for 21 to 51 ps
       on every falling input (tt and ss, 10 to 15 fF per rail). The completion
       check then fails on the cell that makes every pair in the block.
     - major
     - A cross-coupled NOR output stage, so a rail rises only after the other has
       fallen. Both rails low for a moment is the allowed spacer.
     - ``make completion`` on the extracted prism_s2d_2 at tt, ss and the skewed
       corner, whose figures are in the prism_s2d_2 datasheet (Completion).
       ``tests/test_completion.py`` also runs the whole check on a schematic of the
       NOR output stage.
   * - 4
     - If the error study runs at the highest supply where prism_sa_1 makes errors,
       it counts only a handful (a Poisson sigma of about 1.4 for 2 errors). That is
       too few to tell the two slices apart or to test the ISI bound, and a re-size
       can turn it into 0 against 0.
     - major
     - The supply is chosen on each run inside a word error band of 2 to 10 %, with
       one step above and one below also reported. The study fails when prism_sa_1
       makes fewer than 20 errors.
     - The ``make study`` report, and a unit test of the supply choice with counts
       just below and just above the floor. Comes with the error study.
   * - 5
     - A CI that fails only on SIGNOFF FAIL passes a SIGNOFF ERROR (exit 2), a crash,
       or a time-out that leaves no verdict line.
     - major
     - CI passes only when signoff exits 0 and its last line is SIGNOFF PASS or
       SIGNOFF OPEN. ``make signoff`` hands the output and exit code to
       ``prism/verdict.py``, which decides.
     - ``tests/test_verdict.py``: missing, empty and garbled output, ERROR, FAIL,
       PARTIAL, an accepted line with a non-zero exit, and a missing or garbled
       exit code.
   * - 6
     - The error study does not fit CI. A stand-in of 780 transistors took 38 s for
       30 cycles, so 2000 cycles take 42 to 49 minutes on one core and CI grows to
       82 minutes on 8 cores.
     - blocker
     - The study runs in chunks of 100 vectors in the pool, each starting two
       vectors early. ``make study`` runs it whole and its report is committed. CI
       runs a fixed slice of 40 vectors, which fails when the study breaks.
     - The stage times that ``.ci/run`` prints at every run. The study's stage
       comes with the error study.
   * - 7
     - Characterisation is about 20 times over budget. The combined models take
       8.7 s to load and a table point 0.1 s, so one process per point needs about
       170 minutes on 8 cores for two corners.
     - blocker
     - One ngspice process per cell and corner loads the models once and steps
       through the points with ``alter``. Constraint grids are 3 by 3.
     - The CI stage ``characterisation`` (``make char``, one process per cell and
       corner), and ``test_the_deck_loads_the_models_once_and_steps_every_point`` in
       ``tests/test_char.py``. The deck reads the model section's files as plain
       includes rather than through ``.lib``, which ngspice loads much faster.
       Two cells at two corners, 1176 points a corner, took 1 min 34 s in CI on 8
       cores and 1 min 48 s under ``taskset -c 0,1`` at commit f0374e8.
   * - 8
     - The 0.25 V low level was sized at ss, but the kit's skewed corner with slow
       nfets and fast pfets gives 0.386 V at 1.6 V and 100 C (0.316 V at 1.8 V and
       25 C) for the same sizes. That is above the 20 % slew threshold and close to
       the next gate's nfet threshold, and signoff runs only tt and ss.
     - major
     - The pull-up is sized at the skewed corner and the completion check holds the
       low level there. Since then the pull-ups are cross-coupled (finding 10),
       so a settled low rail is no longer ratioed.
     - ``benches/levels.py`` reports the contention level and the settled levels
       of every drawn gate at the skewed corner. ``make completion`` (a CI stage)
       holds every settled low rail at or below the stated 0.25 V at tt, ss and
       the skewed corner, and ``tests/test_completion.py`` plants a low rail at
       0.253 V that must fail.
   * - 9
     - Each gate draws about 35 uA at tt (63 uW) through its always-on pull-up,
       some seven orders of magnitude above the leakage of and2_1. The E-PTL
       paper's energy advantage rests on a PTL supply below the amplifier's, which
       this release does not have, so an energy claim at 1.8 V would be false.
     - major
     - Datasheets state the static current, and no energy advantage is claimed
       until the separate PTL supply exists. With the cross-coupled pull-ups no
       path conducts once a gate has settled, and the static power is taken from
       the comparison run.
     - ``make compare``, whose table gives static power beside the kit's leakage.
       Comes with the comparison with the kit.
   * - 10
     - Tied-on pull-ups lift both outputs of a gate whose input pair is low on both
       rails for a moment. A schematic xor2 with 20 fF per rail driving one with
       4 fF per rail brings both outputs of the second gate to 1.73 V at tt.
     - major
     - Each pull-up is gated by the opposite output rail (cross-coupled, as in
       DCVSL), so a gate with both inputs low keeps its output. A settled low rail
       sits at VGND and the static current is leakage.
     - The rows ``chain_overlap`` (at most 50 % of VDD) and ``chain_swing`` (the
       second gate still switches) of ``signoff/prism.toml``, on
       ``benches/chain.sp``, and the heavy-into-light case of ``make completion``
       (a driver with 20 fF per rail into 4 fF per rail, through every change of
       the driver's inputs at tt, ss and the skewed corner).
   * - 11
     - Cross-coupled pull-ups let the falling rail discharge almost fully before
       the other rises, so an extracted xor2's rails cross at 0.13 to 0.18 V at tt
       and below 0.05 V at 1.0 V. The nfet input pair of finding 1 carries
       picoamps there and is blind for 124 to 155 ps after the crossing at tt.
     - blocker
     - A pfet_01v8 input pair with a PMOS tail driven by an inverted CLK made in
       the cell, nodes reset low, a NOR SR latch. The pair's length is chosen so
       that it conducts both at the crossing and at VDD/2 at ss.
     - ``sa_resolve`` and ``sadfe_resolve`` at VDD/2 and at the networks' common
       mode, ``crossing_resolve`` (rows ``sa_crossing_*`` and
       ``sadfe_crossing_*``) at the crossing level of an xor2 measured in the same
       run, and ``dfe_reversal``. The Register sizing study gives the pfet pair's
       current against an nfet pair's at 0.05 and 0.15 V and at VDD/2.
   * - 12
     - A tap sized at omega times the settled input (155 mV) moves the threshold
       past the stated 50 mV input, so a repeated symbol after a stored 1 is
       decided wrong. A pattern tuned until one reversed symbol fails would pass
       ``dfe_reversal`` with a tap that cancels almost nothing.
     - blocker
     - The tap is at most the stated input less the worst offset (about 35 mV), the
       datasheet states the omega it cancels at the study supply, and
       ``dfe_reversal`` takes its interference from an extracted chain.
     - ``sadfe_resolve`` over 30 mismatch samples after either decision (no
       wrong decision), ``dfe_reversal`` and its M2-removed fault. The Register
       sizing study gives the worst offset plus tap over 30 samples at VDD/2.
       ``dfe_reversal_errors`` fails, so the fault cannot be caught yet; both are
       rows of ``signoff/pending``.
   * - 13
     - The pull-up kept from the ratioed design (0.42 by 0.32 um) makes every rise
       slow. At tt a fanout-of-four stage of and2 took 454/381 ps against 99/104 ps
       for and2_1, and energy per transition at 5 fF per rail was 40.5 fJ against
       14.6 fJ.
     - major
     - Pull-ups and stacks sized for delay and energy from the sizing study. The
       functional limit is that the deepest stack of the library pulls its rail
       below 0.4 VDD against a fully-on pull-up, and every transition completes at
       the skewed corner over 30 mismatch samples.
     - ``make contention``, a CI stage, and ``make compare``. The sizing study
       (``make sizing``) records the choice, which two faults found while
       building changed (below). Each gate's fanout-of-four delay and energy
       beside its kit cell are in its datasheet (Measured figures), and the unmet
       ratios are rows of ``signoff/pending``.
   * - 14
     - The tap is bounded at VDD/2 but used at the crossing. A 0.42 by 0.5 um
       feedback device shifts the threshold by -16 mV at VDD/2 but +4 mV, the wrong
       way, at the crossing at ss. Short devices that meet the bound give 2 to 5 mV
       there, which covers about 1.5 ps of arrival.
     - blocker
     - A tap that tracks the pair, simulated at both levels and at the study supply
       before sizing, with arms of equal capacitance. ``dfe_reversal`` sums its
       errors over several clock periods that span the stated omega range.
     - ``sadfe_resolve`` at VDD/2, ``sadfe_crossing_wrong_decisions`` at the
       crossing, and ``dfe_reversal`` with the M2-removed fault. The Register
       sizing study gives the tap at five input levels at tt, ss, 1.2 V and
       1.0 V: it grows toward the crossing (27.0 mV at VDD/2, 37.9 mV at 0.15 V,
       tt), but the bench's prism_sadfe_1 still errs more than prism_sa_1, which
       ``signoff/pending`` records.
   * - 15
     - With cross-coupled pull-ups Y rises only after Y_N falls, which needs A, so
       Liberty arcs into Y only from A_N and B_N let OpenSTA place an edge 456 ps
       early. The Verilog model gave both outputs high with both rails of A low.
     - major
     - Arcs from both rails of every pair with explicit sense, each measured with
       the other rail already switched. The Verilog model holds its outputs while a
       pair is low on both rails. A three-stage chain timed by OpenSTA is compared
       with its transistor simulation.
     - ``make chain`` (a CI stage): OpenSTA from the tt and the ss Liberty against
       ngspice on the extracted chain at each corner, rails together and either rail
       300 or 600 ps late. OpenSTA is at most 0.8 % late at tt and 1.1 % at ss and
       never early. At ss with a rising and a_n 300 ps late it times y and y_n from
       the early rail a, where ngspice shows that a_n 300 ps late hardly moves the
       outputs. That case stays open as ``plan:check:chain_sta:ss_100C_1v60``, and
       with a_n 600 ps late OpenSTA times it from a_n. The figures are from
       ``make chain`` at commit 7b311d3 (Chain timing against the Liberty).
       signoff's logic check passes. Its arcs check drives both
       rails of a pair together, so its delay and slew items are 'tool:' rows of
       ``signoff/pending``; the chain check and ``make conditions`` stand in. The Verilog models'
       spacer and overlap states are tested with iverilog in
       ``tests/test_char_verilog.py``.
   * - 16
     - Contention grows as the supply falls. Three 0.65 by 0.15 um nfets against a
       0.42 by 0.15 um pull-up held on give 0.495 VDD at 1.6 V but 0.858 VDD at
       1.0 V on the skewed corner.
     - major
     - The 0.4 VDD rule holds from 1.6 V down to the error study's floor at tt and
       at the skewed corner. Until the study sets the floor it is taken as 1.0 V,
       and the study's supply search is bounded by it.
     - ``make contention`` from 1.6 V down to 1.0 V, at tt and the skewed corner.
       At commit 10bb79d the worst is 0.082 VDD, a two-deep stack at 1.6 V
       on the skewed corner, with the series pull-ups. ``make completion`` reads the contention level of
       every rail of every built cell on its extracted netlist at tt, ss and the
       skewed corner, at 1.6 V and 1.0 V. The floor itself comes with the error
       study.
   * - 17
     - Two separately routed slices cannot isolate the effect of feedback, because
       2 fF of different wiring on five nets moves their crossings about 1 ns apart
       at 1.0 V while a tap acts within 150 to 260 ps of the crossing.
     - major
     - Each slice is simulated twice on the same vectors and parasitics, once with
       prism_sadfe_1 and once with prism_sa_1 in its register positions.
     - The error study's report. Comes with the error study.
   * - 18
     - The completion check's mismatch run had no line in the CI budget. Every
       transition of every cell over 30 samples takes about 26 minutes on one core.
     - major
     - CI samples mismatch only on each cell's deepest-stack transitions, and the
       full sweep runs under ``make completion-mc`` with its report committed.
     - The stage time of ``completion`` that ``.ci/run`` prints. The check
       simulates each cell alone with its typical load rather than in a chain. With
       the mismatch runs at 1.6 V and at the floor (finding 19) the whole check of
       the four cells took 130 s with 8 ngspice processes at once, and the full
       sweep of every change over 30 samples at both supplies (4920 changes) took
       385 s, from ``make completion`` and ``make completion-mc`` at commit ada57fd
       (Completion of every transition, Completion over mismatch).
   * - 19
     - The completion check read the overlap only at its saved points, with a time
       step of the hold over 120 and no maximum, so a longer hold hid part of it: maj3
       over mismatch (seed 7001, 1.0 V) read 0.102 VDD with a 500 ps step and
       0.088 VDD at 100 ps and below. The hold was 10 ns at every supply, while maj3
       000 to 011 takes 9.4 ns to reach 90 % at ss and 1.0 V. No run checked the
       changes over mismatch below 1.6 V, nor prism_s2d_2 over mismatch at 1.0 V.
     - major
     - ngspice's time step is at most 10 ps. Each vector is held 10 ns at 1.5 V and
       above and 20 ns below. The mismatch run of the deepest changes runs at 1.6 V
       and at the floor (1.0 V until the error study sets it) for every cell with an
       output pair, prism_s2d_2 included, and so does ``make completion-mc``. Off the
       Liberty corners' supplies a stated low level is the share of VDD that 0.25 V
       is of 1.8 V.
     - ``test_figures_do_not_follow_the_hold`` in ``tests/test_completion.py`` (and2
       over mismatch at 1.0 V, seed 7001, held 10 and 60 ns, within 0.005 VDD),
       ``test_hold_grows_as_the_supply_falls``, ``test_deck_bounds_the_time_step``
       and the low-level cases at 1.0 V. The CI stage ``completion`` and the reports
       Completion of every transition and Completion over mismatch, which give the
       supplies, holds, samples and seeds of their runs.
   * - 20
     - An output that flips to the wrong value and back, with its rails crossing below
       VDD/2, passed the completion check, which judged only both rails above VDD/2
       and the settled levels. The register samples whatever the rails show at its
       clock edge.
     - major
     - During a change, a rail that keeps its value may move at most 0.2 VDD toward
       the other level, and a changing rail, once it has moved 0.1 VDD toward its new
       level, may turn back at most 0.1 VDD. A kick away from the other level (below
       VGND or above VPWR) is reported and does not fail.
     - Cases just past each limit on both sides in ``tests/test_completion.py``, and
       the planted patch ``tests/faults/and2_flip_and_back.patch``, whose and2 shows
       Y above Y_N for about 600 ps with the rails crossing near 0.07 VDD, which the
       check must fail.
   * - 21
     - The 'tool:' rows of signoff's arcs check cover both Liberty corners, and 39 of
       the 79 failing items are at ss, but the chain check that stands in for them ran
       at tt only.
     - minor
     - The chain check runs at tt and at ss, each with its own Liberty, model section,
       temperature, supply and stated levels, under the same 10 % rule and pending
       row.
     - ``make chain`` (a CI stage) and its report Chain timing against the Liberty.

Several cases were worked and held: the n-well band from 1.305 to 4.135 um matches
an R0 kit row under an MX row, the rail widths and li1 tracks match the platform's,
and OpenROAD's row code starts every double row on an R0 row. The first review also
held that each output rail depends only on its own network's rails, so that arcs
taken with paired ramps stay valid with skewed rails. That held only for tied-on
pull-ups and is withdrawn (finding 15).

Found while building
--------------------

Two more faults came up when prism_dr_maj3_1 and prism_s2d_2 joined the library. Both
changed the gate sizing rule in ``prism/cells.py``. The registers brought three more, the
last two still open, a sixth was in maj3's Liberty and a seventh in the gates' Verilog.

.. list-table:: Faults found while building
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Covered by
   * - With a third cell in the library, signoff's abutment check placed two double
       cells diagonally in neighbouring row pairs, and their lvtn bands, which ran to
       the VGND edges, touched at a corner (lvtn.1a and lvtn.2). A band that meets
       the edge cannot merge with a neighbour's at every offset of 0.46 um, and one
       that reaches past it comes within 0.18 um of a kit neighbour's nfet gates.
     - The lvtn band stays 0.19 um inside each VGND edge (half of lvtn.2), and the
       network strips start their gate enclosure above it. Under the kit's n implant
       (top at 1.015 um, 0.38 um from a tap's) that leaves 0.52 um for the network
       devices, against 0.65 um before, and a three-deep stack takes two fingers.
     - signoff's abutment check, which passes with all four cells.
   * - The narrower lvt devices vary far more: a two-deep stack of 0.52 um devices
       against a 0.42 um pull-up at fs, 1.0 V sits at 0.21 VDD with a sigma of
       0.03 VDD over mismatch, against 0.135 and 0.014 VDD at 0.65 um. In the
       fanout-of-four chain of maj3 at fs, 1.0 V, a rail kicked below ground by its
       falling inputs overdrove the other rail's pull-up, and 6 of 1680 changes
       over 30 samples stalled on the extracted cell (20 on the schematic).
     - Each pull-up is two 0.42 by 0.15 um devices in series with their gates joined
       (``PULLUP_SERIES``). The schematic chain then completes every change over
       the 30 samples. and2 grew from 4 to 5 sites for the longer pull-up strips.
     - ``make contention`` (a CI stage) with its 1.0 V chains over 30 samples, and
       ``make completion``.
   * - A schematic device of several fingers written with ``m=`` alone draws one
       mismatch sample for all its fingers, because the kit's models scale the
       mismatch by ``mult``. The first offset runs of the register's schematic read
       a sigma of 20 to 22 mV whatever the pair's size, against 6.4 to 9.0 mV with
       ``mult`` given too.
     - The Register sizing study passes ``mult`` with ``m`` wherever it builds a
       device, and runs its offset on the extracted cells, where each finger is a
       device of its own. signoff's mismatch rows run on extracted netlists.
     - The offset table of the Register sizing study (``make register``).
   * - The registers decide far more slowly once extracted. At ss, 1.6 V and the
       networks' common mode, prism_sadfe_1 took 697 ps from CLK to its later
       output on the schematic and 1365 ps on the extracted cell, against the
       1000 ps of the locked decision-time rows. Most of it is the NOR SR latch,
       whose second output rises through two series pfets after the first has
       fallen, and the single-finger clock inverter that drives the tail.
     - Not fixed yet. The rows stand in ``signoff/pending`` with their measured
       values.
     - ``sa_resolve`` and ``sadfe_resolve`` at ss.
   * - On the reversal bench both registers err only where the chain leaves
       omega at 0.6 or more at the capture edge, because the amplifier integrates
       its input for some hundreds of picoseconds after the edge. There the clock's
       high phase is shorter than a decision, and prism_sadfe_1, the slower of the
       two, errs more than prism_sa_1. A tap of 27 to 38 mV moves a reversal's
       decision only from omega = 0.5 to about 0.51.
     - Not fixed yet. A faster latch and a tap that can follow omega need the
       error study's supply; the rows stand in ``signoff/pending``.
     - ``dfe_reversal`` and its M2-removed fault.
   * - Each timing group of prism_dr_maj3_1 joined two side states and held the
       slower, up to 66 % over the faster (make conditions at 54b765a).
     - Each side state has a timing group of its own.
     - ``make conditions`` (a CI stage).
   * - With two pairs changing in one time step no specify condition held, and
       iverilog -gspecify moved and2's and maj3's outputs with no delay.
     - An ``ifnone`` path with each edge's slowest delay follows conditioned paths.
     - The two-pair model test.
