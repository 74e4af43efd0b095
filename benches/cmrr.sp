* bitshuntamp CMRR testbench: common mode from -0.1 to 1.5 V, no differential input
.param ref=1.0 cm=0
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice

VD D 0 0
XDUT VDD 0 INP INN REF OUT OUT G20 IBIAS bitshuntamp

.control
save v(out) v(ref) v(cm)
dc VCM -0.1 1.5 0.05
let vcm = v(cm)
let vout = v(out) - v(ref)
set wr_singlescale
set wr_vecnames
wrdata cmrr.dat vcm vout
.endc
.end
