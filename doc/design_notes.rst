====================
Pelta design notes
====================

1. Design failures
==================

Each failure met while the blocks were brought up is listed with its cause and its fix. All runs
named here are schematic runs with estimated wire loads.

1.1 MSB switch drift
--------------------

The first MSB switch (NMOS 20 um, PMOS 40 um) reached 162 Ohm at 1.9 V at tt but 277 Ohm at the
slow corner. The PMOS carries the top of the string, and at AVDD 3.0 V and -40 C it loses most of
its overdrive, so the switch drifted by more than twice the 50 Ohm that the trim allows. The switch
is now NMOS 12 um and PMOS 72 um in four fingers. The array bench prints its peak on-resistance over
0 V to 2.0 V as 186 to 191 Ohm at tt, 193 to 199 Ohm at slow and 180 to 185 Ohm at fast
(``signoff sim signoff/pelta.toml array``, 10 samples a corner).

1.2 Array bench read stale figures
----------------------------------

The leakage figure was missing because the bench computed it after its DC sweep, which had
replaced the operating-point vectors. The bench now prints the operating-point figures first.

1.3 Floating string at the end of the array sweep
-------------------------------------------------

At the slow corner without mismatch, the operating point before the switch sweep fell back to a
transient one. After the code loop every switch was open, so VL, VH, CA and CB floated on
femtoampere leakage at -40 C. The bench closes code (0, 0) again before the sweep, and the post
script fails any run whose log shows a transient operating point.

1.4 Singular matrix in one mismatch sample
------------------------------------------

Fast sample 3 met a singular matrix at a string node in one operating point. ngspice recovered
with gmin stepping, but the run was no longer clean. The array bench sets ``noopiter`` so that
every operating point starts with gmin stepping, which gives the same levels to ten digits.

1.5 Buffer gain margin
----------------------

The first buffer had one 4 pF capacitor into the output-side folding node. Its phase margin was
82 deg but its gain margin only 3.3 dB at tt, with a resonance near 10 MHz. The folding cascode
(about 40 uS at 2 uA) is weaker than the input stage (about 51 uS), so above
gm_cascode / (2 pi Cc) the folding node follows VOUT and leaves a lightly damped loop around the
output stage. The capacitor is now split into 1.6 pF into the folding node and 1.6 pF into the
source of the top PMOS cascode, with 1.2 pF around the output PMOS. The loop bench reads 11.6 dB to
12.7 dB of gain margin at the three corners and levels, and the project keeps its own row
loop_gain_margin (10 dB or more) because the phase margin row alone did not catch this case.
Raising each cascode branch to 4 uA gave about 10 dB at 4 uA more current and was not taken.

1.6 Folding-node pole
---------------------

With pair devices 8 um wide the folding-node pole sat at 9.9 times the unity-gain frequency at the
slow corner. Pairs 6 um wide bring it to 10.8 times.

1.7 Phase margin at the wrong crossing
--------------------------------------

The loop bench first took the phase at the first 0 dB crossing. A resonance peak that rises above
0 dB would then hide the real crossing, so the bench now takes the last one.

1.8 Operating point of the buffer at the slow corner
----------------------------------------------------

A deck at the slow corner failed its operating point ("timestep too small" at the IBIAS node)
with the default integration settings. Every bench that holds the buffer sets ``method=gear`` and
``reltol`` of 1e-4 or tighter.

1.9 Pole-zero analysis
----------------------

``.pz`` on the whole buffer returned about 1400 roots, most of them spurious, with right-half-plane
roots below 1 Hz. The pz bench therefore places the folding-node pole from the admittance of that
node measured in an AC run with VOUT held, and gives the compensation zero from the cascode's
transconductance and the 1.6 pF capacitor.

1.10 Decoder outputs one clock early
------------------------------------

In the first step run the output moved one clock edge after LOAD was sampled, not two. The
adc_bridge that sampled the bench clock had separate low and high thresholds, so every clock edge
passed through the unknown state, and Verilog takes both 0 to X and X to 1 as rising edges. Both
register stages then advanced on one edge. The bridges now have a single threshold at DVDD / 2.

1.11 False gap at the slow corner
---------------------------------

The whole-circuit transfer at the slow corner read a gap of 0.99 LSB, and after the buffer was
finished 0.85 LSB, from single codes whose step was 0.93 LSB next to one of 0.48 LSB. A rerun of
codes 530 to 545 at ``reltol`` 1e-6 gave smooth steps of 0.695 to 0.704 LSB, so the error was the
operating point's tolerance at the default ``reltol`` of 1e-3, not the circuit. The transfer sweep
and the step bench's operating points now run at ``reltol`` 1e-6.

1.12 Planted buffer fault
-------------------------

Plain Miller compensation passes more easily here than the plan assumed, because the output stage
reaches about 390 uS rather than 280 uS. Moving only the folding-node capacitor to the output gate
left 69 deg to 74 deg. The planted fault moves both cascode capacitors to the output NMOS gate,
which reads 54.1 deg at the slow corner and 0.1 V and fails the phase_margin row there. The design
was not weakened to widen that margin.

2. Recorded runs
================

These runs are kept outside CI. The figures below are from the schematic.

2.1 Pole and zero of the buffer loop
------------------------------------

``make pz`` runs the pz bench at tt. It reads a folding-node conductance of 52.3 uS against
340.7 fF, which places the folding-node pole at 24.4 MHz, and a cascode transconductance of
39.8 uS, which places the compensation zero at 3.96 MHz. The loop bench gives a unity-gain
frequency of 1.82 MHz to 1.88 MHz at tt, so the pole lies 13 times above it.

2.2 Crossing of high AVDD with low DVDD
---------------------------------------

``make crossing`` runs the whole-circuit step at the slow corner with AVDD raised to 3.6 V (DVDD
stays 1.08 V). The output settles in 2.69 us rising and 2.74 us falling, and its settled levels lie
within 0.0001 LSB of the operating points of codes 81 and 1994. The same target runs
``tools/shifter_sf.sh``, the shifter bench at sf, AVDD 3.6 V, DVDD 1.08 V and -40 C, nominal and
with 10 mismatch seeds. Every run flips in 3.96 ns to 4.01 ns and reaches its rails.
