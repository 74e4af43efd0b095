* bitshuntamp headroom of T1 and the sinks at the lowest gate voltage, and of the bias legs
* INN sits at -0.11 V and INP at -0.1 V, so OUT is near 1.5 V.
.param ref=1.0 cm=-0.105
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice

VD D 0 10m
XDUT VDD 0 INP INN REF OUT OUT 0 IBIAS bitshuntamp

.control
op

* margins, Vds minus the model's vdss
let t1p = v(xdut.xcore.s1p) - v(xdut.xa) - @n.xdut.xcore.xm1p.nsg13_hv_pmos[vdss]
let t1n = v(xdut.xcore.s1n) - v(xdut.xb) - @n.xdut.xcore.xm1n.nsg13_hv_pmos[vdss]
let ska = v(xdut.xa) - v(xdut.xsum.sa) - @n.xdut.xsum.xmsa.nsg13_hv_nmos[vdss]
let skb = v(xdut.xb) - v(xdut.xsum.sb) - @n.xdut.xsum.xmsb.nsg13_hv_nmos[vdss]

let bn2 = v(xdut.xbias.c2) - @n.xdut.xbias.xmn2.nsg13_hv_nmos[vdss]
let bn3 = v(xdut.xbias.c3) - @n.xdut.xbias.xmn3.nsg13_hv_nmos[vdss]

* worse of each pair, (a + b - |a - b|) / 2
let t1_margin_mv = 500 * (t1p + t1n - abs(t1p - t1n))
let sink_margin_mv = 500 * (ska + skb - abs(ska - skb))
let bias_margin_mv = 500 * (bn2 + bn3 - abs(bn2 - bn3))
print t1_margin_mv sink_margin_mv bias_margin_mv
.endc
.end
