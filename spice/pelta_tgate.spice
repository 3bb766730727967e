* ---------------------------------------------------------------------------
* pelta_tgate.spice  HV transmission gate for string taps
* ---------------------------------------------------------------------------
* The defaults suit the tap and mux switches, which carry no DC current. The
* MSB switches pass the ISB string current and override the widths and
* finger counts.
.subckt pelta_tgate a b en enb avdd avss wn=2u wp=4u ngn=1 ngp=1

* tap size: under 2.6 kOhm up to 1.97 V at ss, -40 C, AVDD 3.0 V
xn a en  b avss sg13_hv_nmos w={wn} l=0.45u ng={ngn}
* PMOS twice the NMOS width to hold the upper taps
xp a enb b avdd sg13_hv_pmos w={wp} l=0.4u  ng={ngp}

.ends pelta_tgate
