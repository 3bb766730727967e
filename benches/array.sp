* Pelta string array bench
* ---------------------------------------------------------------------------
* array.sp  Raw tap levels of the string array
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vavdd   avdd     0     {vdd}
vref    vref_src 0     2.5
rref    vref_src vref  100

* ---------------------------------------------------------------- array
xa vref ca cb vl vh m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ avdd 0 pelta_array

* interpolator gate load
xlca    ca  0  cparasitic c=0.2p
xlcb    cb  0  cparasitic c=0.2p

* ---------------------------------------------------------------- controls
* all switches open; the loop below closes one segment and one tap pair
vm0      m0    0  0
vm1      m1    0  0
vm2      m2    0  0
vm3      m3    0  0
vm4      m4    0  0
vm5      m5    0  0
vm6      m6    0  0
vm7      m7    0  0
vmb0     mb0   0  {vdd}
vmb1     mb1   0  {vdd}
vmb2     mb2   0  {vdd}
vmb3     mb3   0  {vdd}
vmb4     mb4   0  {vdd}
vmb5     mb5   0  {vdd}
vmb6     mb6   0  {vdd}
vmb7     mb7   0  {vdd}
vt0      t0    0  0
vt1      t1    0  0
vt2      t2    0  0
vt3      t3    0  0
vt4      t4    0  0
vt5      t5    0  0
vt6      t6    0  0
vt7      t7    0  0
vt8      t8    0  0
vt9      t9    0  0
vt10     t10   0  0
vt11     t11   0  0
vt12     t12   0  0
vt13     t13   0  0
vt14     t14   0  0
vt15     t15   0  0
vt16     t16   0  0
vtb0     tb0   0  {vdd}
vtb1     tb1   0  {vdd}
vtb2     tb2   0  {vdd}
vtb3     tb3   0  {vdd}
vtb4     tb4   0  {vdd}
vtb5     tb5   0  {vdd}
vtb6     tb6   0  {vdd}
vtb7     tb7   0  {vdd}
vtb8     tb8   0  {vdd}
vtb9     tb9   0  {vdd}
vtb10    tb10  0  {vdd}
vtb11    tb11  0  {vdd}
vtb12    tb12  0  {vdd}
vtb13    tb13  0  {vdd}
vtb14    tb14  0  {vdd}
vtb15    tb15  0  {vdd}
vtb16    tb16  0  {vdd}

* ---------------------------------------------------------------- MSB switch alone
* sizes as in pelta_array; on-resistance over the string range
xron    ron_a  ron_b  avdd 0     vref 0 pelta_tgate wn=40u wp=120u ngn=2 ngp=4
vron_a  ron_a  0      0
vron_b  ron_b  ron_a  -1m
* leakage out of an off switch's string node: A8 against VL at ground, and
* a low node against VH at A8
xoffh   offh_a offh_b 0    avdd  vref 0 pelta_tgate wn=40u wp=120u ngn=2 ngp=4
voffh_a offh_a 0      2.0
voffh_b offh_b 0      0
xoffl   offl_a offl_b 0    avdd  vref 0 pelta_tgate wn=40u wp=120u ngn=2 ngp=4
voffl_a offl_a 0      0.2
voffl_b offl_b 0      2.0

* Start every operating point with gmin stepping. Plain Newton from the last
* solution meets a singular matrix in the rppd string for some mismatch draws.
* KLU, because the extracted array's 3700 coupling capacitors fill the
* sparse matrix: the same levels to 5 nV in a quarter of the time.
.option method=gear reltol=1e-4 noopiter klu

.control
save v(ca) v(cb) v(vl) v(vh) v(xa.a8)
+ v(xa.n1) v(xa.n2) v(xa.n3) v(xa.n4) v(xa.n5) v(xa.n6) v(xa.n7)
+ v(xa.a1) v(xa.a2) v(xa.a3) v(xa.a4) v(xa.a5) v(xa.a6) v(xa.a7)
+ i(vref) i(vron_b) i(voffh_a) i(voffl_a)
set wr_singlescale
let vhi = @vavdd[dc]

