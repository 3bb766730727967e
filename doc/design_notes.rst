====================
Pelta design notes
====================

1. Design failures
==================

Each failure met while the blocks were brought up is listed with its cause and its fix. All runs
named here are schematic runs unless the note says that the array was extracted.

1.1 MSB switch drift
--------------------

The first MSB switch (NMOS 20 um, PMOS 40 um) reached 162 Ohm at 1.9 V at tt but 277 Ohm at the
slow corner. The PMOS carries the top of the string, and at AVDD 3.0 V and -40 C it loses most of
its overdrive, so the switch drifted by more than twice the 50 Ohm that the trim allows. The switch
is now NMOS 12 um and PMOS 72 um in four fingers. The array bench prints its peak on-resistance over
0 V to 2.0 V as 186 to 191 Ohm at tt, 193 to 199 Ohm at slow and 180 to 185 Ohm at fast
(``signoff sim signoff/pelta.toml array``, 10 samples a corner). This switch later proved to drift
too far between the trim condition and heat with low supply, and was replaced (1.13).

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
every operating point starts with gmin stepping, which gives the same levels to ten digits. The
deck was later rebuilt around one DC sweep for speed (1.25).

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
The folded cascode with fixed sinks (1.18) returned to a single capacitor into the folding node
(1.20).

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
transconductance and the compensation capacitor into the folding node, read from the netlist
(3.2 pF since 1.20).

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
was not weakened to widen that margin. The stage of 1.18 made this fault pass (1.23).

1.13 MSB switch drift at heat and low supply
--------------------------------------------

The map is written at 27 C and AVDD 3.3 V, so every change of an MSB switch since then moves the
levels by the 2.26 uA ISB current times the change. The 12 um / 72 um switch drifted by 70 to
110 Ohm to 85 C and 3.0 V. The array bench now reads every raw level at the trim condition too
(drift_lsb, gain and offset taken out), which showed 0.087 LSB at fast with AVDD 3.0 V.

Wider switches on AVDD wells cut the resistance drift but not the figure. With 40 um / 240 um the
fast corner read 0.041 LSB at 3.0 V and 0.133 LSB at 3.6 V. The cause is PMOS junction leakage
into the string nodes and the VL and VH buses, which grows steeply with reverse bias: at ff and
85 C one 240 um PMOS leaks 2.3 nA at 0.1 V with its well at 3.6 V, 0.5 nA at 1.0 V and 0.06 nA at
1.97 V, against picoamperes at 27 C. The best uniform size on AVDD wells (32 um / 96 um) still
read 0.053 LSB. The MSB switches now have their n-wells on VREF, which lies above every string
node, and measure 40 um / 120 um. The worst drift was 0.041 LSB at fast with AVDD 3.6 V over
10 samples (``signoff sim signoff/pelta.toml array --corner fast --at vdd=3.0,3.6``, schematic,
20 fingers). On the drawn array the row trim_drift reads at most 0.033 LSB (fast, AVDD 3.0 V,
extracted, in CI). The extracted junctions are smaller than the schematic's estimate, so the
schematic of the same switches still reads 0.039 LSB at fast with AVDD 3.6 V where the extracted
array reads 0.016 LSB.
The tap switches carry no DC current, and moving their wells to VREF changed the drift by
0.001 LSB. Since the off state was added, every switch well sits on VW, which the VREF pin feeds
through 100 kOhm (1.31 and design review R15, R17).

1.14 Wire loads in the drawn block's schematic
----------------------------------------------

LVS refused the array because its schematic held the estimated wire loads, which are ideal
capacitors. Once the array was drawn they were removed, and the extracted netlist carries the
wiring capacitance instead.

1.15 Centroids off after uneven routing channels
------------------------------------------------

The first layout placed every group on the grid's centre, yet the drawn centroids were up to
2.0 um apart in y. The two routing channels between the rows held different numbers of tracks,
so the rows were not evenly spaced. Both inner channels now take the larger track count, and the
build prints every group's centroid at 0.000 um from the array centre.

1.16 One n-well for two supplies
--------------------------------

After the MSB switch wells moved to VREF, LVS found 16 PMOS bodies on AVDD that the schematic put
on VREF. The MSB PMOS then got an n-well of their own, 3.2 um from the tap switches' well,
strapped to VREF. Both wells now carry VW, joined by a metal 1 link along their common strap.

1.17 Simulation time of the extracted array
-------------------------------------------

Each finger of a drawn transistor is a device of its own in the extracted netlist. With 20 fingers
per MSB switch one array run took 5 min 47 s against 16 s on the schematic. The MSB switches are
now drawn with 2 NMOS fingers of 20 um and 4 PMOS fingers of 30 um, and pelta_tgate takes separate
finger counts so that the schematic matches. The 3709 coupling capacitors that Magic extracts
then still filled the sparse solver's matrix (103 s a run). The array, transfer, power and step
benches use KLU, which gives the same array levels to 5 nV in 36 s.

1.18 Folding cascode cut off in a falling slew
----------------------------------------------

In a falling full-scale step at the slow corner the tails' 4.42 uA all entered the output-side
folding node, while the bottom mirror copied only the left branch (2.18 uA). The right folding
cascode cut off, ga and gb rose to AVDD, the class-AB loop lost its minimum current and the
output undershot to 0.016 V before it settled. The first stage now has fixed folding sinks of
20 tail units each (5.48 uA against 4.53 uA of tails at tt) and a PMOS mirror with cascodes on
top, so either branch keeps about 1 uA when the whole tail is steered to one side. The
floating-source replica is no longer needed and was removed. The whole-circuit step now goes
0.48 mV past its final level rising and 0.15 mV falling at the slow corner, against 84 mV before
(``signoff sim signoff/pelta.toml step --corner slow --samples 0``), and the project keeps the
row step_overshoot (5 mV) at every corner.

1.19 Narrow replicas set the wrong idle current
-----------------------------------------------

With 1.13 um replicas for a 40 um output NMOS the idle current came out at 6.6 uA instead of
10 uA at tt, because the narrow replica has another threshold voltage. The output devices are
now 32 fingers of exactly the replica width and the class-AB control 6 fingers of its replicas,
which gives 10.7 uA at tt. The NMOS that sinks the PMOS Monticelli leg sits at 1.6 V against its
diode's 0.62 V and carried 0.333 uA against 0.283 uA. It is narrowed to 0.97 um (0.278 uA).

1.20 Gain margin of the new first stage
---------------------------------------

With the compensation split as before (1.6 pF into the folding node and 1.6 pF into the top
cascode source) the new first stage read 10.2 dB of gain margin at slow, 0.2 dB above the row.
A single 3.2 pF capacitor into the output-side folding node, whose cascode now carries 3.2 uA,
reads 15.7 dB and 78.5 deg at slow. Putting all of it into the top cascode source also worked
(16.1 dB) but settled 0.15 us slower.

1.21 Whole-circuit operating point at slow
------------------------------------------

The first version of the new stage failed the operating point of the step bench's level sweep at
slow with every stepping method. The circuit has a regular solution there: a nodeset of every
node, or of the interpolator's pair sources and gates alone, converges in 2 s. The continuation
gets lost around the pair sources and gates, which reach the string only through switches. Of 14
variants of the stage that were tried, 4 converged, and the design kept (folding nodes near
0.21 V, sinks of 52 um / 4 um in 40 fingers) converges at every corner in the transfer, step and
power benches. This is not a margin: a change to the interpolator, the buffer or the array can
bring the failure back, and every such change must rerun the whole-circuit benches at all three
corners.

1.22 Folding cascodes starved at the input edge
-----------------------------------------------

A fast input edge couples charge through the pairs' gate and n-well capacitance into one folding
node faster than its sink can take it, so one folding cascode carries under 0.1 uA for 145 ns
(slow) to 162 ns (fast) over the two edges of the amplifier step, whatever the ratio of sink to
tail. Through the slew itself, from 0.3 us after each edge until the output first reaches its
final level, both cascodes carry at least 1.58 uA. The whole-circuit step shows the edge as a
kick of 17 mV against the falling step at slow (18 mV before), with no undershoot after it. The
cause and its fix are in 1.29.

1.23 Planted buffer fault no longer caught
------------------------------------------

With the new stage, plain Miller compensation at the output NMOS gate keeps 62 deg to 66 deg
(58 deg at ss with best-case capacitors), because the class-AB output reaches about 400 uS.
Moving the capacitor to the other folding node gives positive feedback, and the loop bench's
measures then find nothing, which counts as a crash and not a catch. The planted fault is now a
compensation capacitor drawn 14.6 um square (0.32 pF) instead of 46.2 um (3.2 pF), a slip of ten
in area, which reads 40.6 deg to 46 deg at the three corners.

1.24 Operating points of the interpolator sweep
-----------------------------------------------

The first weights bench ran one DC sweep of the lower tap for each of the 32 control words at the
corner and again at the trim condition. Each sweep began with a fresh operating point of the
buffer loop, which needed gmin stepping and about a second, and so did every point with the taps
at ground. One run took 97 s. The bench now sweeps a single node through every level of every
control word, rising for one word and falling for the next, from 0.05 V to 1.95 V, so that each
point starts from the last one. A run takes 9 s and gives the same output to 1 uV. The lowest
tap pair that the span uses starts at 98 mV, so the grid covers it.

1.25 Model runs of the array
----------------------------

