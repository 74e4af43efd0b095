* summing_stage: folded-cascode sinks with a wide-swing PMOS cascode mirror
.subckt summing_stage VDD VSS XA XB Y VBN VBNC VBPC VBD

* sinks, 270 uA each (27x the VBN replica), 120 uA from each pair and 30 uA
* for the cascode
* W L about 24000 um2 for flicker noise, the largest share at 100 Hz. The
* 250 Ohm degeneration (67 mV) cuts their noise current and still leaves room
* under XA and XB at the fast corner.
XMSA XA VBN SA VSS sg13_hv_nmos w=8640u l=2.8u ng=432
XRSA SA VSS VSS rppd w=32u l=30.6u b=0
XMSB XB VBN SB VSS sg13_hv_nmos w=8640u l=2.8u ng=432
XRSB SB VSS VSS rppd w=32u l=30.6u b=0

* NMOS cascodes, 30 uA each at the density of the VBNC replica
XMCA Y VBNC XA VSS sg13_hv_nmos w=80u l=1u ng=4
XMCB DB VBNC XB VSS sg13_hv_nmos w=80u l=1u ng=4

* second cascode on the diode side, a copy of XMCB
* D follows VDD and Y does not. With XMCB's drain on D the supply moved the
* two cascode currents apart, which held the supply rejection near 77 dB.
* XMDB takes up that swing, and VBD holds DB near Y.
XMDB D VBD DB VSS sg13_hv_nmos w=80u l=1u ng=4

* mirror, diode side on XB
* long top devices for low flicker noise, Vsd about 0.4 V set by VBPC
XMPB PB D VDD VDD sg13_hv_pmos w=240u l=6u ng=12
XMPA PA D VDD VDD sg13_hv_pmos w=240u l=6u ng=12
XMQB D VBPC PB VDD sg13_hv_pmos w=40u l=1u ng=2
XMQA Y VBPC PA VDD sg13_hv_pmos w=40u l=1u ng=2
.ends summing_stage
