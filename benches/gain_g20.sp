* bitshuntamp gain testbench at gain 20: 50 mV differential sweeps at three input and REF levels
.param ref=1.0 cm=-0.0975
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice
.param vout=0.5
.param g20=1

VD D 0 0
XDUT VDD 0 INP INN REF OUT OUT G20 IBIAS bitshuntamp

* Each case keeps OUT on the 1 V span of the gain-50 testbench, which takes
* +-25 mV at gain 20, and both pins inside -0.11 to 1.5 V at every point.
.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(inp) v(inn)

* inputs at -0.0975 V, REF 1.0 V, OUT from 0.5 to 1.5 V
* The lower pin reaches -0.11 V at each end of the sweep.
dc VD -25m 25m 2.5m
let vin = v(inp) - v(inn)
let vout = v(out) - v(ref)
wrdata gain_cm_low.dat vin vout

* inputs at 1.4625 V, REF 0 V, OUT from 0.5 to 1.5 V
* INP ends at 1.5 V and INN at 1.425 V.
alterparam cm=1.4625
alterparam ref=0
reset
dc VD 25m 75m 2.5m
let vin = v(inp) - v(inn)
let vout = v(out) - v(ref)
wrdata gain_cm_high.dat vin vout

* inputs at -0.0975 V, REF 1.5 V, OUT from 1.0 to 2.0 V
alterparam cm=-0.0975
alterparam ref=1.5
alterparam vout=1.0
reset
dc VD -25m 25m 2.5m
let vin = v(inp) - v(inn)
let vout = v(out) - v(ref)
wrdata gain_ref_high.dat vin vout
.endc
.end
