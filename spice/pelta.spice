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

* ------------------------------------------------------------ estimated wire loads
* decoder outputs run to the shifter row; 20 fF each
xwire_msb0  msb0  avss cparasitic c=20f
xwire_msb1  msb1  avss cparasitic c=20f
xwire_msb2  msb2  avss cparasitic c=20f
xwire_msb3  msb3  avss cparasitic c=20f
xwire_msb4  msb4  avss cparasitic c=20f
xwire_msb5  msb5  avss cparasitic c=20f
xwire_msb6  msb6  avss cparasitic c=20f
xwire_msb7  msb7  avss cparasitic c=20f
xwire_tap0  tap0  avss cparasitic c=20f
xwire_tap1  tap1  avss cparasitic c=20f
xwire_tap2  tap2  avss cparasitic c=20f
xwire_tap3  tap3  avss cparasitic c=20f
xwire_tap4  tap4  avss cparasitic c=20f
xwire_tap5  tap5  avss cparasitic c=20f
xwire_tap6  tap6  avss cparasitic c=20f
xwire_tap7  tap7  avss cparasitic c=20f
xwire_tap8  tap8  avss cparasitic c=20f
xwire_tap9  tap9  avss cparasitic c=20f
xwire_tap10 tap10 avss cparasitic c=20f
xwire_tap11 tap11 avss cparasitic c=20f
xwire_tap12 tap12 avss cparasitic c=20f
xwire_tap13 tap13 avss cparasitic c=20f
xwire_tap14 tap14 avss cparasitic c=20f
xwire_tap15 tap15 avss cparasitic c=20f
xwire_tap16 tap16 avss cparasitic c=20f
xwire_lsb0  lsb0  avss cparasitic c=20f
xwire_lsb1  lsb1  avss cparasitic c=20f
xwire_lsb2  lsb2  avss cparasitic c=20f
xwire_lsb3  lsb3  avss cparasitic c=20f
xwire_lsbf  lsbf  avss cparasitic c=20f
.ends pelta
