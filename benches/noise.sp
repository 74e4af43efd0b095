* bitshuntamp noise testbench: input noise density at 10 kHz and 100 Hz, and its spectrum
.param ref=1.0 cm=-0.1
.include fixture.inc
.include nodeset.inc
.include ../cells/bitshuntamp.spice

VD D 0 dc 0 ac 1
XDUT VDD 0 INP INN REF OUT OUT G1 G0 IBIAS bitshuntamp

.control
noise v(out) VD lin 1 10k 10k
let en_10k_nv = inoise_spectrum * 1e9
print en_10k_nv
noise v(out) VD lin 1 100 100
let en_100_nv = inoise_spectrum * 1e9
print en_100_nv

* density from 0.1 Hz to 1 MHz for the datasheet
* A swept noise analysis leaves its integrated noise as the current plot, so
* we step back to the spectrum.
noise v(out) VD dec 5 0.1 1meg
setplot previous
let en = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat en
.endc
.end
