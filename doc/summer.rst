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

Every port ends on metal, ready for an abstract view. vdd, sump and sumn
reach the edge of the block, and the bottom ports end 0.13 um inside it. The
inputs, the phases and vcm drop on metal4 from their tracks to the
bottom edge. Each pair with input nets takes its ap input from inside the
pair and its an input just left of it, so that the metal3 pads of the two via
stacks keep their spacing. The summing nodes leave their spines on metal5,
sump to the left edge and sumn to the right, over their own half's spines
only.

.. list-table::
   :header-rows: 1

   * - port
     - edge and layer
     - function
   * - vdd
     - left, metal1, from the driver row's n-well ring
     - supply
   * - vss
     - bottom, metal1, the switch row's p-tap ring
     - ground and substrate tie
   * - vcm
     - bottom, metal4
     - common-mode reference
   * - inp, inn, l1p, l1n, l2p, l2n
     - bottom, metal4
     - the three differential inputs
   * - ph1, ph2, ph1d, ph2d
     - bottom, metal4
     - non-overlapping phases, buffered inside the block
   * - sump, sumn
     - left and right, metal5
     - summing node to the quantizer

The figures on this page are from runs on commit ee23830 unless a figure
names another run.

Ratios of the three paths
-------------------------

Equation 5 holds for any capacitance on the island once it is counted by
what the other plate does between the end of ph2 and the read point. A
capacitance between two nets of one island cancels. A capacitance to a fixed
node adds to the island total and, from a top plate that holds a signal in
ph2, to the numerator of its path as Ct1 and Ct2 do. A capacitance between
the two islands counts twice in the differential sum. The ph2 and ph2d
switches also leave a signal-dependent part of their channel charge on the
island, about 0.9 % of a_in and 0.6 % of a_l1, and nothing of the kind on
the l2 path.

The first extraction, with the two halves interleaved in every row, read
a_in/(4 a_l2) = 1.038 to 1.048 and a_l1/a_l2 = 1.041 to 1.052 over the eight
corners below (a deck of its own on the extracted netlist of commit 500f7e0).
Its metal5 lines ran over the other half's units, which put 19.3 fF between
t1p and t1n, and the extraction gave each group a different share of extra
plate-to-plate capacitance. A Cp trim cannot mend that, because Cp moves all
three coefficients together. The ways to remove the ratio error were weighed
as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - way
     - taken
     - reason
   * - lines of one half never over or beside the other half's units
     - yes
     - The array is split: the p units fill the left half of each row and the
       n units the right half. Each group is centred on its own half, which
       keeps the ratios inside a half free of a linear gradient for Cf1 and
       Cf3. Cf2 and Cp sit half a pitch off, so a vertical gradient of 1 % a
       pitch moves a_l1 by about 0.5 % (design review, C5). t1p to t1n fell
       from 19.3 fF to 2.4 fF.
   * - every unit wired the same way
     - yes
     - Each unit has a top and a bottom line of its own across its half of
       the row, and each line crosses one dummy. The extraction's plate
       coupling is now 4.75 %, 4.78 % and 4.76 % of Cf1, Cf2 and Cf3.
   * - top-plate lines kept off vss
     - in part
     - The sump spine lies next to the dummy ring, because sump to vss only
       adds to the island. A t1p or t2p line still crosses one dummy, which
       the table counts and the sizing trims with the rest.
   * - p and n halves drawn as mirror images
     - placement only
     - Each n row mirrors its p row, but the units keep one orientation, so
       the bottom-plate strip lies on the right of every unit. The
       systematic offset at the read point fell from 0.25 mV to 0.41 mV to
       0.09 mV to 0.17 mV.
   * - switch diffusions shared on the t nodes
     - no
     - s1_in and s1_sum lie in different pairs, each with its p and n
       devices interleaved for matching, and merging them would give up that
       structure for a few femtofarads that the trim takes anyway.
   * - what remains matched in the Cf3 path by sizing, never by Cp
     - yes
     - The spine, track and taps of each net, the junctions and the
       injection do not scale with the unit count. The sizing draws Cf3
       3.13 % above the unit and Cf2 1.19 % below it, from the capacitance
       table, and then trims Cp for the common scale.
   * - a larger unit
     - no
     - The corners below stay within about 1 % of the ideal values with
       u = 300 fF, and a larger unit would resize the switches and drivers
       against the settle and power rows. The block covers 11,874 um2 of the
       15,000 um2 row (signoff's area figure in .ci/run on commit
       7558815).

