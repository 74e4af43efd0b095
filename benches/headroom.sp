* bitshuntamp headroom of T1 and the sinks at the lowest gate voltage, and of the bias legs
* INN sits at -0.11 V and INP at -0.1 V, so OUT is near 1.5 V.
.param ref=1.0 cm=-0.105
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice

VD D 0 10m
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

* replicas
* Each replica copies one device's size and is driven from the net voltages
* around that device, so its vdss is the device's own. The drawn core is
* extracted one device a finger under other names, so its devices can't be
* probed by name, while its labelled nets can. Sizes follow the cells.
.subckt replica_pmos D G S B w=1u l=1u ng=1
ED DR 0 D 0 1
EG GR 0 G 0 1
ES SR 0 S 0 1
EB BR 0 B 0 1
XM DR GR SR BR sg13_hv_pmos w={w} l={l} ng={ng}
.ends replica_pmos
.subckt replica_nmos D G S B w=1u l=1u ng=1
ED DR 0 D 0 1
EG GR 0 G 0 1
ES SR 0 S 0 1
EB BR 0 B 0 1
XM DR GR SR BR sg13_hv_nmos w={w} l={l} ng={ng}
.ends replica_nmos

XR1P xdut.xa INP xdut.xcore.s1p xdut.tail1 replica_pmos w=2400u l=6u ng=120
XR1N xdut.xb INN xdut.xcore.s1n xdut.tail1 replica_pmos w=2400u l=6u ng=120
XRSA xdut.xa xdut.vbn xdut.xsum.sa 0 replica_nmos w=8640u l=2.8u ng=240
XRSB xdut.xb xdut.vbn xdut.xsum.sb 0 replica_nmos w=8640u l=2.8u ng=240
XRN2 xdut.xbias.c2 IBIAS 0 0 replica_nmos w=10u l=4u
XRN3 xdut.xbias.c3 IBIAS 0 0 replica_nmos w=10u l=4u

.control
op

* margins, Vds minus the replica's vdss
let t1p = v(xdut.xcore.s1p) - v(xdut.xa) - @n.xr1p.xm.nsg13_hv_pmos[vdss]
let t1n = v(xdut.xcore.s1n) - v(xdut.xb) - @n.xr1n.xm.nsg13_hv_pmos[vdss]
let ska = v(xdut.xa) - v(xdut.xsum.sa) - @n.xrsa.xm.nsg13_hv_nmos[vdss]
let skb = v(xdut.xb) - v(xdut.xsum.sb) - @n.xrsb.xm.nsg13_hv_nmos[vdss]
let bn2 = v(xdut.xbias.c2) - @n.xrn2.xm.nsg13_hv_nmos[vdss]
let bn3 = v(xdut.xbias.c3) - @n.xrn3.xm.nsg13_hv_nmos[vdss]

* worse of each pair, (a + b - |a - b|) / 2
let t1_margin_mv = 500 * (t1p + t1n - abs(t1p - t1n))
let sink_margin_mv = 500 * (ska + skb - abs(ska - skb))
let bias_margin_mv = 500 * (bn2 + bn3 - abs(bn2 - bn3))
print t1_margin_mv sink_margin_mv bias_margin_mv
.endc
.end
