Design review
=============

The plan of the modulator was reviewed against the specification before any circuit was drawn. Each finding
below names the case that failed, its severity, what changed and the test or run that covers it now. A later
part that was not built yet stood in ``signoff/pending`` until it landed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The bit was strobed mid-period and registered a full period later, so the CBSS pulse sat a whole
       period after its strobe. Two DAC coefficients could not restore the noise transfer function (62 to
       64 dB SQNR at -6 dBFS).
     - Serious
     - The strobe and the retimed phase act on the cosine plateau, and the steering follows the SR latch
       directly, so the pulse is centred half a period after its strobe. Quantization noise is budgeted at
       120 uV, with direct feedback of the previous bit as the fallback.
     - ``dac`` prints the steering edge against the plateau, and the model bench takes it with the plateau
       half-width for ``model_sndr`` and ``model_sndr_no_jitter`` at each corner.
   * - R2
     - With a 90 degree filter lag, the cosine never reached the clipping levels at ss_cold or at the hot,
       high-RC, low-supply crossing, so the half-period charge fell 5 to 14% short.
     - Serious
     - Filter poles three to five times above 16 MHz, 0.65 to 0.95 V at the buffer input, a complementary
       input pair, no junction on the AC-coupled node, and the strobe delayed onto the plateau centre.
     - ``cosine_loop`` prints amplitude, plateau half-width, levels and lag at each corner.
       ``dac_coefficient`` at every corner.
   * - R3
     - A mismatch m between positive and negative half-period charge folds the noise near fs/2 into the
       band. At the row's 0.5% this costs 7 to 8 dB of SNDR, and the model had no such term.
     - Serious
     - Mean plus three sigma of m is budgeted at 0.05%. Both arrays act in every half-period, so capacitor
       mismatch moves only the common mode, and VR and VRB come from identical paths.
     - ``dac`` compares rising and falling half-periods for the same bit over 30 seeds
       (``dac_half_period_mismatch``). The model takes m from the corner's dac run (``model_sndr``), and
       ``make model-sweeps`` records the SNDR against m in the datasheet.
   * - R4
     - The product of R_in and C_dac1 moves from +24% to -21% at the locked corners and from +36% to -28%
       at the crossings, which puts the density at +0.25 FS outside its window at the crossings and
       overloads the loop at +-1.0 V where full scale shrinks.
     - Serious
     - Large MIM units, the typical full scale centred in its window, a usable input range of +-0.65 V in
       the datasheet, and the crossings run with any miss listed. A trim of R_in is the mend if the
       crossings must hold.
     - ``density`` and ``density_typ`` in CI. The crossing runs are recorded in the datasheet.
   * - R5
     - A shunt mux ahead of R_in left 9% of a driven input on the integrator, and no run entered test mode.
     - Serious
     - The mux sits at the virtual-ground end of R_in and swaps in a matched resistor from VCM, each gate
       below 0.3% of R_in.
     - ``testmode_density`` (whole modulator, TEST high, inputs at +FS through 100 ohm).
   * - R6
     - Seeded offset and DAC runs started from a railed first integrator, because OTA1 has no DC feedback.
     - Serious
     - The offset comes from an operating point of int1_core in a fixture closed at DC. The DAC run first
       started from a set state with a + - - + bit pattern; it now runs the whole loop on a slow input, whose
       comparator holds both integrators in range (U1).
     - ``int1_offset_sigma`` and ``dac_half_period_mismatch``, each printing its starting output level.
   * - R7
     - The CPU time of CI did not fit 30 minutes on 8 cores.
     - Serious
     - A table of benches, corners, samples and CPU minutes, with operating points for offset and short DAC
       samples.
     - The CPU time of each bench is compared with the table at each landing.
   * - m1
     - A bias source of 10 uA with 1 Mohm in parallel lost 7% at a diode-connected pin.
     - Minor
     - The bench source has 10 Mohm and 1 pF.
     - Every whole-modulator bench uses that source.
   * - m2
     - Plateaus within 0.3% did not fit the 0.5% swing budget.
     - Minor
     - Plateaus are held within 0.25%.
     - ``cosine_loop`` and ``startup`` use the 0.25% window.
   * - m3
     - ``.noise`` cannot show buffer noise that the steering folds down from 16, 48 and 80 MHz.
     - Minor
     - The model adds it from the buffers' noise densities at those frequencies, taken with each buffer
       resting on a plateau (M2).
     - ``buffer_noise`` in the model bench at each corner.
   * - m4
     - ``density_typ`` and ``int1_offset_sigma`` are schematic rows, but run on the extracted core once it
       is drawn.
     - Minor
     - Kept, because it is stricter. ``signoff sim --schematic`` records the schematic figures.
     - The README records both, from the CI run and from ``signoff sim --schematic``.

