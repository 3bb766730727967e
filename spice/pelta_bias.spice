* ---------------------------------------------------------------------------
* pelta_bias.spice  Amplifier bias from the IBIAS pin
* ---------------------------------------------------------------------------
.subckt pelta_bias ibias vbp vbpc vbnc vabp vabn on off avdd avss

* ------------------------------------------------------------ pin switch and clamp
* In the off state the pin leaves its diode and is clamped to AVSS, so the
* chip's sink draws from AVSS and not through the diode from AVDD.
xpsw  ib    off   ibias avdd sg13_hv_pmos w=4u     l=0.4u   $ under 10 mV at 2 uA
xpcl  ibias off   avss  avss sg13_hv_nmos w=2u     l=0.45u

* ------------------------------------------------------------ pin reference
* eight pin units; each bias leg copies one, each tail five sixths of one
xpin  ib    ib    avdd  avdd sg13_hv_pmos w=24u    l=8u m=8
* about 50 kOhm and 0.6 pF keep pin noise off the tail gates
xrf   ib    vbp   avss       rppd         w=0.5u   l=96u
xcf   vbp   avdd             cap_cmim     w=20u    l=20u
* the same filter for the buffer's own bias legs
xrfb  ib    vbpc  avss       rppd         w=0.5u   l=96u
xcfb  vbpc  avdd             cap_cmim     w=20u    l=20u

* ------------------------------------------------------------ NMOS cascode bias
* one pin unit; the long diode holds the folding nodes near 0.2 V
xpn   vbnc  vbp   avdd  avdd sg13_hv_pmos w=24u    l=8u
xnc   vbnc  vbnc  avss  avss sg13_hv_nmos w=1u     l=19u

* ------------------------------------------------------------ class-AB gate bias
* NMOS leg of one pin unit; each replica is one finger of its buffer device
xapt  vabn  vbp   avdd  avdd sg13_hv_pmos w=24u    l=8u
xabn  vabn  vabn  anm   avss sg13_hv_nmos w=1u     l=1u
xaon  anm   anm   avss  avss sg13_hv_nmos w=1.143u l=1u

* PMOS leg copied from the NMOS one, narrowed for its larger VDS
xaop  aps   aps   avdd  avdd sg13_hv_pmos w=2.286u l=1u
xabp  vabp  vabp  aps   avdd sg13_hv_pmos w=2u     l=1u
xant  vabp  anm   avss  avss sg13_hv_nmos w=0.97u  l=1u

* ------------------------------------------------------------ off state
* Every bias line is driven to the level that turns its devices off, so no
* node floats into a partly open class-AB pair.
xhtp  vbp   on    avdd  avdd sg13_hv_pmos w=1u     l=0.4u
xhtc  vbpc  on    avdd  avdd sg13_hv_pmos w=1u     l=0.4u
xhcn  vbnc  off   avss  avss sg13_hv_nmos w=1u     l=0.45u
xhan  vabn  off   avss  avss sg13_hv_nmos w=1u     l=0.45u
xhap  vabp  on    avdd  avdd sg13_hv_pmos w=1u     l=0.4u
.ends pelta_bias
