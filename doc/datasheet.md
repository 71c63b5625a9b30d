# macsig datasheet

macsig is a second-order, single-bit, continuous-time sigma-delta modulator for SKY130. It samples at
32 MHz with an oversampling ratio of 64 and digitises a differential input in a 250 kHz band, for supply-current
and droop sense voltages on a processor die. Both feedback DACs are capacitor-based sine-shaped (CBSS) DACs.
Each bit moves a charge of C_dac x VREF along a clipped cosine at 16 MHz, and every switching edge falls on a
plateau of the cosine where no DAC current flows, so clock jitter costs little.

Every figure below names its source: the real-number model, the schematic (the kit's models with junction
areas and estimated wire loads), or the extracted layout. All transistor benches simulate the first
integrator's three drawn leaves extracted (parasitic capacitance) and the other blocks as schematics. The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high R and C) and ff_hot (ff, 1.89 V, 105 C, low R
and C). Unless stated otherwise the figures come from `signoff run signoff/macsig.toml` in a run of the CI script
on a clean clone of commit 3b44093 (the runs of 4255d71 and 04b959c gave the same figures), and each can be repeated with
`signoff sim signoff/macsig.toml BENCH --corner C`.

## Block diagram

```
INP,INN -> R_in -> mux -> [OTA1, C_int1] -> R_2 -> [OTA2, C_int2] -> StrongARM + SR -> XOR phase -> P, N, EQ
                            ^ DAC1                  ^ DAC2                |
                            +---- VR, VRB (clipped cosine, 16 MHz) ------+-> BS register
CLK -> clock buffer -> divide-by-2 -> RC filter (3rd order) -> AC coupling -> class-AB buffers (VREF and ground)
       clock buffer -> RC replica of the filter -> strobe -> equaliser window
```

The comparator strobes on the cosine's plateau, and the steering follows the SR latch directly, so a bit
decided on one plateau is delivered by the next transition, centred half a clock later. On each plateau the
top plates of each DAC's two arrays are shorted for a few nanoseconds, so OTA1's offset moves the same charge on
every clock.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 V to 1.89 V |
| VREF | input | 1.0 V reference. It sets the plateaus and the full scale |
| IBIAS | input | 10 uA sunk into the IP |
| CLK | input | 32 MHz CMOS clock, 45% to 55% duty |
| INP, INN | input | Differential input, common mode 0.8 V to 1.0 V |
| TEST | input | High shorts the modulator's input to VCM through matched resistors |
| BS | output | Bitstream, updated on CLK rising edges |

## Transfer function

The ones density of BS is

    D = 0.5 + (INP - INN) / (2 FS),    FS = 2 R_in C_dac1 VREF fs

where fs is the clock rate. FS follows the product of R_in (res_high_po) and C_dac1 (MIM), so the gain moves
with the passives and with temperature. The full scale below is 2 R_in C_dac1 VREF fs from the model bench's
block runs (tau1 = R_in C_int1 from an AC run and k1 = C_dac1/C_int1 with its dynamic error from the dac run),
and the density is that of the whole modulator at +0.25 V differential over 256 clocks.

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Full scale FS | 1.017 V | 1.260 V | 0.805 V | model bench, extracted core |
| Gain against a 1.0 V full scale | -1.6% | -20.7% | +24.3% | the same |
| Ones density at +0.25 V, transistors | 0.617 (158 of 256) | 0.598 (153) | 0.652 (167) | modulator, extracted core |
| Ones density at +0.25 V, model | 0.621 (159) | 0.598 | 0.656 (168) | modulator, model |

The usable input range is +-0.65 V differential at the three corners. At -40 C on a fast part, where the full
scale falls to 0.749 V (drift table), an input of +-0.65 V overloads the loop. A full-scale trim of R_in is not
built, so a system that needs the absolute gain must calibrate it.

The full scale drifts with temperature at a fixed R_in, because res_high_po rises with temperature and the
MIM ratio does not. AC runs of the two integrators at -40, 27 and 105 C at each process with its passives
(`make drift`, commit adce8af, extracted core) give 2 tau1 (C_dac1/C_int1) VREF fs, with the capacitive gain
of DAC1 in place of the dac run's coefficient:

| Process and passives | -40 C | 27 C | 105 C | Drift, -40 to 27 C | Drift, 27 to 105 C |
|---|---|---|---|---|---|
| tt, typical | 0.989 V | 1.018 V | 1.065 V | 421 ppm/K | 595 ppm/K |
| ss, high | 1.262 V | 1.298 V | 1.358 V | 409 ppm/K | 591 ppm/K |
| ff, low | 0.749 V | 0.770 V | 0.806 V | 421 ppm/K | 596 ppm/K |

The drift is the same at every process, -2.8% from 27 C to -40 C and +4.6% from 27 C to 105 C, so a part whose
gain is calibrated at room temperature keeps it within those figures. A trim code found at 27 C, once the
trim is built, holds the same drift.

## Performance

