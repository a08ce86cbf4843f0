Trim ladder of the ramp

.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/ramp.spice"

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias vdd 0 iref nbias pbias ncas pcas pump_n pump_p nbias_cmp pbias_cmp bias

* ramp held at mid-range with the reset released
Vrst ramp_reset 0 0
Vramp ramp 0 0.9

* static trim pins, set for each code below
Vtrim6 trim6 0 0
Vtrim5 trim5 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

Xramp vdd 0 iref ramp_reset trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp ramp

.control
set noaskquit

* hold the run to one thread and rebuild the circuit under that setting
set num_threads=1
reset

let supply = @vdd[dc]
let current = 0*vector(128)
let measured = 0*vector(128)
let code = 0
let rest = 0
let bit = 0
let bitv = 0
let n = 0

* measure the lower bits, the thermometer steps and the codes below the carries
* The off rungs sit on the dump near x, so every code's current is the sum of its bits',
* and codes 15, 31, 63, 95 and 127 check that it is.
compose codes values 0 1 2 4 8 16 32 64 96 15 31 63 95 127
while n < 14
  let code = codes[n]
  let rest = code
  let bit = 0
  while bit < 7
    let bitv = (rest - 2*floor(rest/2))*supply
    let rest = floor(rest/2)
    alter vtrim$&bit dc = $&bitv
    let bit = bit + 1
  end
  op
  let ic = i(vramp)
  if ic <= 0
    echo "trim: no charging current at code $&code"
    quit 1
  end
  let current[code] = ic
  let measured[code] = 1
  let ina = ic*1e9
  echo "trim: code $&code measured, $&ina nA"
  setplot const
  destroy all
  let n = n + 1
end

* build every other code from the single bits and the thermometer steps
let base = current[0]
let code = 0
let worst_sum = 0
while code < 128
  let steps = floor(code/32)
  let total = base
  if steps > 0
    let total = current[32*steps]
  end
  let rest = code - 32*steps
  let bit = 0
  let weight = 1
  while bit < 5
    if rest - 2*floor(rest/2) > 0
      let total = total + current[weight] - base
    end
    let rest = floor(rest/2)
    let weight = 2*weight
    let bit = bit + 1
  end
  if measured[code] > 0
    if abs(current[code] - total) > worst_sum
      let worst_sum = abs(current[code] - total)
    end
  else
    let current[code] = total
  end
  let code = code + 1
end

* count backward steps and find the largest, in mean steps of this draw
let mean_step = (current[127] - current[0])/127
let backward = 0
let largest = -1e9
let smallest = 1e9
let code = 0
while code < 127
  let step = (current[code + 1] - current[code])/mean_step
  if step < 0
    let backward = backward + 1
  end
  if step > largest
    let largest = step
  end
  if step < smallest
    let smallest = step
  end
  let code = code + 1
end

* report the currents for the datasheet
let code = 0
while code < 128
  let ina = current[code]*1e9
  echo "trim: code $&code at $&ina nA"
  let code = code + 1
end
let carry = (current[64] - current[63])/mean_step
let sum_error = worst_sum/mean_step
let low = current[0]/current[64]
let high = current[127]/current[64]
let i64 = current[64]*1e9
echo "backward_steps = $&backward"
echo "largest_step = $&largest"
echo "smallest_step = $&smallest"
echo "carry_step = $&carry"
echo "sum_error = $&sum_error"
echo "current_64_na = $&i64"
echo "low_ratio = $&low"
echo "high_ratio = $&high"

* report the run time for the bench guide
rusage totalcputime
.endc
.end
