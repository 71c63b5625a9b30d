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

RESULTS_TABLE

## Using the checks

You need `signoff`, the project's sign-off command, installed on the machine with ngspice 45 and the sky130A
PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, with its reason.

| Command | What it does |
|---|---|
| `make` | Runs the whole modulator at the typical corner and prints its ones density |
| `make check` | Runs `signoff run` on each configuration in signoff/ and prints signoff/pending (the CI test command) |
| `signoff sim signoff/macsig.toml BENCH --corner tt` | Runs one bench at one corner while designing |

The benches are plain ngspice decks in benches/. The locked limits are in signoff/macsig.limits.toml, and
signoff/macsig.toml adds the benches, the project's own rows and the planted faults (patches in
tests/faults/).
