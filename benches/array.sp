* Pelta string array bench
* ---------------------------------------------------------------------------
* array.sp  Raw tap levels of the string array
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vavdd   avdd     0     {vdd}
vdvdd   dvdd     0     {dvdd}
vref    vref_src 0     2.5
rref    vref_src vref  100

* ---------------------------------------------------------------- array
* The string reaches VREF through the macro's VREF switch, whose resistance
* scales every level, and its wells are fed as in the macro.
* Its output release is unused here. Its inputs hold it released, with the
* bias lines in range and the replica flipped, so that no node of its logic
* floats between devices that are off: one mismatch sample at tt lost its
* operating point at such a node with the lines at their off levels.
vbline  bline    0     {vdd - 1}
xpower 0 dvdd vref vs vw 0 on off release hold avdd bline bline dvdd avdd 0 avdd 0 pelta_power
xa vs ca cb vl vh m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ vw 0 pelta_array

* interpolator gate load
xlca    ca  0  cparasitic c=0.2p
xlcb    cb  0  cparasitic c=0.2p

* ---------------------------------------------------------------- controls
* One DC sweep of node point visits segment m = point / 16 and ISB code
* i = point mod 16 in turn, so that each operating point starts from the
* last one; a fresh one costs gmin stepping in this string.
vpoint point 0 0
.func segment() {floor(v(point) / 16 + 1 / 32)}
.func isb() {v(point) - 16 * segment()}
.func on(hit) {hit ? v(avdd) : 0}
.func off(hit) {hit ? 0 : v(avdd)}
.func msb(j) {abs(segment() - j) < 0.5}
.func tap(j) {abs(isb() - j) < 0.5 || abs(isb() + 1 - j) < 0.5}

bm0  m0  0 v = on(msb(0))
bm1  m1  0 v = on(msb(1))
bm2  m2  0 v = on(msb(2))
bm3  m3  0 v = on(msb(3))
bm4  m4  0 v = on(msb(4))
bm5  m5  0 v = on(msb(5))
bm6  m6  0 v = on(msb(6))
bm7  m7  0 v = on(msb(7))
bmb0 mb0 0 v = off(msb(0))
bmb1 mb1 0 v = off(msb(1))
bmb2 mb2 0 v = off(msb(2))
bmb3 mb3 0 v = off(msb(3))
bmb4 mb4 0 v = off(msb(4))
bmb5 mb5 0 v = off(msb(5))
bmb6 mb6 0 v = off(msb(6))
bmb7 mb7 0 v = off(msb(7))
bt0  t0  0 v = on(tap(0))
bt1  t1  0 v = on(tap(1))
bt2  t2  0 v = on(tap(2))
bt3  t3  0 v = on(tap(3))
bt4  t4  0 v = on(tap(4))
bt5  t5  0 v = on(tap(5))
bt6  t6  0 v = on(tap(6))
bt7  t7  0 v = on(tap(7))
bt8  t8  0 v = on(tap(8))
bt9  t9  0 v = on(tap(9))
bt10 t10 0 v = on(tap(10))
bt11 t11 0 v = on(tap(11))
bt12 t12 0 v = on(tap(12))
bt13 t13 0 v = on(tap(13))
bt14 t14 0 v = on(tap(14))
bt15 t15 0 v = on(tap(15))
bt16 t16 0 v = on(tap(16))
btb0  tb0  0 v = off(tap(0))
btb1  tb1  0 v = off(tap(1))
btb2  tb2  0 v = off(tap(2))
btb3  tb3  0 v = off(tap(3))
btb4  tb4  0 v = off(tap(4))
btb5  tb5  0 v = off(tap(5))
btb6  tb6  0 v = off(tap(6))
btb7  tb7  0 v = off(tap(7))
btb8  tb8  0 v = off(tap(8))
btb9  tb9  0 v = off(tap(9))
btb10 tb10 0 v = off(tap(10))
btb11 tb11 0 v = off(tap(11))
btb12 tb12 0 v = off(tap(12))
btb13 tb13 0 v = off(tap(13))
btb14 tb14 0 v = off(tap(14))
btb15 tb15 0 v = off(tap(15))
btb16 tb16 0 v = off(tap(16))

