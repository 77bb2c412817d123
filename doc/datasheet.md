# Summer datasheet

The summer is the fully differential, passive summing node of a 3.3 V
discrete-time delta-sigma modulator on SKY130 (sky130A). It adds the modulator
input and the outputs of the two loop integrators by charge sharing on matched
MiM capacitors (cap_mim_m3_1), without attenuation. Thick-oxide nfet_g5v0d10v5
and pfet_g5v0d10v5 switches connect the capacitors, and inverters inside the
block buffer the four phases. The block contains no amplifier and is clocked
at 2.5 MHz.

The differential sum is

    Vsump - Vsumn = a_in (Vinp - Vinn) + a_l1 (Vl1p - Vl1n) + a_l2 (Vl2p - Vl2n)

with a_in = 1 and a_l1 = a_l2 = 0.25 by design.

![Layout of the summer, with the capacitor array at the top, the switch row below it and the driver row at the lower left](summer_layout.png)

## Ports

The ports of the subcircuit summer are, in order, vdd vss vcm inp inn l1p l1n
l2p l2n sump sumn ph1 ph2 ph1d ph2d. vdd, sump and sumn end on the left and
right edges of the block, and the other twelve ports end 0.13 um inside its
bottom edge.

| port | edge and layer | function |
|---|---|---|
| vdd | left, metal1, from the driver row's n-well ring | supply |
| vss | bottom, metal1, the switch row's p-tap ring | ground and substrate tie |
| vcm | bottom, metal4 | common-mode reference (VDD/2) |
| inp, inn | bottom, metal4 | modulator input |
| l1p, l1n | bottom, metal4 | first integrator output |
| l2p, l2n | bottom, metal4 | second integrator output |
| sump, sumn | left and right, metal5 | summing node to the quantizer |
| ph1, ph2, ph1d, ph2d | bottom, metal4 | non-overlapping phases, buffered inside the block |

## Operation

In ph2 and ph2d the input and l1 are sampled bidirectionally. Each of their
capacitors takes one side of its input on the top plate and the other side on
the bottom plate, which doubles the stored signal, and sump and sumn are reset
to vcm. In ph1 and ph1d the bottom plates go to vcm and the top plates join
the summing node, while the bottom plate of the l2 capacitor moves from vcm to
l2p (l2n in the n half). The charge of each half is shared on its island,
which joins sump or sumn with the top plates of that half.

The fall of ph1 releases the bottom plates from vcm and freezes the sum while
ph1d still holds the island together. The quantizer must decide in the window
between the fall of ph1 and the fall of ph1d. The benches read the sum as
V(sump) - V(sumn) 10 ns after ph1 falls at the switch gates.

### Settling of l2

l2p and l2n must settle before ph1 falls and hold until ph1d falls. The bottom
plate of the l2 capacitor stays on l2p and l2n until ph1d falls, while the
other bottom plates float, so a change of l2 in the decision window reaches
the held sum with a gain of about 0.59 at tt.

## Clocking

The period is 400 ns (2.5 MHz). ph1d rises with ph1 and falls 25 ns after it,
and ph2d rises with ph2 and falls 15 ns after it.

| phase | rises | falls |
|---|---|---|
| ph1 | 0 ns | 170 ns |
| ph1d | 0 ns | 195 ns |
| ph2 | 205 ns | 375 ns |
| ph2d | 205 ns | 390 ns |

Neither ph1 nor ph1d may overlap ph2 or ph2d at the switch gates inside the
block. The 10 ns gaps from the fall of ph1d to the rise of ph2 and from the
fall of ph2d to the next rise of ph1 must exceed the skew of the phase drivers
at ss, 3.0 V and -40 C, including the extra inverter on the pfet side.

Inside the block two inverters buffer each phase, and a third makes the
complement for the pfet gates of the transmission gates. The phases themselves
come from outside the block. The power row covers the drivers and switch gates
from the vdd pin, and the power of the phase generator is not included in it.

## Load

Each of sump and sumn carries Cq = 50 fF to vss, which stands for the
quantizer's input with its routing, and the figures below are measured with
it. Cq is part of the island that the drawn Cp completes, so a different load
moves all three coefficients by about the same factor. In the benches each
input is driven through 1 kOhm, and vcm is an ideal source at VDD/2.

## Corners

| corner | transistors | resistors and capacitors |
|---|---|---|
| tt | tt | typical |
| ss | ss | high |
| ff | ff | low |
| sf | sf | typical |
| fs | fs | typical |

The rows with corners are run at each corner at 3.0 V and 3.6 V and at -40 C
and 125 C, 20 points in all. The sign-off takes mm_in, mm_l1, mm_l2 and offset
over 40 fixed-seed mismatch samples at the typical corner.

## Specification

The figures are from the signoff run in CI on commit a1fd67d, on the netlist
extracted from the layout with its RC parasitics. Each row holds the worst
figure with the point where it fell, and the least and greatest figures over
its points or samples. The status is that of the sign-off.

