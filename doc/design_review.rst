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
       fails), and benches/cpar.tcl on the extracted summer, which measured
       212.8 fF against the 66.5 fF of the hand estimate (a listed miss,
       cpar-6.4). Cp was trimmed once from that figure to 37.2 fF. The first
       look at the extracted summer then reads a_in 1.0562, a_l1 0.2654 and
       a_l2 0.2538 at tt, because the layout's top-plate capacitance is four
       to six times the hand Ct1 and Ct2 (a listed miss, first_look-8.1);
       the figures and their runs are in the summer's reference page. Not
       built yet: the coefficient bench at every corner.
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
       inside the block (none at tt on the schematic). Not built yet: the
       phase generator, its Icarus boundary cases and the overlap assertion
       of the coefficient bench.
   * - R4
     - The kT/C noise of one cycle is 2kT/Cp, 191 uV rms at 300 fF and
       125 C, not the 96 uV of the rough form.
     - medium
     - The sizing uses 2kT/Cp and prints the unit (1.10 pF) that the 100 uV
       stretch row would need. The row is expected to stay unmet.
     - tests/sizing.test (191 uV at 300 fF and 125 C, a case past the
       limit). Not built yet: the noise bench against 2kT/Cp from the
       extracted capacitances.
   * - R5
     - The settle figure of a clean design is the difference of two
       transients and can be negative, which fails a lone maximum at random.
     - medium
     - The settle bench prints the magnitude, runs with reltol 1e-5 or
       tighter, and shows its 1.5 us reference within 0.01 % of a 3 us run.
     - Not built yet: the settle bench.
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
     - Not built yet: the coefficient bench with mismatch samples.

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
       at 50 fF a side, and draws Cp as u - Cpar - Cq (183.5 fF in the
       sizing run). Every bench must load sump and sumn with Cq, and the
       datasheet must state it.
     - tests/sizing.test (equation 5 with Cq). The first look and the Cpar
       bench load sump and sumn with Cq. Not built yet: the sign-off benches
       with the Cq load (release1:benches).
   * - S2
     - After ph1 falls the bottoms of Cf1 and Cf2 float, so l2p reaches
       sump with a gain of Cf3/(Cf3 + Cp + Cpar + Cq), 0.667 in the sizing
       run, instead of 0.25. The sum is not frozen against l2.
     - medium
     - l2p and l2n must settle before ph1 falls and hold until ph1d falls.
       The sizing prints the window gain.
     - Not built yet: a coefficient bench case that steps l2 inside the
       window (release1:benches).
   * - S3
     - The settle bench holds +1.0 V every cycle, so Cf1 starts half
       charged and the error reads up to three times low.
     - medium
     - The settle bench holds the path at -1.0 V until settled, steps to
       +1.0 V before one ph2, and reads the first sum after it, in both the
       150 ns and the 1.5 us runs.
     - Not built yet: the settle bench (release1:benches).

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
