* Pelta buffer pole and zero bench
* ---------------------------------------------------------------------------
* pz.sp  Buffer compensation zero and folding-node pole
* ---------------------------------------------------------------------------

* ------------------------------------------------------------ supplies and bias
vavdd avdd 0    {vdd}
iib   ibias 0   2u
rib   ibias 0   10meg

* ------------------------------------------------------------ string taps
vtapa tapa 0    1.0
vtapb tapb 0    1.0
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

* ------------------------------------------------------------ folding-node probe
* 1 F holds VOUT at AC ground, so the output-side folding node is seen
* against the cascode alone
chold out 0     1
iprobe 0 xp     dc 0 ac 1

* The folding node is placed from its measured admittance. A .pz run on this
* netlist returns about 1400 roots, most of them spurious, so it is not used.
.control
save xp
ac lin 1 1meg 1meg
let gmc = @n.xb.xkr.nsg13_hv_nmos[gm]
let ccn = @c.xb.xccn.c1[capacitance]
let yfold = 1/v(xp)
let cfold = imag(yfold)/(2*pi*1meg) - ccn
let fold_pole_mhz = real(yfold)/(2*pi*real(cfold))/1e6
let zero_mhz = gmc/(2*pi*ccn)/1e6
let gm_cascode_us = gmc*1e6
let g_fold_us = real(yfold)*1e6
let c_fold_ff = real(cfold)*1e15
echo "gm_cascode_us = $&gm_cascode_us"
echo "g_fold_us = $&g_fold_us"
echo "c_fold_ff = $&c_fold_ff"
echo "fold_pole_mhz = $&fold_pole_mhz"
echo "zero_mhz = $&zero_mhz"
.endc
.end
