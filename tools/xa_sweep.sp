* bitshuntamp gain error against the level of XA and XB, inputs at -0.1 V
.param ref=1.0 cm=-0.1
.include ../benches/fixture.inc
.include ../benches/nodeset.inc
.include ../cells/bitshuntamp.spice

VD D 0 0
XDUT VDD 0 INP INN REF OUT OUT 0 IBIAS bitshuntamp

* A current pushed into VBNC moves the cascode gates, and XA and XB follow.
* It only serves this sweep, so it is placed here and not in the bias block.
ISHIFT 0 xdut.vbnc dc 0

.control
foreach shift -4u -3u -2u -1u 0 1u 2u 3u 4u
  alter ISHIFT dc=$shift
  echo "shift = $shift"

  * drains and margins with no differential input
  op
  let xa_mv = 1000 * v(xdut.xa)
  let t1_margin_mv = 1000 * (v(xdut.xcore.s1p) - v(xdut.xa) - @n.xdut.xcore.xm1p.nsg13_hv_pmos[vdss])
  let sink_margin_mv = 1000 * (v(xdut.xa) - v(xdut.xsum.sa) - @n.xdut.xsum.xmsa.nsg13_hv_nmos[vdss])
  print xa_mv t1_margin_mv sink_margin_mv

  * end-point gain over +-10 mV
  dc VD -10m 10m 20m
  let error_pct = 100 * abs((v(out)[1] - v(out)[0]) / 0.02 / 50 - 1)
  print error_pct
end
.endc
.end
