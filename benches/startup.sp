* bitshuntamp start-up: VDD ramp in 10 us with 10 mV at the input, at gains 50, 20 and 200
.param ref=1.0 cm=-0.1
.include fixture.inc
.include ../cells/bitshuntamp.spice

* VDD and the gain pins start from 0 V through the ramp instead of the fixture's DC levels
* A gain pin held high is tied to VDD, so it rises with the supply.
VD D 0 10m
XDUT VDDR 0 INP INN REF OUT OUT G1R G0R IBIAS bitshuntamp
VRAMP VDDR 0 pwl(0 0 10u {vdd})
VG1R G1RS 0 pwl(0 0 10u {g1 * vdd})
RG1R G1RS G1R 1k
VG0R G0RS 0 pwl(0 0 10u {g0 * vdd})
RG0R G0RS G0R 1k

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref)

* 140 us records
* The measurement needs OUT settled in the last 20 % of the record, so 140 us
* can still time a start-up up to the 100 us limit after the 10 us ramp.

* gain 50, inputs at -0.1 V, REF 1.0 V
tran 0.1u 140u
let vout = v(out)
let vref = v(ref)
wrdata startup_g50.dat vout vref

* gain 20, inputs at 1.4 V, REF 0 V
alterparam g0=1
alterparam cm=1.4
alterparam ref=0
reset
tran 0.1u 140u
let vout = v(out)
let vref = v(ref)
wrdata startup_g20.dat vout vref

* gain 200, inputs at 1.4 V, REF 0 V
alterparam g1=1
reset
tran 0.1u 140u
let vout = v(out)
let vref = v(ref)
wrdata startup_g200.dat vout vref
.endc
.end