The array bench's deck started each of its 256 operating points with gmin stepping (1.4) and took
27 s of a 50 s model run, so 100 samples at three corners would have taken four hours of CPU, and
its 90 runs in CI took more than an hour of CPU. The deck now steps through every segment and ISB
code in one DC sweep, with the switch controls as functions of the sweep point, so that each point
starts from the last one. A run takes 9 s. It reads the same figures as before at tt and the same
gap and drift at slow and fast over 10 samples each, and met no singular matrix in them. The model
reads its taps from the same deck.

1.26 Noise of the whole macro
-----------------------------

The .noise run of the macro cannot use KLU, and without it the extracted array's operating point
alone took 24 s. Inside the model bench it would have run with every sample, so it was moved to a
bench of its own at the three corners. Its device shares carry repeated names (the PSP devices'
flicker sources) and the bias block holds two rppd resistors as well, so the string's thermal
noise is read from the array's units by name. The first noise deck ran an AC analysis, the
spectrum and a second .noise for the device shares, and each repeated the operating point with
gmin stepping. At slow it passed the bench's 10 minutes. The deck now runs one .noise that keeps
every device's share at every point and takes the response from VREF as the output noise over
the input-referred noise. It takes 3.5 minutes at slow.

1.27 Decoder flow
-----------------

The stock flow exits with success even when the detailed router leaves violations (14 in a run
capped at one router pass), and a clean route leaves an empty report. The flow bench therefore
counts the route's report itself and requires the router log's last count to agree with it.
OpenROAD's ``sta::max_fanout_violation_count`` crashed at both corners, so fanout is checked with
``report_check_types -max_fanout -violators``, which must print nothing.

1.28 Decoder bench
------------------

Icarus 13 rejects array parameters, so the burst of codes that the decoder bench loads on
consecutive edges is held in a function. In RTL simulation ``else if (load)`` reads an unknown
LOAD as false, so an unknown LOAD never spoils the code register there. Gates could behave
otherwise, so the reset test releases reset with LOAD low and proves nothing about an unknown
LOAD at gate level.

1.29 Input edges coupled through the pairs' bodies
--------------------------------------------------

The folding cascode starvation of 1.22 came from the pairs' bodies, which sat on their own
sources. In weak inversion most of a pair device's gate capacitance is to its body, so a 1.8 V
input edge lifted the pair sources by 220 mV, and the xf devices passed that charge into the
mirror-side folding node xm, which rose from 0.22 V to 0.91 V and cut xkl off for 130 ns at tt.
The sinks could only take out their spare 0.95 uA. With the bodies of all 32 pair devices on
AVDD the sources rise by 40 mV, and a 0.15 pF MIM capacitor from xm to AVSS takes the charge that
the gate-to-source overlap still couples. Neither cascode now carries under 0.1 uA at any time of
the amplifier step (least 0.28 uA at slow), and the kick against the falling whole-circuit step
drops from about 17 mV to 4.6 mV. At slow the bodies on AVDD cost 1.4 dB of gain margin and the
capacitor, which lowers xm's pole, 1.1 dB more (1.8 dB for 0.29 pF), so the smaller one is used. The bodies on AVDD
give the pairs body effect. Their sources sit at 1.41 V with VOUT at 0.1 V and at 2.74 V with
VOUT at 1.9 V at tt (0.70 V and 2.50 V before), and every tail keeps its margin. Both devices of a
unit share source and body, so the weights do not change.

1.30 AVDD current over the aim
------------------------------

The AVDD current read 25.3 uA at tt against the project's aim of 25 uA, and the output stage's
idle current of 10.7 uA was its largest branch. The output devices are now 30 fingers of the
replica width instead of 32, so each finger still copies its replica, and the macro draws
24.65 uA at tt. Every whole-circuit operating point converged at the three corners with this
stage, so the fragility of 1.21 did not come back.

1.31 Level shifters without DVDD
--------------------------------

With DVDD absent the shifter's input inverter is dead, both pull-downs are off and the latch keeps
whatever the operating point or the power-up gives it. At tt every PMOS switch closed, VREF drew
51.8 uA and VOUT sat at 1.07 V. Each shifter now has a hold NMOS that pulls its latch to the open
state, driven by the off state of pelta_power. With DVDD up and PD high the pull-down on the other
side could fight the hold, so an NMOS pass device driven by the on signal takes IN to that
pull-down's gate, and an NMOS driven by off holds the gate low. The first version put an enable
NMOS in series with the pull-down instead. Its supply cases stalled the solver where a latch
released with DVDD still low regenerated (1.33), and they run at every corner with the pass
device. The crossing of AVDD 3.6 V with DVDD 1.08 V at slow (row shifter_crossing) reads about
5.1 ns, against 4.7 ns before the off state.

1.32 VREF switch and the model's agreement
------------------------------------------

The VREF switch of the off state sits between the pin and RT and adds 107 Ohm to 128 Ohm
(fast to slow, schematic) to the 122.6 kOhm string. That scales every level by about 0.1 %,
1 LSB at 1.9 V, which the model would not see if its taps came from the array alone, and the
agreement row (0.25 LSB) would fail. The
array bench therefore feeds the array through pelta_power, as the macro does, so the model's taps
and the trim drift include the switch. Its drift is a gain change, which the trim's end points
take out.

1.33 Convergence of the top level
---------------------------------

The first runs of the top level stopped with "timestep too small" at clock edges inside the
decoder's flip-flops, and where a level shifter released by the off state with DVDD still low
regenerated (node tap0, the shifter's input). Tighter steps, a lower integration order, the
trapezoidal method and a free-running clock did not help. Three changes did. The decoder outputs
carry an estimated wire load of 20 fF each, as the run to the shifter row would. The shifter's
latch nodes, its pull-down's gate and its input complement carry estimated wire loads of 1 fF to
2 fF, without which they held device charge alone. The decks of the top level use a node tolerance of 10 uV, a current
tolerance of 100 pA and a charge tolerance of 1e-16 C, far below the millivolts and nanoamperes
that the benches resolve. With them every case runs at the three corners.

1.34 Simulation time of the top level
-------------------------------------

The gate decoder more than doubles the transistor count of the macro. With a free-running 1 MHz
clock a 3 us transient took 90 s at tt after an operating point of 45 s, so the first modes bench
(a 46 us power-down case) ran past 10 minutes, and a glitch bench of every step kind in one
transient passed its 20 minutes. The benches of the top level now clock only the edges that take
and decode each code, the glitch bench steps one code every 1 us, runs every kind of boundary step
at tt alone, in two transients at once, and at slow and fast only the steps that rows judge, and
every supply-state case starts from supply ramps, since an operating point with a supply absent
failed at -40 C and fell back to a transient one. In the last clean-clone run of ``.ci/run`` the
glitch bench still passed its 20-minute limit at every corner, with the machine's eight cores
shared by every bench, and the whole-macro transfer at tt and fast and the step bench at tt
passed theirs (1.38). The limits are now 40, 90 and 45 minutes, and the transfer runs as four
sweeps at once. The run takes well over the
25 minutes aimed at, and the open cause of 1.38 is what to remove first.

1.35 IBIAS sink with AVDD absent
--------------------------------

The operating point with AVDD at 0 V failed at slow because the bench's ideal 2 uA sink pulled the
IBIAS pin far below AVSS with nothing left to feed it. The chip's sink runs from its own AVDD, so
the benches now ramp the sink with AVDD and leave it off while AVDD is absent.

1.36 Idle current window
------------------------

The first idle current of the power-down case read 55 nA at tt, because the window ended at the
middle of PD's falling edge and took in the start of the wake-up. The window now ends 100 ns
before the edge and reads the idle current alone.

1.37 First code lost in reset
-----------------------------

The first glitch bench loaded its first code at a clock edge 0.2 us before RST_N was released, so
the decoder never took it and the first step started from code 0. The first load now comes at
the first edge after the release, and each measured step is checked to move about one LSB in its
own direction.

1.38 Operating points of the whole macro
----------------------------------------

After the off state was added, the first operating point of the whole macro failed its gmin and
source stepping in three benches and fell back to a transient one: the step bench at slow, the
noise bench at tt (which then passed its 20 minutes) and the power bench. With the decoder's
outputs active high, a co-simulated decoder starts with every output low, so every switch is
open and the strings float. The benches that start that way (step and power) now take a 1 TOhm
shunt from every node to ground, and every whole-macro deck that starts from an operating point
with its supplies up gives starting guesses for the off detector and the VREF switch. Each of
these operating points then converges by dynamic gmin stepping in about 10 s at slow.

The transfer sweep at slow and the step bench's sweep of operating points passed their time
limits as well, because many points of the sweep needed gmin stepping. On the first 64 codes at
slow, kit buffers between the replayed decoder outputs and the macro's inputs needed it at 7
points against 2 with kit inverters, and the shifter's pass device of 1.31 doubled the count
again against the shifter without an off state. The bench drivers are kit inverters again, fed
with the complement of the decoder's outputs, as the decoder's own last stage is an inverter. In
the clean-clone run that followed, the transfer at slow took 7 minutes, but at tt and fast the
inverters needed gmin stepping at about 150 points in 40 minutes, where buffers with the earlier
shifter had needed it at 13 in the whole sweep; removing the shifter's pass device did not change
the count at tt. The cause is not found. The transfer bench now sweeps its codes as four ranges
at once, and the step and agreement benches theirs as two, one thread each, through one shared
operating-point sweep. They give the same figures as the single sweeps (transfer gap 0.7052 LSB
at slow, agreement 0.00311 LSB at fast).

1.39 Kit-cell drivers in the DC sweeps
--------------------------------------

The cause left open in 1.38 is found. Runs of 16 codes of the schematic macro (codes 600 to 615,
where the output is in its range, and codes 40 to 55) compared bench drivers and shifter forms:

- kit inverters fed with the complement, and the shifter with the pass device: gmin stepping at
  12 of 16 points at tt; kit buffers fed with the true levels: none at tt and fast, every point at
  slow;
- kit inverters with the shifter of the enable in series (before 1.31): none at tt;
- the decoder's levels held on the macro inputs by ideal sources: none at tt, slow or fast, at
  either range, besides the first operating point of each sweep.

So neither the off state nor pelta_power slows the sweeps; the kit cells between the replayed
word and the shifter inputs do, in a way that depends on the corner and on the shifter's input
devices. A decoder output at rest sits at a rail, so an ideal source is its DC model. The DC
sweeps of the transfer, step and agreement benches now hold the macro inputs at the decoder's
levels; the transients of the step bench keep the kit inverters of benches/drivers.inc, and the
glitch, modes and supplies benches the decoder itself as kit gates.

In the transfer bench at tt (signoff sim, four ranges of 512 codes at once), the three upper
ranges needed gmin stepping only for their first operating point and took 5.5 to 6 minutes each.
The range from code 0 needed it at 15 points, and at one point dynamic gmin stepping, true gmin
stepping and source stepping all failed and ngspice fell back to a transient operating point,
which the bench refuses, so the row was not measured in that run. The same range swept from
code 511 down to code 0 needed gmin stepping at 10 points and no fallback, in 6.6 minutes, and
its levels agree with the upward sweep's to 3.3 uV (both runs schematic blocks with the extracted
array, as signoff builds them). The levels of that signoff sim run equal those of the run with
kit buffers of 1.38 to 0.2 nV. Each sweep of operating points now runs from its last code to its
first. In a clean-clone run of that state, stopped before its end, the transfer met its row at tt
(gap 0.7027 LSB), but at fast the range from code 0 reached a point near the floor where gmin stepping, source stepping and the transient
operating point all failed. A range whose downward sweep fails is now swept upward as well, and
only both failing fails the bench. The sweep sources reach the macro inputs through 2 kOhm, the
output impedance of a kit gate, as the specification asks of every bench's sources; in sweeps at
fast from code 24 down to 0 (gmin stepping at 7 points either way) and from 615 down to 600 (none
besides the first point) the resistors changed nothing.

