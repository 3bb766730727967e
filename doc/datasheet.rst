=================
Pelta datasheet
=================

1. Design
=========

Pelta is a trimmed 10-bit voltage DAC hard macro in IHP SG13G2 that sets sensor bias and
reference levels on an imaging chip. Its output spans 0.1 V to 1.9 V into 10 pF, so one LSB is
1.8 V / 1023 = 1.7595 mV. The analog core runs on sg13_hv devices from AVDD 3.0 V to 3.6 V over
-40 C to 85 C, and the decoder runs on the 1.2 V logic supply DVDD.

The converter is an 11-bit raw DAC with built-in redundancy. A 3-bit MSB string of split unit
resistors connects a 4-bit ISB string across segments that overlap by 64 raw codes, so every MSB
transition is a small negative jump and no level is missing. A 4-bit interpolating amplifier, a
folded cascode with sixteen unit PMOS pairs and a class-AB output, divides each ISB step into
16 raw steps of 1.23 mV (0.70 LSB) and drives the output. Even ISB taps reach the amplifier on
conductor CA and odd taps on CB, so the LSB groups are reversed on odd ISB codes.

The raw transfer is measured once on the tester at 27 C and AVDD 3.3 V. The production trim of
section 5 writes a map of 1024 raw codes, and the chip then loads the raw code of the map for
each 10-bit code. Figures before trim are called raw in this datasheet, figures after it
trimmed.

Every string switch and interpolator mux has its n-well on VW, which the VREF pin feeds through
100 kOhm. The wells lie above every string node, so their junctions stay reverse biased and leak
little at 85 C, a gate edge charges the well rather than the VREF pin, and no switch conducts
into AVDD while AVDD is absent. A high level on PD, or the absence of DVDD, puts the macro in its
off state (section 8).

2. Pins
=======

The macro's pins are listed below. Every analog pin refers to AVSS, which is also the decoder's
ground.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 68

   * - Pin
     - Direction
     - Domain
     - Range and use
   * - AVDD
     - supply
     - AVDD
     - 3.0 V to 3.6 V, analog supply of the string switches, shifters and buffer
   * - DVDD
     - supply
     - DVDD
     - 1.08 V to 1.32 V, decoder and shifter inputs
   * - AVSS
     - ground
     - both
     - 0 V
   * - VREF
     - input
     - AVDD
     - 2.5 V through at most 100 Ohm, about 21 uA into the string, disconnected in the off state
   * - IBIAS
     - output
     - AVDD
     - 2 uA drawn out of the pin by a sink of 10 MOhm or more, clamped to AVSS in the off state
   * - PD
     - input
     - AVDD
     - power-down, high active at AVDD level; must not float
   * - VOUT
     - output
     - AVDD
     - 0.1 V to 1.9 V into 10 pF
   * - CLK
     - input
     - DVDD
     - decoder clock, rising edge, up to 50 MHz; input timing in section 10
   * - RST_N
     - input
     - DVDD
     - asynchronous reset, low active; the output goes to raw code 0
   * - LOAD
     - input
     - DVDD
     - high at a rising CLK edge takes CODE into the code register
   * - CODE[10:0]
     - input
     - DVDD
     - raw code s = {m, i, k}, taken from the production map for each 10-bit code

3. Operating conditions
=======================

The macro is specified over the conditions below. The sign-off corners are tt (3.3 V, 1.2 V,
27 C), slow (ss, 3.0 V, 1.08 V, -40 C, worst-case resistors and capacitors) and fast (ff, 3.6 V,
1.32 V, 85 C, best-case resistors and capacitors).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - AVDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - DVDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - VREF
     -
     - 2.5
     -
     - V
   * - VREF source resistance
     -
     -
     - 100
     - Ohm
   * - IBIAS
     -
     - 2
     -
     - uA
   * - Load on VOUT
     -
     - 10
     -
     - pF
   * - Trim condition
     -
     - 27 C, AVDD 3.3 V
     -
     -

