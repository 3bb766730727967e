* ---------------------------------------------------------------------------
* pelta_interp.spice  Sixteen-unit interpolating input stage
* ---------------------------------------------------------------------------
.subckt pelta_interp ca cb vout xp xm l0 l1 l2 l3 lf lb0 lb1 lb2 lb3 lbf vbp vw avdd avss

* ------------------------------------------------------------ group muxes
* high control puts the group on CB; wells on VW, as the string switches'
xma0   ca  g0  lb0 l0  vw   avss pelta_tgate
xmb0   cb  g0  l0  lb0 vw   avss pelta_tgate
xma1   ca  g1  lb1 l1  vw   avss pelta_tgate
xmb1   cb  g1  l1  lb1 vw   avss pelta_tgate
xma2   ca  g2  lb2 l2  vw   avss pelta_tgate
xmb2   cb  g2  l2  lb2 vw   avss pelta_tgate
xma3   ca  g3  lb3 l3  vw   avss pelta_tgate
xmb3   cb  g3  l3  lb3 vw   avss pelta_tgate
xmaf   ca  gf  lbf lf  vw   avss pelta_tgate
xmbf   cb  gf  lf  lbf vw   avss pelta_tgate

* ------------------------------------------------------------ unit pairs
* tail: five sixths of a pin unit (0.24 uA), 160 um2 for 0.55 % current
* match, saturated above 0.15 V
* pair: W/L 6 keeps 0.12 uA in weak inversion
* body: on AVDD, not on the pair's own source, because a body on the source
* couples each input edge through the gate into a folding node
* well: n-well of each pair, on AVDD, to substrate, estimated

* unit 1, group g0
xt1   s1   vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs1   xp   g0   s1   avdd sg13_hv_pmos w=6u  l=1u
xf1   xm   vout s1   avdd sg13_hv_pmos w=6u  l=1u
xw1   avdd avss           cparasitic   c=30f

* unit 2, group g1
xt2   s2   vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs2   xp   g1   s2   avdd sg13_hv_pmos w=6u  l=1u
xf2   xm   vout s2   avdd sg13_hv_pmos w=6u  l=1u
xw2   avdd avss           cparasitic   c=30f

* unit 3, group g1
xt3   s3   vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs3   xp   g1   s3   avdd sg13_hv_pmos w=6u  l=1u
xf3   xm   vout s3   avdd sg13_hv_pmos w=6u  l=1u
xw3   avdd avss           cparasitic   c=30f

* unit 4, group g2
xt4   s4   vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs4   xp   g2   s4   avdd sg13_hv_pmos w=6u  l=1u
xf4   xm   vout s4   avdd sg13_hv_pmos w=6u  l=1u
xw4   avdd avss           cparasitic   c=30f

* unit 5, group g2
xt5   s5   vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs5   xp   g2   s5   avdd sg13_hv_pmos w=6u  l=1u
xf5   xm   vout s5   avdd sg13_hv_pmos w=6u  l=1u
xw5   avdd avss           cparasitic   c=30f

* unit 6, group g2
xt6   s6   vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs6   xp   g2   s6   avdd sg13_hv_pmos w=6u  l=1u
xf6   xm   vout s6   avdd sg13_hv_pmos w=6u  l=1u
xw6   avdd avss           cparasitic   c=30f

* unit 7, group g2
xt7   s7   vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs7   xp   g2   s7   avdd sg13_hv_pmos w=6u  l=1u
xf7   xm   vout s7   avdd sg13_hv_pmos w=6u  l=1u
xw7   avdd avss           cparasitic   c=30f

* unit 8, group g3
xt8   s8   vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs8   xp   g3   s8   avdd sg13_hv_pmos w=6u  l=1u
xf8   xm   vout s8   avdd sg13_hv_pmos w=6u  l=1u
xw8   avdd avss           cparasitic   c=30f

* unit 9, group g3
xt9   s9   vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs9   xp   g3   s9   avdd sg13_hv_pmos w=6u  l=1u
xf9   xm   vout s9   avdd sg13_hv_pmos w=6u  l=1u
xw9   avdd avss           cparasitic   c=30f

* unit 10, group g3
xt10  s10  vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs10  xp   g3   s10  avdd sg13_hv_pmos w=6u  l=1u
xf10  xm   vout s10  avdd sg13_hv_pmos w=6u  l=1u
xw10  avdd avss           cparasitic   c=30f

* unit 11, group g3
xt11  s11  vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs11  xp   g3   s11  avdd sg13_hv_pmos w=6u  l=1u
xf11  xm   vout s11  avdd sg13_hv_pmos w=6u  l=1u
xw11  avdd avss           cparasitic   c=30f

* unit 12, group g3
xt12  s12  vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs12  xp   g3   s12  avdd sg13_hv_pmos w=6u  l=1u
xf12  xm   vout s12  avdd sg13_hv_pmos w=6u  l=1u
xw12  avdd avss           cparasitic   c=30f

* unit 13, group g3
xt13  s13  vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs13  xp   g3   s13  avdd sg13_hv_pmos w=6u  l=1u
xf13  xm   vout s13  avdd sg13_hv_pmos w=6u  l=1u
xw13  avdd avss           cparasitic   c=30f

* unit 14, group g3
xt14  s14  vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs14  xp   g3   s14  avdd sg13_hv_pmos w=6u  l=1u
xf14  xm   vout s14  avdd sg13_hv_pmos w=6u  l=1u
xw14  avdd avss           cparasitic   c=30f

* unit 15, group g3
xt15  s15  vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs15  xp   g3   s15  avdd sg13_hv_pmos w=6u  l=1u
xf15  xm   vout s15  avdd sg13_hv_pmos w=6u  l=1u
xw15  avdd avss           cparasitic   c=30f

* unit 16, group gf
xt16  s16  vbp  avdd avdd sg13_hv_pmos w=20u l=8u
xs16  xp   gf   s16  avdd sg13_hv_pmos w=6u  l=1u
xf16  xm   vout s16  avdd sg13_hv_pmos w=6u  l=1u
xw16  avdd avss           cparasitic   c=30f

* ------------------------------------------------------------ wire loads
* summing and feedback nets run the length of the unit array
xwxp  xp   avss           cparasitic   c=50f
xwxm  xm   avss           cparasitic   c=50f
xwvo  vout avss           cparasitic   c=50f
.ends pelta_interp