The sizing takes five figures from ``make cap-table``: the numerators of the
three paths less their own groups (x_in 85.38 fF, x_l1 28.83 fF, x_l2
1.63 fF), the island total less the MiMs (y 214.74 fF, with Cq) and the plate
fraction 0.04763. It then sets T' = 2 Cf1 (1 + e) + x_in, Cf2 = (T'/4 -
x_l1) / (2 (1 + e)), Cf3 = (T'/4 - x_l2) / (1 + e) and Cp = (T' - y) / (1 + e)
- Cf1 - Cf2 - Cf3, which gives sides of 12.03 um, 12.29 um and 8.83 um (Cf2
296.6 fF, Cf3 619.1 fF in two units, Cp 161.4 fF). The table was measured on
the layout with these sides, so the trim is at its fixed point, and
``make cap-table`` fails when the committed figures are more than 0.5 fF off
the current extraction.

Capacitance table
-----------------

``make cap-table`` lists the capacitance of t1p, t2p, sump, their n twins and
b3p and b3n to every other net of the extracted summer, the MiM values from
the kit's figures, and the device junctions, channels and sampling
injection from the device characterisation (marked as hand). It solves the
two islands together for each path. At tt it agrees with the extracted first
look to within 0.04 %.

.. list-table::
   :header-rows: 1

   * - path
     - table
     - first look
     - deviation
   * - a_in
     - 0.99994
     - 0.99985
     - +0.010 %
   * - a_l1
     - 0.25018
     - 0.25027
     - -0.035 %
   * - a_l2
     - 0.24998
     - 0.24990
     - +0.031 %

Without the injection rows the table read 0.94 % and 0.82 % low on a_in and
a_l1 on the first extraction, and doubling s1_bot and s1_in in a copy of the
run raised a_in as 8.4 fF and 7.9 fF on t1p would.

Corners
-------

``make -j6 first-look-corners`` runs the extracted first look at eight
corners, each path at +0.5 V and -0.5 V differential, with the model files
that signoff includes for the process, resistor and capacitor corner. The bar
is 0.5 % at tt and 2 % at the other seven. The table was run with pulse
sources on the phases. The phase generator has driven the first look since
it replaced them, and at tt it moved each coefficient by less than 0.01 %
(page Phase generator).

.. list-table::
   :header-rows: 1

   * - corner
     - a_in
     - a_l1
     - a_l2
     - offset
   * - tt, 3.3 V, 27 C
     - 0.9998 (-0.02 %)
     - 0.2503 (+0.11 %)
     - 0.2499 (-0.04 %)
     - 0.124 mV
   * - ss, high, 3.0 V, -40 C
     - 1.0046 (+0.46 %)
     - 0.2514 (+0.57 %)
     - 0.2520 (+0.81 %)
     - 0.093 mV
   * - ss, high, 3.0 V, 125 C
     - 1.0048 (+0.48 %)
     - 0.2512 (+0.48 %)
     - 0.2519 (+0.75 %)
     - 0.106 mV
   * - ff, low, 3.6 V, -40 C
     - 0.9939 (-0.61 %)
     - 0.2491 (-0.35 %)
     - 0.2474 (-1.02 %)
     - 0.145 mV
   * - ff, low, 3.6 V, 125 C
     - 0.9930 (-0.70 %)
     - 0.2488 (-0.48 %)
     - 0.2474 (-1.04 %)
     - 0.170 mV
   * - sf, 3.0 V, 125 C
     - 0.9999 (-0.01 %)
     - 0.2503 (+0.12 %)
     - 0.2500 (-0.01 %)
     - 0.122 mV
   * - fs, 3.6 V, -40 C
     - 0.9997 (-0.03 %)
     - 0.2502 (+0.07 %)
     - 0.2499 (-0.06 %)
     - 0.125 mV
   * - ss devices, low, 3.0 V, -40 C
     - 0.9928 (-0.72 %)
     - 0.2493 (-0.30 %)
     - 0.2476 (-0.97 %)
     - 0.122 mV

