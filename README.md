# Pelta

Pelta is a trimmed 10-bit voltage DAC hard macro in IHP SG13G2 that sets sensor bias and reference
levels on an imaging chip. The output spans 0.1 V to 1.9 V into 10 pF (1 LSB = 1.7595 mV). The
analog core runs on sg13_hv devices from AVDD 3.0 V to 3.6 V over -40 C to 85 C, and the decoder
runs on the 1.2 V logic supply DVDD.

The converter is an 11-bit raw DAC with built-in redundancy, trimmed once in production: a stored
map sends each 10-bit code to the raw code whose level lies nearest its ideal one. The raw DAC has
three segments. A 3-bit MSB string of split unit resistors (rA, rB) connects a 4-bit ISB string
across segments that overlap by 64 raw codes, so every MSB transition is a small negative jump and
no level is ever missing. A 4-bit interpolating amplifier, which is also the output buffer, divides
each ISB step into 16 raw steps of 1.23 mV (0.70 LSB). Its first stage is a folded cascode with
fixed folding sinks under a PMOS mirror, so neither branch cuts off in a full-scale slew, and
the input pairs' bodies sit on AVDD, so an input edge does not couple into a folding node. The MSB
switches sit in an n-well tied to VREF, which keeps their junction leakage, and with it the drift
of the levels after trim, small at 85 C.

```
 VREF 2.5 V -- RT --+-- MSB string, 8 split pitch cells --+-- AVSS
                    |   16 TGs select segment m            |
                    +---- VL -- ISB string, 16 steps -- VH-+
                           17 TGs: even taps to CA, odd taps to CB
                                  | CA, CB
               5 TG muxes -- 16 unit PMOS pairs (weights 8, 4, 2, 1 and one fixed)
                                  |
                 folded cascode -- class-AB output (Monticelli) -- VOUT (10 pF)
                      ^ IBIAS 2 uA                       ^ 30 level shifters (DVDD to AVDD)
 CODE[10:0], LOAD, CLK, RST_N -- decoder (SystemVerilog, registered outputs) --+
```

## 1. Results

The datasheet (doc/datasheet.rst) gives the figures in full, raw and after trim apart. The table
below follows it and gives each figure at the typical corner and its worst value over the corners
tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, 85 C), with the corner where the
worst value lies. Every figure comes from `signoff run signoff/pelta.toml` or
`signoff run signoff/pelta_array.toml` in CI. Source "extracted" means the string array was
simulated from its extracted layout (capacitance only) and every other block from its schematic;
"schematic" means no drawn block took part; "model" means the model of errors built from block
runs with the extracted array. Rows down to the VREF current are raw, before trim.

