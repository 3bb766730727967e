* ---------------------------------------------------------------------------
* pelta_levelshift.spice  DVDD to AVDD level shifter
* ---------------------------------------------------------------------------
.subckt pelta_levelshift in out outb on off dvdd avdd avss params: wdown=2u

* input complement on DVDD
xinvn inb in avss avss sg13_lv_nmos w=0.74u l=0.13u  $ kit inv_1 sizes, one HV gate to drive
xinvp inb in dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u  $ kit inv_1 sizes

* pull-downs
* At sf or ss, -40 C, DVDD 1.08 V and AVDD 3.6 V the gate has only about 0.28 V
* of overdrive. Each pull-down then sinks 84 uA against 23 uA from a latch
* PMOS (ratio 3.7). With latch PMOS four times as wide it still flips in
* about 10 ns at sf, mismatch included.
* The replica shifter of pelta_core takes a narrower xdown, so that it flips
* only above the DVDD at which every shifter can be written.
xdown  nb g   avss avss sg13_hv_nmos w={wdown} l=0.45u $ 84 uA at VGS 1.08 V, sf, -40 C, at 2 um
xdownb na inb avss avss sg13_hv_nmos w=2u l=0.45u    $ matched to xdown

* off state
* With DVDD absent both pull-downs are off and the latch would come up at
* random, so off holds na low (out low, outb high: switch open). With DVDD
* up, on passes IN to the gate of xdown and off holds that gate low, so no
* pull-down fights the hold. With an enable device in series with xdown
* instead, the solver stalled where a latch released with DVDD still low
* regenerated.
xpass   g   on  in   avss sg13_hv_nmos w=1u l=0.45u   $ passes DVDD levels with 1.9 V of gate drive
xgate   g   off avss avss sg13_hv_nmos w=1u l=0.45u
xhold   na  off avss avss sg13_hv_nmos w=1u l=0.45u   $ beats xupb by far

* latch
xup  nb na avdd avdd sg13_hv_pmos w=0.5u l=3u        $ long and weak, 23 uA at VSG 3.6 V, sf, -40 C
xupb na nb avdd avdd sg13_hv_pmos w=0.5u l=3u        $ matched to xup

* output drivers
xoutn  out  nb avss avss sg13_hv_nmos w=1u l=0.45u   $ 0.35 pF in 2.5 ns (10-90%) at ss, -40 C
xoutp  out  nb avdd avdd sg13_hv_pmos w=2.5u l=0.4u  $ 2.5x nmos for equal edges
xoutbn outb na avss avss sg13_hv_nmos w=1u l=0.45u   $ as xoutn
xoutbp outb na avdd avdd sg13_hv_pmos w=2.5u l=0.4u  $ as xoutp

* estimated wire loads
* Without them the latch nodes carry device charge alone, and the solver
* stalls where a latch released with DVDD still low regenerates.
xwna   na   avss cparasitic c=2f
xwnb   nb   avss cparasitic c=2f
xwg    g    avss cparasitic c=1f
xwinb  inb  avss cparasitic c=1f
.ends pelta_levelshift