The offset is the mean of the two polarities on the input path, at the sum.
The MiM corner moves a unit by +13.2 % and -12.4 % (area and edge bias
together), and with the island's non-MiM share it sets most of the spread.
The ratios a_in/(4 a_l2) and a_l1/a_l2 stay within 0.997 to 1.007 at every
corner. ff devices with high capacitors and the other crossings are not run
yet (release1:crossings). Every bar was met on the first layout of this kind,
so no further attempt was needed.

Sign-off benches
----------------

signoff runs four benches of the project (coef, settle, power and noise)
on the extracted summer at each of its 20 points (five corners, 3.0 V and
3.6 V, -40 C and 125 C), and the coef bench also over the 40 mismatch samples
at tt. All are Tcl commands that write their decks around signoff's header
and netlist. This section holds the coef and settle benches, the sections
Power and Noise below the power and noise benches, and the page Loop model
the loop figures that the coef bench prints at the corners. Every input comes
through 1 kOhm, sump and sumn carry Cq (50 fF), and the phase generator
drives the phases.

benches/coef.tcl runs one transient of six and a half periods. In each
period one path is at +0.5 V or -0.5 V differential with the others at vcm,
and the sum is read 10 ns after ph1_on falls at the gates. The inputs change
between the fall of ph1d and the rise of ph2, so each case is sampled once
after one period of the previous case. With two periods for each case
(``-cycles 2``) the coefficients at tt moved by less than 4e-6 and vos_in_mv
by 0.1 uV, so one is enough. The coefficients are a = (V+ - V-) / 1.0 V, and
vos_in_mv is the mean of the two input readings over a_in. The run fails on
any overlap of the gate phases on a 0.1 ns grid, and on a read that falls
outside its own period's window.

In the sixth period, after its read point and before ph1d falls, l2 steps
by 0.5 V inside the decision window, and the bench prints the change of the
sum over the step as l2_window_gain. Until commit 808c454 the step had a
period of its own, and sharing the sixth shortens the run from 3000 ns to
2600 ns. The coefficients at tt moved by less than 1.3e-6 and vos_in_mv by
0.4 uV. The window gain reads 0.586 at tt, against 0.667 in the sizing run
with the hand island. ``make cap-table`` bounds it from the table
by Cf3's numerator over the island without Cf1 and Cf2, 0.630, because the
floating bottom plates of Cf1 and Cf2 can only lower it, and the reading
must lie within 15 % below that bound (ratio 0.930). A disturbance on l2 in
the window thus reaches the held sum at more than half its size, so l2p and
l2n must settle before ph1 falls and hold until ph1d falls.

benches/settle.tcl holds every path at -1.0 V, steps each in turn to +1.0 V
between the fall of ph1d and the rise of ph2 of the second, third and fourth
period, and reads the first sum after each step. The main run has active
phases of 150 ns (``-width1 150 -width2 150`` at the 400 ns period) and a
maximum step of 2 ns, and the reference has 1.5 us phases (period 3060 ns)
and a maximum step of 10 ns, both with reltol 1e-5. Around the edges the
solver's own error control takes steps of 0.2 ns to 1.5 ns in either run
(a main run at tt with a 10 ns maximum), and a 0.5 ns maximum moved the sum
after the step by 1e-4 % of the step. The figure is the
magnitude of the difference over the reference's change across the step.
``make settle-accuracy`` runs the reference against a 3 us run.

.. list-table::
   :header-rows: 1

   * - run
     - in
     - l1
     - l2
   * - settle at tt (main against reference)
     - 0.00038 %
     - 0.0027 %
     - 0.0032 %
   * - reference against 3 us at tt
     - 0.00031 %
     - 0.0027 %
     - 0.0042 %
   * - reference against 3 us at ss, 3.0 V, -40 C
     - 0.00026 %
     - 0.0022 %
     - 0.0036 %

The main run and the two references differ by the same few thousandths of a
percent, so the settle figure of the clean design is at the floor of the
solver. By hand the slowest branch has a time constant of 3.2 ns at ss, and
exp(-150 ns / 3.2 ns) is about 4e-21, far below that floor.

Figures at the 20 points
~~~~~~~~~~~~~~~~~~~~~~~~

