* Pelta buffer step bench
* ---------------------------------------------------------------------------
* ampstep.sp  Buffer full-scale step settling in unity feedback
* ---------------------------------------------------------------------------

* ------------------------------------------------------------ supplies and bias
vavdd avdd 0    {vdd}
iib   ibias 0   2u
rib   ibias 0   10meg

* ------------------------------------------------------------ string taps
* 0.1 V to 1.9 V at 1 us, back at 11 us, 10 ns edges
vtapa tapa 0    pwl(0 0.1 1u 0.1 1.01u 1.9 11u 1.9 11.01u 0.1 21u 0.1)
vtapb tapb 0    pwl(0 0.1 1u 0.1 1.01u 1.9 11u 1.9 11.01u 0.1 21u 0.1)
rca   tapa ca   30k
rcb   tapb cb   30k

* ------------------------------------------------------------ amplifier
* code 8: group 3 on CB, the rest on CA
vhi   hi 0      {vdd}
* mux wells near VREF, as fed in the macro
vwell vw 0      2.5
xi    ca cb out xp xm 0 0 0 hi 0 hi hi hi 0 hi vbp vw avdd 0 pelta_interp
xb    xp xm out vbpc vbnc vabp vabn hi 0 avdd 0 pelta_buffer
xbias ibias vbp vbpc vbnc vabp vabn hi 0 avdd 0 pelta_bias
cl    out 0     10p

.option method=gear reltol=1e-4
.control
save out i(vavdd) @n.xb.xkl.nsg13_hv_nmos[ids] @n.xb.xkr.nsg13_hv_nmos[ids]
tran 2n 21u 0 2n
let idd = 0
let high = 0
let low = 0
let rise = 0
let fall = 0
meas tran idd avg i(vavdd) from=0.5u to=0.95u
meas tran high find v(out) at=10.95u
meas tran low find v(out) at=20.95u
let errhigh = abs(v(out) - high)
let errlow = abs(v(out) - low)
meas tran rise when errhigh=0.88m fall=last from=1u to=10.95u
meas tran fall when errlow=0.88m fall=last from=11u to=20.95u
let idd_ua = -idd*1e6
let rise_us = (rise - 1u)*1e6
let fall_us = (fall - 11u)*1e6
echo "idd_ua = $&idd_ua"
echo "settle_rise_us = $&rise_us"
echo "settle_fall_us = $&fall_us"

* ------------------------------------------------------------ overshoot
* largest excursion past the final level once the output has first reached it
let first_high = 0
let first_low = 0
meas tran first_high when v(out)=high rise=1 from=1u
meas tran first_low when v(out)=low fall=1 from=11u
meas tran peak max v(out) from=$&first_high to=10.95u
meas tran dip min v(out) from=$&first_low to=20.95u
let overshoot_rise_mv = (peak - high)*1e3
let overshoot_fall_mv = (low - dip)*1e3
echo "overshoot_rise_mv = $&overshoot_rise_mv"
echo "overshoot_fall_mv = $&overshoot_fall_mv"

* ------------------------------------------------------------ folding branches
* Least current of each folding cascode over both steps, and the time that
* either carries less than 0.1 uA.
let left = @n.xb.xkl.nsg13_hv_nmos[ids]
let right = @n.xb.xkr.nsg13_hv_nmos[ids]
meas tran left_min min left from=0.5u to=21u
meas tran right_min min right from=0.5u to=21u
let starved = (left lt 0.1u) + (right lt 0.1u)
let starved = starved gt 0
meas tran starved_s integ starved from=0.5u to=21u
* the slew itself, from 0.3 us after each input edge until the output first
* reaches its final level, apart from the charge that the edge couples in
meas tran left_rise min left from=1.3u to=$&first_high
meas tran left_fall min left from=11.3u to=$&first_low
meas tran right_rise min right from=1.3u to=$&first_high
meas tran right_fall min right from=11.3u to=$&first_low
let fold_slew_min_ua = min(min(vecmin(left_rise), vecmin(left_fall)), min(vecmin(right_rise), vecmin(right_fall)))*1e6
let fold_min_left_ua = left_min*1e6
let fold_min_right_ua = right_min*1e6
let fold_min_ua = min(vecmin(fold_min_left_ua), vecmin(fold_min_right_ua))
let fold_starved_ns = starved_s*1e9
echo "fold_min_left_ua = $&fold_min_left_ua"
echo "fold_min_right_ua = $&fold_min_right_ua"
echo "fold_min_ua = $&fold_min_ua"
echo "fold_starved_ns = $&fold_starved_ns"
echo "fold_slew_min_ua = $&fold_slew_min_ua"
.endc
.end
