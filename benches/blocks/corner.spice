* typical corner of the block benches
* benches/crossings.py runs the benches from folders that hold a corner.spice of their own,
* which ngspice finds before this one because it looks in the working directory first.
* ngspice takes an unquoted $ in an included file for the start of a comment
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