The clean-clone run of that state (``.ci/run``, whole, empty HOME) is still not green. The transfer
met its row at slow (gap 0.7048 LSB, schematic blocks with the extracted array) and its three
upper ranges converged at every corner with gmin stepping at one or two points each, but the range from code 0 failed both ways at tt and at fast: each sweep
reached a point near the floor where ngspice fell back to a transient operating point, which
failed or which the bench refuses. Which point it is depends on the path (at tt the same range
had passed downward without the resistors), so the floor itself, where the output stage leaves
regulation, is what is open: its operating points, not the bench's drivers. The step and
agreement benches, whose sweeps hold 65 to 68 codes, finished at every corner.

Runs with 8 codes from code 0 misled this search at first: there the floor alone makes most
points need gmin stepping, whatever the drivers, and decks whose .nodeset named a node that a
substitute block had turned into a source ended in a syntax error that a quick count of gmin
notes read as a fast run. Each comparison above was checked for its output file.

1.40 Newton iterations of the DC sweeps
---------------------------------------

The floor left open in 1.39, and the time the sweeps take, come from two things: the shifters'
latches and nodes that hold only by junction leakage. ngspice's own counts (``rusage``) on decks
of the schematic blocks with the extracted array:

- At tt, a sweep that alternates codes 600 and 601, whose words differ in one shifter input,
  took 47 Newton iterations a point, against 2 a point when the code stays. A single
  pelta_levelshift in a deck of its own took 45 a flip, and one HV inverter 9.5: the latch's flip
  is what Newton pays for, about 7 ms an iteration, four fifths of it in loading the PSP devices.
- Nodes behind open switches (the unselected taps and segments, the interpolator's idle inputs)
  hold only by leakage. With 1 TOhm from every node to AVSS (``.option rshunt=1e12``, as the step
  and power transients have), the same flip took 18 iterations at tt. At slow, though, that
  shunt drew 1.5 nA from the n-well node vw, on which every well and PSP bulk node of the switches
  hangs, and lowered it by 147 uV through its 100 kOhm; VOUT at code 1905 fell by 16 uV (0.009
  LSB), and alternating codes 1905 and 1906 needed gmin stepping at 8 of 16 points. The sweeps
  now take 100 TOhm (``rshunt=1e14``): vw moves by 1.5 uV, levels by at most 0.0001 LSB against
  no shunt (codes 1792 to 1919, slow), and the iterations are those without a shunt (7994
  against 7768 on those codes at slow).
- The order: the decoder's words change 1.8 bits a step in code order. Each sweep now takes next
  the code whose word differs least, with a changed MSB bit counted twice (a segment change moves
  the whole ISB string; in a first order that hopped between segments 2 and 3, such points needed
  gmin stepping at fast). That is 1.1 bits a step and one segment change in 512 codes; without
  the shunt and the MSB weight, the order alone took 16% fewer iterations on codes 512 to 767 at
  tt.
- A larger DC iteration limit (``itl2`` 200 or 500) did not help: the points that need gmin
  stepping do not converge by plain Newton within 500 iterations.

The floor converges with either shunt. Codes 0 to 127 in the new order, without a shunt, fell
back to a transient operating point at 6 points at tt; with 100 TOhm they needed dynamic gmin
stepping at 12 (tt), 9 (slow) and 8 (fast) points besides the first and fell back at none. At code 0 the levels
are 0.11 mV (tt), 0.07 mV (slow) and 0.19 mV (fast), as design review R5 expects; 10 TOhm gives
the same to 0.0001 LSB. A transient that holds codes 31 down to 0 for 3 us each gives the same
levels to 1 uV from code 3 up; below, the output approaches the floor slowly and still moves 0.016
LSB in the last 0.3 us of the 3 us.

With 1 TOhm and the new order, the transfer bench (``signoff sim``, schematic blocks with the
extracted array) gave gap 0.7027 LSB at tt and 0.7016 LSB at fast, the figures of the earlier
runs, in 4.2 and 3.7 minutes. With 100 TOhm it gave 0.7027 LSB at tt in 4.4 minutes and 0.7048
LSB at slow in 10.8 minutes; at slow the range of codes 1536 to 2047 needed gmin stepping at 26
points besides the first and took 10.7 minutes, the other ranges 4 to 6.

The noise bench drove the macro inputs through the kit inverters of benches/drivers.inc, and its
operating point at tt fell back to a transient one, which signoff noted and the datasheet carried
as a caveat. It now holds the inputs at the decoder's levels through 2 kOhm, with the 100 TOhm
shunt; at tt the operating point converges by gmin stepping and the run takes 43 s instead of
about 9 minutes, with the same figures (98.3 uV rms, 68.8 nV/rtHz at 10 kHz).

The benches of the top level (glitch, modes and supplies) spend most of their time at the
decoder's clock edges. Their charge tolerance was a hundredth of ngspice's default; a tenth of it
took 4219 time points against 6570 (and 1500 rejected against 2431) in the first glitch range at
tt, 599 s against 873 s, with the same figures to 0.005 mV and 0.0001 nV s on the ISB steps and
0.04 mV on the boundary steps. The default itself stopped with "timestep too small" in a
flip-flop at the first load.

The step bench's two transients (the full-scale step and the supply ramp) and the supplies bench's
two cases now run at once, one thread each, as the sweeps already did.

The clean-clone run of this state (``.ci/run``, whole, empty HOME) is green: SIGNOFF PASS on both
configurations, 37 of 37 rows and the 4 planted faults of the macro, 500 tests. Transfer gap
0.7027 LSB (tt), 0.7048 LSB (slow) and 0.7016 LSB (fast); the other figures of the datasheet
equal that run's. The step bench's level check (row step_levels) now reads 0.0062 to 0.0075 LSB
where it read 0: its transients keep the 1 TOhm shunt, which lowers vw, and its sweep the 100
TOhm one, so the two differ by the n-well effect above.

The run took 34 minutes (2040 s), over the 25 minutes the plan gives CI on 8 cores. The macro's
sign-off spent 27 minutes in its benches and 4.4 in the planted faults. signoff starts its runs
in the order of the rows, the specification's first, so the glitch, modes and supplies benches
started only after 14.6 to 18.6 minutes, and the glitch bench, the longest, ran until 27.5
minutes. By the time the runs' logs span, the transfer took 5700 s of the 18700 s that all runs
spent (with more runs than cores at once), the glitch 3800, the step 2200, the model 1500 and
modes and supplies 2300 together. What is left to try: the macro-in-use rows first among the
project's rows, so that their runs start as soon as the specification's have; the points at the
floor (tt, fast) and at the top of the range (slow, codes above 1975, where an LSB change needed
gmin stepping at 18 of the 68 points after the first) that still take gmin stepping; and fewer
clock edges in the glitch bench, whose time goes to the decoder's edges (about a thousand time
points for each code loaded).