* Pass 0 reads the levels at the run's corner. Pass 1 reads them again at the
* trim condition (27 C, AVDD 3.3 V) with the same process and mismatch draw,
* since the production map is written there and the levels drift from it.
let pass = 0
while pass < 2
  if pass = 1
    option temp = 27
    let vhi = 3.3
    alter vavdd dc = 3.3
    let m = 0
    while m < 8
      alter vmb$&m dc = $&vhi
      let m = m + 1
    end
    let i = 0
    while i < 17
      alter vtb$&i dc = $&vhi
      let i = i + 1
    end
    set levels_file = array_trim.txt
  else
    set levels_file = array_levels.txt
  end
  unset appendwrite
  let drop_max = 0
  let a8_min = 10
  let iref_max = 0

  * ---------------------------------------------------------------- segment and tap pair loop
  let m = 0
  while m < 8
    alter vm$&m dc = $&vhi
    alter vmb$&m dc = 0
    let i = 0
    while i < 16
      let j = i + 1
      alter vt$&i dc = $&vhi
      alter vtb$&i dc = 0
      alter vt$&j dc = $&vhi
      alter vtb$&j dc = 0
      op

      * string nodes at both ends of the segment
      let mh = m + 1
      let v_ah = v(xa.a$&mh)
      if m = 0
        let v_nl = 0
      else
        let v_nl = v(xa.n$&m)
      end
      let drop = abs(v(vl) - v_nl)
      if abs(v_ah - v(vh)) > drop
        let drop = abs(v_ah - v(vh))
      end
      if drop > drop_max
        let drop_max = drop
      end
      if v(xa.a8) < a8_min
        let a8_min = v(xa.a8)
      end
      if -i(vref) > iref_max
        let iref_max = -i(vref)
      end

      let seg = m
      let pair = i
      let va = v(ca)
      let vb = v(cb)
      wrdata $levels_file seg pair va vb
      set appendwrite

      alter vt$&i dc = 0
      alter vtb$&i dc = $&vhi
      alter vt$&j dc = 0
      alter vtb$&j dc = $&vhi
      let i = i + 1
    end
    alter vm$&m dc = 0
    alter vmb$&m dc = $&vhi
    let m = m + 1
  end

  if pass = 1
    let trim_iref_ua = 1e6 * iref_max
    print trim_iref_ua
  else
    let iref_ua = 1e6 * iref_max
    let a8_v = a8_min
    let msb_drop_mv = 1e3 * drop_max
    print iref_ua a8_v msb_drop_mv

    * ---------------------------------------------------------------- MSB switch figures
    let msb_leak_na = 1e9 * vecmax(abs(i(voffh_a)))
    if 1e9 * vecmax(abs(i(voffl_a))) > msb_leak_na
      let msb_leak_na = 1e9 * vecmax(abs(i(voffl_a)))
    end
    print msb_leak_na

    * Close a code for the sweep and open it after. With every switch open,
    * VL, VH, CA and CB hang on femtoamp leakage at -40 C and the operating
    * point fails.
    alter vm0 dc = $&vhi
    alter vmb0 dc = 0
    alter vt0 dc = $&vhi
    alter vtb0 dc = 0
    alter vt1 dc = $&vhi
    alter vtb1 dc = 0
    dc vron_a 0 2.0 0.02
    let msb_ron_ohm = vecmax(1m / abs(i(vron_b)))
    print msb_ron_ohm
    alter vm0 dc = 0
    alter vmb0 dc = $&vhi
    alter vt0 dc = 0
    alter vtb0 dc = $&vhi
    alter vt1 dc = 0
    alter vtb1 dc = $&vhi
  end
  let pass = pass + 1
end
.endc

.end
