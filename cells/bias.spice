* bias: IBIAS input and the mirrors that feed every block
.subckt bias VDD VSS IBIAS VBP VBN VBNC VBPC VBO VBD

* input diode, about 0.9 V at 10 uA
XMNI IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=4u

* VBP diode, pulled by an uncascoded leg so that the bias starts from IBIAS alone
XMN1 VBP IBIAS VSS VSS sg13_hv_nmos w=10u l=4u
XMPD VBP VBP VDD VDD sg13_hv_pmos w=40u l=4u ng=2

* VBN, a 1/27 replica of a sink with its degeneration scaled up (6.75 kOhm)
XMPN VBN VBP VDD VDD sg13_hv_pmos w=40u l=4u ng=2
XMNR VBN VBN SNR VSS sg13_hv_nmos w=320u l=2.8u ng=16
XRNR SNR VSS VSS rppd w=4u l=103.9u b=0

* VBNC, a cascode-density diode over a triode NMOS gated from VBNC
* The triode device puts XA and XB about 60 mV above the sinks' saturation
* voltage at every corner. A resistor here followed the rppd spread and took
* T1 out of saturation with fast MOS and slow resistors.
XMPC VBNC VBP VDD VDD sg13_hv_pmos w=40u l=4u ng=2
XMBC VBNC VBNC SBC VSS sg13_hv_nmos w=27u l=1u
XMBT SBC VBNC VSS VSS sg13_hv_nmos w=3.3u l=2u

* NMOS legs cascoded from VBNC
* The cascodes are 8x the VBNC diode, so their lower Vgs lifts C2 and C3 about
* 50 mV above the saturation voltage of XMN2 and XMN3. At the diode's width
* those two sat 7 to 15 mV inside triode.
XMN2 C2 IBIAS VSS VSS sg13_hv_nmos w=10u l=4u
XMK2 VBO VBNC C2 VSS sg13_hv_nmos w=216u l=1u ng=8
XMN3 C3 IBIAS VSS VSS sg13_hv_nmos w=10u l=4u
XMK3 VBPC VBNC C3 VSS sg13_hv_nmos w=216u l=1u ng=8

* VBO diode for the output-stage load
XMPO VBO VBO VDD VDD sg13_hv_pmos w=20u l=2u

* VBPC, a mirror-cascode diode 0.4 V below VDD through 40 kOhm
XRBP VDD SBP VSS rppd w=1u l=154u b=0
XMBP VBPC VBPC SBP VDD sg13_hv_pmos w=13u l=1u

* VBD, XMDB at half its density on copies of the output stage's follower and
* driver
* XMDB then holds DB 10 to 28 mV below the level Y takes at mid-range output
* current, so the two NMOS cascodes see nearly the same drain voltage. With
* VBD two diode drops above VSS, DB sat 127 mV below Y at ff_3v6_125 and
* 363 mV at tt, which unbalanced XA against XB and cost CMRR where T1 nears
* triode. At XMDB's own density XMPE kept only 30 mV of saturation margin at
* ss_3v0_m40.
XMPE VBD VBP VDD VDD sg13_hv_pmos w=40u l=4u ng=2
XMD1 VBD VBD SD1 VSS sg13_hv_nmos w=53.4u l=1u ng=3
XMD2 SD1 SD1 SD2 VSS sg13_hv_nmos w=10u l=1u
XMD3 SD2 SD2 VSS VSS sg13_hv_nmos w=320u l=1u ng=16
.ends bias