4. Control word
===============

The decoder registers CODE on LOAD and decodes it one clock later into 30 controls, which level
shifters take to AVDD. Each output is active high and drives its shifter directly. For raw code s = {m, i, k} with m = s[10:8], i = s[7:4] and
k = s[3:0] the controls are:

.. list-table::
   :header-rows: 1
   :widths: 10 12 8 70

   * - Bits
     - Name
     - Width
     - Value for code {m, i, k}
   * - [7:0]
     - msb
     - 8
     - one-hot m: closes VL to N_m and VH to A_(m+1)
   * - [24:8]
     - tap
     - 17
     - taps i and i+1 closed
   * - [28:25]
     - lsb
     - 4
     - group j on CB when k[j] XOR i[0]
   * - [29]
     - lsbf
     - 1
     - fixed unit on CB when i[0] (the reversal on odd ISB codes)

The decoder resets to the decode of raw code 0.

5. Production trim
==================

The tester measures all 2048 raw levels at 27 C and AVDD 3.3 V and writes them as a CSV file of
``code,volts`` lines in any order, where lines that start with ``#`` are comments. ``make``
installs the trim as the command ``pelta-trim``, which runs from any folder (``python3 -m
pelta.trim`` is the same program). ``pelta-trim TRANSFER.csv MAP.hex`` sorts the levels and
chooses the raw codes of codes 0 and 1023 first, as the levels nearest 0.1 V and 1.9 V. Every
other code C targets the point C/1023 of the way along the line through those two measured
levels and takes the raw code whose level lies nearest it, found by binary search. At equal
distance the lower level wins. The map is written as 1024 lines of one three-digit hex word
(11 bits), readable by ``$readmemh``, through a temporary file that is renamed when complete.
The command prints the expected INL and DNL of the map.

The nearest-level map changes MSB segment at about a quarter of its steps between adjacent
codes, because inside each overlap the nearest level alternates between the two segments. A step
that changes segment moves the whole ISB string by one MSB pitch, which gives the glitch of
section 9. ``pelta-trim --quiet`` writes the quiet map, which changes segment once in each
overlap and so at 7 steps at most. Each code takes the nearest level of its assigned segment, the segment
never falls as the code rises, and each change sits at the code of the overlap that keeps the
largest error of the codes around it least. The quiet map is recommended where the code changes
while a sensor reads out. It costs little linearity, as section 7 gives.

The trim refuses a transfer and writes nothing when a code is missing, repeated or out of range,
a value is not a number, the levels do not reach 0.1 V and 1.9 V, or the largest gap of the
sorted levels in the span exceeds 0.85 LSB. It also refuses, naming the codes, a transfer that
breaks the raw DAC's structure, as a wrong reading or a tester with two code bits swapped does:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Check inside each segment, in code order
     - Limit
     - Reason
   * - Level against the line through its two nearest neighbours
     - 2 LSB
     - good levels miss by at most about 1 LSB of interpolator error
   * - Fall from one code to the next
     - 60 uV
     - twice the tester's noise after averaging
   * - Span of a segment against the median of the others
     - 1.98 mV
     - six times the model's spread over mismatch (0.32 mV rms) and 60 uV of tester noise
   * - Overlap of a segment with the next, against the median of the others
     - 1.38 mV
     - six times the model's spread over mismatch (0.22 mV rms) and 60 uV of tester noise

The spreads come from the model bench's trim-condition transfers of 50 mismatch samples (design
notes, 1.46). A whole segment read 1.65 mV (0.94 LSB) or more off, as a tester range change
between segments gives, is refused; smaller shifts cannot be told apart from mismatch. The codes
below the ISB step that holds the level nearest 0.1 V, and above the one that holds the
level nearest 1.9 V, are not checked, because the buffer floors near ground. The model bench of
section 7 calls the same code.

