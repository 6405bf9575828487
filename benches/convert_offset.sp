convert_offset: whole converter on transistors with a deliberate comp1 offset
* c1skew moves the widths of comp1's input pair apart. With c1skew = -0.77 comp1 decides
* "above" only about 20 mV above a stage-1 threshold, and with +0.77 already about 20 mV
* below it (comp1_offset without mismatch: 23.0 mV at tt, 19.0 mV at ss_cold, over 24 mV at
* ss_hot and ff_hot). The row runs both values.
*
* The levels lie 11.5 codes (18.0 mV) from a stage-1 threshold inside the threshold that the
* offset shifts, so stage 1 takes the code below (or above) and stage 2 works at code 59 (or
* 4), within 4 codes of the end of its range. With the negative skew they lie above the
* thresholds of decisions 1, 3 and 5 (mid-scale, codes 384 and 544), with the positive skew
* below those of decisions 2, 4 and 1 (codes 768, 576 and mid-scale). At ss_cold the offset
* of the second decision falls short of 18 mV, so decision 2 is moved from below. The first
* conversion, whose valid is low after the reset, converts the first level once more and is
* not judged.

.param lsb=1.5625m
.param d0={(c1skew < 0 ? 523.5 : 756.5)*lsb-0.8}
.param d1={(c1skew < 0 ? 395.5 : 564.5)*lsb-0.8}
.param d2={(c1skew < 0 ? 555.5 : 500.5)*lsb-0.8}

* each level changes 37.5 ns after the sampling instant of the conversion before
vinp_src vinp_src 0 pwl(0 {0.9+d0/2} 599n {0.9+d0/2} 600n {0.9+d1/2} 999n {0.9+d1/2}
+ 1000n {0.9+d2/2})
vinn_src vinn_src 0 pwl(0 {0.9-d0/2} 599n {0.9-d0/2} 600n {0.9-d1/2} 999n {0.9-d1/2}
+ 1000n {0.9-d2/2})

.include "$ROOT/benches/converter.spice"
.csparam conversions=4
.tran 1n 1.85u 0 5n
.end
