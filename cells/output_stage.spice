* output_stage: class-A common-source driver with Miller compensation
.subckt output_stage VDD VSS Y OUT VBO IBIAS G1 G0

* level shift, 20 uA (2x the IBIAS diode)
* The follower holds Y 0.7 to 1 V above the driver's gate. The wide driver's
* Vgs alone would take the NMOS cascode on Y out of saturation at the fast,
* hot corner with OUT near the top.
XMF VDD Y G VSS sg13_hv_nmos w=20u l=1u
XMS G IBIAS VSS VSS sg13_hv_nmos w=20u l=4u ng=2

* driver, close to weak inversion
* At OUT = 50 mV it sinks about 120 uA in triode and still has an incremental
* gain of 1.8 to 4.9. An 80u wide driver fell to 0.2 there.
XMN OUT G VSS VSS sg13_hv_nmos w=2560u l=1u ng=128

* load, 108 uA (11x the VBO diode) covers 33 uA of load and 33 uA of divider
* at OUT = 3.3 V with the driver still conducting
XMP OUT VBO VDD VDD sg13_hv_pmos w=220u l=2u ng=11

* Miller capacitance, 2 pF on Y at every gain
* The feedback factor grows as the gain falls, so each gain switches in
* about as much capacitance as keeps the crossover near gain 50's: 2 pF at
* gain 200, 3.75 pF at 100, 6 pF at 50 and 19.5 pF at 20. The scaling alone
* gives 1.5 and 3 pF, with which a 1 V step from the floor overshot by 111 mV
* at gain 200 (typical) and by 49 mV at gain 100 (ss_3v0_m40). With 2.25 pF
* the step from the top at gain 200 took 0.301 us at ss_3v0_125.
XC1 Y OUT cap_cmim w=45u l=30u

* bank 1, 1.75 pF, on below gain 200
XC2 YC1 OUT cap_cmim w=45u l=26.25u

* bank 2, 2.25 pF, on at gains 50 and 20
XC3 YC2 OUT cap_cmim w=45u l=33.75u

* bank 3, 4 x 3 pF and 1.5 pF, on at gain 20
* Gain 20 takes 3.25 times gain 50's capacitance, a little more than its
* feedback factor. With 2.5 times (15 pF) a 1 V step overshot by 67 to 79 mV,
* and with 3 times by 52 mV at slow MOS with fast passives.
XC4 YC3 OUT cap_cmim w=45u l=45u
XC5 YC3 OUT cap_cmim w=45u l=45u
XC6 YC3 OUT cap_cmim w=45u l=45u
XC7 YC3 OUT cap_cmim w=45u l=45u
XC8 YC3 OUT cap_cmim w=45u l=22.5u

* bank decoder
* E1 = not (G1 and G0), E2 = not G1, E3 = not G1 and G0; EnB is the inverse.
XMI1N G1B G1 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMI1P G1B G1 VDD VDD sg13_hv_pmos w=2u l=0.4u
XMI0N G0B G0 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMI0P G0B G0 VDD VDD sg13_hv_pmos w=2u l=0.4u
XME1NA E1 G1 E1M VSS sg13_hv_nmos w=2u l=0.45u
XME1NB E1M G0 VSS VSS sg13_hv_nmos w=2u l=0.45u
XME1PA E1 G1 VDD VDD sg13_hv_pmos w=2u l=0.4u
XME1PB E1 G0 VDD VDD sg13_hv_pmos w=2u l=0.4u
XME1IN E1B E1 VSS VSS sg13_hv_nmos w=1u l=0.45u
XME1IP E1B E1 VDD VDD sg13_hv_pmos w=2u l=0.4u
XME3NA E3 G1 VSS VSS sg13_hv_nmos w=1u l=0.45u
XME3NB E3 G0B VSS VSS sg13_hv_nmos w=1u l=0.45u
XME3PA E3M G1 VDD VDD sg13_hv_pmos w=4u l=0.4u
XME3PB E3 G0B E3M VDD sg13_hv_pmos w=4u l=0.4u
XME3IN E3B E3 VSS VSS sg13_hv_nmos w=1u l=0.45u
XME3IP E3B E3 VDD VDD sg13_hv_pmos w=2u l=0.4u

* banks onto Y
* Y sits 1.0 to 1.7 V above VSS, so one NMOS passes it. Bank 3's switch is
* under 1 kOhm in series with 13.5 pF, a zero above 12 MHz, and the smaller
* banks' switches are wider for their capacitance than that.
XMSY1 Y E1 YC1 VSS sg13_hv_nmos w=4u l=0.45u
XMSY2 Y G1B YC2 VSS sg13_hv_nmos w=8u l=0.45u
XMSY3 Y E3 YC3 VSS sg13_hv_nmos w=20u l=0.45u

* banks that are off parked at YP
* YP follows YR, a replica of Y's level, so closing a bank's switch finds it
* already charged to Y - OUT and moves no charge onto Y.
XMSN1 YC1 E1B YP VSS sg13_hv_nmos w=2u l=0.45u
XMSP1 YC1 E1 YP VDD sg13_hv_pmos w=4u l=0.4u
XMSN2 YC2 G1 YP VSS sg13_hv_nmos w=4u l=0.45u
XMSP2 YC2 G1B YP VDD sg13_hv_pmos w=8u l=0.4u
XMSN3 YC3 E3B YP VSS sg13_hv_nmos w=10u l=0.45u
XMSP3 YC3 E3 YP VDD sg13_hv_pmos w=20u l=0.4u

