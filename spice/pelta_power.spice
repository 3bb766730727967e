* ---------------------------------------------------------------------------
* pelta_power.spice  Power-down control, output release and VREF switch
* ---------------------------------------------------------------------------
.subckt pelta_power pd dvdd vref vs vw vout on off release hold ready
+ vbp vbpc vbnc vabp vabn avdd avss

* ------------------------------------------------------------ PD complement
xpdn   pdb   pd    avss  avss sg13_hv_nmos w=1u    l=0.45u
xpdp   pdb   pd    avdd  avdd sg13_hv_pmos w=2u    l=0.4u

* ------------------------------------------------------------ off detector
* Node sense is high when PD is high or DVDD is absent. DVDD has only about
* 0.28 V of overdrive at slow, so the sense pair is wide against a pull-up
* that passes well under 1 uA; PD high opens the pair and ends that current.
xsense sense dvdd  sn    avss sg13_hv_nmos w=4u    l=0.45u
xsenpd sn    pdb   avss  avss sg13_hv_nmos w=4u    l=0.45u
xweak  sense avss  avdd  avdd sg13_hv_pmos w=0.3u  l=60u
xforce sense pdb   avdd  avdd sg13_hv_pmos w=1u    l=0.4u
* The weak pull-up cannot follow an AVDD ramp, so the MIM capacitor carries
* sense up with AVDD and the off state holds at any ramp rate. 0.15 pF
* against about 10 fF of gate and junction charge on sense.
xchold sense avdd             cap_cmim     w=10u   l=10u

* ------------------------------------------------------------ on and off
* on drives 30 shifter enables and the bias holds, off the shifter latches
xonn   on    sense avss  avss sg13_hv_nmos w=2u    l=0.45u
xonp   on    sense avdd  avdd sg13_hv_pmos w=4u    l=0.4u
xoffn  off   on    avss  avss sg13_hv_nmos w=2u    l=0.45u
xoffp  off   on    avdd  avdd sg13_hv_pmos w=4u    l=0.4u

