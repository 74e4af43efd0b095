* bitshuntamp output high at gain 100
* The gain-20 deck with the pins of gain 100. Its .end is dropped with the include.
.include swing_g20.sp
.param g1=1 g0=0
.end
