* bitshuntamp offset testbench: inputs at 0 V, REF 1.0 V
.param ref=1.0 cm=0
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice

VD D 0 0
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

.control
op
let vos_mv = abs(v(out) - v(ref)) / 50 * 1000
let vos_signed_mv = (v(out) - v(ref)) / 50 * 1000
print vos_mv vos_signed_mv
.endc
.end
