* bitshuntamp function testbench at gain 100
* The gain-50 deck with G1 high. Its .end is dropped with the include.
.include function.sp
.param g1=1 g0=0
.end
