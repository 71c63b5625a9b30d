# macsig

macsig is a second-order, single-bit, continuous-time sigma-delta modulator IP for SKY130. It runs at
32 MHz with an oversampling ratio of 64 and aims at 66 dB SNDR in a 250 kHz band. It digitises supply-current
and droop sense voltages on a processor die, where the clock is far from clean, so both feedback DACs are
capacitor-based sine-shaped (CBSS) DACs: every bit moves a fixed charge C_dac x VREF in a clipped cosine
transition, and every switching edge falls on a plateau where no DAC current flows.

## Block diagram

```
INP,INN -> R_in -> mux -> [OTA1, C_int1] -> R_2 -> [OTA2, C_int2] -> StrongARM + SR -> XOR phase -> steering
                            ^ DAC1                  ^ DAC2                |
                            +---- VR, VRB (clipped cosine, 16 MHz) ------+-> BS register
CLK -> clock buffer -> divide-by-2 -> RC filter (3rd order) -> AC coupling -> class-AB buffers (VREF and ground)
       clock buffer -> RC replica of the filter -> strobe
```

| Cell | File | Contents |
|---|---|---|
| int1_core | circuits/int1_core.spice | R_in (res_high_po), tester mux, OTA1 (circuits/ota_fc.spice), C_int1, DAC1 (circuits/cbss_dac.spice) |
| int2 | circuits/int2.spice | R_2, OTA2, C_int2, DAC2 |
| comparator | circuits/comparator.spice | StrongARM latch and NAND SR latch |
| cosine_ref | circuits/cosine_ref.spice | Divide-by-2, two third-order RC filters, AC coupling, two class-AB buffers (circuits/buffer_ab.spice), 20 pF VREF decoupling |
| clockgen | circuits/clockgen.spice | Clock buffer, RC-replica strobe delay, phase retiming, steering XOR, BS capture and register |
| bias | circuits/bias.spice | 10 uA input mirror, four cascoded 10 uA outputs, VCM divider |

The top level, circuits/macsig.spice, wires the cells together with estimated wire loads.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 V to 1.89 V |
| VREF | input | 1.0 V reference, sets the plateaus and the full scale |
| IBIAS | input | 10 uA sunk into the IP |
| CLK | input | 32 MHz CMOS clock, 45% to 55% duty |
| INP, INN | input | Differential input, common mode 0.8 V to 1.0 V, full scale +-1.0 V at typical |
| TEST | input | High shorts the modulator's input to VCM through matched resistors |
| BS | output | Bitstream, updated on CLK rising edges, ones density 0.5 + (INP - INN)/(2 FS) |

## Results

