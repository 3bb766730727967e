* ---------------------------------------------------------------------------
* pelta_array.spice  MSB and ISB resistor strings with switches
* ---------------------------------------------------------------------------
.subckt pelta_array vref ca cb vl vh m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ vw avss

* Every resistor is one drawn rppd unit (2 um x 22 um, about 2.9 kOhm) in its
* own instance, so that mismatch is drawn per unit. Never merge them with m=.

* ---------------------------------------------------------------- top resistor
* 9 units drop VREF to A8 = 1.967 V, above the 1.9 V end of the span
xrt0      vref    rt_1    avss rppd w=2u l=22u
xrt1      rt_1    rt_2    avss rppd w=2u l=22u
xrt2      rt_2    rt_3    avss rppd w=2u l=22u
xrt3      rt_3    rt_4    avss rppd w=2u l=22u
xrt4      rt_4    rt_5    avss rppd w=2u l=22u
xrt5      rt_5    rt_6    avss rppd w=2u l=22u
xrt6      rt_6    rt_7    avss rppd w=2u l=22u
xrt7      rt_7    rt_8    avss rppd w=2u l=22u
xrt8      rt_8    a8      avss rppd w=2u l=22u

* ---------------------------------------------------------------- MSB string
* Pitch cell m is 4 units from N(m) up to N(m+1), with A(m) 2 units above N(m).
* overlap section, 2 units above N8
xro0      a8      ro_1    avss rppd w=2u l=22u
xro1      ro_1    n8      avss rppd w=2u l=22u
* pitch cell 7
xrb7_0    n8      rb7_1   avss rppd w=2u l=22u
xrb7_1    rb7_1   a7      avss rppd w=2u l=22u
xra7_0    a7      ra7_1   avss rppd w=2u l=22u
xra7_1    ra7_1   n7      avss rppd w=2u l=22u
* pitch cell 6
xrb6_0    n7      rb6_1   avss rppd w=2u l=22u
xrb6_1    rb6_1   a6      avss rppd w=2u l=22u
xra6_0    a6      ra6_1   avss rppd w=2u l=22u
xra6_1    ra6_1   n6      avss rppd w=2u l=22u
* pitch cell 5
xrb5_0    n6      rb5_1   avss rppd w=2u l=22u
xrb5_1    rb5_1   a5      avss rppd w=2u l=22u
xra5_0    a5      ra5_1   avss rppd w=2u l=22u
xra5_1    ra5_1   n5      avss rppd w=2u l=22u
* pitch cell 4
xrb4_0    n5      rb4_1   avss rppd w=2u l=22u
xrb4_1    rb4_1   a4      avss rppd w=2u l=22u
xra4_0    a4      ra4_1   avss rppd w=2u l=22u
xra4_1    ra4_1   n4      avss rppd w=2u l=22u
* pitch cell 3
xrb3_0    n4      rb3_1   avss rppd w=2u l=22u
xrb3_1    rb3_1   a3      avss rppd w=2u l=22u
xra3_0    a3      ra3_1   avss rppd w=2u l=22u
xra3_1    ra3_1   n3      avss rppd w=2u l=22u
* pitch cell 2
xrb2_0    n3      rb2_1   avss rppd w=2u l=22u
xrb2_1    rb2_1   a2      avss rppd w=2u l=22u
xra2_0    a2      ra2_1   avss rppd w=2u l=22u
xra2_1    ra2_1   n2      avss rppd w=2u l=22u
* pitch cell 1
xrb1_0    n2      rb1_1   avss rppd w=2u l=22u
xrb1_1    rb1_1   a1      avss rppd w=2u l=22u
xra1_0    a1      ra1_1   avss rppd w=2u l=22u
xra1_1    ra1_1   n1      avss rppd w=2u l=22u
* pitch cell 0
xrb0_0    n1      rb0_1   avss rppd w=2u l=22u
xrb0_1    rb0_1   a0      avss rppd w=2u l=22u
xra0_0    a0      ra0_1   avss rppd w=2u l=22u
xra0_1    ra0_1   avss    avss rppd w=2u l=22u

