* bitshuntamp supply rejection, referred to the input, at DC and 1 kHz
.param ref=1.0 cm=-0.1
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice

VD D 0 0
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

.control
save v(out) v(ref)

* 1 kHz ripple on VDD at the corner's supply
alter VDD acmag=1
ac lin 1 1k 1k
let psrr_1k_db = 20 * log10(50 / abs(v(out)))
set acplot = $curplot

* DC, supply from 3.0 to 3.6 V
* The sweep runs in steps so that each point starts from the one before and
* only the first needs the slow gmin stepping of the extracted core.
dc VDD 3.0 3.6 0.1
let vout = v(out) - v(ref)
let last = length(vout) - 1
let shift = abs(vout[last] - vout[0]) / 50
let psrr_dc_db = 20 * log10(0.6 / shift)
let psrr_1k_db = {$acplot}.psrr_1k_db

* worse of the two, (a + b - |a - b|) / 2
let psrr_db = (psrr_dc_db + psrr_1k_db - abs(psrr_dc_db - psrr_1k_db)) / 2
print psrr_dc_db psrr_1k_db psrr_db
.endc
.end