Every figure below comes from a schematic simulation with the kit's models, estimated wire loads and
junction areas. No block is drawn yet and the real-number model does not exist yet. The rows are the figures of
`signoff run signoff/macsig.toml` on a clean clone of commit e579ab9 (verdict SIGNOFF OPEN, every failure on the
pending list), and each bench can be repeated alone with `signoff sim signoff/macsig.toml BENCH --corner C`.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| density_typ, ones density at +0.25 FS, 256 clocks | 0.610 to 0.640 | 0.625 (160 ones) | | | modulator | schematic |
| density, the same at every corner | 0.585 to 0.665 | 0.625 | 0.598 (153) | 0.660 (169) | modulator | schematic |
| power, VDD and VREF | 7.5 mW at most | 3.02 mW | | | modulator | schematic |
| startup, 90% of VDD to settled | 2.0 us at most | 0.44 us | 0.91 us | 0.19 us | startup | schematic |
| dac_coefficient, error from nominal | -3 to +3% | -1.65% | -1.33% | -2.31% | dac | schematic |
| dac_half_period_mismatch, mean +- 3 sigma, 30 seeds | -0.5 to +0.5% | -0.20 to +0.35% | | | dac | schematic |
| int1_offset_sigma, 30 seeds | 2 mV at most | 0.86 mV | | | int1_offset | schematic |
| int1_dm_pm | 50 deg at least | 68.6 | 73.1 | 66.2 | int1_loop | schematic |
| int1_cm_pm | 50 deg at least | 67.1 | 74.7 | 64.7 | int1_loop | schematic |
| int2_dm_pm | 50 deg at least | 66.1 | 69.0 | 63.3 | int2_loop | schematic |
| int2_cm_pm | 50 deg at least | 66.2 | 75.8 | 62.3 | int2_loop | schematic |
| buffer_pm, each buffer | 50 deg at least | 66.3 | 76.7 | 54.5 | cosine_loop | schematic |
| testmode_density (the project's own), TEST high, +FS input, 128 clocks | 0.48 to 0.52 | 0.508 | | | testmode | schematic |
| model_sndr, model_agreement, the logic and flow rows | | not built | | | | model, logic |

The density at ss_cold and ff_hot follows the product of R_in and C_dac1, which moves by +24% and -21% over
the locked corners, so the full scale is about 1.24 V and 0.79 V there and the usable input range is +-0.65 V.
The same run printed these figures, which the design review asked for:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Cosine amplitude at the buffer input | 0.80 V | 0.76 V | 0.84 V | cosine_loop |
| Plateau half-width, smaller side | 9.2 ns | 7.7 ns | 9.7 ns | cosine_loop |
| Plateau levels, high and low | 0.99936 V, 0.16 mV | 0.99946 V, 0.08 mV | 0.99928 V, 0.88 mV | cosine_loop |
| Lag, CK rising to the VR mid-crossing | 7.5 ns | 8.4 ns | 6.8 ns | cosine_loop |
| Steering edge after the plateau's start, and before its end | 10.4, 13.5 ns | 12.3, 11.1 ns | 9.4, 14.5 ns | dac |
| Half-period charge mismatch without mismatch draws | 0.04% | -0.07% | 0.14% | dac |
| First integrator output, differential, at +0.25 FS | -0.52 to 0.82 V | -0.43 to 0.79 V | -0.68 to 1.04 V | modulator |

The block benches also ran at four crossings of the specification's ranges, outside CI, with `make blocks`
(schematic):

| Corner | Strobe from plateau centre | Plateau half-width | Buffer PM | Clock generator at 45, 50, 55% duty |
|---|---|---|---|---|
| tt | -0.8 ns | 9.2 ns | 66.3 deg | no steering or BS error, D 7.2 ns |
| ss_cold | +1.1 ns | 7.7 ns | 76.7 deg | no error, D 10.1 to 10.3 ns |
| ff_hot | -1.6 ns | 9.7 ns | 54.5 deg | no error, D 5.7 ns |
| ss, 1.71 V, -40 C, low passives | -0.3 ns | 10.8 ns | 72.2 deg | no error, D 7.1 ns |
| ss, 1.71 V, 105 C, high passives | -0.1 ns | 7.2 ns | 68.8 deg | no error, D 9.4 to 9.7 ns |
| ff, 1.89 V, -40 C, low passives | -1.3 ns | 10.6 ns | 64.7 deg | no error, D 5.4 ns |
| ff, 1.89 V, 105 C, high passives | -0.6 ns | 7.5 ns | 63.3 deg | no error, D 8.4 to 8.7 ns |

Known weaknesses of this first cut: OTA1 keeps half its gain only within about +-0.21 V per side, and the first
integrator reaches 1.04 V differential at ff_hot with a +0.25 FS input, so linearity at larger inputs is not
shown yet. The whole-modulator density was not run at the crossings, where the plan expects 0.592 and 0.675.

## Using the checks

You need `signoff`, the project's sign-off command, installed on the machine with ngspice 45 and the sky130A
PDK under $PDK_ROOT, and pytest for /usr/bin/python3. Only a last line of SIGNOFF PASS from `signoff run`
means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its
reason.

| Command | What it does |
|---|---|
| `make` | Runs the whole modulator at the typical corner and prints its ones density |
| `make check` | Runs the tests of the project's own measurements (pytest), `signoff run` on each configuration in signoff/, and prints signoff/pending (the CI test command, about 40 minutes on 8 cores) |
| `make blocks` | Runs the block benches of benches/blocks.toml at the corners and the crossings |
| `signoff sim signoff/macsig.toml BENCH --corner tt` | Runs one bench at one corner while designing |

The benches are plain ngspice decks in benches/. The locked limits are in signoff/macsig.limits.toml, and
signoff/macsig.toml adds the benches, the project's own rows and the planted faults (patches in
tests/faults/).
