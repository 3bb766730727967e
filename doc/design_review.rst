=====================
Pelta design review
=====================

1. Findings
===========

The plan was reviewed against the requirements before design work. Each finding below is a failing
case worked through by hand from the plan's numbers, and the plan was fixed for each. A second
review of the plan and the specification added R6 to R8. R9 to R12 come from the review of the
first whole circuit, which read its netlists and step waveforms and ran single blocks. R13 to R18
come from a review of the macro as built against the way a chip uses it (codes changing during
readout, supplies in either order, power-down) and of the plan for that work, with short decks
run on the extracted array. R19 to R26 come from a review of the
waveforms of the sign-off run at every corner (power-up, code steps) and of the plan that
finishes the circuits before the blocks are drawn.

The table below gives each finding with its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Plain Miller compensation at tt (Cc 4 pF, GBW 2 MHz, output gm 280 uS) leaves about
       50 deg of phase margin once parasitics are added, because of the right-half-plane zero.
     - Serious
     - Cascode (indirect) compensation through the folding node, class-AB output idling at
       10 uA, folding-node pole at ten times GBW or more, Cc derived again.
     - Loop bench (rows gain and phase_margin) at tt, slow and fast. The pole-zero run
       (``make pz``) is recorded in the design notes.
   * - R2
     - A step bench of two 8 us transients leaves under 5 us for the falling step and no
       settled tail to take the final value from.
     - Serious
     - Load the start code, wait 10 us, load the end code and watch 15 us. Settling is timed
       from the clock edge that updates the decoder's outputs, the final value is the mean of
       the last 2 us, and a window under 10 us fails the run.
     - Step bench (row settling) at every corner, which prints each step's time and window.
       The short-window failure is tested in the measurement's unit tests.
   * - R3
     - AVDD 3.6 V with DVDD 1.08 V at -40 C lies outside every locked corner, and a shifter
       sized for the corners can stick there.
     - Serious
     - The shifter is sized for at least twice the needed strength ratio at that crossing,
       with mismatch.
     - Rows shifter_crossing and shifter_crossing_rails (slow with AVDD 3.6 V, 10 samples).
       The sf crossing and one whole-circuit step at the slow crossing are recorded runs
       (``make crossing``).
   * - R4
     - A map written at 27 C and 3.3 V and used at 85 C and 3.0 V, where MSB switch drift moves
       neighbouring segments against each other in the overlap, reaches 2.9 LSB of DNL.
     - Blocker
     - MSB switches near 200 Ohm with at most 50 Ohm of drift from the trim condition to any
       corner. The model writes the map at the trim condition and applies it at each corner.
     - Row trim_drift: the array bench reads every raw level at the trim condition and at the
       corner with one mismatch draw, at every corner with AVDD 3.0 V and 3.6 V (see R10). The
       model bench writes the map at the trim condition and applies it at the corner: rows inl
       and dnl at every corner with 10 samples, and the project's row inl_hot_low at fast with
       AVDD 3.0 V. The planted fault msb_switch_tap_size fails row inl.
   * - R5
     - Raw code 0 drives the output below its swing, where a linear model predicts a level the
       buffer cannot reach, an error that says nothing of the model.
     - Minor
     - The 64 agreement codes are drawn with a fixed seed from the raw codes whose levels lie
       inside 0.1 V to 1.9 V.
     - Agreement bench (row model_agreement) at every corner. It also prints codes 0, 32, 64
       and 2047 apart: 28 LSB at code 0, where the output floors near ground.
   * - R6
     - INL taken against the trimmed end points adds the end codes' own trim errors. A perfect
       string reads 0.59 LSB at code 5 against the 0.5 LSB limit.
     - Serious
     - The trim chooses the raw codes of codes 0 and 1023 first and places every other target
       on the line through those two measured levels.
     - The production trim (pelta/trim.py) and its tests, and the model bench, which calls it.
   * - R7
     - Gain and phase margin taken at one undefined output level miss the ends of the range.
       At 0.1 V the output NMOS has little drain voltage and the gain can fall by 20 dB.
     - Serious
     - The loop bench runs at VOUT 0.1, 1.0 and 1.9 V at every corner, and every level is
       judged.
     - Loop bench, rows gain and phase_margin.
   * - R8
     - The settling measure passes when the output does not step at all, or steps only part of
       the way, since the final mean then equals the level that was never left.
     - Serious
     - The step bench finds the raw codes nearest 0.1 V and 1.9 V from operating points of
       the whole circuit, and compares the settled levels before and after each step with
       those operating points.
     - Row step_levels (0.5 LSB) at every corner, and unit tests with a missing and a partial
       step.
   * - R9
     - In a falling full-scale step at the slow corner the tails' 4.42 uA all enter the
       output-side folding node while the mirror copies only 2.18 uA, so the folding cascode
       cuts off, the class-AB gates rise to AVDD and the output undershoots to 0.016 V.
     - Serious
     - Fixed folding sinks of 20 tail units each under a PMOS mirror, so either branch keeps
       about 1 uA with the whole tail on one side. The floating-source replica is removed.
     - Row step_overshoot (5 mV, every corner) on the whole-circuit step, and row
       fold_slew_current (0.5 uA, every corner): the amplifier step bench's least current of
       either folding cascode through a full-scale slew. The current at the input edges is
       recorded in the design notes (1.29). Gain margin is judged again by row
       loop_gain_margin.
   * - R10
     - From 27 C, 3.3 V to 85 C, 3.0 V the MSB switches (12 um / 72 um) drift by 70 to
       110 Ohm, which moves neighbouring segments 0.14 to 0.21 LSB against each other in the
       overlap and takes the post-trim INL stretch row out of reach. No locked corner pairs heat
       with 3.0 V.
     - Serious
     - MSB switches of 40 um / 120 um with their n-wells on VREF. Wider PMOS on AVDD wells
       were tried first; their junction leakage at 85 C and 3.6 V drifted more than the
       resistance they saved (design notes).
     - Row trim_drift (0.05 LSB) at every corner with AVDD 3.0 V and 3.6 V, 10 samples:
       0.033 LSB worst on the extracted array. The crossing of ff, 85 C and worst-case
       resistors reads 0.049 LSB on the schematic (design notes, crossings).
   * - R11
     - No bench puts mismatch into the interpolator or the buffer, so the gap row's mismatch is
       checked with ideal interpolation only. Whole-circuit transfers with three mismatch seeds
       read gaps of 0.706 to 0.716 LSB.
     - Coverage
     - The model takes the interpolator's unit weights per mismatch sample from a block bench
       of pelta_interp with pelta_buffer.
     - The model bench runs the interpolator with the buffer (benches/weights.sp) at the
       corner and at the trim condition for every mismatch sample. Row model_raw_gap holds the
       model's raw gap with that mismatch to 0.85 LSB at every corner over 10 samples.
   * - R12
     - The top cascodes at ff, 85 C and the bottom mirror at slow sit within 2 mV of saturation,
       and the left floating source carries 3.5 nA at slow.
     - Margin
     - Top mirror cascodes widened, folding nodes held near 0.21 V, and the floating-source
       replica removed with the stage of R9.
     - Row sat_margin: the margins bench's least saturation margin over the signal-path
       devices, 50 mV at every corner and output level. The crossings are recorded in the
       design notes. The output NMOS at VOUT 0.1 V cannot hold 50 mV, since its drain voltage
       is the output itself. It is printed apart and stands in the pending list as out of reach
       after analysis and three recorded attempts; the gain row still holds there.
   * - R13
     - A 1-LSB step across an MSB segment moves VOUT 46 mV to 62 mV for about 200 ns, because
       the whole ISB string must move one MSB pitch through string nodes of up to 30 kOhm. The
       nearest-level map makes such a step at 259 to 271 of its 1023 steps. Opening the old
       switches before closing the new ones still gives 55 mV.
     - Serious
     - A quiet trim mode whose map changes segment once in each overlap, at the code that keeps
       the worst error least. The nearest-level map stays the default.
     - Rows quiet_inl, quiet_dnl and quiet_segment_changes (model, every corner, 10 samples).
       The glitch bench runs the top level through its gate decoder on 1-LSB steps of the
       nominal maps: rows glitch_isb_excursion (5 mV) and glitch_isb_area (1 nV s) on
       in-segment ISB steps, every corner. The segment-boundary steps are reported in the
       datasheet.
   * - R14
     - Without DVDD both pull-downs of every level shifter are off and the latches come up at
       random. At tt every PMOS switch closed in the operating point, VREF drew 51.8 uA and VOUT
       sat at 1.07 V.
     - Serious
     - An off state, asserted in the AVDD domain by the new pin PD or by DVDD absent
       (pelta_power). It holds every shifter's latch with the switch open, disconnects VREF
       above RT, turns off the bias and output stage and pulls VOUT to AVSS.
     - Supplies bench, AVDD and VREF coming up with DVDD held at 0 V: rows supplies_iref
       (VREF current at most the working value) and supplies_closed (no switch closed), every
       corner. The planted fault power_no_dvdd_sense takes DVDD out of the off detector.
   * - R15
     - Each segment change kicks the VREF pin through the MSB switches' wells on VREF,
       0.45 pC to 0.71 pC, 25 mV to 34 mV behind 100 Ohm.
     - Moderate
     - Every string switch's n-well sits on VW, fed from the VREF pin through 100 kOhm (rhigh),
       so a gate edge charges the well and not the pin.
     - Row glitch_vref (5 mV, every corner) on the segment-boundary steps of the glitch bench.
       Row trim_drift still holds with the wells on VW.
   * - R16
     - No netlist holds the datasheet's pins, and the inverters between the decoder and the
       shifters live in the benches. Wiring the active-low outputs straight to the core closes
       segments 1 to 7 at code 0.
     - Moderate
     - The decoder's outputs are active high with the core's names. The top level pelta holds
       the decoder as kit gates, built from the RTL by make, and pelta_core with pelta_power.
     - The glitch, modes and supplies benches run the top level. The decoder's testbench, reset
       test and flow rows stay met.
   * - R17
     - With AVDD at 0 V and VREF up, every PMOS gate sits near 0 V, so the switches pass the
       string onto CA, CB and the group nodes, and 33.7 uA flows into AVDD through their
       junctions.
     - Serious
     - Every PMOS that reaches the string, CA, CB or a group node (tap and MSB switches, the
       interpolator's muxes) has its well on VW. The VREF switch's gate is driven by an
       inverter on VREF, so it stays open while AVDD is absent.
     - Supplies bench, VREF and DVDD coming up with AVDD held at 0 V: row supplies_avdd
       (1 uA into AVDD, every corner).
   * - R18
     - Power-down at 100 nA fails while the chip's 2 uA IBIAS sink runs, because the sink draws
       through the pin's diode from AVDD. Cutting the diode alone drives the pin far below AVSS.
     - Serious
     - In the off state the pin is disconnected from its diode and filters and clamped to AVSS,
       and every bias line is driven to the level that turns its devices off.
     - Modes bench, PD entry and exit with a code held and the sink running: rows pd_current
       (AVDD and VREF current, 100 nA at tt, printed at slow and fast) and wake_up (10 us to
       within 0.5 LSB of the held level, every corner).
   * - R19
     - With DVDD absent the off state is not asserted during a 1 us AVDD ramp: the off
       detector's sense node rises through a pull-up of well under 1 uA, so for about 0.7 us
       the macro is on, VOUT follows AVDD to 1.13 V to 1.65 V, AVDD draws over 200 uA and
       VREF 34 uA to 40 uA. The supply rows read a window after the ramp.
     - Serious
     - A MIM capacitor from the sense node to AVDD carries it up with AVDD at any ramp rate,
       and the weak pull-up holds it afterwards.
     - Supplies bench, AVDD and VREF ramped in 1 us with DVDD held at 0 V: row
       supplies_vout (VOUT over the whole transient, 50 mV) and rows supplies_closed and
       supplies_iref read over the whole transient, ramps included, every corner. Row
       powerup_off_held: the on line through a 1 us AVDD ramp with DVDD absent in the release
       bench, 300 mV, every corner. The planted fault power_no_sense_hold leaves the
       capacitor out.
   * - R20
     - With every supply ramped in 1 us and code 0 held in reset, VOUT rises to 2.14 V to
       2.79 V and stays above 1.95 V for about 4 us while the IBIAS sink pulls about 10 pF of
       bias gates down from AVDD, with AVDD near 110 uA. A 10 us ramp passes the held level
       by 47 mV.
     - Serious
     - The buffer takes its own hold and release from pelta_power: the output pair stays off
       and VOUT clamped to AVSS until every bias line is in its working range and a replica
       shifter has flipped. The bias runs while the output is held.
     - Modes bench, every supply ramped in 1 us with code 0 held in reset and then a code
       loaded: rows powerup_above (5 mV above the held level) and powerup_time (20 us after
       the ramp), every corner. Step bench, every supply ramped in 10 us: rows ramp_above and
       ramp_time. Row powerup_code0 (5 mV while code 0 is held) is not met: VOUT follows AVDD
       capacitively by about 3.4 % before any device conducts, and the row stands in the
       pending list after three recorded attempts (design notes, 1.45).
   * - R21
     - Releasing the output on the bias alone fails on a slow DVDD ramp or brown-out: the off
       state releases at DVDD 0.67 V (slow) and 0.43 V (fast), but a shifter is written only
       at 0.80 V and 0.57 V, so for over 120 us of a 1 ms ramp every switch is open and VOUT
       returns to the last tap.
     - Serious
     - The release also waits for a replica level shifter, input on DVDD and held by off like
       the others, with half their pull-down width, so it flips only once every shifter can be
       written.
     - Release bench (pelta_power, one shifter and the replica, DVDD over 1 ms after AVDD):
       row release_replica, the replica flips above the DVDD at which the shifter is written,
       slow and fast. The whole macro with DVDD ramped over 1 ms and with a 1 ms brown-out is
       the recorded run ``make powerup`` (design notes, 2.12).
   * - R22
     - The glitch rows judge only the 91 steps of the quiet map that change the ISB code. The
       925 steps that change the LSB code alone, the major carry (LSB code 7 to 8, all four
       binary groups switching) among them, are judged by no row.
     - Coverage
     - The glitch bench runs the major carry both ways with the ISB code even and odd, a step
       of one binary group and the ISB step that moves the fixed unit alone, at every corner.
     - Rows glitch_lsb_excursion (5 mV) and glitch_lsb_area (1 nV s), every corner; the
       fixed-unit step joins rows glitch_isb_excursion and glitch_isb_area.
   * - R23
     - The trim accepts a whole segment read 4 mV (2.3 LSB) off, as a tester range change
       between segments gives, because its span and overlap tolerance of 4.92 mV lies 15 to
       23 times above the circuit's own spread.
     - Moderate
     - Span and overlap tolerances of six times the model's spread over 50 mismatch samples
       and 60 uV of tester noise: 1.98 mV and 1.38 mV.
     - Unit tests of the trim: the case of a segment read 4 mV low is refused, naming its
       codes, and the good cases with mismatch and noise pass.
   * - R24
     - Cutting the output stage alone to reach 20 uA leaves 9.3 dB to 10.0 dB of gain margin,
       and a folding budget of 5.0 uA cuts the cascode off in a full slew.
     - Budget
     - Tails cut to 3.77 uA, each folding sink at least 0.68 uA above the whole tail, output
       stage idle 6.09 uA, Miller capacitor around the output PMOS 1.3 pF, the cascode
       capacitor kept at 3.2 pF (design notes, 1.42).
     - Rows idd_budget (power bench, 20 uA at tt), phase_margin_budget (60 deg),
       loop_gain_margin (10 dB), settling_budget (3 us) and fold_slew_current, every corner.
       The loop bench at the crossings of ``make crossing``, ss at 85 C and 3.0 V among them,
       is recorded in the design notes (2.2).
   * - R25
     - With the new glitch steps, the power-up cases and the extracted blocks to come, CI would
       take about 42 minutes against 28.
     - Budget
     - A CPU budget for each bench and corner (design notes, 1.47). Slow and fast run the
       glitch steps through the decoder's RTL, the planted fault of the model runs one corner,
       the faults of the off state run the short release bench, the step bench sweeps fewer
       end codes, and the noise and macro-in-use rows start first among the project's rows.
     - The clean-clone run of ``.ci/run``, whose wall time and CPU time the design notes give.
   * - R26
     - The level pelta_core holds 65 estimated wire loads, which an LVS of the drawn core
       cannot match.
     - Moderate
     - The loads live in an include that only the schematic-level decks read, and name the
       core's nets through its instance.
     - Unit tests: every load sits on a net of the core, and pelta_core holds none.

2. Findings without a failing row
=================================

Five further findings need no circuit change of their own; the fourth comes from a review of the
datasheet and the last from a latch-up check of the drawn array.

.. list-table::
   :header-rows: 1
   :widths: 30 9 36 25

   * - Case
     - Severity
     - Fix
     - Covered by
   * - An output stage idling at 5 uA (AVDD near 20 uA) leaves 8.49 dB of gain margin at slow.
     - Budget
     - The output stage keeps its 10 uA idle current until the compensation is derived again.
     - Row loop_gain_margin (10 dB).
   * - A transfer with one wrong reading (code 1000 read as 1.5 V) or with code bits 0 and 4
       swapped gave a wrong map (280 LSB at one code, 512 entries) with the same printed
       figures.
     - Serious
     - The trim refuses a transfer that breaks the raw DAC's structure and names the codes.
     - Unit tests of the trim with cases for each refusal and good transfers with mismatch
       and noise.
   * - R9 and R12 leaned on benches that no row ran in CI, and R11's raw gap was printed but
       judged by no row.
     - Coverage
     - Rows on each.
     - Rows fold_slew_current, sat_margin and model_raw_gap.
   * - The datasheet called the VREF-to-VOUT bandwidth closed-loop, left gain and offset out of
       trim_drift's name, and gave no input timing.
     - Moderate
     - Wording of the noise table, the drift row and section 10.
     - Datasheet, sections 6, 7 and 10.
   * - The upper 1.5 um of the 20 um MSB NMOS lay up to 21.5 um from a substrate tie, against the
       20 um of the kit's rule LU.b, which the kit's deck judges by whole shapes.
     - Serious
     - A second substrate strap between the NMOS and the n-wells of the switch row.
     - ``make layout`` (tools/latchup.py, every part of N+ active) and its unit tests.
