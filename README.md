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
each ISB step into 16 raw steps of 1.23 mV (0.70 LSB).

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

The table below gives the figures of the whole-circuit and block benches. Every figure comes from
the schematic with estimated wire loads; no layout has been drawn or extracted yet, and nothing
here is after trim. Each figure is the worst over the corners tt (3.3 V, 27 C), slow (ss, 3.0 V,
-40 C) and fast (ff, 3.6 V, 85 C) unless the row says otherwise.

The figures in the first table come from the whole run `signoff run signoff/pelta.toml`, bench
by bench.

| Row | Bench | Limit | Result | Worst at | Source |
|-----|-------|-------|--------|----------|--------|
| Largest gap, raw transfer of the array with ideal interpolation | array | <= 0.85 LSB | 0.701 LSB | slow, sample 4 of 10 | schematic (the row is for the extracted array, which is not drawn yet) |
| Largest gap, raw transfer of the whole circuit, 2048 codes | transfer | <= 0.85 LSB | 0.702 LSB at tt, 0.705 LSB worst | slow | schematic |
| Buffer open-loop gain at VOUT 0.1, 1.0 and 1.9 V | loop | >= 70 dB | 82.9 dB | fast, 0.1 V | schematic |
| Buffer phase margin into 10 pF, same levels | loop | >= 55 deg | 82.1 deg | fast | schematic |
| Buffer gain margin, same levels (own row) | loop | >= 10 dB | 11.6 dB | slow | schematic |
| Full-scale step 0.1 V to 1.9 V and back, settled to 0.5 LSB | step | <= 5 us | 2.83 us | slow, falling | schematic |
| Settled step levels against operating points (own row) | step | <= 0.5 LSB | 0.000 LSB | every corner | schematic |
| AVDD current, code 1024 | power | <= 40 uA at tt | 27.8 uA | tt | schematic |
| VREF current, code 1024 | power | reported | 20.5 uA at tt, 18.8 to 22.5 uA | fast | schematic |
| Level shifter delay, AVDD 3.6 V at slow (own row) | shifter | <= 20 ns | 4.48 ns | sample 7 of 10 | schematic |
| Level shifter rail error, same crossing (own row) | shifter | <= 10 mV | under 0.001 mV | every sample | schematic |
| Post-trim INL and DNL | model | 0.5 and 0.9 LSB | not built yet | | |
| Model against transistors | agree | <= 0.25 LSB | not built yet | | |
| Decoder bench, reset test and flow | logic, flow | 0 failures, slack >= 0 | not built yet | | |

The runs in the second table are recorded outside CI (`make pz`, `make crossing`).

| Run | Result | Source |
|-----|--------|--------|
| Folding-node pole and compensation zero at tt (pz bench) | pole 24.4 MHz, zero 3.96 MHz, against a unity-gain frequency of 1.88 MHz | schematic |
| Whole-circuit step at the slow corner with AVDD 3.6 V | settled in 2.69 us (rise) and 2.74 us (fall), levels within 0.0001 LSB | schematic |
| Level shifter at sf, AVDD 3.6 V, DVDD 1.08 V, -40 C, 10 samples (tools/shifter_sf.sh) | delay 3.96 to 4.01 ns, rail error about 1e-6 mV | schematic |
| Supply ramp of 10 us with code 1994 loaded (step bench, every corner) | output within 0.5 LSB of its level 10.30 to 10.35 us after the ramp starts | schematic |

## 2. Set-up

Two commands set up and check a fresh clone on a machine with the chip tools and the IHP SG13G2
kit under `PDK_ROOT`:

```
make          # installs the Python packages, builds the decoder image and its output table
make test     # runs the unit tests of the project's own measurements
```

`make signoff` runs the sign-off, `make pz` and `make crossing` the recorded runs outside CI.
`.ci/run` does all of this on a clean clone and prints the open items.

## 3. Sign-off

The project needs the `signoff` command, which is installed on the machine and tested on its own.
It runs the benches of `signoff/pelta.toml` at each corner and over mismatch samples, and judges
every figure against the specification's locked rows in `signoff/pelta.limits.toml` and the
project's own rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows
stand in `signoff/pending` (the model, the trim, the drawn array, the decoder's bench and flow,
and the faults that come with them), the verdict is SIGNOFF OPEN.

## 4. Contents

| Folder | Contents |
|--------|----------|
| spice/ | one block a file: pelta_tgate, pelta_levelshift, pelta_array, pelta_interp, pelta_buffer, pelta_bias, and the level pelta_core |
| rtl/ | the decoder and the program that writes its output table |
| benches/ | ngspice decks of the benches |
| pelta/ | measurement code, the step bench and the bench drive |
| signoff/ | sign-off configuration, locked limits and open items |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review and design notes |
