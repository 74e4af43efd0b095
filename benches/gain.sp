* bitshuntamp gain testbench: differential sweeps over 1 V of OUT at three input and REF levels
.param ref=1.0 cm=-0.1
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice
.param vout=0.5

* one sweep along a path through the three cases
* The pwl lists hold both ends, since a pwl of a B source extrapolates
* beyond its last points. ngspice takes only literal points in such a pwl, so
* the input and common-mode paths are scaled outside it.
* Points 0 to 20, 40 to 60 and 80 to 100 are the cases, and the points
* between them move REF, the common mode and the input together so that OUT
* stays inside its range. The input spans 20 mV at gain 50 and 50 / G times
* that at gain G, so that OUT covers the same 1 V in every case.
* case 1: inputs at -0.1 V, REF 1.0 V, OUT from 0.5 to 1.5 V
* case 2: inputs near 1.5 V, REF 0 V, from +10 mV (at gain 50) so that OUT
*   covers the same 0.5 to 1.5 V span with REF at 0 V. INP ends at 1.5 V.
* case 3: inputs at -0.1 V, REF 1.5 V, OUT from 1.0 to 2.0 V
.param path=1
.param span={10m * 50 / gain}
.param cm_high={1.5 - 1.5 * span - cm}
VPATH P 0 0
BD D 0 V={span} * pwl(v(P), 0,-1, 20,1, 40,1, 60,3, 80,-1, 100,1)
BCMSHIFT CMSHIFT 0 V={cm_high} * pwl(v(P), 0,0, 20,0, 40,1, 60,1, 80,0, 100,0)
BREFSHIFT REFSHIFT 0 V=pwl(v(P), 0,0, 20,0, 40,-1.0, 60,-1.0, 80,0.5, 100,0.5)
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(inp) v(inn) v(d)
dc VPATH 0 100 1
let vin = v(inp) - v(inn)
let vout = v(out) - v(ref)
let vd = v(d)
set path = $curplot

setplot new
let sweep = {$path}.vd[0,20]
let vin = {$path}.vin[0,20]
let vout = {$path}.vout[0,20]
wrdata gain_cm_low.dat vin vout

setplot new
let sweep = {$path}.vd[40,60]
let vin = {$path}.vin[40,60]
let vout = {$path}.vout[40,60]
wrdata gain_cm_high.dat vin vout

setplot new
let sweep = {$path}.vd[80,100]
let vin = {$path}.vin[80,100]
let vout = {$path}.vout[80,100]
wrdata gain_ref_high.dat vin vout
.endc
.end
