convert_offset: whole converter on transistors with a deliberate comp1 offset
* levels lie 8.5 codes (13.3 mV) either side of a stage-1 threshold: both sides of
* mid-scale (decision 1), above code 768 (decision 2), below code 384 (decision 3), above
* code 576 (decision 4) and below code 544 (decision 5); every conversion is judged
*
* c1skew moves the widths of comp1's input pair apart. With c1skew = -0.77 comp1 decides
* "above" only 19.97 mV above a stage-1 threshold, and with +0.77 already 19.97 mV below it.
* Both were measured on the first decision by comp1_offset at tt without mismatch, which
* prints the opposite sign because its comparator inputs are the other way round. The row
* runs both values.

.param lsb=1.5625m
.param d0={503.5*lsb-0.8} d1={520.5*lsb-0.8} d2={776.5*lsb-0.8} d3={375.5*lsb-0.8}
+ d4={585.5*lsb-0.8} d5={535.5*lsb-0.8}

* each level changes 37.5 ns after the sampling instant of the conversion before
vinp_src vinp_src 0 pwl(0 {0.9+d0/2} 199n {0.9+d0/2} 200n {0.9+d1/2} 599n {0.9+d1/2}
+ 600n {0.9+d2/2} 999n {0.9+d2/2} 1000n {0.9+d3/2} 1399n {0.9+d3/2} 1400n {0.9+d4/2}
+ 1799n {0.9+d4/2} 1800n {0.9+d5/2})
vinn_src vinn_src 0 pwl(0 {0.9-d0/2} 199n {0.9-d0/2} 200n {0.9-d1/2} 599n {0.9-d1/2}
+ 600n {0.9-d2/2} 999n {0.9-d2/2} 1000n {0.9-d3/2} 1399n {0.9-d3/2} 1400n {0.9-d4/2}
+ 1799n {0.9-d4/2} 1800n {0.9-d5/2})

.include "$ROOT/benches/converter.spice"
.csparam first_judged=0 conversions=6
.tran 1n 2.65u 0 5n
.end
