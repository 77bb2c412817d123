Layout primitives
=================

The summer is built from three primitives, each a Magic Tcl generator in
primitives/ with a SPICE template beside it. The generators read their sizes
from sizing/params.tcl, and primitives/netlist.tcl fills the same sizes into
the templates, so LVS holds schematic and layout to one set of numbers.
Transistors and MiM capacitors come from Magic's sky130 device generators,
and everything else (placement, wiring, rings, dummies and labels) is drawn
by the project's own Tcl. Every primitive builds a test cell that signoff
judges on its own.

tg_pair
-------

A matched pair of transmission gates for the p and n halves of one switch
position. Every device is split into two fingers, placed in the order
a b b a, so that both halves share one centroid. The nfet row lies below
the pfet row, and metal1 stripes join each nfet terminal to the pfet terminal
above it. Four metal2 tracks in the corridor between the rows carry the
terminals, and the corridor also leaves room for the two guard rings, whose
sides there are drawn in local interconnect only so that the stripes can
cross them.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ap, bp
     - terminals of the p-half gate
   * - an, bn
     - terminals of the n-half gate
   * - ctl
     - nfet gates, metal1 bar below the nfet row
   * - ctlb
     - pfet gates, metal1 bar above the pfet row
   * - vdd, vss
     - pfet and nfet bodies, through the rings of the level above

A pair whose nfet or pfet is narrower than 0.84 um keeps every device whole,
in the order a b with the b gate mirrored, because a finger must not be
narrower than the kit's 0.42 um. The second test cell, tg_pair_small_test,
is drawn at the size of the Cf2 sampling switch (s2_in, 0.58/1.74 um) in
this form. The netlister takes the finger order from the generator's own
geometry procedure, so the two cannot differ.

guard_ring
----------

A closed tap ring whose inner edge is a given box. Kind p draws a p-tap ring
on the substrate, kind n an n-tap ring inside an n-well that also covers the
box. Every side carries tap, contacts and local interconnect, and the sides
that are not named bare also carry metal1, which ties the ring to vss or vdd.
The layout check (make check-layout) counts the cuts on each side of a closed
ring between its corners. A side must hold at least as many licon cuts, and a
side under metal1 as many mcon cuts, as the generator's contact row draws,
which is floor((L - 0.12 um + s) / (0.17 um + s)) for an inner edge of length
L, with a cut spacing s of 0.17 um for licon (licon.2) and 0.19 um for mcon
(ct.2).
The n-tap and p-tap rings of neighbouring rows must stay 0.76 um apart
(diff/tap.20).

mim_array
---------

An array of cap_mim_m3_1 units for both halves, inside a full ring of dummy
units. The p units fill the left half of every row and the n units the right
half, and each n row is the mirror image of its p row, so that no line of one
half runs over or beside a unit of the other. The map of sizing/params.tcl
(top row first, upper case p) is

.. code-block:: text

    A C | c a
    P A | a p
    A B | b a
    C A | a c

with A for Cf1, B for Cf2, C for Cf3 and P for Cp. Each group is centred on
its own half, and the generator prints the centroid offsets from the centre of
each half, which are zero for Cf1 and Cf3 and half a pitch in each direction
for the single-unit Cf2 and Cp. A linear gradient scales every unit of one
half alike, so it leaves the ratios inside the half, and with them the
coefficients, unchanged.

Every unit is wired the same way. Its top plate rises through via4 to a metal5
line of its own, and its bottom plate drops through via2 to a metal2 line of
its own, and both lines are drawn across the whole half of the row, so that
each unit lies under the same two metal5 lines and above the same two metal2
lines, and each line crosses one dummy unit on its way out. The plate-to-plate
capacitance that the extraction adds to a unit and the capacitance of its line
to the dummy are then the same fraction of every group. The lines end on
metal4 spines for the top plates and metal3 spines for the bottom plates, the
p nets left of the array and the n nets right of it. The sump spine lies next
to the dummy ring, because its capacitance to vss only adds to the island,
and the bottom spines lie outside the top spines, so that no top spine runs
over a bottom one. A unit smaller than the line places (Cp) takes its via near
its centre with a metal5 jog to its line. The dummy plates are joined all
round in metal3 and metal4 and carry vss, which also takes the bottom plates
of both Cp units.

Cf2, Cf3 and Cp are drawn with sides of their own (cf2.w_um, cf3.w_um and
cp.w_um), which the hand sizing trims, and the pitch follows the largest.

The pitch follows from the MiM rules: 1.2 um between bottom plates (capm.2b)
and 1.34 um from a capm to unrelated metal3 (capm.11).

Figures
-------

The figures below are from ``make test`` (run by .ci/run on a clean clone)
on the commit that trimmed Cp, whose array keeps the island lines of the two
halves apart.
Areas and wiring capacitance are signoff's, the on-resistance is
``tclsh benches/ron_tg.tcl`` and the capacitances are
``tclsh benches/mim_cap.tcl``.

.. list-table::
   :header-rows: 1

   * - test cell
     - area
     - wiring
     - comparison
   * - tg_pair_test (s1_sum, 4.2/8.4 um)
     - 93.4 um2
     - 25.0 fF
     - on-resistance at tt, 3.3 V, 27 C and 1.65 V: 1242.9 ohm (p half) and
       1243.8 ohm (n half) against 1128 ohm by hand, ratio 1.10
   * - tg_pair_small_test (s2_in, 0.58/1.74 um)
     - 37.0 um2
     - 9.8 fF
     - none
   * - guard_ring_test
     - 59.7 um2
     - 12.4 fF
     - none
   * - mim_array_test (6 by 6 units)
     - 9375.4 um2
     - not read for the split array
     - Cf1 1257.3 fF against 1200.5 fF by hand, ratio 1.047; the unit that
       the bench reads 310.6 fF against 300.1 fF, ratio 1.035; bottom plates
       of Cf1 69.2 fF and top plates 61.1 fF to everything else (split
       array, ``make mim-cap`` in .ci/run on commit 7558815)

The extracted units read about 5 % above the kit's area and perimeter
figure. The excess is a coupling capacitor that Magic puts between the top
and bottom nets of every unit (14.9 fF for a 12.1 um unit), which looks like
the metal4 to metal3 overlap counted through the capm, where the kit's model
already holds the plate capacitance. This is not settled, and the Cp trim on
the extracted summer will read it.
