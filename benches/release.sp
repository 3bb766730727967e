* Pelta output release bench
* ---------------------------------------------------------------------------
* release.sp  Replica shifter against a shifter on a slow DVDD ramp
* ---------------------------------------------------------------------------
.param vdd=3.3 dvdd=1.2
* The tolerances of the whole-macro decks: with the defaults the step
* stalls where the latches and the references start at the end of the ramp.
.option method=gear reltol=1e-4 vntol=1e-5 abstol=1e-10 chgtol=1e-15

* ---------------------------------------------------------------- supplies
* AVDD, VREF and the IBIAS sink come up in 1 us, then DVDD over 1 ms, so
* every threshold is crossed quasi-statically.
vavdd avdd 0 pwl(0 0 0.1u 0 1.1u {vdd})
vref  vrefsrc 0 pwl(0 0 0.1u 0 1.1u 2.5)
rref  vrefsrc vref 100
ibias ibias 0 pwl(0 0 0.1u 0 1.1u 2u)
rbias ibias 0 10meg
vdvdd dvdd 0 pwl(0 0 10u 0 1010u {dvdd})

* ---------------------------------------------------------------- power control and bias
xpower 0 dvdd vref vs vw vout on off release hold ready vbp vbpc vbnc vabp vabn avdd 0 pelta_power
xbias ibias vbp vbpc vbnc vabp vabn on off avdd 0 pelta_bias

* ---------------------------------------------------------------- shifters
* The shifter holds a decoder output that is high in reset (msb0 at code 0),
* so it must be written as DVDD comes up; the replica's input is DVDD.
vsrc src 0 0
rsrc src drv 1k
xdrv in drv dvdd 0 sg13g2_inv_1
xshift in out outb on off dvdd avdd 0 pelta_levelshift
xreplica dvdd ready readyb on off dvdd avdd 0 pelta_levelshift wdown=1u

* ---------------------------------------------------------------- loads
* shifter: two MSB switch gates and wire, as in the shifter bench; on, off
* and the release lines: the shifter row; VOUT: the 10 pF of the specification
xloada  out   0 cparasitic c=0.4p
xloadb  outb  0 cparasitic c=0.4p
xwon    on    0 cparasitic c=150f
xwoff   off   0 cparasitic c=150f
xwrel   release 0 cparasitic c=150f
xwhold  hold  0 cparasitic c=150f
xwready ready 0 cparasitic c=40f
cload   vout  0 10p
* the string from the VREF switch to AVSS
rstring vs    0 122k

.save v(dvdd) v(on) v(out) v(ready) v(release) v(hold)
.tran 100n 1020u 0 1u

* ---------------------------------------------------------------- thresholds
* The DVDD at each rising crossing of AVDD / 2; a node that never crosses
* fails its measure and the margins with it.
.meas tran on_dvdd      find v(dvdd) when v(on)={vdd/2} rise=1 td=5u
.meas tran written_dvdd find v(dvdd) when v(out)={vdd/2} rise=1
.meas tran ready_dvdd   find v(dvdd) when v(ready)={vdd/2} rise=1
.meas tran release_dvdd find v(dvdd) when v(release)={vdd/2} rise=1
.meas tran ready_margin_mv   param='1e3*(ready_dvdd - written_dvdd)'
.meas tran release_margin_mv param='1e3*(release_dvdd - written_dvdd)'
* The off state through the AVDD ramp, before DVDD comes: on stays low
.meas tran ramp_on_peak max v(on) from=0 to=9u
.meas tran ramp_on_mv   param='1e3*ramp_on_peak'
.end
