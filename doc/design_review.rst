Design review of the summer plan
================================

The plan of the summer was read against the locked limits in two reviews.
The first gave findings R1 to R7, and the second gave cases S1 to S3. The
table gives each failing case, its severity, the fix or the reason for none,
and the test or run that covers it. A figure names the run that made it, and
"sizing run" means ``tclsh sizing/sizing.tcl`` on the committed inputs and
device table, whose table ends in the same figures.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Switch junctions and channels on the ph1 island (67 fF to 84 fF a
       half) are missing from Magic's extraction, so Cp drawn as u minus the
       wiring puts a_in at 0.970 to 0.974 and a_l2 below 0.2425 at ff with
       low capacitors. Ct1 and Ct2 add Ct/(2 Cf) to a_in and a_l1.
     - high
     - Equation 5 carries Ct1 and Ct2, Cpar is all non-MiM capacitance of
       the island, Cf2 and Cf3 summing switches are scaled with their
       capacitor, and the sizing prints the spread against the 3 % window.
       The sizing run gives Cpar 66.5 fF, Ct1 19.9 fF and Ct2 8.0 fF a half
       at tt, and a worst spread of 1.95 % (a_l1) over device and MiM
       corners.
     - tests/sizing.test (equation 5 cases, a spread just past the window
       fails). ``make cpar`` on commit d93868a measured Cpar 212.8 fF
       against the 66.5 fF of ``tclsh sizing/sizing.tcl`` on the same
       commit, and Cp was trimmed once from it to 37.2 fF. ``make
       first-look-extracted`` on d93868a then read a_in 1.0562, a_l1 0.2654
       and a_l2 0.2538 at tt, with the ratios off by 4 %. Since commit
       ee23830 the array is split into halves and the sizing trims Cf2, Cf3
       and Cp from ``make cap-table`` (C1 to C7 below), and ``make -j6
       first-look-corners`` on ee23830 reads every coefficient within
       0.11 % of its ideal value at tt and within 1.04 % at eight corners.
       ``make cpar`` on ee23830 measures 256 fF a half, which stays a listed
       miss (cpar-6.4) against the hand figure. The coef bench of the
       sign-off holds all three rows at the 20 points (page Summer,
       Sign-off benches).
   * - R2
     - The ph1d gates open after ph1 has floated the bottom plates and move
       the held value by +5 % to +9 %, past the 1.03 maximum when read
       after the edge. The ph2d injection also enters the island.
     - high
     - Every figure is read 10 ns after ph1 falls at the gates. The sizing
       budgets the signal-dependent injection of the ph2 and ph2d gates
       together at 0.5 % of the gain. With the hand Cp of 183.5 fF the sizing
       gave the ph1d edge as +4.7 % of the held value on the input and first
       loop paths and +12.3 % on the second loop path, and with the trimmed
       Cp the sizing run gives +11.2 % and +29.1 %, after the read point. The first
       look at the schematic (``tclsh benches/first_look.tcl``) read
       +3.4 %, +4.1 % and +14.8 % with the hand Cp and reads +7.44 %,
       +7.37 % and +36.09 % with the trimmed one, and at the extracted
       summer +3.10 %, +0.72 % and +13.35 %, where the hand hold capacitance of sump, which
       leaves out the island's wiring, puts the hand figure too high (a
       listed miss, first_look-8.2).
     - tests/sizing.test (injection judged, a case past the budget fails)
       and benches/first_look.tcl, which reads both points on the
       schematic and holds their difference to the hand figure within a
       factor of 2. The budget is unmet: the sizing run gives 0.974 % (see
       below). Not built yet: the coefficient bench with the defined read
       point.
   * - R3
     - A d delay that reaches the other pair makes ph2d, ph1 and ph1d high
       together, and a_in falls to about 0.72. Driver skew at ss, -40 C and
       3.0 V widens the overlap at the gates.
     - medium
     - Neither ph1 nor ph1d may overlap ph2 or ph2d at the switch gates. The
       generator rejects a d delay that reaches the other pair.
     - benches/first_look.tcl fails on any overlap of the gate phases
       inside the block (none at tt on the schematic, and none at eight
       corners on the extracted summer). models/phasegen.tcl refuses a
       setting whose delayed phase reaches the other pair, and
       tests/phasegen.test holds both sides of each boundary (ph2d delay
       24 ns passes and 25 ns is refused at the defaults). ``make
       phasegen-icarus`` runs the same boundaries in the Verilog model.
       The plan's table puts ph2d 15 ns after ph2, not 25 ns, and the
       generator keeps the two delays apart (page Phase generator). Not
       coef bench fails on any gate overlap on a 0.1 ns grid, and
       tests/coef.test holds a case summer whose gates overlap.
   * - R4
     - The kT/C noise of one cycle is 2kT/Cp, 191 uV rms at 300 fF and
       125 C, not the 96 uV of the rough form.
     - medium
     - The sizing uses 2kT/Cp and prints the unit (1.10 pF) that the 100 uV
       stretch row would need. The row is expected to stay unmet.
     - tests/sizing.test (191 uV at 300 fF and 125 C, a case past the
       limit). benches/noise.tcl reads 127.7 uV to 182.0 uV over the 20
       points and lies within 4 % above 2kT/Cp from the extracted
       capacitances, because Ct1 and Ct2 take their own sample in ph2
       (page Summer, Noise).
   * - R5
     - The settle figure of a clean design is the difference of two
       transients and can be negative, which fails a lone maximum at random.
     - medium
     - The settle bench prints the magnitude, runs with reltol 1e-5 or
       tighter, and shows its 1.5 us reference within 0.01 % of a 3 us run.
     - benches/settle.tcl prints the magnitude, with reltol 1e-5.
       ``make settle-accuracy`` holds the 1.5 us reference within 0.01 % of
       a 3 us run at ss, 3.0 V, -40 C (0.0036 % at most), and the same run
       at tt gave 0.0042 % at most.
   * - R6
     - A failing tcltest suite stops make before sign-off, or signoff is
       killed, and a CI that looks only for SIGNOFF FAIL passes.
     - medium
     - .ci/run runs under set -euo pipefail and fails on any non-zero exit.
       tests/all.tcl exits non-zero when a test fails that tests/misses does
       not list.
     - tests/runner.test (a failing suite fails the run, a listed one is a
       miss, a crashing suite and a suite with a syntax error fail).
   * - R7
     - The halves are exact mirrors, so the offset is zero at every corner
       and the row could never fail.
     - low
     - The offset row is judged as 3 sigma over 40 mismatch samples.
     - signoff runs the coef bench over the 40 mismatch samples at tt, and
       the offset row reads 0.263 mV (3 sigma) against 0.5 mV.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Cp drawn as u - Cpar fills the whole island budget, so a quantizer
       of 100 fF a side pulls a_in to 0.96 and a_l1 and a_l2 to 0.24, and
       no bench loads sump or sumn.
     - high
     - The sizing carries Cq, the quantizer input capacitance with routing,
       at 50 fF a side, and drew Cp as u - Cpar - Cq (183.5 fF from
       ``tclsh sizing/sizing.tcl`` on commit 2a07dc0). Since commit ee23830
       the sizing draws Cp from the capacitance table with the Cq load in it
       (161.4 fF). Every bench must load sump and sumn with Cq, and the
       datasheet must state it.
     - tests/sizing.test (equation 5 with Cq). The first look, the Cpar
       bench and the capacitance table load sump and sumn with Cq, and
       ``make -j6 first-look-corners`` on ee23830 reads the coefficients
       with that load. The coef and settle benches load sump and sumn with
       Cq.
   * - S2
     - After ph1 falls the bottoms of Cf1 and Cf2 float, so l2p reaches
       sump with a gain of Cf3/(Cf3 + Cp + Cpar + Cq), 0.667 in the sizing
       run, instead of 0.25. The sum is not frozen against l2.
     - medium
     - l2p and l2n must settle before ph1 falls and hold until ph1d falls.
       The sizing prints the window gain.
     - The coef bench steps l2 by 0.5 V in the window of its sixth period
       and reads a window gain of 0.586 at tt and 0.562 to 0.603 at the
       crossings. ``make cap-table`` bounds it at 0.630 from the table,
       with the Cf1 and Cf2 bottom plates taken as open.
   * - S3
     - The settle bench holds +1.0 V every cycle, so Cf1 starts half
       charged and the error reads up to three times low.
     - medium
     - The settle bench holds the path at -1.0 V until settled, steps to
       +1.0 V before one ph2, and reads the first sum after it, in both the
       150 ns and the 1.5 us runs.
     - benches/settle.tcl does this, with each path stepped in its own
       period, and tests/settle.test holds a first-order case summer whose
       errors match the exponential within 0.2 %.

