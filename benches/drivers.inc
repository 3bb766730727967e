* ---------------------------------------------------------------------------
* drivers.inc  Kit inverters from decoder outputs to macro inputs
* ---------------------------------------------------------------------------
* drive<bit> is the bench's ideal copy of decoder word bit <bit>, inverted, as
* the decoder's last stage is an inverter too. 2 kOhm and a kit inverter give
* each macro input a real source impedance and real edges in the transients.
* The DC sweeps of operating points leave them out and hold the macro inputs
* at the decoder's levels directly (design notes, 1.39).
rdrive0  drive0  gate0  2k
xdrive0  msb0    gate0  dvdd 0 sg13g2_inv_1
rdrive1  drive1  gate1  2k
xdrive1  msb1    gate1  dvdd 0 sg13g2_inv_1
rdrive2  drive2  gate2  2k
xdrive2  msb2    gate2  dvdd 0 sg13g2_inv_1
rdrive3  drive3  gate3  2k
xdrive3  msb3    gate3  dvdd 0 sg13g2_inv_1
rdrive4  drive4  gate4  2k
xdrive4  msb4    gate4  dvdd 0 sg13g2_inv_1
rdrive5  drive5  gate5  2k
xdrive5  msb5    gate5  dvdd 0 sg13g2_inv_1
rdrive6  drive6  gate6  2k
xdrive6  msb6    gate6  dvdd 0 sg13g2_inv_1
rdrive7  drive7  gate7  2k
xdrive7  msb7    gate7  dvdd 0 sg13g2_inv_1
rdrive8  drive8  gate8  2k
xdrive8  tap0    gate8  dvdd 0 sg13g2_inv_1
rdrive9  drive9  gate9  2k
xdrive9  tap1    gate9  dvdd 0 sg13g2_inv_1
rdrive10 drive10 gate10 2k
xdrive10 tap2    gate10 dvdd 0 sg13g2_inv_1
rdrive11 drive11 gate11 2k
xdrive11 tap3    gate11 dvdd 0 sg13g2_inv_1
rdrive12 drive12 gate12 2k
xdrive12 tap4    gate12 dvdd 0 sg13g2_inv_1
rdrive13 drive13 gate13 2k
xdrive13 tap5    gate13 dvdd 0 sg13g2_inv_1
rdrive14 drive14 gate14 2k
xdrive14 tap6    gate14 dvdd 0 sg13g2_inv_1
rdrive15 drive15 gate15 2k
xdrive15 tap7    gate15 dvdd 0 sg13g2_inv_1
rdrive16 drive16 gate16 2k
xdrive16 tap8    gate16 dvdd 0 sg13g2_inv_1
rdrive17 drive17 gate17 2k
xdrive17 tap9    gate17 dvdd 0 sg13g2_inv_1
rdrive18 drive18 gate18 2k
xdrive18 tap10   gate18 dvdd 0 sg13g2_inv_1
rdrive19 drive19 gate19 2k
xdrive19 tap11   gate19 dvdd 0 sg13g2_inv_1
rdrive20 drive20 gate20 2k
xdrive20 tap12   gate20 dvdd 0 sg13g2_inv_1
rdrive21 drive21 gate21 2k
xdrive21 tap13   gate21 dvdd 0 sg13g2_inv_1
rdrive22 drive22 gate22 2k
xdrive22 tap14   gate22 dvdd 0 sg13g2_inv_1
rdrive23 drive23 gate23 2k
xdrive23 tap15   gate23 dvdd 0 sg13g2_inv_1
rdrive24 drive24 gate24 2k
xdrive24 tap16   gate24 dvdd 0 sg13g2_inv_1
rdrive25 drive25 gate25 2k
xdrive25 lsb0    gate25 dvdd 0 sg13g2_inv_1
rdrive26 drive26 gate26 2k
xdrive26 lsb1    gate26 dvdd 0 sg13g2_inv_1
rdrive27 drive27 gate27 2k
xdrive27 lsb2    gate27 dvdd 0 sg13g2_inv_1
rdrive28 drive28 gate28 2k
xdrive28 lsb3    gate28 dvdd 0 sg13g2_inv_1
rdrive29 drive29 gate29 2k
xdrive29 lsbf    gate29 dvdd 0 sg13g2_inv_1