1.41 Glitch bench on every kind of step
---------------------------------------

The glitch rows judged only the steps that change the ISB code, 91 of the quiet map's 1023, and
the bench ran one of them at slow and fast. The steps that change the LSB code alone (925) were
judged by no row, the major carry (LSB code 7 to 8, where all four binary groups switch at once)
among them. The bench now runs at every corner the quiet map's first ISB step of each parity,
its ISB step from LSB code 15 to 0, where the fixed unit alone changes conductor, its change of
segment at the middle boundary, its major carry with the ISB code even and odd, a step of one
binary group, and the nearest-level map's boundary steps of the other kinds, each up and back.
Rows glitch_lsb_excursion and glitch_lsb_area hold the LSB-only steps to the limits of the ISB
rows.

With the top level's gate decoder a pair of steps took about 200 s of CPU at slow (411 s for two
pairs, ``signoff sim signoff/pelta.toml glitch --corner slow``), most of it at the flip-flops'
own edges, so the ten pairs would have taken about 2000 s a corner. The same two pairs through
the decoder's RTL in Icarus, behind the kit inverters of the core-level benches, took 66 s, and
read 0.699 mV against 0.721 mV on the ISB step, 55.9 mV against 55.4 mV on the boundary step and
0.529 mV against 0.541 mV at the VREF pin. The typical corner keeps the gate decoder for the
first four pairs (the ISB step, the fixed-unit step, the quiet boundary step and the even carry),
two a transient; every other pair, and every pair at slow and fast, runs through the RTL in two
transients. On the amplifier before 1.42 the bench took 1062 s of CPU at tt (450 s wall) and
388 s at slow (121 s wall), against about 1800 s and 1000 s before, with the RTL pairs three a
transient. In the clean-clone run of 1.47 the largest LSB-only glitch is the carry falling (LSB
code 8 to 7): 0.677 mV and 0.089 nV s at tt through the gate decoder, 0.667 mV and 0.085 nV s at
slow and 0.792 mV and 0.105 nV s at fast.

The first run of the new plan stopped with "the stretch 6.2e-06 s to 6.5e-06 s lies outside the
waveform": a transient of one pair ended at the stop time as the deck printed it, which lay a
rounding step below the one computed. The stop time is now taken as printed.

1.42 Amplifier at 20 uA
-----------------------

AVDD drew 25.1 uA at tt, over the 20 uA the amplifier is now budgeted. Three cuts bring it to
19.26 uA (power bench at code 1024, ``signoff sim signoff/pelta.toml power --corner tt
--samples 0``, schematic blocks with the extracted array): the tails to five sixths of a pin
unit (W 20 um, L 8 um), the folding sinks to 16.5 pin units a side (33 fingers), and the output
pair to 18 fingers, which idles at 6.09 uA. The class-AB control pair drops to 5 fingers and the
top mirror sources to W 16 um, near their densities at the lower branch current. Each folding
sink carries the whole tail current and 0.75 uA more at tt, 0.68 uA at slow and 0.82 uA at fast,
so a full slew leaves the cascode on.

The split at tt is given below, from the margins bench at VOUT 1.0 V for the branches and the
power bench for the total.

.. list-table::
   :header-rows: 1

   * - Branch
     - Before (uA)
     - Budget (uA)
     - Now (uA)
   * - IBIAS pin reference
     - 2.26
     - 2.3
     - 2.26
   * - Tails, 16 units
     - 4.53
     - 3.85
     - 3.77
   * - Folding branches from the top mirror
     - 6.43
     - 5.05
     - 5.28
   * - Output stage idle
     - 10.05
     - 6.3
     - 6.09
   * - Monticelli and bias legs
     - 1.42
     - 1.4
     - 1.42
   * - Off detector and the rest of the macro
     - 0.45
     - 0.6
     - 0.43
   * - AVDD
     - 25.14
     - 19.5
     - 19.26

The compensation was derived again. The unity-gain frequency is the pairs' transconductance
over the cascode capacitor xccn and the slew the whole tail over the same capacitor, so the
full-scale settling scales as xccn over the tail current. With the smaller tail, settling at slow
rises from 2.39 us to about 2.8 us, the most that the 3 us budget allows, so xccn stays at
3.2 pF. The output pole (output transconductance over 10 pF) falls with the idle current. A sweep
of ten variants at the worst crossing (ss_bcs: ss, -40 C, 3.0 V, best-case passives) showed that
a larger xccn buys phase margin but almost no gain margin, and that a larger Miller capacitor
xcm from VOUT to the output PMOS gate buys gain margin at the cost of phase margin and settling.
xcm of 1.3 pF (against 1.2 pF) keeps the slow settling under 2.9 us with the most gain margin at
that crossing: 10.75 dB and 64.9 deg there (loop bench, schematic). One more output finger
would buy both margins for about 0.35 uA and was left out to keep room under 20 uA for the
release sensing of 1.43.

Three slips were met on the way. With 32 sink fingers each sink carried only 0.54 uA above the
tail at slow, because the sink copies its diode at a drain near 0.2 V, which shortens the copy
cold and slow (1.91 against a nominal 2); 33 fingers give 0.68 uA. The tails were first cut by
length (L 9.4 um), which adds 18 % of gate area on vbp that the IBIAS sink must pull down at
every wake-up; the width was cut instead, for about 10 % more current mismatch per unit. At ss,
85 C, 3.0 V the best-case passives read 11.88 dB and 69.2 deg against 12.45 dB and 73.0 deg with
worst-case ones, so that crossing (ss_hot_low) is planned with best-case passives.

1.43 Off state through the supply ramps
---------------------------------------

The off detector's sense node rose through its weak pull-up alone (about 0.5 uA), so with DVDD
absent the macro was on for about 0.7 us of a 1 us AVDD ramp: VOUT followed AVDD to 1.1 V to
1.65 V, AVDD drew over 200 uA and VREF twice its working current, while the supply rows read a
window after the ramp. A 0.15 pF MIM capacitor (xchold) from the sense node to AVDD now carries
it up with AVDD at any ramp rate, and the pull-up holds it afterwards. The supplies bench reads
its rows from the first ramp on, and the release bench reads the on line through a 1 us AVDD
ramp with DVDD absent (row powerup_off_held): 32 mV at tt, 36 mV at slow and 27 mV at fast,
against 2.08 V, 1.96 V and 2.19 V with the capacitor left out (``signoff sim
signoff/pelta.toml release --corner C --samples 0``, schematic).

