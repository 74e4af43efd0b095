* bitshuntamp CMRR testbench: common mode swept from -0.1 to 1.5 V, and AC at -0.1 V
.param ref=1.0 cm=-0.1
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice

VD D 0 0
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(cm)

* common-mode response at 1 and 10 kHz, inputs at -0.1 V
alter VCM acmag=1
ac dec 1 1k 10k
let vout_cm = v(out) - v(ref)
set cmplot = $curplot

* differential response at the same frequencies
* CMRR is the differential gain over the common-mode gain, so we divide by the
* gain measured here rather than by 50. It keeps each sample's own gain error
* and the roll-off at 10 kHz out of the figure.
alter VCM acmag=0
alter VD acmag=1
ac dec 1 1k 10k
let vout_dm = v(out) - v(ref)
let vout_cm = {$cmplot}.vout_cm
wrdata cmrr_ac.dat vout_cm vout_dm

* DC sweep over the whole range
dc VCM -0.1 1.5 0.05
let vcm = v(cm)
let vout = v(out) - v(ref)
wrdata cmrr.dat vcm vout
.endc
.end
