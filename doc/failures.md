# Design failures

Each entry names what failed in simulation, why, and what was changed. All runs are schematic runs with the
kit's models.

## Comparator

**The SR latch held one state at +-1 mV.** The NAND latch was driven straight from the StrongARM outputs. A
NAND input's capacitance depends on the state that the latch holds, so the two output nodes were loaded
unequally and each decision was pulled towards the previous bit by more than 1 mV. A
sky130_fd_sc_hd__buf_1 now sits on each output ahead of the latch, so both loads are equal at every decision.

## Clock generator

**S and SB were not complementary for up to 1.1 ns at ss_cold.** Two XOR gates made S and SB from the
retimed phase and its complement, and their edges were 270 ps apart. When the bit changes, the phase edge
arrives before the decision and makes a glitch, which appeared on only one output. One XOR now feeds S
through two inverters and SB through one, so a glitch appears on both.

**The strobe delay followed the transistors, not the cosine lag.** A chain of 18 delay cells gave D of 7.0 ns
at tt, +37% at ss_cold and -17% at ff_hot, while the lag follows the filter's RC, which moves by +41% and
-31% on its own corners. At slow transistors with low passives the strobe would leave the plateau centre by
several nanoseconds, and the chain was also most of the transistors of the whole modulator, which made the
long runs slow. D is now a half-size replica of the cosine filter, in the same res_high_po and MIM, driven by
the inverted clock and sliced by an inverter.

**The first equaliser window let the arrays go 1.4 ns after the strobe, but the steering moved at 0.4 ns.**
The retimed phase and a fast decision reach the XOR within 0.4 ns of the strobe, while the window passes
through four gates and the 100 fF steering lines. A steering move ahead of the release would carry the offset
charge again. The XOR output now passes one long-channel stage before the gates, which holds it back by about
1 ns, and the clock generator bench counts any move of P or N outside the window (none at the three corners).

**The equaliser pulse was a runt in the whole modulator, and the SNDR lost about 5 dB.** The transistor
modulator read 62.0 dB over 4096 clocks at -6 dBFS where the model read 69.4 dB. A fit of the first
integrator's update from clock to clock in a record of the loop's nodes (tools/loop_fit.py) left an error of
1900 ppm of a DAC step a clock, and one term took it to 110 ppm: the product of this bit, the last bit and
OTA1's virtual-ground difference, with 2.9 C_dac of charge between a toggled and a repeated bit. That
difference follows the input (8 mV a volt, OTA1 carrying the input current) and y1 (12 mV a volt), so the
clock's input charge went 0.7% up or down with the bit history, which is distortion and a raised floor. EQ is
NOR(window, P, N): it rose only once P and N had fallen under both arrays' gates, 1.5 ns into a window of
three slow stages, and its NOR3 of drive 1 took it to 1.2 V before the window closed, so the top plates were
never joined. No block bench showed it, because the recorded drives of the linearity bench came from
benches/drive_record.sp, where int2's array is absent and P and N fall sooner. The window now has five
stages and EQ a NOR3 of drive 2, EQ reaches the rail, and the modulator bench prints EQ's lowest peak
(row equaliser_swing).

