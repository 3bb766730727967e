* Pelta supply current bench
* ---------------------------------------------------------------------------
* power.sp  AVDD and VREF current of the whole macro
* ---------------------------------------------------------------------------
.include $ROOT/spice/pelta_core.spice
.include $ROOT/spice/pelta_core_wires.spice
.include $ROOT/benches/drivers.inc
.option method=gear reltol=1e-4 klu
* The decoder's outputs are all low before reset, so every switch is open and
* the strings float in the first operating point; 1 TOhm to ground at every
* node lets it converge and takes picoamperes.
.option rshunt=1e12
* Starting guesses for the off detector and the VREF switch: without them
* the first operating point can fail its gmin and source stepping.
.nodeset v(xcore.on)={vdd} v(xcore.off)=0 v(xcore.xpower.sense)=0 v(xcore.xpower.vgate)=0 v(xcore.xpower.pdb)={vdd} v(xcore.vs)=2.49 v(xcore.vw)=2.5
+ v(xcore.release)={vdd} v(xcore.hold)=0 v(xcore.ready)={vdd}

* ------------------------------------------------------------ macro
xcore vref ibias vout 0
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ lsb0 lsb1 lsb2 lsb3 lsbf
+ dvdd avdd 0 pelta_core
cload vout 0 10p

* ------------------------------------------------------------ supplies and references
* IBIAS and its sink are apart from the AVDD pin's source, so vavdd carries the macro alone.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref  vrefsrc 0 2.5
rref  vrefsrc vref 100
ibias ibias 0 2u
rbias ibias 0 10meg

* ------------------------------------------------------------ decoder inputs
* 1 MHz clock; reset released at 1.2 us; code 1024 (mid-scale) taken at the 1.5 us edge
vclk  clk_src  0 pulse(0 {dvdd} 0.499u 2n 2n 0.498u 1u)
vrst  rst_src  0 pwl(0 0 1.199u 0 1.201u {dvdd})
vload load_src 0 pwl(0 0 0.999u 0 1.001u {dvdd} 1.999u {dvdd} 2.001u 0)
vhigh high_src 0 {dvdd}
rclk  clk_src  clk  100
rrst  rst_src  rst  100
rload load_src load 100
rhigh high_src high 100
cclk  clk  0 5f
crst  rst  0 5f
cload_in load 0 5f
chigh high 0 5f
rlow  low 0 100

aadc [clk rst load high low low low low low low low low low low] [d_clk d_rst d_load d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] logic_in
* One threshold, so that no clock edge passes through X (two rising edges in Verilog)
.model logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}
* The outputs come in port order, lsbf first and msb0 last, so drv_N is word bit N
adecoder [d_clk d_rst d_load d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [drv_29 drv_28 drv_27 drv_26 drv_25 drv_24 drv_23 drv_22 drv_21 drv_20 drv_19 drv_18 drv_17 drv_16 drv_15
+  drv_14 drv_13 drv_12 drv_11 drv_10 drv_9 drv_8 drv_7 drv_6 drv_5 drv_4 drv_3 drv_2 drv_1 drv_0] decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/decoder.vvp"]
adac [drv_29 drv_28 drv_27 drv_26 drv_25 drv_24 drv_23 drv_22 drv_21 drv_20 drv_19 drv_18 drv_17 drv_16 drv_15
+  drv_14 drv_13 drv_12 drv_11 drv_10 drv_9 drv_8 drv_7 drv_6 drv_5 drv_4 drv_3 drv_2 drv_1 drv_0]
+ [drive29 drive28 drive27 drive26 drive25 drive24 drive23 drive22 drive21 drive20 drive19 drive18 drive17 drive16 drive15
+  drive14 drive13 drive12 drive11 drive10 drive9 drive8 drive7 drive6 drive5 drive4 drive3 drive2 drive1 drive0] logic_out
.model logic_out dac_bridge out_low={dvdd} out_high=0 t_rise=0.3n t_fall=0.3n

.control
save v(vout) i(vavdd) i(vref)
tran 10n 20u 0 20n
meas tran iavdd avg i(vavdd) from=15u to=20u
meas tran ivref avg i(vref) from=15u to=20u
meas tran vout_v avg v(vout) from=15u to=20u
let idd_ua = -iavdd * 1e6
let iref_ua = -ivref * 1e6
print idd_ua iref_ua
.endc
