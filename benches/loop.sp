* bitshuntamp loop gain by Tian's probe between OUT and SENSE at five output levels

* OUT at 50, 100 and 250 mV, at REF, and at VDD - 0.3 V with REF at 0
* The common mode puts the lower input at -0.1 V at every level, inside the
* pins' -0.11 V limit.
.param level=0
.param ref={level == 4 ? 0 : 1.0}
.param vset={level == 0 ? 50m : (level == 1 ? 100m : (level == 2 ? 250m : (level == 3 ? ref : vdd - 0.3)))}
.param cm={-0.1 + abs(vset - ref) / (2 * gain)}
.include fixture.inc
.include nodeset.inc
.include servo.inc
.include ../cells/bitshuntamp.spice

VD D SV 0
XDUT VDD 0 INP INN REF OUT SENSE G1 G0 IBIAS bitshuntamp

* probe: VT in series, IT into the SENSE side
VT SENSE OUT dc 0 ac 0
IT 0 SENSE dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(sense) v(target) v(inp) v(inn) i(VT)
foreach level 0 1 2 3 4
  if $level = 0
    set name = out50m
  end
  if $level = 1
    set name = out100m
  end
  if $level = 2
    set name = out250m
  end
  if $level = 3
    set name = ref
  end
  if $level = 4
    set name = high
  end
  alterparam level = $level
  reset
  op
  print v(out) v(inp) v(inn)
  set oplot = $curplot

  * voltage injection, then current injection
  alter VT acmag=1
  alter IT acmag=0
  ac dec 20 10 1g
  let tv = -v(out) / v(sense)
  set vplot = $curplot
  alter VT acmag=0
  alter IT acmag=1
  ac dec 20 10 1g
  let ti = i(VT) / (1 - i(VT))
  let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let out_dc = unitvec(length(t)) * {$oplot}.v(out)
  let out_set = unitvec(length(t)) * {$oplot}.v(target)
  wrdata loop_{$name}.dat t out_dc out_set
end
.endc
.end