The table is signoff's spec table of the CI run on commit 35b7588 (two
cores), each figure the worst of its row with where it fell.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - range
   * - gain_in
     - 0.97 to 1.03
     - 0.99302
     - ff, 3.6 V, 125 C
     - 0.99302 to 1.0053
   * - coef_l1
     - 0.2425 to 0.2575
     - 0.25143
     - ss, 3.0 V, -40 C
     - 0.24879 to 0.25143
   * - coef_l2
     - 0.2425 to 0.2575
     - 0.24740
     - ff, 3.6 V, 125 C
     - 0.24740 to 0.25200
   * - settle_in
     - 0.1 %
     - 0.00057 %
     - sf, 3.0 V, 125 C
     - 0.00006 % to 0.00057 %
   * - settle_l1
     - 0.1 %
     - 0.0034 %
     - sf, 3.0 V, 125 C
     - 0.0016 % to 0.0034 %
   * - settle_l2
     - 0.1 %
     - 0.0040 %
     - ff, 3.6 V, -40 C
     - 0.0026 % to 0.0040 %
   * - mm_in (sigma/mean, 40 samples)
     - 0.00333
     - 0.000100
     - tt
     -
   * - mm_l1
     - 0.00333
     - 0.000255
     - tt
     -
   * - mm_l2
     - 0.00333
     - 0.000146
     - tt
     -
   * - offset (stretch, 3 sigma, 40 samples)
     - 0.5 mV
     - 0.263 mV
     - tt
     -
   * - offset_sys (stretch)
     - 0.5 mV
     - 0.168 mV
     - ff, 3.6 V, 125 C
     - 0.095 mV to 0.168 mV

The settle figures of that run were made with a 0.5 ns maximum step in the
main run, before it became 2 ns.

Mismatch
~~~~~~~~

signoff runs the coef bench over 40 samples at tt, each with its own seed
(``.option seed=1`` to ``seed=40``) and the kit's mismatch switch
(MC_MM_SWITCH=1) in a header that includes the combined sky130 models again
for that sample. The hand sizing takes every MiM unit as independent, with a
sigma of 0.038 % a unit from the kit's figure, and none of the switches. The
two agree within 10 %, so the MiM units carry the coefficient mismatch.

.. list-table::
   :header-rows: 1

   * - figure
     - sizing (3 sigma / 3)
     - 40 samples, sigma/mean
     - limit
   * - mm_in
     - 9.3e-5
     - 1.00e-4
     - 3.33e-3
   * - mm_l1
     - 2.53e-4
     - 2.55e-4
     - 3.33e-3
   * - mm_l2
     - 1.63e-4
     - 1.46e-4
     - 3.33e-3

The samples come from the CI run on commit 35b7588 and the sizing figures
from ``tclsh sizing/sizing.tcl`` on the same commit. The offset of the same
samples is 0.263 mV at 3 sigma about their mean, against the 0.5 mV stretch
row, and its systematic part over the 20 points is 0.095 mV to 0.168 mV.

Planted faults
~~~~~~~~~~~~~~

Each fault of the specification is a patch in tests/faults/ that signoff
plants in a copy of the project, with one [[fault]] entry for each row it
must fail. signoff runs the row at all 20 points on the fault's own
extraction, and the gate nets carry labels in the top cell, so that the coef
bench can probe them when the layout fails LVS.

.. list-table::
   :header-rows: 1

   * - fault
     - row
     - hand
     - fault run, 20 points
   * - cf2_two_units (Cf2 of two units, map of three rows of six)
     - coef_l1
     - 0.444
     - 0.436 to 0.441
   * - cf2_two_units
     - gain_in
     - 0.889
     - 0.888 to 0.897
   * - cf1_bottom_to_vip (layout only)
     - gain_in
     - 0.50
     - 0.508 to 0.512
   * - cf1_bottom_to_vip
     - lvs
     - fails
     - fails, with two nfets and four nets more in the layout
   * - summing_switches_tenth
     - settle_in
     - 0.84 % at ss, 3.0 V, -40 C
     - 3.99 % there, worst 5.55 % at ss, 3.0 V, 125 C

The hand figure of summing_switches_tenth is exp(-150 ns / tau) with the
sizing's Cf1 summing branch at a tenth (``::sizing::branches`` on
``::sizing::faultSizes``): tau is 31.4 ns at ss, 3.0 V, -40 C and 19.1 ns at
tt, 3.3 V, 27 C. The settle bench on the fault's extraction (commit 35b7588
with the patch) reads 3.99 % and 0.257 % there, which correspond to 46.6 ns
and 25.2 ns, 1.5 and 1.3 times the hand tau. The sizing takes the rest of
the island as stiff, while the fault slows every summing branch at once. A
hand tau off by a factor of 2 would read 1.9 % at tt, seven times the
measured figure. The fault also fails settle_l1 and settle_l2. Cf2 of two units
needs nine units a half, so its patch draws the array in three rows of six
with three lines a half row. The Cf1 fault moves the b1p and b1n taps of
s1_bot to its input tracks and leaves the s1_cm drains off the plates.

