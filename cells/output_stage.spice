* output_stage: class-A common-source driver with Miller compensation
.subckt output_stage VDD VSS Y OUT VBO IBIAS G20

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

* Miller capacitors, 2 x 3 pF, bottom plates on OUT
XC1 Y OUT cap_cmim w=45u l=45u
XC2 Y OUT cap_cmim w=45u l=45u

* gain-20 Miller capacitors, 3 x 3 pF
* The feedback factor at gain 20 is 2.5 times that at gain 50, so Cm grows by
* the same factor with G20 high and the crossover stays where gain 50 has it.
XC3 YC OUT cap_cmim w=45u l=45u
XC4 YC OUT cap_cmim w=45u l=45u
XC5 YC OUT cap_cmim w=45u l=45u

* G20 inverter
XMIN G20B G20 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMIP G20B G20 VDD VDD sg13_hv_pmos w=2u l=0.4u

* YC onto Y with G20 high
* Y sits 1.1 to 1.7 V above VSS, so one NMOS passes it, under 1 kOhm in
* series with 9 pF (zero above 17 MHz).
XMSY Y G20 YC VSS sg13_hv_nmos w=20u l=0.45u

* YC onto OUT with G20 low, so the gain-20 capacitors hold no charge
* OUT spans the supply, so this is a transmission gate.
XMSN YC G20B OUT VSS sg13_hv_nmos w=10u l=0.45u
XMSP YC G20 OUT VDD sg13_hv_pmos w=20u l=0.4u
.ends output_stage