6. Raw figures
==============

The raw figures are measured before any trim. Each is given at the typical corner and as its
worst value over the corners tt, slow and fast, with the corner where the worst value lies. Every
figure comes from ``signoff run signoff/pelta.toml`` or ``signoff run signoff/pelta_array.toml``
as CI runs them. Source "extracted" means the string array was simulated from its extracted
layout (capacitance only) and every other block from its schematic, "schematic" means no drawn
block took part.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 18 16

   * - Figure (row)
     - Limit
     - Typical
     - Worst
     - Worst at
     - Source
   * - Largest gap of the sorted raw levels in the span, array with ideal interpolation (gap)
     - 0.85 LSB max
     - 0.700 LSB
     - 0.700 LSB
     - slow, sample 5 of 10
     - extracted
   * - Largest gap, whole macro over all 2048 codes (function)
     - 0.85 LSB max
     - 0.703 LSB
     - 0.706 LSB
     - slow
     - extracted
   * - Raw level drift from the trim condition with gain and offset taken out, AVDD 3.0 V and
       3.6 V (trim_drift)
     - 0.05 LSB max
     - 0.027 LSB
     - 0.033 LSB
     - fast, 3.0 V, sample 7
     - extracted
   * - Buffer open-loop gain at VOUT 0.1, 1.0 and 1.9 V (gain)
     - 70 dB min
     - 106.0 dB
     - 86.8 dB
     - fast
     - schematic
   * - Phase margin in unity feedback into 10 pF (phase_margin)
     - 55 deg min
     - 71.6 deg
     - 69.3 deg
     - slow
     - schematic
   * - Phase margin, amplifier budget (phase_margin_budget)
     - 60 deg min
     - 71.6 deg
     - 69.3 deg
     - slow
     - schematic
   * - Gain margin, same loop (loop_gain_margin)
     - 10 dB min
     - 12.6 dB
     - 11.3 dB
     - slow
     - schematic
   * - Full-scale step 0.1 V to 1.9 V and back, settled to 0.5 LSB (settling)
     - 5 us max, 3 us max (settling_budget)
     - 2.64 us
     - 2.90 us
     - slow, rising
     - extracted
   * - Excursion past the final level after the step (step_overshoot)
     - 5 mV max
     - 0.22 mV
     - 0.22 mV
     - fast, rising
     - extracted
   * - AVDD current at code 1024 (idd, idd_budget)
     - 40 uA max, 20 uA max at tt
     - 19.5 uA
     -
     - tt only
     - extracted
   * - VREF current at code 1024 (iref)
     - reported
     - 20.5 uA
     - 18.8 to 22.5 uA
     - fast
     - extracted
   * - Level shifter delay, slow with AVDD 3.6 V (shifter_crossing)
     - 20 ns max
     -
     - 5.16 ns
     - sample 10 of 10
     - schematic

The figures come from the clean-clone run of ``.ci/run`` on the state of the design notes' section
1.50, which ended SIGNOFF OPEN on the macro (only row powerup_code0 of the pending list open) and
SIGNOFF PASS on the drawn array: transfer gap 0.7031 LSB at tt, 0.7055 LSB at slow and 0.7019
LSB at fast; the step settles in 2.64 us rising and 2.33 us falling at tt with 0.22 mV of
overshoot. The sweeps of operating points hold the macro inputs at the decoder's levels through 2
kOhm, take the codes in the order of fewest changed shifter inputs and put 100 TOhm from every
node to AVSS (design notes, 1.39 and 1.40). The AVDD current is that of the amplifier at 20 uA
(design notes, 1.42), with the release sensing of the power block.

The drawn array has zero DRC errors in the kit's deck and matches its schematic in LVS. It is
233 um by 180.8 um (42122 um2) with 2.38 pF of extracted wiring capacitance. Every part of its N+
active lies within 11.18 um of a substrate tie, against the 20 um of the kit's latch-up rule LU.b,
as ``make layout`` measures it on the drawn layout (tools/latchup.py); the kit's deck judges that
rule by whole shapes only.