**The arrays joined on cosine buffers still ringing from the equaliser's release, and four seeds in 30 read
a half-period mismatch of -0.07 to +0.21% at ff_hot.** The draw of `make dac-seeds` (commit 2a97f71) read
mean +- 3 sigma -0.104 to +0.178% at ff_hot against the project's budget of +-0.15%; seeds 30, 5, 28 and 11
left 43 to 54 uV rms in the fit against 7 to 24 uV in the rest, spread over every step rather than on one.
No extra fit term (the level squared or cubed, the bit times the level, the last bit, the last bit times the
direction) took that residual or m down. A copy of seed 30's deck that saved the clock generator's and the
array's nodes (P, N, EQ, window, connect, the steering, VR, VRB and both top plates) showed no glitch and
edges within 50 ps from clock to clock, but EQ's falling edge kicked VR by -7 mV and the top plates by -12 mV,
and VR and VRB then rang by 1 to 3 mV at about 1 ns for more than 1 ns. The arrays joined 0.7 ns after EQ
let go (two fast inverters in the break before make), so the floating top plates still followed VR and VRB
apart (their difference moved from -1.8 to +1.3 mV before the join), and the charge of a step depended on
where in that ringing the plates were let go and joined. The timing of those edges is what the clock
generator's mismatch moves, which is why removing the mismatch of almost any family of its cells took seed
30 near the others. The first of the two inverters is now a slow stage: the join comes about 1.2 ns after
EQ lets go at ff_hot and 0.5 ns later than before. On copies of the same 30 ff_hot decks, this read -0.066
to +0.124% (largest residual 42 uV); two slow stages read -0.088 to +0.140% and moved the make 1.75 ns later.
With the change built, `make dac-seeds` reads -0.066 to +0.124% at ff_hot and -0.057 to +0.071% at ss_cold,
CI's draw at tt -0.048 to +0.089%, the nominal m +0.008, +0.011 and +0.036%, and the make still comes 3.0 ns
or more before the plateau ends at the three corners and the four crossings (commit 39ee080, extracted core;
the crossings by `signoff sim benches/blocks.toml dac`).

## Cosine reference

**The output stage's quiescent current ran from 0.9 uA to 180 uA over the corners.** The first output stage
was an inverter with tied gates. It was replaced by a pull-up mirror whose current is set by a replica of the
pull-down.

**The first buffer had 40 degrees of phase margin and a 2.1 ns plateau half-width.** Its PMOS input pair could
not conduct with its gate below ground, a Miller capacitor limited the slew to 0.11 V/ns, and the drive
node's jumps kicked the output by 60 to 90 mV. A folded-cascode summing stage, compensation onto the NMOS
fold node and a clamp on the drive node replaced it.

**The high plateau sagged 0.53% at its centre.** Compensation capacitors on both fold nodes let the PMOS
fold node drift through the plateau. Only the NMOS-side capacitor is kept.

**Gate-to-drain voltage of the NMOS input pair exceeded 1.8 V.** With the drains near VDD and the gate
0.35 V below ground, the pair was overstressed. Cascodes now hold the drains down.

**The amplitude fell to 0.63 V at 1.71 V, and the half-width to 3.6 ns at the slow, hot, high-RC crossing.**
The coupling divider lost too much of the swing, and a lower bias resistor loaded the filter's last stage.
The coupling capacitor now works against parasitics only, the bias resistor is 700 kohm, and the filter
resistors were scaled by 0.82.

**The loop gain at ff_hot fell to 38 dB.** The drive clamp's gate sat on a bias that let it leak below
threshold. It now sits on the NMOS cascode bias.

**Rising and falling lags differed by 2.2 ns with inv_8 filter drivers.** Stronger drivers (inv_16) and a
stronger pull-up bring the difference to about 1 ns.

**The buffers' phase margin fell to 46.7 degrees near VREF at ff_hot.** cosine_loop read each loop only at
the mid-scale operating point. Held by a DC servo at 0.02 to 0.98 V of the plateau, buffer A read 49.1 deg at
0.02 V and 46.7 deg at 0.98 V at ff_hot, against 54.2 deg at 0.5 V (schematic). Near ground the pull-down
leaves saturation, near VREF the pull-up, so the output stage's gain falls to 0.1 to 0.3 and the compensation
no longer splits its poles; near ground the loop runs mostly through the pull-up's replica path, and near
VREF the PMOS fold node's pole and the DAC load count most. A 1.5x compensation capacitor gave 56.3 deg but
slowed the approach to the high plateau, so its half-width fell from 9.7 to 7.1 ns at ff_hot; a 3 kohm
nulling resistor gave 51 deg near VREF, and beside a 45 uA steer sink cut the half-width at ss_cold from 8.9
to 7.2 ns; a capacitor on the pull-up's gate took
0.02 V to 22 deg. A 60 uA steer sink with a smaller PMOS fold node read 58.6 deg, but moved the dac bench's
nominal m at ff_hot from +0.036% to +0.049% and the coefficient to -2.91%. The steer sink now takes 45 uA,
so the output stage keeps more current near either end, and the PMOS cascodes (8/0.35), the mirror (12/1) and
the shields (0.15 um long) make the PMOS fold node smaller: 56.4, 58.9 and 57.0 deg at worst at tt, ss_cold
and ff_hot, and 53.9 deg or more at the four crossings (commit 26c4e4d, schematic). The plateau half-width
moved from 9.2, 7.7 and 9.7 ns to 9.0, 8.5 and 9.7 ns at the three corners, and at the crossings
(`signoff sim benches/blocks.toml cosine_loop`) from 7.1 to 6.6 ns at the slow, hot, high-passive one, 7.5 to
7.2 ns at the fast, hot, high-passive one, 10.8 to 9.6 ns and 10.6 to 10.5 ns at the two low-passive ones.

