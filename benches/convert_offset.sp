convert_offset: whole converter on transistors with a deliberate comp1 offset
* c1skew moves the widths of comp1's input pair apart. With c1skew = -0.77 comp1 decides
* "above" only about 20 mV above a stage-1 threshold, and with +0.77 already about 20 mV
* below it (comp1_offset without mismatch: 23.0 mV at tt, 19.0 mV at ss_cold, over 24 mV at
* ss_hot and ff_hot). The row runs both values.
*
* The levels lie 11.5 codes (18.0 mV) from a stage-1 threshold: above those of decisions 1,
* 3 and 5 (mid-scale, codes 384 and 544) and below those of decisions 2, 4 and 1 (codes 768,
* 576 and mid-scale). Under either sign the three on its side are just inside the shifted
* threshold, so stage 1 takes the code below (or above) and stage 2 works at code 59 (or 4),
* within 4 codes of the end of its range. At ss_cold the offset of the second decision
* falls short of 18 mV, so decision 2 is moved from below. The first conversion, whose
* valid is low after the reset, converts the first level once more and is not judged.

.param lsb=1.5625m
.param d0={523.5*lsb-0.8} d1={500.5*lsb-0.8} d2={395.5*lsb-0.8} d3={756.5*lsb-0.8}
+ d4={555.5*lsb-0.8} d5={564.5*lsb-0.8}

* each level changes 37.5 ns after the sampling instant of the conversion before
vinp_src vinp_src 0 pwl(0 {0.9+d0/2} 599n {0.9+d0/2} 600n {0.9+d1/2} 999n {0.9+d1/2}
+ 1000n {0.9+d2/2} 1399n {0.9+d2/2} 1400n {0.9+d3/2} 1799n {0.9+d3/2} 1800n {0.9+d4/2}
+ 2199n {0.9+d4/2} 2200n {0.9+d5/2})
vinn_src vinn_src 0 pwl(0 {0.9-d0/2} 599n {0.9-d0/2} 600n {0.9-d1/2} 999n {0.9-d1/2}
+ 1000n {0.9-d2/2} 1399n {0.9-d2/2} 1400n {0.9-d3/2} 1799n {0.9-d3/2} 1800n {0.9-d4/2}
+ 2199n {0.9-d4/2} 2200n {0.9-d5/2})

.include "$ROOT/benches/converter.spice"
.csparam conversions=7
.tran 1n 3.05u 0 5n
.end
