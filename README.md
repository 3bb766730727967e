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
the input pairs' bodies sit on AVDD, so an input edge does not couple into a folding node.

Every string switch and interpolator mux has its n-well on VW, which the VREF pin feeds through
100 kOhm. The wells stay above every string node, which keeps junction leakage and the drift of
the levels after trim small at 85 C, a gate edge charges the well and not the pin, and no switch
conducts into AVDD while AVDD is absent. The pin PD, or DVDD absent, puts the macro in its off
state: every switch open, VREF disconnected above the string, bias and output stage off and VOUT
pulled to AVSS. At power-up and at PD exit the output stays clamped to AVSS, with its output pair
off, until the bias lines are in their working range and a replica level shifter on DVDD has
flipped, so the output never runs while the bias or the switch controls are still coming up.
The amplifier and its bias draw about 19.5 uA from AVDD at tt.

```
 VREF 2.5 V -- VREF switch -- RT --+-- MSB string, 8 split pitch cells --+-- AVSS
  |                                |   16 TGs select segment m            |
  +-- 100 kOhm -- VW (switch wells) +---- VL -- ISB string, 16 steps -- VH-+
                                         17 TGs: even taps to CA, odd taps to CB
                                                | CA, CB
                             5 TG muxes -- 16 unit PMOS pairs (weights 8, 4, 2, 1 and one fixed)
                                                |
                               folded cascode -- class-AB output (Monticelli) -- VOUT (10 pF)
                                    ^ IBIAS 2 uA                       ^ 30 level shifters (DVDD to AVDD)
 PD, DVDD -- pelta_power (off state) --------------------------------+
 CODE[10:0], LOAD, CLK, RST_N -- decoder (kit gates, registered outputs) --+
```

<!-- results table: begin -->
The specification's rows are listed below with the worst figure of the last whole sign-off
run over every corner and mismatch sample (verdict SIGNOFF OPEN). The table is
made by `make results` (tools/results_table.py) from the sign-off report, which
`signoff run signoff/pelta.toml` writes.

| Row | Figure | Limit | Worst | At | Status | Source |
|-----|--------|-------|-------|----|--------|--------|
| gap | Largest gap in the sorted raw transfer, extracted array | at most 0.85 LSB | 0.7005 LSB | slow sample 5 | met | schematic, extracted pelta_array |
| function_tt | Largest gap in the sorted raw transfer, whole circuit, typical | at most 0.85 LSB | 0.7031 LSB | tt | met | schematic, extracted pelta_array |
| function | Largest gap in the sorted raw transfer, whole circuit, every corner | at most 0.85 LSB | 0.7055 LSB | slow | met | schematic, extracted pelta_array |
| inl | Post-trim INL, model | at most 0.5 LSB | 0.3764 LSB | slow sample 10 | met | model |
| dnl | Post-trim DNL, model | at most 0.9 LSB | 0.4432 LSB | slow sample 10 | met | model |
| inl_stretch | Post-trim INL, model (stretch) | at most 0.4 LSB | 0.3764 LSB | slow sample 10 | met on the schematic (stretch) | model |
| model_agreement | Model against transistors on 64 sampled raw codes | at most 0.25 LSB | 0.00311 LSB | fast | met | model against schematic, extracted pelta_array |
| gain | Buffer open-loop DC gain | at least 70 dB | 86.82 dB | fast | met | schematic |
| phase_margin | Buffer phase margin in unity feedback into 10 pF | at least 55 deg | 69.28 deg | slow | met | schematic |
| settling | Full-scale step 0.1 V to 1.9 V and back, settled to 0.5 LSB | at most 5 us | 2.897 us | slow | met | schematic, extracted pelta_array |
| idd | AVDD current | at most 40 uA | 19.45 uA | tt | met | schematic, extracted pelta_array |
| iref | VREF current (reported) | reported | 20.48 uA | tt | measured on the schematic (stretch) | schematic, extracted pelta_array |
| logic_bench | Decoder self-checking bench failures | at most 0 | 0 | tt | met | RTL in Icarus |
| logic_reset | Decoder outputs unknown after reset | at most 0 | 0 | tt | met | RTL in Icarus |
| flow_setup | Decoder worst setup slack, slow and fast, 5% derate | at least 0 ns | 10.55 ns | tt | met | routed decoder |
| flow_hold | Decoder worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.106 ns | tt | met | routed decoder |
| flow_drc | Decoder routed design rule violations | at most 0 | 0 | tt | met | routed decoder |
<!-- results table: end -->