## Integrators

**The output common mode stuck at 0.37 V with the CMFB saturated.** The kit's models are binned by finger
width, so mirrors between devices of different finger widths were 10 to 16% off, and channel-length
modulation between the diode references and the outputs added to that. Every mirrored device is now built
from fingers of its reference's width, and the top-source and sink references are cascoded.

**The CMFB pair ran in triode at ss_cold, 89 mV low.** The regular-VT PMOS threshold is about 1.1 V at
-40 C. A wider CMFB diode and top devices bring the error to -19 mV.

**The CMFB phase margin fell to 52 degrees at ff_hot after OTA1's current was doubled.** The CMFB share was
cut from 2 to 1 with the fixed top device raised to 14 fingers.

**Longer cascodes dropped the gain to 48 dB.** The top sources went into triode. The PMOS cascode length
went from 0.35 to 0.7 um with its bias diode resized, and the sinks and tops run at lower overdrive. The
gain is now 60.4 to 61.4 dB.

**The tester mux was 0.97% of R_in and the DAC gate time constant 0.77 ns at ss_cold.** Body effect at the
0.9 V virtual ground raised the gates' resistance. The mux gates are now 60 um and the DAC gates 16 um (8 um
in DAC2).

**The DAC step was 4.8% short with the first OTA1.** Its gain under the R_2 load was only about 67. OTA1's
current was doubled and its input pair widened, and R_2 was doubled with C_int2 and C_dac2 halved, which
keeps the second integrator's coefficients and halves OTA1's load.

**The first DAC's charge and OTA1's static error follow the output level.** benches/int1_linearity.sp holds
the first integrator's output at the levels that a +0.5 FS run reaches (1.07, 0.96 and 1.17 V differential at
tt, ss_cold and ff_hot). On the extracted leaves the charge spread is 1.15%, 0.28% and 2.50% and the static
departure 784, 259 and 1555 uV, against 0.05% and 60 uV. The step away from the centre is up to 2.5% short at
the outer levels. OTA1's gain under the R_2 load is only 107 to 274, and its two CMFB pairs saturate beyond
about 0.1 V per side, so at ff_hot the output common mode rises by 0.18 V at 0.3 V per side and the upper
output pushes its cascode into triode. On schematics, four times C_int1 with a quarter of R_2
gave 0.019% and 31 uV at tt and 0.017% and 12 uV at ss_cold, but 0.108% and 105 uV at ff_hot. Adding a
resistive common-mode sense to that reaches only 0.069% and 102 uV at ff_hot. C_int1 is now 20 units a side with R_2 at a quarter, so y1 swings a quarter as far
for the same loop coefficients. On the extracted leaves, with the cosine and steering recorded from the present
blocks, the spread is then 0.009%, 0.008% and 0.066% and the departure 22, 16 and 857 uV at tt, ss_cold and
ff_hot. At ff_hot the full scale is smallest, so +0.5 FS still takes y1 to 0.55 V, where the loaded gain of 73
compresses. Both ff_hot figures are listed as open.