| Row | Limit | Typical | Worst | Worst at | Source |
|-----|-------|---------|-------|----------|--------|
| Largest gap, raw transfer of the array with ideal interpolation (gap) | <= 0.85 LSB | 0.701 LSB | 0.701 LSB | slow, sample 5 of 10 | extracted |
| Largest gap, raw transfer of the whole circuit, 2048 codes (function) | <= 0.85 LSB | 0.703 LSB | 0.706 LSB | slow | extracted |
| Raw level drift from the trim condition, AVDD 3.0 V and 3.6 V (trim_drift, own row) | <= 0.05 LSB | 0.027 LSB | 0.033 LSB | fast, AVDD 3.0 V, sample 5 of 10 | extracted |
| Buffer open-loop gain at VOUT 0.1, 1.0 and 1.9 V (gain) | >= 70 dB | 104.5 dB | 87.0 dB | fast, 0.1 V | schematic |
| Phase margin into 10 pF, same levels (phase_margin) | >= 55 deg | 77.0 deg | 75.8 deg | slow | schematic |
| Gain margin, same levels (loop_gain_margin, own row) | >= 10 dB | 14.0 dB | 12.8 dB | slow | schematic |
| Full-scale step 0.1 V to 1.9 V and back, settled to 0.5 LSB (settling) | <= 5 us | 2.19 us | 2.39 us | slow, rising | extracted |
| Excursion past the final level after a full-scale step (step_overshoot, own row) | <= 5 mV | 0.24 mV | 0.24 mV | slow, rising | extracted |
| Settled step levels against operating points (step_levels, own row) | <= 0.5 LSB | 0.000 LSB | 0.000 LSB | every corner | extracted |
| AVDD current, code 1024 (idd) | <= 40 uA at tt | 24.6 uA | | tt only | extracted |
| VREF current, code 1024 (iref) | reported | 20.5 uA | 18.8 to 22.5 uA | fast | extracted |
| Level shifter delay, AVDD 3.6 V at slow (shifter_crossing, own row) | <= 20 ns | | 4.67 ns | sample 7 of 10 | schematic |
| Level shifter rail error, same crossing (shifter_crossing_rails, own row) | <= 10 mV | | under 0.001 mV | every sample | schematic |
| Post-trim INL, 10 samples a corner (inl, inl_stretch) | <= 0.5 LSB, stretch 0.4 LSB | 0.350 LSB | 0.367 LSB | slow, sample 10 | model |
| Post-trim INL at fast with AVDD 3.0 V (inl_hot_low, own row) | <= 0.5 LSB | | 0.374 LSB | sample 10 | model |
| Post-trim DNL, 10 samples a corner (dnl) | <= 0.9 LSB | 0.407 LSB | 0.440 LSB | slow, sample 10 | model |
| Post-trim INL and DNL over 100 samples a corner (`make model-sweep`) | | 0.353 and 0.419 LSB mean at tt | 0.384 and 0.462 LSB | fast, slow | model |
| Model against 64 whole-macro operating points (model_agreement) | <= 0.25 LSB | 0.0001 LSB | 0.0047 LSB | fast | extracted |
| Output noise at mid-scale, 1 Hz to the closed-loop bandwidth (1.6 MHz), estimate from .noise | | 0.048 LSB rms | 0.055 LSB rms | fast | extracted |
| Thermal noise of the array's rppd units at VOUT, 10 kHz (string_thermal, own row) | >= 10 nV/rtHz | 22.3 nV/rtHz | 20.5 nV/rtHz | slow | extracted |
| Decoder testbench failures and unknown outputs after reset (logic_bench, logic_reset) | 0 | 0 and 0 | | | RTL |
| Decoder setup and hold slack at slow and fast with 5 % derate, route violations (flow_setup, flow_hold, flow_drc) | >= 0 ns, 0 | | 10.50 ns, 0.108 ns, 0 | slow, fast | routed layout |

The drawn array (doc/pelta_array.png) has zero DRC errors in the kit's deck and matches its
schematic in LVS. It is 233 um by 196.8 um (45850 um2) with 2.84 pF of extracted wiring
capacitance. The runs below are recorded outside CI, and the design notes hold their tables.

| Run | Result | Source |
|-----|--------|--------|
| Folding-node pole and compensation zero at tt (`make pz`) | pole 63.4 MHz, 32 times the unity-gain frequency; zero 2.54 MHz | schematic |
| Block benches at the crossings of the ranges (`make crossing`) | every run clean; gap at most 0.702 LSB, phase margin at least 71.8 deg and gain margin at least 12.1 dB (ss_bcs), drift at most 0.049 LSB (ff_wcs), shifter delay at most 5.39 ns | schematic |
| Saturation margin of every amplifier device (margins bench, every corner and crossing) | at least 59.2 mV; the output NMOS at VOUT 0.1 V is the exception (-41 to +9 mV), out of reach by analysis and three attempts | schematic |
| Supply ramp of 10 us with code 1994 loaded (step bench, every corner) | output within 0.5 LSB of its level 10.2 to 10.3 us after the ramp starts | extracted |

## 2. Pins

The macro's pins are listed below. Every analog pin refers to AVSS, which is also the decoder's
ground.

| Pin        | Direction | Domain | Range and use                                                   |
|------------|-----------|--------|-----------------------------------------------------------------|
| AVDD       | supply    | AVDD   | 3.0 V to 3.6 V, analog supply of the string switches, shifters and buffer |
| DVDD       | supply    | DVDD   | 1.08 V to 1.32 V, decoder and shifter inputs                    |
| AVSS       | ground    | both   | 0 V                                                             |
| VREF       | input     | AVDD   | 2.5 V through at most 100 Ohm, about 21 uA into the string     |
| IBIAS      | output    | AVDD   | 2 uA drawn out of the pin by a sink of 10 MOhm or more         |
| VOUT       | output    | AVDD   | 0.1 V to 1.9 V into 10 pF                                       |
| CLK        | input     | DVDD   | decoder clock, rising edge; 1 MHz in the benches                |
| RST_N      | input     | DVDD   | asynchronous reset, low active; the output goes to raw code 0   |
| LOAD       | input     | DVDD   | high at a rising CLK edge takes CODE into the code register    |
| CODE[10:0] | input     | DVDD   | raw code s = {m, i, k}; the production map gives it for each 10-bit code |

