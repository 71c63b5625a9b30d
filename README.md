# macsig

macsig is a second-order, single-bit, continuous-time sigma-delta modulator IP for SKY130. It runs at
32 MHz with an oversampling ratio of 64 and aims at 66 dB SNDR in a 250 kHz band. It digitises supply-current
and droop sense voltages on a processor die, where the clock is far from clean, so both feedback DACs are
capacitor-based sine-shaped (CBSS) DACs: every bit moves a fixed charge C_dac x VREF in a clipped cosine
transition, and every switching edge falls on a plateau where no DAC current flows.

## Block diagram

```
INP,INN -> R_in -> mux -> [OTA1, C_int1] -> R_2 -> [OTA2, C_int2] -> StrongARM + SR -> XOR phase -> P, N, EQ
                            ^ DAC1                  ^ DAC2                |
                            +---- VR, VRB (clipped cosine, 16 MHz) ------+-> BS register
CLK -> clock buffer -> divide-by-2 -> RC filter (3rd order) -> AC coupling -> class-AB buffers (VREF and ground)
       clock buffer -> RC replica of the filter -> strobe -> equaliser window
```

| Cell | File | Contents |
|---|---|---|
| int1_rin (drawn) | circuits/int1_rin.spice | R_in (res_high_po, 4 segments a side), the matched test resistors from VCM, the tester mux and its inverter |
| int1_ota (drawn) | circuits/int1_ota.spice | OTA1, the folded cascode of circuits/ota_fc.spice at 320 uA, input pair in common-centroid |
| int1_array (drawn) | circuits/int1_array.spice | C_int1 (20 MIM units a side) and the two DAC1 units in one common-centroid array, DAC1 steering and the top-plate equaliser |
| int2 | circuits/int2.spice | R_2, OTA2, C_int2, DAC2 (circuits/cbss_dac.spice) |
| comparator | circuits/comparator.spice | StrongARM latch and NAND SR latch |
| cosine_ref | circuits/cosine_ref.spice | Divide-by-2, two third-order RC filters driven by nf-finger inverters (circuits/driver.spice), AC coupling, two class-AB buffers (circuits/buffer_ab.spice), 20 pF VREF decoupling |
| clockgen | circuits/clockgen.spice | Clock buffer, RC-replica strobe delay, phase retiming, steering XOR, equaliser window, BS capture and register |
| bias | circuits/bias.spice | 10 uA input mirror, four cascoded 10 uA outputs, VCM divider |

circuits/int1_core.spice joins the three drawn leaves into the first integrator with estimated loads on the
wires between them, and circuits/macsig.spice wires the cells together with estimated wire loads.

## Steering and the equaliser

Each DAC has two arrays, one on VR and one on VRB. P joins array A to one virtual ground and array B to the
other, N swaps them, and EQ shorts the two top plates. At the strobe the clock generator opens a window of
about 4 ns (5 ns at ss_cold, 3.5 ns at ff_hot): P and N fall, EQ rises once both are low, and when the window
closes EQ falls before P or N rises again. The steering is decided inside the window and held back by one slow
inverter, so it never moves while an array is joined. Every array therefore passes through the equaliser on
every plateau, and OTA1's offset moves the same charge on every clock instead of only when a bit repeats. The
window ends at least 5.5 ns before the plateau does at every corner (dac bench).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 V to 1.89 V |
| VREF | input | 1.0 V reference, sets the plateaus and the full scale |
| IBIAS | input | 10 uA sunk into the IP |
| CLK | input | 32 MHz CMOS clock, 45% to 55% duty |
| INP, INN | input | Differential input, common mode 0.8 V to 1.0 V, full scale about +-1.0 V at typical, usable range +-0.65 V over the corners |
| TEST | input | High shorts the modulator's input to VCM through matched resistors |
| BS | output | Bitstream, updated on CLK rising edges, ones density 0.5 + (INP - INN)/(2 FS) |

## Layout