* ------------------------------------------------------------ bias line sense
* Each line is judged by a copy of the devices it drives against a
* reference of about 50 nA, so a line counts as in range once its copy
* carries a tenth of its working current or more. Each reference is a long
* PMOS with its gate on AVSS, within about 15 % over the corners. Its
* channel charge pulled nlines below AVSS through an AVDD ramp, so xnlh
* holds nlines high in the off state. Ten shorter devices in series stalled
* the solver.
*
* Tail lines: plines is high once vbp and vbpc are in range
xsbp   ps1   vbp   avdd  avdd sg13_hv_pmos w=72u   l=8u     $ three tail units
xsbpc  plines vbpc ps1   avdd sg13_hv_pmos w=72u   l=8u     $ three tail units, 1.5 in series
xpren  prs   off   avdd  avdd sg13_hv_pmos w=1u    l=0.4u   $ reference off in the off state
xpref  nref  avss  prs   avdd sg13_hv_pmos w=0.3u  l=600u   $ 50 nA reference
xnref  nref  nref  avss  avss sg13_hv_nmos w=1u    l=4u
xnmir  plines nref avss  avss sg13_hv_nmos w=1u    l=4u     $ mirror of the reference
xnrfh  nref  off   avss  avss sg13_hv_nmos w=1u    l=0.45u
xplh   plines off  avss  avss sg13_hv_nmos w=1u    l=0.45u
*
* Cascode line: nlines is low once vbnc is in range
xsbnc  nlines vbnc avss  avss sg13_hv_nmos w=3u    l=19u    $ three tail units, as the cascode diode
xnwk   nlines avss avdd  avdd sg13_hv_pmos w=0.3u  l=600u   $ 50 nA reference
xnlh   nlines on   avdd  avdd sg13_hv_pmos w=1u    l=0.4u   $ high in the off state
*
* Through a fast AVDD ramp the references are dead (nref and nlines sit
* below AVSS on the references' channel charge) while the copies' gates lag
* AVDD, so both lines read in range. A MIM capacitor from AVDD into a
* resistor to AVSS senses the ramp: slope passes mid-rail only while AVDD
* rises faster than about 1 V/us, and holds plines low and nlines high until
* it has decayed, roughly 0.6 us (fast) to 1.4 us (tt) after a 1 us ramp.
* nref is back within 0.1 V of its level 0.2 us after the ramp. A 10 us ramp
* lifts slope by under 1 V and leaves the lines alone. The resistor gives
* slope its DC path for the first operating point.
xslc   slope avdd             cap_cmim     w=26u   l=26u            $ 1 pF
xslr   slope avss  avss       rhigh        w=0.5u  l=800u           $ about 2.7 us with xslc at tt, 1.6 us at fast
xstn   steady slope avss avss sg13_hv_nmos w=0.3u  l=4u             $ slope moves slowly, so little crowbar
xstp   steady slope avdd avdd sg13_hv_pmos w=0.3u  l=4u
xsln   sloped steady avss avss sg13_hv_nmos w=1u   l=0.45u
xslp   sloped steady avdd avdd sg13_hv_pmos w=2u   l=0.4u
xplr   plines sloped avss avss sg13_hv_nmos w=1u   l=0.45u
xnlr   nlines steady avdd avdd sg13_hv_pmos w=1u   l=0.4u

* ------------------------------------------------------------ class-AB lines
* The buffer's own hold keeps ga at AVDD and gb at AVSS through devices of
* 1 um. Once vabn and vabp reach their levels, the class-AB pair joins ga
* to gb and overpowers them: both output devices conduct, and with the bias
* running under hold AVDD drew 1.9 mA into the clamp at slow. So the two
* lines are held at their off levels until release; each leg gives one tail
* unit, and they reach their levels in about 1 us after release.
xhabn  vabn  hold  avss  avss sg13_hv_nmos w=1u    l=0.45u
xhabp  vabp  release avdd avdd sg13_hv_pmos w=1u   l=0.4u

* ------------------------------------------------------------ output release
* hold stays high, and the buffer holds VOUT at AVSS with its output pair
* off, until on is high, the tail and cascode lines are in range and the
* replica shifter (ready) has flipped. The sense nodes move at tens of
* nanoamperes, so they first meet long inverters that cannot draw more
* than about a microampere while they pass mid-rail.
xplbn  plinesb plines avss avss sg13_hv_nmos w=0.3u l=4u
xplbp  plinesb plines avdd avdd sg13_hv_pmos w=0.3u l=4u
xplon  plok  plinesb avss  avss sg13_hv_nmos w=1u  l=0.45u
xplop  plok  plinesb avdd  avdd sg13_hv_pmos w=2u  l=0.4u
xnlbn  nlok  nlines  avss  avss sg13_hv_nmos w=0.3u l=4u
xnlbp  nlok  nlines  avdd  avdd sg13_hv_pmos w=0.3u l=4u
xhdn1  hold  on      hd1   avss sg13_hv_nmos w=1u  l=0.45u
xhdn2  hd1   plok    hd2   avss sg13_hv_nmos w=1u  l=0.45u
xhdn3  hd2   nlok    hd3   avss sg13_hv_nmos w=1u  l=0.45u
xhdn4  hd3   ready   avss  avss sg13_hv_nmos w=1u  l=0.45u
xhdp1  hold  on      avdd  avdd sg13_hv_pmos w=1u  l=0.4u
xhdp2  hold  plok    avdd  avdd sg13_hv_pmos w=1u  l=0.4u
xhdp3  hold  nlok    avdd  avdd sg13_hv_pmos w=1u  l=0.4u
xhdp4  hold  ready   avdd  avdd sg13_hv_pmos w=1u  l=0.4u
xreln  release hold  avss  avss sg13_hv_nmos w=1u  l=0.45u
xrelp  release hold  avdd  avdd sg13_hv_pmos w=2u  l=0.4u

* ------------------------------------------------------------ output clamp
* Below about 1.2 V of AVDD the buffer's own pull-up of its output PMOS gate
* cannot follow a 1 us ramp, and that PMOS lifted VOUT by about 50 mV. The
* clamp is ten times the buffer's own pull-down. A MIM capacitor from its
* gate to AVDD held VOUT lower still, but left the gate without a DC path
* in the operating point with every supply at 0 V at -40 C.
xclamp vout  clampg avss avss sg13_hv_nmos w=20u  l=0.45u ng=4
xclp   clampg delayed avdd avdd sg13_hv_pmos w=1u l=0.4u
xcln   clampg delayed avss avss sg13_hv_nmos w=1u l=0.45u
*
* At PD entry the clamp pulled VOUT down within 10 ns, and through the
* compensation capacitor that dragged the output PMOS gate down while xoffa
* was still pulling it up, so that PMOS drew about 0.8 mA into the clamp.
* The clamp therefore turns on only once the delayed copy of release has
* fallen, about 80 ns after hold rises, and turns off at once when release
* rises. Through a ramp hold is high from the start and delayed stays low.
xdlp   delayed hold  avdd  avdd sg13_hv_pmos w=1u    l=0.4u
xdln   delayed hold  avss  avss sg13_hv_nmos w=0.3u  l=40u     $ starved, sets the delay with xdlc
xdlc   delayed avss             cap_cmim     w=7u    l=7u      $ 75 fF

* ------------------------------------------------------------ VREF switch
* The gate inverter runs from VREF, so the switch stays open while AVDD is
* absent and the string cannot feed the switch junctions.
xvsw   vs    vgate vref  vref sg13_hv_pmos w=50u   l=0.4u ng=5   $ 20 uA of string current, 107 to 128 Ohm
xvgp   vgate on    vref  vref sg13_hv_pmos w=1u    l=0.4u
xvgn   vgate on    avss  avss sg13_hv_nmos w=1u    l=0.45u

* ------------------------------------------------------------ switch wells
* about 100 kOhm, so a gate edge charges the wells and not the VREF pin
xrwell vref  vw    avss       rhigh        w=0.5u  l=34u
.ends pelta_power
