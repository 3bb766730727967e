* ---------------------------------------------------------------------------
* pelta_power.spice  Power-down control and VREF switch
* ---------------------------------------------------------------------------
.subckt pelta_power pd dvdd vref vs vw on off avdd avss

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

* ------------------------------------------------------------ on and off
* on drives 30 shifter enables and the bias holds, off the shifter latches
xonn   on    sense avss  avss sg13_hv_nmos w=2u    l=0.45u
xonp   on    sense avdd  avdd sg13_hv_pmos w=4u    l=0.4u
xoffn  off   on    avss  avss sg13_hv_nmos w=2u    l=0.45u
xoffp  off   on    avdd  avdd sg13_hv_pmos w=4u    l=0.4u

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
