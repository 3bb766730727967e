* ---------------------------------------------------------------------------
* pelta_core_wires.spice  Estimated wire loads of the core level
* ---------------------------------------------------------------------------
* Read only by schematic-level decks, so that pelta_core holds its devices
* alone for LVS. The nets are named through the core's instance xcore at
* the top of a deck; decks of the top level pelta prefix them with its own.

* control lines run from the shifter row to the switches; 40 fF each
xwire_m0    xcore.m0     0 cparasitic c=40f
xwire_m1    xcore.m1     0 cparasitic c=40f
xwire_m2    xcore.m2     0 cparasitic c=40f
xwire_m3    xcore.m3     0 cparasitic c=40f
xwire_m4    xcore.m4     0 cparasitic c=40f
xwire_m5    xcore.m5     0 cparasitic c=40f
xwire_m6    xcore.m6     0 cparasitic c=40f
xwire_m7    xcore.m7     0 cparasitic c=40f
xwire_mb0   xcore.mb0    0 cparasitic c=40f
xwire_mb1   xcore.mb1    0 cparasitic c=40f
xwire_mb2   xcore.mb2    0 cparasitic c=40f
xwire_mb3   xcore.mb3    0 cparasitic c=40f
xwire_mb4   xcore.mb4    0 cparasitic c=40f
xwire_mb5   xcore.mb5    0 cparasitic c=40f
xwire_mb6   xcore.mb6    0 cparasitic c=40f
xwire_mb7   xcore.mb7    0 cparasitic c=40f
xwire_t0    xcore.t0     0 cparasitic c=40f
xwire_t1    xcore.t1     0 cparasitic c=40f
xwire_t2    xcore.t2     0 cparasitic c=40f
xwire_t3    xcore.t3     0 cparasitic c=40f
xwire_t4    xcore.t4     0 cparasitic c=40f
xwire_t5    xcore.t5     0 cparasitic c=40f
xwire_t6    xcore.t6     0 cparasitic c=40f
xwire_t7    xcore.t7     0 cparasitic c=40f
xwire_t8    xcore.t8     0 cparasitic c=40f
xwire_t9    xcore.t9     0 cparasitic c=40f
xwire_t10   xcore.t10    0 cparasitic c=40f
xwire_t11   xcore.t11    0 cparasitic c=40f
xwire_t12   xcore.t12    0 cparasitic c=40f
xwire_t13   xcore.t13    0 cparasitic c=40f
xwire_t14   xcore.t14    0 cparasitic c=40f
xwire_t15   xcore.t15    0 cparasitic c=40f
xwire_t16   xcore.t16    0 cparasitic c=40f
xwire_tb0   xcore.tb0    0 cparasitic c=40f
xwire_tb1   xcore.tb1    0 cparasitic c=40f
xwire_tb2   xcore.tb2    0 cparasitic c=40f
xwire_tb3   xcore.tb3    0 cparasitic c=40f
xwire_tb4   xcore.tb4    0 cparasitic c=40f
xwire_tb5   xcore.tb5    0 cparasitic c=40f
xwire_tb6   xcore.tb6    0 cparasitic c=40f
xwire_tb7   xcore.tb7    0 cparasitic c=40f
xwire_tb8   xcore.tb8    0 cparasitic c=40f
xwire_tb9   xcore.tb9    0 cparasitic c=40f
xwire_tb10  xcore.tb10   0 cparasitic c=40f
xwire_tb11  xcore.tb11   0 cparasitic c=40f
xwire_tb12  xcore.tb12   0 cparasitic c=40f
xwire_tb13  xcore.tb13   0 cparasitic c=40f
xwire_tb14  xcore.tb14   0 cparasitic c=40f
xwire_tb15  xcore.tb15   0 cparasitic c=40f
xwire_tb16  xcore.tb16   0 cparasitic c=40f
xwire_l0    xcore.l0     0 cparasitic c=40f
xwire_l1    xcore.l1     0 cparasitic c=40f
xwire_l2    xcore.l2     0 cparasitic c=40f
xwire_l3    xcore.l3     0 cparasitic c=40f
xwire_lf    xcore.lf     0 cparasitic c=40f
xwire_lb0   xcore.lb0    0 cparasitic c=40f
xwire_lb1   xcore.lb1    0 cparasitic c=40f
xwire_lb2   xcore.lb2    0 cparasitic c=40f
xwire_lb3   xcore.lb3    0 cparasitic c=40f
xwire_lbf   xcore.lbf    0 cparasitic c=40f
* output and bias lines
xwire_vout  vout         0 cparasitic c=100f
xwire_vbp   xcore.vbp    0 cparasitic c=50f
* power control lines run along the shifter row and to the wells
xwire_on    xcore.on     0 cparasitic c=150f
xwire_off   xcore.off    0 cparasitic c=150f
xwire_rel   xcore.release 0 cparasitic c=150f
xwire_hold  xcore.hold   0 cparasitic c=150f
xwire_ready xcore.ready  0 cparasitic c=40f
xwire_vw    xcore.vw     0 cparasitic c=100f
