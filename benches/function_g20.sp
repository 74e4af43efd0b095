* bitshuntamp function testbench at gain 20
* The gain-50 deck with G0 high. Its .end is dropped with the include.
.include function.sp
.param g1=0 g0=1
.end