Second review of the plan
-------------------------

A second reading of the plan and the specification found three more cases. They were checked against the
circuits as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Steering is bit XOR phase, so an array moves between the virtual grounds only when a bit repeats.
       Each move carries C_dac times OTA1's offset, so a 2.4 mV offset injects a charge whose rate follows
       the repeat rate of the bitstream, which rises with the signal's magnitude. The second harmonic is
       about 0.24 mV peak, worth about 2 dB of SNDR, and the + - - + pattern of ``dac`` cancels it.
     - Serious
     - The two arrays' top plates are shorted on every plateau, so the charge is the same on every clock
       (V3 below).
     - ``dac_repeat_charge``. The model carries the corner's repeat-dependent charge and OTA1's offset at
       three sigma.
   * - S2
     - The BS register clocked on CLK rising sampled the SR latch while it could still change, at ss_cold
       with 55% duty, so BS and the DAC could disagree.
     - Serious
     - The SR latch is captured on the strobe's falling edge and the capture is registered into BS on the
       next CLK rising edge.
     - The clock generator's development bench at 45, 50 and 55% duty at each corner, recorded in the
       datasheet.
   * - S3
     - The strobe delay was a chain of standard cells, which follows the transistors, while the cosine lag
       follows the passives. At slow transistors with low passives the steering would move several
       nanoseconds off the plateau centre.
     - Serious
     - The strobe delay is a half-size replica of the cosine filter, in the same res_high_po and MIM, sliced
       at VDD/2, so it follows the lag across the passive corners.
     - ``dac`` prints where the steering edge falls on the plateau at every corner. The strobe against the
       plateau centre at both passive crossings is recorded in the datasheet.

Review of the first landing
---------------------------

