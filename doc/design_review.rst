=====================
Pelta design review
=====================

1. Findings
===========

The plan was reviewed against the requirements before design work. Each finding below is a failing
case worked through by hand from the plan's numbers, and the plan was fixed for each. A second
review of the plan and the specification added R6 to R8. R9 to R12 come from the review of the
first whole circuit, which read its netlists and step waveforms and ran single blocks.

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
     - Row step_overshoot (5 mV, every corner) on the whole-circuit step: 0.24 mV at slow.
       The amplifier step bench prints the least current of each folding cascode, recorded at
       every corner in the design notes: at least 1.10 uA through the slew and 0.28 uA at the
       input edges at slow, since the pairs' bodies moved to AVDD (design notes, 1.29). Gain
       margin is judged again by row loop_gain_margin.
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
       corner and at the trim condition for every mismatch sample, and its raw gap is printed
       beside the post-trim figures.
   * - R12
     - The top cascodes at ff, 85 C and the bottom mirror at slow sit within 2 mV of saturation,
       and the left floating source carries 3.5 nA at slow.
     - Margin
     - Top mirror cascodes widened, folding nodes held near 0.21 V, and the floating-source
       replica removed with the stage of R9.
     - The margins bench, recorded at every corner and crossing (design notes, saturation
       margins): at least 59.2 mV. The output NMOS at VOUT 0.1 V cannot hold 50 mV, since its
       drain voltage is the output itself. It is printed apart and stands in the pending list as
       out of reach after analysis and three recorded attempts; the gain row still holds there.
