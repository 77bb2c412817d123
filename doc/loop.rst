Loop model
==========

The summer feeds the quantizer of a second-order CIFF modulator whose
quantizer is a 4-bit noise-shaping SAR with error feedback 1 - 0.85 z^-1.
loop/ciff2.py runs that loop sample by sample in Python with numpy, with the
three coefficients of the summer as its inputs, and reports the in-band SQNR
with the ideal coefficients (1, 0.25, 0.25), with the given ones, and their
difference. The coef bench of the sign-off feeds it the coefficients of the
extracted summer at each of the 20 points.

Loop
----

The first integrator takes u - v with a gain of 2 and a delay, the second
integrates the first without a delay, also with a gain of 2, and the summer
forms w = a_in u + a_l1 y1 + a_l2 y2 - 0.85 e[n-1] in front of the quantizer,
where e = v - w is the error of the previous conversion. With the ideal
coefficients the loop filter is L = (1.5 z^-1 - 0.5 z^-2) / (1 - z^-1)^2,
the STF is 1, and

    NTF = (1 - z^-1)^2 (1 - 0.85 z^-1) / (1 - 0.5 z^-1 + 0.5 z^-2)

The quantizer is mid-rise with 16 levels at odd sixteenths of a full scale
of 1 (a step of 0.125), so a -6 dBFS sine has an amplitude of 0.501.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - sample rate, OSR, band
     - 2.5 MHz, 62.5, 20 kHz
   * - stimulus
     - -6 dBFS sine in bin 76 of 2^16 (2899.17 Hz), after 1024 settling samples
   * - window
     - periodic Hann
   * - signal and noise bins
     - 75 to 77, and 2 to 524 without them
   * - seeds
     - 1 to 128, each drawing the phase of the sine and the start of the
       error-feedback register; the integrators start at zero

The SQNR of one record scatters by 0.45 dB (1 sigma over seeds 1 to 1024), so
each figure sums the signal and noise powers of 128 records before the
ratio. Over blocks of 128 seeds, sqnr_loss_db scattered by 0.015 dB at tt
and by 0.035 dB to 0.054 dB with a_l2 at 0.252 or 3 % off. One call at tt
takes 8 s to 11 s on one core. The model also prints sqnr_loss_linear_db,
the loss computed from its own NTF and STF with a white error, which has no
scatter.

With the ideal coefficients the largest |w| was 0.797 of full scale, and no
sample overloaded at -6 dBFS with the ideal coefficients or any one
coefficient 3 % off either way (largest 0.809 with a_l2 3 % high). At
-3 dBFS one of eight seeds overloaded once, and at -1 dBFS the loop was
unstable.

NTF
---

The model's NTF comes from its own loop code, run with the quantizer
replaced by an additive input, as the impulse response evaluated at each
frequency. loop/test_ciff2.py compares it with the hand values within
0.1 dB and with the formula, which it derives again from the integrator
gains.

.. list-table::
   :header-rows: 1

   * - frequency
     - hand value
     - model
   * - 1 kHz
     - -120.5 dB
     - -120.468 dB
   * - 20 kHz
     - -68.0 dB
     - -68.020 dB
   * - 625 kHz
     - +11.4 dB
     - +11.392 dB

The model and the formula agree within 0.001 dB. Integrator gains of 2 and 1
give -114.45 dB, -61.99 dB and +7.41 dB, which miss the bar, as do gains of
1 and 2 and an error feedback of 0.8.

Coefficient errors
------------------

In the band the double integrator dominates the loop filter, so the in-band
NTF scales as 0.25 / a_l2 and the signal transfer hardly moves. A 3 % error
of a_l2 should then change the SQNR by 20 log10(1.03) = 0.257 dB, and errors
of a_in and a_l1 should change it far less. The unit tests hold the
simulated loss within 0.1 dB of the hand estimate for a_l2 and within
0.15 dB of zero for a_in and a_l1.

.. list-table::
   :header-rows: 1

   * - case
     - simulated loss
     - linear loss
     - hand estimate
   * - a_l2 3 % low
     - 0.2022 dB
     - 0.2648 dB
     - 0.2646 dB
   * - a_l2 3 % high
     - -0.3022 dB
     - -0.2570 dB
     - -0.2567 dB
   * - a_in 3 % low and high
     - -0.0505 dB, -0.0566 dB
     - 0.0000 dB
     - about 0
   * - a_l1 3 % low and high
     - -0.0402 dB, -0.0363 dB
     - +-0.0002 dB
     - about 0

The simulated losses share an offset of about -0.05 dB because the ideal
loop reads low over seeds 1 to 128. That offset is about 1 to 2 sigma of the
scatter of a 128-seed figure, so the 0.1 dB bar on the a_l2 case passes by
only 0.038 dB and 0.054 dB with this seed list.

Loop figures in the coef bench
------------------------------

The sqnr_loss row reads coef.sqnr_loss_db, so the loop model runs inside the
coef bench on the coefficients of its own deck. At a corner, where signoff
sets no seed, benches/coef.tcl writes the three coefficients to
coefficients.txt in the folder loop of its run folder and runs the model
there through benches/loop.tcl. A mismatch sample runs no model, because no
sampled row reads its figures. The bench prints the model's figures after its
own, and fails when the model or any of its lines fails, and when
sqnr_loss_db differs from sqnr_ideal_db - sqnr_db by more than 1e-3 dB. A
run with a gate overlap or a misplaced read fails before the model runs.
sqnr_loss_db is signed. Where a_l2 of the extracted summer is above 0.25
(the ss points read about 0.252) the loop with the given coefficients is
better than the ideal one and the figure is negative, so the bench lists it
in as_printed.

In the CI run of commit 434550a, held to two cores, sqnr_loss_db read
-0.0606 dB to 0.1224 dB over the 20 points, worst at ff, 3.0 V, -40 C,
against the 1 dB stretch row. sqnr_loss_linear_db read -0.0694 dB to
0.0910 dB, the highest at the ff points where a_l2 reads 0.2474 to 0.2477.
The model took 6 s to 7 s of each corner's run, by the times of its files in
the run folders. ``make coef-tt`` runs the bench with the model at tt.
