* Pelta decoder gates against the RTL table
* ---------------------------------------------------------------------------
* gates.sp  Gate-level decoder against the RTL table
* ---------------------------------------------------------------------------
.include $ROOT/build/gates/pelta_decoder.spice
.include $ROOT/build/decode/words.sp
* The kit flops keep their state on nodes of about 1 fF, whose charge lies
* below the default chgtol, so the step control would not see a latch flip.
* abstol is 0.1 nA, because the leakage of some 1800 devices keeps Newton
* from settling to the default 1 pA.
.option method=gear abstol=1e-10 chgtol=1e-16

* ------------------------------------------------------------ decoder
xdecoder clk rst_n load
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ lsb0 lsb1 lsb2 lsb3 lsbf
+ dvdd 0 pelta_decoder
vdvdd dvdd 0 {dvdd}

* ------------------------------------------------------------ output loads
* one level shifter input and its route each
cmsb0  msb0  0 10f
cmsb1  msb1  0 10f
cmsb2  msb2  0 10f
cmsb3  msb3  0 10f
cmsb4  msb4  0 10f
cmsb5  msb5  0 10f
cmsb6  msb6  0 10f
cmsb7  msb7  0 10f
ctap0  tap0  0 10f
ctap1  tap1  0 10f
ctap2  tap2  0 10f
ctap3  tap3  0 10f
ctap4  tap4  0 10f
ctap5  tap5  0 10f
ctap6  tap6  0 10f
ctap7  tap7  0 10f
ctap8  tap8  0 10f
ctap9  tap9  0 10f
ctap10 tap10 0 10f
ctap11 tap11 0 10f
ctap12 tap12 0 10f
ctap13 tap13 0 10f
ctap14 tap14 0 10f
ctap15 tap15 0 10f
ctap16 tap16 0 10f
clsb0  lsb0  0 10f
clsb1  lsb1  0 10f
clsb2  lsb2  0 10f
clsb3  lsb3  0 10f
clsbf  lsbf  0 10f

* ------------------------------------------------------------ inputs
* 1 MHz clock, rising at 0.5 us + k us. Reset until 1.2 us and again from
* 13.6 us to 14.2 us. LOAD is high across edges 2 to 7 (codes 2047, 1365,
* 682, 31, 1984, 0) and edge 11 (code 1023). CODE changes to 1023 at 8.25 us
* with LOAD low, and to 682 at 12.25 us after its load.
* The clock has 0.2 ns edges, as from a clock buffer, and CODE and LOAD
* change in the middle of the low phase, away from either clock edge.
vclk    clk_src    0 pulse(0 {dvdd} 0.4999u 0.2n 0.2n 0.4998u 1u)
vrst    rst_src    0 pwl(0 0 1.199u 0 1.201u {dvdd} 13.599u {dvdd} 13.601u 0 14.199u 0 14.201u {dvdd})
vload   load_src   0 pwl(0 0 2.249u 0 2.251u {dvdd} 8.249u {dvdd} 8.251u 0 11.249u 0 11.251u {dvdd} 12.249u {dvdd} 12.251u 0)
vcode0  code0_src  0 pwl(0 0 2.249u 0 2.251u {dvdd} 4.249u {dvdd} 4.251u 0 5.249u 0 5.251u {dvdd} 6.249u {dvdd} 6.251u 0 8.249u 0 8.251u {dvdd} 12.249u {dvdd} 12.251u 0)
vcode1  code1_src  0 pwl(0 0 2.249u 0 2.251u {dvdd} 3.249u {dvdd} 3.251u 0 4.249u 0 4.251u {dvdd} 6.249u {dvdd} 6.251u 0 8.249u 0 8.251u {dvdd})
vcode2  code2_src  0 pwl(0 0 2.249u 0 2.251u {dvdd} 4.249u {dvdd} 4.251u 0 5.249u 0 5.251u {dvdd} 6.249u {dvdd} 6.251u 0 8.249u 0 8.251u {dvdd} 12.249u {dvdd} 12.251u 0)
vcode3  code3_src  0 pwl(0 0 2.249u 0 2.251u {dvdd} 3.249u {dvdd} 3.251u 0 4.249u 0 4.251u {dvdd} 6.249u {dvdd} 6.251u 0 8.249u 0 8.251u {dvdd})
vcode4  code4_src  0 pwl(0 0 2.249u 0 2.251u {dvdd} 4.249u {dvdd} 4.251u 0 5.249u 0 5.251u {dvdd} 6.249u {dvdd} 6.251u 0 8.249u 0 8.251u {dvdd} 12.249u {dvdd} 12.251u 0)
vcode5  code5_src  0 pwl(0 0 2.249u 0 2.251u {dvdd} 3.249u {dvdd} 3.251u 0 4.249u 0 4.251u {dvdd} 5.249u {dvdd} 5.251u 0 8.249u 0 8.251u {dvdd})
vcode6  code6_src  0 pwl(0 0 2.249u 0 2.251u {dvdd} 4.249u {dvdd} 4.251u 0 6.249u 0 6.251u {dvdd} 7.249u {dvdd} 7.251u 0 8.249u 0 8.251u {dvdd} 12.249u {dvdd} 12.251u 0)
vcode7  code7_src  0 pwl(0 0 2.249u 0 2.251u {dvdd} 3.249u {dvdd} 3.251u 0 4.249u 0 4.251u {dvdd} 5.249u {dvdd} 5.251u 0 6.249u 0 6.251u {dvdd} 7.249u {dvdd} 7.251u 0 8.249u 0 8.251u {dvdd})
vcode8  code8_src  0 pwl(0 0 2.249u 0 2.251u {dvdd} 4.249u {dvdd} 4.251u 0 6.249u 0 6.251u {dvdd} 7.249u {dvdd} 7.251u 0 8.249u 0 8.251u {dvdd} 12.249u {dvdd} 12.251u 0)
vcode9  code9_src  0 pwl(0 0 2.249u 0 2.251u {dvdd} 3.249u {dvdd} 3.251u 0 4.249u 0 4.251u {dvdd} 5.249u {dvdd} 5.251u 0 6.249u 0 6.251u {dvdd} 7.249u {dvdd} 7.251u 0 8.249u 0 8.251u {dvdd})
vcode10 code10_src 0 pwl(0 0 2.249u 0 2.251u {dvdd} 4.249u {dvdd} 4.251u 0 6.249u 0 6.251u {dvdd} 7.249u {dvdd} 7.251u 0)
rclk    clk_src    clk    100
rrst    rst_src    rst_n  100
rload   load_src   load   100
rcode0  code0_src  code0  100
rcode1  code1_src  code1  100
rcode2  code2_src  code2  100
rcode3  code3_src  code3  100
rcode4  code4_src  code4  100
rcode5  code5_src  code5  100
rcode6  code6_src  code6  100
rcode7  code7_src  code7  100
rcode8  code8_src  code8  100
rcode9  code9_src  code9  100
rcode10 code10_src code10 100
cclk    clk    0 5f
crst    rst_n  0 5f
cload   load   0 5f
ccode0  code0  0 5f
ccode1  code1  0 5f
ccode2  code2  0 5f
ccode3  code3  0 5f
ccode4  code4  0 5f
ccode5  code5  0 5f
ccode6  code6  0 5f
ccode7  code7  0 5f
ccode8  code8  0 5f
ccode9  code9  0 5f
ccode10 code10 0 5f

