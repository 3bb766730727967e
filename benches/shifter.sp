* Pelta level shifter bench
* ---------------------------------------------------------------------------
* shifter.sp  Level shifter delay and output rails
* ---------------------------------------------------------------------------
.param vdd=3.3 dvdd=1.2
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies
* DVDD is up from the start, and AVDD ramps under it, so the first settled
* sample checks the state taken at power-up.
vdvdd dvdd 0 {dvdd}
vavdd avdd 0 pwl(0 0 0.1u 0 1.1u {vdd})

* ---------------------------------------------------------------- stimulus
* Unit a powers up with IN low, unit b with IN high. Edges at 2.0 and 2.2 us.
vsrca srca 0 pulse({dvdd} 0 2u 2n 2n 198n 400n)
vsrcb srcb 0 pulse(0 {dvdd} 2u 2n 2n 198n 400n)
rsrca srca drva 1k
rsrcb srcb drvb 1k
xdrva ina drva dvdd 0 sg13g2_inv_1
xdrvb inb drvb dvdd 0 sg13g2_inv_1

* ---------------------------------------------------------------- units under test
xa ina outa outba avdd 0 dvdd avdd 0 pelta_levelshift
xb inb outb outbb avdd 0 dvdd avdd 0 pelta_levelshift

* ---------------------------------------------------------------- loads
* the PMOS gates of two MSB switches (0.35 pF at ss, -40 C), plus wire
xloada  outa  0 cparasitic c=0.35p
xloadba outba 0 cparasitic c=0.35p
xloadb  outb  0 cparasitic c=0.35p
xloadbb outbb 0 cparasitic c=0.35p
xwirea  outa  0 cparasitic c=50f
xwireba outba 0 cparasitic c=50f
xwireb  outb  0 cparasitic c=50f
xwirebb outbb 0 cparasitic c=50f

.save v(ina) v(inb) v(outa) v(outba) v(outb) v(outbb)
.tran 0.1n 2.4u

* ---------------------------------------------------------------- delays
* Each window opens just before its edge. A stuck output finds no crossing
* after the edge, so its measure fails and delay_ns fails with it.
.meas tran a_rise_out  trig v(ina) val={dvdd/2} rise=1 td=1.99u targ v(outa)  val={vdd/2} rise=1 td=1.99u
.meas tran a_rise_outb trig v(ina) val={dvdd/2} rise=1 td=1.99u targ v(outba) val={vdd/2} fall=1 td=1.99u
.meas tran a_fall_out  trig v(ina) val={dvdd/2} fall=1 td=2.19u targ v(outa)  val={vdd/2} fall=1 td=2.19u
.meas tran a_fall_outb trig v(ina) val={dvdd/2} fall=1 td=2.19u targ v(outba) val={vdd/2} rise=1 td=2.19u
.meas tran b_fall_out  trig v(inb) val={dvdd/2} fall=1 td=1.99u targ v(outb)  val={vdd/2} fall=1 td=1.99u
.meas tran b_fall_outb trig v(inb) val={dvdd/2} fall=1 td=1.99u targ v(outbb) val={vdd/2} rise=1 td=1.99u
.meas tran b_rise_out  trig v(inb) val={dvdd/2} rise=1 td=2.19u targ v(outb)  val={vdd/2} rise=1 td=2.19u
.meas tran b_rise_outb trig v(inb) val={dvdd/2} rise=1 td=2.19u targ v(outbb) val={vdd/2} fall=1 td=2.19u

.meas tran delay_ns param='1e9*max(max(max(a_rise_out, a_rise_outb), max(a_fall_out, a_fall_outb)), max(max(b_fall_out, b_fall_outb), max(b_rise_out, b_rise_outb)))'

* ---------------------------------------------------------------- rails
* Sampled at the end of each half period, against the rail that IN asks for.
.meas tran a_up_out     find v(outa)  at=1.99u
.meas tran a_up_outb    find v(outba) at=1.99u
.meas tran a_high_out   find v(outa)  at=2.19u
.meas tran a_high_outb  find v(outba) at=2.19u
.meas tran a_low_out    find v(outa)  at=2.39u
.meas tran a_low_outb   find v(outba) at=2.39u
.meas tran b_up_out     find v(outb)  at=1.99u
.meas tran b_up_outb    find v(outbb) at=1.99u
.meas tran b_low_out    find v(outb)  at=2.19u
.meas tran b_low_outb   find v(outbb) at=2.19u
.meas tran b_high_out   find v(outb)  at=2.39u
.meas tran b_high_outb  find v(outbb) at=2.39u

.meas tran rail_a_mv param='1e3*max(max(max(abs(a_up_out), abs(vdd-a_up_outb)), max(abs(vdd-a_high_out), abs(a_high_outb))), max(abs(a_low_out), abs(vdd-a_low_outb)))'
.meas tran rail_b_mv param='1e3*max(max(max(abs(vdd-b_up_out), abs(b_up_outb)), max(abs(b_low_out), abs(vdd-b_low_outb))), max(abs(vdd-b_high_out), abs(b_high_outb)))'
.meas tran rail_mv   param='max(rail_a_mv, rail_b_mv)'
.end
