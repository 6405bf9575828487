convert_dc: whole converter on transistors, DC levels at code centres
* levels lie near both ends, either side of the stage-1 thresholds at codes 256, 512 and 544,
* and 12 codes (19 mV) either side of mid-scale; the first conversion, whose valid is low after
* the reset, converts the first level once more and is not judged

.param lsb=1.5625m
.param d2={3.5*lsb-0.8} d3={255.5*lsb-0.8} d4={257.5*lsb-0.8} d5={500.5*lsb-0.8}
+ d6={511.5*lsb-0.8} d7={512.5*lsb-0.8} d8={524.5*lsb-0.8} d9={545.5*lsb-0.8} d10={1020.5*lsb-0.8}

* each level changes 37.5 ns after the sampling instant of the conversion before
vinp_src vinp_src 0 pwl(0 {0.9+d2/2} 599n {0.9+d2/2} 600n {0.9+d3/2} 999n {0.9+d3/2}
+ 1000n {0.9+d4/2} 1399n {0.9+d4/2} 1400n {0.9+d5/2} 1799n {0.9+d5/2} 1800n {0.9+d6/2}
+ 2199n {0.9+d6/2} 2200n {0.9+d7/2} 2599n {0.9+d7/2} 2600n {0.9+d8/2} 2999n {0.9+d8/2}
+ 3000n {0.9+d9/2} 3399n {0.9+d9/2} 3400n {0.9+d10/2})
vinn_src vinn_src 0 pwl(0 {0.9-d2/2} 599n {0.9-d2/2} 600n {0.9-d3/2} 999n {0.9-d3/2}
+ 1000n {0.9-d4/2} 1399n {0.9-d4/2} 1400n {0.9-d5/2} 1799n {0.9-d5/2} 1800n {0.9-d6/2}
+ 2199n {0.9-d6/2} 2200n {0.9-d7/2} 2599n {0.9-d7/2} 2600n {0.9-d8/2} 2999n {0.9-d8/2}
+ 3000n {0.9-d9/2} 3399n {0.9-d9/2} 3400n {0.9-d10/2})

.include "$ROOT/benches/converter.spice"
.csparam conversions=10
.tran 1n 4.25u 0 5n
.end
