* Pelta output noise
* ---------------------------------------------------------------------------
* noise.sp  Output noise of the macro at mid-scale
* ---------------------------------------------------------------------------
.include $ROOT/spice/pelta_core.spice
.include $ROOT/spice/pelta_core_wires.spice

* ------------------------------------------------------------ macro
xcore vref ibias vout 0
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ lsb0 lsb1 lsb2 lsb3 lsbf
+ dvdd avdd 0 pelta_core
cload vout 0 10p

* ------------------------------------------------------------ supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref  vrefsrc 0 dc 2.5 ac 1
rref  vrefsrc vref 100
ibias ibias 0 2u
rbias ibias 0 10meg

* ------------------------------------------------------------ decoder outputs
* raw code 0x408 (segment 4, taps 0 and 1, group 3 on CB), held by the
* decoder's registers, each through 2 kOhm, a kit gate's output. Kit
* inverters here made the operating point fall back to a transient one
* at tt (design notes, 1.40).
vdrive0  drive0  0 0
rdrive0  drive0  msb0 2k
vdrive1  drive1  0 0
rdrive1  drive1  msb1 2k
vdrive2  drive2  0 0
rdrive2  drive2  msb2 2k
vdrive3  drive3  0 0
rdrive3  drive3  msb3 2k
vdrive4  drive4  0 {dvdd}
rdrive4  drive4  msb4 2k
vdrive5  drive5  0 0
rdrive5  drive5  msb5 2k
vdrive6  drive6  0 0
rdrive6  drive6  msb6 2k
vdrive7  drive7  0 0
rdrive7  drive7  msb7 2k
vdrive8  drive8  0 {dvdd}
rdrive8  drive8  tap0 2k
vdrive9  drive9  0 {dvdd}
rdrive9  drive9  tap1 2k
vdrive10 drive10 0 0
rdrive10 drive10 tap2 2k
vdrive11 drive11 0 0
rdrive11 drive11 tap3 2k
vdrive12 drive12 0 0
rdrive12 drive12 tap4 2k
vdrive13 drive13 0 0
rdrive13 drive13 tap5 2k
vdrive14 drive14 0 0
rdrive14 drive14 tap6 2k
vdrive15 drive15 0 0
rdrive15 drive15 tap7 2k
vdrive16 drive16 0 0
rdrive16 drive16 tap8 2k
vdrive17 drive17 0 0
rdrive17 drive17 tap9 2k
vdrive18 drive18 0 0
rdrive18 drive18 tap10 2k
vdrive19 drive19 0 0
rdrive19 drive19 tap11 2k
vdrive20 drive20 0 0
rdrive20 drive20 tap12 2k
vdrive21 drive21 0 0
rdrive21 drive21 tap13 2k
vdrive22 drive22 0 0
rdrive22 drive22 tap14 2k
vdrive23 drive23 0 0
rdrive23 drive23 tap15 2k
vdrive24 drive24 0 0
rdrive24 drive24 tap16 2k
vdrive25 drive25 0 0
rdrive25 drive25 lsb0 2k
vdrive26 drive26 0 0
rdrive26 drive26 lsb1 2k
vdrive27 drive27 0 0
rdrive27 drive27 lsb2 2k
vdrive28 drive28 0 {dvdd}
rdrive28 drive28 lsb3 2k
vdrive29 drive29 0 0
rdrive29 drive29 lsbf 2k

* No KLU: it breaks .noise
.option method=gear reltol=1e-4
* Nodes behind open switches hold only by junction leakage; 100 TOhm to
* AVSS at every node lets Newton settle them (design notes, 1.40).
.option rshunt=1e14
* Starting guesses for the off detector and the VREF switch: without them
* the first operating point can fail its gmin and source stepping.
.nodeset v(xcore.on)={vdd} v(xcore.off)=0 v(xcore.xpower.sense)=0 v(xcore.xpower.vgate)=0 v(xcore.xpower.pdb)={vdd} v(xcore.vs)=2.49 v(xcore.vw)=2.5
+ v(xcore.release)={vdd} v(xcore.hold)=0 v(xcore.ready)={vdd}

.control
set filetype=ascii

* One analysis, because every analysis here repeats the operating point,
* which needs gmin stepping at slow. Each device's share is kept at every
* point, and the response from VREF to VOUT is onoise over inoise.
noise v(vout) vref dec 10 1 10meg 1
setplot noise1
write noise.raw
.endc

.end
