* bitshuntamp gain switching under the proof's sine
.param ref=1.0 cm=-0.1
.csparam supply={vdd}
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice

* 1 kHz, 10 mV peak differential
VD D 0 sin(0 10m 1k)
XDUT VDD 0 INP INN REF OUT OUT G20 IBIAS bitshuntamp

.control
save v(out) v(ref) v(inp) v(inn) v(g20)

* G20 up at the input's positive peak and down at its negative peak
* Switching at the peaks gives the largest jump in OUT, 30 times 10 mV.
alter @VG20[pulse] = [ 0 $&supply 0.25m 20n 20n 0.5m 2m 1 ]
tran 0.1u 1.25m 0 0.1u
let vout = v(out) - v(ref)
let vin = v(inp) - v(inn)
let g20 = v(g20)
set wr_singlescale
set wr_vecnames
wrdata switch.dat vout vin g20
.endc
.end