7. Figures after trim
=====================

The figures after trim come from the model of errors (pelta/model.py), because a whole-circuit
transfer with mismatch takes too long for every sample. For each corner and mismatch sample the
model bench runs the string array (extracted) and the interpolating buffer (schematic) at the
corner and at the trim condition, the same process and sample at 27 C and AVDD 3.3 V. It builds
the raw level of every code as

    V(m, i, k) = T_lo + Vos(T_lo) + a_k(T_lo) (T_hi - T_lo)

from the tap pair (T_lo, T_hi) of segment m and ISB code i, the buffer's offset Vos with every
unit on the lower tap, and the part a_k of the tap step that LSB code k carries, with the units'
actual weights of that sample. The map is chosen by the production trim on the trim condition's
transfer and applied at the corner. INL and DNL are taken against the line through the trimmed
end points, in LSB of that line, and offset and gain error are those of the trimmed end points.

The table below gives the rows that CI judges, from ``signoff run signoff/pelta.toml`` over 10
mismatch samples at each corner, as run by ``.ci/run`` on a clean clone. The typical value is the
best of the 10 samples at tt, or their range for a figure without a limit.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 18 16

   * - Figure after trim (row)
     - Limit
     - Typical
     - Worst
     - Worst at
     - Source
   * - INL (inl)
     - 0.5 LSB max
     - 0.347 LSB
     - 0.376 LSB
     - slow, sample 10
     - model
   * - INL, stretch (inl_stretch)
     - 0.4 LSB max
     - 0.347 LSB
     - 0.376 LSB
     - slow, sample 10
     - model
   * - INL at fast with AVDD 3.0 V (inl_hot_low)
     - 0.5 LSB max
     -
     - 0.378 LSB
     - sample 2
     - model
   * - DNL (dnl)
     - 0.9 LSB max
     - 0.408 LSB
     - 0.443 LSB
     - slow, sample 10
     - model
   * - INL of the quiet map (quiet_inl)
     - 0.5 LSB max
     - 0.347 LSB
     - 0.376 LSB
     - slow, sample 10
     - model
   * - DNL of the quiet map (quiet_dnl)
     - 0.9 LSB max
     - 0.408 LSB
     - 0.443 LSB
     - slow, sample 10
     - model
   * - Segment changes between adjacent codes, quiet map (quiet_segment_changes)
     - 7 max
     - 7
     - 7
     - every sample
     - model
   * - Segment changes between adjacent codes, nearest-level map
     - reported
     - 267 to 271
     - 273
     - fast, sample 1
     - model
   * - Raw gap of the model with interpolator mismatch (model_raw_gap)
     - 0.85 LSB max
     - 0.709 LSB
     - 0.745 LSB
     - slow, sample 10
     - model
   * - Offset of code 0 from 0.1 V
     -
     - -0.52 to 0.37 mV
     - -0.84 to 0.81 mV
     - fast, 100 samples
     - model
   * - Gain error of the trimmed span
     -
     - -0.034 to 0.054 %
     - -0.072 to 0.071 %
     - fast and slow, 100 samples
     - model
   * - Model against 64 whole-macro operating points (model_agreement)
     - 0.25 LSB max
     - 0.0003 LSB
     - 0.0031 LSB
     - fast
     - extracted

The end codes lie within half a raw step of 0.1 V and 1.9 V at the trim condition, and
the offset and gain error above are theirs at the corner. The agreement is close because
the model's blocks are the circuit's own at DC. Its largest difference, at fast, is junction
leakage at 85 C drawn through the string.

