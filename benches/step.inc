* input step with OUT held at either rail, the body of step.sp and step_deep.sp

* OUT rests at its floor (REF 0 V) and steps to 1.0 V, or at its top (REF
* 1.5 V) and steps to 2.0 V, at the two gains that G1 selects with G0 low
* and high (the deck's g1: 0 for gains 50 and 20, 1 for 100 and 200). Before the edge the input holds
* OUT at the rail with -20 mV at the floor, or asks for VDD + 2.0 V at the
* top, with the common mode at 0 V. The deep cases use the largest
* differential that the pins allow instead (INP and INN at 1.5 V and
* -0.11 V, common mode 0.695 V throughout). The input before the step is DC,
* so the operating point is the settled overload.
.param top=0
.param ref={top == 1 ? 1.5 : 0}
.param cm={deep == 1 ? 0.695 : 0}
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice
.param vout={top == 1 ? vdd - 0.1 : 0} rail={top == 1 ? 1 : -1}
.param out_after={top == 1 ? 2.0 : 1.0}
.param vd_deep={top == 1 ? 1.61 : -1.61}
.param vd_before={deep == 1 ? vd_deep : (top == 1 ? (vdd + 2.0 - ref) / gain : -20m)}
.param vd_after={(out_after - ref) / gain}

* 5 ns edge at 0.1 us
VD D 0 pwl(0 {vd_before} 0.1u {vd_before} 0.105u {vd_after})
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

* 10 TOhm on each bank's node
* Without the Y clamps (the clamps_removed fault) Y rails to VDD at the floor,
* the bank switches onto Y turn off and their nodes float. gmin and source
* stepping then fail and ngspice falls back to a transient operating point,
* which the measurement refuses. The resistors keep that operating point a
* true one. With the clamps in place each draws about 0.2 pA.
RYC1 xdut.xout.yc1 0 10T
RYC2 xdut.xout.yc2 0 10T
RYC3 xdut.xout.yc3 0 10T

* records of 4 us
* OUT stays within 20 mV of its level from at most 1.71 us after the edge
* (deep step from the floor at gain 20, ss_3v0_125), so the last 20 % of the
* record, where the measurement reads how far OUT is from its level, is
* settled.
* Without the Y clamps or the fold-node catches OUT is still away from its
* level there, and the step_end rows fail. The time step is at most 50 ns
* and the edge sets finer ones. A 10 ns limit moved no delay by more than
* 1 ns (ss_3v0_125).
.param pins_g1=0
.csparam deep_case={deep} high_gains={pins_g1}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(inps) v(inns) v(g1) v(g0) v(vdd) v(xdut.xout.yc1) v(xdut.xout.yc2) v(xdut.xout.yc3)
+ v(xdut.xout.yp)
foreach top 0 1
  if $top = 0
    set level = floor
  else
    set level = top
  end
  if deep_case = 1
    set level = deep_{$level}
  end
  foreach g0 0 1
    if high_gains = 0
      if $g0 = 0
        set name = {$level}_g50
      else
        set name = {$level}_g20
      end
    else
      if $g0 = 0
        set name = {$level}_g100
      else
        set name = {$level}_g200
      end
    end
    alterparam top = $top
    alterparam g1 = $&high_gains
    alterparam g0 = $g0
    reset
    tran 10n 4u 0 50n

    * vin at the source, whose edge is 24 to 28 ns ahead of the pins
    let vout = v(out)
    let vin = v(inps) - v(inns)
    let vref = v(ref)
    let g1 = v(g1)
    let g0 = v(g0)
    let vsupply = v(vdd)
    let yc1 = v(xdut.xout.yc1)
    let yc2 = v(xdut.xout.yc2)
    let yc3 = v(xdut.xout.yc3)
    let yp = v(xdut.xout.yp)
    wrdata step_{$name}.dat vout vin vref g1 g0 vsupply yc1 yc2 yc3 yp
  end
end
.endc
