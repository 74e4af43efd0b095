* bitshuntamp gain changes: every ordered pair of the four gains once, DC inputs, REF 0 V

* gains in order: 50, 20, 50, 100, 50, 200, 20, 100, 20, 200, 100, 200, 50
* Each change comes 5.5 us after the last, so that a settling time up to the
* 4.3 us limit falls inside the first 80 % of its segment. Four changes move
* both pins (50 to 200, 20 to 100, 100 to 20, 200 to 50), and G1 leads G0
* by 5 ns in one case and lags it in the other.
* case 0: OUT at VDD - 0.3 V at gain 200, G1 leading
* case 1: OUT at 0.05 V at gain 20, G1 lagging
.param case=0
.param ref=0 cm=0
.include fixture.inc
.include nodeset.inc
.option reltol=1e-3
.include ../cells/bitshuntamp.spice
.param vd={case == 0 ? (vdd - 0.3) / 200 : 0.05 / 20}
.param vout={50 * vd}
.param skew={case == 0 ? -5n : 5n}
.param period=5.5u edge=0.2u

VD D 0 {vd}
XDUT VDD 0 INP INN REF OUT OUT G1P G0P IBIAS bitshuntamp

* pins through 1 kOhm with 20 ns edges
VG1P G1S2 0 pwl(0 0
+ {2 * period + edge + skew} 0 {2 * period + edge + 20n + skew} {vdd}
+ {3 * period + edge + skew} {vdd} {3 * period + edge + 20n + skew} 0
+ {4 * period + edge + skew} 0 {4 * period + edge + 20n + skew} {vdd}
+ {5 * period + edge + skew} {vdd} {5 * period + edge + 20n + skew} 0
+ {6 * period + edge + skew} 0 {6 * period + edge + 20n + skew} {vdd}
+ {7 * period + edge + skew} {vdd} {7 * period + edge + 20n + skew} 0
+ {8 * period + edge + skew} 0 {8 * period + edge + 20n + skew} {vdd}
+ {11 * period + edge + skew} {vdd} {11 * period + edge + 20n + skew} 0)
VG0P G0S2 0 pwl(0 0
+ {0 * period + edge} 0 {0 * period + edge + 20n} {vdd}
+ {1 * period + edge} {vdd} {1 * period + edge + 20n} 0
+ {4 * period + edge} 0 {4 * period + edge + 20n} {vdd}
+ {6 * period + edge} {vdd} {6 * period + edge + 20n} 0
+ {7 * period + edge} 0 {7 * period + edge + 20n} {vdd}
+ {9 * period + edge} {vdd} {9 * period + edge + 20n} 0
+ {10 * period + edge} 0 {10 * period + edge + 20n} {vdd}
+ {11 * period + edge} {vdd} {11 * period + edge + 20n} 0)
RG1P G1S2 G1P 1k
RG0P G0S2 G0P 1k

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(inp) v(inn) v(g1p) v(g0p) v(vdd) v(xdut.xout.yc1) v(xdut.xout.yc2)
+ v(xdut.xout.yc3) v(xdut.xout.yp)
foreach case 0 1
  if $case = 0
    set name = sequence_top_lead
  else
    set name = sequence_low_lag
  end
  alterparam case = $case
  reset

  * time step at most 50 ns, as in the switch testbench
  tran 20n 66.2u 0 50n
  let vout = v(out) - v(ref)
  let vin = v(inp) - v(inn)
  let g1 = v(g1p)
  let g0 = v(g0p)
  let vsupply = v(vdd)
  let yc1 = v(xdut.xout.yc1)
  let yc2 = v(xdut.xout.yc2)
  let yc3 = v(xdut.xout.yc3)
  let yp = v(xdut.xout.yp)
  wrdata switch_{$name}.dat vout vin g1 g0 vsupply yc1 yc2 yc3 yp
end
.endc
.end