| row | description | limit | worst | unit | where | least | greatest | status |
|---|---|---|---|---|---|---|---|---|
| gain_in | input-path gain, differential input to differential summing node (2 Cf1 / Ctot) | at least 0.97, at most 1.03 | 0.99302 | V/V | ff, 3.6 V, 125 C | 0.99302 | 1.0053 | met |
| coef_l1 | first loop-path coefficient, bidirectionally sampled (2 Cf2 / Ctot) | at least 0.2425, at most 0.2575 | 0.25143 | V/V | ss, 3.0 V, -40 C | 0.24879 | 0.25143 | met |
| coef_l2 | second loop-path coefficient, single-sided (Cf3 / Ctot) | at least 0.2425, at most 0.2575 | 0.2474 | V/V | ff, 3.6 V, 125 C | 0.2474 | 0.252 | met |
| settle_in | settling error of the input path 150 ns into each active phase, against the same step with 1.5 us phases | at most 0.1 | 0.00040829 | % | ss, 3.0 V, -40 C | 8.4656e-05 | 0.00040829 | met |
| settle_l1 | settling error of the first loop path 150 ns into each active phase | at most 0.1 | 0.0027687 | % | ff, 3.0 V, -40 C | 0.0011939 | 0.0027687 | met |
| settle_l2 | settling error of the second loop path 150 ns into each active phase | at most 0.1 | 0.0041957 | % | fs, 3.0 V, 125 C | 0.0027755 | 0.0041957 | met |
| mm_in | input-path gain mismatch: 3 sigma of 40 fixed-seed samples within 1% of the mean | at most 0.00333 | 9.9821e-05 |  | tt, sigma/mean of 40 samples | 9.9821e-05 | 9.9821e-05 | met |
| mm_l1 | first loop-path coefficient mismatch: 3 sigma within 1% of the mean | at most 0.00333 | 0.0002545 |  | tt, sigma/mean of 40 samples | 0.0002545 | 0.0002545 | met |
| mm_l2 | second loop-path coefficient mismatch: 3 sigma within 1% of the mean | at most 0.00333 | 0.00014677 |  | tt, sigma/mean of 40 samples | 0.00014677 | 0.00014677 | met |
| power | clock and switch power: mean power from the summer's VDD pin (phase drivers and switch gates) at 2.5 MHz | at most 15 | 10.867 | uW | ff, 3.6 V, 125 C | 6.0292 | 10.867 | met |
| area | layout area of the whole summer, guard rings and dummies included | at most 15000 | 11874 | um2 | the bounding box of summer | 11874 | 11874 | met |
| noise | input-referred sampled kT/C noise, differential, over one full cycle | at most 100 | 182.04 | uV rms | ff, 3.0 V, 125 C | 127.69 | 182.04 | missed (stretch) |
| offset | differential charge-injection offset referred to the input, 3 sigma about the mean of 40 fixed-seed samples; the offset_sys row holds the mean | at most 0.5 | 0.26278 | mV | tt, 3sigma of 40 samples | -0.0013232 | 0.26278 | met (stretch) |
| offset_sys | magnitude of the systematic differential offset referred to the input, without mismatch, at every corner | at most 0.5 | 0.16812 | mV | ff, 3.6 V, 125 C | 0.096105 | 0.16812 | met (stretch) |
| sqnr_loss | in-band SQNR of the behavioural loop with the extracted coefficients, below the loop with ideal ones | at most 1 | 0.123 | dB | ff, 3.0 V, -40 C | -0.0606 | 0.123 | met (stretch) |

Every binding row is met. Of the stretch rows, offset, offset_sys and
sqnr_loss are met and noise is missed. A stretch row is a goal beyond the
binding specification and gates nothing in the sign-off.

The noise row is the input-referred kT/C noise of one full cycle, about
2kT/Cp. In the modulator it enters at the quantizer and is shaped by the NTF.

## Coefficients over the corners

The coefficients are those of the rows gain_in, coef_l1 and coef_l2 from the
signoff run in CI on commit a1fd67d. The dashed lines are the limits of the
specification.

![a_in, a_l1 and a_l2 at every point, with the limits of the specification](summer_coefficients.png)

| point | a_in | a_l1 | a_l2 |
|---|---|---|---|
| tt, 3.0 V, -40 C | 0.9995741 | 0.2504481 | 0.2501263 |
| tt, 3.6 V, -40 C | 1.000101 | 0.2503103 | 0.2498981 |
| tt, 3.0 V, 125 C | 0.9995326 | 0.2501676 | 0.2498584 |
| tt, 3.6 V, 125 C | 0.9992627 | 0.2500113 | 0.2498321 |
| ss, 3.0 V, -40 C | 1.004633 | 0.2514298 | 0.2519972 |
| ss, 3.6 V, -40 C | 1.005277 | 0.2513179 | 0.2519937 |
| ss, 3.0 V, 125 C | 1.004808 | 0.2511928 | 0.2518648 |
| ss, 3.6 V, 125 C | 1.004569 | 0.251049 | 0.2518988 |
| ff, 3.0 V, -40 C | 0.9935889 | 0.2492919 | 0.2476802 |
| ff, 3.6 V, -40 C | 0.9939987 | 0.2491225 | 0.2474466 |
| ff, 3.0 V, 125 C | 0.9933124 | 0.2489566 | 0.2474335 |
| ff, 3.6 V, 125 C | 0.9930239 | 0.2487919 | 0.2473983 |
| sf, 3.0 V, -40 C | 0.9994003 | 0.2505027 | 0.2504665 |
| sf, 3.6 V, -40 C | 1.000192 | 0.2503933 | 0.2500043 |
| sf, 3.0 V, 125 C | 0.9998748 | 0.2502895 | 0.249975 |
| sf, 3.6 V, 125 C | 0.9997482 | 0.2501362 | 0.2498827 |
| fs, 3.0 V, -40 C | 0.9995684 | 0.250366 | 0.2499403 |
| fs, 3.6 V, -40 C | 0.999797 | 0.2501869 | 0.2498519 |
| fs, 3.0 V, 125 C | 0.9989951 | 0.2500144 | 0.2497756 |
| fs, 3.6 V, 125 C | 0.9987554 | 0.2498863 | 0.2498061 |
