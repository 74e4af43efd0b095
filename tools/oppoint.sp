* bitshuntamp operating points for tools/nodeset.py: the fixture's levels, then one step along each of cm, ref, OUT and the gain pins
.param ref=1.0 cm=-0.1 vd=0
.include ../benches/fixture.inc
.include ../cells/bitshuntamp.spice

VD D 0 {vd}
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

* catches and floor off
* From an all-zero start the sixth point failed at ss_3v0_m40 unless the
* catches or the floor's sources were left out. Every point has them off.
.nodeset v(xdut.xsum.ca)=0 v(xdut.xsum.cb)=0 v(xdut.xsum.pf)={vdd}
* T1's tail a threshold above the inputs, where T1 conducts and its boost is off
.nodeset v(xdut.tail1)={cm + 0.9}
* OUT where the loop puts it, inside its swing
* Without it the OUT 2.0 V point at ss_rbcs_3v0_m40 failed every gmin and
* source stepping, once the estimated loads on XA and XB were gone.
.nodeset v(out)={min(max(ref + gain * vd, 0.02), vdd - 0.15)}

* Each point after the first moves one of them and keeps OUT at 1.0 V
* where it can, both pins inside -0.11 to 1.5 V. The last two overdrive the
* input so that OUT rests at either end.
.control
set filetype=ascii
op
write base.raw

alterparam cm=1.48
reset
op
write cm.raw

alterparam cm=-0.09
alterparam ref=0
alterparam vd=20m
reset
op
write ref_low.raw

alterparam ref=1.5
alterparam vd=-10m
reset
op
write ref_high.raw

alterparam cm=-0.08
alterparam ref=1.0
alterparam vd=20m
reset
op
write out_high.raw

alterparam cm=-0.1
alterparam vd=-16m
reset
op
write out_low.raw

alterparam g0=1
alterparam vd=0
reset
op
write g20.raw

alterparam cm=-0.075
alterparam vd=50m
reset
op
write g20_out.raw

alterparam g1=1
alterparam g0=0
alterparam cm=-0.1
alterparam vd=0
reset
op
write g100.raw

alterparam g0=1
reset
op
write g200.raw

alterparam vd=2.5m
reset
op
write g200_out.raw

* OUT held at its floor and at its top by the Y clamps
alterparam g1=0
alterparam g0=0
alterparam cm=0
alterparam ref=0
alterparam vd=-1m
reset
op
write floor.raw

alterparam ref=1.5
alterparam vd=40m
reset
op
write top.raw
.endc
.end
