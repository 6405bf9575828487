convert_ramp: whole converter on transistors, a slow ramp across a stage-1 threshold
* 0.5 LSB a conversion over 16 conversions from code 540.5 to 548, across the stage-1
* threshold at code 544; the ramp starts after the first conversion, whose valid is low after
* the reset and which is not judged.
* benches/convert_ramp.tcl runs this deck beside convert_dc's levels.

.param lsb=1.5625m
* 540.5 LSB at the sampling instant of conversion 1 (562.5 ns)
.param ramp_start={(540.5-0.203125)*lsb-0.8} ramp_end={ramp_start+8.5*lsb}

vinp_src vinp_src 0 pwl(0 {0.9+ramp_start/2} 400n {0.9+ramp_start/2} 7200n {0.9+ramp_end/2})
vinn_src vinn_src 0 pwl(0 {0.9-ramp_start/2} 400n {0.9-ramp_start/2} 7200n {0.9-ramp_end/2})

.include "$ROOT/benches/converter.spice"
.csparam conversions=17
.tran 1n 7.05u 0 5n
.end