Crossings
~~~~~~~~~

``make -j4 crossings`` ran the coef bench once where transistors and
passives sit at opposite corners (commit 35b7588, 40 s on four cores). Every
figure stays well inside its row.

.. list-table::
   :header-rows: 1

   * - corner
     - a_in
     - a_l1
     - a_l2
     - vos_in_mv
     - l2_window_gain
   * - ss, low, 3.0 V, -40 C
     - 0.9929
     - 0.2493
     - 0.2476
     - 0.124
     - 0.562
   * - ss, low, 3.0 V, 125 C
     - 0.9931
     - 0.2490
     - 0.2472
     - 0.137
     - 0.563
   * - ss, low, 3.6 V, -40 C
     - 0.9936
     - 0.2491
     - 0.2473
     - 0.151
     - 0.568
   * - ss, low, 3.6 V, 125 C
     - 0.9927
     - 0.2488
     - 0.2472
     - 0.165
     - 0.567
   * - ff, high, 3.0 V, -40 C
     - 1.0052
     - 0.2515
     - 0.2523
     - 0.098
     - 0.603
   * - ff, high, 3.0 V, 125 C
     - 1.0050
     - 0.2512
     - 0.2521
     - 0.106
     - 0.601
   * - ff, high, 3.6 V, -40 C
     - 1.0056
     - 0.2513
     - 0.2521
     - 0.116
     - 0.603
   * - ff, high, 3.6 V, 125 C
     - 1.0048
     - 0.2511
     - 0.2521
     - 0.129
     - 0.603

Run time
~~~~~~~~

The CI run of commit 35b7588, held to two cores of the machine with JOBS=2,
took 44.4 minutes: about 10.5 minutes up to the sign-off (layouts,
extraction, the test suites, the one-point comparisons and the first look at
eight corners), 15.3 minutes of spec and 20.9 minutes of faults. The run
times below come from the run folders of that CI run.

.. list-table::
   :header-rows: 1

   * - runs
     - count
     - core-minutes
     - a run
   * - coef, 20 points and 40 samples
     - 60
     - 14.9
     - 14.9 s
   * - settle, 20 points
     - 20
     - 15.4
     - 46 s
   * - cf2_two_units, coef_l1 and gain_in
     - 2 x 20
     - 26.9
     - 40 s
   * - cf1_bottom_to_vip, gain_in
     - 20
     - 11.4
     - 34 s
   * - summing_switches_tenth, settle_in
     - 20
     - 26.1
     - 78 s

The CI run of commit c470b3d, held to two cores in the same way, took
50.9 minutes: 26.0 minutes of spec, 13.6 minutes of faults and about
11 minutes before the sign-off. Its spec ran 3.6 minutes longer than that of
commit cb3338f (22.4 minutes, before the loop model), which is a
separate loop bench's 20 points, each a coef run and the loop model.

The CI run of commit 434550a, held to two cores in the same way, took
48.5 minutes: 20.9 minutes of spec and 18.0 minutes of faults. There the
coef bench runs the loop model at its 20 corners and the loop bench is gone,
which saves the 20 coef runs of the latter. The model also runs in the three
spec faults of the coef bench, at 6 s to 7 s a point, and the faults took
4.4 minutes longer than at commit c470b3d.

In the fault phase several fault copies ran at once on the two cores, so the
times of a run there include waiting for a core and overstate its own work. The slow
settling of summing_switches_tenth also takes more steps. Since that run the
settle bench starts its main run and its reference side by side, each
ngspice with one thread, which took a point at tt from 44 s on one core to
26 s on two (43 s of processor time either way).

Power
-----

The power row is the current that the summer draws from its vdd pin at
2.5 MHz. That current charges the nodes of the eleven phase inverters and
the switch gates and wiring that they drive. The phase generator is a bench
model outside the block. Its dac_bridge outputs are ideal sources with no
supply pin, and they charge the inputs of the first inverters, so neither
the generator's own current nor that charge is part of the power row.