* park level YR, with the buffer's gate diodes above and below it
* YR stacks a follower copy on a driver copy at the driver's mid-range
* current, which puts YP within 27 mV of Y at OUT 0.1 V and 84 mV at
* VDD - 0.3 V. XMPU feeds XMUP, whose 2 uA XMDS draws out again through XMDP,
* so the stack carries XMPP's 2 uA alone. XMDS is a long copy of the IBIAS
* diode, l=21u rather than 20u to match XMPU's current to 1 % at every
* corner. At 2u/4u, like XMLT, it ran 6 % low.
* The PMOS wells sit on their sources. On VDD the body effect adds about
* 0.7 V to XMDP's Vgs and leaves XMDS no headroom.
XMPP YR VBO VDD VDD sg13_hv_pmos w=4u l=2u
XMFP YR YR GP VSS sg13_hv_nmos w=2u l=1u
XMNP GP GP VSS VSS sg13_hv_nmos w=64u l=1u ng=4
XMPU GU VBO VDD VDD sg13_hv_pmos w=4u l=2u
XMUP GU GU YR VSS sg13_hv_nmos w=25u l=2u
XMDP GD GD YR YR sg13_hv_pmos w=50u l=1u ng=2
XMDS GD IBIAS VSS VSS sg13_hv_nmos w=10u l=21u

* park buffer, push-pull follower of YR, 8 uA idle
* The parked bank's displacement current has to come from YP: about 70 uA
* with OUT falling at 5 V/us, and 360 uA once 18 pF wait here at 20 V/us.
* Fed by the replica's 2 uA alone, YP followed any fall faster than 0.15 V/us
* below VSS until junctions conducted. XMBN and XMBP are 4x XMUP and XMDP at
* the same finger width, so with YP at YR each carries 8 uA. XMBN's l=2u
* keeps its larger Vds from lifting YP, which sat 7.8 mV above YR at
* ff_3v6_125 with l=1u.
XMBN VDD GU YP VSS sg13_hv_nmos w=100u l=2u ng=4
XMBP VSS GD YP YP sg13_hv_pmos w=200u l=1u ng=8

* gate hold, 1 pF each
* A fast edge on YP couples through the followers' Cgs into GU and GD, which
* only 2 uA hold, and on through the diodes into YR. Without these YR fell
* by up to 0.41 V while 18 pF were pulled down at 20 V/us.
XCGU GU VSS cap_cmim w=26u l=26u
XCGD GD VSS cap_cmim w=26u l=26u

* replicas of the follower and driver for the Y clamps, 2 uA each (1/5 of the
* VBO diode)
* Each chain stacks a follower copy at XMF's density on a driver copy, so it
* sits where Y would for the driver current of its density, at every corner.
* YH: 430 uA in the driver, 34 to 73 mV above Y at OUT 50 mV with REF 1.5 V,
*     where the driver carries its largest current in triode
* YL: 10 uA in the driver, 45 to 84 mV below Y at VDD - 0.3 V with REF 0 V,
*     where it carries its smallest current
XMPH YH VBO VDD VDD sg13_hv_pmos w=4u l=2u
XMFH YH YH GH VSS sg13_hv_nmos w=2u l=1u
XMNH GH GH VSS VSS sg13_hv_nmos w=12u l=1u
XMPL YL VBO VDD VDD sg13_hv_pmos w=4u l=2u
XMFL YL YL GL VSS sg13_hv_nmos w=2u l=1u
XMNL GL GL VSS VSS sg13_hv_nmos w=512u l=1u ng=26

* upper Y clamp
* The PMOS pair holds CH at VSS while Y is below YH and lifts it above YH, so
* XMCH sinks nothing inside the output range and up to the whole mirror
* current at the floor.
* XCCH closes the clamp's own loop the way Cm does in a two-stage amplifier.
* Without it Y and CH were two integrators in a loop, and with OUT held at its
* floor CH rang at about 10 MHz at gain 50. 0.5 pF left 46 deg at gain 20,
* where Y carries 19.5 pF, and 1 pF leaves at least 59 deg.
XMH1 MH Y TH TH sg13_hv_pmos w=4u l=2u
XMH2 CH YH TH TH sg13_hv_pmos w=4u l=2u
XMH3 MH MH VSS VSS sg13_hv_nmos w=2u l=2u
XMH4 CH MH VSS VSS sg13_hv_nmos w=2u l=2u
XMHT TH VBO VDD VDD sg13_hv_pmos w=4u l=2u
XMCH Y CH VSS VSS sg13_hv_nmos w=20u l=0.45u
XCCH Y CH cap_cmim w=26u l=26u

* lower Y clamp
* The NMOS pair holds CL a Vgs below Y while Y is above YL and lifts it to
* VDD below YL, so that XMCL sources the whole mirror current at the top.
* XCCL, 0.3 pF, makes CL the loop's dominant pole, since the follower has no
* gain to split poles with. More slows CL on its 1.7 V way up when an
* overload begins, and Y then dips further below YL.
XML1 CL Y TL VSS sg13_hv_nmos w=4u l=2u
XML2 ML YL TL VSS sg13_hv_nmos w=4u l=2u
XML3 ML ML VDD VDD sg13_hv_pmos w=4u l=2u
XML4 CL ML VDD VDD sg13_hv_pmos w=4u l=2u
XMLT TL IBIAS VSS VSS sg13_hv_nmos w=2u l=4u
XMCL VDD CL Y VSS sg13_hv_nmos w=20u l=0.45u
XCCL CL VSS cap_cmim w=14u l=14u
.ends output_stage
