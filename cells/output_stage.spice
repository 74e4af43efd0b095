* output_stage: class-A common-source driver with Miller compensation
.subckt output_stage VDD VSS Y OUT VBO IBIAS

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
.ends output_stage
