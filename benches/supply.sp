* bitshuntamp supply current, taken from a transient after settling
.param ref=1.0 cm=-0.1
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice

VD D 0 0
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

.control
save i(VDD)
tran 1u 100u
meas tran idd avg i(VDD) from=80u to=100u
let idd_ma = -idd * 1000
print idd_ma
.endc
.end
