* Divider deck that wrote op.ascii, the ASCII raw case of tools/nodeset.py
* Run with ngspice -b op.sp in this folder to write it again.
.subckt half top bottom
r1 top mid 1k
r2 mid bottom 1k
.ends half
vdd vdd 0 3
xdut vdd 0 half
.control
set filetype=ascii
op
write op.ascii
.endc
.end
