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
* raw code 0x408 (segment 4, taps 0 and 1, group 3 on CB), active high, held
* by the decoder's registers; kit buffers on DVDD drive the macro
vdrive0  drive0  0 0
vdrive1  drive1  0 0
vdrive2  drive2  0 0
vdrive3  drive3  0 0
vdrive4  drive4  0 {dvdd}
vdrive5  drive5  0 0
vdrive6  drive6  0 0
vdrive7  drive7  0 0
vdrive8  drive8  0 {dvdd}
vdrive9  drive9  0 {dvdd}
vdrive10 drive10 0 0
vdrive11 drive11 0 0
vdrive12 drive12 0 0
vdrive13 drive13 0 0
vdrive14 drive14 0 0
vdrive15 drive15 0 0
vdrive16 drive16 0 0
vdrive17 drive17 0 0
vdrive18 drive18 0 0
vdrive19 drive19 0 0
vdrive20 drive20 0 0
vdrive21 drive21 0 0
vdrive22 drive22 0 0
vdrive23 drive23 0 0
vdrive24 drive24 0 0
vdrive25 drive25 0 0
vdrive26 drive26 0 0
vdrive27 drive27 0 0
vdrive28 drive28 0 {dvdd}
vdrive29 drive29 0 0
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