**The DAC bench's half-period mismatch is mostly this level dependence.** At tt, ss_cold and ff_hot the dac
bench reads 0.17%, 0.17% and 0.71% on schematics. Its pattern does not take equal numbers of outward and inward
steps in each cosine direction, so the short outward steps show up as a rising against falling difference.
When each level gets an inward and an outward step in both directions, the schematic mismatch is 0.014%,
0.015% and 0.034% at the centre level. On the extracted leaves the linearity bench reads -0.46%, -0.29% and
-0.46%, with the falling step the larger one at every level and in both steering states. Every segment of
that bench starts with the rising edge, so a settling error after the preset has not yet been ruled out.

**The overload of the whole modulator at ff_hot between -6 and -4.3 dBFS is not explained yet.** A record at
ff_hot with 0.5 V differential (-4.3 dBFS of that corner's 0.81 V full scale) read 31.9 dB over 2048 clocks,
against 64.6 dB at 0.404 V (-6.1 dBFS) (`signoff sim benches/blocks.toml modulator_sine --corner ff_hot --at
clocks=2048`, on the circuits before the mend of the break before make). The loop's nodes were recorded over 600 clocks at both amplitudes
(`signoff sim benches/blocks.toml modulator_loop --corner ff_hot --at clocks=600`, and the same with `--at
amplitude=0.404`, circuits of commit f6a5716, extracted core), counting from the 58th clock:

| Node | 0.5 V | 0.404 V | 0.5 V, OTA2's CMFB pairs 0.5 um wide |
|---|---|---|---|
| y1, differential | -0.29 to +0.31 V | -0.34 to +0.36 V | -0.33 to +0.34 V |
| y2, differential | -0.83 to +0.97 V | -1.16 to +1.29 V | -1.26 to +1.28 V |
| y2, each side | 0.60 to 1.58 V | 0.32 to 1.63 V | 0.28 to 1.57 V |
| y2, common mode | 0.95 to 1.20 V | 0.95 to 1.20 V | 0.91 to 1.06 V |
| OTA1's and OTA2's virtual grounds, differential | +-0.09 V | +-0.09 to 0.095 V | +-0.09 V |

y1 stays inside OTA1's +-0.5 V at both amplitudes. y2's common mode rises from 0.98 V to 1.12 V on the clocks
where y2 passes 0.7 V differential, because each of OTA2's two CMFB pairs (3.75 um, 10 uA) leaves its linear
range beyond about 0.14 V per side and the pairs then stop sensing the common mode. A copy of the deck with
those pairs 0.5 um wide held the common mode within 0.91 to 1.06 V. The record at 0.404 V, which is not
overloaded, swings y2 further and shows the same rise of the common mode, so neither y2's range nor its
common mode separates the two records by itself. 600 clocks are too few for an SNDR, so the copy with the
narrower pairs was not judged by one, and it is not kept. The cause is still open, and the model has no
limit for it yet.

## Full-scale trim

**The trim ladders as planned tripled the cost of a clock, so they are not in the product yet.** The first cut
gave each chain of R_in, of the test-mode resistor and of R_2 a ladder of 31 res_high_po_1p41 segments in
steps of 2.57% of the path (R_in's segments l = 3.45 to 8.76 um after four base segments of l = 43.66 um,
R_2's l = 1.74 to 5.1 um after one of l = 110.46 um), with code 15 giving the untrimmed 61.1 and 38.7 kohm.
Each of the 32 taps joined the chain's end through a transmission gate (lvt, w = 8 um for R_in and 4 um for
R_2), and each integrator decoded TRIM[4:0] into 32 selects and their complements with standard cells. An
operating-point sweep of the 32 codes read R_in from 41.7 to 91.6 kohm at tt, in steps of 2.57% within 0.01%, and int1_rin was drawn
again with its ladders (16,593 um2, DRC clean in Magic and KLayout, LVS matched). Cost, at tt:

| Run | Untrimmed | Trimmed |
|---|---|---|
| dac deck for 12 clocks, extracted core (`signoff sim signoff/macsig.toml dac --corner tt --at cycles=12 --samples 0`, both at once on a loaded machine) | 64 s | 220 s |
| copy of the dac deck for 4 clocks, schematic ladders: circuit equations | 2457 | 7689 |
| the same: transient load time | 12.5 s | 39.2 s |

The time steps and Newton iterations did not change. The cost follows the device count, because every
transistor is evaluated on every time step, switched off or static. On copies of that deck, the decoders took
about a third of the added time, the switches that are off about half and the ladder resistors the rest. A
copy with one decoder, no complements and NMOS switches only, the fewest devices that a 32-tap ladder on six
chains can have, still read 4978 equations and twice the load time. Whole-modulator runs are about 105 of CI's
117 CPU-minutes, so the trim as planned would take CI to 200 to 350 CPU-minutes. It is not merged, and the
untrimmed R_in stands. The trim needs either a cheaper bench plan for the whole-modulator runs (the dac
bench's 30 seeds and the model_3sigma bench's 30 seeded dac runs are 63 of them) or a larger CPU budget.

## Layout

**The extracted array's operating point failed with a singular matrix.** Each dummy MIM unit had its top plate
strapped to its own bottom plate and nothing else, so the extracted netlist held 18 nodes joined only by
capacitors. ngspice fell back to a transient operating point and the loop bench read y2 at 1.4 V. The dummies
are now tied to VSS through a metal 2 ring.

**The extracted core doubled the CPU time of every bench.** Magic writes each finger of a multi-finger
transistor as a device of its own, so OTA1 came out as 289 devices instead of 34, and a 17-clock profile of
the whole modulator took 134 s against 63 s on schematics. tools/merge_fingers.py now merges parallel fingers
of each extracted leaf back into one device with their summed widths, areas and perimeters, and keeps every
parasitic capacitor. The same profile then took 58 s.

**The extracted array gave a half-period mismatch of -0.54% at tt.** With the array's schematic and the other
two leaves extracted it read -0.14%. The gate lines of the steering switches coupled up to 0.7 fF more into
one top plate than the other, and P, N, PB and NB coupled differently into each, so the charge that the
switches' edges leave on the plates followed the steering state. The switch block is now mirrored about the
equaliser, the gate lines leave the switches away from the plate wires, and grounded shields run between the
top-plate buses. Every such pair now matches within 0.07 fF and the mismatch reads -0.13% at tt.

## Simulation

**The comparator resolved the wrong way in the whole modulator at ngspice's default tolerance.** With
reltol 1e-3 and a 1 ns step limit, the StrongARM latch regenerated inside one time step and the solver
settled it into either state, so about half the decisions on a 40 mV input were wrong. Alone, or with only
the clock generator, the same comparator decided correctly. Every configuration now runs with reltol 1e-4,
at which no decision was wrong. A 20 ps step limit also cured it, at four times the CPU time.

**The first DAC bench changed the comparator input at the strobe.** The bit pattern's edges were half a
clock early and coincided with the strobes, so the decisions were random. The edges now come half a clock
after each strobe.

**The DAC bench's seeded runs missed the half-period row at -0.98% and +0.88%.** In two of 30 seeds the
comparator's offset exceeded the 20 mV bench input, and in others the divider's power-up state made the first
bits push OTA1 out to 0.57 V before the pattern began, so the steps that followed were compressed at the
edge of OTA1's swing. The pattern now drives the comparator with 0.1 V, and 0.28 of OTA1's output is added,
which overrides the pattern only in the phase that leaves OTA1 off centre. Each step is sorted by the bit that
its sign gives instead of by its place in the pattern. The same 30 seeds then gave -0.20% to +0.35%.

**The first start-up window read 1.82 us at tt from a signal-dependent common mode.** The start-up bench first
held each OTA's output common mode to 20 mV of VCM. OTA1's common mode moves by up to 35 mV with the loop's
state when its differential output nears the edge of its swing, so the last sample outside 20 mV came late in
the run and said nothing about start-up. The bench now holds each common mode to 50 mV of its own mean over
the last 0.5 us, keeps the 0.25% plateau and the 0.8 V swing windows, and prints each window's settling time
apart. In the CI run of the changed bench, tt settled in 0.44 us, with the common mode of OTA2 the last to
enter its window.

**CI took 141 CPU-minutes once the model bench ran ten seeded dac runs.** The modulator bench takes its model
parameters through the model bench's block runs, so it ran the ten seeded dac runs at each corner as well, and
the planted R_2 fault, which reruns the model bench at tt, ran them once more (CI on a clean clone of commit
3b44093: modulator 47.5, dac 36.5 and model 29.9 minutes of run folders). The seeded runs and the model at three
sigma now form a bench of their own (model_3sigma), which took CI to 125.8 CPU-minutes (commit 4255d71). A dac
run took 74 s of CPU there with eight simulations side by side on the eight cores, against about 59 s with three
at once, so `make check` now runs sign-off with at most four at once.

**A looser tolerance in the dac deck moved m by up to 0.15%.** CI on a clean clone of commit 334fb24 took
126.5 user and 1.4 system CPU-minutes, over the 120 allowed (dac 42.0, model_3sigma 34.4 and modulator 25.5
minutes of run folders, with two runs of this work beside it for 7 minutes). One dac run at tt took 74 s alone,
45 s at reltol 1e-3 and 59 s at 3e-4, and its m moved by 0.005% and 0.010%. Over CI's 30 seeds at tt, reltol
1e-3 read m within 0.15% of the figures at 1e-4 (0.065% rms), sigma 0.072% against 0.023%, and the repeat
charge outside its +-0.1%, so the deck keeps the project's 1e-4. The block runs of the modulator, model and
model_3sigma benches now take their nominal dac run over 16 counted steps, as the seeded runs do, and CI on a
clean clone of commit 2b8680f, alone on the machine, took 117.1 CPU-minutes (115.8 user, 1.4 system).

**Looser time-step control brought the wrong decisions back.** With trtol raised from 7 to 20 at reltol 1e-4,
the whole modulator took 159 time points a clock instead of 262, and 8 of 40 decisions disagreed with the
second integrator's sign, as at reltol 1e-3. The error lies in the step across the latch's regeneration, so
trtol stays at its default. Gear integration took 40% more time points than the trapezoidal rule and was not
kept either. The modulator benches now print wrong_decisions, which must be 0 at every corner.

**The DAC bench's figures moved with the length of its settling.** The cosine's coupling capacitors settle with
a 280 ns time constant, and the filter nodes' mean sits about 10 mV below half the supply because the drivers'
rising and falling edges differ. Starting the filters at half the supply left that offset on the buffer inputs,
where it skews the rising against the falling edge by about 0.06% of half-period mismatch per millivolt. A run
of 16 clocks read 0.22% at tt where one of 40 read 0.02%. The filters now start 10 mV below half the supply and
the bench counts from the 14th clock. Its half-period figure agrees with a 40-clock run within 0.05% at tt and
ff_hot, its coefficient within 0.2%.

**The solver flipped idle flip-flops of the clock generator, and BS carried a 1 where the loop's bit was 0.**
A 4096-clock record at tt on a -6.3 dBFS sine (benches/modulator_sine.sp on the circuits of commit c78f419,
1 ns step limit) read 37.4 dB, and BS was 1 at clock 1568 where the steering delivered 0. benches/modulator_bit.sp
reruns that record to just past a chosen clock with the bit path saved (`signoff sim benches/blocks.toml
modulator_bit --corner tt --at target=1568`, about 72 CPU-minutes, run on commit 34b411c with the same
settings). At 1567.955 clocks, 0.8 ns before a strobe, the capture flip-flop's output rose and the phase
retiming flip-flop's fell within one time step of 0.27 ns, while CLK, STROBE and its inverse, PH, Q and VR
were all still: no input of either cell moved, and the capture took a 1 that the comparator never gave. The
steering took the comparator's 0 at the next strobe, so BS and the DACs parted for that clock. The same deck
at ff_hot on a 0.3 V sine (`--corner ff_hot --at clocks=2048 --at target=1024 --at span=1024 --at amp=0.15`)
found five such clocks in 2048 (20, 295, 365, 1296 and 1706), each the capture flipping to 1 about 1.1 ns
before a strobe, where the strobe's slicer leaves its rail on the replica's slow ramp. There is no race in the
circuit: Q holds through the comparator's reset, the capture takes it as the strobe falls, and the BS register
takes the capture 20 to 26 ns later, at the three corners and at 45, 50 and 55% duty (clock generator bench,
bs_delivered_errors 0), and 19.8 to 24.6 ns later with 400 ps rms of seeded edge jitter on a 50% clock (the
bench's fourth pass, 8 strobes a corner, bs_delivered_errors 0; `signoff sim benches/blocks.toml clockgen`
at tt, ss_cold and ff_hot on the deck of commit f916b46, schematic). The same ff_hot record with 1 Tohm from every node to ground (rshunt) still had one
such clock (112); with the time step capped at 0.5 ns it had none (copies of the deck, not kept, the same
arguments). The whole-modulator decks now cap the step at 0.5 ns, which cost about 5% of CPU time in a short
run side by side, and the rows bs_against_dac and testmode_bs_against_dac count every clock where BS and the
steering part.

**The DAC bench read the half-period mismatch from its own drift, not the circuit's.** The bench's comparator
took a bit pattern, not y2, so nothing held the second integrator. The cosine started from the filters'
mean, so its first transition moved half a step, and the pattern then walked y1 around +49 mV instead of
zero. The second integrator ramped on that mean: in a copy of the dac deck at tt run for 48 clocks with y2
saved (not kept), y2 reached 1.0 V differential by the 12th clock and OTA2's outputs sat at 1.66 V and 0.03 V
from the 20th, and every DAC1 step moved by about 0.7% between the 14th and the 22nd clock, inside the counted
clocks. The figure then rested on two pairs of steps. A settled start on a plateau held y2 in range at
nominal but not over 30 seeds (-1.20 to +0.83% at mean and three sigma), and a hold of y2 through the
bench's comparator broke the pattern in 6 of 30 seeds. On a second draw of 30 seeds (seed 7) the old bench
read -0.49 to +0.55%, and the same seeds, run as the whole modulator on a DC input, read much less: the widest
seed (+0.59% on the old bench) read -0.012 to +0.022% over windows of 16 to 56 steps, and the seeds that read
-0.24%, +0.24% and -0.20% read +0.027 to 0.039%, +0.029 to 0.039% and +0.021 to 0.029% (copies of the deck
on a 0.25 V input, run for 64 clocks, not kept). Most of the old figure's spread was the bench's. Its repeat figure also took the
integrator's leak: a step after a repeat starts farther from zero, where OTA1's finite gain and R_2 take
about 0.2% of the level a clock, and the old sort read that as offset charge.

The bench now runs the whole modulator on 0.15 V differential, so the loop's own comparator holds both
integrators in range over every seed's offsets. tools/dac_fit.py (its post script) takes every step of y1 from
just before one rejoin to just before the next and fits the counted steps by least squares to the bit, the bit
times the cosine's direction (the half-period mismatch), the bit after a repeat (the repeat charge), a constant,
the direction alone and the step's mean level (the leak). The fit leaves 10 to 57 uV rms of steps near 97 mV.
With the leak taken out, the coefficient reads -2.25, -1.84 and -2.83% at tt, ss_cold and ff_hot, against
-1.91, -1.74 and -2.35% from the old sort; the repeat charge reads -0.035 to +0.046% at mean and three sigma over
the CI's seeds, against -0.34 to +0.22%.

Three things then failed on the first draws at ss_cold and ff_hot (`make dac-seeds`, commit 42397ac deck with
its DC input and 12 clocks of settling). In six seeds of 30 at ss_cold the operating point needed gmin stepping
and, as in the tt seed whose start was traced, that leaves the bias of the cosine buffers off, so the cosine
starts about four clocks late; the loop was still settling at the 12th clock. Their repeat charge read -0.21 to
+0.39%, and counting from the 16th clock brought them to +0.00 to +0.04%. In four seeds of 30 at ff_hot the loop locked into a pattern that put every changed
plus bit on one cosine direction, and the fit could not separate the terms. And a decision on a few millivolts of
y2 left single steps up to 0.5 mV off in some seeds. The bench now counts the 28 steps after the 16th clock, adds
a sine of 50 mV peak at fs/23 to the input, which moves the pattern's phase against the divider, and fits the
input's charge by its mean over each step and its change across the step (the integrator's lag of a few
nanoseconds put 80 to 140 uV of the sine into the residual without that term), with Huber weights against
single outlying steps. One empty group of changed steps is then accepted where the fit's rank holds.

