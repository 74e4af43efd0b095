* DC servo that holds OUT at {vset} through the differential input
* The servo trims at most 10 mV around the nominal input, (vset - ref) / gain, so
* a Newton step can't drive the inputs out of their range into a latched state.
* The 1 F capacitor puts its corner near 0.2 uHz, so it sets the operating point
* and leaves the response above 10 Hz alone.
VSET TARGET 0 {vset}
BSV SVX 0 V = {(vset - ref) / gain} + 10m * tanh(1e4 * (v(target) - v(out)))
RSV SVX SV 1meg
CSV SV 0 1
.param vout={vset}
