* Pelta output noise
* ---------------------------------------------------------------------------
* noise.sp  Output noise of the macro at mid-scale
* ---------------------------------------------------------------------------
.include $ROOT/spice/pelta_core.spice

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
* decoder's registers; the complement drives kit inverters on DVDD
vdrive0  drive0  0 {dvdd}
vdrive1  drive1  0 {dvdd}
vdrive2  drive2  0 {dvdd}
vdrive3  drive3  0 {dvdd}
vdrive4  drive4  0 0
vdrive5  drive5  0 {dvdd}
vdrive6  drive6  0 {dvdd}
vdrive7  drive7  0 {dvdd}
vdrive8  drive8  0 0
vdrive9  drive9  0 0
vdrive10 drive10 0 {dvdd}
vdrive11 drive11 0 {dvdd}
vdrive12 drive12 0 {dvdd}
vdrive13 drive13 0 {dvdd}
vdrive14 drive14 0 {dvdd}
vdrive15 drive15 0 {dvdd}
vdrive16 drive16 0 {dvdd}
vdrive17 drive17 0 {dvdd}
vdrive18 drive18 0 {dvdd}
vdrive19 drive19 0 {dvdd}
vdrive20 drive20 0 {dvdd}
vdrive21 drive21 0 {dvdd}
vdrive22 drive22 0 {dvdd}
vdrive23 drive23 0 {dvdd}
vdrive24 drive24 0 {dvdd}
vdrive25 drive25 0 {dvdd}
vdrive26 drive26 0 {dvdd}
vdrive27 drive27 0 {dvdd}
vdrive28 drive28 0 0
vdrive29 drive29 0 {dvdd}
.include $ROOT/benches/drivers.inc

* No KLU: it breaks .noise
.option method=gear reltol=1e-4
* Starting guesses for the off detector and the VREF switch: without them
* the first operating point can fail its gmin and source stepping.
.nodeset v(xcore.on)={vdd} v(xcore.off)=0 v(xcore.xpower.sense)=0 v(xcore.xpower.vgate)=0 v(xcore.xpower.pdb)={vdd} v(xcore.vs)=2.49 v(xcore.vw)=2.5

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
