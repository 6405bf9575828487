* one line a decision: stage, conversion, step, the comparator's input (top-plate difference,
* positive for a high output) at its clock's edge in the logic, and its output 10 ns later;
* and one line a conversion with the residue just before stage 2 samples, outn - outp
.control
let top1 = v(xadc.top1n) - v(xadc.top1p)
let top2 = v(xadc.top2p) - v(xadc.top2n)
let vres = v(xadc.outn) - v(xadc.outp)
let k = 0
while k < conversions
  let j = 0
  while j < 5
    let t = 175e-9 + 400e-9*k + 25e-9*j
    let tb = t + 10e-9
    let top = 99
    let out = 99
    meas tran top find top1 at=$&t
    meas tran out find v(c1_out) at=$&tb
    let bit = out gt logic_high
    echo "decision 1 $&k $&j $&top $&bit"
    let j = j + 1
  end
  let t = 450e-9 + 400e-9*k - 0.1e-9
  let held = 99
  meas tran held find vres at=$&t
  echo "residue $&k $&held"
  let j = 0
  while j < 6
    let t = 475e-9 + 400e-9*k + 25e-9*j
    let tb = t + 10e-9
    let top = 99
    let out = 99
    meas tran top find top2 at=$&t
    meas tran out find v(c2_out) at=$&tb
    let bit = out gt logic_high
    echo "decision 2 $&k $&j $&top $&bit"
    let j = j + 1
  end
  let k = k + 1
end
rusage time
.endc
