* bitshuntamp closed-loop response at gain 20
* The gain-50 deck with G20 high. Its .end is dropped with the include.
.include ac.sp
.param g20=1
.end
