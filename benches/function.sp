* bitshuntamp function testbench
.param ref=1.0 cm=-0.1
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice

* 1 kHz, 10 mV peak differential, and 50 / G times that at gains 100 and 200
* so that OUT stays inside its range
VD D 0 sin(0 {gain > 50 ? 500m / gain : 10m} 1k)
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

.control
save v(out) v(ref) v(inp) v(inn)
tran 5u 5m
let vout = v(out) - v(ref)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata function.dat vout vin
.endc
.end