The first transistor-level landing was read again against the specification before the first integrator
was drawn. Each case below was reproduced with a run, and the fix was made in the circuits before the
drawing, so the core was drawn once.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - CI took 218 CPU-minutes, about 110 of the 120 minutes that a 2-core machine allows, before the
       extracted core. A 20-clock profile of the whole modulator spent 3.6 s of CPU a clock, 75% of it in
       device evaluation, and 232 of its 431 transistors were logic. Magic's extraction then doubled the
       device count of OTA1, because it writes every finger as a device.
     - Serious
     - The cosine filter drivers are nf-finger inverters, the transient decks run KLU with bypass, the
       whole-modulator benches start from a set state with 8 clocks of settling, the DAC bench runs 24
       clocks, and the extracted fingers are merged back into multi-finger devices before simulation.
       Looser time-step control brought wrong decisions back and was not kept.
     - ``wrong_decisions`` (0 at every corner) and the CPU table of the README, from the CI log.
   * - V2
     - OTA1 keeps half its gain only within about 0.21 V per side, while the first integrator swung to
       1.10 V differential at +0.5 FS. On the extracted leaves the DAC charge moved by 1.15%, 0.28% and
       2.50% over that range, and OTA1's static error departed from a line by 784, 259 and 1555 uV (tt,
       ss_cold, ff_hot).
     - Serious
     - C_int1 is 20 units a side with R_2 at a quarter, which keeps the loop coefficients and swings the
       first integrator a quarter as far. At ff_hot, +0.5 FS still reaches 0.55 V, where the loaded gain
       of 73 compresses, so both rows miss there. A resistive common-mode sense was tried and not kept.
     - ``int1_charge_spread`` and ``int1_static_departure`` (``int1_linearity``). Both ff_hot figures are
       listed in ``signoff/pending``.
   * - V3
     - OTA1's offset moved C_dac1 times the offset only when a bit repeated (S1), 0.26% of the DAC step at
       three sigma.
     - Serious
     - Both arrays are let go at the strobe, their top plates are shorted on the plateau and they are
       joined again once the bit has settled, so the offset moves the same charge on every clock. The
       clock generator makes the window break-before-make and holds the steering back by one slow stage.
     - ``dac_repeat_charge`` over 30 seeds, and the clock generator bench, which counts any steering move
       outside the window.
   * - V4
     - ff_hot read 0.660 against 0.665, and the slow, cold, low-passive crossing 0.668.
     - Serious
     - R_in is 3% longer, which centres the full scale between the corners.
     - ``density`` at the three corners, and ``make crossings`` at the four crossings and three seeds,
       recorded in the README.
   * - V5
     - The half-period mismatch read 0.04, -0.07 and 0.14% without mismatch and -0.20 to +0.35% over 30
       seeds, against a 0.05% budget.
     - Serious
     - Three causes were found. OTA1's charge followed its output level, which the DAC pattern visited
       unequally (fixed with V2). The DAC bench's buffer inputs started about 10 mV off their mean, which
       skews the edges by about 0.06% per millivolt while it decays (the bench now starts them there). In the
       drawn array the switches' gate lines coupled unequally into the two top plates, which read -0.54%
       (the switch block is now mirrored and the top-plate buses shielded).
     - ``dac_half_period_mismatch``, and the figure of each corner in the README.
   * - V6
     - Read only at mid-scale, the cosine buffers' margin fell to 46.7 deg at ff_hot near VREF, where an
       output device leaves saturation.
     - Serious
     - A 45 uA steer sink; a smaller PMOS fold node.
     - ``buffer_pm`` at six output levels.
   * - V7
     - +-0.65 V was stated as usable everywhere; at -40 C on a fast part (full scale 0.749 V) it overloads
       the loop.
     - Minor
     - The range is stated at the three corners.
     - The datasheet's drift table.

Review of the model
-------------------

The real-number model put each block figure into the SNDR budget, which showed four more cases, and
its comparison with the whole transistor modulator a fifth.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The dac run read the half-period mismatch m at -0.17% at tt and +0.18% at ff_hot, which cost the model
       2 to 3 dB and put ``model_sndr`` at 65.9 dB at ff_hot. The same runs with a tenfold tighter solver
       tolerance read -0.13% and -0.06%, so most of the figure was the solver's step control.
     - Serious
     - The dac deck caps the time step at 0.25 ns, which reads -0.12% and -0.07% and agrees with the tighter
       tolerance within 0.01% at no extra CPU time.
     - ``dac_half_period_mismatch`` and ``model_sndr`` at every corner.
   * - M2
     - ``.noise`` of a cosine buffer at rest at mid-level gave 47 to 58 nV/rtHz near 16, 48 and 80 MHz, or
       92 uV folded into the band, three times the plan's estimate.
     - Serious
     - The DAC samples the buffer only on its plateaus, where the output stage rests on VREF or ground and
       the loop's noise does not reach the output. Held at each peak of a 0.8 V cosine the buffers give 1 to
       4 nV/rtHz, or 4 to 5 uV in the band.
     - ``buffer_noise`` in the model bench.
   * - M3
     - The specification allows a half-period mismatch of +-0.5%, but the model loses about 3 dB of SNDR at
       0.2% and 8 dB at 0.5%.
     - Serious
     - The plan's budget of 0.05% for mean plus three sigma stands as the design target, and the model takes
       the measured m at each corner. The row's limit is the specification's and is not changed here.
     - ``make model-sweeps`` (SNDR against m in the datasheet).
   * - M4
     - The loop is quantization-limited near 69 dB at -6 dBFS, so the stretch row of 72 dB without jitter is
       out of reach of this noise transfer function.
     - Minor
     - None. The plan's fallback, a direct feedback of the previous bit to the comparator, is not built,
       because the binding row holds.
     - ``model_sndr_no_jitter`` is printed at every corner.
   * - M5
     - The whole transistor modulator read 62.0 dB over 4096 clocks at -6 dBFS, where the model on the same
       input, length and parameters, without noise, read 69.4 dB.
     - Serious
     - Found and fixed. A per-clock fit of the first integrator in a record of the loop's nodes left an
       error of 1900 ppm of a step a clock, and the product of this bit, the last bit and OTA1's
       virtual-ground difference took it to 110 ppm: the equaliser pulse peaked at 1.2 V in the whole
       modulator, so the top plates carried that difference across each toggled bit. The clock generator's
       window now has five stages and EQ a NOR3 of drive 2; the fit on the new circuits leaves 250 ppm with
       no such term. A 2048-clock record on the mended circuits reads 67.4 dB once the three BS bits that the
       solver flipped are taken from the steering (U3), against the quiet model's 69.6 dB median over
       offsets. The 4096-clock record on the present decks (0.5 ns step cap, commit 9118311) reads 67.1 dB as
       recorded against a median of 70.0 dB over offsets (64.9 to 75.9 dB).
     - ``equaliser_swing`` at every corner; ``make loop-fit`` and ``make transistor-sndr``, outside CI.


