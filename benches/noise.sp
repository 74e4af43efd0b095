* bitshuntamp noise testbench: input noise density at 10 kHz and 100 Hz
.param ref=1.0 cm=-0.1
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice

VD D 0 dc 0 ac 1
XDUT VDD 0 INP INN REF OUT OUT G20 IBIAS bitshuntamp

.control
noise v(out) VD lin 1 10k 10k
let en_10k_nv = inoise_spectrum * 1e9
print en_10k_nv
noise v(out) VD lin 1 100 100
let en_100_nv = inoise_spectrum * 1e9
print en_100_nv
.endc
.end