``make model-sweep`` runs the model over 100 mismatch samples at each corner, and at the fast
corner with AVDD 3.0 V as well, and writes doc/model_sweep.csv. The distribution below, and the
offset and gain error over 100 samples above, come from its run on the amplifier of 20 uA with
the off state and the VREF switch (model, extracted array).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Mean (LSB)
     - Sigma (LSB)
     - Worst of 100 (LSB)
   * - INL
     - tt
     - 0.353
     - 0.0039
     - 0.375
   * - INL
     - slow
     - 0.362
     - 0.0058
     - 0.395
   * - INL
     - fast
     - 0.363
     - 0.0052
     - 0.383
   * - INL
     - fast, AVDD 3.0 V
     - 0.368
     - 0.0060
     - 0.396
   * - DNL
     - tt
     - 0.420
     - 0.0074
     - 0.456
   * - DNL
     - slow
     - 0.428
     - 0.0092
     - 0.468
   * - DNL
     - fast
     - 0.417
     - 0.0068
     - 0.450
   * - DNL
     - fast, AVDD 3.0 V
     - 0.427
     - 0.0107
     - 0.472

The output noise is an estimate from .noise, since ngspice has no noise in transient. The noise
bench runs .noise on the whole macro at raw code 0x408 with the extracted array and integrates the
output noise from 1 Hz to the bandwidth from VREF to VOUT, without mismatch (bench noise of ``signoff
run signoff/pelta.toml`` in the clean-clone run of ``.ci/run`` on the state of the design notes'
section 1.50).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth from VREF to VOUT
     - Output noise, 1 Hz to bandwidth
     - Density at 10 kHz
     - Source
   * - tt
     - 2.08 MHz
     - 96.5 uV rms (0.055 LSB)
     - 72.8 nV/rtHz
     - extracted
   * - slow
     - 2.07 MHz
     - 81.0 uV rms (0.046 LSB)
     - 61.2 nV/rtHz
     - extracted
   * - fast
     - 2.21 MHz
     - 112.7 uV rms (0.064 LSB)
     - 81.3 nV/rtHz
     - extracted

These figures leave out the noise above that bandwidth, where the output density still rises to a
peak, so the wideband output noise is larger.

The noise bench's operating point converges by gmin stepping at every corner, with its inputs
held at the decoder's levels through 2 kOhm and starting guesses for the off detector and the
output release (design notes, 1.40 and 1.48).

The flicker noise of the buffer's folding current sources dominates. The array's rppd units make
20.5 to 23.2 nV/rtHz of thermal noise at the output (row string_thermal, at least 10 nV/rtHz).


8. Power-down and supply states
===============================