benches/power.tcl measures it over 20 periods after the first 5, from the
middle of a ph1 to the middle of a ph1 so that no edge is cut, with a 10 kHz
sine of 1.0 V differential amplitude at the input and sines of 0.25 V at
7 kHz and 13 kHz at l1 and l2, each through 1 kOhm. A current-controlled
source charges a 1 F capacitor with the current of the vdd source, so the
solver integrates the charge itself. The run uses reltol 5e-4 and a 50 ns
maximum step, and ``tclsh benches/power.tcl -accuracy yes`` runs it against
reltol 1e-5 and a 1 ns step and fails at a move of 1 % or more. The run fails
unless the phases' period in the window is within 0.1 % of 400 ns.

``signoff sim signoff/summer.toml power`` on commit 2a22ecf gave 6.03 uW to
10.87 uW over the 20 points, the worst at ff, 3.6 V, 125 C, against the
15 uW row. The hand figure is C VDD^2 fs over the nets that the sizing lists
(``::sizing::phaseNets``: gates with their overlaps, driver drains and inputs
and 5 fF of wiring a net). Each row below is ``tclsh benches/power.tcl
-corner NAME -hand yes`` on the extracted summer of commit 808c454, whose
layout 2a22ecf keeps.

.. list-table::
   :header-rows: 1

   * - condition
     - hand
     - bench
     - ratio
   * - ff, 3.6 V, -40 C
     - 8.77 uW (270.6 fF)
     - 10.44 uW
     - 1.19
   * - ss, 3.0 V, -40 C
     - 5.16 uW (229.3 fF)
     - 6.03 uW
     - 1.17
   * - tt, 3.3 V, 27 C
     - 7.10 uW (260.8 fF)
     - 8.05 uW
     - 1.13

The bench fails the comparison outside a factor of 1.5 either way. A run at
ff, 3.6 V, -40 C without the extracted capacitors of the 15 phase nets read
6.89 uW (213 fF), so the wiring of the phase nets adds about 110 fF against
the 35 fF that the sizing allows, and the devices with their crowbar current
come to 0.90 of the hand figure.

Noise
-----

The input-referred kT/C noise of one cycle is about 2kT/Cp, because the
island floats in ph1 and keeps its own kT/Cp a half on top of the charge
sampled in ph2. benches/noise.tcl reaches it in three steps. Two short runs
of the extracted summer with the phases held in ph2 and in ph1 give each
switch's conductance from the operating point, and .noise of the held node.
The kit's .noise of the switches read 0.655 to 0.830 of 4kT/g in power at the
20 points, because a fully-on nfet_g5v0d10v5 gives negative thermal noise, so
the bench prints that reading and does not use it. A reduced network of the
island, with the extracted capacitances from the capacitance table and each
switch and each 1 kOhm source as its resistance behind a gaussian source of
4kTR (trrandom, which repeats for a seed), then runs 50 cycles with 40 ns
phases and a 0.1 ns step, and the variance of the sum at the read point,
over a_in, is vn_in_uv. A settled calculation of the same network, which
uses no resistor value, and 2kT/Cp with Cp from the table stand beside it,
and the bench fails if the run leaves the 3-sigma range of the settled
figure for 50 reads (0.713 to 1.318) or the settled figure leaves 0.8 to 1.25
of 2kT/Cp.

``signoff sim signoff/summer.toml noise`` on the extracted summer of commit
808c454 gave 127.7 uV to 182.0 uV over the
20 points (worst at ff, 3.0 V, 125 C) against the 100 uV stretch row, which
stays unmet as the sizing expected. At tt the run read 153.5 uV, the settled
network 153.2 uV and 2kT/Cp 147.0 uV (Cp 383.7 fF). The settled network lies
4 % above 2kT/Cp at every corner, because the top-plate capacitance to ground
(Ct1, Ct2, about 85 fF a half) is in Cp but takes its own sample in ph2. On
the ideal 4:1:2:1 island the settled calculation gives 191.4 uV at 300 fF and
125 C, the sizing's figure. Runs of 1000 reads at a 0.05 ns, 0.1 ns and
0.2 ns step read 153.8 uV, 149.0 uV and 151.6 uV (each within 3.4 uV), and
with the full 400 ns timing 145.4 uV and 155.6 uV for two seeds. The reduced
network leaves out signal dependence of the conductances, flicker noise,
injection, and the device capacitance at corners other than tt.

