* ---------------------------------------------------------------------------
* pelta_buffer.spice  Folded cascode with class-AB output stage
* ---------------------------------------------------------------------------
.subckt pelta_buffer xp xm vout vbpc vbnc vabp vabn avdd avss

* ------------------------------------------------------------ top sources
* composite sources, twice the bias leg, 2 uA a branch
xsl   tl    vbpc  avdd  avdd sg13_hv_pmos w=4u  l=8u
xcl   fa    vbpc  tl    avdd sg13_hv_pmos w=8u  l=1u
xsr   tr    vbpc  avdd  avdd sg13_hv_pmos w=4u  l=8u
xcr   ga    vbpc  tr    avdd sg13_hv_pmos w=8u  l=1u

* ------------------------------------------------------------ floating source
* copy of the class-AB control, keeps the two branches alike
xfp   nm    vabp  fa    avdd sg13_hv_pmos w=8u  l=1u
xfn   fa    vabn  nm    avss sg13_hv_nmos w=4u  l=1u

* ------------------------------------------------------------ class-AB control
* 1 uA each at idle, replicas sit in pelta_bias
xap   gb    vabp  ga    avdd sg13_hv_pmos w=8u  l=1u
xan   ga    vabn  gb    avss sg13_hv_nmos w=4u  l=1u

* ------------------------------------------------------------ folding cascodes
* replica of the bias leg at 2 uA
xkl   nm    vbnc  xm    avss sg13_hv_nmos w=8u  l=1u
xkr   gb    vbnc  xp    avss sg13_hv_nmos w=8u  l=1u

* ------------------------------------------------------------ bottom mirror
* 4 uA each, long for output resistance
xml   xm    nm    avss  avss sg13_hv_nmos w=8u  l=4u
xmr   xp    nm    avss  avss sg13_hv_nmos w=8u  l=4u

* ------------------------------------------------------------ output stage
* 10 uA idle, ten times the Monticelli replicas
xop   vout  ga    avdd  avdd sg13_hv_pmos w=80u l=1u
xon   vout  gb    avss  avss sg13_hv_nmos w=40u l=1u

* ------------------------------------------------------------ compensation
* cascode compensation into both output-branch cascode sources, 3.2 pF in all
xccn  vout  xp               cap_cmim     w=32.6u l=32.6u
xccp  vout  tr               cap_cmim     w=32.6u l=32.6u
* 1.2 pF around the output PMOS damps the cascode loop near 10 MHz
xcm   vout  ga               cap_cmim     w=28.3u l=28.3u
.ends pelta_buffer
