* ---------------------------------------------------------------------------
* pelta_buffer.spice  Folded cascode with class-AB output stage
* ---------------------------------------------------------------------------
.subckt pelta_buffer xp xm vout vbpc vbnc vabp vabn on off avdd avss

* ------------------------------------------------------------ local bias
* one pin unit into a sink reference of two 1.3 um sink fingers
xqs   vbn   vbpc  avdd  avdd sg13_hv_pmos w=24u  l=8u
xqn   vbn   vbn   avss  avss sg13_hv_nmos w=2.6u l=4u  ng=2
* weak diode puts the top cascode sources about 0.25 V below AVDD
xqc   vbc   vbn   avss  avss sg13_hv_nmos w=2.6u l=4u  ng=2
xqp   vbc   vbc   avdd  avdd sg13_hv_pmos w=1u   l=12u

* ------------------------------------------------------------ folding sinks
* 16.5 pin units each, 0.6 uA above the whole tail at every corner, so a
* full slew leaves the cascode on
xml   xm    vbn   avss  avss sg13_hv_nmos w=42.9u  l=4u  ng=33
xmr   xp    vbn   avss  avss sg13_hv_nmos w=42.9u  l=4u  ng=33

* ------------------------------------------------------------ folding cascodes
* wide for a folding-node pole far above the unity-gain frequency
xkl   pm    vbnc  xm    avss sg13_hv_nmos w=8u   l=1u
xkr   gb    vbnc  xp    avss sg13_hv_nmos w=8u   l=1u
* 0.15 pF holds xm down when an input edge couples charge into it
xcxm  xm    avss              cap_cmim     w=10u   l=10u

* ------------------------------------------------------------ class-AB control
* five fingers of the replicas in pelta_bias, near their density at the
* 2.6 uA that each folding branch carries
xap   gb    vabp  ga    avdd sg13_hv_pmos w=10u  l=1u  ng=5
xan   ga    vabn  gb    avss sg13_hv_nmos w=5u   l=1u  ng=5

* ------------------------------------------------------------ top mirror
* sources at the density of the output PMOS, so the mirror gate sits near
* the idle ga; cascodes wide for saturation margin at ff, 85 C
xsl   tl    pm    avdd  avdd sg13_hv_pmos w=16u  l=1u
xcl   pm    vbc   tl    avdd sg13_hv_pmos w=8u   l=1u
xsr   tr    pm    avdd  avdd sg13_hv_pmos w=16u  l=1u
xcr   ga    vbc   tr    avdd sg13_hv_pmos w=8u   l=1u

* ------------------------------------------------------------ output stage
* 18 fingers of the replicas, about 6.1 uA idle
xop   vout  ga    avdd  avdd sg13_hv_pmos w=41.06u l=1u ng=18
xon   vout  gb    avss  avss sg13_hv_nmos w=20.59u l=1u ng=18

* ------------------------------------------------------------ compensation
* 3.2 pF into the output-side folding node
xccn  vout  xp                cap_cmim     w=46.2u l=46.2u
* 1.3 pF around the output PMOS, for gain margin with the output pole
* at 6.1 uA
xcm   vout  ga                cap_cmim     w=29.4u l=29.4u

* ------------------------------------------------------------ off state
* output pair off, VOUT pulled to AVSS
xoffa ga    on    avdd  avdd sg13_hv_pmos w=1u   l=0.4u
xoffb gb    off   avss  avss sg13_hv_nmos w=1u   l=0.45u
xoffo vout  off   avss  avss sg13_hv_nmos w=2u   l=0.45u  $ 10 pF to under 1 mV in about 1 us
.ends pelta_buffer