Review of the plan's additions after the model landed
------------------------------------------------------

The plan gained a full-scale trim, the measure mode of the test-mode logic and the drawn top. T1 and T2 concern
the drawn top and its CPU cost, and stay open until the whole modulator is drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T3
     - A longer R_2 does not cure OTA1's static departure at ff_hot (113 to 313 uV at 150 kohm against 60),
       because it comes from OTA1's output resistance falling where y1 reaches 0.55 V, and R_2 C_int2 short at
       ff_hot underdamps the loop (coefficient ratio 1.24 against 1.53 at tt).
     - Serious
     - Not fixed. The trim of R_2 that would restore the ratio is not merged, because its ladders and decoders
       tripled the cost of a clock (doc/failures.md). ``int1_static_departure`` reads 872 uV at ff_hot and 18 uV
       at tt and ss_cold (CI run of commit 2b8680f), listed with its attempts.
     - ``int1_static_departure`` and ``int1_charge_spread`` at every corner, untrimmed.
   * - T4
     - The test-mode logic had no measure input and no count output, so the tester could not count with the
       input applied.
     - Minor
     - rtl/testmode.sv takes measure at the start, holds TEST low for that run from a flip-flop, and reports
       the ones on count[12:0] with done. Pass stays low after a measure run.
     - ``logic_bench`` (39 checks, with TEST on every clock of a measure run, count against the model's ones at
       +0.5 V and -0.5 V, restarts between the modes and measure changing during a run), ``logic_reset`` with
       count, and ``flow`` at both corners.
   * - T5
     - One count cannot separate offset from full scale: at +0.5 V a code step moves the 4096-clock count by
       about 24, and OTA1's three-sigma offset by 7 to 12.
     - Minor
     - The search works on the difference of the counts at +0.5 V and -0.5 V. The measure mode gives both counts
       (3095 and 1001 on the model in the logic bench); the code that the search would set is not built.
     - ``logic_bench``'s measure cases. The search itself waits for the trim.
   * - T6
     - The test-mode resistor was not trimmed, so the test count reads OTA1's offset scaled by R_in over
       R_test, which the trim moves from 0.72 to 1.47.
     - Minor
     - The first cut of the trim gave the test resistor a copy of R_in's ladder on the same code. It is not
       merged (T3), and without a trim R_in and R_test stay equal.
     - ``testmode_density`` at tt, untrimmed.
   * - T7
     - Benches that trimmed at each corner's own temperature would never show the drift at a held code.
     - Minor
     - The first cut found the code at the corner's process and passives at 27 C, from R_in at every code and
       C_int1 in one operating-point sweep and the DAC coefficient, and ran the corner at its own temperature.
       It is not merged (T3).
     - ``density`` and ``density_typ`` at every corner, untrimmed.

Review of the model landing
---------------------------