The first integrator is drawn as three leaves, each by a Magic script from the kit's device generators, with
every wire placed by the script. `make layout` writes build/layout/int1_rin.gds, int1_ota.gds and
int1_array.gds, and nothing that it writes is committed. doc/int1_core_layout.png shows them side by side
(`make plots`, from the built GDS with the klayout module of $PYTHON_EXE).

![The drawn leaves of the first integrator](doc/int1_core_layout.png)

| Leaf | Script | Area | Matching |
|---|---|---|---|
| int1_rin | layout/int1_rin.tcl | 3,925 um2 | The 16 resistor segments interdigitated in one row (p n tp tn tn tp n p), a shorted dummy at each end, inside a VSS guard ring |
| int1_ota | layout/int1_ota.tcl | 8,677 um2 | Input pair as four units a side in A B B A B A A B, P and N halves mirrored about the centre line, each mirror beside its reference |
| int1_array | layout/int1_array.tcl | 19,442 um2 | 42 units on a 7 x 6 grid, both C_int1 halves centred exactly on the array centre and DAC1's units symmetric about it, a ring of 30 dummy units tied to VSS, a mirrored switch block and shielded top-plate buses |

signoff/core.toml signs the three leaves off: Magic's and KLayout's DRC, LVS, and OTA1's loop on the extracted
netlist at every corner. Magic writes every finger of a transistor as a device of its own, which doubled the
CPU time of every bench, so `make extract` merges each leaf's parallel fingers back into one multi-finger
device (tools/merge_fingers.py, with every parasitic capacitor kept) and both configurations simulate that
netlist (`extracted` in their [[cell]] entries). Every bench of signoff/macsig.toml therefore simulates the
first integrator extracted and the other blocks as schematics with estimated wire loads.

## Results

