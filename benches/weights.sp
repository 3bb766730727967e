* Pelta interpolator weights and buffer offset
* ---------------------------------------------------------------------------
* weights.sp  Interpolator unit weights and buffer offset over the span
* ---------------------------------------------------------------------------

* ------------------------------------------------------------ supplies and bias
vavdd avdd 0    {vdd}
iib   ibias 0   2u
rib   ibias 0   10meg
vhi   hi 0      {vdd}
* mux wells near VREF, as fed in the macro
vwell vw 0      2.5

* ------------------------------------------------------------ tap pair and controls
* One DC sweep of node point visits every level of every code, so that each
* point starts from the last one. A fresh operating point of this loop needs
* gmin stepping and costs a second, and so does a point with the taps at
* ground. Code c (0 to 31) holds 39 points of the lower tap, 0.05 V to 1.95 V
* in 50 mV, rising for even c and falling for odd c. The
* ISB parity is c / 16 and the LSB code k is c mod 16. The upper tap sits one
* ISB step above the lower one. Even ISB codes put the lower tap on CA, odd
* ones on CB, and group j goes to CB when bit j of k differs from the parity.
vpoint point 0   0
.param step = 19.67m
.func code() {floor(v(point) / 39 + 1 / 78)}
.func index() {v(point) - 39 * code()}
.func reverse() {code() - 2 * floor(code() / 2 + 1 / 4)}
.func parity() {floor(code() / 16 + 1 / 32)}
.func bit(j) {floor(code() / 2 ** j + 1 / 32) - 2 * floor(code() / 2 ** (j + 1) + 1 / 32)}
.func oncb(j) {abs(bit(j) - parity())}

blow  low 0   v = 0.05 + 0.05 * (index() + reverse() * (38 - 2 * index()))
bcode cd  0   v = code()
bua   ua  0   v = v(low) + step * parity()
bub   ub  0   v = v(low) + step * (1 - parity())
rca   ua  ca  20k
rcb   ub  cb  20k

bl0   l0  0   v = v(avdd) * oncb(0)
bl1   l1  0   v = v(avdd) * oncb(1)
bl2   l2  0   v = v(avdd) * oncb(2)
bl3   l3  0   v = v(avdd) * oncb(3)
blf   lf  0   v = v(avdd) * parity()
blb0  lb0 0   v = v(avdd) * (1 - oncb(0))
blb1  lb1 0   v = v(avdd) * (1 - oncb(1))
blb2  lb2 0   v = v(avdd) * (1 - oncb(2))
blb3  lb3 0   v = v(avdd) * (1 - oncb(3))
blbf  lbf 0   v = v(avdd) * (1 - parity())

* ------------------------------------------------------------ interpolating buffer
xi    ca cb out xp xm l0 l1 l2 l3 lf lb0 lb1 lb2 lb3 lbf vbp vw avdd 0 pelta_interp
xb    xp xm out vbpc vbnc vabp vabn hi 0 avdd 0 pelta_buffer
xbias ibias vbp vbpc vbnc vabp vabn hi 0 avdd 0 pelta_bias
cl    out 0      10p

* Tight tolerance: the weights are read to a few microvolts
.option method=gear reltol=1e-6

.control
save out low cd
set wr_singlescale

* Pass 0 reads the corner, pass 1 the trim condition (27 C, AVDD 3.3 V)
* with the same process and mismatch draw.
dc vpoint 0 1247 1
wrdata weights_levels.txt v(cd) v(low) v(out)

option temp = 27
alter vavdd dc = 3.3
dc vpoint 0 1247 1
wrdata weights_trim.txt v(cd) v(low) v(out)
.endc

.end
