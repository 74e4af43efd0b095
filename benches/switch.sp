* bitshuntamp gain switching under the proof's sine and at the output's ends

* cases by index
* 0: the proof's sine, REF 1.0 V, G20 up at 2 us and down at 12 us
* 1, 2: REF 0 V, OUT at 0.1 V, G20 raised or lowered at 0.5 us
* 3: REF 0 V, OUT at VDD - 0.3 V, G20 raised
* 4: REF 0 V, G20 lowered so that OUT goes to VDD - 0.3 V
* Lowering G20 with OUT at VDD - 0.3 V would ask for 2.5 times that level,
* so case 4 starts at 0.4 (VDD - 0.3 V) instead.
.param case=0
.param ref={case == 0 ? 1.0 : 0}
.param cm={case == 0 ? -0.1 : 0}
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice
.param g20={case == 2 || case == 4 ? 1 : 0}
.param level={case == 0 ? 0 : (case <= 2 ? 0.1 : (case == 3 ? vdd - 0.3 : 0.4 * (vdd - 0.3)))}
.param vd={level / gain}
.param vout={case == 0 ? ref + 0.5 : level}
.csparam supply={vdd}

* The sine keeps the proof's 1 kHz, 10 mV peak, REF and common mode, and G20
* still changes at a peak, where the jump in OUT is largest. Its phase puts
* the peak at 7 us, between the edges at 2 and 12 us, where the input is
* within 0.05 % of its peak. OUT jumps down by 0.3 V at the first edge and
* back up at the second, with 10 us to settle after each.
VD D 0 sin({vd} {case == 0 ? 10m : 0} 1k 0 0 87.48)
XDUT VDD 0 INP INN REF OUT OUT G20 IBIAS bitshuntamp

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(inp) v(inn) v(g20)
foreach case 0 1 2 3 4
  if $case = 0
    set name = sine
  end
  if $case = 1
    set name = low_rise
  end
  if $case = 2
    set name = low_fall
  end
  if $case = 3
    set name = top_rise
  end
  if $case = 4
    set name = top_fall
  end
  alterparam case = $case
  reset

  * G20 through 1 kOhm with 20 ns edges
  if $case = 0
    alter @VG20[pulse] = [ 0 $&supply 2u 20n 20n 10u 1 ]
    tran 20n 22u 0 20n
  end
  if $case = 1
    alter @VG20[pulse] = [ 0 $&supply 0.5u 20n 20n 1 2 ]
  end
  if $case = 2
    alter @VG20[pulse] = [ $&supply 0 0.5u 20n 20n 1 2 ]
  end
  if $case = 3
    alter @VG20[pulse] = [ 0 $&supply 0.5u 20n 20n 1 2 ]
  end
  if $case = 4
    alter @VG20[pulse] = [ $&supply 0 0.5u 20n 20n 1 2 ]
  end
  if $case > 0
    tran 20n 10.5u 0 20n
  end
  let vout = v(out) - v(ref)
  let vin = v(inp) - v(inn)
  let g20 = v(g20)
  wrdata switch_{$name}.dat vout vin g20
end
.endc
.end