Solver and step
---------------

Extracted runs use KLU (``.options klu``) and a 1 ns step, and the first
look interpolates the gate probes onto a 0.1 ns grid after the run, so that
the overlap check keeps its resolution. One run of the input path at tt on
the extracted netlist of commit 500f7e0 took 235.5 s with the default solver
and a 0.1 ns step, and 13.5 s with KLU and a 1 ns step, with a_in 1.0562412
and 1.0562026 (-3.9e-5). The same
comparison on the extracted netlist of commit ee23830 (``make solver-check``,
with three other simulations sharing the machine) took 297.4 s and 19.1 s,
with a_in 1.0001210 and 1.0000940 (-2.7e-5, against a limit of 1e-4). The
first look at the eight corners took 14.4 core-minutes with ngspice on the
first split layout.

Hand-over views
---------------

Four views let the summer be used without its sources. Each is checked in
``make test``, and the figures below are from ``make symbol``,
``make verilog-a`` and ``make lef`` on commit 7e9ac14 unless a figure names
another run.

.. list-table::
   :header-rows: 1

   * - view
     - file
     - check
   * - xschem symbol
     - views/summer.sym, used by views/summer_tb.sch
     - ``make symbol``, a_in within 0.1 % of the coef bench at tt
   * - LEF abstract
     - views/summer.lef, written by views/lef.tcl
     - signoff's lef and rebuilt checks
   * - Verilog-A model
     - views/summer.va
     - ``make verilog-a``, each coefficient within 0.2 % of the coef bench
       at tt
   * - datasheet
     - doc/datasheet.md, written by views/datasheet.tcl
     - tests/datasheet.test rewrites it from the kept sign-off run

``make coef-tt`` runs the coef bench on the extracted summer at tt (27 C,
3.3 V) once, and the symbol and the model are compared with its figures.

Symbol
~~~~~~

The symbol is of type primitive with the format ``@name @pinlist summer``,
so xschem writes a call of the subcircuit summer in the port order of the
schematic and looks for no summer.sch. Inputs are on the left, the summing
nodes on the right, vdd and vcm on top, and vss and the phases below. The
testbench holds the coef bench's input-path experiment: every input through
1 kOhm, 50 fF on sump and sumn, the phase generator as a symbol stored in the
schematic, and inp - inn at +0.5 V and then -0.5 V, read 10 ns after ph1_on
falls. benches/symbol.tcl writes the corner's model file into the run folder,
netlists the schematic with xschem in batch mode, checks the call of summer,
runs ngspice on the extracted summer and checks that both reads fall in
their windows. The testbench read a_in 0.9999054 against 0.9999065 from the
coef bench (-0.00011 %), and the symbol step took 5 s.

The testbench drives each input from its own source to ground at
vdd/2 +- 0.25 V. With the input sources stacked on the vcm source and written
after it in the netlist, the KLU transient of the extracted summer took
22,048 Newton iterations over its first 3 ns against 50 in the other order.
The coef bench does not meet this because its sources come before the
supplies.

LEF abstract
~~~~~~~~~~~~

views/lef.tcl reads the built GDS in Magic, takes the port order from the
summer's entry in signoff/summer.toml, sets the class and use of each port
and writes the abstract with ``lef write -hide``. Every piece of metal that
is not a pin lies under an obstruction on its own layer. The abstract is
CLASS BLOCK, 114.71 um by 103.43 um, with its origin at 17.75 um and
3.33 um, and the same layout gives the same file byte for byte.

.. list-table::
   :header-rows: 1

   * - pins
     - layer and edge
     - direction and use
   * - vdd
     - metal1, left
     - inout, power
   * - vss
     - metal1, bottom
     - inout, ground
   * - vcm
     - metal4, bottom
     - inout, signal
   * - inp, inn, l1p, l1n, l2p, l2n, ph1, ph2, ph1d, ph2d
     - metal4, bottom
     - input, signal
   * - sump, sumn
     - metal5, left and right
     - output, signal

