* bitshuntamp function testbench at gain 20
* The gain-50 deck with G20 high. Its .end is dropped with the include.
.include function.sp
.param g20=1
.end