* ---------------------------------------------------------------- ISB string
* 16 steps of 3 units between VL (tap 0) and VH (tap 16), 48 units in all
xri15_0   vh      ri15_1  avss rppd w=2u l=22u
xri15_1   ri15_1  ri15_2  avss rppd w=2u l=22u
xri15_2   ri15_2  tap15   avss rppd w=2u l=22u
xri14_0   tap15   ri14_1  avss rppd w=2u l=22u
xri14_1   ri14_1  ri14_2  avss rppd w=2u l=22u
xri14_2   ri14_2  tap14   avss rppd w=2u l=22u
xri13_0   tap14   ri13_1  avss rppd w=2u l=22u
xri13_1   ri13_1  ri13_2  avss rppd w=2u l=22u
xri13_2   ri13_2  tap13   avss rppd w=2u l=22u
xri12_0   tap13   ri12_1  avss rppd w=2u l=22u
xri12_1   ri12_1  ri12_2  avss rppd w=2u l=22u
xri12_2   ri12_2  tap12   avss rppd w=2u l=22u
xri11_0   tap12   ri11_1  avss rppd w=2u l=22u
xri11_1   ri11_1  ri11_2  avss rppd w=2u l=22u
xri11_2   ri11_2  tap11   avss rppd w=2u l=22u
xri10_0   tap11   ri10_1  avss rppd w=2u l=22u
xri10_1   ri10_1  ri10_2  avss rppd w=2u l=22u
xri10_2   ri10_2  tap10   avss rppd w=2u l=22u
xri9_0    tap10   ri9_1   avss rppd w=2u l=22u
xri9_1    ri9_1   ri9_2   avss rppd w=2u l=22u
xri9_2    ri9_2   tap9    avss rppd w=2u l=22u
xri8_0    tap9    ri8_1   avss rppd w=2u l=22u
xri8_1    ri8_1   ri8_2   avss rppd w=2u l=22u
xri8_2    ri8_2   tap8    avss rppd w=2u l=22u
xri7_0    tap8    ri7_1   avss rppd w=2u l=22u
xri7_1    ri7_1   ri7_2   avss rppd w=2u l=22u
xri7_2    ri7_2   tap7    avss rppd w=2u l=22u
xri6_0    tap7    ri6_1   avss rppd w=2u l=22u
xri6_1    ri6_1   ri6_2   avss rppd w=2u l=22u
xri6_2    ri6_2   tap6    avss rppd w=2u l=22u
xri5_0    tap6    ri5_1   avss rppd w=2u l=22u
xri5_1    ri5_1   ri5_2   avss rppd w=2u l=22u
xri5_2    ri5_2   tap5    avss rppd w=2u l=22u
xri4_0    tap5    ri4_1   avss rppd w=2u l=22u
xri4_1    ri4_1   ri4_2   avss rppd w=2u l=22u
xri4_2    ri4_2   tap4    avss rppd w=2u l=22u
xri3_0    tap4    ri3_1   avss rppd w=2u l=22u
xri3_1    ri3_1   ri3_2   avss rppd w=2u l=22u
xri3_2    ri3_2   tap3    avss rppd w=2u l=22u
xri2_0    tap3    ri2_1   avss rppd w=2u l=22u
xri2_1    ri2_1   ri2_2   avss rppd w=2u l=22u
xri2_2    ri2_2   tap2    avss rppd w=2u l=22u
xri1_0    tap2    ri1_1   avss rppd w=2u l=22u
xri1_1    ri1_1   ri1_2   avss rppd w=2u l=22u
xri1_2    ri1_2   tap1    avss rppd w=2u l=22u
xri0_0    tap1    ri0_1   avss rppd w=2u l=22u
xri0_1    ri0_1   ri0_2   avss rppd w=2u l=22u
xri0_2    ri0_2   vl      avss rppd w=2u l=22u

* ---------------------------------------------------------------- MSB switches
* The 2.26 uA ISB current flows through two closed switches, so any change of
* their resistance or leakage since the trim condition (27 C, 3.3 V) moves
* the levels. 40u/120u keeps the drift under 0.05 LSB at every corner with
* AVDD 3.0 V and 3.6 V; wider PMOS leak more at 85 C than they save.
* The n-wells sit on VW, fed from the VREF pin through about 100 kOhm, not
* on AVDD. PMOS junction leakage into the string nodes grows steeply with
* reverse bias, and at AVDD 3.6 V and 85 C it moved the levels by more than
* the resistance did. VW lies above every string node, so the junctions stay
* reverse biased, and the resistor keeps gate edges off the VREF pin.
xsl0     avss vl m0 mb0 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsh0     a1   vh m0 mb0 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsl1     n1   vl m1 mb1 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsh1     a2   vh m1 mb1 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsl2     n2   vl m2 mb2 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsh2     a3   vh m2 mb2 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsl3     n3   vl m3 mb3 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsh3     a4   vh m3 mb3 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsl4     n4   vl m4 mb4 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsh4     a5   vh m4 mb4 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsl5     n5   vl m5 mb5 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsh5     a6   vh m5 mb5 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsl6     n6   vl m6 mb6 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsh6     a7   vh m6 mb6 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsl7     n7   vl m7 mb7 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4
xsh7     a8   vh m7 mb7 vw   avss pelta_tgate wn=40u wp=120u ngn=2 ngp=4

* ---------------------------------------------------------------- ISB switches
* tap size, no DC current; even taps to CA, odd taps to CB
* Wells on VW too, so that no switch conducts into AVDD when AVDD is absent.
xst0     vl    ca t0  tb0  vw   avss pelta_tgate
xst1     tap1  cb t1  tb1  vw   avss pelta_tgate
xst2     tap2  ca t2  tb2  vw   avss pelta_tgate
xst3     tap3  cb t3  tb3  vw   avss pelta_tgate
xst4     tap4  ca t4  tb4  vw   avss pelta_tgate
xst5     tap5  cb t5  tb5  vw   avss pelta_tgate
xst6     tap6  ca t6  tb6  vw   avss pelta_tgate
xst7     tap7  cb t7  tb7  vw   avss pelta_tgate
xst8     tap8  ca t8  tb8  vw   avss pelta_tgate
xst9     tap9  cb t9  tb9  vw   avss pelta_tgate
xst10    tap10 ca t10 tb10 vw   avss pelta_tgate
xst11    tap11 cb t11 tb11 vw   avss pelta_tgate
xst12    tap12 ca t12 tb12 vw   avss pelta_tgate
xst13    tap13 cb t13 tb13 vw   avss pelta_tgate
xst14    tap14 ca t14 tb14 vw   avss pelta_tgate
xst15    tap15 cb t15 tb15 vw   avss pelta_tgate
xst16    vh    ca t16 tb16 vw   avss pelta_tgate

.ends pelta_array