The bottom pins end 0.13 um inside the boundary, because the p-well reaches
below the metal. vdd and vss are short metal1 pins at the edge, so a power
grid of a placement must be routed to them. The abstract carries no timing
view, and the GDS, which a placement also needs, is built by
``make layouts`` and never committed. In a trial outside the project,
OpenROAD read the abstract with sky130_fd_sc_hd's technology LEF, placed it
and routed 13 signal nets to it with no DRC error. LibreLane itself was not
run. Magic 8.3.629 did not return from ``port NAME make`` on this layout, so
the script sets the ports from the labels that the layout generator draws.

Verilog-A model
~~~~~~~~~~~~~~~

Each half of the model is the switched-capacitor network of the schematic,
with the same phases, capacitors defined by their charge and switches that
are smooth conductances of 250 Ohm on and 1 TOhm off around half of vdd.
From the island total c_total (2.4 pF) the model sets Cf1 = a_in c_total / 2,
Cf2 = a_l1 c_total / 2, Cf3 = a_l2 c_total, and Cp to the rest after cq,
the load on each summing node that the coefficients assume. The sum is
frozen when ph1 opens the bottom plates of Cf1 and Cf2. These plates carry a
capacitance to vss that gives l2 the window gain l2_window_gain, and a window
gain outside a_l2 to Cf3 over the island without Cf1 and Cf2 is refused. The
offset sits on the reset level of sump and sumn.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - source
   * - a_in, a_l1, a_l2
     - 0.9996176, 0.2502343, 0.2499287
     - mean of the four tt points of gain_in, coef_l1 and coef_l2 in the
       signoff run in CI on commit 6953b4a
   * - vos_in_mv
     - 0.127087
     - mean of the four tt points of offset_sys, same run
   * - vn_in_uv
     - 154.2277
     - mean of the four tt points of noise, same run
   * - l2_window_gain
     - 0.5858652
     - the coef bench at tt
   * - cq
     - 50 fF
     - the load of the benches

``make verilog-a`` compiles the model with OpenVAF (0.4 s) and runs the coef
bench on it through a wrapper, benches/summer_va.spice, that gives the coef
bench the gate nets it probes.

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - extracted summer
     - difference
   * - a_in
     - 0.9996178
     - 0.9999065
     - -0.0289 %
   * - a_l1
     - 0.2502342
     - 0.2502697
     - -0.0142 %
   * - a_l2
     - 0.2499284
     - 0.2499004
     - +0.0112 %
   * - vos_in_mv
     - 0.1269485
     - 0.1252617
     - +1.35 %
   * - l2_window_gain
     - 0.5858654
     - 0.5858652
     - 0.0000 %

The differences of the coefficients are those of the tt mean from the point
at 27 C and 3.3 V. The bench also reads every parameter back within 1 %. With
a_in set to 0.9 the model read 0.8999993 and the bench failed at -9.99 %.

ngspice gives an OSDI model no transient noise, so the kT/C noise of the
model exists only in ``.noise``. A white source on each reset level behind a
100 kHz low pass carries it, and with ph2 held the output noise of
``.noise`` referred to the input read 154.17 uV against the parameter. That
figure checks the model against its own transfer factor, not against an
independent run. ``.noise`` does not run with KLU, so its deck uses the
sparse solver. The model leaves out the delay of the phase drivers, the
power from vdd, the signal-dependent injection, the top-plate capacitance to
vss, real settling and the corners.

OpenVAF refused ``$random`` and ``last_crossing``, crashed on
``laplace_nd``, compiled ``@(cross)`` into a body that runs at every
evaluation, gave wrong results with ``transition``, and compiled
``absdelay`` into a library that stopped ngspice 45 with a segmentation
fault, which is why the model is a charge network and not a sampled
description.

Datasheet
~~~~~~~~~

doc/datasheet.md and its two pictures are written by ``make datasheet-doc``
from the tables of the signoff run in CI on commit a1fd67d, kept in
tests/fixtures/signoff_a1fd67d/. Its values of the summer's rows are byte for
byte those of the run on commit 6953b4a, from which the model's defaults are
taken. views/datasheet.tcl reads the table, the values
and the locked limits, and fails on a missing file, column or row, or on a
value or status it cannot read. It judges no limit and copies the statuses of
the sign-off. The picture of the layout is rendered by KLayout from the built
GDS and the plot by gnuplot, and the text of the page is the same byte for
byte from the same run, which tests/datasheet.test checks against the
committed page. ``make test`` writes the datasheet of its own sign-off into
build/datasheet/.