Below about 1.2 V of AVDD the buffer's own pull-up of its output PMOS gate (1 um) cannot follow
a 1 us ramp, and that PMOS lifted VOUT to 53.6 mV at tt with DVDD absent. A clamp NMOS of 20 um
(ten times the buffer's own pull-down) from VOUT to AVSS in pelta_power is on until the output
is released.

1.44 Output held until the macro can work
-----------------------------------------

With every supply ramped in 1 us and code 0 held in reset, VOUT rose to 2.14 V to 2.79 V for
about 4 us, because the buffer shared the off state with the bias and ran as soon as DVDD was
up, while the 2 uA IBIAS sink was still pulling about 10 pF of tail and reference gates down from
AVDD. A slow DVDD ramp released the off state at 0.67 V (slow) and 0.43 V (fast), below the 0.80 V
and 0.57 V at which a shifter can be written, so every switch stayed open for over 120 us of a
1 ms ramp and VOUT returned to the last tap. The buffer now takes hold and release from
pelta_power, while the bias and the shifters keep on and off. Hold stays high, with the output
pair off and VOUT clamped, until on is high, the tail lines vbp and vbpc and the cascode line
vbnc are in range, and a replica level shifter has flipped. Each line is judged by a copy of
three tail units against a 50 nA reference (a PMOS of W 0.3 um and L 600 um with its gate on
AVSS), so a line counts once its copy carries about a tenth of its working current. The replica
is a pelta_levelshift with half the pull-down width (parameter wdown), input on DVDD, held by off
as the others. In the release bench (AVDD first, DVDD over 1 ms) it flips 70.0 mV (tt), 69.2 mV
(slow) and 63.8 mV (fast) above the DVDD at which a shifter is written (row release_replica at
slow and fast), and 53.2 mV to 85.7 mV over 10 mismatch samples at slow in a run before the
ramp sensor below. The sensing draws 0.155 uA at tt.

Six slips were met on the way:

- With the bias running under hold, the class-AB lines reached their levels and the class-AB
  pair joined the held output gates, overpowering the buffer's 1 um hold devices: both output
  devices conducted into the clamp, 1.9 mA at slow, and the run stalled. vabn and vabp are held
  at their off levels until release, so they are not among the sensed lines.
- The first references (L 1000 um) drew their channel charge partly from the sense node as
  AVDD ramped, which went to -0.76 V and then crossed mid-rail at 30 nA; the inverter after it
  drew crowbar current, and the pd case read 64 uA with PD high (row pd_current, 100 nA). The
  references are L 600 um, the sense nodes are held in the off state, and the first inverter
  after each is a long one (W 0.3 um, L 4 um).
- A reference of ten PMOS of L 60 um in series stopped every run of the release bench with
  "Timestep too small"; one device of L 600 um does not. The cause is not known.
- A MIM capacitor from the clamp's gate to AVDD held VOUT to 21.3 mV at tt, but the gate then had
  no DC path, and the first operating point at slow, with every supply at 0 V, failed and fell
  back to a transient one. It was left out.
- At fast both references are dead through a 1 us ramp, their channel charge pulls nref to
  -0.40 V and the cascode sense node to -0.61 V, and the tail sense node charges from its copies,
  whose gates lag AVDD. Both lines read in range, the output was released from 1.00 us to
  1.65 us and VOUT reached 178 mV with code 0 held. A ramp sensor (a 1 pF MIM capacitor from AVDD
  into 1.5 MOhm of rhigh) now holds both sense nodes on their out-of-range side while AVDD rises
  faster than about 1 V/us, so the lines are judged from that side once the references work.
  It draws no idle current and does not move at PD exit. VOUT at fast then reaches 25.7 mV, the
  rise of 1.45, and the release comes 3.98 us after the ramp.
- At PD entry the clamp pulled VOUT down within 10 ns while the output PMOS was still on, and AVDD
  drew about 0.8 mA for 4 ns (tt). The clamp's gate now follows a copy of release that falls in
  about 80 ns, once the buffer's own pull-down has brought VOUT to about 13 mV. A peak of 4.1 mA
  (tt), 3.3 mA (slow) and 5.0 mA (fast) lasting about 1 ns remains at the instant the off line
  crosses mid-rail, before VOUT moves. It comes from the switching of the on and off lines and
  what they drive, and was not traced to a device.

The release waits for the tail and cascode lines, and the class-AB lines come up after it, so
the wake-up from PD rose from 6.2 us to 8.2 us at tt and from 7.2 us to 9.1 us at slow, against
the 10 us of row wake_up.

1.45 Open: VOUT below every threshold
-------------------------------------

From the first millivolts of AVDD, VOUT rises by about 3.4 % of AVDD (2.9 mV at AVDD 84 mV, tt)
before any device can conduct: the output follows AVDD through the buffer's and the
interpolator's capacitance to AVDD against the 10 pF load. It reaches 30.7 mV (tt), 34.1 mV
(slow) and 25.7 mV (fast) with every supply ramped in 1 us and code 0 held, and 25.0 mV at tt in
the 10 us ramp, so it does not depend on the ramp rate. Row powerup_code0 (5 mV) is therefore not
met. Three attempts were recorded at tt with DVDD absent: no clamp, 53.6 mV; a clamp whose gate a
MIM capacitor carries up with AVDD, 21.3 mV, whose first operating point failed at slow; the
clamp on the complement of release, 30.9 mV. No enhancement device conducts below its threshold,
and a resistor to AVSS small enough to hold 10 pF through a 1 us ramp would load the output in
use, so the row stands in the pending list with these figures. Row powerup_above holds the same
power-up to 5 mV above the held code's level once a code is loaded, and row supplies_vout holds
VOUT with DVDD absent to 50 mV.

1.46 Trim tolerances of span and overlap
----------------------------------------

The trim's structure check held every segment's span and every overlap to 4.92 mV (a quarter of
an ISB step) from the median of the other segments', so a whole segment read 4 mV (2.3 LSB) off,
as a tester range change between segments gives, was accepted: segment 4 of the good case 1 read
4 mV low moves its two overlaps by 4.32 mV and 4.09 mV. The tolerance assumed 0.1 mV rms of
mismatch per span. The model bench's trim-condition transfers (model, extracted array) give
0.315 mV rms for a span and 0.213 mV rms for an overlap over 50 transfers, the worst 1.14 mV and
0.63 mV. Samples 1 to 10 draw the same mismatch at tt, slow and fast (span 327.9, 327.9 and
328.2 uV rms), so 20 further parts were drawn at tt with ``--seed 1`` and ``--seed 2``. Each
tolerance is now six times its spread, rounded up to 0.32 mV and 0.22 mV, and 60 uV for the
tester's noise (the two levels of a difference carry up to 30 uV each after averaging): 1.98 mV
for a span and 1.38 mV for an overlap. With 13 such checks on a part, six sigma keeps the chance
of refusing a good part under 1 in 10^7 if the spread is normal. A whole segment read 1.65 mV
(0.94 LSB) or more off is refused on every one of the 30 independent parts at tt, and all 122
transfers of the runs pass. The runs were ``signoff sim signoff/pelta.toml model --corner C
--samples 10 -j 1`` at tt, slow and fast and at tt with the two seeds, summarised by
``tools/trim_spread.py``. The far-level (2 LSB) and fall (60 uV) checks stay as they were: the
model reaches 0.023 LSB on the far check, but the synthetic good cases, built with interpolator
bows of up to 0.3 LSB, reach 0.091 LSB.

A model run at slow stopped in every sample with a NameError, because pelta/trim.py, which the
installed project imports from the work tree, was being edited while it ran. The run was
repeated.

1.47 Simulation time of CI
--------------------------

The clean-clone run of ``.ci/run`` before this work took 33.3 minutes on 8 cores and 237
CPU-minutes, against the 28 minutes that CI is given, and the LSB-only glitch steps, the power-up
cases and the release bench were still to be added. The savings were made first:

- The glitch bench runs its steps at slow and fast, and all but four at tt, through the decoder's
  RTL in Icarus (1.41): about 400 s of CPU a corner where two steps took about 1000 s.
- The planted fault msb_switch_tap_size fails row inl_hot_low, one corner of the model, in place
  of row inl at three (10 model runs in place of 30).
- The two faults of the off state fail row powerup_off_held of the release bench, a deck of the
  power block that runs in seconds, in place of the whole-macro supplies bench (the fault phase
  took 131 s against 322 s).
- The step bench sweeps 33 codes around each end of the span in place of 65. Near both ends many
  operating points need gmin stepping: at slow the 64 codes above 1.9 V took 235 s against 32 s
  for 64 codes at mid-scale, 19 of them with gmin stepping at about 11 s each. Sweeping them
  upwards, a larger gmin, fewer gmin steps or a 1 TOhm shunt did not reduce that count; an
  alternating pair of codes 2040 and 2041 needs gmin stepping at 8 of 15 points where 1040 and
  1041 need none.
- The noise row and the macro-in-use rows come first among the project's rows, so that their
  long runs start as soon as the specification's have, and the case with AVDD absent runs as a
  bench of its own (avddoff) beside the supplies bench.

The last clean-clone run (``time bash .ci/run`` with HOME unset, on the state of this section)
took 26 minutes 19 s and 191 CPU-minutes (190.0 user, 1.3 system). The macro's sign-off spent
1424 s in its rows and 131 s in its planted faults, and the drawn array's configuration ran beside
it. Both verdicts, the 598 unit tests and every figure of the datasheet are those of this run.
A second clean-clone run, after the pending list and the documents had changed and the power-up
figures had taken their waveform window from the glitch measurement, gave the same verdicts and
tests in 27 minutes 12 s and 198 CPU-minutes, so the run leaves under a minute of the 28.

The table gives each bench's CPU time per corner in that run and its budget. signoff runs up to 8
runs at once and several benches run two to four ngspice threads, so the run's threads
outnumbered the cores. Each figure is therefore the span of the bench's run (of each sweep and
transient where it runs several at once) from its first to its last file, scaled by 0.63, the
ratio of the run's CPU time to the sum of all spans. The budget is that figure with 12 % of room,
and the budgets add up to 13200 s, within the 13440 s of 8 cores for 28 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a corner
     - tt (s)
     - slow (s)
     - fast (s)
     - Budget, tt / slow / fast (s)
   * - transfer
     - 1, four sweeps
     - 1067
     - 1610
     - 594
     - 1200 / 1810 / 670
   * - glitch
     - 1, four transients at tt, two else
     - 1081
     - 402
     - 367
     - 1220 / 450 / 420
   * - step
     - 1, two sweeps and two transients
     - 366
     - 501
     - 315
     - 420 / 570 / 360
   * - model
     - 10 (20 at fast)
     - 309
     - 345
     - 281
     - 350 / 390 / 320
   * - modes
     - 1
     - 307
     - 307
     - 261
     - 350 / 350 / 300
   * - array
     - 30
     - 188
     - 376
     - 178
     - 220 / 430 / 200
   * - agree
     - 1, two sweeps
     - 203
     - 274
     - 200
     - 230 / 310 / 230
   * - noise
     - 1
     - 24
     - 376
     - 36
     - 30 / 430 / 50
   * - array, drawn-array configuration
     - 10
     - 122
     - 192
     - 111
     - 140 / 220 / 130
   * - supplies
     - 1
     - 85
     - 93
     - 74
     - 100 / 110 / 90
   * - power
     - 1
     - 65
     - 68
     - 63
     - 80 / 80 / 80
   * - avddoff
     - 1
     - 58
     - 64
     - 58
     - 70 / 80 / 70
   * - flow
     - 1 in all
     - 97
     - 
     - 
     - 110 / - / -
   * - fault msb_switch_tap_size
     - its row again
     - 81 in all
     - 
     - 
     - 100 in all
   * - shifter
     - 10 at slow
     - 
     - 76
     - 
     - - / 90 / -
   * - ampstep
     - 1
     - 10
     - 11
     - 10
     - 20 / 20 / 20
   * - loop
     - 1
     - 7
     - 9
     - 4
     - 10 / 20 / 10
   * - release
     - 1
     - 4
     - 4
     - 3
     - 10 / 10 / 10
   * - fault power_no_dvdd_sense
     - its row again
     - 9 in all
     - 
     - 
     - 20 in all
   * - margins
     - 1
     - 3
     - 4
     - 3
     - 10 / 10 / 10
   * - fault power_no_sense_hold
     - its row again
     - 9 in all
     - 
     - 
     - 10 in all
   * - fault buffer_cc_small
     - its row again
     - 8 in all
     - 
     - 
     - 10 in all
   * - fault decoder_no_reversal
     - its row again
     - 1 in all
     - 
     - 
     - 10 in all
   * - logic
     - 1 in all
     - 1
     - 
     - 
     - 10 / - / -
   * - set-up, layout, decoder and unit tests
     -
     - 100 in all
     -
     -
     - 120 in all
   * - Total
     -
     - 11475 in all
     -
     -
     - 13200 in all

