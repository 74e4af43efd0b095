* bitshuntamp closed-loop response at three output levels

* OUT at 50 mV, 100 mV and at REF
* The common mode puts the lower input at -0.1 V at every level.
.param level=0
.param ref=1.0
.param vset={level == 0 ? 50m : (level == 1 ? 100m : ref)}
.param cm={-0.1 + abs(vset - ref) / (2 * gain)}
.include fixture.inc
.include nodeset.inc
.include servo.inc
.include ../cells/bitshuntamp.spice

VD D SV dc 0 ac 1
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

.control
set wr_singlescale
set wr_vecnames
save v(out) v(target) v(inp) v(inn)
foreach level 0 1 2
  if $level = 0
    set name = out50m
  end
  if $level = 1
    set name = out100m
  end
  if $level = 2
    set name = ref
  end
  alterparam level = $level
  reset
  op
  print v(out) v(inp) v(inn)
  set oplot = $curplot

  ac dec 40 100 100meg
  let vout = v(out)
  let out_dc = unitvec(length(vout)) * {$oplot}.v(out)
  let out_set = unitvec(length(vout)) * {$oplot}.v(target)
  wrdata ac_{$name}.dat vout out_dc out_set
end
.endc
.end