## 3. Operating conditions

The macro is specified over the conditions below. The sign-off corners are tt (3.3 V, 1.2 V,
27 C), slow (ss, 3.0 V, 1.08 V, -40 C, worst-case resistors and capacitors) and fast (ff, 3.6 V,
1.32 V, 85 C, best-case resistors and capacitors).

| Quantity        | Min   | Typ  | Max   | Unit |
|-----------------|-------|------|-------|------|
| AVDD            | 3.0   | 3.3  | 3.6   | V    |
| DVDD            | 1.08  | 1.2  | 1.32  | V    |
| Temperature     | -40   | 27   | 85    | C    |
| VREF            |       | 2.5  |       | V    |
| VREF source     |       |      | 100   | Ohm  |
| IBIAS           |       | 2    |       | uA   |
| Load on VOUT    |       | 10   |       | pF   |
| Trim condition  |       | 27 C, AVDD 3.3 V |  |      |

## 4. Control word

The decoder registers CODE on LOAD and decodes it one clock later into 30 controls, which the
level shifters take to AVDD. Each output is active low at the decoder and active high after the
kit inverter that drives the shifter. For raw code s = {m, i, k} with m = s[10:8], i = s[7:4] and
k = s[3:0]:

| Bits    | Name    | Width | Value for code {m, i, k}                                   |
|---------|---------|-------|------------------------------------------------------------|
| [7:0]   | msb_sel | 8     | one-hot m: closes VL to N_m and VH to A_(m+1)              |
| [24:8]  | isb_tap | 17    | taps i and i+1 closed                                      |
| [28:25] | lsb_b   | 4     | group j on CB when k[j] XOR i[0]                           |
| [29]    | lsb_fix | 1     | fixed unit on CB when i[0] (the reversal on odd ISB codes) |

The decoder resets to the decode of raw code 0.

## 5. Set-up

Two commands set up and check a fresh clone on a machine with the chip tools and the IHP SG13G2
kit under `PDK_ROOT`:

```
make          # installs the Python packages, builds the decoder image, its output table and the array layout
make test     # runs the unit tests of the project's own measurements, the model and the trim
```

`make signoff` runs the sign-off of the macro and of the drawn array. The runs outside CI are
`make pz`, `make crossing` (about 20 minutes), `make flow` (the decoder through the stock flow),
`make datasheet` (the runs and plots of the datasheet, about 15 minutes) and `make model-sweep`
(the model over 100 mismatch samples at each corner, about 25 minutes with `SWEEP_JOBS=5`). `.ci/run`
does the set-up, the sign-off and the tests on a clean clone and prints the open items.

The production trim runs on its own: `python3 -m pelta.trim TRANSFER.csv MAP.hex` reads a
tester's transfer of all 2048 raw codes and writes the map (datasheet, section 5).

## 6. Sign-off

The project needs the `signoff` command, which is installed on the machine and tested on its own.
It runs the benches of `signoff/pelta.toml` at each corner and over mismatch samples, and judges
every figure against the specification's locked rows in `signoff/pelta.limits.toml` and the
project's own rows. `signoff/pelta_array.toml` holds the drawn array's DRC, LVS, extraction and
gap row. Its last line is the verdict, and only SIGNOFF PASS is signed off. Items that are not met
stand in `signoff/pending`, which CI prints, and while one stands there the verdict of the macro
is SIGNOFF OPEN.

## 7. Contents

| Folder | Contents |
|--------|----------|
| spice/ | one block a file: pelta_tgate, pelta_levelshift, pelta_array, pelta_interp, pelta_buffer, pelta_bias, and the level pelta_core |
| layout/ | the Magic Tcl script that draws pelta_array, and the step that adds EXTBlock to its GDS |
| rtl/ | the decoder and the program that writes its output table |
| benches/ | ngspice decks of the benches, and the decoder's own testbenches in benches/logic/ |
| pelta/ | the model of errors and noise, the production trim, the command benches (model, agreement, step, decoder, flow) and the measurement code |
| signoff/ | sign-off configuration, locked limits and open items |
| tests/ | unit tests, test cases and planted faults |
| tools/ | the decoder's flow settings, the crossing configuration, and the scripts that draw the datasheet's plots and doc/pelta_array.png |
| doc/ | datasheet, design review, design notes, the model sweep's summary and the plots |
