Phase generator
===============

The phase generator drives ph1, ph2, ph1d and ph2d of the summer in every
bench. It is an XSPICE digital model. A d_osc runs the generator's own clock
of one step, and one d_fdiv a phase divides it by the period in steps, with
the active width as its high count and a start count that places the rise.
A dac_bridge turns the four digital outputs into 0 V and vdd with 2 ns edges.
models/phasegen.tcl checks the settings and writes the subcircuit, and
models/phasegen.spice is its output at the default settings, committed with
it. A behavioural Verilog model of the same generator (models/phasegen.v)
runs stand-alone in Icarus.

.. code-block:: spice

   .include models/phasegen.spice
   xgen ph1 ph2 ph1d ph2d phasegen

The bridge reads the parameter vdd of the deck for its high level.

Settings
--------

Every setting is in ns and must be a whole number of steps.

.. list-table::
   :header-rows: 1

   * - setting
     - default
     - meaning
   * - step
     - 1
     - period of the generator's own clock
   * - period
     - 400
     - one sampling cycle (2.5 MHz)
   * - width1, width2
     - 170, 170
     - active widths of ph1 and ph2
   * - delay1, delay2
     - 25, 15
     - time by which ph1d and ph2d fall after ph1 and ph2
   * - gap
     - 10
     - time from the fall of ph1d to the rise of ph2

ph1 and ph1d rise at the start of the period, and ph2 and ph2d rise together
at width1 + delay1 + gap. The closing gap, from the fall of ph2d to the next
ph1, is what the period leaves. The defaults give the plan's clock table.

.. list-table::
   :header-rows: 1

   * - phase
     - rises
     - falls
   * - ph1
     - 0 ns
     - 170 ns
   * - ph1d
     - 0 ns
     - 195 ns
   * - ph2
     - 205 ns
     - 375 ns
   * - ph2d
     - 205 ns
     - 390 ns

The plan's text says that ph2d falls 25 ns after ph2, as ph1d does after
ph1, but its table puts the fall of ph2d 15 ns after ph2. The table binds.
With a 25 ns ph2d delay, the 400 ns period and 170 ns widths, ph2d would fall
at 400 ns as the next ph1 rises, which the generator refuses. The two delays
are therefore separate settings.

Refused settings
----------------

A setting is refused with a message that begins ``phasegen: refused:``
before any subcircuit is written or any simulation starts. This happens when
a setting is missing, unknown, not a number, negative, zero or not a whole
number of steps, and when a delayed phase reaches the other pair. A gap of
zero makes ph1d fall as ph2 rises. A closing gap below one step makes ph2d
reach the next ph1, so that at the defaults a ph2d delay of 24 ns passes and
25 ns, the whole time from the fall of ph2 to the next ph1, is refused. The
rule applies to the generator's outputs. The gates inside the summer are
held to it by the overlap checks of the first look and of the coef bench,
because driver skew adds to what the generator gives.

Edge bench
----------

``make phasegen`` runs the generator alone for three periods at tt with a
10 fF load on each phase and measures the eight edges of the third period at
half of vdd, less half the 2 ns ramp. Each edge must lie within half a step
of the generator's own edges, and each level within 1 mV of 0 V and vdd. A
divider counts from the clock edge after its count wraps, so each start
count is set one step past the phase's start. The edges then lie 1 ps after
the table (the bench in tests/phasegen.test), and a start count one step
off puts every edge 1.001 ns late and fails the bench (the planted case in
the same file).

Icarus model
------------

models/phasegen.v counts its own clock of one step, with the settings as
parameters, and holds every phase low and raises ``refused`` for a refused
setting, with the same rules. ``make phasegen-icarus`` compiles its testbench
for a fixed list of settings, among them both sides of each boundary, and
checks each edge of the third period and the non-overlap of the two pairs,
and compares the edges and refusals with models/phasegen.tcl.

First look on the generator
---------------------------

The first look drives the summer from the generator. At tt on the extracted
summer the coefficients moved by less than 0.01 % from the pulse-driven run
on commit 389f1e4.

.. list-table::
   :header-rows: 1

   * - path
     - pulse sources
     - generator
     - change
   * - a_in
     - 0.999845
     - 0.999906
     - +0.006 %
   * - a_l1
     - 0.250265
     - 0.250270
     - +0.002 %
   * - a_l2
     - 0.249901
     - 0.249899
     - -0.001 %

Both columns come from ``tclsh benches/first_look.tcl -netlist
build/extracted/summer.spice -corner tt -ideal yes``, the pulse sources on
commit 389f1e4 and the generator on the commit that added it, each with six
runs of ngspice (50.5 s in all with the generator). The pulse sources began
their first rise at 0 ns, while the generator starts with ph1 and ph1d high,
and every later edge of the two agrees within 1 ps, so the read point of the
third cycle sees the same phases.
