* bitshuntamp gain switching under the proof's sine and after a full-range step

* case 0: the proof's sine, REF 1.0 V, G0 up at 0.5 us and down at 6 us
* (gain 50 to 20 and back)
* cases 1 to 12: OUT stepped at 0.2 us from VDD - 0.3 V to 0.1 V (down) or
* back (up), then the gain lowered 1.5 us later, into gain 20 from each
* other gain and out of gain 200 into each other gain. A step up runs with
* REF at 0 V and a step down with REF at 1.5 V, so that OUT stays inside its
* range at the lower gain. Gain 50 to 20 also runs the other two.
.param case=0
.param ref=1.0
.param cm={case == 0 ? -0.1 : 0}
.include fixture.inc
.include nodeset.inc

* relative tolerance 1e-3 instead of 1e-4
* It takes about a quarter off the run, the longest of every testbench. At
* ss_3v0_m40 and ss_3v0_125 the excursions moved by 0.2 mV and the settling
* times by 11 ns at most.
.option reltol=1e-3
.include ../cells/bitshuntamp.spice
.param falls=0 rises=0
.param level={case == 0 ? 0 : (falls == 1 ? 0.1 : vdd - 0.3) - ref}
.param jump={(falls - rises) * (vdd - 0.4)}
.param vd={level / gain} vd_jump={jump / gain}
.param vout={case == 0 ? ref + 0.5 : ref + level + jump}
.csparam supply={vdd}

* The sine keeps the proof's 1 kHz, 10 mV peak, REF and common mode, and the
* gain still changes near a peak, where the jump in OUT is largest. Its phase puts
* the peak midway between the edges at 0.5 and 6 us, where the input is
* within 0.02 % of its peak. OUT jumps down by 0.3 V at the first edge and
* back up at the second.
VD D DJ sin({vd} {case == 0 ? 10m : 0} 1k 0 0 88.83)
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

* input step of cases 1 to 12, 5 ns at 0.2 us
* OUT may still be settling from the step when the gain changes, so the
* measurement takes OUT's offset at the first gain from the DC start before
* the step.
VJUMP DJ 0 pwl(0 {vd_jump} 0.2u {vd_jump} 0.205u 0)

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(inp) v(inn) v(g1) v(g0) v(vdd) v(xdut.xout.yc1) v(xdut.xout.yc2)
+ v(xdut.xout.yc3) v(xdut.xout.yp)

* cases 1 to 12: first gain, gain after the change, REF and direction
set names = ( g50_g20_up g50_g20_down g100_g20_up g100_g20_down g200_g20_up g200_g20_down
+ g200_g50_up g200_g50_down g200_g100_up g200_g100_down g50_g20_down_ref0 g50_g20_up_ref1v5 )
set from1 = ( 0 0 1 1 1 1 1 1 1 1 0 0 )
set from0 = ( 0 0 0 0 1 1 1 1 1 1 0 0 )
set to1 = ( 0 0 0 0 0 0 0 0 1 1 0 0 )
set to0 = ( 1 1 1 1 1 1 0 0 0 0 1 1 )
set refs = ( 0 1.5 0 1.5 0 1.5 0 1.5 0 1.5 0 1.5 )
set downs = ( 0 1 0 1 0 1 0 1 0 1 1 0 )

* pins through 1 kOhm with 20 ns edges
* Every edge is followed by 5.5 us, so that a settling time up to the
* 4.3 us limit falls inside the first 80 % of it. The time step is at
* most 50 ns, which takes 40 % off the run. A 20 ns limit read the worst
* excursion 1.1 mV higher (41.6 against 40.6 mV, ss_3v0_125) and no
* settling time more than 10 ns longer.
foreach case 0 1 2 3 4 5 6 7 8 9 10 11 12
  alterparam case = $case
  if $case = 0
    set name = sine
    reset
    alter @VG0[pulse] = [ 0 $&supply 0.5u 20n 20n 5.48u 1 ]
    tran 20n 11.5u 0 50n
  else
    set name = step_$names[$case]
    alterparam ref = $refs[$case]
    alterparam falls = $downs[$case]
    let up = 1 - $downs[$case]
    alterparam rises = $&up
    alterparam g1 = $from1[$case]
    alterparam g0 = $from0[$case]
    reset
    let pin1a = $from1[$case] * supply
    let pin1b = $to1[$case] * supply
    let pin0a = $from0[$case] * supply
    let pin0b = $to0[$case] * supply
    alter @VG1[pulse] = [ $&pin1a $&pin1b 1.7u 20n 20n 1 2 ]
    alter @VG0[pulse] = [ $&pin0a $&pin0b 1.7u 20n 20n 1 2 ]
    tran 20n 7.2u 0 50n
  end
  let vout = v(out) - v(ref)
  let vin = v(inp) - v(inn)
  let g1 = v(g1)
  let g0 = v(g0)
  let vsupply = v(vdd)
  let yc1 = v(xdut.xout.yc1)
  let yc2 = v(xdut.xout.yc2)
  let yc3 = v(xdut.xout.yc3)
  let yp = v(xdut.xout.yp)
  wrdata switch_{$name}.dat vout vin g1 g0 vsupply yc1 yc2 yc3 yp
end
.endc
.end
