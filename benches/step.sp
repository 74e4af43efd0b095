* bitshuntamp input step with OUT held at either rail

* OUT at its floor (REF 0 V, -1 mV at the input) steps to 1.0 V, or at its
* top (REF 1.5 V, an input asking for VDD + 0.1 V) steps to 2.0 V. The input
* before the step is DC, so the operating point is the settled overload. The
* pins stay within 55 mV of ground.
.param top=0
.param ref={top == 1 ? 1.5 : 0}
.param cm=0
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice
.param vout={top == 1 ? vdd - 0.1 : 0} rail={top == 1 ? 1 : -1}
.param vd_before={top == 1 ? (vdd + 0.1 - ref) / gain : -1m}
.param vd_after={((top == 1 ? 2.0 : 1.0) - ref) / gain}

* 5 ns edge at 0.1 us
VD D 0 pwl(0 {vd_before} 0.1u {vd_before} 0.105u {vd_after})
XDUT VDD 0 INP INN REF OUT OUT G20 IBIAS bitshuntamp

* If Y ever rails to VDD at the floor with G20 high, XMSY is all but off and
* only leakage holds YC. At -40 C that leaves the operating point singular,
* and ngspice falls back to a transient start that latches OUT at 1.7 V
* without an error. A 10 TOhm shunt on every node keeps the operating point
* a true one.
.option rshunt=1e13

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(inp) v(inn) v(g20)
foreach top 0 1
  if $top = 0
    set level = floor
  else
    set level = top
  end
  foreach g20 0 1
    if $g20 = 0
      set name = {$level}_g50
    else
      set name = {$level}_g20
    end
    alterparam top = $top
    alterparam g20 = $g20
    reset
    tran 10n 4.1u 0 10n
    let vout = v(out)
    let vin = v(inp) - v(inn)
    let vref = v(ref)
    let g20 = v(g20)
    wrdata step_{$name}.dat vout vin vref g20
  end
end
.endc
.end
