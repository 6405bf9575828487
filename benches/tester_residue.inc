* body of the tester's residue deck, after the generated sources and parameters

vavdd avdd 0 {vdd}

* references through 10 ohm and 1 nH into the on-chip decoupling
vrefp_src vrefp_ext 0 {vrefp}
rrefp vrefp_ext vrefp_l 10
lrefp vrefp_l vrefp 1n
vrefn_src vrefn_ext 0 {vrefn}
rrefn vrefn_ext vrefn_l 10
lrefn vrefn_l vrefn 1n
vcm_src vcm_ext 0 {vcm}
rcm vcm_ext vcm_l 10
lcm vcm_l vcm 1n

* input through 50 ohm a side
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* stage 2 idle: its search follows the sampling instant and never touches the residue
vpd pd 0 0
vc2 c2_clk 0 0
vlo lo 0 0

xadc vinp vinn vrefp vrefn vcm smp c1_clk set4 set3 set2 set1 set0 bit4 bit3 bit2 bit1 bit0
+ amp c2_clk lo lo lo lo lo lo lo lo lo lo pd c1_out c2_out avdd 0 cahow_analog

.option klu

* one line a point: index and the residue just before stage 2 samples, outn - outp, which is
* positive when the input lies above the DAC level
.control
save v(xadc.outp) v(xadc.outn)
run
let vod = v(xadc.outn) - v(xadc.outp)
let k = 0
while k < points
  let tend = 400e-9*(warmup + k) + 399.9e-9
  let residue = 99
  meas tran residue find vod at=$&tend
  echo "point $&k $&residue"
  let k = k + 1
end
.endc
