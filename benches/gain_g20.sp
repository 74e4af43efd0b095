* bitshuntamp gain testbench at gain 20
* The gain-50 deck with G0 high. Its .end is dropped with the include.
* The common mode puts the lower pin at -0.11 V at each end of the first
* and last sweeps, inside the pins' range with the 50 mV input.
.include gain.sp
.param g1=0 g0=1 cm=-0.0975
.end