The longest single runs are the transfer at slow (its sweep of the top 512 codes, through the
gmin stepping above), the glitch bench at tt with the gate decoder, and the noise bench at slow,
whose operating point without KLU takes about six minutes there. The drawn blocks that follow
will add to the whole-macro runs, so their cost is to be measured against this table before they
land.

1.48 Operating points lost after the output release was added
-------------------------------------------------------------

The first clean-clone run with the output release failed two benches. The noise bench's operating
point at slow failed dynamic and true gmin stepping and source stepping, fell back to a transient
one and ran for over 19 minutes of CPU before the run was stopped. It now takes starting guesses
for the release lines as well as for the off detector (release and ready high, hold low), and
converges by dynamic gmin stepping in about four minutes. The array bench, which holds the power
block for the VREF switch and the well resistor, tied the release logic's inputs to their off
levels, so the inner nodes of its NAND stack lay between devices that were off, and mismatch
sample 5 at tt and sample 9 at tt with AVDD 3.6 V met a singular matrix there and lost their
operating points; the model bench, which runs the same deck, lost that sample too. The deck now holds the
power block released (bias-line inputs in range, replica flipped, clamp on AVSS), so no node of
its logic floats. A 100 TOhm shunt did not help there, since the singular node was a device's
internal one.


1.49 Substrate ties of the MSB NMOS
-----------------------------------

The MSB switches' NMOS are 20 um tall (2 fingers of 20 um), and with the switch row's substrate
strap only below them their upper 1.5 um lay up to 21.5 um from a tie, against the 20 um of the
kit's latch-up rule LU.b for every part of N+ active. The kit's KLayout deck passed them, since it
keeps a shape with any part within reach. A second substrate strap now runs the length of the row
between the NMOS and the n-wells (0.86 um above the NMOS active, 0.55 um below the wells), joined
to the lower strap in metal 1 at both ends of the row. ``make layout`` measures every part of N+
active against its nearest tie (tools/latchup.py): 11.18 um at most on the drawn array, where the
layout without the second strap reads 21.50 um at 16 places. DRC and LVS of the array pass with
it, and its extracted wiring capacitance stays 2.38 pF.

1.50 Decoder nodes through the DVDD ramp
----------------------------------------

The first clean-clone run with the second strap of 1.49 failed the supplies bench at slow: its
case with AVDD first stopped with "Timestep too small" at an inner node of the gate decoder (an
inverter after a code register) as DVDD came up through about 0.52 V, where the run had converged
before. The strap changes only the array's wiring capacitance, so the case had converged by a
narrow margin. The decoder's inner nets held device charge alone, as the shifter's nodes did in
1.33. The gate netlist now gives each of its 71 inner nets an estimated wire load of 2 fF
(pelta/gates.py with ``--wire-load``), near the routed decoder's nets: 1.7 fF at the median and
2.4 fF on average over its 174 nets in the SPEF of the flow bench of the run below. The ports keep
the loads of the top level.

The clean-clone run of ``.ci/run`` on the state of this section (HOME unset) took 16 minutes 29 s
and 115 CPU-minutes (115.0 user, 1.1 system). It ended SIGNOFF OPEN on the macro, with 49 of 50
rows met and only row powerup_code0 of the pending list open, and 5 of 5 planted faults caught;
SIGNOFF PASS on the drawn array; and 619 unit tests passed. Of the datasheet's figures, which
came from the run of 1.47, eight moved, each in its last digit shown: five of the glitch bench at
tt and fast, the VREF current ratio with DVDD absent at fast and the AVDD peak of the power-up at
slow and fast. The datasheet now gives this run's figures.


2. Recorded runs
================

These runs are kept outside CI. The figures below are from the schematic. Except where a section
says otherwise, they were made before the off state of 1.31 was added and have not been
repeated since. The off state adds devices that are off in normal operation, an enable NMOS in
series with one pull-down of each level shifter, and the VREF switch above RT, so the crossing
figures may differ from the current design's. The rows that CI runs at the three corners hold
the current design.

2.1 Pole and zero of the buffer loop
------------------------------------

``make pz`` runs the pz bench at tt. With the folded cascode of 1.18 and the pairs of 1.29 it
reads a folding-node conductance of 62.9 uS against 157.8 fF, which places the folding-node pole
at 63.4 MHz, and a cascode transconductance of 51.2 uS, which places the compensation zero at
2.54 MHz. The loop bench gives a unity-gain frequency of 1.93 MHz to 1.99 MHz at tt, so the pole
lies 32 times above it. Before 1.29 the pole read 68.8 MHz against 145.4 fF, and the first buffer
read a pole of 24.4 MHz and a zero of 3.96 MHz.

With the amplifier of 1.42 the pz bench (``signoff sim signoff/pelta.toml pz --corner C --samples
0``, schematic) places the compensation zero at 2.21 MHz (tt), 2.20 MHz (slow) and 2.26 MHz
(fast), against unity-gain frequencies of 1.61 MHz to 1.85 MHz. Its folding-node pole reads 95,
1950 and 38 MHz: the figure comes from the node's measured capacitance less the cascode capacitor,
a small difference of two large numbers, so it scatters widely, but it lies at least twenty times
above the unity-gain frequency at every corner.

2.2 Crossings of the ranges
---------------------------

``make crossing`` runs the block benches once at the crossings that the specification's ranges
allow, from tools/crossings.toml, one run at a time, and writes the table below into
build/crossing/table.rst. The crossings are slow (ss, AVDD 3.0 V, -40 C, worst-case passives),
fast and hot at low supply (ff_hot_low: ff, 3.0 V, 85 C, DVDD 1.08 V, best-case passives),
passives against transistors (ss_bcs: ss, 3.0 V, -40 C, best-case passives; ff_wcs: ff, 3.6 V,
85 C, worst-case passives) and the shifter at sf and fs (AVDD 3.6 V, DVDD 1.08 V, -40 C). Array
and shifter run nominal and with 10 mismatch samples, the others nominal. The array is simulated
from its schematic there; its extraction holds capacitance only, so its levels are the same.

