* Pelta saturation margin bench
* ---------------------------------------------------------------------------
* margins.sp  Saturation margin of every amplifier device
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

* ------------------------------------------------------------ amplifier in unity feedback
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
* The margin is vds - vdss as the PSP model reports them. Both are positive
* for a PMOS in forward operation, and vdss falls to a few UT in weak
* inversion, so one expression covers every region and both types.
set pdevs = ( xb.xqs xb.xqp xb.xsl xb.xcl xb.xsr xb.xcr xb.xap )
set pdevs = ( $pdevs xbias.xpin xbias.xpn xbias.xapt xbias.xaop xbias.xabp xi.xt1 xi.xs1 xi.xf1 )
set pdevs = ( $pdevs xi.xt2 xi.xs2 xi.xf2 xi.xt3 xi.xs3 xi.xf3 xi.xt4 xi.xs4 )
set pdevs = ( $pdevs xi.xf4 xi.xt5 xi.xs5 xi.xf5 xi.xt6 xi.xs6 xi.xf6 xi.xt7 )
set pdevs = ( $pdevs xi.xs7 xi.xf7 xi.xt8 xi.xs8 xi.xf8 xi.xt9 xi.xs9 xi.xf9 )
set pdevs = ( $pdevs xi.xt10 xi.xs10 xi.xf10 xi.xt11 xi.xs11 xi.xf11 xi.xt12 xi.xs12 )
set pdevs = ( $pdevs xi.xf12 xi.xt13 xi.xs13 xi.xf13 xi.xt14 xi.xs14 xi.xf14 xi.xt15 )
set pdevs = ( $pdevs xi.xs15 xi.xf15 xi.xt16 xi.xs16 xi.xf16 )
set ndevs = ( xb.xqn xb.xqc xb.xml xb.xmr xb.xkl xb.xkr xb.xan )
set ndevs = ( $ndevs xbias.xnc xbias.xabn xbias.xaon xbias.xant )
foreach level 0.1 1.0 1.9
  alter vtapa dc = $level
  alter vtapb dc = $level
  op

  * ---------------------------------------------------------- signal path
  let worst = 1e3
  set worstdev = none
  foreach dev $pdevs
    let m = (@n.{$dev}.nsg13_hv_pmos[vds] - @n.{$dev}.nsg13_hv_pmos[vdss])*1e3
    if m < worst
      let worst = m
      set worstdev = $dev
    end
  end
  foreach dev $ndevs
    let m = (@n.{$dev}.nsg13_hv_nmos[vds] - @n.{$dev}.nsg13_hv_nmos[vdss])*1e3
    if m < worst
      let worst = m
      set worstdev = $dev
    end
  end

  * ---------------------------------------------------------- output pair
  * Its VDS is VOUT or AVDD - VOUT, so it is reported apart from the rest.
  let mop = (@n.xb.xop.nsg13_hv_pmos[vds] - @n.xb.xop.nsg13_hv_pmos[vdss])*1e3
  let mon = (@n.xb.xon.nsg13_hv_nmos[vds] - @n.xb.xon.nsg13_hv_nmos[vdss])*1e3
  let out_margin = min(vecmin(mop), vecmin(mon))

  * ---------------------------------------------------------- class-AB currents
  let iap = @n.xb.xap.nsg13_hv_pmos[ids]
  let ian = @n.xb.xan.nsg13_hv_nmos[ids]
  let classab_min_ua = min(vecmin(iap), vecmin(ian))*1e6
  let idle_ua = @n.xb.xon.nsg13_hv_nmos[ids]*1e6

  echo "sat_margin_mv = $&worst"
  echo "out_margin_mv = $&out_margin"
  echo "classab_min_ua = $&classab_min_ua"
  echo "idle_ua = $&idle_ua"
  echo "worst device at $level V: $worstdev"
end

* ------------------------------------------------------------ AVDD current by branch
* at VOUT 1.0 V; the branches add up to the block's AVDD current
alter vtapa dc = 1.0
alter vtapb dc = 1.0
op
let tails = 0
let unit = 1
while unit <= 16
  let tails = tails + @n.xi.xt{$&unit}.nsg13_hv_pmos[ids]
  let unit = unit + 1
end
let pin_ua = @n.xbias.xpin.nsg13_hv_pmos[ids]*1e6
let tails_ua = tails*1e6
let folding_ua = (@n.xb.xsl.nsg13_hv_pmos[ids] + @n.xb.xsr.nsg13_hv_pmos[ids])*1e6
let output_ua = @n.xb.xop.nsg13_hv_pmos[ids]*1e6
let monticelli_ua = (@n.xbias.xapt.nsg13_hv_pmos[ids] + @n.xbias.xaop.nsg13_hv_pmos[ids])*1e6
let legs_ua = (@n.xbias.xpn.nsg13_hv_pmos[ids] + @n.xb.xqs.nsg13_hv_pmos[ids] + @n.xb.xqp.nsg13_hv_pmos[ids])*1e6
let branches_ua = pin_ua + tails_ua + folding_ua + output_ua + monticelli_ua + legs_ua
let avdd_ua = -i(vavdd)*1e6
echo "pin_ua = $&pin_ua"
echo "tails_ua = $&tails_ua"
echo "folding_ua = $&folding_ua"
echo "output_ua = $&output_ua"
echo "monticelli_ua = $&monticelli_ua"
echo "legs_ua = $&legs_ua"
echo "branches_ua = $&branches_ua"
echo "avdd_ua = $&avdd_ua"
.endc
.end
