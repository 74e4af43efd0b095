* bitshuntamp output swing and the low end of the linear range
.param ref=1.5 cm=0
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice
.param vd=-100m vout=0 rail=-1
.csparam supply={vdd}

VD D 0 {vd}
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

.control
* low end, REF 1.5 V and 100 mV overdrive
op
let vol_mv = v(out) * 1000
print vol_mv

* high end, REF 0 V
alterparam ref=0
alterparam vd=100m
alterparam vout=$&supply
alterparam rail=1
reset
op
let voh_drop_mv = (v(vdd) - v(out)) * 1000
print voh_drop_mv

* slow ramp up from 0 V at REF 0 V
alterparam vd=-2m
alterparam vout=0
alterparam rail=-1
reset
save v(out) v(inp) v(inn)
dc VD -2m 30m 0.2m
let vin = v(inp) - v(inn)
let vout = v(out)
set wr_singlescale
set wr_vecnames
wrdata swing.dat vin vout
.endc
.end