The table above was made from the report of the clean-clone run of `.ci/run` that the design
notes give in 1.50. The row powerup_code0 of the project's own, which that verdict leaves open, is
out of reach by analysis and three recorded attempts (design notes, 1.45).

## 1. Results

The datasheet (doc/datasheet.rst) gives the pins, operating conditions, control word and every
figure, raw, after trim and in use, each with the run that made it and whether it comes from the
model, the schematic or the extracted array. The design review (doc/design_review.rst) lists the
faults found in the plan and in the built macro with the row or run that covers each, and the
design notes (doc/design_notes.rst) hold the design failures met on the way and the runs recorded
outside CI. The drawn array is shown in doc/pelta_array.png.

## 2. Set-up

Two commands set up and check a fresh clone on a machine with the chip tools and the IHP SG13G2
kit under `PDK_ROOT`:

```
make          # installs the Python packages and the project, builds the decoder image, its table, its gates and the array layout, and measures the layout's latch-up reach
make test     # runs the unit tests of the project's own measurements, the model and the trim
```

`make signoff` runs the sign-off of the macro and of the drawn array. The runs outside CI are
`make pz`, `make crossing` (about 20 minutes), `make flow` (the decoder through the stock flow),
`make powerup` (the whole macro with DVDD ramped over 1 ms and browned out for 1 ms, at the
corners of `POWERUP_CORNERS`), `make results` (the table of headline results above, from the
report of the last whole sign-off run),
`make datasheet` (the runs and plots of the datasheet, about 15 minutes), `make model-sweep`
(the model over 100 mismatch samples at each corner, about 30 minutes with `SWEEP_JOBS=4`) and
`make tables` (the placement and routing tables of the drawn array, from their generator).
`.ci/run` does the set-up, the sign-off and the tests on a clean clone and prints the open items.
It took 16.5 minutes on 8 cores (115 CPU-minutes) in its last clean-clone run (design notes,
1.50), within the 28 minutes CI is given; the design notes (1.47) give each bench's budget.

The production trim is installed by `make` as the command `pelta-trim`, which works from any
folder: `pelta-trim TRANSFER.csv MAP.hex` reads a tester's transfer of all 2048 raw codes and
writes the map, and `pelta-trim --quiet TRANSFER.csv MAP.hex` writes the quiet map for codes that
change during readout (datasheet, section 5).

## 3. Sign-off

The project needs the `signoff` command, which is installed on the machine and tested on its own.
It runs the benches of `signoff/pelta.toml` at each corner and over mismatch samples, and judges
every figure against the specification's locked rows in `signoff/pelta.limits.toml` and the
project's own rows. `signoff/pelta_array.toml` holds the drawn array's DRC, LVS, extraction and
gap row. The command's last line is the verdict, and only SIGNOFF PASS is signed off. Items that
are not met stand in `signoff/pending`, which CI prints, and while one of its rows stands there the
verdict of the macro is SIGNOFF OPEN. The kit's DRC deck judges latch-up rule LU.b by whole shapes,
so `make layout` measures every part of the array's N+ active against it (tools/latchup.py) and
fails when a part lies more than 20 um from a substrate tie.

## 4. Contents

The folders of the project are listed below.

| Folder | Contents |
|--------|----------|
| spice/ | one block a file: pelta_tgate, pelta_levelshift, pelta_array, pelta_interp, pelta_buffer, pelta_bias, pelta_power, the level pelta_core and the top level pelta, and the core's estimated wire loads, which only the schematic-level decks read |
| layout/ | the Magic Tcl script that draws pelta_array, its generated placement and routing tables, and the step that adds EXTBlock to its GDS |
| rtl/ | the decoder and the program that writes its output table |
| benches/ | ngspice decks of the benches, and the decoder's own testbenches in benches/logic/ |
| pelta/ | the model of errors and noise, the production trim, the command benches (transfer, model, agreement, step, modes and supplies, glitch, decoder, flow), the decoder's gate netlist writer and the measurement code |
| signoff/ | sign-off configuration, locked limits and open items |
| tests/ | unit tests, test cases and planted faults |
| tools/ | the decoder's flow settings, the crossing configuration, the array's table generator, the latch-up reach of the drawn array's N+ active, the scripts that draw the datasheet's plots and doc/pelta_array.png, the README's results table and the trim's spread summary |
| doc/ | datasheet, design review, design notes, the model sweep's summary and the plots |
