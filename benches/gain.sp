* bitshuntamp gain testbench: 20 mV differential sweeps at three input and REF levels
.param ref=1.0 cm=-0.1
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice
.param vout=0.5

VD D 0 0
XDUT VDD 0 INP INN REF OUT OUT G20 IBIAS bitshuntamp

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(inp) v(inn)

* inputs at -0.1 V, REF 1.0 V, OUT from 0.5 to 1.5 V
dc VD -10m 10m 1m
let vin = v(inp) - v(inn)
let vout = v(out) - v(ref)
wrdata gain_cm_low.dat vin vout

* inputs at 1.485 V, REF 0 V
* The sweep starts at +10 mV because OUT can't go below REF 0 V, so OUT
* covers the same 0.5 to 1.5 V span as above. The common mode sits 15 mV
* under the top of the pin range, so INP ends at 1.5 V.
alterparam cm=1.485
alterparam ref=0
reset
dc VD 10m 30m 1m
let vin = v(inp) - v(inn)
let vout = v(out) - v(ref)
wrdata gain_cm_high.dat vin vout

* inputs at -0.1 V, REF 1.5 V, OUT from 1.0 to 2.0 V
alterparam cm=-0.1
alterparam ref=1.5
alterparam vout=1.0
reset
dc VD -10m 10m 1m
let vin = v(inp) - v(inn)
let vout = v(out) - v(ref)
wrdata gain_ref_high.dat vin vout
.endc
.end
