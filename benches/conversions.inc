* one line a conversion: index, differential input at its sampling instant (P4
* falling), and the code, stage codes and valid registered for it at P7 of the next conversion
.control
let vind = v(vinp) - v(vinn)

let k = 0
while k < conversions
  let ts = 162.5e-9 + 400e-9*k
  let tr = 640e-9 + 400e-9*k
  meas tran vsampled find vind at=$&ts
  meas tran b9 find v(k9) at=$&tr
  meas tran b8 find v(k8) at=$&tr
  meas tran b7 find v(k7) at=$&tr
  meas tran b6 find v(k6) at=$&tr
  meas tran b5 find v(k5) at=$&tr
  meas tran b4 find v(k4) at=$&tr
  meas tran b3 find v(k3) at=$&tr
  meas tran b2 find v(k2) at=$&tr
  meas tran b1 find v(k1) at=$&tr
  meas tran b0 find v(k0) at=$&tr
  meas tran e4 find v(s14) at=$&tr
  meas tran e3 find v(s13) at=$&tr
  meas tran e2 find v(s12) at=$&tr
  meas tran e1 find v(s11) at=$&tr
  meas tran e0 find v(s10) at=$&tr
  meas tran f5 find v(s25) at=$&tr
  meas tran f4 find v(s24) at=$&tr
  meas tran f3 find v(s23) at=$&tr
  meas tran f2 find v(s22) at=$&tr
  meas tran f1 find v(s21) at=$&tr
  meas tran f0 find v(s20) at=$&tr
  meas tran vv find v(valid) at=$&tr
  let code = 512*(b9 gt logic_high) + 256*(b8 gt logic_high) + 128*(b7 gt logic_high) +
  + 64*(b6 gt logic_high) + 32*(b5 gt logic_high) + 16*(b4 gt logic_high) +
  + 8*(b3 gt logic_high) + 4*(b2 gt logic_high) + 2*(b1 gt logic_high) + (b0 gt logic_high)
  let stage1 = 16*(e4 gt logic_high) + 8*(e3 gt logic_high) + 4*(e2 gt logic_high) +
  + 2*(e1 gt logic_high) + (e0 gt logic_high)
  let stage2 = 32*(f5 gt logic_high) + 16*(f4 gt logic_high) + 8*(f3 gt logic_high) +
  + 4*(f2 gt logic_high) + 2*(f1 gt logic_high) + (f0 gt logic_high)
  let flag = vv gt logic_high
  echo "conversion $&k $&vsampled $&code $&stage1 $&stage2 $&flag"
  let k = k + 1
end
.endc
