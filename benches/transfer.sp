* Pelta raw transfer bench
* ---------------------------------------------------------------------------
* transfer.sp  Whole-circuit raw transfer over all 2048 codes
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
vref  vrefsrc 0 2.5
rref  vrefsrc vref 100
ibias ibias 0 2u
rbias ibias 0 10meg

* ------------------------------------------------------------ decoder outputs
* The sources replay the decoder RTL's outputs, code by code, as the sweep
* steps through node code. Kit buffers on DVDD drive the macro inputs.
vcode code 0 0
.include $ROOT/build/decode/sweep.sp
.include $ROOT/benches/drivers.inc
* Tight tolerance: at reltol 1e-3 single operating points of the sweep land
* 0.2 LSB off at -40 C, which reads as a false gap. KLU, because the
* extracted array's coupling capacitors make the sparse solver slow.
.option method=gear reltol=1e-6 klu
* Starting guesses for the off detector and the VREF switch: without them
* the first operating point can fail its gmin and source stepping.
.nodeset v(xcore.on)={vdd} v(xcore.off)=0 v(xcore.xpower.sense)=0 v(xcore.xpower.vgate)=0 v(xcore.xpower.pdb)={vdd} v(xcore.vs)=2.49 v(xcore.vw)=2.5

.control
option numdgt=10
dc vcode 0 2047 1
wrdata transfer.dat v(vout)
.endc
