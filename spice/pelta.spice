* ---------------------------------------------------------------------------
* pelta.spice  Pelta macro top level, decoder and core
* ---------------------------------------------------------------------------
.subckt pelta vref ibias vout pd clk rst_n load
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ dvdd avdd avss

* ------------------------------------------------------------ decoder on DVDD
xdecoder clk rst_n load
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ lsb0 lsb1 lsb2 lsb3 lsbf
+ dvdd avss pelta_decoder

* ------------------------------------------------------------ core
xcore vref ibias vout pd
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ lsb0 lsb1 lsb2 lsb3 lsbf
+ dvdd avdd avss pelta_core
.ends pelta