The off state is asserted in the AVDD domain by pelta_power when PD is high or DVDD is absent. A
wide HV NMOS whose gate is DVDD pulls a sense node low against a pull-up of well under 1 uA, so
the off state ends once DVDD passes about 0.6 V (tt), and PD high both forces the node high and
opens the sense path, which then carries no current. In the off state every level shifter holds
its switch open, the VREF switch above RT opens so the string carries no current, every bias
line is driven to the level that turns its devices off, the IBIAS pin leaves its diode and is
clamped to AVSS (the chip's sink then draws from AVSS), and the output stage is off with VOUT
pulled to AVSS. The gate of the VREF switch is driven by an inverter on VREF, so the switch stays
open while AVDD is absent. The group muxes of the interpolator keep one side closed, but CA and
CB are then open from the string.

The decoder keeps its code through PD while DVDD stays up, and the output returns to the held
code's level when PD falls. The decoder has no power-on reset, so RST_N must be held low until
DVDD is up. The supplies may come up and go down in any order, as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 60

   * - AVDD
     - DVDD
     - VREF
     - PD
     - State
   * - up
     - up
     - up
     - low
     - working: VOUT at the code's level, VREF and AVDD currents of section 6
   * - up
     - up
     - up
     - high
     - off: VOUT at AVSS, every switch open, AVDD and VREF draw leakage alone
   * - up
     - absent
     - up
     - any
     - off, as with PD high
   * - absent
     - up or absent
     - up or absent
     - low
     - unpowered: VOUT at AVSS, every switch open, no current into AVDD or from VREF beyond
       leakage

At power-up and at PD exit the output stays clamped to AVSS, with its output pair off, until the
tail and cascode bias lines are in their working range and a replica level shifter, input on DVDD
and with half the pull-down of the others, has flipped, so the output never runs while the IBIAS
sink is still bringing the bias up or while a shifter cannot yet be written. A ramp sensor holds
the bias-line sensing on its out-of-range side while AVDD rises faster than about 1 V/us. The
class-AB lines come up after the release.

The figures below come from the modes, supplies, avddoff, release and step benches of ``signoff
run signoff/pelta.toml`` in the clean-clone run of ``.ci/run`` on the state of the design notes'
section 1.50, which run the top level pelta with its gate decoder (2 fF of estimated wire load on
each inner net; the step bench runs the decoder's RTL) and the extracted array at each corner
without mismatch. The power-down case ramps every supply from AVSS in 1 us with the decoder in reset, loads raw code 1994 (about 1.9 V), whose output
has the longest slew from AVSS, sets PD high from 13 us to 17 us with the IBIAS sink running and
reads the idle currents near the end of that time, when they still fall slowly as the bias lines
settle at AVDD. The supply cases ramp AVDD, VREF and the sink up in 1 us with DVDD held at 0 V
and DVDD 5 us later, or DVDD with VREF while AVDD stays at 0 V. The step bench ramps every supply
in 10 us with a code near 1.9 V loaded. The release bench holds the power block, a shifter and the
replica, with AVDD ramped in 1 us and DVDD over 1 ms. The clock ran only at the edges that take
and decode a code, 1 us apart.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 12 12 10

   * - Figure (row)
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - AVDD and VREF current with PD high (pd_current)
     - 100 nA max at tt
     - 36.3 nA
     - 50.7 nA
     - 51.4 nA
     - extracted
   * - Wake-up from PD low to within 0.5 LSB of the held level (wake_up)
     - 10 us max
     - 8.17 us
     - 9.11 us
     - 7.27 us
     - extracted
   * - Peak AVDD current at PD entry, about 1 ns
     - reported
     - 4.09 mA
     - 3.26 mA
     - 5.02 mA
     - extracted
   * - VOUT while code 0 is held, every supply ramped in 1 us (powerup_code0)
     - 5 mV max
     - 30.7 mV
     - 34.0 mV
     - 25.7 mV
     - extracted, not met
   * - VOUT above the held level once a code is loaded, same ramp (powerup_above)
     - 5 mV max
     - 0.22 mV
     - 0.20 mV
     - 0.25 mV
     - extracted
   * - End of that ramp to VOUT within 0.5 LSB of the held level (powerup_time)
     - 20 us max
     - 7.32 us
     - 8.41 us
     - 6.32 us
     - extracted
   * - AVDD current during that ramp, peak and charge
     - reported
     - 369 uA, 27.9 pC
     - 557 uA, 27.2 pC
     - 223 uA, 28.8 pC
     - extracted
   * - VOUT above the loaded code's level, every supply ramped in 10 us (ramp_above)
     - 5 mV max
     - 0.21 mV
     - 0.20 mV
     - 0.37 mV
     - extracted
   * - End of the 10 us ramp to VOUT within 0.5 LSB of that level (ramp_time)
     - 20 us max
     - 3.61 us
     - 5.64 us
     - 1.55 us
     - extracted
   * - AVDD current during the 10 us ramp, peak and charge
     - reported
     - 356 uA, 56.2 pC
     - 278 uA, 64.8 pC
     - 291 uA, 97.4 pC
     - extracted
   * - VOUT with DVDD absent, from the first ramp on (supplies_vout)
     - 50 mV max
     - 30.6 mV
     - 34.0 mV
     - 25.6 mV
     - extracted
   * - Peak VREF current with DVDD absent, against its working value (supplies_iref)
     - 1 max
     - 0.126
     - 0.135
     - 0.114
     - extracted
   * - String switches closed with DVDD absent, ramps included (supplies_closed)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - AVDD current during the AVDD ramp with DVDD absent, peak and charge
     - reported
     - 175 uA, 22.6 pC
     - 198 uA, 21.2 pC
     - 148 uA, 24.4 pC
     - extracted
   * - Highest level of the on line through the AVDD ramp with DVDD absent (powerup_off_held)
     - 300 mV max
     - 32.1 mV
     - 35.9 mV
     - 26.7 mV
     - schematic
   * - DVDD at which the replica flips, above the DVDD at which a shifter is written (release_replica)
     - above 0
     -
     - 69.2 mV
     - 63.8 mV
     - schematic
   * - Current into AVDD with AVDD at 0 V and VREF up (supplies_avdd)
     - 1 uA max
     - 0.015 uA
     - 0.013 uA
     - 0.023 uA
     - extracted

The wake-up is set by the bias lines, which the IBIAS sink's 2 uA must pull down from AVDD
before the amplifier's tails conduct and the release is sensed, by the class-AB lines that follow
the release, and by the slew of the output from AVSS. VOUT while code 0 is held misses its row:
below the threshold of every device the output follows AVDD by about 3.4 % through the buffer's
and the interpolator's capacitance to AVDD against the 10 pF load, whatever the ramp rate (design
notes, 1.45). The peak at PD entry comes from the switching of the on and off lines and what they
drive, at the instant the off line crosses mid-rail.

``make powerup`` runs the whole macro with DVDD ramped over 1 ms after AVDD, and with DVDD
browned out for 1 ms with RST_N low. Its last runs at tt stopped in the simulator as DVDD came
back through about 0.70 V, with VOUT within 30.7 mV up to the stops (design notes, 2.12).

9. Code changes during readout
==============================

A step between adjacent 10-bit codes that stays inside an MSB segment moves one conductor by two
ISB taps at most and regroups the interpolator's units, which barely disturbs the output. A step
that changes segment moves the whole ISB string by one MSB pitch (236 mV) through MSB string
nodes of up to 30 kOhm, and the output follows for about 200 ns. The nearest-level map makes such
a step at 259 to 275 of its 1023 steps (model bench over 100 mismatch samples), and the quiet map of section
5 at 7. The switch wells on VW keep the gate edges of a segment change off the VREF pin.

The glitch bench runs the whole macro with the extracted array through 1-LSB steps of the two
maps of the nominal transfer, each up and back: the quiet map's first step inside segment 4 that
changes the ISB code from even to odd and from odd to even, its ISB step from LSB code 15 to 0,
where the fixed unit alone changes conductor, its major carry (LSB code 7 to 8, where all four
binary groups switch at once) with the ISB code even and odd, a step that moves one binary group,
its step from segment 3 to 4, and the nearest-level map's steps from segment 3 to 4 of the other
kinds, named by the parity of the ISB code on either side. The middle of the string has the
highest node resistance. At tt the first ISB step, the fixed-unit step, the quiet boundary step
and the even carry run through the top level's gate decoder; the other steps, and every step at
slow and fast, run through the decoder's RTL behind kit inverters, which agrees to 0.03 mV on the
ISB steps (design notes, 1.41). The clock ran at 4 MHz, only at the edges that take and decode a
code, and each code was held for 1 us. The excursion is the largest distance of VOUT outside the
band between its settled levels before and after the step, and the glitch area is that distance
integrated over the step. The figures come from the sign-off run of the glitch bench in the
clean-clone run of ``.ci/run`` on the state of the design notes' section 1.50, without mismatch.
Each figure is the worst of the steps run at that corner.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 12 12 10

   * - Figure (row)
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Excursion at VOUT, steps that change the ISB code (glitch_isb_excursion)
     - 5 mV max
     - 0.75 mV
     - 0.83 mV
     - 0.75 mV
     - extracted
   * - Glitch area at VOUT, same steps (glitch_isb_area)
     - 1 nV s max
     - 0.057 nV s
     - 0.064 nV s
     - 0.054 nV s
     - extracted
   * - Excursion at VOUT, steps that change the LSB code alone (glitch_lsb_excursion)
     - 5 mV max
     - 0.67 mV
     - 0.67 mV
     - 0.78 mV
     - extracted
   * - Glitch area at VOUT, same steps (glitch_lsb_area)
     - 1 nV s max
     - 0.089 nV s
     - 0.085 nV s
     - 0.105 nV s
     - extracted
   * - Excursion at VOUT, steps across a segment
     - reported
     - 53.6 mV
     - 54.4 mV
     - 53.4 mV
     - extracted
   * - Glitch area at VOUT, steps across a segment
     - reported
     - 9.1 nV s
     - 9.4 nV s
     - 8.7 nV s
     - extracted
   * - VREF pin excursion behind 100 Ohm, steps across a segment (glitch_vref)
     - 5 mV max
     - 0.68 mV
     - 0.53 mV
     - 0.90 mV
     - extracted

The largest LSB-only glitch is the major carry falling (LSB code 8 to 7) at every corner.

Where codes change while a sensor reads out, the quiet map is recommended: its 7 segment changes
are the only steps with the larger glitch, and its INL and DNL (rows quiet_inl and quiet_dnl,
section 7) stay within the specification's limits.

10. Decoder
===========

The decoder is checked in Icarus by a self-checking testbench, which loads every one of the 2048
raw codes and compares the outputs with a reference written from the control word of section 4,
and by a reset test, which counts unknown output bits with CODE and LOAD unknown around reset. It
is hardened by the kit's stock OpenROAD flow with a 20 ns clock and timed after routing at the
kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. As it was
timed, CODE, LOAD and RST_N (its release) must be valid no later than 8 ns and held at least 0.5 ns
after the rising CLK edge at the decoder's registers. A register on the same clock that drives
CODE over a short route can change it within 0.5 ns of the edge, outside what was timed. The figures
below come from ``signoff run signoff/pelta.toml`` (benches logic and flow).

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - Value
     - Source
   * - Testbench failures over 6153 checks (logic_bench)
     - 0
     - 0
     - RTL
   * - Unknown output bits after reset (logic_reset)
     - 0
     - 0
     - RTL
   * - Worst setup slack, slow and fast (flow_setup)
     - 0 ns min
     - 10.55 ns (slow Liberty)
     - routed layout
   * - Worst hold slack, slow and fast (flow_hold)
     - 0 ns min
     - 0.106 ns (fast Liberty)
     - routed layout
   * - Route violations (flow_drc)
     - 0
     - 0
     - routed layout

The routed decoder is 107.4 um square with 41 registers.


11. Curves
==========

The curves below are drawn by tools/datasheet.py from the runs of ``make datasheet`` and
``make model-sweep``. Figure 1 is the raw transfer of the whole macro at tt with the extracted
array and its sorted steps over the span.

.. image:: datasheet_transfer.png

Figure 2 gives INL and DNL after trim at the three corners, without mismatch, from the model.

.. image:: datasheet_linearity.png

Figure 3 gives the largest INL and DNL after trim of each of 100 mismatch samples at each corner,
from the model.

.. image:: datasheet_sweep.png

Figure 4 is the full-scale step of the whole macro at tt with the decoder running, and figure 5
the loop gain and phase of the buffer in unity feedback into 10 pF at tt (schematic).

.. image:: datasheet_step.png

.. image:: datasheet_loop.png

Figure 6 is the drawn string array.

.. image:: pelta_array.png

