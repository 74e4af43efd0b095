* bitshuntamp common-mode depth below ground: gain from a +-5 mV step at each input level
.param ref=1.0 cm=0
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice

VD D 0 5m
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(inp) v(inn) v(cm)

* common mode from 0 V down to -0.7 V at +5 mV
dc VCM 0 -0.7 -5m
let vin_pos = v(inp) - v(inn)
let vout_pos = v(out) - v(ref)
set positive = $curplot

* the same sweep at -5 mV
alter VD dc=-5m
dc VCM 0 -0.7 -5m
let vcm = v(cm)
let vin_neg = v(inp) - v(inn)
let vout_neg = v(out) - v(ref)
let vin_pos = {$positive}.vin_pos
let vout_pos = {$positive}.vout_pos
wrdata cmdepth.dat vcm vin_pos vout_pos vin_neg vout_neg
.endc
.end
