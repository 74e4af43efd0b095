* bitshuntamp closed-loop response at gain 200
* The gain-50 deck with G1 and G0 high. Its .end is dropped with the include.
.include ac.sp
.param g1=1 g0=1
.end
