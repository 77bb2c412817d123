Summer
======

The summer is the fully differential three-input summing node, built from the
primitives. blocks/summer/summer.spice is its schematic template and
blocks/summer/summer.tcl its layout generator. Both read sizing/params.tcl,
and LVS holds them to each other.

Floorplan
---------

The MiM array sits at the top and sets the width of the block. Below it a
channel of metal2 tracks joins the array's spines to the switches. The switch
row holds the seven transmission-gate pairs (s1_in, s1_bot, s2_in, s2_bot,
s3_sum, s1_sum, s2_sum) on one corridor inside one p-tap ring and one n-well
ring, followed by the nfets at vcm (s1_cm, s2_cm, s3_cm and rst, split into
fingers no wider than the pairs' nfets). The eleven phase inverters lie in a
driver row of their own rings, to the left of the switch row. The gate phases
(ph1_on, ph1d_on, ph2_on, ph2d_on) run on metal3 over the nfet rows and their
complements on metal4 over the pfet rows. The dummy ring of the array reaches
the p-tap ring through a metal4 drop.

Every phase is buffered by two inverters, and a third makes the complement
for the pfet gates where the phase drives transmission gates, so the pfet
gate of a pair switches one inverter delay after its nfet gate.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - vdd, vss
     - supply and substrate tie
   * - vcm
     - common-mode reference
   * - inp, inn, l1p, l1n, l2p, l2n
     - the three differential inputs
   * - sump, sumn
     - summing node to the quantizer
   * - ph1, ph2, ph1d, ph2d
     - non-overlapping phases, buffered inside the block

The figures on this page are from ``make cpar`` and
``make first-look-extracted`` on the commit that trimmed Cp. Those marked as
before the trim are from the same benches with the hand Cp of 183.5 fF: the
Cpar that the trim used is from the final array, and the first look before
the trim is from the first extraction of the block, whose array still ran
the lines of the two halves side by side (Cpar 233.2 fF there).

Cp budget
---------

Cp is a MiM from sump to vss in its own slot of the array, drawn as
u - Cpar - Cq with Cq = 50 fF a side for the quantizer input. It was trimmed
once from Cpar measured on the extracted summer. ``tclsh benches/cpar.tcl``
removes every MiM line from the extracted netlist, sets the devices in their
ph1 state and drives both islands in antiphase at 1 MHz, so that a
capacitance between the p and n islands counts twice, as the differential
sum sees it. The capacitance from an island to its own half's bottom plates
is taken out of Cpar and left with Cf, because it carries the signal as the
units do.

.. list-table::
   :header-rows: 1

   * - figure
     - hand
     - extracted
   * - Cpar, p half, before the trim
     - 66.5 fF
     - 212.8 fF (and 115.4 fF to its own bottom plates)
   * - drawn Cp
     - 183.5 fF
     - trimmed to 37.2 fF (4.16 um MiM)
   * - Cpar, p half, after the trim
     -
     - 199.1 fF

The trim moved Cp by 146 fF. The re-extracted island is 13.7 fF smaller than
before, because the coupling that Magic puts between the plates of the
smaller Cp went down with it, so the island now totals 286.3 fF of the 300 fF
that u allows. The largest parts of the excess are the metal5 plate lines of
the array, which couple t1p to t1n (19.3 fF) and sump to sumn (15.6 fF), and
the lines and channel tracks to vss (sump 26.0 fF, t1p 24.8 fF).

First look
----------

``tclsh benches/first_look.tcl`` drives the block with pulse sources at tt,
3.3 V and 27 C, with 1 kOhm in series with every input and Cq on sump and
sumn, and reads Vsump - Vsumn 10 ns after ph1 falls at the gates and again
after ph1d has fallen, with +0.5 V differential on each path in turn. The
hand figure is equation 5 with the hand Cpar, Ct1 and Ct2 and the drawn Cp,
so that the schematic, whose island holds the devices alone, is held to the
hand island, and the extracted block shows what the layout adds.

.. list-table::
   :header-rows: 1

   * - path
     - first reading
     - coefficient
     - equation 5
     - after ph1d
   * - input
     - 0.5281 V
     - 1.0562
     - 1.0737
     - 0.5445 V (+3.10 %)
   * - first loop
     - 0.1327 V
     - 0.2654
     - 0.2698
     - 0.1336 V (+0.72 %)
   * - second loop
     - 0.1269 V
     - 0.2538
     - 0.2662
     - 0.1438 V (+13.35 %)

No phase pair overlaps at the gates. The schematic reads a_in 1.0904,
a_l1 0.2713 and a_l2 0.2686 with the trimmed Cp (``make first-look``),
within 1.6 % of the same hand figures, because it lacks the layout's wiring. Before the trim the same bench read
a_in 0.9903, a_l1 0.2476 and a_l2 0.2363 on the extraction with Cp at
183.5 fF. The input and first loop coefficients stand about 4 % above the
second loop one in both runs, so the Cp trim, which moves all three together,
cannot centre them. The cause is the top-plate capacitance of t1p and t2p,
which carries the single-ended input of ph2 into the island. Less the part
to their own bottom plates, t1p and t2p read 92 fF and 46 fF on the
extraction with the summing gates open, four to six times the hand Ct1 and
Ct2 (see the design review, R1).
At these figures gain_in and coef_l1 will be over their maxima at tt, and the
coefficient bench, which is not built yet, will judge them.
