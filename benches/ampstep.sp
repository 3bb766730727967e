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
xi    ca cb out xp xm 0 0 0 hi 0 hi hi hi 0 hi vbp avdd 0 pelta_interp
xb    xp xm out vbpc vbnc vabp vabn avdd 0 pelta_buffer
xbias ibias vbp vbpc vbnc vabp vabn avdd 0 pelta_bias
cl    out 0     10p

.option method=gear reltol=1e-4
.control
save out i(vavdd)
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
.endc
.end
