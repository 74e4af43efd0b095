* bitshuntamp output high at gain 200
* The gain-20 deck with the pins of gain 200. Its .end is dropped with the include.
.include swing_g20.sp
.param g1=1 g0=1
.end
