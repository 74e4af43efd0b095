* summing_stage: folded-cascode sinks with a wide-swing PMOS cascode mirror
.subckt summing_stage VDD VSS XA XB Y VBN VBNC VBPC VBD VBP TAIL1

* sinks, 270 uA each (27x the VBN replica), 120 uA from each pair and 30 uA
* for the cascode
* W L about 24000 um2 for flicker noise, the largest share at 100 Hz. The
* 250 Ohm degeneration (67 mV) cuts their noise current and still leaves room
* under XA and XB at the fast corner.
* ng as drawn: 36 um fingers, the widest that keep every N+ point within
* LU.b of the tie strips on both sides of a row
XMSA XA VBN SA VSS sg13_hv_nmos w=8640u l=2.8u ng=240
XRSA SA VSS VSS rppd w=32u l=30.6u b=0
XMSB XB VBN SB VSS sg13_hv_nmos w=8640u l=2.8u ng=240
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

* catch and floor levels, copies of the NMOS cascodes on VBNC
* XL is where a cascode carries a third of its 30 uA, and XF where it carries
* 3.3 times as much, so both follow XA and XB over process and temperature:
* XL 42 to 66 mV above them in range, XF 57 to 76 mV below.
XMLP LD VBP VDD VDD sg13_hv_pmos w=4u l=4u
XMLD LD LD VSS VSS sg13_hv_nmos w=2u l=4u
XMLS XL LD VSS VSS sg13_hv_nmos w=2u l=4u
XMLC VDD VBNC XL VSS sg13_hv_nmos w=8u l=1u
XMFS XF LD VSS VSS sg13_hv_nmos w=10u l=4u
XMFC VDD VBNC XF VSS sg13_hv_nmos w=4u l=1u

* catch on XA
* The PMOS pair holds CA near VSS while XA is below XL and lifts it above XL.
* In an overload T1's whole tail and T2's share can exceed the sink by up to
* 240 uA, and XMKA takes that with XA within 10 mV of XL. In range it leaks
* 2.5 nA at ff_3v6_125.
XMAT TA VBP VDD VDD sg13_hv_pmos w=8u l=4u
XMA1 MA XA TA TA sg13_hv_pmos w=4u l=2u
XMA2 CA XL TA TA sg13_hv_pmos w=4u l=2u
XMA3 MA MA VSS VSS sg13_hv_nmos w=2u l=2u
XMA4 CA MA VSS VSS sg13_hv_nmos w=2u l=2u
XMKA XA CA VSS VSS sg13_hv_nmos w=20u l=0.45u

* catch on XB, a copy
XMBT TB VBP VDD VDD sg13_hv_pmos w=8u l=4u
XMB1 MB XB TB TB sg13_hv_pmos w=4u l=2u
XMB2 CB XL TB TB sg13_hv_pmos w=4u l=2u
XMB3 MB MB VSS VSS sg13_hv_nmos w=2u l=2u
XMB4 CB MB VSS VSS sg13_hv_nmos w=2u l=2u
XMKB XB CB VSS VSS sg13_hv_nmos w=20u l=0.45u

* common floor on XA and XB
* A common-mode jump at the input leaves T1's tail charging TAIL1 for up to
* 0.2 us, and both fold nodes lose its current at once. The cascodes then pull
* up to 145 uA each, the mirror lags the direct path to Y, and OUT overshot by
* 97 mV after the step from the top. The floor feeds both nodes equal currents
* while their mean is below XF, so it adds no difference of its own. PF swings
* rail to rail, which lets small sources answer within about 30 ns.
* The drawn stage puts about 170 fF of wiring on PF and 250 fF on NF1 and
* NF2. With a 4 uA tail and 1:2 mirrors the boost came late, and OUT went
* 120 mV below its level after the deep step from the top (ss_3v0_125,
* ff_3v6_125). An 8 uA tail and 1:4 mirrors pull PF down with up to 32 uA.
XMFT TF VBP VDD VDD sg13_hv_pmos w=32u l=4u ng=4
XMF1 NF1 XA TF TF sg13_hv_pmos w=4u l=2u
XMF2 NF1 XB TF TF sg13_hv_pmos w=4u l=2u
XMF3 NF2 XF TF TF sg13_hv_pmos w=8u l=2u
XMF4 NF1 NF1 VSS VSS sg13_hv_nmos w=2u l=2u
XMF5 NF2 NF2 VSS VSS sg13_hv_nmos w=2u l=2u
XMF6 PF NF1 VSS VSS sg13_hv_nmos w=8u l=2u
XMF7 PF2 NF2 VSS VSS sg13_hv_nmos w=8u l=2u
XMF8 PF2 PF2 VDD VDD sg13_hv_pmos w=4u l=2u
XMF9 PF PF2 VDD VDD sg13_hv_pmos w=4u l=2u
XMUA XA PF VDD VDD sg13_hv_pmos w=4u l=0.8u
XMUB XB PF VDD VDD sg13_hv_pmos w=4u l=0.8u

* boost of T1's tail, on the same PF
* After the largest differential, TAIL1 sits 0.7 V below where T1 conducts
* again, and its 70 pF of gate and well took 0.2 us on the tail's 240 uA.
* Meanwhile T2 alone steered OUT toward REF: 95 mV past the target from the
* top at gain 50 (ff_3v6_125). While PF is low XMBST adds its current, and
* T1 is back within 0.1 us. Once T1 conducts, XA and XB rise past XF and PF
* turns it off. A boost that outlasts T1's return lifts TAIL1 above its level,
* both fold nodes rise past XL, both catches fire, and their uneven release
* overshoots OUT after the step from the floor. With the drawn stage and the
* faster floor, W 10u kept every deep step within 14 mV at the four corners,
* while 9u and 12u each overshot by about 60 mV at one corner and 20u by
* 95 mV. Off in range, with PF at VDD.
XMBST TAIL1 PF VDD VDD sg13_hv_pmos w=10u l=0.5u
.ends summing_stage