The table gives each figure as the range over its runs (and over VOUT 0.1, 1.0 and 1.9 V for the
loop). Every run ended clean and met every row of the project. The table is from the design with
the changes of 1.29 and 1.30.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Limit
     - slow
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - sf
     - fs
     - slow, AVDD 3.6 V
   * - Largest gap in the sorted raw transfer, ideal interpolation
     - LSB
     - at most 0.85
     - 0.6984..0.7017
     - 0.6982..0.7016
     - 0.6983..0.7015
     - 0.6988..0.7019
     - 
     - 
     - 
   * - Segment overlap
     - mV
     - reported
     - 78.11..78.45
     - 78.04..78.39
     - 78.04..78.39
     - 78.13..78.53
     - 
     - 
     - 
   * - VREF current of the string
     - uA
     - reported
     - 18.79..18.83
     - 22.47..22.52
     - 22.9..22.95
     - 18.44..18.48
     - 
     - 
     - 
   * - Top tap A8 of the MSB string
     - V
     - reported
     - 1.966..1.968
     - 1.965..1.967
     - 1.965..1.967
     - 1.966..1.968
     - 
     - 
     - 
   * - Drop across the closed MSB switches
     - mV
     - reported
     - 0.1599..0.1634
     - 0.1616..0.164
     - 0.1949..0.1991
     - 0.09982..0.1014
     - 
     - 
     - 
   * - Leakage of an open MSB switch
     - nA
     - reported
     - 6.118e-06..6.217e-06
     - 0.3041..0.405
     - 6.118e-06..6.217e-06
     - 0.6364..0.6366
     - 
     - 
     - 
   * - Peak on-resistance of an MSB switch
     - Ohm
     - reported
     - 78.32..79.52
     - 64.2..65.91
     - 78.3..79.51
     - 48.29..49.49
     - 
     - 
     - 
   * - Largest raw level drift from the trim condition, gain and offset taken out
     - LSB
     - reported
     - 0.02141..0.02219
     - 0.03359..0.03437
     - 0.02612..0.02702
     - 0.0485..0.04891
     - 
     - 
     - 
   * - VREF current of the string at the trim condition
     - uA
     - reported
     - 18.62..18.66
     - 22.7..22.75
     - 22.7..22.75
     - 18.62..18.66
     - 
     - 
     - 
   * - Buffer open-loop DC gain
     - dB
     - at least 70
     - 109..126.2
     - 94.93..120.4
     - 109..126.2
     - 86.99..113.5
     - 
     - 
     - 
   * - Buffer phase margin in unity feedback into 10 pF
     - deg
     - at least 55
     - 75.77..77.2
     - 75.39..76.53
     - 71.76..73.78
     - 79.6..80.04
     - 
     - 
     - 
   * - Buffer gain margin in unity feedback into 10 pF
     - dB
     - at least 10
     - 12.81..14.37
     - 13.86..15.08
     - 12.09..13.7
     - 15.06..16.01
     - 
     - 
     - 
   * - Unity-gain frequency of the loop
     - MHz
     - reported
     - 2.099..2.191
     - 1.816..1.899
     - 2.57..2.693
     - 1.568..1.61
     - 
     - 
     - 
   * - Buffer step 0.1 V to 1.9 V, settled to 0.5 LSB
     - us
     - at most 5
     - 2.389
     - 2.027
     - 1.966
     - 2.406
     - 
     - 
     - 
   * - Buffer step 1.9 V to 0.1 V, settled to 0.5 LSB
     - us
     - at most 5
     - 2.045
     - 1.748
     - 1.654
     - 2.104
     - 
     - 
     - 
   * - AVDD current of the buffer and bias before the step
     - uA
     - reported
     - 21.82
     - 23.28
     - 21.82
     - 24.86
     - 
     - 
     - 
   * - Least saturation margin of the signal path
     - mV
     - reported
     - 84.05..84.26
     - 59.24..59.49
     - 84.05..84.26
     - 61.21..61.43
     - 
     - 
     - 
   * - Least saturation margin of the output pair
     - mV
     - reported
     - 9.169..997.4
     - -38.7..954.8
     - 9.169..997.4
     - -41..1553
     - 
     - 
     - 
   * - Least current of the class-AB devices
     - uA
     - reported
     - 0.9462..1.437
     - 1.235..1.579
     - 0.9462..1.437
     - 1.353..1.527
     - 
     - 
     - 
   * - Idle current of the output NMOS
     - uA
     - reported
     - 7.651..9.805
     - 8.643..10.3
     - 7.651..9.805
     - 9.773..11.59
     - 
     - 
     - 
   * - Level shifter delay, both edges
     - ns
     - at most 20
     - 5.108..5.162
     - 5.298..5.386
     - 4.814..4.864
     - 4.522..4.598
     - 4.115..4.17
     - 3.731..3.776
     - 
   * - Level shifter output distance from its rails
     - mV
     - at most 10
     - 7.693e-09..7.825e-09
     - 0.0001031..0.0001225
     - 7.691e-09..7.824e-09
     - 0.0001258..0.0001449
     - 1.009e-06..1.03e-06
     - 1.695e-08..1.732e-08
     - 
   * - Largest excursion past the final level after the output first reaches it, each direction
     - mV
     - at most 5
     - 
     - 
     - 
     - 
     - 
     - 
     - 0.0654..0.2478
   * - Settled levels of the step against the operating points of its codes
     - LSB
     - at most 0.5
     - 
     - 
     - 
     - 
     - 
     - 
     - 0
   * - Full-scale step 0.1 V to 1.9 V and back, settled to 0.5 LSB
     - us
     - at most 5
     - 
     - 
     - 
     - 
     - 
     - 
     - 1.985..2.328

The drift at ff_wcs, 0.049 LSB, lies 0.001 LSB inside the project's row. Worst-case resistors raise
the impedance of the string nodes, so the PMOS junction leakage of 1.13 moves the levels further
there. No locked corner pairs ff and 85 C with worst-case resistors, so this case is kept here and
must be read again after any change of the MSB switches.

The target also runs the whole-circuit step at the slow corner with AVDD 3.6 V (DVDD stays
1.08 V). The output settles in 2.33 us rising and 1.99 us falling, goes at most 0.25 mV past its
final level, and its settled levels match the operating points of its codes.

The table above predates the amplifier of 1.42. For that amplifier the loop, amplifier step and
margins benches were run again at the crossings (``python3 -m pelta.crossings run --bench loop
ampstep margins``, schematic), with a crossing added at ss, 85 C and AVDD 3.0 V (ss_hot_low,
best-case passives, which read 11.88 dB and 69.2 deg against 12.45 dB and 73.0 deg with
worst-case ones). The array and shifter benches and the step at slow with AVDD 3.6 V were not run
again. Each loop figure is the worst of VOUT 0.1, 1.0 and 1.9 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - ff_hot_low
     - ss_hot_low
     - ss_bcs
     - ff_wcs
   * - Phase margin (deg)
     - 69.3
     - 70.1
     - 68.6
     - 64.9
     - 75.1
   * - Gain margin (dB)
     - 11.3
     - 12.6
     - 12.3
     - 10.7
     - 13.7
   * - Open-loop gain (dB)
     - 109.9
     - 96.5
     - 98.2
     - 109.9
     - 86.8
   * - Amplifier step, rising, settled to 0.5 LSB (us)
     - 2.86
     - 2.42
     - 2.44
     - 2.36
     - 2.87

The worst crossing for both margins is ss_bcs, cold with best-case passives, whose smaller
compensation capacitors raise the unity-gain frequency; its gain margin lies 0.7 dB above the
10 dB of row loop_gain_margin.

2.3 Saturation margins
----------------------

The margins bench takes an operating point of the interpolator, buffer and bias in unity feedback
at VOUT 0.1, 1.0 and 1.9 V and prints the least margin VDS - VDSAT (PSP's vdss, which falls to a
few UT in weak inversion) over every device, with the output pair apart. The table gives the runs
``signoff sim signoff/pelta.toml margins --corner tt,slow,fast --samples 0`` and the margins rows
of ``make crossing``, read again after the changes of 1.29 and 1.30, which moved no figure
by more than 0.1 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin (mV)
     - Worst device
     - Output pair at VOUT 0.1 V (mV)
     - Least class-AB current (uA)
   * - tt
     - 70.4
     - xb.xmr
     - -17.7
     - 1.18
   * - slow
     - 84.1
     - xb.xmr
     - 9.2
     - 0.95
   * - fast
     - 61.2
     - xb.xmr
     - -41.1
     - 1.35
   * - ff_hot_low
     - 59.3
     - xb.xmr
     - -38.7
     - 1.23
   * - ss_bcs
     - 84.1
     - xb.xmr
     - 9.2
     - 0.95
   * - ff_wcs
     - 61.2
     - xb.xmr
     - -41.1
     - 1.35

Every device of the signal path holds at least 50 mV. The output NMOS cannot at VOUT 0.1 V,
because its drain voltage is the output itself and PSP's vdss is 0.12 V to 0.14 V there. This is
not met and is left as it is. The gain row still holds there (85.9 dB at fast).

2.4 AVDD current
----------------

The margins bench also prints the AVDD current of each branch at VOUT 1.0 V. At tt the branches
add up to the block's AVDD current (``signoff sim signoff/pelta.toml margins --corner tt
--samples 0``), here with the 30-finger output stage of 1.30.

.. list-table::
   :header-rows: 1

   * - Branch
     - Devices
     - Current (uA)
   * - IBIAS pin reference
     - xbias.xpin
     - 2.26
   * - Tails, 16 units
     - xi.xt1 to xi.xt16
     - 4.53
   * - Folding branches from the top mirror
     - xb.xsl, xb.xsr
     - 6.43
   * - Output stage idle
     - xb.xop
     - 10.05
   * - Monticelli legs
     - xbias.xapt, xbias.xaop
     - 0.56
   * - Bias legs of vbnc, vbn and vbc
     - xbias.xpn, xb.xqs, xb.xqp
     - 0.86
   * - Total
     -
     - 24.69

The block draws 23.04 uA at slow and 26.06 uA at fast. With 32 output fingers it drew 25.37 uA
at tt, over the project's aim of 25 uA.

The amplifier of 1.42 draws 18.83 uA in the same bench at tt, split as its table gives, and the
whole macro 19.46 uA in the power bench with the release sensing of 1.44.

2.5 Folding currents in the amplifier step
------------------------------------------

The ampstep bench steps the buffer between 0.1 V and 1.9 V in unity feedback and prints the least
current of each folding cascode over both steps, the time that either carries under 0.1 uA, and
the least current through the slew itself (``signoff sim signoff/pelta.toml ampstep --corner
tt,slow,fast --samples 0``), with the pairs' bodies on AVDD and the capacitor on xm of 1.29.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling rise / fall (us)
     - Least current, edges included (uA)
     - Least current through the slew (uA)
     - Time under 0.1 uA (ns)
   * - slow
     - 2.39 / 2.05
     - 0.28
     - 1.10
     - 0
   * - tt
     - 2.18 / 1.88
     - 0.35
     - 1.21
     - 0
   * - fast
     - 1.97 / 1.70
     - 0.40
     - 1.31
     - 0

Before 1.29 one cascode carried under 0.1 uA for 145 ns (slow) to 162 ns (fast) at the input
edges.

2.6 Model against the whole macro
---------------------------------

The agreement bench builds the model's raw transfer from the block decks at the corner, draws 64
raw codes with a fixed seed from those whose model levels lie inside 0.1 V to 1.9 V, and compares
each with an operating point of the whole macro, whose decoder drive replays the decoder RTL
(``signoff sim signoff/pelta.toml agree --corner C --samples 0``, extracted array). The model
reads the whole macro to 0.00008 LSB at tt, 0.00032 LSB at slow and 0.0047 LSB at fast. The
difference at fast comes from junction leakage at 85 C, which the buffer's block bench draws
through 20 kOhm and the macro through the string. The four codes printed apart (0, 32, 64 and
2047) disagree by up to 28 LSB at code 0, because the model holds the buffer's table at its
lowest point, 0.05 V, while the output floors near ground. This is the case that the agreement
codes avoid by being drawn inside the span.

