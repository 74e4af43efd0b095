* bitshuntamp output swing and the low end of the linear range
.param ref=1.5 cm=0
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice

VD D 0 -100m
XDUT VDD 0 INP INN REF OUT OUT G20 IBIAS bitshuntamp

.control
* low end, REF 1.5 V and 100 mV overdrive
op
let vol_mv = v(out) * 1000
print vol_mv

* high end, REF 0 V
alter VREF dc=0
alter VD dc=100m
op
let voh_drop_mv = (v(vdd) - v(out)) * 1000
print voh_drop_mv

* slow ramp up from 0 V at REF 0 V
save v(out) v(inp) v(inn)
dc VD -2m 30m 0.2m
let vin = v(inp) - v(inn)
let vout = v(out)
set wr_singlescale
set wr_vecnames
wrdata swing.dat vin vout
.endc
.end
