* ---------------------------------------------------------------------------
* pelta_buffer.spice  Folded cascode with class-AB output stage
* ---------------------------------------------------------------------------
.subckt pelta_buffer xp xm vout vbpc vbnc vabp vabn on off avdd avss

* ------------------------------------------------------------ local bias
* one tail unit into a sink reference of two 1.3 um sink fingers
xqs   vbn   vbpc  avdd  avdd sg13_hv_pmos w=24u  l=8u
xqn   vbn   vbn   avss  avss sg13_hv_nmos w=2.6u l=4u  ng=2
* weak diode puts the top cascode sources about 0.25 V below AVDD
xqc   vbc   vbn   avss  avss sg13_hv_nmos w=2.6u l=4u  ng=2
xqp   vbc   vbc   avdd  avdd sg13_hv_pmos w=1u   l=12u

* ------------------------------------------------------------ folding sinks
* 20 tail units each, so a branch keeps a quarter of the tail in a full slew
xml   xm    vbn   avss  avss sg13_hv_nmos w=52u  l=4u  ng=40
xmr   xp    vbn   avss  avss sg13_hv_nmos w=52u  l=4u  ng=40

* ------------------------------------------------------------ folding cascodes
* wide for a folding-node pole far above the unity-gain frequency
xkl   pm    vbnc  xm    avss sg13_hv_nmos w=8u   l=1u
xkr   gb    vbnc  xp    avss sg13_hv_nmos w=8u   l=1u
* 0.15 pF holds xm down when an input edge couples charge into it
xcxm  xm    avss              cap_cmim     w=10u   l=10u

* ------------------------------------------------------------ class-AB control
* six fingers of the replicas in pelta_bias
xap   gb    vabp  ga    avdd sg13_hv_pmos w=12u  l=1u  ng=6
xan   ga    vabn  gb    avss sg13_hv_nmos w=6u   l=1u  ng=6

* ------------------------------------------------------------ top mirror
* sources at the density of the output PMOS, so the mirror gate sits near
* the idle ga; cascodes wide for saturation margin at ff, 85 C
xsl   tl    pm    avdd  avdd sg13_hv_pmos w=22u  l=1u
xcl   pm    vbc   tl    avdd sg13_hv_pmos w=8u   l=1u
xsr   tr    pm    avdd  avdd sg13_hv_pmos w=22u  l=1u
xcr   ga    vbc   tr    avdd sg13_hv_pmos w=8u   l=1u

* ------------------------------------------------------------ output stage
* 30 fingers of the replicas, about 10 uA idle
xop   vout  ga    avdd  avdd sg13_hv_pmos w=68.44u l=1u ng=30
xon   vout  gb    avss  avss sg13_hv_nmos w=34.31u l=1u ng=30

* ------------------------------------------------------------ compensation
* 3.2 pF into the output-side folding node
xccn  vout  xp                cap_cmim     w=46.2u l=46.2u
* 1.2 pF around the output PMOS
xcm   vout  ga                cap_cmim     w=28.3u l=28.3u

* ------------------------------------------------------------ off state
* output pair off, VOUT pulled to AVSS
xoffa ga    on    avdd  avdd sg13_hv_pmos w=1u   l=0.4u
xoffb gb    off   avss  avss sg13_hv_nmos w=1u   l=0.45u
xoffo vout  off   avss  avss sg13_hv_nmos w=2u   l=0.45u  $ 10 pF to under 1 mV in about 1 us
.ends pelta_buffer
