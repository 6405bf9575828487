convert_offset: whole converter on transistors with a deliberate comp1 offset
* levels lie 8.5 codes (13.3 mV) either side of mid-scale, below the stage-1 threshold at
* code 544 and above the one at code 768, so decisions 1, 5 and 2 of stage 1 are each taken
* inside the offset; conversions 0 and 1 are start-up and not judged
*
* c1skew moves the widths of comp1's input pair apart. In the converter c1skew = -0.77
* raises every stage-1 threshold by 19.97 mV and +0.77 lowers it by 19.97 mV, measured by
* comp1_offset at tt without mismatch, which prints the opposite sign because its comparator
* inputs are the other way round. The row runs both values.

.param lsb=1.5625m
.param d2={503.5*lsb-0.8} d3={520.5*lsb-0.8} d4={535.5*lsb-0.8} d5={776.5*lsb-0.8}

* each level changes 37.5 ns after the sampling instant of the conversion before
vinp_src vinp_src 0 pwl(0 {0.9+d2/2} 999n {0.9+d2/2} 1000n {0.9+d3/2} 1399n {0.9+d3/2}
+ 1400n {0.9+d4/2} 1799n {0.9+d4/2} 1800n {0.9+d5/2})
vinn_src vinn_src 0 pwl(0 {0.9-d2/2} 999n {0.9-d2/2} 1000n {0.9-d3/2} 1399n {0.9-d3/2}
+ 1400n {0.9-d4/2} 1799n {0.9-d4/2} 1800n {0.9-d5/2})

.include "$ROOT/benches/converter.spice"
.csparam first_judged=2 conversions=6
.tran 1n 2.65u 0 5n
.end
