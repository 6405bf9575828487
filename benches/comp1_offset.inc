* The including deck provides the parameter vd, the comparator output node decision and avdd,
* and as .csparam the search range (the switching point is sought within +-search_range), the
* instant decide_at at which the decision is read, and polarity: 1 where the output is high
* below the switching point, -1 where it is high above.
* A run stops with an error, rather than print an offset, when the switching point lies outside
* the search range, when the output sits at no logic level, or when it cannot be read (the level
* then keeps its start value, a full supply below ground).
.control
let range = search_range
set low = "-$&range"
set high = "$&range"
let tstop = decide_at + 1e-9
let count = 0
let raised = 0
while count < 8
  let middle = ($low + $high) / 2
  alterparam vd = $&middle
  reset
  tran 0.5n $&tstop
  let supply = v(avdd)[0]
  let level = -supply
  meas tran level find v(decision) at=$&decide_at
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
  let below = level gt supply / 2
  if polarity < 0
    let below = 1 - below
  end
  if below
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
