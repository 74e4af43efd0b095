* bitshuntamp start-up: VDD ramp in 10 us with 10 mV at the input
.param ref=1.0 cm=-0.1
.include fixture.inc
.include ../cells/bitshuntamp.spice

* VDD starts from 0 V through the ramp instead of the fixture's DC level
VD D 0 10m
XDUT VDDR 0 INP INN REF OUT OUT G20 IBIAS bitshuntamp
VRAMP VDDR 0 pwl(0 0 10u {vdd})

.control
save v(out) v(ref)
tran 0.1u 300u
let vout = v(out)
let vref = v(ref)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vout vref
.endc
.end