Review of the split array
------------------------

The change that splits the array into halves, wires every unit the same way
and trims the sides of Cf2, Cf3 and Cp in the sizing was read against the
locked limits by one reviewer who had only the limits and the changed plan.
The cases were worked with an ideal-switch model of both halves on the kit's
MiM units (227 ngspice runs) and a charge-equation script for gradients. None
of them fails a binding row. The extracted figures in the last column are
from ``make -j6 first-look-corners`` and ``make cap-table`` on commit
ee23830.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The kit's MiM corner moves a 300 fF unit by +13.2 % and -12.4 %
       (area and edge bias), not 11.5 %, so a non-MiM share of 10 % moves
       the common scale by +1.1 % and -1.4 %, not the plan's 0.7 %.
     - medium
     - The summer's reference page gives the kit's figures and the
       measured spread instead of the plan's estimate.
     - The first look at the eight corners, where the MiM corner moves the
       coefficients by at most +0.81 % and -1.04 % (a_l2).
   * - C2
     - The side trim pays for non-MiM terms with MiM area, so the ratios
       hold exactly only where they were tabulated (tt). In the ideal
       model a_in/(4 a_l2) reads 0.9968 at high and 1.0039 at low
       capacitors.
     - medium
     - None in the design. The trim stays at tt, where the bar is 0.5 %,
       and the corners are held to 2 %. The crossing of ss devices with low
       capacitors is one of the eight corners; ff devices with high
       capacitors is not run yet (release1:crossings).
     - The first look at the eight corners, which reads a_in/(4 a_l2)
       within 0.997 to 1.004 and a_l1/a_l2 within 0.997 to 1.007 at every
       corner.
   * - C3
     - The map has eight slots a half and all are used, so the planted
       fault cf2_two_units has nowhere to put its second Cf2 unit and may
       fail at the build instead of at coef_l1 and gain_in. Its figures
       (0.438 to 0.443, 0.885 to 0.893) still hold with trimmed units, and
       coef_l2 fails too (about 0.22).
     - medium
     - The fault patch brings a map of three rows of six, nine units a
       half, and lets the array generator draw three lines a half row.
     - The fault entries cf2_two_units_coef_l1 and cf2_two_units_gain_in.
       The CI run on commit 35b7588 caught both, with coef_l1 at 0.436 to
       0.441 and gain_in at 0.888 to 0.897 over the 20 points.
   * - C4
     - Nothing fails when a ratio leaves 4:1:1 while every coefficient stays
       in its 3 % window, for example after a 6 fF change of Ct2 (+1 % on
       a_l1/a_l2), and the table that fed the trim may come from an older
       extraction.
     - medium
     - make test holds each coefficient of the extracted summer within
       0.5 % of 1, 0.25 and 0.25 at tt, which a ratio error of about 1 %
       fails, and ``make cap-table`` fails when the committed inputs of the
       trim are more than 0.5 fF off the current extraction.
     - ``make first-look-corners`` and ``make cap-table`` in make test.
   * - C5
     - A linear gradient leaves Cf1 and Cf3 of a half alike, but Cf2 and Cp
       sit half a pitch off their half's centre, so a vertical gradient of
       1 % a pitch moves a_l1/a_l2 by +0.5 %, and a horizontal one makes
       the two island totals differ by 1.7 %. About 6 % a pitch would be
       needed to leave a window.
     - low
     - The claim is corrected on the summer's reference page.
     - Not checked on the layout: extraction has no gradient and the
       mismatch samples have no placement.
   * - C6
     - The top lines of t1p and t2p hold a signal against the dummy they
       cross in ph2, while the sump lines do not, and units of the two
       halves meet at the centre of the array. Each term raises a_in and
       a_l1 against a_l2 by a few tenths of a percent.
     - low
     - The terms are in the capacitance table, and the sizing trims them
       away with the rest at tt.
     - ``make cap-table``, whose figures feed the sizing.
   * - C7
     - The plan quoted the trims as fixed percentages and kept Ctot at 8 u
       and Cp at u - Cpar - Cq, which no longer close once Cf3 is larger
       than two units.
     - low
     - The trims are outputs of the sizing, and the reference page gives
       the drawn values.
     - ``tclsh sizing/sizing.tcl``.

Open budget of the hand sizing
------------------------------

The injection budget of R2 and the 75 ns settling target of the plan
cannot both hold with L = 0.5 um. At ss, 3.0 V and -40 C the transmission
gate conducts worst near 1.7 V, and the input branch needs so much gate area
to settle in 75 ns that the sizing run gives 0.974 % against 0.5 %. Because
the error scales as the inverse of the settling time, a longer target meets
it: the sizing script run on a copy of the inputs with settle.ns set to 120
gives 0.471 %. The hand
model leaves out the overlap feedthrough after turn-off, which runs the other
way, so the figure is high. The sizing keeps the 75 ns target, which protects
the binding settle rows, and prints the injection as failed. The real effect
on gain_in is measured by the coefficient bench, which is not built yet.
