convert_ramp: whole converter on transistors, a slow ramp across a stage-1 threshold
* 0.5 LSB a conversion over 24 conversions from code 538.5 to 550, across the stage-1
* threshold at code 544; every conversion is judged, the first after reset included.
* benches/convert_ramp.tcl runs this deck beside convert_dc's levels.

.param lsb=1.5625m
* 538.5 LSB at the sampling instant of conversion 0 (162.5 ns)
.param ramp_start={(538.5-0.203125)*lsb-0.8} ramp_end={ramp_start+25.5*lsb}

vinp_src vinp_src 0 pwl(0 {0.9+ramp_start/2} 20400n {0.9+ramp_end/2})
vinn_src vinn_src 0 pwl(0 {0.9-ramp_start/2} 20400n {0.9-ramp_end/2})

.include "$ROOT/benches/converter.spice"
.csparam first_judged=0 conversions=24
.tran 1n 9.85u 0 5n
.end