* ---------------------------------------------------------------- MSB switch alone
* sizes as in pelta_array; on-resistance over the string range
xron    ron_a  ron_b  avdd 0     vw   0 pelta_tgate wn=40u wp=120u ngn=2 ngp=4
vron_a  ron_a  0      0
vron_b  ron_b  ron_a  -1m
* leakage out of an off switch's string node: A8 against VL at ground, and
* a low node against VH at A8
xoffh   offh_a offh_b 0    avdd  vw   0 pelta_tgate wn=40u wp=120u ngn=2 ngp=4
voffh_a offh_a 0      2.0
voffh_b offh_b 0      0
xoffl   offl_a offl_b 0    avdd  vw   0 pelta_tgate wn=40u wp=120u ngn=2 ngp=4
voffl_a offl_a 0      0.2
voffl_b offl_b 0      2.0

* Tight tolerance: each point starts from the last, and the levels are read
* to a few microvolts. KLU, because the extracted array's 3700 coupling
* capacitors fill the sparse matrix.
.option method=gear reltol=1e-6 klu

.control
save v(ca) v(cb) v(vl) v(vh) v(point) v(xa.a8)
+ v(xa.n1) v(xa.n2) v(xa.n3) v(xa.n4) v(xa.n5) v(xa.n6) v(xa.n7)
+ v(xa.a1) v(xa.a2) v(xa.a3) v(xa.a4) v(xa.a5) v(xa.a6) v(xa.a7)
+ i(vref) i(vron_b) i(voffh_a) i(voffl_a)
set wr_singlescale

* ---------------------------------------------------------------- levels at the corner
dc vpoint 0 127 1
let segment = floor(v(point) / 16 + 1 / 32)
let code = v(point) - 16 * segment
wrdata array_levels.txt segment code v(ca) v(cb)

let iref_ua = 1e6 * vecmax(-i(vref))
let a8_v = vecmin(v(xa.a8))
let msb_leak_na = 1e9 * vecmax(abs(i(voffh_a)))
if 1e9 * vecmax(abs(i(voffl_a))) > msb_leak_na
  let msb_leak_na = 1e9 * vecmax(abs(i(voffl_a)))
end

* drop across the two closed MSB switches of each point's segment
let drop_max = 0
let k = 0
while k < 128
  let m = floor(k / 16)
  let mh = m + 1
  if m = 0
    let v_nl = 0
  else
    let v_nl = v(xa.n$&m)[$&k]
  end
  let drop = abs(v(vl)[$&k] - v_nl)
  if abs(v(xa.a$&mh)[$&k] - v(vh)[$&k]) > drop
    let drop = abs(v(xa.a$&mh)[$&k] - v(vh)[$&k])
  end
  if drop > drop_max
    let drop_max = drop
  end
  let k = k + 1
end
let msb_drop_mv = 1e3 * drop_max
print iref_ua a8_v msb_drop_mv msb_leak_na

* ---------------------------------------------------------------- MSB switch on-resistance
* The string stays at point 0 (segment 0, taps 0 and 1 closed), so no node
* hangs on leakage alone.
dc vron_a 0 2.0 0.02
let msb_ron_ohm = vecmax(1m / abs(i(vron_b)))
print msb_ron_ohm

* ---------------------------------------------------------------- levels at the trim condition
* the same process and mismatch draw at 27 C and AVDD 3.3 V, where the
* production map is written
option temp = 27
alter vavdd dc = 3.3
dc vpoint 0 127 1
let segment = floor(v(point) / 16 + 1 / 32)
let code = v(point) - 16 * segment
wrdata array_trim.txt segment code v(ca) v(cb)
let trim_iref_ua = 1e6 * vecmax(-i(vref))
print trim_iref_ua
.endc

.end