| Row | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| Ones density at +0.25 FS (density_typ, density) | 0.610 to 0.640 at tt, 0.585 to 0.665 | 0.617 | 0.598 | 0.652 | modulator, extracted core |
| Model minus transistor density (model_agreement) | -0.02 to +0.02 | +0.004 (one count) | 0 | +0.004 (one count) | modulator, model and extracted core |
| Power from VDD and VREF | 7.5 mW | 3.05 mW | 2.85 mW | 3.19 mW | modulator, extracted core |
| Wrong comparator decisions (the project's own) | 0 | 0 of 254 | 0 of 253 | 0 of 254 | modulator, extracted core |
| Clocks where BS differs from the delivered bit (the project's own) | 0 | 0 of 256 | 0 of 256 | 0 of 256 | modulator, extracted core |
| Lowest peak of the equaliser gate EQ, of VDD (the project's own) | 90% | 100.09% | 99.87% | 100.23% | modulator, extracted core |
| Start-up, 90% of VDD to settled | 2.0 us | 0.22 us | 0.41 us | 0.16 us | startup, extracted core |
| Model SNDR, -6 dBFS, 40 ps rms jitter (model_sndr) | 66 dB | 69.4 dB | 69.1 dB | 67.3 dB | model |
| Model SNDR, the same with m at nominal plus 3 sigma (model_sndr_3sigma, the project's own) | 66 dB | 68.0 dB | 67.7 dB | 66.4 dB | model |
| Model SNDR, -6 dBFS, no jitter (stretch) | 72 dB | 68.8 dB | 68.4 dB | 67.2 dB | model |
| Model SNDR of CBSS minus NRZ at 40 ps (stretch) | | 7.2 dB | 6.7 dB | 5.2 dB | model |
| DAC coefficient error | +-3% | -2.24% | -1.83% | -2.82% | dac, extracted core |
| Half-period mismatch, mean +- 3 sigma, 30 seeds | +-0.5% | -0.048 to +0.089%; -0.057 to +0.082% on a second draw (seed 7) | | | dac, extracted core |
| The same held to the project's own budget (dac_half_period_budget) | +-0.15% | as above | -0.057 to +0.071% (make dac-seeds) | -0.066 to +0.124% (make dac-seeds) | dac, extracted core |
| Half-period mismatch with no mismatch drawn (the project's own) | +-0.05% | +0.008% | +0.011% | +0.036% | dac, extracted core |
| Step after a repeated bit against a changed bit (the project's own), 30 seeds | +-0.1% | -0.045 to +0.040%; -0.048 to +0.046% on seed 7 | -0.028 to +0.042% (make dac-seeds) | -0.051 to +0.049% (make dac-seeds) | dac, extracted core |
| OTA1 input offset sigma, 30 seeds | 2 mV | 1.22 mV (1.10 mV on a second draw, seed 7) | | | int1_offset, extracted core |
| DAC1 charge spread over the output range (the project's own) | 0.05% | 0.010% | 0.011% | 0.031% | int1_linearity, extracted core |
| OTA1 static departure, input-referred (the project's own) | 60 uV | 18 uV | 18 uV | 872 uV, missed | int1_linearity, extracted core |
| OTA1 loop phase margin, differential and common mode | 50 deg | 73.2, 84.8 | 76.8, 89.9 | 71.7, 84.9 | int1_loop, extracted core |
| OTA2 loop phase margin, differential and common mode | 50 deg | 66.8, 75.0 | 69.5, 83.5 | 64.5, 73.4 | int2_loop, schematic |
| Cosine buffer phase margin, worst of the two and of six output levels from 0.02 to 0.98 V (CI run of 093b864) | 50 deg | 56.4 at 0.02 V | 58.9 at 0.02 V | 57.0 at 0.98 V | cosine_loop, schematic |
| Ones density with TEST high, +FS driven (the project's own) | 0.48 to 0.52 | 0.500 | | | testmode, extracted core |
| Clocks of the test-mode run where BS differs from the delivered bit (the project's own) | 0 | 0 of 128 | | | testmode, extracted core |

The model's SNDR is quantization-limited near 70 dB at -6 dBFS. The half-period mismatch m that the dac run
reads at each corner without mismatch (+0.008%, +0.011% and +0.036%) costs little of that; a part at three sigma
of m (0.12%, 0.08% and 0.17%) loses 1.3, 1.5 and 0.9 dB against the nominal part in the model (the part at three
sigma below). The dac run caps its time step at 0.25 ns, because with 1 ns steps the half-period figure followed the
solver's step control (design review M1). The model's three SNDR figures at one corner scatter by about 1 dB
between sets of seeds, which is why the run without jitter can read lower than the run with it.

## Model

The real-number model (model/macsig_model.sv) steps both integrators 32 times a clock in continuous time. OTA1
follows its measured static curve under its load and a single pole at its loop crossover, OTA2 its loaded gain
and crossover. DAC1 and DAC2 deliver their charge along the clipped cosine whose plateau half-width the dac run
measures, steered at the measured edge, with the half-period mismatch, the charge of a step after a repeated
bit and OTA1's three-sigma offset. Jitter moves each steering edge and each cosine transition. On a clipped
cosine an edge that leaves the plateau by d and moves by dt carries C (VR(d) - VR(d + dt)), which is
C A w^2 (d dt + dt^2/2) for an unclipped cosine with w = pi fs. With NRZ feedback (a mode of the model) each
edge moves the full step times dt/Ts. Noise is white and held over each clock: R_in and OTA1 from .noise over
the band, and the cosine buffers' plateau noise near 16, 48 and 80 MHz that the steering folds into the band.
ngspice has no periodic noise analysis, so both are estimates from .noise.

OTA1's static curve comes from a DC sweep of OTA1 under its integrating array and R_2 (int1_static), which
costs seconds where the transient linearity bench costs a CPU-minute a corner. Over the output range that
+0.5 FS reaches, its departure from a straight line is 3, 3 and 972 uV (tt, ss_cold, ff_hot, CI run of
9218e21), against 22, 16 and 857 uV from the linearity bench on the same circuits (18, 18 and 872 uV on the current
clock generator's drives), so both show the compression at ff_hot.

The model bench (tools/model_bench.py) makes these block runs at the corner, through the extracted core where
it exists, then runs the model on a -6 dBFS tone of that corner's full scale at 78.125 kHz for 16384 clocks
(128 bins in the band) after 256, and averages the noise powers of eight fixed seeds.

| Parameter | tt | ss_cold | ff_hot | Block run |
|---|---|---|---|---|
| k1, DAC1 step over VREF (C_dac1/C_int1) | 0.04888 | 0.04909 | 0.04860 | dac, 16 counted steps |
| Half-period mismatch m | +0.036% | +0.001% | +0.035% | dac, 16 counted steps |
| m's sigma over 10 seeds (16 counted steps), and m at nominal plus 3 sigma | 0.027%, 0.116% | 0.027%, 0.083% | 0.044%, 0.168% | dac, seeds 1 to 10 |
| Step after a repeated bit | -0.024% | -0.008% | -0.028% | dac, 16 counted steps |
| Plateau half-width, steering edge from its centre | 10.2, 1.8 ns | 9.7, 3.6 ns | 10.5, 0.5 ns | dac, 16 counted steps |
| R_in C_int1, R_2 C_int2 | 325, 20.4 ns | 401, 25.5 ns | 259, 15.9 ns | integrators_ac |
| k2, DAC2 step over VREF | 0.1184 | 0.1196 | 0.1169 | integrators_ac and dac |
| OTA1 loaded gain, loop crossover | 79, 152 MHz | 95, 180 MHz | 64, 137 MHz | int1_static, int1_loop |
| OTA2 loaded gain, loop crossover | 61.4 dB, 236 MHz | 60.6 dB, 266 MHz | 61.1 dB, 219 MHz | int2_loop |
| OTA1 offset sigma, 10 seeds | 1.41 mV | 1.39 mV | 1.41 mV | int1_offset |
| R_in and OTA1 noise in the band | 24.0 uV | 22.2 uV | 25.6 uV | int1_noise |
| Cosine buffers' folded plateau noise | 4.4 uV | 4.0 uV | 5.4 uV | buffer_noise |
| Comparator decision for 1 mV | 0.63 ns | 1.11 ns | 0.50 ns | comparator |

**A part at three sigma of m.** A second model bench (model_3sigma) also runs the dac bench on ten mismatch seeds at the corner
(seeds 1 to 10, 16 counted steps each), and runs the model again with m at its nominal magnitude plus three
sigma of those ten. model_sndr keeps m at the nominal run's figure, so it describes a part with no mismatch
drawn; model_3sigma.sndr_3sigma_db describes a part whose half-period mismatch sits at three sigma, with OTA1's
offset at three sigma as in both. Both benches take their nominal dac run over 16 counted steps too, which
keeps CI within its CPU time; the dac bench's own nominal figure, over 28, is the one in the table above.
The figures come from CI on a clean clone of commit 2b8680f:

| Corner | m, no mismatch drawn (16 steps) | m's sigma, 10 seeds | m at nominal plus 3 sigma | model_sndr (nominal part) | model_sndr_3sigma (part at 3 sigma) |
|---|---|---|---|---|---|
| tt | +0.036% | 0.027% | 0.116% | 69.4 dB | 68.0 dB |
| ss_cold | +0.001% | 0.027% | 0.083% | 69.1 dB | 67.7 dB |
| ff_hot | +0.035% | 0.044% | 0.168% | 67.3 dB | 66.4 dB |

Ten seeds of 16 counted steps read a larger sigma at ff_hot (0.044%) than the same ten over the dac bench's 28
steps (0.034%, `make dac-seeds`), because one of them (seed 9) reads -0.046% over 16 steps and -0.002% over 28,
so the three-sigma part is taken on the safe side. At ff_hot that part keeps 0.4 dB above 66 dB. Before the
mend of the break before make, the same bench read 67.9, 68.1 and 66.4 dB (commit 4255d71), and in a first
CI run of the mend, whose block runs took their nominal dac run over 28 steps, 68.3, 67.3 and 65.6 dB (commit
334fb24): the model's three SNDR figures at one corner scatter by about 1 dB between sets of seeds and
parameters, so the margin at ff_hot is within that scatter.

The full scale follows R_in C_dac1, so the loop's coefficients at ss_cold and ff_hot sit away from the
typical ones, which costs the model about 2 dB there; the full-scale trim is not built yet, and these are the
figures before it.

![Output spectrum of the model](model_spectrum.png)

The sweeps below were made by `make model-sweeps` with the scripts of commit 609f7ab at the typical corner's block parameters
(model bench run build/sweeps/run, data in doc/sweeps/, plots by doc/plot_model.py). Each point is the mean of the SNDR in dB
over eight seeds, and the bars show their range.

![SNDR against clock jitter](model_sndr_jitter.png)

CBSS feedback holds 68.5 to 70.0 dB from 0 to 400 ps rms of edge jitter, because every edge stays on a
plateau of at least 9 ns half-width, and loses 3 dB only at 1.07 ns rms (3.4% of Ts), between the points at
1.0 and 1.25 ns. Beyond 1.5 ns the edges leave the plateau and the SNDR falls apart (54.9 dB at 2 ns, with
49 to 59 dB between seeds). NRZ feedback loses 3 dB at 28 ps rms (0.09% of Ts) and then about 6 dB for each
doubling of the jitter. Each 3 dB point is interpolated in log(jitter) between the two points either side of
it (doc/sweeps/jitter_3db.csv). The paper that proposed the CBSS DAC ("Jitter-Resistant Capacitor Based
Sine-Shaped DAC for Continuous-Time Sigma-Delta Modulators", section III) gives 2% of Ts for CBSS and 0.08%
for NRZ at its 3 dB points. The model's NRZ point agrees with it, and its CBSS point lies further out,
because this DAC clips its cosine to a plateau on which the steering moves no charge.

| Jitter, ps rms | 0 | 25 | 50 | 100 | 200 | 400 | 600 | 800 | 1000 | 1250 | 1500 | 2000 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CBSS, dB | 69.0 | 69.3 | 70.0 | 69.3 | 68.5 | 69.1 | 67.9 | 67.3 | 66.2 | 65.7 | 64.8 | 54.9 |
| NRZ, dB | 67.2 | 65.0 | 60.8 | 55.6 | 49.5 | 44.1 | 40.1 | 37.9 | 36.3 | 34.1 | 32.8 | 30.8 |

The seeds' means scatter by about 0.7 dB from point to point (70.0 dB at 50 ps), so the CBSS 3 dB point,
which is taken against the mean at 0 ps, moves by about one point of the sweep with that scatter.

![SNDR against input amplitude](model_sndr_amplitude.png)

![SNDR against half-period mismatch](model_sndr_mismatch.png)

The SNDR peaks at 69.2 dB at -6 dBFS (68.8 dB at -4 dBFS), and the loop overloads above -3 dBFS (62.8 dB at
-2 dBFS). A half-period mismatch multiplies the bitstream by (-1)^k and folds the quantization noise near
fs/2 into the band, which costs about 3 dB at 0.2% and 10 dB at 0.5% against 69.4 dB without it, so the
specification's limit of +-0.5% on that row does not by itself hold 66 dB. The same folded noise sets a floor
that does not fall with the input, which is why the SNDR at -40 dBFS sits below the 1 dB/dB line.

| Mismatch m | 0 | 0.05% | 0.1% | 0.2% | 0.3% | 0.4% | 0.5% |
|---|---|---|---|---|---|---|---|
| SNDR, dB | 69.4 | 69.1 | 69.0 | 66.2 | 63.7 | 61.2 | 59.6 |

## Half-period mismatch

The half-period mismatch m is the charge of a step whose cosine rises against one whose cosine falls, for the
same bit. The steering is the bit XOR the divider's phase, so it is also the charge of an array joined through
P against one joined through N. It multiplies the bitstream by (-1)^k and folds the quantization noise near
fs/2 into the band (design review R3, M3 and U1).

**How it is read.** benches/dac.sp runs the whole modulator on 0.15 V differential with a 50 mV sine at fs/23,
so the loop's own comparator holds both integrators, and tools/dac_fit.py fits the 28 steps of y1 after the
first 16 clocks by least squares: the bit, the bit times the cosine's direction (m), the bit after a repeat
(the repeat charge), a constant, the direction alone, the step's mean level (OTA1's finite gain and R_2), and
the input's mean and change over the step, with weights against single outlying steps. On the CI's 30 seeds,
runs of 28 and 48 counted steps agree within 0.0125% (0.0041% rms), and on the mended clock generator within
0.0115% (0.0048% rms; `signoff sim signoff/macsig.toml dac --corner tt --at cycles=65` against CI's draw,
commit 79bd9ff, where the 48 steps read sigma 0.021% and -0.043 to +0.083%), which is the precision of one reading
(doc/failures.md gives that run and the earlier bench, whose pattern walked the second integrator out of
range).

| m, extracted core | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| No mismatch drawn (dac_half_period_nominal, the project's own) | +-0.05% | +0.008% | +0.011% | +0.036% |
| 30 seeds: mean, sigma | | +0.020%, 0.023% | +0.007%, 0.021% | +0.029%, 0.032% |
| 30 seeds: mean +- 3 sigma (dac_half_period_budget, the project's own) | +-0.15% | -0.048 to +0.089% | -0.057 to +0.071% | -0.066 to +0.124% |
| 30 seeds: mean +- 3 sigma (dac_half_period_mismatch) | +-0.5% | as above | | |
| Second draw of 30 seeds (seed 7): mean +- 3 sigma | | -0.057 to +0.082% (sigma 0.023%) | -0.037 to +0.059% (sigma 0.016%) | -0.061 to +0.096% (sigma 0.026%) |
| Repeat charge, 30 seeds, mean +- 3 sigma (dac_repeat_charge, the project's own) | +-0.1% | -0.045 to +0.040%; -0.048 to +0.046% on seed 7 | -0.028 to +0.042%; -0.026 to +0.047% on seed 7 | -0.051 to +0.049%; -0.042 to +0.052% on seed 7 |
| Before the arrays' join was moved (commits 066b801 and 2a97f71), 30 seeds: mean +- 3 sigma | | -0.065 to +0.101% | -0.058 to +0.070% | -0.104 to +0.178% (sigma 0.047%) |

The tt figures come from `signoff sim signoff/macsig.toml dac --corner tt` (CI's 30 seeds) and the same with
`--seed 7`, ss_cold and ff_hot from `make dac-seeds` and the same with `--seed 7` (`signoff sim signoff/macsig.toml dac --corner ss_cold,ff_hot --samples 30 --seed 7`), all on commit 39ee080 with the same deck and fit as the
CI run. CI holds tt; the rows at ss_cold and ff_hot are recorded here. At the four crossings the nominal m
reads +0.023% (ss_cold_low_rc), +0.016% (ss_hot_high_rc), +0.038% (ff_cold_low_rc) and -0.002% (ff_hot_high_rc)
(`signoff sim benches/blocks.toml dac`, circuits of commit 39ee080).

**Where the outliers at ff_hot came from, and the mend.** Before the mend, four seeds of the ff_hot draw, 30,
5, 28 and 11, read +0.21%, +0.12%, -0.065% and -0.038%, and their fit left 43 to 54 uV rms against 7 to 24 uV
in the others, spread over every step. Seeds 30 and 5 were run again with the kit's mismatch switched off
inside one block (MC_MM_SWITCH set to 0 in that subcircuit; the other blocks keep their draws):

| Mismatch removed from | Seed 30, m | Seed 5, m |
|---|---|---|
| nothing | +0.209% | +0.123% |
| clock generator | +0.054% | +0.075% |
| OTA1 | +0.191% | +0.065% |
| second integrator | +0.180% | +0.081% |
| cosine reference | +0.162% | +0.128% |
| comparator | +0.164% | +0.136% |
| first DAC array, R_in, bias | +0.189 to +0.209% | +0.105 to +0.159% |

Within the clock generator of seed 30, removing the mismatch of any one family of its cells, the strobe path
(clock buffers, replica drive and strobe driver), the window's slow stages, the inverters or the P and N
drivers, took m to -0.02 to +0.07%, that of the NOR gates to +0.11%, and that of the flip-flops, the XOR or
the equaliser gate left it near +0.2% (copies of the ff_hot decks of commit 066b801). So the outliers came from
the timing of the release and the rejoin, not from one device. A copy of seed 30's deck that saved the clock
generator's and the arrays' nodes showed why: EQ's falling edge kicks VR by about -7 mV and the floating top
plates by -12 mV, and VR and VRB then ring by 1 to 3 mV for more than a nanosecond. The arrays joined only
0.7 ns after EQ let go (two fast inverters in the break before make), so a step's charge depended on where in
that ringing the plates were let go and joined, which any timing mismatch moves. The first of the two
inverters is now a slow stage, so the arrays join about 1.2 ns after EQ lets go at ff_hot (the make 0.5 ns
later than before; it still comes 3.0 ns or more before the plateau ends at the three corners and the four
crossings, and the clock generator bench reads no overlap and no steering or BS error at all seven).
The other candidates, on copies of the same 30 ff_hot decks: two slow stages in the break before make read
-0.088 to +0.140% and moved the make 1.75 ns later; two more stages in the equaliser window took seed 5 to
+0.046% but moved the make about 2 ns later (doc/failures.md).

**Contribution table.** `make dac-contributions` replays the dac bench's bits (the loop's own decisions for the
first eight clocks, then the recorded ones) and shifts one device at a time. Shifts of +1 and -1 sigma of 24
devices chosen from the matched groups, at tt, before the mend (commit 2a97f71) and after it (the circuits of
commit 39ee080, `CONTRIBUTION_SHIFT=1` and `-1` with `CONTRIBUTION_ONLY` set to those 24 devices), give:

| Device | Matched group | Kind, W/L (um) | Sigma | Before: m change at +1 sigma | at -1 sigma | Odd part | After: at +1 sigma | at -1 sigma | Odd part |
|---|---|---|---|---|---|---|---|---|---|
| xbias.xmc3 | bias | Vth 8/1 | 1.3 mV | +0.0112% | +0.0117% | -0.0002% | -0.0405% | -0.0181% | -0.0112% |
| xclock.xslice.x0 | clock generator (strobe, window and steering drivers) | Vth 0.65/0.15 | 32.2 mV | +0.0331% | +0.0002% | +0.0165% | +0.1285% | +0.1388% | -0.0051% |
| xclock.xstrobedriver.x0 | clock generator (strobe, window and steering drivers) | Vth 1/0.15 | 14.2 mV | +0.0313% | +0.0110% | +0.0101% | -0.0163% | -0.0128% | -0.0017% |
| xclock.xretime.x11 | clock generator (strobe, window and steering drivers) | Vth 1/0.15 | 14.2 mV | +0.0019% | +0.0157% | -0.0069% | -0.0166% | -0.0348% | +0.0091% |
| xclock.xsteer.x0 | clock generator (strobe, window and steering drivers) | Vth 0.65/0.15 | 32.2 mV | -0.0066% | +0.0119% | -0.0093% | -0.0170% | -0.0208% | +0.0019% |
| xclock.xlate1.xn | clock generator (strobe, window and steering drivers) | Vth 0.42/1.5 | 7.4 mV | +0.0032% | +0.0165% | -0.0066% | -0.0387% | +0.0156% | -0.0272% |
| xclock.xconnect.x0 | clock generator (strobe, window and steering drivers) | Vth 1/0.15 | 14.2 mV | +0.0201% | -0.0209% | +0.0205% | -0.0171% | -0.0126% | -0.0022% |
| xclock.xpdriver.x0 | clock generator (strobe, window and steering drivers) | Vth 1/0.15 | 14.2 mV | +0.0290% | +0.0073% | +0.0109% | -0.0073% | +0.0615% | -0.0344% |
| xclock.xndriver.x0 | clock generator (strobe, window and steering drivers) | Vth 1/0.15 | 14.2 mV | +0.0206% | +0.0065% | +0.0070% | -0.0291% | -0.0305% | +0.0007% |
| xcosine.xdivider.x24 | divider | Vth 0.64/0.15 | 17.8 mV | +0.0300% | -0.0029% | +0.0164% | -0.0146% | -0.0026% | -0.0060% |
| xcosine.xdrive_a.xmn | cosine drivers | Vth 10.4/0.15 | 3.9 mV | +0.0201% | -0.0151% | +0.0176% | -0.0023% | +0.0095% | -0.0059% |
| xcosine.xdrive_a.xmp | cosine drivers | Vth 12.8/0.15 | 4.2 mV | +0.0303% | +0.0287% | +0.0008% | -0.0131% | -0.0126% | -0.0002% |
| xcosine.xfilter_a1 | cosine filters and coupling capacitors | R 1.41/2.35 | 1.08% | +0.0143% | +0.0179% | -0.0018% | -0.0053% | +0.0019% | -0.0036% |
| xcosine.xcap_a1 | cosine filters and coupling capacitors | C 29.85/29.85 | 0.02% | +0.0098% | +0.0111% | -0.0006% | -0.0092% | -0.0215% | +0.0061% |
| xcosine.xcouple_a | cosine filters and coupling capacitors | C 14/14 | 0.03% | +0.0062% | +0.0072% | -0.0005% | +0.0099% | -0.0263% | +0.0181% |
| xcosine.xbuffer_a.xpair_p_in | buffer input pairs and tails | Vth 8/0.5 | 5.4 mV | +0.0067% | +0.0135% | -0.0034% | -0.0294% | -0.0230% | -0.0032% |
| xcosine.xbuffer_a.xpair_n_in | buffer input pairs and tails | Vth 4/0.5 | 3.9 mV | +0.0108% | +0.0234% | -0.0063% | -0.0101% | -0.0036% | -0.0032% |
| xcosine.xbuffer_a.xout_n | buffer output stages | Vth 10/0.15 | 4.0 mV | +0.0184% | +0.0228% | -0.0022% | -0.0129% | -0.0171% | +0.0021% |
| xcosine.xbuffer_a.xout_p | buffer output stages | Vth 20/0.35 | 4.1 mV | +0.0325% | +0.0371% | -0.0023% | -0.0270% | -0.0252% | -0.0009% |
| xcosine.xbuffer_b.xcasc_p2 | buffer folds and mirrors | Vth 16/0.5 | 3.9 mV | +0.0120% | +0.0093% | +0.0014% | +0.0046% | -0.0096% | +0.0071% |
| xint1.xcore.xota.x272 | OTA1 | Vth 5/1 | 1.6 mV | +0.0130% | +0.0117% | +0.0006% | -0.0098% | -0.0136% | +0.0019% |
| xint1.xcore.xarray.x30 | DAC1 steering gates | Vth 16/0.35 | 4.6 mV | +0.0034% | +0.0118% | -0.0042% | -0.0219% | -0.0060% | -0.0079% |
| xint1.xcore.xarray.x65 | equaliser | Vth 4/0.35 | 9.2 mV | +0.0150% | +0.0104% | +0.0023% | +0.0032% | -0.0226% | +0.0129% |
| xcomparator.xnandqb.x3 | comparator | Vth 0.65/0.15 | 32.2 mV | -0.0339% | -0.0199% | -0.0070% | -0.0251% | -0.0217% | -0.0017% |

The two shifts of a device should move m by equal and opposite amounts. They do not. Before the mend their
mean (the even part) was +0.012% over the 24 devices with 0.016% rms; after it, -0.007% with 0.032% rms, and
the unshifted replay reads -0.032% where the loop that it replays reads +0.008%. The replay feeds the
comparator its bits on a fixed schedule, so a device that moves the strobe (the strobe slicer xslice, +0.13%
both ways, with the coefficient moved by 1.2%) breaks it, and any shift moves the reading by about 0.01 to
0.03% either way. The odd parts' root sum (0.043% before, 0.054% after) is that scatter, not m's sigma, and a
table of all 550 devices would sum it 550 times. A first table of all 550 devices at 3 sigma (commit 42397ac)
read a root sum of 0.161%; its replay began with a bit that the loop had not taken, and it is not used.

**The bench's floor, and a table by block.** The nominal part at tt with its positive input moved by -1.0 to
+1.0 mV in six steps (`make dac-floor`, circuits of commit 39ee080) reads m from -0.020% to +0.009% (sigma
0.011% with the unmoved run): one part's reading moves that much when only its input, and so the loop's
pattern, moves. The step of +0.2 mV read +0.009% there and -0.009% in a copy of the deck whose input differed
from it only in the last digit of a double, so the reading follows the loop's pattern chaotically, and 0.01%
is the floor of one reading, whatever the part. A table by block takes the kit's seeded mismatch in one block at a time, the others switched
off by MC_MM_SWITCH in their subcircuits (tools/dac_blocks.py). A first table over seeds 1 to 10 of the tt draw
(commit 39ee080) summed to 0.038% against 0.028% for the same ten seeds and 0.023% for CI's thirty. It was run
again over all thirty seeds of CI's draw (`make dac-blocks DAC_BLOCK_SEEDS=30` on the circuits of commit
083e425, 180 runs, whose draw reproduced CI's -0.048 to +0.089%):

| Mismatch only in | m: mean, sigma over 30 seeds | Range |
|---|---|---|
| clock generator | +0.012%, 0.020% | -0.051 to +0.030% |
| first DAC array, R_in and bias | +0.005%, 0.020% | -0.035 to +0.049% |
| cosine reference | +0.003%, 0.015% | -0.033 to +0.028% |
| OTA1 | -0.003%, 0.015% | -0.038 to +0.029% |
| comparator | -0.000%, 0.013% | -0.029 to +0.024% |
| second integrator | +0.001%, 0.010% | -0.023 to +0.020% |
| root sum of the six | 0.039% | |
| root sum with the floor of 0.011% counted once | 0.030% | |
| every block, the same 30 seeds | +0.020%, 0.023% | -0.024 to +0.065% |

Each row carries the bench's floor of 0.011%, while the whole part carries it once, so the root sum that the
part should read is that of the six less five times the floor's variance: 0.030% against the thirty seeds'
0.023%, 30% above it, which is at the edge of the agreement within about 30% that a complete table shows. The
plain root sum stands 69% above. A sigma over thirty seeds is itself uncertain by about 13%, and the floor is
taken from seven runs of one part. No block dominates: each reads 0.010 to 0.020%, within a factor of two of
the floor, and the clock generator and the first DAC array with R_in and the bias lead.

## Transistors against the model

`make transistor-sndr` runs the whole transistor modulator at tt (extracted first integrator, the other blocks
schematic) on a 0.5 V differential sine at 78.125 kHz, 4096 clocks after 8 clocks of settling, outside CI
(benches/modulator_sine.sp; 97 minutes on one core for the record of commit 9118311, up to about 2.3 hours
on a loaded machine). tools/sndr.py measures its bitstream, and
tools/transistor_sndr.py runs the model on the same tone and length with the typical parameters of a model
bench run at tt. The devices of an ngspice transient make no noise, so the transistor figure shows
quantization, distortion and timing only, and the model's quiet run leaves out its noise, jitter and offset to
match. A record of 4096 clocks has 32 bins in the band, and its SNDR scatters with the loop's exact path, so the
quiet model also runs with 101 DC offsets spread evenly over +-2 mV; their lowest, median and highest SNDR
show that scatter.

| Record | Circuits | Transistors | Model, quiet | Model over +-2 mV offsets: low, median, high |
|---|---|---|---|---|
| 4096 clocks, equaliser window of three stages | commit 7174cd2 (model bench of 9218e21) | 62.0 dB | 69.4 dB | 61.2, 68.4, 71.7 dB |
| 4096 clocks, equaliser window of five stages | commit bdc24f7 | not recorded: the run was started and had not finished when that session ended | | |
| 2048 clocks, equaliser window of five stages, 1 ns step limit and 1 Tohm from every node to ground, as recorded | circuits of commit c78f419, deck of commit 9782a85 (model bench of the same run) | 45.0 dB | 74.2 dB | 63.6, 69.6, 75.6 dB |
| The same record with BS replaced by the delivered bit at the 3 clocks where they differ | as above | 67.4 dB | 74.2 dB | 63.6, 69.6, 75.6 dB |
| 4096 clocks, equaliser window of five stages, 0.5 ns step limit, as recorded (0 clocks where BS and the steering differ, 0 wrong decisions) | commit 9118311 (model bench of the same run) | 67.1 dB | 70.7 dB | 64.9, 70.0, 75.9 dB |

The 2048-clock record (`make transistor-sndr LONG_CLOCKS=2048`, about 1.6 CPU-hours, 16 bins in the band) read
45.0 dB as recorded. Its deck counted three clocks (326, 372 and 503) where BS was 1 and the steering had
delivered 0: the solver flipped the idle capture flip-flop of the clock generator about 1 ns before a strobe
(design review U3, doc/failures.md). With those three bits taken from the steering, the loop's own bitstream
reads 67.4 dB, 2.2 dB under the median of the quiet model over +-2 mV offsets and inside their spread, and 6.8
dB under the single quiet model run at zero offset. The whole-modulator decks now cap the time step at 0.5 ns,
which removed those flips in a 2048-clock record at ff_hot. At tt, 1024 clocks of benches/modulator_sine.sp with that cap
(`signoff sim benches/blocks.toml modulator_sine --corner tt --at clocks=1024` on commit d30e255; 1024 clocks
do not hold a whole number of the tone's periods, so no SNDR is taken) had no clock where BS and the steering
parted and no wrong decision.

The 4096-clock record with the cap (`make transistor-sndr` on a clean clone of commit 9118311, started 20:36
UTC on 2026-12-21, 97 minutes for the transient on one core) counted 0 clocks of 4096 where BS differed from
the bit that the steering delivered and 0 wrong decisions of 4059 checked, so its bitstream is taken as
recorded. It reads 67.1 dB with the tone at -6.25 dBFS and 153 uV rms of in-band noise and distortion, inside
the quiet model's spread over +-2 mV offsets (64.9 to 75.9 dB), 3.0 dB under that spread's median and 3.6 dB
under the single quiet run at zero offset. The model with its noise and 40 ps of jitter reads 66.5 dB on the
same input and length. The transistors therefore agree with the model within the scatter that one record's
loop path gives. The 3.0 dB under the median was not traced further; the loop fit on the mended circuits
(below, 1024 clocks) left no candidate term that moves the in-band error by more than 0.2 dB.

### The gap and its cause

The first record read 62.0 dB, 7.4 dB under the model on the same input and 6.4 dB under the median of its
offset runs, so its cause was looked for. R_in is linear (a DC sweep of int1_rin gives a third harmonic below
-150 dBc at this amplitude), and OTA1's static curve is in the model. The solver was ruled out: a 0.25 ns step cap read
the same SNDR over 2048 clocks (64.0 against 65.0 dB), and runs of 1024 clocks with Gear integration and with
a tenfold tighter reltol found the same error term below as the deck's own settings (coefficients of bit x
last bit x input of -6.93e-4 and -6.90e-4, against -6.68e-4 over 2048 clocks).

benches/modulator_loop.sp records the loop's nodes (both integrators' outputs, the first virtual grounds, the
input, the cosine, the strobe, the steering and EQ), and tools/loop_fit.py fits the first integrator's change
of y1 from one strobe to the next by least squares: the clock's mean input, the bit, the last bit, the
half-period's direction and y1 itself, as the model has them. What is left is the first integrator's own error
in each clock, given as its rms over a DAC step and as its power in the band over a -6 dBFS tone. Each
candidate term is then added on its own. On the circuits of the first record (a copy of the loop deck with
Gear integration, 1024 clocks; the deck's own settings over 2048 clocks give the same ranking):

| Fit of the first integrator, circuits of the first record | Error, ppm of a step | In the band, over the tone |
|---|---|---|
| Terms of the model only | 1919 | -60.2 dB |
| With bit x last bit x virtual-ground difference | 113 | -94.3 dB |
| With bit x last bit x input | 341 | -95.5 dB |
| With bit x last bit x y1 | 1092 | -68.3 dB |
| With the cube of the input, the cube of y1, or bit x y1 squared | 1657 to 1900 | -58 to -64 dB |

The error is the product of this bit, the last bit and OTA1's virtual-ground difference: between a toggled and
a repeated bit the first integrator took 2.9 C_dac times that difference. The difference follows the input
(8 mV a volt, OTA1's transconductance carrying the input current) and y1 (12 mV a volt, its loaded gain), so
the clock's input charge went 0.7% up or down with the bit history. Over a sine that is distortion and a
raised floor in the band. With the fitted term added to the first integrator of a copy of the model (not
kept), the quiet model over 25 offsets read 62.9 dB at the median, against 68.1 dB without it, which is the
whole gap. The same term, at -6.8e-4 of the input, was found with OTA2 replaced by a linear transconductor,
so OTA2 takes no part.

The cause was the equaliser. EQ is NOR(window, P, N), so it rises only once P and N have fallen under both
arrays' gates, about 1.5 ns into the window. With a window of three slow stages and a NOR3 of drive 1, EQ
peaked at 1.2 V in the whole modulator and the top plates of the arrays were never joined; each toggled bit
then swapped the plates between the two virtual grounds with their difference on them. No block bench showed
it, because the linearity bench's drives were recorded by benches/drive_record.sp, where int2's array is
absent and P and N fall sooner. The window now has five stages (the make still comes 3 ns or more before the
plateau ends at the three corners and the four crossings) and EQ a NOR3 of drive 2. EQ now reaches the rail
(its lowest peak over the modulator bench's counted clocks is printed as row equaliser_swing: 99.99% of VDD at
tt), and the fit on the new circuits (`signoff sim benches/blocks.toml modulator_loop --corner tt`, as `make
loop-fit` runs it, on the circuits of commit bdc24f7, 1024 clocks) leaves 246 ppm of a step and -80.4 dB in the
band with the terms of the model alone. No candidate term moves it by more than 0.2 dB, and the bit x last bit
x input term has a coefficient of +5e-6, against -6.9e-4 before. With OTA1 replaced by a linear
transconductor of 10 mS on the first circuits (a diagnosis copy, 4096 clocks), the fit found the same
bit x last bit x virtual-ground coefficient (-0.065) on a virtual-ground difference ten times smaller, and the
second 2048 clocks of that record read 70.6 dB; its first half carries the slow settling of a loop whose OTA1
has a gain of 2000.

## Clipped cosine and strobe

![Clipped cosine, strobe and steering](cosine_plateau.png)

The plot is a transient of the cosine reference, the clock generator and the arrays at tt
(`make drive-shapes`, schematic with the extracted first integrator). The arrays are let go at the strobe and
joined again about 4.8 ns later (the plot predates the mend of the break before make, which joins them about
0.5 ns later at ff_hot). In the dac run of commit 39ee080 that window starts 9.25 ns after the plateau does and
ends 5.75 ns before it at tt, and ends 3.0 ns before it at ss_cold and 7.6 ns before it at ff_hot.

## Power and start-up

The modulator draws 3.05 mW from VDD and VREF at tt (2.85 mW at ss_cold, 3.19 mW at ff_hot). From VDD at 90%
with the clock and bias present, it settles in 0.22 us at tt, 0.41 us at ss_cold and 0.16 us at ff_hot
(startup bench: the plateaus within 0.25% of VREF and ground, the integrators' common modes steady and their
swing within its range; CI run of commit 2b8680f). At every corner the last window to close is OTA2's output
common mode, held to 50 mV of its own mean over the last 0.5 us; it moves with the loop's state, so the figure
says more about that window than about start-up: at ff_hot it read 1.63 us on the circuits before the mend of
the break before make and 0.10 us before the whole-modulator decks capped their step at 0.5 ns. It was not
looked into further.

## Test mode

For the production tester, rtl/testmode.sv raises TEST, waits 64 clocks for the modulator to settle, counts
the ones of BS over 4096 clocks and asserts pass when the count lies within the window on its pins, inclusive
at both edges. With TEST high the input is shorted, so the count is near 2048 plus the offset's share: a
differential offset Vos moves it by 4096 Vos / (2 FS), about 8 counts for OTA1's three-sigma offset of 4.2 mV
at tt (model bench). The self-checking testbench passes a window of its count +- 40. A start while busy drops the run
in progress and starts again. The window is read on the last count clock.

A start with measure high runs the same settling and count with TEST held low, so the tester's input reaches
the modulator, and count holds the ones with done. The mode is taken at the start, so a change of measure
during a run has no effect until the next start. Pass stays low after a measure run, because its input was not
shorted. TEST comes from a flip-flop, set at the start from measure, so it cannot glitch high at the start of a
measure run. In the testbench the model reads 3095 ones at +0.5 V and 1001 at -0.5 V over 4096 clocks, a
difference of 2094, where 4096 x 0.5 V / FS is expected at a full scale of about 1 V. This is the count that
the full-scale trim will be searched on, and that trim is not built yet (signoff/pending).

| Port | Direction | Description |
|---|---|---|
| clk | input | The modulator's clock |
| rst_n | input | Asynchronous reset, active low |
| start | input | A high level on a clock edge starts or restarts a run |
| measure | input | Read at the start: high for a measure run with TEST low |
| bs | input | The bitstream from the BS register |
| window_lo[12:0], window_hi[12:0] | input | The window, inclusive, steady by the last count clock |
| test | output | High for the whole of a test run, low in a measure run, to TEST |
| busy | output | High from start to done |
| done | output | High after a run until the next start or reset |
| pass | output | A test run's count lay within the window, valid with done; low after a measure run |
| count[12:0] | output | The ones counted, valid with done, in both modes |

| Row | Limit | Figure | Source |
|---|---|---|---|
| Self-checking testbench failures (39 checks, driven by the model, with its input shorted in test runs and at +-0.5 V in measure runs) | 0 | 0 | logic, Icarus |
| Outputs unknown after reset, count included | 0 | 0 | logic, Icarus |
| Routed block, DRC and routing violations | 0 | 0 | flow, OpenROAD |
| Setup and hold slack, slow corner (ss, -40 C, 1.60 V Liberty), 5% derate | 0 ns | 17.67, 0.50 ns | flow |
| Setup and hold slack, fast corner (ff, 100 C, 1.95 V Liberty), 5% derate | 0 ns | 20.02, 0.11 ns | flow |

The figures are from `bash tools/logic_bench.sh` and `bash flow/run.sh` on commit 8e1765e. The block
synthesises to 256 cells (30 flip-flops) on sky130_fd_sc_hd, and routes in an 80 um square.

![Routed test-mode block](testmode_layout.png)

## Layout

![The drawn leaves of the first integrator](int1_core_layout.png)

| Leaf | Area | Matching |
|---|---|---|
| int1_rin | 3,925 um2 | 16 resistor segments interdigitated in one row, dummies at the ends, a VSS guard ring |
| int1_ota | 8,677 um2 | Input pair in A B B A B A A B, P and N halves mirrored about the centre line |
| int1_array | 19,442 um2 | 42 MIM units in a 7 x 6 common centroid, a ring of VSS-tied dummies, a mirrored switch block, shielded top-plate buses |

## Crossings and seeds

At the crossings of the specification's ranges (`make crossings` on the circuits of commit 083e425, extracted
core), the density at +0.25 FS is 0.672 at ss, 1.71 V, -40 C with low passives (outside the corners' window of
0.585 to 0.665), 0.590 at ss, 1.71 V, 105 C with high passives, 0.664 at ff, 1.89 V, -40 C with low passives and
0.590 at ff, 1.89 V, 105 C with high passives. Three mismatch seeds at tt read 0.617, 0.617 and 0.621. Before
the mend of the clock generator the two low-passive crossings read 0.664 (slow) and 0.684 (fast).

## Limits not met

signoff/pending lists every row that is not met, with its figure and the attempts made: OTA1's static
departure at ff_hot, the slow, cold, low-passive crossing, the contribution table for m, whose root sum by
block stands 30% above the 30-seed sigma at tt with the bench's own floor of about 0.011% counted once, and
the stretch row of 72 dB without jitter, which is printed and missed at every
corner (68.8, 68.4 and 67.2 dB, model). It also lists the full-scale trim, which is not built: its first cut
tripled the cost of a clock of the whole modulator (doc/failures.md), so the full scale is untrimmed and
spreads from 0.81 V to 1.26 V at the corners.
