offset search on an ideal comparator that switches at a known differential input

* The comparator output is high below the switching point, as comp1 on its array is. The
* tests rewrite the switching point, the output levels and the output node.
.param vd = 0
.param vdd = 1.8
.param switch = 3.7e-3
.param high = {vdd}
.param low = 0

vsupply avdd 0 {vdd}
vinp inp 0 {0.9 + vd/2}
vinn inn 0 {0.9 - vd/2}
bcompare raw 0 v = (v(inp) - v(inn)) < switch ? high : low
rout raw decision 1k
cout decision 0 1p

.csparam polarity = 1
.csparam search_range = 24e-3
.csparam decide_at = 132e-9
.include ../../benches/comp1_offset.inc
.end