The rows below are the figures of `signoff run signoff/macsig.toml` in the CI run of commit 7ece4b6 on a
clean clone (`.ci/run` with an empty HOME). Its verdicts were SIGNOFF OPEN for signoff/macsig.toml, with every
failure on the pending list, and SIGNOFF PASS for signoff/core.toml. Every bench simulates the first
integrator's three leaves extracted from their layout (parasitic capacitance, fingers merged) and the other
blocks as schematics with the kit's models, junction areas and estimated wire loads. The real-number model does
not exist yet. Each bench can be repeated alone with `signoff sim signoff/macsig.toml BENCH --corner C`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| density_typ, ones density at +0.25 FS, 256 clocks | 0.610 to 0.640 | 0.621 (159 ones) | | | modulator |
| density, the same at every corner | 0.585 to 0.665 | 0.621 | 0.598 (153) | 0.656 (168) | modulator |
| power, VDD and VREF | 7.5 mW at most | 3.04 mW | | | modulator |
| wrong_decisions (the project's own), strobes beyond 2 mV | 0 | 0 of 254 | 0 of 256 | 0 of 255 | modulator |
| startup, 90% of VDD to settled | 2.0 us at most | 0.19 us | 0.45 us | 0.10 us | startup |
| dac_coefficient, error from nominal | -3 to +3% | -1.83% | -1.73% | -2.46% | dac |
| dac_half_period_mismatch, mean +- 3 sigma, 30 seeds | -0.5 to +0.5% | -0.37 to +0.44% (mean 0.03%) | | | dac |
| dac_repeat_charge (the project's own), mean +- 3 sigma, 30 seeds | -0.1 to +0.1% | -0.40 to +0.19% (mean -0.10%), missed | | | dac |
| int1_offset_sigma, 30 seeds | 2 mV at most | 1.22 mV | | | int1_offset |
| int1_charge_spread (the project's own) | 0.05% at most | 0.009% | 0.008% | 0.066%, missed | int1_linearity |
| int1_static_departure (the project's own) | 60 uV at most | 22 uV | 16 uV | 857 uV, missed | int1_linearity |
| int1_dm_pm | 50 deg at least | 73.2 | 76.8 | 71.7 | int1_loop |
| int1_cm_pm | 50 deg at least | 84.8 | 89.9 | 84.9 | int1_loop |
| int2_dm_pm | 50 deg at least | 66.8 | 69.5 | 64.5 | int2_loop |
| int2_cm_pm | 50 deg at least | 75.0 | 83.5 | 73.4 | int2_loop |
| buffer_pm, each buffer | 50 deg at least | 66.3 | 76.7 | 54.5 | cosine_loop |
| testmode_density (the project's own), TEST high, +FS input, 128 clocks | 0.48 to 0.52 | 0.500 | | | testmode |
| core_dm_pm (signoff/core.toml), OTA1's loop on the extracted leaves | 50 deg at least | 73.2 | 76.8 | 71.7 | int1_loop |
| model_sndr, model_agreement, the logic and flow rows | | not built | | | model, logic |

The three missed rows are listed in signoff/pending with their attempts. At ff_hot the full scale is smallest,
so +0.5 FS takes the first integrator to 0.55 V differential, where OTA1's loaded gain of 73 compresses. The
repeat row reads one step's charge to about 0.1% only (the same tt run reads -0.30, +0.02 and +0.01% over 24,
32 and 40 clocks), so its spread over the seeds is mostly the bench's.

The schematic figures of the two rows that the specification sets on the schematic, from
`signoff sim signoff/macsig.toml modulator int1_offset --schematic --corner tt`, are density_typ 0.625 (160
ones) and int1_offset_sigma 1.00 mV. The extracted core reads 0.621 and 1.22 mV.

The density at ss_cold and ff_hot follows the product of R_in and C_dac1, so the full scale is about 1.03 V at
tt, 1.28 V at ss_cold and 0.80 V at ff_hot, and the usable input range is +-0.65 V. Both corners keep at least
two counts of margin to their window. The same run printed these figures:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Cosine amplitude at the buffer input | 0.80 V | 0.76 V | 0.84 V | cosine_loop |
| Plateau half-width, smaller side | 9.2 ns | 7.7 ns | 9.7 ns | cosine_loop |
| Plateau levels, high and low | 0.99936 V, 0.16 mV | 0.99946 V, 0.08 mV | 0.99928 V, 0.88 mV | cosine_loop |
| Lag, CK rising to the VR mid-crossing | 7.4 ns | 8.3 ns | 6.8 ns | cosine_loop |
| Release after the plateau's start, and rejoin before its end | 9.0, 9.0 ns | 9.8, 5.5 ns | 8.6, 10.0 ns | dac |
| Half-period charge mismatch without mismatch draws | -0.17% | 0.03% | 0.18% | dac |
| First integrator output, differential, at +0.25 FS | -0.15 to 0.24 V | -0.11 to 0.21 V | -0.30 to 0.30 V | modulator |
| First integrator output reached at +0.5 FS, 64 clocks | -0.19 to 0.29 V | -0.21 to 0.24 V | -0.15 to 0.55 V | a copy of modulator at +0.5 FS |

## Crossings and seeds

`make crossings` ran the whole modulator once at each of the four crossings of benches/blocks.toml and at tt
with three seeds of mismatch, outside CI (`signoff sim benches/blocks.toml modulator` on commit 1dd0bdf,
extracted core):

| Run | Process, supply, temperature, passives | Ones of 256 | Density | Wrong decisions |
|---|---|---|---|---|
| ss_cold_low_rc | ss, 1.71 V, -40 C, low | 170 | 0.664 | 0 of 255 |
| ss_hot_high_rc | ss, 1.71 V, 105 C, high | 151 | 0.590 | 0 of 254 |
| ff_cold_low_rc | ff, 1.89 V, -40 C, low | 175 | 0.684, missed | 0 of 255 |
| ff_hot_high_rc | ff, 1.89 V, 105 C, high | 154 | 0.602 | 0 of 254 |
| tt, no mismatch | tt, 1.8 V, 27 C, typical | 159 | 0.621 | 0 of 254 |
| tt, seed 1 | the same, with mismatch | 158 | 0.617 | 9 of 253 |
| tt, seed 2 | the same, with mismatch | 159 | 0.621 | 7 of 255 |
| tt, seed 3 | the same, with mismatch | 159 | 0.621 | 0 of 252 |

The fast, cold, low-passive crossing reads 0.684, where R_in C_dac1 is smallest, and stands in
signoff/pending with that figure. A full-scale trim of R_in is the mend, and it is not built. With mismatch, the
comparator's own offset of a few millivolts exceeds the 2 mV floor of the wrong-decision count, so two seeds
show decisions that disagree with the second integrator's sign. The solver check that the count exists for is
the nominal run at each corner, which shows none.

## CPU time

The CI run above took 90 CPU-minutes (89.4 user and 0.6 system, from the `times` line at the end of its log)
and 16 minutes of wall time on 8 cores, with nothing else running. Each bench's CPU minutes below are the sums of
its runs' times in that run, one ngspice a core. The plan's figures are beside them. A last CI run of commit
b3e3977, which only makes the dac bench give no figures from an incomplete sort, printed the same figures and
verdicts in 86 CPU-minutes (85.4 user and 0.6 system) and 16 minutes of wall time.

| Bench | Runs | CPU minutes | Plan |
|---|---|---|---|
| dac | 3 + 30 | 35 | 17 |
| modulator | 3 | 33 | 40 |
| startup | 3 | 9 | 6 |
| testmode | 1 | 6 | 6 |
| int1_linearity | 3 | 3 | |
| cosine_loop | 3 | 1.3 | 2 |
| int1_offset | 30 | 0.5 | 3 |
| int1_loop, int2_loop | 6 | 0.2 | 2 |
| Planted faults, layout, extraction, DRC, LVS, core loop, tests | | 2 | 55 |
| model, logic, flow | | not built | 21 |
| Total | | 90 | 145 |

The whole-modulator benches use KLU with device bypass and start from a set state with 8 clocks of settling,
and the cosine filters are driven by nf-finger inverters. Those cut the CPU per clock by about 40%
(doc/failures.md has the settings that were tried and dropped because wrong decisions came back). The dac
bench runs 24 clocks and is now the largest item, because its 30 seeds each settle the cosine's coupling
capacitors first.

## Using the checks

You need `signoff`, the project's sign-off command, installed on the machine with ngspice 45, Magic and the
sky130A PDK under $PDK_ROOT, and pytest for /usr/bin/python3. Only a last line of SIGNOFF PASS from `signoff run`
means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its
reason.

| Command | What it does |
|---|---|
| `make` | Runs the whole modulator at the typical corner and prints its ones density |
| `make check` | Draws and extracts the core, runs the tests of the project's own tools (pytest), `signoff run` on each configuration in signoff/, and prints signoff/pending (the CI test command, about 16 minutes on 8 cores) |
| `make layout`, `make extract` | Draws the three leaves into build/layout, and extracts them and merges their fingers into build/merged |
| `make blocks` | Runs the block benches of benches/blocks.toml at the corners and the crossings |
| `make crossings` | Runs the whole modulator at the four crossings and at tt with three mismatch seeds |
| `make plots` | Redraws doc/int1_core_layout.png from the built GDS (needs $PYTHON_EXE with the klayout module) |
| `signoff sim signoff/macsig.toml BENCH --corner tt` | Runs one bench at one corner while designing |

The benches are plain ngspice decks in benches/. The locked limits are in signoff/macsig.limits.toml and
signoff/core.limits.toml. signoff/macsig.toml adds the benches, the project's own rows and the circuit fault,
and signoff/core.toml the drawn leaves and the layout fault (patches in tests/faults/). The review of the plan
and of the first landing is in doc/design_review.rst, and every design failure on the way in doc/failures.md.
