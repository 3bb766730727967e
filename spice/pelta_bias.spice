* ---------------------------------------------------------------------------
* pelta_bias.spice  Amplifier bias from the IBIAS pin
* ---------------------------------------------------------------------------
.subckt pelta_bias ibias vbp vbpc vbnc vabp vabn avdd avss

* ------------------------------------------------------------ pin reference
* eight tail units, so the tails copy it at one eighth
xpin  ibias ibias avdd  avdd sg13_hv_pmos w=24u l=8u m=8
* about 50 kOhm and 0.6 pF keep pin noise off the tail and mirror gates
xrf   ibias vbp   avss       rppd         w=0.5u l=96u
xcf   vbp   avdd             cap_cmim     w=20u  l=20u

* ------------------------------------------------------------ NMOS cascode bias
* four tail units, 1 uA
xpn   vbnc  vbp   avdd  avdd sg13_hv_pmos w=24u l=8u m=4
* replica of the buffer cascode at half its current density
xnct  vbnc  vbnc  nmid  avss sg13_hv_nmos w=4u  l=1u
* low W/L sets the folding nodes about 0.2 V above AVSS
xncb  nmid  vbnc  avss  avss sg13_hv_nmos w=1u  l=4u

* ------------------------------------------------------------ PMOS composite bias
* NMOS composite copy of the 1 uA leg
xsnt  vbpc  vbnc  snmid avss sg13_hv_nmos w=4u  l=1u
xsnb  snmid vbnc  avss  avss sg13_hv_nmos w=1u  l=4u
* replica of the top cascode
xpct  vbpc  vbpc  pmid  avdd sg13_hv_pmos w=4u  l=1u
* replica of the top source, low W/L so it sits near triode
xpcb  pmid  vbpc  avdd  avdd sg13_hv_pmos w=2u  l=8u

* ------------------------------------------------------------ class-AB gate bias
* NMOS stack: class-AB NMOS replica over one tenth of the output NMOS
xapb  apm   vbpc  avdd  avdd sg13_hv_pmos w=2u  l=8u
xapt  vabn  vbpc  apm   avdd sg13_hv_pmos w=4u  l=1u
xabn  vabn  vabn  anm   avss sg13_hv_nmos w=4u  l=1u
xaon  anm   anm   avss  avss sg13_hv_nmos w=4u  l=1u

* PMOS stack: one tenth of the output PMOS over the class-AB PMOS replica
xaop  aps   aps   avdd  avdd sg13_hv_pmos w=8u  l=1u
xabp  vabp  vabp  aps   avdd sg13_hv_pmos w=8u  l=1u
xant  vabp  vbnc  ans   avss sg13_hv_nmos w=4u  l=1u
xanb  ans   vbnc  avss  avss sg13_hv_nmos w=1u  l=4u
.ends pelta_bias
