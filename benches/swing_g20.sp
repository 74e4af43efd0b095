* bitshuntamp output high at gain 20
* REF at 0 V and an input that asks for VDD + 0.1 V at OUT, the lower pin at 0 V
.param ref=0 vd={(vdd + 0.1) / gain} cm={vd / 2}
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice
.param g1=0 g0=1
.param vout={vdd} rail=1

VD D 0 {vd}
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

.control
op
print v(inp) v(inn)
let voh_drop_mv = (v(vdd) - v(out)) * 1000
print voh_drop_mv
.endc
.end
