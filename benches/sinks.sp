* summing_stage alone: current difference of the two sinks, referred to the input
* Biases are the amplifier's operating-point levels at each corner, with the
* inputs at 0 V (cm = 0). Gm1 is the core's at that corner.
.param vbn={corner_index == 2 ? 0.767 : (corner_index == 3 ? 0.595 : (corner_index == 4 ? 0.488 : 0.652))}
.param vbnc={corner_index == 2 ? 1.042 : (corner_index == 3 ? 1.009 : (corner_index == 4 ? 0.902 : 0.977))}
.param vbpc={corner_index == 2 ? 1.447 : (corner_index == 3 ? 1.536 : (corner_index == 4 ? 2.369 : 1.893))}
.param vbd={corner_index == 2 ? 2.754 : (corner_index == 3 ? 2.286 : (corner_index == 4 ? 1.920 : 2.410))}
.param vbp={corner_index == 2 ? 1.986 : (corner_index == 3 ? 2.106 : (corner_index == 4 ? 2.814 : 2.381))}
.param ylevel={corner_index == 2 ? 1.651 : (corner_index == 3 ? 1.343 : (corner_index == 4 ? 1.120 : 1.433))}
.param tail={corner_index == 2 ? 0.944 : (corner_index == 3 ? 0.775 : (corner_index == 4 ? 0.664 : 0.828))}
.param xlevel={corner_index == 2 ? 0.232 : (corner_index == 3 ? 0.293 : (corner_index == 4 ? 0.283 : 0.248))}
.csparam gm1={corner_index == 2 ? 0.95m : (corner_index == 3 ? 0.73m : (corner_index == 4 ? 0.80m : 0.90m))}
VDD VDD 0 {vdd}

* fold nodes held at one level, Y at its own
VXA XA 0 {xlevel}
VXB XB 0 {xlevel}
VY Y 0 {ylevel}
VTAIL TAIL1 0 {tail}

* ideal biases
VVBN VBN 0 {vbn}
VVBNC VBNC 0 {vbnc}
VVBPC VBPC 0 {vbpc}
VVBD VBD 0 {vbd}
VVBP VBP 0 {vbp}

XDUT VDD 0 XA XB Y VBN VBNC VBPC VBD VBP TAIL1 summing_stage

.control
* The cascodes, the catch and the floor also draw on XA and XB. With the
* fold nodes held, their share does not depend on the sinks, so a second
* operating point with the sinks off takes it out.
op
let unbalance = i(VXA) - i(VXB)
let into_xa = i(VXA)
set working = $curplot
alter VVBN dc=0
op
let unbalance = i(VXA) - i(VXB)
let sink_current_ua = 1e6 * abs({$working}.into_xa - i(VXA))
let sink_offset_uv = 1e6 * abs({$working}.unbalance - unbalance) / gm1
print sink_current_ua sink_offset_uv
.endc
.end