.csparam dvdd_level = {dvdd}

.control
set outputs = ( msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 lsb0 lsb1 lsb2 lsb3 lsbf )
tran 20n 17.5u

* ------------------------------------------------------------ outputs against the table
* Each check time late in a clock period, and the raw code whose table word
* the outputs must show then: reset (which holds the decode of code 0), the
* burst, CODE changed with LOAD low, code 1023, the second reset and after
* its release.
compose times values 1.0u 4.3u 5.3u 6.3u 7.3u 8.3u 9.3u 10.3u 11.3u 13.3u 13.8u 15.3u
compose codes values 0    2047 1365 682  31   1984 0    0     0     1023  0     0
let checks = 0
let failures = 0
let index = 0
while index < length(codes)
  let when = times[index]
  let code = codes[index]
  let word = word_$&code
  let bit = 0
  foreach out $outputs
    let got = 1e9
    meas tran got find v($out) at=$&when > /dev/null
    let want = (floor(word / 2^bit) % 2) * dvdd_level
    if abs(got - want) > dvdd_level / 2
      let failures = failures + 1
      echo mismatch: $out at $&when s, code $&code, $&got V
    end
    let checks = checks + 1
    let bit = bit + 1
  end
  let index = index + 1
end

* ------------------------------------------------------------ DVDD current
* Idle over two whole periods with the clock running and LOAD low, and the
* leakage at the operating point in reset with the clock low
meas tran idle avg i(vdvdd) from=15.4u to=17.4u
let idle_ua = -idle * 1e6
print checks failures idle_ua
op
let leak_na = -i(vdvdd) * 1e9
print leak_na

* ------------------------------------------------------------ DVDD off
* The inputs keep running at their own level while DVDD is held at 0 V.
alter vdvdd dc=0
tran 20n 4u
let off_max = 0
foreach out $outputs
  let top = 1e9
  meas tran top max v($out) from=0 to=4u > /dev/null
  if top > off_max
    let off_max = top
  end
end
let off_max_mv = off_max * 1e3
print off_max_mv
.endc