2.7 Noise at mid-scale
----------------------

The noise bench runs .noise on the macro at raw code 0x408 (segment 4, taps 0 and 1, half the
units on each tap) with the decoder's outputs held and the extracted array, and integrates the
output noise from 1 Hz to the bandwidth from VREF to VOUT (``signoff sim signoff/pelta.toml noise
--corner C --samples 0``). The figures are estimates from .noise. The flicker noise of the
buffer's folding current sources (the top mirror xsl and xsr and the sinks xml and xmr) is the
largest share below 10 kHz and dominates the integral.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth from VREF to VOUT (MHz)
     - Noise, 1 Hz to bandwidth (uV rms)
     - Noise (LSB rms)
     - Density at 10 kHz (nV/rtHz)
     - rppd units of the array at 10 kHz (nV/rtHz)
   * - tt
     - 1.56
     - 84.0
     - 0.048
     - 68.8
     - 22.3
   * - slow
     - 1.57
     - 70.3
     - 0.040
     - 58.1
     - 20.5
   * - fast
     - 1.63
     - 97.3
     - 0.055
     - 76.5
     - 23.2

The array's 99 rppd units make thermal noise in .noise. Together they give 20.5 to 23.2 nV/rtHz
at the output, the thermal noise of about 30 kOhm, which is the string's resistance seen from a
mid-scale tap pair. The project's row string_thermal holds this above 10 nV/rtHz, so a kit whose
resistors fall silent would fail it.

2.8 Decoder through the stock flow
----------------------------------

The flow bench runs the kit's stock OpenROAD flow on the decoder with a 20 ns clock, repairs at
both Liberty corners, and times the routed design one corner at a time with a 5 % derate and the
flow's extracted parasitics (``signoff sim signoff/pelta.toml flow``). It gave a setup slack of
10.50 ns (slow Liberty, RST_N to a register's reset pin), a hold slack of 0.108 ns (fast Liberty,
a register to an output port) and 0 route violations, in three runs with the same figures. The
die is 107.4 um square with 41 registers and a clock tree two levels deep. The kit's slow Liberty
is 1.08 V at 125 C and its fast one 1.32 V at -40 C, so the flow's corners are not the macro's
sign-off corners (-40 C slow, 85 C fast). Both corners use the flow's one nominal extraction.

2.9 Planted faults
------------------

Each planted fault is a patch that sign-off applies to a copy of the project. The table gives the
figure that each one moves, from the fault runs of the clean-clone run of ``.ci/run`` named in
1.47, or from the runs named.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row failed
     - Figure with the fault
   * - buffer_cc_small
     - compensation capacitor drawn at a tenth of its area
     - phase_margin
     - 33.6 deg to 38.1 deg at every corner and output level
   * - msb_switch_tap_size
     - MSB switches drawn as the tap switch cell, in layout and schematic
     - inl_hot_low
     - 1.02 to 1.21 LSB at fast with AVDD 3.0 V over 10 samples; row inl fails too (0.685 to
       0.837 LSB at slow in an earlier run), but runs three corners
   * - power_no_dvdd_sense
     - the off detector's sense device on AVDD in place of DVDD
     - powerup_off_held
     - the on line at 3.30 V at tt through the AVDD ramp with DVDD absent (release bench, a copy
       run by hand); in the supplies bench 25 of the 33 string switches close at every corner
   * - power_no_sense_hold
     - the sense node's hold capacitor left out
     - powerup_off_held
     - 1964 mV to 2187 mV; in the supplies bench the run at tt stops with "Timestep too small"
       once DVDD ramps, so that bench cannot catch it
   * - array_tap_swap
     - two taps swapped in the drawn array
     - LVS of the array
     - no match
   * - decoder_no_reversal
     - the LSB reversal on odd ISB codes dropped from the decoder
     - logic_bench
     - 3082 failures (3076 of 6153 checks in the decoder bench, 6 in the reset test)

2.10 Model over 100 mismatch samples
------------------------------------

``make model-sweep`` runs the model bench over 100 mismatch samples at each corner, and at the
fast corner with AVDD 3.0 V as well, and tools/datasheet.py summarises the rows inl and dnl into
doc/model_sweep.csv and doc/datasheet_sweep.png. Its last run is on the amplifier of 1.42, with
the off state and the VREF switch (model, extracted array). Every sample met every row. The
largest INL was 0.396 LSB (fast, AVDD 3.0 V) and the largest DNL 0.472 LSB (the same), so the
stretch row of 0.4 LSB held with 4 mV of margin. The raw gap of the model, which takes the
interpolator's unit weights of each sample, reached 0.768 LSB (slow). The buffer's offset spread
over -5.3 mV to 5.3 mV, which the trim takes out with the end points. The run took 30 minutes
with four jobs (115 CPU-minutes).

2.11 Attempts at the project's own targets
------------------------------------------

The row powerup_code0 and its three recorded attempts are given in 1.45.

Three targets of the project's own were open after the corners were closed. Each attempt below
is a change of the blocks in a copy of the project, run with ``signoff sim signoff/pelta.toml
BENCH --corner tt,slow,fast --samples 0`` for the margins, loop and ampstep benches, and for a
change that was kept also step, transfer and power.

The output NMOS at VOUT 0.1 V was to hold 50 mV of saturation margin. Its drain voltage is the
output, and PSP's vdss does not fall below 3.9 UT however weakly the device is inverted (101 mV
at tt, 79 mV at slow and 121 mV at fast, read from a bench that steps VGS at VDS 0.1 V), so no
size or bias can give more than -1 mV at tt, +21 mV at slow and -21 mV at fast. Three attempts
confirmed it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Margin at VOUT 0.1 V, tt / slow / fast (mV)
   * - Design
     -
     - -17.7 / +9.2 / -41.1
   * - M1
     - output NMOS and its replicas twice as wide at the same current ratio
     - -14.4 / +8.8 / -35.2
   * - M2
     - wider replicas alone, for a lower idle current
     - -16.7 / +8.9 / -39.1
   * - M3
     - output NMOS and replicas at L 0.5 um
     - -15.6 / +11.0 / -39.3

The target stays open in the pending list with its best figure. The gain row holds at 0.1 V.

The folding cascodes were to carry current through the whole amplifier step, input edges
included. The kept change is F4 (1.29).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Time under 0.1 uA, tt / slow / fast (ns)
     - Least gain margin (dB)
   * - Design
     -
     - 155 / 145 / 162
     - 15.7
   * - F1
     - pair bodies on AVDD
     - 7.7 / 11.3 / 3.9
     - 14.3
   * - F2
     - F1 and folding sinks of 24 tail units
     - 0 at slow
     - not run, since it adds 2.2 uA
   * - F3
     - F1 and 0.29 pF from xm to AVSS
     - 0 / 0 / 0
     - 12.5
   * - F4
     - F1 and 0.15 pF from xm to AVSS
     - 0 / 0 / 0
     - 13.2

The AVDD current was to stay under 25 uA at tt. The first attempt, I1 (1.30), met it at
24.65 uA and was kept. Each kept change was run alone through every bench at the three corners,
and the two together are judged by CI.

2.12 Slow DVDD ramp and brown-out of the whole macro
----------------------------------------------------

``make powerup`` runs bench slowdvdd (``signoff sim signoff/pelta.toml slowdvdd --corner C
--samples 0``) at the corners of ``POWERUP_CORNERS``: the whole macro with its gate decoder and
the extracted array, AVDD, VREF and the IBIAS sink ramped in 1 us, RST_N low throughout, and
either DVDD ramped over 1 ms from 5 us, or DVDD up with the others, down to AVSS over 0.5 ms from
20 us and back over 0.5 ms. Each must keep VOUT within 50 mV. It was run at tt alone, on the
state of 1.47 (8.3 minutes, 796 s of CPU). Both cases stopped with "Timestep too small" at the
decoder output tap0 as DVDD came up through about 0.70 V, where the shifters are written, the
slow ramp at 585 us and the brown-out at 812 us, so neither run is complete and the bench exits
with an error. Up to the stops:

- Slow ramp: VOUT reaches 30.7 mV at 0.33 us (the rise of 1.45) and at most 0.05 mV after 2 us.
  The off state ends at DVDD 0.552 V, and the output is still held at the stop (DVDD 0.696 V),
  below the replica's flip. AVDD peaks at 535 uA as the off state ends (464.5 us).
- Brown-out: the output is released at 5.74 us with every supply steady, which lifts VOUT to
  9.08 mV with code 0 held. The macro goes off at DVDD 0.55 V on the way down (290.7 us) and on
  again at 0.55 V on the way back, and AVDD peaks at 1.38 mA. VOUT stays within 30.7 mV.

Before the ramp sensor and the delayed clamp of 1.44 the slow ramp finished at tt (VOUT at most
31.6 mV, release at DVDD 0.765 V, AVDD up to 1.22 mA from 455 us to 643 us while the shifters
were slowly written) and the brown-out stopped at 812 us as now. With steps of up to 0.5 us both
cases had stopped within the first 5 us. The runs at slow and fast, and a run that completes
both cases, are still to be made.