How precisely the bench reads m: the same 30 seeds (the CI's draw) at 41 clocks and at 61 clocks, 28 and 48
counted steps, agree within 0.0125% (0.0041% rms), and read -0.060 to +0.096% and -0.061 to +0.098% at mean
and three sigma (`signoff sim signoff/macsig.toml dac --corner tt --samples 30`, and the same with
`--at cycles=61`, deck and fit of commit 42397ac). On the same 30 runs, the first 16 counted steps agree with
48 within 0.027% (0.0097% rms) and give the same sigma, 0.026%, which is why the model bench's ten seeded runs
count 16 steps. The present deck (sine on the input, counting from the 16th clock, commit 066b801) reads -0.065
to +0.101% on the CI's draw and -0.060 to +0.084% on a second draw (seed 7). A sawtooth of 1 mV in series with VR, dropping inside each
steering window and climbing back between them, which gives each array's rising step 1 mV more than its
falling one, moved the fitted m by +0.086%, and one of -2 mV by -0.167%, against about 0.1% a millivolt
expected (copies of the deck at tt, not kept).

**A repeat figure taken from strobe to strobe held the transition's settling.** The residue of a step still
settling at the next strobe adds the last bit to the next step, which reads as a repeat difference of 0.17% at
tt. Each step now runs from just before one rejoin to just before the next, so it holds one steering state.
A figure taken only across the plateau, from just before the release to just after the rejoin, was tried and
dropped. It read 1.05% because it caught the switches' release charge, which the rejoin takes back later in the
same plateau.

**The start-up bench read 2.00 us at ff_hot once R_in was 6% shorter.** Its plateau window sampled VR at the
strobe's own edge, which kicks VR by up to 2 mV for about 2 ns. At ff_hot the low plateau read 0.95 mV 1 ns
before the strobe and 2.5 to 2.9 mV at it, so samples late in the run fell just outside the 0.25% window,
on a plateau that had long settled. The window now reads VR 2 ns before each strobe, as the dac bench does,
and the same run settles in 0.10 us.

## Model

**The model's SNDR moved by 2 dB from one seed to another.** With one 8192-clock record the -6 dBFS figure
scattered between 65 and 69 dB over noise and jitter seeds at the same corner, so a fixed seed decided whether
the row passed. The bench now runs eight seeds of 16384 clocks (128 bins in the band) and averages their noise
powers. Verilator ignores the seed variable of $random, so its first eight seeds were one record eight times.
The model now draws from a 64-bit linear congruential generator of its own, which gives the same bitstream in
Icarus and Verilator.

**The half-period figure of the dac run followed the solver's step control.** See M1 in the design review. The
dac deck caps the time step at 0.25 ns.

**The cosine buffers' noise read 92 uV in the band.** See M2 in the design review. The buffer_noise deck holds
each buffer at a peak of the cosine, where the DAC samples it.

**A cubic fit of OTA1's static curve missed it by 300 uV at ff_hot.** The loaded OTA compresses beyond about
0.5 V differential at ff_hot, and no cubic or quintic followed the curve over the range that the first
integrator reaches. The model now interpolates the DC sweep itself on an even grid of 257 points, and carries
on along the end slopes beyond it.

**A -6 dBFS tone of the nominal 1 V read -4.2 dBFS at ff_hot and -8.0 dBFS at ss_cold.** The full scale moves
with R_in C_dac1 over the corners. The model bench now sets the tone to half of each corner's own full scale,
2 R_in C_dac1 VREF fs from its block runs.

**An explicit step of the OTA pole went unstable.** The integrators' outputs were first stepped by forward
Euler, which diverges once the step exceeds about twice the inverse of 2 pi times the loop crossover. A run
with a crossover of 10 GHz and 256 steps a clock read -3.6 dB. Each output now moves by the exact solution of
its single pole over the step, so 32 steps a clock serve every corner.

