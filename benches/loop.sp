* Pelta buffer loop bench
* ---------------------------------------------------------------------------
* loop.sp  Buffer loop gain and phase margin in unity feedback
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

* ------------------------------------------------------------ controls
* code 8: group 3 on CB, the rest on CA
vhi   hi 0      {vdd}
* mux wells near VREF, as fed in the macro
vwell vw 0      2.5
xi    ca cb fb xp xm 0 0 0 hi 0 hi hi hi 0 hi vbp vw avdd 0 pelta_interp
xb    xp xm out vbpc vbnc vabp vabn hi 0 avdd 0 pelta_buffer
xbias ibias vbp vbpc vbnc vabp vabn hi 0 avdd 0 pelta_bias
cl    out 0     10p

* ------------------------------------------------------------ loop break
* series injection at the feedback gates
vinj  fb out    dc 0 ac 1

.option method=gear reltol=1e-4
.control
save out fb
foreach level 0.1 1.0 1.9
  alter vtapa dc = $level
  alter vtapb dc = $level
  ac dec 20 0.01 1g
  let loop = -v(out)/v(fb)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  wrdata loop_$level loopdb loopph

  * a failed measure leaves these defaults, which fail the rows
  let dc_loop = 0
  let unity_hz = 0
  let unity_phase = -180
  let phase180_hz = 0
  let loop180_db = 0
  meas ac dc_loop find loopdb at=0.01
  meas ac unity_hz when loopdb=0 cross=last
  meas ac unity_phase find loopph when loopdb=0 cross=last
  meas ac phase180_hz when loopph=-180
  meas ac loop180_db find loopdb at=phase180_hz

  let pm = 180 + unity_phase
  let margin = -loop180_db
  let unity_mhz = unity_hz/1e6
  echo "gain_db = $&dc_loop"
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&unity_mhz"
  echo "gain_margin_db = $&margin"
end
.endc
.end
