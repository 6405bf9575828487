* The including deck provides the parameter vd, the comparator output node decision and avdd.
* A run stops with an error, rather than print an offset, when the switching point lies outside
* the search range, when the output sits at no logic level, or when it cannot be read (the level
* then keeps its start value, a full supply below ground).
.control
set low = -24e-3
set high = 24e-3
let count = 0
let raised = 0
while count < 8
  let middle = ($low + $high) / 2
  alterparam vd = $&middle
  reset
  tran 0.5n 133n
  let supply = v(avdd)[0]
  let level = -supply
  meas tran level find v(decision) at=132n
  if level < -supply / 2
    echo "error: no comparator output at vd = $&middle"
    quit 1
  end
  if level > 0.2 * supply
    if level < 0.8 * supply
      echo "error: comparator output at $&level V, no decision at vd = $&middle"
      quit 1
    end
  end
  * out high means topp above topn, which the array gives for a negative input
  if level > supply / 2
    set low = "$&middle"
    let raised = raised + 1
  else
    set high = "$&middle"
  end
  destroy all
  let count = count + 1
end

if raised = 0
  echo "error: switching point below $low V"
  quit 1
end
if raised = 8
  echo "error: switching point above $high V"
  quit 1
end
let offset = ($low + $high) / 2 * 1e3
echo "offset_mv = $&offset"
.endc
