* bitshuntamp: indirect current feedback instrumentation amplifier, gain 20, 50, 100 or 200 on G1 and G0
.subckt bitshuntamp VDD VSS INP INN REF OUT SENSE G1 G0 IBIAS

XCORE VDD VSS INP INN FBP REF XA XB VBP TAIL1 gm_core
XSUM VDD VSS XA XB Y VBN VBNC VBPC VBD VBP TAIL1 summing_stage
XOUT VDD VSS Y OUT VBO IBIAS G1 G0 output_stage
XDIV SENSE REF FBP G1 G0 VDD VSS divider
XBIAS VDD VSS IBIAS VBP VBN VBNC VBPC VBO VBD bias

* estimated wire loads between blocks
* The core's and the summing stage's own wiring comes from their extractions,
* so none of these lies inside them. FBP crosses from the divider to the core.
CWY Y VSS 50f
CWFBP FBP VSS 30f
CWOUT OUT VSS 100f
CWBIAS VBN VSS 100f
.ends bitshuntamp
