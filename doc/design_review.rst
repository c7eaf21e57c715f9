Design review
=============

The design review of the plan worked each case with the kit's models in ngspice
and found nine faults, and the plan was changed to fix them. The first table
gives each failing case with its severity, the fix, and the test or run that
covers it. Where that test comes with a part that is not built yet, the table
names the part, and the part is open in ``signoff/pending`` until it lands.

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
     - An nfet_01v8 input pair with a clocked NMOS tail, internal nodes reset high
       while CLK is low, evaluation and sampling on the rising edge. The feedback
       devices are narrow and long and are sized as a tap. The datasheet gives the
       pair's current at the common mode at ss and at the study supply.
     - The locked rows ``sa_resolve`` and ``sadfe_resolve`` (stated input, wrong
       decisions over 30 mismatch samples, decision time) and ``make mc``. Comes
       with prism_sa_1 and prism_sadfe_1.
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
       unequal per-state values in both orders. Comes with prism_sadfe_1 and the
       characteriser.
   * - 3
     - prism_s2d_2 built from inverters puts both rails above VDD/2 for 21 to 51 ps
       on every falling input (tt and ss, 10 to 15 fF per rail). The completion
       check then fails on the cell that makes every pair in the block.
     - major
     - A cross-coupled NOR output stage, so a rail rises only after the other has
       fallen. Both rails low for a moment is the allowed spacer.
     - The completion check on prism_s2d_2 at tt, ss and the skewed corner. Comes
       with prism_s2d_2 and the completion check.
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
     - CI stage times, and a unit test that a generated deck loads the models once.
       Comes with the characteriser.
   * - 8
     - The 0.25 V low level was sized at ss, but the kit's skewed corner with slow
       nfets and fast pfets gives 0.386 V at 1.6 V and 100 C (0.316 V at 1.8 V and
       25 C) for the same sizes. That is above the 20 % slew threshold and close to
       the next gate's nfet threshold, and signoff runs only tt and ss.
     - major
     - The pull-up is sized at the skewed corner and the completion check holds the
       low level there. Since then the pull-ups are cross-coupled (case 3 of the
       second table), so a settled low rail is no longer ratioed.
     - ``benches/levels.py`` reports the contention level and the settled levels
       of every drawn gate at the skewed corner. The low-level case of the
       completion check, which gates them, comes with the completion check.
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

Four further cases were worked and showed no fault: the n-well band from 1.305 to
4.135 um matches an R0 kit row under an MX row, the rail widths and li1 tracks
match the platform's, OpenROAD's row code starts every double row on an R0 row,
and each output rail depends only on its own network's rails, so arcs taken with
paired ramps stay valid when the rails arrive skewed.

Cases from a second review of the plan
--------------------------------------

Project issue 6 adds three cases. The first two are rules for parts that are not
built yet, and the third has been fixed.

.. list-table:: Cases from a second review of the plan
   :header-rows: 1
   :widths: 3 30 12 33 22

   * - No.
     - Failing case
     - State
     - Rule or fix
     - Covered by
   * - 1
     - The tap is sized from omega alone, while the resolving rows state an input
       of 50 mV. A tap that moves the threshold further than the stated input
       leaves after the mismatch offset makes the register misjudge a stated input
       that repeats its stored decision.
     - not built yet, open in ``signoff/pending``
     - The register's datasheet sizes the tap as the stated input less the worst
       mismatch offset, and states the largest omega that tap corrects. The
       interference of ``dfe_reversal`` comes from an extracted network at that
       omega, never from tuning the pattern.
     - ``sadfe_resolve``, ``dfe_reversal`` and ``make mc``. Comes with
       prism_sadfe_1.
   * - 2
     - Rails that have not settled cross below the assumed common mode, where an
       nfet input pair is nearly off, so benches driven with ideal ramps at that
       common mode miss the slow decisions.
     - not built yet, open in ``signoff/pending``
     - The register benches and the tap and offset runs are driven with rail
       waveforms taken from an extracted gate, including late repeats, at the
       corners and at the study supply. Note that the gates now have cross-coupled
       pull-ups, so their outputs swing from rail to rail.
     - The register benches, ``make mc`` and the error study. Comes with prism_sa_1
       and prism_sadfe_1.
   * - 3
     - Chained gates drive both rails high. A schematic simulation with the kit's
       models at tt of a ratioed xor2 (pull-ups gated from VGND) driving 20 fF into
       a second xor2 loaded with 4 fF brings both outputs of the second gate to
       1.73 V.
     - fixed
     - Each pull-up is gated from the opposite output rail (cross-coupled, as in
       DCVSL). The same schematic bench then leaves at most 0.15 V on the lower of
       the two rails. On the extracted netlists signoff measures 11.5 % of VDD at
       tt and 12.6 % at ss.
     - The project bench ``benches/chain.sp`` and the rows ``chain_overlap`` (at
       most 50 % of VDD) and ``chain_swing`` (the second gate still switches) of
       ``signoff/prism.toml``.