A reading of the whole transistor modulator's long records against the model found that BS did not always
carry the bit that the loop had fed back, and a second draw of seeds put the half-period mismatch outside its
row while the model took none of it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - The half-period mismatch m over a second draw of 30 seeds read -0.49 to +0.55% at mean and three
       sigma (seed 7), outside the row's +-0.5%, with sigma 0.13 to 0.17% against the plan's 0.05%. The model
       took m from the nominal dac run only, so ``model_sndr`` described a part with no half-period mismatch,
       and at 0.45% it loses about 8 dB.
     - Serious
     - Most of that spread was the bench's. Its comparator took a bit pattern, so the second integrator ran out
       of range and the DAC steps drifted inside the counted clocks, and two pairs of steps gave the figure.
       The dac bench now runs the whole loop on a slow input and fits every counted step by least squares
       (tools/dac_fit.py); the same seeds read m within 0.0125% over 28 and 48 counted steps (doc/failures.md).
       The draws then held +-0.15% at tt and ss_cold but not at ff_hot (-0.104 to +0.178%), where four seeds
       left a large fit residual; switching the mismatch off block by block put those in the clock
       generator's timing, and the saved nodes showed the arrays joining 0.7 ns after EQ let go, on cosine
       buffers still ringing from EQ's release. The break before make now holds the join back by a slow
       stage, and the draws read -0.048 to +0.089% at tt (-0.057 to +0.082% on seed 7), -0.057 to +0.071% at
       ss_cold and -0.066 to +0.124% at ff_hot, with the nominal m within +0.036% at the three corners and
       the four crossings (commit 39ee080). The contribution table of single shifts (``make dac-contributions``) is
       limited by its replay's scatter of 0.01 to 0.03% and does not resolve m's sigma; a table by block
       (mismatch in one block at a time, over CI's 30 seeds) sums to 0.030% with the bench's floor of 0.011%
       counted once, against the 30 seeds' 0.023%, with each block near that floor, so no block dominates
       (signoff/pending). The
       model bench runs ten seeded dac runs at each corner and the model again with m at its nominal magnitude
       plus three sigma: 68.0, 67.7 and 66.4 dB at tt, ss_cold and ff_hot (CI run of commit 2b8680f).
     - ``dac_half_period_budget`` (+-0.15%, 30 seeds at tt) and ``dac_half_period_nominal`` (+-0.05%, every
       corner) in CI, and ``make dac-seeds`` at ss_cold and ff_hot; ``model_sndr_3sigma`` at every corner.
   * - U3
     - BS is not always the bit that the DAC delivered. A 4096-clock record at tt with a -6.3 dBFS sine read
       37.4 dB, and flipping the BS bit of clock 1568 (a 1 between two 0s) took it to 69.3 dB. No row compared
       BS with the DAC's bit, and 256 counted clocks rarely see a rate of about one in 3000.
     - Serious
     - There was no race. The record rerun to just past that clock with the bit path saved
       (``benches/modulator_bit.sp``) shows the capture flip-flop's output rising 0.6 ns before a strobe while
       its clock and its input were still, and the phase retiming flip-flop falling in the same time step: the
       solver flipped two idle flip-flops of the clock generator. A record at ff_hot had five such clocks in
       2048, each about 1 ns before a strobe. With the time step capped at 0.5 ns in place of 1 ns the same
       record had none, and the whole-modulator decks now take that cap (doc/failures.md gives the runs). The
       circuit was not changed: Q holds through the comparator's reset, and the BS register takes the capture
       20 to 26 ns after it at every corner and duty. The 4096-clock record at tt with the cap (``make
       transistor-sndr`` on commit 9118311) counted 0 clocks where BS and the steering differ and reads
       67.1 dB as recorded, inside the quiet model's spread over +-2 mV offsets (64.9 to 75.9 dB).
     - ``bs_against_dac`` (every counted clock of the modulator bench, every corner) and
       ``testmode_bs_against_dac``; ``bs_delivered_errors`` of the clock generator bench at 45, 50 and 55%
       duty and at 50% with 400 ps rms of edge jitter; the BS count of ``make transistor-sndr``.
