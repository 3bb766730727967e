* ---------------------------------------------------------------------------
* pelta_core.spice  Pelta macro level, no logic
* ---------------------------------------------------------------------------
.subckt pelta_core vref ibias vout pd
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ lsb0 lsb1 lsb2 lsb3 lsbf
+ dvdd avdd avss

* ------------------------------------------------------------ power control
* The buffer takes release and hold, so the bias runs while VOUT is held.
xpower pd dvdd vref vs vw vout on off release hold ready vbp vbpc vbnc vabp vabn avdd avss pelta_power

* ------------------------------------------------------------ level shifters
xshift_m0  msb0  m0  mb0  on off dvdd avdd avss pelta_levelshift
xshift_m1  msb1  m1  mb1  on off dvdd avdd avss pelta_levelshift
xshift_m2  msb2  m2  mb2  on off dvdd avdd avss pelta_levelshift
xshift_m3  msb3  m3  mb3  on off dvdd avdd avss pelta_levelshift
xshift_m4  msb4  m4  mb4  on off dvdd avdd avss pelta_levelshift
xshift_m5  msb5  m5  mb5  on off dvdd avdd avss pelta_levelshift
xshift_m6  msb6  m6  mb6  on off dvdd avdd avss pelta_levelshift
xshift_m7  msb7  m7  mb7  on off dvdd avdd avss pelta_levelshift
xshift_t0  tap0  t0  tb0  on off dvdd avdd avss pelta_levelshift
xshift_t1  tap1  t1  tb1  on off dvdd avdd avss pelta_levelshift
xshift_t2  tap2  t2  tb2  on off dvdd avdd avss pelta_levelshift
xshift_t3  tap3  t3  tb3  on off dvdd avdd avss pelta_levelshift
xshift_t4  tap4  t4  tb4  on off dvdd avdd avss pelta_levelshift
xshift_t5  tap5  t5  tb5  on off dvdd avdd avss pelta_levelshift
xshift_t6  tap6  t6  tb6  on off dvdd avdd avss pelta_levelshift
xshift_t7  tap7  t7  tb7  on off dvdd avdd avss pelta_levelshift
xshift_t8  tap8  t8  tb8  on off dvdd avdd avss pelta_levelshift
xshift_t9  tap9  t9  tb9  on off dvdd avdd avss pelta_levelshift
xshift_t10 tap10 t10 tb10 on off dvdd avdd avss pelta_levelshift
xshift_t11 tap11 t11 tb11 on off dvdd avdd avss pelta_levelshift
xshift_t12 tap12 t12 tb12 on off dvdd avdd avss pelta_levelshift
xshift_t13 tap13 t13 tb13 on off dvdd avdd avss pelta_levelshift
xshift_t14 tap14 t14 tb14 on off dvdd avdd avss pelta_levelshift
xshift_t15 tap15 t15 tb15 on off dvdd avdd avss pelta_levelshift
xshift_t16 tap16 t16 tb16 on off dvdd avdd avss pelta_levelshift
xshift_l0  lsb0  l0  lb0  on off dvdd avdd avss pelta_levelshift
xshift_l1  lsb1  l1  lb1  on off dvdd avdd avss pelta_levelshift
xshift_l2  lsb2  l2  lb2  on off dvdd avdd avss pelta_levelshift
xshift_l3  lsb3  l3  lb3  on off dvdd avdd avss pelta_levelshift
xshift_lf  lsbf  lf   lbf  on off dvdd avdd avss pelta_levelshift
* replica with a half-width pull-down; its input is DVDD itself
xshift_rep dvdd  ready readyb on off dvdd avdd avss pelta_levelshift wdown=1u

* ------------------------------------------------------------ string array
xarray vs ca cb vl vh
+ m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ vw avss pelta_array

* ------------------------------------------------------------ interpolating buffer
xinterp ca cb vout xp xm l0 l1 l2 l3 lf lb0 lb1 lb2 lb3 lbf vbp vw avdd avss pelta_interp
xbuffer xp xm vout vbpc vbnc vabp vabn release hold avdd avss pelta_buffer
xbias   ibias vbp vbpc vbnc vabp vabn on off avdd avss pelta_bias
.ends pelta_core
