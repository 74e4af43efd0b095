* operating-point guess
* Some mismatch samples at the slow, cold corner fail gmin and source stepping
* from an all-zero start, so the loop nodes get a guess near their settled levels.
.nodeset v(OUT)=1.0 v(xdut.y)=1.4 v(xdut.xout.g)=0.55 v(xdut.xa)=0.3 v(xdut.xb)=0.3 v(xdut.fbp)=1.0
